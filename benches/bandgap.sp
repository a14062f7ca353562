Bandgap: VR after start-up and its settling for vdd ramps of 1 us and 100 us
.param ramp=1u
xbg vdd vss vr vxr vor pbias hold bandgap
vss vss 0 0
vdd vdd 0 pwl(0 0 {ramp} {vdd})

.control
* RAMP OF 1 US
tran 20n 41u uic
let last = length(v(vr)) - 1
let final = v(vr)[last]
let index = vector(length(v(vr)))
let outside = abs(v(vr) - final) gt 0.01 * final
let settle = (time[vecmax(outside * index)] - 1u) * 1e6
* a cell that never starts reads as settling at the end of the window and beyond
let settle_1u = 0.5 * (settle + abs(settle)) + 100 * (final lt 0.5)
let released = v(hold) gt 0.5 * v(vdd)
let release = vecmax(released * index) + 1
let release_pct = 100 * v(vr)[release] / (final + 1e-9)
let vr_final = final
let vxr_final = v(vxr)[last]
let vor_final = v(vor)[last] * 1e3
let idd = -i(vdd)[last] * 1e6
echo "vr_v = $&vr_final"
echo "vxr_v = $&vxr_final"
echo "vor_mv = $&vor_final"
echo "idd_ua = $&idd"
echo "hold_release_pct = $&release_pct"
echo "settle_us = $&settle_1u"

* RAMP OF 100 US
alterparam ramp=100u
reset
tran 50n 140u uic
let last = length(v(vr)) - 1
let final = v(vr)[last]
let index = vector(length(v(vr)))
let outside = abs(v(vr) - final) gt 0.01 * final
let settle = (time[vecmax(outside * index)] - 100u) * 1e6
let settle_100u = 0.5 * (settle + abs(settle)) + 100 * (final lt 0.5)

echo "settle_us = $&settle_100u"
.endc
.end
