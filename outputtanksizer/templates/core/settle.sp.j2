{# Settling of the start-up bench: op_ID and judge_time are vectors of the const plot #}
{% macro judge(figure, after, nodes) %}
* worst distance from the operating point {{ (after * 1e6) | round(1) }} us after the event
let {{ figure }} = 0
{% for node in nodes %}
let wave = {{ node.expression }}
meas tran probe find wave at=$&judge_time
let distance = abs(probe - op_{{ node.id }}) * 1e3
if distance > {{ figure }}
  let {{ figure }} = distance
end
{% endfor %}
echo "{{ figure }} = $&{{ figure }}"
{% endmacro %}
