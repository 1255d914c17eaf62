Vg1 vg1 0 {vgate}
Vg2 vg2 0 {vgate}

* C_A and C_B at each node, DC held at the common mode by chokes{{ ", R_L at A and a high load at B" if loads is defined }}
Vcm cm 0 {vnode}
{% for node in ("ap", "an", "bp", "bn") %}
L{{ node }} {{ node }} cm 1m
C{{ node }} {{ node }} 0 {{ c_node }}
{% if loads is defined %}
R{{ node }} {{ node }} cm {{ loads[node[0]] }}
{% endif %}
{% endfor %}
