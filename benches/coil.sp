* kerfclk coil quality factors
* The coil models come from the configuration's spice include.

* oscillator coil, differential port biased at the tank's level
xcoilvco tp tn 0 coil_vco
vcm cm 0 {0.45*vdd}
rbiasp tp cm 1g
rbiasn tn cm 1g
itp 0 tp dc 0 ac 1
itn 0 tn dc 0 ac 1 180

* ILFD coil from its gate end with the drain end grounded
xcoililfd g 0 0 coil_ilfd
ig 0 g dc 0 ac 1

.control
ac lin 1 8e9 8e9
let zvco = v(tp) - v(tn)
let q_vco = imag(zvco) / real(zvco)
print q_vco
ac lin 1 4e9 4e9
let q_ilfd = imag(v(g)) / real(v(g))
print q_ilfd
.endc
.end
