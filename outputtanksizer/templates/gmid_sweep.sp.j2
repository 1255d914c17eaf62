* gm/ID sweep of {{ device }} at mos_{{ process }}, {{ temp }} C
{{ models }}
.temp {{ temp }}

* on-state sweep, sources at ground
Vg g 0 0
Vd d 0 {{ sign * vds[0] }}
Vb b 0 0

* off-state sweep, drain tied to source
Vk k 0 0
Vc c 0 0

{% for w, ng in widths %}
{% set size = loop.index0 %}
{% for l in lengths %}
XA{{ size }}L{{ loop.index0 }} d g 0 b {{ device }} w={{ w | um }} l={{ l | um }} ng={{ ng }}
XO{{ size }}L{{ loop.index0 }} c k c 0 {{ device }} w={{ w | um }} l={{ l | um }} ng={{ ng }}
{% endfor %}
{% endfor %}

.control
set filetype=binary
save {% for name in main_vectors %}{{ name }} {% endfor %}

{% for value in vds %}
alter vd dc = {{ sign * value }}
dc vg 0 {{ sign * vgs_stop }} {{ sign * vgs_step }} vb 0 {{ -sign * vsb_stop }} {{ -sign * vsb_step }}
write main{{ loop.index0 }}.raw all
{% endfor %}

save {% for name in off_vectors %}{{ name }} {% endfor %}

dc vk 0 {{ sign * off_stop }} {{ sign * off_gate_step }} vc 0 {{ sign * off_stop }} {{ sign * off_channel_step }}
write off.raw all
echo "sweeps = {{ vds | length + 1 }}"
.endc
.end
