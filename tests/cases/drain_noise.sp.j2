* drain current noise of {{ device }} from .noise
{{ models }}
.temp {{ temp }}
Vg g 0 {{ vg }} ac 1
Vd supply 0 {{ vd }}
Vs s 0 {{ vs }}
Vb b 0 {{ vb }}
* noiseless 1 ohm sense resistor, so the drain is an AC short
Rsense supply d 1 noisy=0
XM1 d g s b {{ device }} w={{ w | um }} l={{ l | um }} ng={{ ng }}
.control
* between the flicker corner and f_T, above which induced gate noise adds
noise v(d) vg lin 1 {{ frequency }} {{ frequency }}
let sid_noise = onoise_spectrum^2
echo "sid_noise = $&sid_noise"
.endc
.end
