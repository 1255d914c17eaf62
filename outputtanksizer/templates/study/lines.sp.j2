{% set b = cand.bias %}
* bias lines from bench-only reference currents into replica devices
Iref vddb vbn {{ b.iref }}
XMref vbn vbn vss vss sg13_lv_nmos w={{ b.reference.w | um }} l={{ b.reference.l | um }} ng={{ b.reference.ng }}
{% if cand.kind == "mixed" %}
Itail vddb vbt {{ b.iref_tail }}
XMtail vbt vbt vss vss sg13_lv_nmos w={{ b.tail_reference.w | um }} l={{ b.tail_reference.l | um }} ng={{ b.tail_reference.ng }}
Vg1 vg1 0 {{ b.vg1 }}
{% endif %}
