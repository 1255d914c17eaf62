{% set trim_source = trim_source if trim_source is defined else "iref" %}
{% set trim_start = trim_start if trim_start is defined else cand.bias.iref %}
{% set trim_nodes = trim_nodes if trim_nodes is defined else ("ap", "an") %}
{% set f_trim = trim_band * (f_bp1 if f_bp1 is defined else cand.tank.f_bp1) %}
let vsup = @vdd[dc]
{% if trim %}
* trim: the reference current that puts band {{ trim_band }} at {{ (f_trim / 1e6) | round(1) }} MHz
{% for bit, enable in ((1, "en1"), (2, "en2"), (4, "en4")) %}
alter v{{ enable }} dc = {{ "$&vsup" if trim_band // bit % 2 else 0 }}
{% endfor %}
* search the current by secant on log f against log I, eight .ac runs at most; every vector of the
* search is made before the first analysis, because a vector made later lives in that analysis's plot
let low = {{ trim_start / 4 }}
let high = {{ trim_start * 4 }}
let current = {{ trim_start }}
let current_last = current
let ftrim_last = 0
let slope = 0.75
let error = 1
let step = 0
while step < 8
  alter @{{ trim_source }}[dc] = $&current
  ac lin 121 {{ 0.45 * f_trim }} {{ 1.8 * f_trim }}
{% if trim_reference is defined %}
  * against the pins, so that the drive's own coupling does not move the trim
  let phase = cph((v({{ trim_nodes[0] }}) - v({{ trim_nodes[1] }})) / (v({{ trim_reference[0] }}) - v({{ trim_reference[1] }})))
{% else %}
  let phase = cph(v({{ trim_nodes[0] }}) - v({{ trim_nodes[1] }}))
{% endif %}
  meas ac ftrim when phase=0 fall=1
  let error = ln(ftrim / {{ f_trim }})
  let step = step + 1
  if abs(error) < 2e-4
    break
  end
  if step = 8
    break
  end

  * slope from the last two points, kept within 0.2 to 2
  if step > 1
    let span = ln(current / current_last)
    if abs(span) > 1e-6
      let slope = ln(ftrim / ftrim_last) / span
    end
    if slope < 0.2
      let slope = 0.2
    end
    if slope > 2
      let slope = 2
    end
  end
  let current_last = current
  let ftrim_last = ftrim
  let current = current * exp(-error / slope)
  if current < low
    let current = low
  end
  if current > high
    let current = high
  end
end
let iref_ua = current * 1e6
echo "iref_ua = $&iref_ua"
echo "trim_runs = $&step"
let trim_err_pct = (ftrim / {{ f_trim }} - 1) * 100
echo "trim_err_pct = $&trim_err_pct"
{% endif %}

{% if band_vector is defined %}
* back to the band of the run, which a parameter of the deck names
let bit_1 = {{ band_vector }} - 2 * floor({{ band_vector }} / 2)
let bit_2 = floor({{ band_vector }} / 2) - 2 * floor({{ band_vector }} / 4)
let bit_4 = floor({{ band_vector }} / 4)
{% for bit in (1, 2, 4) %}
let en_{{ bit }} = vsup * bit_{{ bit }}
alter ven{{ bit }} dc = $&en_{{ bit }}
{% endfor %}
{% elif band is defined %}
* band {{ band }}
{% for bit, enable in ((1, "en1"), (2, "en2"), (4, "en4")) %}
alter v{{ enable }} dc = {{ "$&vsup" if band // bit % 2 else 0 }}
{% endfor %}
{% endif %}
