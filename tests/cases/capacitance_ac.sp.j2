* gate and drain capacitance of {{ device }} from .ac
{{ models }}
.temp {{ temp }}
Vg g 0 {{ vg }} ac 1
Vd d 0 {{ vd }} ac 0
Vs s 0 {{ vs }}
Vb b 0 {{ vb }}
XM1 d g s b {{ device }} w={{ w | um }} l={{ l | um }} ng={{ ng }}
.control
* gate driven, drain held
ac lin 1 {{ frequency }} {{ frequency }}
let cgg_ac = -imag(i(vg)) / (2 * pi * {{ frequency }})
echo "cgg_ac = $&cgg_ac"

* drain driven, gate held
alter @vg[acmag] = 0
alter @vd[acmag] = 1
ac lin 1 {{ frequency }} {{ frequency }}
let cdd_ac = -imag(i(vd)) / (2 * pi * {{ frequency }})
let cgd_ac = imag(i(vg)) / (2 * pi * {{ frequency }})
echo "cdd_ac = $&cdd_ac"
echo "cgd_ac = $&cgd_ac"
.endc
.end
