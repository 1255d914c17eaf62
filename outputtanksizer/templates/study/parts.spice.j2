{% macro device(name, d, g, s, b, model, size) -%}
{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} {{ model }} w={{ size.w | um }} l={{ size.l | um }} ng={{ size.ng }}
{%- endmacro %}
{% macro gm_ab(name, t) %}
.subckt {{ name }} gnp gnn gpp gpn outp outn vdd vss
* complementary halves, sources on the rails
{{ device("XMn1", "outp", "gnp", "vss", "vss", "sg13_lv_nmos", t.n) }}
{{ device("XMp1", "outp", "gpp", "vdd", "vdd", "sg13_lv_pmos", t.p) }}
{{ device("XMn2", "outn", "gnn", "vss", "vss", "sg13_lv_nmos", t.n) }}
{{ device("XMp2", "outn", "gpn", "vdd", "vdd", "sg13_lv_pmos", t.p) }}
{% if t.neutral_n %}
* neutralization, the overlap of an off device from each gate to the opposite output
{{ device("XMn3", "outn", "gnp", "outn", "vss", "sg13_lv_nmos", t.neutral_n) }}
{{ device("XMn4", "outp", "gnn", "outp", "vss", "sg13_lv_nmos", t.neutral_n) }}
{{ device("XMp3", "outn", "gpp", "outn", "vdd", "sg13_lv_pmos", t.neutral_p) }}
{{ device("XMp4", "outp", "gpn", "outp", "vdd", "sg13_lv_pmos", t.neutral_p) }}
{% endif %}
.ends {{ name }}
{% endmacro %}
{% macro load_ab(name, t, cross_gates=false) %}
{% set q = ("qnp", "qnn", "qpp", "qpn") if cross_gates else ("gnp", "gnn", "gpp", "gpn") %}
.subckt {{ name }} gnp gnn gpp gpn{{ " qnp qnn qpp qpn" if cross_gates else "" }} outp outn vdd vss
* diode-connected through the coupling, gates from the own side
{{ device("XMd1", "outp", "gnp", "vss", "vss", "sg13_lv_nmos", t.diode_n) }}
{{ device("XMd2", "outp", "gpp", "vdd", "vdd", "sg13_lv_pmos", t.diode_p) }}
{{ device("XMd3", "outn", "gnn", "vss", "vss", "sg13_lv_nmos", t.diode_n) }}
{{ device("XMd4", "outn", "gpn", "vdd", "vdd", "sg13_lv_pmos", t.diode_p) }}
* cross-coupled, gates from the other side
{{ device("XMc1", "outn", q[0], "vss", "vss", "sg13_lv_nmos", t.cross_n) }}
{{ device("XMc2", "outn", q[2], "vdd", "vdd", "sg13_lv_pmos", t.cross_p) }}
{{ device("XMc3", "outp", q[1], "vss", "vss", "sg13_lv_nmos", t.cross_n) }}
{{ device("XMc4", "outp", q[3], "vdd", "vdd", "sg13_lv_pmos", t.cross_p) }}
.ends {{ name }}
{% endmacro %}
{% macro load_sense(name, t) %}
.subckt {{ name }} qnp qnn qpp qpn sn sp outp outn vdd vss
* inverters on the common-mode sense of the pair
{{ device("XMi1", "outp", "sn", "vss", "vss", "sg13_lv_nmos", t.inverter_n) }}
{{ device("XMi2", "outp", "sp", "vdd", "vdd", "sg13_lv_pmos", t.inverter_p) }}
{{ device("XMi3", "outn", "sn", "vss", "vss", "sg13_lv_nmos", t.inverter_n) }}
{{ device("XMi4", "outn", "sp", "vdd", "vdd", "sg13_lv_pmos", t.inverter_p) }}
* cross-coupled on their own gates, for the net differential conductance
{{ device("XMc1", "outn", "qnp", "vss", "vss", "sg13_lv_nmos", t.cross_n) }}
{{ device("XMc2", "outn", "qpp", "vdd", "vdd", "sg13_lv_pmos", t.cross_p) }}
{{ device("XMc3", "outp", "qnn", "vss", "vss", "sg13_lv_nmos", t.cross_n) }}
{{ device("XMc4", "outp", "qpn", "vdd", "vdd", "sg13_lv_pmos", t.cross_p) }}
.ends {{ name }}
{% endmacro %}
{% macro enable(sw) %}
* on = en and not pd, off its complement
{{ device("XMe1", "enb", "en", "vss", "vss", "sg13_lv_nmos", sw.n) }}
{{ device("XMe2", "enb", "en", "vdd", "vdd", "sg13_lv_pmos", sw.p) }}
{{ device("XMe3", "on", "enb", "vss", "vss", "sg13_lv_nmos", sw.n) }}
{{ device("XMe4", "on", "pd", "vss", "vss", "sg13_lv_nmos", sw.n) }}
{{ device("XMe5", "on", "enb", "nor", "vdd", "sg13_lv_pmos", sw.p) }}
{{ device("XMe6", "nor", "pd", "vdd", "vdd", "sg13_lv_pmos", sw.p) }}
{{ device("XMe7", "off", "on", "vss", "vss", "sg13_lv_nmos", sw.n) }}
{{ device("XMe8", "off", "on", "vdd", "vdd", "sg13_lv_pmos", sw.p) }}
{%- endmacro %}
{% macro line_n(line, source, sw) -%}
{{ device("XM" ~ line ~ "1", line, "on", source, "vss", "sg13_lv_nmos", sw.n) }}
{{ device("XM" ~ line ~ "3", line, "off", source, "vdd", "sg13_lv_pmos", sw.p) }}
{{ device("XM" ~ line ~ "2", line, "off", "vss", "vss", "sg13_lv_nmos", sw.n) }}
{%- endmacro %}
{% macro line_p(line, source, sw) -%}
{{ device("XM" ~ line ~ "1", line, "off", source, "vdd", "sg13_lv_pmos", sw.p) }}
{{ device("XM" ~ line ~ "3", line, "on", source, "vss", "sg13_lv_nmos", sw.n) }}
{{ device("XM" ~ line ~ "2", line, "on", "vdd", "vdd", "sg13_lv_pmos", sw.p) }}
{%- endmacro %}
{% macro coupled(gate, node, line, c) -%}
XC{{ gate }} {{ gate }} {{ node }} cap_cmim w={{ c.w | um }} l={{ c.l | um }}
XR{{ gate }} {{ gate }} {{ line }} vss rppd w={{ c.r.w | um }} l={{ c.r.l | um }} b={{ c.r.b }}
{%- endmacro %}
{% macro unit_ab(name, s, gm="gm_ab", load="load_ab", gm2=none, load_b=none) %}
{% set split = s.gm2 is defined %}
{% set q = s.cross_lines if s.cross_lines is defined else none %}
{% set m = s.cm_sense if s.cm_sense is defined else none %}
.subckt {{ name }} ap an bp bn vbn vbpa vbpb{{ " vqn vqp" if q else "" }} en pd vdd vss
{{ enable(s.switch) }}
* local bias lines, passed when on and pulled to the rails when off. Each passes through a transmission gate,
* because at the slow corners one device alone stops conducting near the line's level and leaves a line that
* starts away from it (power-up, an enable) out of its loop.
{{ line_n("ln", "vbn", s.switch) }}
{{ line_p("lpa", "vbpa", s.switch) }}
{{ line_p("lpb", "vbpb", s.switch) }}
{% if q %}
* own lines of the cross-coupled devices
{{ line_n("lqn", "vqn", s.switch) }}
{{ line_p("lqp", "vqp", s.switch) }}
{% endif %}
* gates coupled from A: G_m1 and the load cells at A
{% for side in ("p", "n") %}
{{ coupled("xa_n" ~ side, "a" ~ side, "ln", s.coupling) }}
{{ coupled("xa_p" ~ side, "a" ~ side, "lpb", s.coupling) }}
{% if not m %}
{{ coupled("xa_l" ~ side, "a" ~ side, "lpa", s.coupling) }}
{% endif %}
{% if q %}
{{ coupled("xa_qn" ~ side, "a" ~ side, "lqn", q.n) }}
{{ coupled("xa_qp" ~ side, "a" ~ side, "lqp", q.p) }}
{% endif %}
{% endfor %}
* gates coupled from B: G_m2 and the load cells at B
{% for side in ("p", "n") %}
{{ coupled("xb_n" ~ side, "b" ~ side, "ln", s.coupling) }}
{{ coupled("xb_p" ~ side, "b" ~ side, "lpa", s.coupling) }}
{% if not m %}
{{ coupled("xb_l" ~ side, "b" ~ side, "lpb", s.coupling) }}
{% endif %}
{% if q %}
{{ coupled("xb_qn" ~ side, "b" ~ side, "lqn", q.n) }}
{{ coupled("xb_qp" ~ side, "b" ~ side, "lqp", q.p) }}
{% endif %}
{% endfor %}
{% if m and load %}
* common-mode sense of each pair, NMOS gates from ln and PMOS gates from the node's own PMOS line
{% for node, line in (("a", "lpa"), ("b", "lpb")) %}
{% for kind, bias in (("n", "ln"), ("p", line)) %}
{% set sense = "x" ~ node ~ "_s" ~ kind %}
XC{{ sense }}p {{ sense }} {{ node }}p cap_cmim w={{ m[kind].w | um }} l={{ m[kind].l | um }}
XC{{ sense }}n {{ sense }} {{ node }}n cap_cmim w={{ m[kind].w | um }} l={{ m[kind].l | um }}
XR{{ sense }} {{ sense }} {{ bias }} vss rppd w={{ m[kind].r.w | um }} l={{ m[kind].r.l | um }} b={{ m[kind].r.b }}
{% endfor %}
{% endfor %}
{% endif %}
* G_m1 from A to B, outputs crossed; G_m2 from B to A, outputs straight
Xg1 xa_np xa_nn xa_pp xa_pn bn bp vdd vss {{ gm }}
Xg2 xb_np xb_nn xb_pp xb_pn ap an vdd vss {{ gm2 or gm }}
{% if load %}
* load cells at A and at B
{% if m %}
Xla xa_qnp xa_qnn xa_qpp xa_qpn xa_sn xa_sp ap an vdd vss {{ load }}
Xlb xb_qnp xb_qnn xb_qpp xb_qpn xb_sn xb_sp bp bn vdd vss {{ load }}
{% elif q %}
Xla xa_np xa_nn xa_lp xa_ln xa_qnp xa_qnn xa_qpp xa_qpn ap an vdd vss {{ load }}
Xlb xb_np xb_nn xb_lp xb_ln xb_qnp xb_qnn xb_qpp xb_qpn bp bn vdd vss {{ load }}
{% else %}
Xla xa_np xa_nn xa_lp xa_ln ap an vdd vss {{ load }}
Xlb xb_np xb_nn xb_lp xb_ln bp bn vdd vss {{ load_b or load }}
{% endif %}
{% endif %}
* dummy gate capacitance, inverted when the unit is off
{% for node in ("xa_np", "xa_nn", "xb_np", "xb_nn") %}
{{ device("XMy" ~ loop.index, "off", node, "off", "vdd", "sg13_lv_pmos", (s.dummy_b if split and node.startswith("xb") else s.dummy).on_n) }}
{% endfor %}
{% for node in ("xa_pp", "xa_pn", "xb_pp", "xb_pn") %}
{{ device("XMz" ~ loop.index, "on", node, "on", "vss", "sg13_lv_nmos", (s.dummy_b if split and node.startswith("xb") else s.dummy).on_p) }}
{% endfor %}
{% if not m %}
{% for node in ("xa_lp", "xa_ln", "xb_lp", "xb_ln") %}
{{ device("XMw" ~ loop.index, "on", node, "on", "vss", "sg13_lv_nmos", (s.dummy_b if split and node.startswith("xb") else s.dummy).on_load_p) }}
{% endfor %}
{% endif %}
{% if q %}
{% for node in ("xa_qnp", "xa_qnn", "xb_qnp", "xb_qnn") %}
{{ device("XMv" ~ loop.index, "off", node, "off", "vdd", "sg13_lv_pmos", s.dummy.on_cross_n) }}
{% endfor %}
{% for node in ("xa_qpp", "xa_qpn", "xb_qpp", "xb_qpn") %}
{{ device("XMu" ~ loop.index, "on", node, "on", "vss", "sg13_lv_nmos", s.dummy.on_cross_p) }}
{% endfor %}
{% endif %}
.ends {{ name }}
{% endmacro %}
