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
{{ device("XM" ~ line ~ "2", line, "off", "vss", "vss", "sg13_lv_nmos", sw.n) }}
{%- endmacro %}
{% macro line_p(line, source, sw) -%}
{{ device("XM" ~ line ~ "1", line, "off", source, "vdd", "sg13_lv_pmos", sw.p) }}
{{ device("XM" ~ line ~ "2", line, "on", "vdd", "vdd", "sg13_lv_pmos", sw.p) }}
{%- endmacro %}
{% macro coupled(gate, node, line, c) -%}
XC{{ gate }} {{ gate }} {{ node }} cap_cmim w={{ c.w | um }} l={{ c.l | um }}
XR{{ gate }} {{ gate }} {{ line }} vss rppd w={{ c.r.w | um }} l={{ c.r.l | um }} b={{ c.r.b }}
{%- endmacro %}
