{% set b = design.bias %}
{% set q = design.core.bias.cross if design.core.bias.cross is defined else none %}
{% set waves = waves if waves is defined else false %}
{# a level, and with waves also a piecewise-linear wave that each .tran run of the bench sets #}
{% macro level(value) %}{{ "dc " ~ value ~ " pwl(0 " ~ value ~ " 1 " ~ value ~ ")" if waves else value }}{% endmacro %}
.csparam bandnum = {band}
{% if waves %}
* Every source keeps its DC value for .op and .ac and a piecewise-linear wave that each run sets for .tran.
{% endif %}
Vdd vdd 0 {{ level("{vdd}") }}
Vss vss 0 0
Vpd pd 0 0
Ven1 en1 0 {{ level("{vdd * (band - 2 * floor(band / 2))}") }}
Ven2 en2 0 {{ level("{vdd * (floor(band / 2) - 2 * floor(band / 4))}") }}
Ven4 en4 0 {{ level("{vdd * floor(band / 4)}") }}

* bias from the bench until the bias block exists
{% if q %}
* I_Q of the cross-coupled lines as fixed shares of the unit current, so they follow its trim
Iibu vdd ibus {{ level(b.ibu) }}
Vibu ibus ibu 0
Fiqn vdd iqn Vibu {{ q.iqn / b.ibu }}
Fiqp iqp 0 Vibu {{ q.iqp / b.ibu }}
{% else %}
Iibu vdd ibu {{ level(b.ibu) }}
{% endif %}
Iibc vdd ibc {{ level(b.ibc) }}
Vvcg vcg 0 {{ level(b.vcg) }}
Vvcm vcm 0 {{ level(b.vcm) }}

* differential drive through the common-gate stage, AC-coupled so that the pins keep their own DC level
{% if source is defined and waves %}
* the common mode of the source stepped by Vstep
Vstep scm 0 dc 0 pwl(0 0 1 0)
Vinp sp scm dc 0 ac 0.5
Vinn sn scm dc 0 ac -0.5
{% elif source is defined %}
Vinp sr 0 dc 0 ac 0.5
Vinn snr 0 dc 0 ac -0.5
* the tran sine rises over its first periods, so that its start kicks no slow node
* (frequency in GHz and rise time in ns, so that no node sits at a giga-volt)
Vdrive drive 0 dc 0
Vfreq freq 0 dc 1
Vramp ramp 0 dc 1
Bdrivep sp sr v = v(drive) * sin(2e9 * pi * v(freq) * time) * (time < 1e-9 * v(ramp) ? 0.5 - 0.5 * cos(1e9 * pi * time / v(ramp)) : 1)
Bdriven sn snr v = -v(drive) * sin(2e9 * pi * v(freq) * time) * (time < 1e-9 * v(ramp) ? 0.5 - 0.5 * cos(1e9 * pi * time / v(ramp)) : 1)
{% endif %}
{% if source is defined %}
Rsp sp cp {{ source.ohm }}
Rsn sn cn {{ source.ohm }}
Cinp cp inp {{ source.coupling }}
Cinn cn inn {{ source.coupling }}
{% else %}
Vinp sp 0 dc 0 ac 0.5
Vinn sn 0 dc 0 ac -0.5
Cinp sp inp 1u
Cinn sn inn 1u
{% endif %}
Xdut inp inn outp outn en1 en2 en4 pd ibu{{ " iqn iqp" if q else "" }} ibc vcg vcm vdd vss bpamp
