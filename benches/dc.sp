Multiplier: output, vcm and supply current over four full-scale staircase sweeps after power-up
xdut vdd vss xp xn yp yn outp outn vcm multiplier

* BENCH SOURCES
vss vss 0 0
vdd vdd 0 pwl(0 0 1u {vdd})

* differential inputs, given their staircases in the control section
vx vx 0 pwl(0 0 1u 0)
vy vy 0 pwl(0 0 1u 0)

* ports riding on the block's own vcm
ecx cx 0 vcm 0 1
exp xp cx vx 0 0.5
exn xn cx vx 0 -0.5
ecy cy 0 vcm 0 1
eyp yp cy vy 0 0.5
eyn yn cy vy 0 -0.5

* Trapezoidal steps of 20 ns leave 1 uV of error on the settled output and 25 uV after the largest steps,
* while gear stays within 0.4 uV of trapezoidal steps of 5 ns (tt, prototype netlist).
.option method=gear

.control
* TIMING
* The operating point of the block is ambiguous in a DC analysis, so the state comes from a power-up
* transient and every sweep point is one step of a staircase after it.
let t0 = 30u
let hold = 200n
let edge = 2n
let full_scale = 0.2
let points = 21
let samples = 1 + 4 * points
let tstep = 20n
let tstop = t0 + (samples - 1) * hold

* STAIRCASES
* x swept with y held at plus and then minus full scale, then y swept with x held the same way. A step's
* sample is taken where the next step's edge begins.
set xsteps = ( 0 0 )
set ysteps = ( 0 0 )
let xlast = 0
let ylast = 0
let start = t0
foreach held 1 -1
  let i = 0
  repeat $&points
    let rise = start + edge
    let xlevel = full_scale * (2 * i / (points - 1) - 1)
    let ylevel = $held * full_scale
    set xsteps = ( $xsteps $&start $&xlast $&rise $&xlevel )
    set ysteps = ( $ysteps $&start $&ylast $&rise $&ylevel )
    let xlast = xlevel
    let ylast = ylevel
    let start = start + hold
    let i = i + 1
  end
end
foreach held 1 -1
  let i = 0
  repeat $&points
    let rise = start + edge
    let xlevel = $held * full_scale
    let ylevel = full_scale * (2 * i / (points - 1) - 1)
    set xsteps = ( $xsteps $&start $&xlast $&rise $&xlevel )
    set ysteps = ( $ysteps $&start $&ylast $&rise $&ylevel )
    let xlast = xlevel
    let ylast = ylevel
    let start = start + hold
    let i = i + 1
  end
end
alter @vx[pwl] = [ $xsteps ]
alter @vy[pwl] = [ $ysteps ]

* POWER-UP AND SWEEPS
tran $&tstep $&tstop uic
linearize v(vx) v(vy) v(outp) v(outn) v(vcm) i(vdd) v(xdut.xbias.xservo.c1)
set wr_singlescale
set wr_vecnames
set numdgt = 10

* TRACES OF VCM AND OF THE CLAMP
* the whole run, from which the post script takes the settling of the gain loop and the state of the headroom
* clamp, whose output device's gate is the schematic's net c1 of the servo
wrdata dc_vcm.txt v(vcm) v(xdut.xbias.xservo.c1)

* SAMPLES
* node vectors share the table's names, so the samples are gathered under other names first
let table_sweep = vector(samples)
let table_vx = vector(samples)
let table_vy = vector(samples)
let table_out = vector(samples)
let table_vcm = vector(samples)
let table_idd = vector(samples)
let k = 0
repeat $&samples
  let index = floor((t0 + k * hold) / tstep + 0.5)
  let table_sweep[k] = floor((k + points - 1) / points)
  let table_vx[k] = v(vx)[index]
  let table_vy[k] = v(vy)[index]
  let table_out[k] = v(outp)[index] - v(outn)[index]
  let table_vcm[k] = v(vcm)[index]
  let table_idd[k] = -i(vdd)[index]
  let k = k + 1
end

* TABLE
set sampled = $curplot
setplot new
let sample = vector(samples)
let sweep = {$sampled}.table_sweep
let vx = {$sampled}.table_vx
let vy = {$sampled}.table_vy
let out = {$sampled}.table_out
let vcm = {$sampled}.table_vcm
let idd = {$sampled}.table_idd
wrdata dc_samples.txt sweep vx vy out vcm idd
.endc
.end
