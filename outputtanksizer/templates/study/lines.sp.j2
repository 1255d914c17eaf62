{% set b = cand.bias %}
* bias line from a bench-only reference current into a replica device
{% if b.cross is defined %}
{% set q = b.cross %}
* the cross-coupled lines take fixed shares of the reference current, so they follow its trim
Iref vddb vref {{ b.iref }}
Vref vref vbn 0
Fqn vddb vqn Vref {{ q.iqn / b.iref }}
Fqp vqp 0 Vref {{ q.iqp / b.iref }}
XMrqn vqn vqn vss vss sg13_lv_nmos w={{ q.reference_n.w | um }} l={{ q.reference_n.l | um }} ng={{ q.reference_n.ng }}
XMrqp vqp vqp vddb vddb sg13_lv_pmos w={{ q.reference_p.w | um }} l={{ q.reference_p.l | um }} ng={{ q.reference_p.ng }}
{% else %}
Iref vddb vbn {{ b.iref }}
{% endif %}
XMref vbn vbn vss vss sg13_lv_nmos w={{ b.reference.w | um }} l={{ b.reference.l | um }} ng={{ b.reference.ng }}
