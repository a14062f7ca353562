Multiplier: settling of vcm after vdd ramps of 1 us and 100 us, inputs at zero
.param ramp=1u
xdut vdd vss xp xn yp yn outp outn vcm multiplier
vss vss 0 0
vdd vdd 0 pwl(0 0 {ramp} {vdd})

* INPUTS AT ZERO ON VCM
exp xp vss vcm vss 1
exn xn vss vcm vss 1
eyp yp vss vcm vss 1
eyn yn vss vcm vss 1

.control
* PROBES
* the bandgap's start-up hold, which ties vcm to its precharge while high
set hold = xdut.xbias.hold

* RAMP OF 1 US
tran 20n 41u uic
let last = length(v(vcm)) - 1
let final = v(vcm)[last]
let index = vector(length(v(vcm)))
let outside = abs(v(vcm) - final) gt 0.01 * final
let settle = (time[vecmax(outside * index)] - 1u) * 1e6
* a vcm that never rises or a hold still high at the end reads as settling beyond the window
let held = v($hold) gt 0.5 * v(vdd)
let settle_1u = 0.5 * (settle + abs(settle)) + 100 * (final lt 0.3) + 100 * held[last]
let release = vecmax(held * index) + 1 - held[last]
let release_1u = time[release] * 1e6
let vcm_final = final
echo "vcm_v = $&vcm_final"
echo "hold_release_us = $&release_1u"
echo "settle_us = $&settle_1u"

* RAMP OF 100 US
alterparam ramp=100u
reset
tran 50n 140u uic
let last = length(v(vcm)) - 1
let final = v(vcm)[last]
let index = vector(length(v(vcm)))
let outside = abs(v(vcm) - final) gt 0.01 * final
let settle = (time[vecmax(outside * index)] - 100u) * 1e6
let held = v($hold) gt 0.5 * v(vdd)
let settle_100u = 0.5 * (settle + abs(settle)) + 100 * (final lt 0.3) + 100 * held[last]
let release = vecmax(held * index) + 1 - held[last]
let release_100u = time[release] * 1e6
echo "hold_release_us = $&release_100u"
echo "settle_us = $&settle_100u"
.endc
.end
