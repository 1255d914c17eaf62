{% set b = cand.bias %}
{% set t = cand.tank %}
{% set f_trim = trim_band * t.f_bp1 %}
let vsup = @vdd[dc]
{% if trim %}
* trim: the reference current that puts band {{ trim_band }} at {{ (f_trim / 1e6) | round(1) }} MHz
{% for bit, enable in ((1, "en1"), (2, "en2"), (4, "en4")) %}
alter v{{ enable }} dc = {{ "$&vsup" if trim_band // bit % 2 else 0 }}
{% endfor %}
let low = {{ b.iref / 4 }}
let high = {{ b.iref * 4 }}
let step = 0
while step < 16
  let middle = sqrt(low * high)
  alter @iref[dc] = $&middle
  ac lin 121 {{ 0.45 * f_trim }} {{ 1.8 * f_trim }}
  let phase = cph(v(ap) - v(an))
  meas ac ftrim when phase=0 fall=1
  if ftrim < {{ f_trim }}
    let low = middle
  else
    let high = middle
  end
  let step = step + 1
end
let iref_ua = middle * 1e6
echo "iref_ua = $&iref_ua"
let trim_err_pct = (ftrim / {{ f_trim }} - 1) * 100
echo "trim_err_pct = $&trim_err_pct"
{% else %}
let middle = {{ b.iref }}
{% endif %}

* band {{ band }}
{% for bit, enable in ((1, "en1"), (2, "en2"), (4, "en4")) %}
alter v{{ enable }} dc = {{ "$&vsup" if band // bit % 2 else 0 }}
{% endfor %}
