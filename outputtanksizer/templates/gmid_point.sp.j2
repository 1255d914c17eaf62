* operating point of {{ device }} at mos_{{ process }}, {{ temp }} C
{{ models }}
.temp {{ temp }}
Vg g 0 {{ vg }}
Vd d 0 {{ vd }}
Vs s 0 {{ vs }}
Vb b 0 {{ vb }}
XM1 d g s b {{ device }} w={{ w | um }} l={{ l | um }} ng={{ ng }}
.control
op
{% for name in values %}
let value_{{ name }} = @n.xm1.n{{ device }}[{{ name }}]
echo "{{ name }} = $&value_{{ name }}"
{% endfor %}
.endc
.end
