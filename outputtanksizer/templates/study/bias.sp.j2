{% set b = cand.bias %}
{% set t = cand.tank %}
* supplies: the units on vdd, bench-only bias and common-mode feedback on vddb
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Vss vss 0 0
Vpd pd 0 0
{% for bit, enable in ((1, "en1"), (2, "en2"), (4, "en4")) %}
V{{ enable }} {{ enable }} 0 {{ "{vdd}" if band // bit % 2 else 0 }}
{% endfor %}

{% include "study/lines.sp.j2" %}

* tank: C_A and C_B a side, R_L across A
{% for node in ("ap", "an") %}
XCA{{ node }} {{ node }} vss cap_cmim w={{ t.c_a | um }} l={{ t.c_a | um }}
{% endfor %}
{% for node in ("bp", "bn") %}
XCB{{ node }} {{ node }} vss cap_cmim w={{ t.c_b | um }} l={{ t.c_b | um }}
{% endfor %}
XRL ap an vss rppd w={{ t.r_load.w | um }} l={{ t.r_load.l | um }} b={{ t.r_load.b }}

* bench-only common-mode feedback: an integrator per node pair
{% for name, p, n in (("a", "ap", "an"), ("b", "bp", "bn")) %}
Bcm{{ name }} 0 vbp{{ name }} I = 1m * ((v({{ p }}) + v({{ n }})) / 2 - {{ t.v_node }})
Ccm{{ name }} vbp{{ name }} 0 10n
Rcm{{ name }} vbp{{ name }} 0 1g
.nodeset v(vbp{{ name }})={{ b.vbp }}
{% endfor %}

* a start for the operating point: every node pair at its reference, and a 1 Tohm shunt at every node
* because the first Newton step of a band change can see the coupled gates as floating
.option rshunt=1e12
.nodeset v(ap)={{ t.v_node }} v(an)={{ t.v_node }} v(bp)={{ t.v_node }} v(bn)={{ t.v_node }}

* units: the cells of 1, 2 and 4
{% for line in units %}
{{ line }}
{% endfor %}
