.subckt multiplier vdd vss xp xn yp yn outp outn vcm
* vcm reaches level at rise after the ramp and steps to final in 0.1 us at step after it
vvcm vcm vss pwl(0 0 {ramp} 0 {ramp + rise} {level} {ramp + step} {level} {ramp + step + 0.1u} {final})
xbias vdd vss standin_bias
rsupply vdd vss 10k
routp outp vss 10k
routn outn vss 10k
.ends

* hold is inside the bias instance, as in the multiplier
.subckt standin_bias vdd vss
vhold hold vss pwl(0 0 {ramp} {vdd} {ramp + release} {vdd} {ramp + release + 10n} 0)
.ends
