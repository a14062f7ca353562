Gain loop: loop gain of the opened loop at its operating point, by voltage and by current injection at vcm
xbg vdd vss vr vxr vor pbias hold bandgap
xs vdd vss pbias hold vcm vo rp rn routp routn rn1 servo
xr rp rn rp rn routp routn rn1 vdd vss replica
vinj vo vcm dc 0 ac 1
iinj 0 vcm dc 0 ac 0
vss vss 0 0
vdd vdd 0 {vdd}

.control
* OPERATING POINT
op
let vcm_op = v(vcm)
let hold_op = v(hold)
echo "vcm_v = $&vcm_op"
echo "hold_v = $&hold_op"

* VOLTAGE INJECTION, THEN CURRENT INJECTION
ac dec 20 10 100meg
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 10 100meg

* LOOP GAIN FROM BOTH (MIDDLEBROOK)
let tv = -ac1.v(vo) / ac1.v(vcm)
let ti = -ac2.vinj#branch / (ac2.vinj#branch + 1)
let loop = (tv * ti - 1) / (tv + ti + 2)
let mag = db(loop)
let phase = 180 / pi * cph(loop)
let gain_db = mag[0]
meas ac crossover when mag=0
meas ac phase_at find phase when mag=0
let margin = 180 + phase_at
let crossover_khz = crossover / 1e3
echo "loop_gain_db = $&gain_db"
echo "crossover_khz = $&crossover_khz"
echo "phase_margin_deg = $&margin"
.endc
.end
