* {{ title }}
{{ header }}
Vd d 0 {{ vd }}
Vs s 0 {{ vs }}
Vg g 0 {{ vg }}
XM1 d g s 0 sg13_lv_nmos w={{ w | um }} l={{ l | um }} ng=2
.control
save @n.xm1.nsg13_lv_nmos[gm] @n.xm1.nsg13_lv_nmos[ids] v(g)
{% if gm_id %}
* bias point found on the sweep by its gm/ID
dc vg {{ vs + 0.2 }} {{ vdd }} 0.002
let gmid = @n.xm1.nsg13_lv_nmos[gm] / @n.xm1.nsg13_lv_nmos[ids]
meas dc vgpoint find v(g) when gmid={{ gm_id }}
let vgkeep = vgpoint
alter vg = vgkeep
{% endif %}
op
{% for name in ("ids", "gm", "gmb", "gds", "vth", "vdss", "cgg") %}
let {{ name }}_op = @n.xm1.nsg13_lv_nmos[{{ name }}]
echo "{{ name }} = $&{{ name }}_op"
{% endfor %}
let vg_op = v(g)
echo "vgate = $&vg_op"
.endc
.end
