{% set b = cand.bias %}
Vdd vdd 0 {vdd}
Vss vss 0 0

* NMOS gates at vbn, PMOS gates at vdd less the design V_SG, which puts them at vbp at tt
* The PMOS gates follow the supply to keep V_SG at its design value at every corner.
Vgnp gnp 0 dc {{ b.vbn }} ac 0.5
Vgnn gnn 0 dc {{ b.vbn }} ac -0.5
Vgpp gpp 0 dc {vdd-{{ "%.6f" | format(hand.vsg_p) }}} ac 0.5
Vgpn gpn 0 dc {vdd-{{ "%.6f" | format(hand.vsg_p) }}} ac -0.5

* outputs held at the node common mode
Vop outp 0 dc {{ cand.tank.v_node }} ac 0
Von outn 0 dc {{ cand.tank.v_node }} ac 0
Xdut gnp gnn gpp gpn outp outn vdd vss gm_ab
