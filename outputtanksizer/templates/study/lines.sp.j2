{% set b = cand.bias %}
* bias line from a bench-only reference current into a replica device
Iref vddb vbn {{ b.iref }}
XMref vbn vbn vss vss sg13_lv_nmos w={{ b.reference.w | um }} l={{ b.reference.l | um }} ng={{ b.reference.ng }}
