.param iref={{ bias.i_reference }} vgate={{ bias.v_gate }} vnode={{ bias.v_node }}
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vss vss 0 0

* tail bias from one reference unit of the tail
Iref vdd vbn {iref}
XMref vbn vbn vss vss sg13_lv_nmos w={{ sizes.gm_unit.reference.w | um }} l={{ sizes.gm_unit.reference.l | um }} ng={{ sizes.gm_unit.reference.ng }}
