{% set b = cand.bias %}
{% set v_node = cand.tank.v_node %}
* supplies: the unit on vdd, bench-only bias and common-mode feedback on vddb
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd}
Vpd pd 0 0

{% include "study/lines.sp.j2" %}

* tank: C_A = {{ "%.3g" | format(tank.c_a * 1e12) }} pF and C_B = {{ "%.3g" | format(tank.c_b * 1e12) }} pF a side, less the unit's own {{ "%.1f" | format(tank.unit_a * 1e15) }} and {{ "%.1f" | format(tank.unit_b * 1e15) }} fF of design/study.json
{% for node in ("ap", "an") %}
CA{{ node }} {{ node }} 0 {{ "%.6e" | format(tank.c_a - tank.unit_a) }}
{% endfor %}
{% for node in ("bp", "bn") %}
CB{{ node }} {{ node }} 0 {{ "%.6e" | format(tank.c_b - tank.unit_b) }}
{% endfor %}

* bench-only common-mode feedback: an integrator of each node pair against {{ v_node }} V on the PMOS line that drives it
{% for name, p, n in (("a", "ap", "an"), ("b", "bp", "bn")) %}
Bcm{{ name }} 0 vbp{{ name }} I = 1m * ((v({{ p }}) + v({{ n }})) / 2 - {{ v_node }})
Ccm{{ name }} vbp{{ name }} 0 10n
Rcm{{ name }} vbp{{ name }} 0 1g
.nodeset v(vbp{{ name }})={{ b.vbp }}
{% endfor %}
.nodeset v(ap)={{ v_node }} v(an)={{ v_node }} v(bp)={{ v_node }} v(bn)={{ v_node }}

