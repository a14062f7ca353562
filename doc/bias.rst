Bias cell
=========

The bias cell sets vcm, the input common mode of the core, and through it
the multiplication constant K. A low-voltage bandgap of two vertical PNPs
gives the voltage VR. Resistor ratios of VR give the fixed differential
inputs vxr and vyr of the replica and its target output vor. An error
amplifier compares the replica's output with vor and drives vcm, which
biases the replica and the core together. The loop then holds ::

    K = vor / (vxr vyr) = c / (a b VR)

where a, b and c are ratios of one resistor type. The resistor corner
cancels in the ratios and the PNP holds VR over temperature. The headroom
clamp and the start-up keep the loop on the rising side of K(vcm), the only
side on which it is stable. The loop follows *Quarter-square multiplier and
the isoquart sizing tool* (section Gain servo and PNP reference), with the
rules of the second reading in *Design review findings*.

The bandgap with its start-up and the references is built (cell bandgap,
below), laid out and signed off on its own rows. The gain servo (error
amplifier, replica drive, reference shift, loop capacitor, precharge and
headroom clamp) is designed and drawn as the cell servo, and the cell bias
joins it to the bandgap. Its design, the loop's dynamics and the figures of
the whole block are in the multiplier note. The servo and the replica are
not laid out yet, and the chopping is not designed.

Connections
-----------

.. list-table::
   :header-rows: 1
   :widths: 25 20 55

   * - signal
     - direction
     - requirement
   * - vdd, vss
     - supply
     - The cell works from 1.62 to 1.98 V and from -40 to 125 C.
   * - vcm
     - output
     - Drives only the gates of the core and of the replica (a gate-only
       reference).
   * - replica inputs
     - output
     - vcm +- vxr/2 on the x port and vcm +- vyr/2 on the y port.
   * - replica outputs
     - input
     - Read by the error amplifier against vor; routn also takes the
       headroom clamp's current.
   * - replica's lowest input node
     - input
     - Watched by the headroom clamp.

Bandgap
-------

The bandgap is a current-mode low-voltage bandgap. Three equal pfet_01v8
mirrors (W 24 um, L 12 um) fed from pbias drive node va, node vb and the
reference string. Node va carries one pnp_05v5_W3p40L3p40 and a divider r0
to vss. Node vb carries r1 in series with 24 PNPs in parallel and an equal
divider r0. Collectors and bases are on vss. The amplifier forces the taps
ta and tb, 0.7 of va and vb, to be equal, so each mirror carries ::

    I = va / r0 + dVEB / r1

and the string turns that current into VR. Every resistor is a unit of
res_high_po 0.69 um wide, so r0 / r1 and the string's ratios hold at every
res corner. The dividers make 20 units of 32 um each (r0 = 6 + 14), r1 is 3
units of 32 um, and the string uses units of 57 um. The ratio of r0 to r1
(20 / 3) nulls VR's slope near 27 C with the 1 to 24 difference of VEB.

The amplifier's input pair is pfet_01v8_lvt (two fingers of W 15 um, L 20
um for each device) with its n-well on its common source cs, because the
body effect of a well on vdd took 90 to 180 mV of the tail's headroom at
1.62 V. Its load is an nfet_01v8_lvt mirror (two fingers of W 24 um, L 10
um for each device), and a second stage of 16 fingers (W 8 um, L 4 um)
pulls pbias, so the amplifier's output needs no swing near vdd. The tail is
a pfet_01v8 (W 3 um, L 12 um) on pbias, at one eighth of a mirror's
current. A Miller capacitor of three cap_mim_m3_1 units (27 by 27 um, 4.4
pF) behind a nulling resistor of three core units (about 47 kOhm) runs from
the first stage's output g1 to pbias. Its top plate is on the inner node gz,
so the bottom plate's capacitance to the substrate sits on pbias.

.. list-table:: Bandgap at tt, 1.8 V and 27 C (schematic)
   :header-rows: 1
   :widths: 40 30 30

   * - quantity
     - ngspice
     - tool
   * - VR
     - 0.7471 V
     - 0.7512 V
   * - vxr
     - 0.2019 V
     - 0.2030 V
   * - vor
     - 8.076 mV
     - 8.121 mV
   * - supply current of the cell
     - 17.8 uA
     - (one mirror: 4.01 uA)
   * - amplifier's input offset, 3 sigma
     - (the amplifier pair and load groups below)
     - 2.34 mV
   * - VR over mismatch, sigma over mean
     - 1.15 % (40 samples)
     - 1.01 %

The ngspice column comes from `isoquart bandgap-check` and `isoquart
bandgap-spread` on the schematic netlist (Bandgap bench tables and Spread
over mismatch, below). The tool column is `isoquart predict --bandgap` at
tt.

The pictures below show the cell and its three sub-cells as `isoquart
schematic` draws them from design/bandgap.toml, and the layout that `make
layout` builds. In the layout, diffusion is green, poly red (the MOS gates
and the resistor units), li1 pale blue, metal1 blue, metal2 pink, metal3
orange, the MIM's top plate dark and the n-wells lavender. The PNPs are the
array of five by five squares.

.. figure:: pictures/schematic_bandgap.png
   :width: 90%

   xschem/bandgap.sch, pictured by `make pictures-schematics`
   (`isoquart plot schematic`).

.. figure:: pictures/schematic_bandgap_core.png
   :width: 100%

   xschem/bandgap_core.sch, pictured by `make pictures-schematics`
   (`isoquart plot schematic`).

.. figure:: pictures/schematic_bandgap_amp.png
   :width: 80%

   xschem/bandgap_amp.sch, pictured by `make pictures-schematics`
   (`isoquart plot schematic`).

.. figure:: pictures/schematic_bandgap_startup.png
   :width: 90%

   xschem/bandgap_startup.sch, pictured by `make pictures-schematics`
   (`isoquart plot schematic`).

.. figure:: pictures/layout_bandgap.png
   :width: 90%

   build/layout/bandgap.gds from layout/bandgap.tcl, pictured by `make
   pictures-layouts` (`isoquart plot layout`).

Spread over mismatch
--------------------

K follows 1 / VR one to one, so VR's spread over mismatch is held on its
own: the bandgap_vr_mismatch row allows 1.5 % sigma over mean at tt and at
ss_hot_low, and we aim at 0.7 %. The first cell spread VR by 7.48 % sigma
over 40 samples at tt (`isoquart bandgap-check --samples 40` at commit
4e3f188), which is why the cell was redesigned.

An offset at the taps reaches va - vb divided by the tap share and moves
the PTAT term dVEB / r1, which carries about half of I, against kT/q ln N.
So the amplifier's offset, the dividers' tap error and the mirrors' current
error all count against kT/q ln N, while r1, r0 and the string move VR
directly through their own share. The redesign took these levers, weighed
first with the tool's split below:

- **PNP ratio.** 1 to 24 in place of 1 to 8 raises kT/q ln N from 54 to 82
  mV at 27 C, a gain of 1.53 on every term that counts against it. The 24
  outer devices and the unit one make a 5 by 5 array.
- **Resistor type.** res_high_po matches 2.06 % over the root of w l
  against res_xhigh_po's 4.64 %, and at equal resistance and width it is
  5.7 times better, for 6.3 times the length. The core resistors fell from
  4.2 % to 0.4 % of VR.
- **Tap share.** 0.7 in place of 0.6 divides the amplifier's offset by
  less and shrinks the dividers' tap error. Its cost is the tail's headroom
  at -40 C and 1.62 V, the least headroom of the grid (+38 mV at sf, from
  `isoquart predict --bandgap --grid`). At 0.75 the tool finds it negative (-3 mV).
- **Amplifier area.** The pair grew from 64 to 600 um2 a device and the
  load from 32 to 480 um2. The load's offset counts through gm_load /
  gm_pair, which stays near 1 while both sit near weak inversion, because a
  load in strong inversion would take the drain side's headroom at fs, 1.62
  V and 125 C.
- **Mirrors.** W 24 um, L 12 um in place of W 8 um, L 4 um, at the same W /
  L, so the mirror's overdrive and the tail's headroom stay as they were.

The larger gates slowed the amplifier's internal poles. With the first
cell's compensation (the second stage's gate capacitance at g1 alone), a
first try with larger devices rang without settling at tt and at both cold
corners in exploratory transient runs, and a plain capacitor at g1 that
made it stable (10 pF) stretched the settling to 20 to 36 us. The Miller capacitor with its nulling resistor
holds the settling at 4.9 to 12.5 us after the 1 us ramp, against the 20 us
of bandgap_settle. Those exploratory runs, with ideal capacitors and
resistors in place of the drawn ones, are not kept.

.. list-table:: VR's sigma by device group at tt (schematic, 40 samples of each group)
   :header-rows: 1
   :widths: 34 22 22 22

   * - mismatch on
     - first cell (exploratory, not kept)
     - samples
     - tool
   * - amplifier pair
     - 3.50 %
     - 0.507 %
     - 0.548 %
   * - amplifier load
     - 3.45 %
     - 0.532 %
     - 0.507 %
   * - mirrors
     - 1.82 %
     - 0.531 %
     - 0.491 %
   * - core resistors
     - 4.21 %
     - 0.411 %
     - 0.489 %
   * - reference string
     - 0.56 %
     - 0.121 %
     - 0.130 %
   * - PNPs
     - 0.07 %
     - 0.042 %
     - 0.041 %
   * - the rest (tail, second stage, start-up)
     - 0.02 %
     - 0.004 %
     - not modelled
   * - every device
     - 7.48 %
     - 1.147 %
     - 1.028 %

The samples and tool columns come from `isoquart bandgap-spread --corner
tt` (make docs, table below), which turns off the mismatch of every kit
device outside one group by calling it through a subcircuit that sets the
kit's mismatch_factor to 0, and runs seeds 1 to 40. The first cell's column
comes from the same quieting in an exploratory script on the netlist of
commit 4e3f188, not kept. The tool's sigma of every group lies within 9 %
of its samples but the core resistors', which read 19 % over them, against
the 20 % that bandgap-spread holds and the 10 % we aim at; 40 samples
estimate a sigma within about 11 % at one sigma themselves. The resistors'
terms rose when the resistor mismatch was refitted from 400 samples in
place of 40 (the fits note), from 8.8 % over these samples to 19 %, so this
table's 40 samples of the core resistors likely lie low; 400 samples of
that group are not run. The whole cell's samples spread 10 % wider than the
tool's sum of squares, and 12 % wider than the sum of squares of the
groups' samples, which is within that sampling error.

The tool takes each group's terms from the fits: the pair's and the load's
threshold and current-factor mismatch (the load's through gm_load /
gm_pair), each mirror leg's current error, the units of each divider above
and below its tap and of r1, the string's units, and VEB of the single PNP
against the 24 (pnp_05v5_W3p40L3p40's mismatch term, read at the lowest of
its fitted currents for the 24, whose each device carries I / 24). It moves
one term by its sigma in each sign, solves the core again and takes the
central difference of VR. A gm in series with the weak-inversion limit read
the mirrors' gm / I 23 % under ngspice's (6.0 against 7.78 per volt at tt),
so the tool takes the fitted law's gm, held at the weak-inversion limit.

.. list-table:: VR's spread over 40 mismatch samples (seeds 1 to 40)
   :header-rows: 1
   :widths: 25 25 25 25

   * - corner
     - schematic (isoquart bandgap-spread)
     - tool
     - extracted (signoff run)
   * - tt
     - 1.147 %
     - 1.028 %
     - 1.113 %
   * - ss_hot_low
     - 1.025 %
     - 0.915 %
     - 0.978 %

.. include:: bandgap_spread_tt.rst

.. include:: bandgap_spread_ss_hot_low.rst

The spread meets the 1.5 % of bandgap_vr_mismatch at both corners, on the
schematic and on the extracted cell in the sign-off run, with 26 % of margin
at tt on the extracted cell, and misses our aim of 0.7 %. The
pair, the load and the mirrors each hold about a quarter of the variance
and the core resistors a sixth, so the aim needs all four about 1.6 times
smaller, 2.7 times their area. The pair's and the load's area slow the
loop again, and the tail's headroom at sf, -40 C and 1.62 V (+38 mV) leaves
no room for a higher tap share.

References
----------

The string from vr to vss holds one unit from vr to the start-up tap tr,
four from tr to vxr, two from vxr to vss, and a chain of 24 units from vxr
to vor with one from vor to vss. vxr is 0.2703 of VR and vor is vxr / 25,
so the loop's target is ::

    K = vor / vxr^2 = 1 / (25 vxr)

which gives 0.198 per volt at tt against the 0.20 per volt that the sizing
chose (the sizing note). vxr serves both the x and the y reference, because
the sizing sets both full scales to 200 mV. The string is also the load of
the third mirror, so the references cost no current of their own.

.. list-table:: Area and supply current of the bandgap
   :header-rows: 1
   :widths: 34 33 33

   * - figure
     - first cell (commit 4e3f188)
     - this cell
   * - area (signoff's bandgap.area_um2)
     - 9,148 um2
     - 28,668 um2
   * - supply current over the 29 points of bandgap-check (schematic)
     - 13.6 to 22.7 uA
     - 14.2 to 21.9 uA

The supply current leaves the rest of the bias's 60 uA to the error
amplifier, the clamp and the chop clock.

Start-up
--------

The start-up compares tr, 0.854 of VR, with tc, 0.55 of va (11 of the 20
units of the va divider), on a pfet_01v8_lvt pair (W 2 um, L 4 um) fed by
an always-on pfet_01v8 (W 0.42 um, L 20 um) with its gate on vss. Its
nfet_01v8 mirror load is 2 to 1 toward the output, so equal inputs read as
not started, and the zero-current state starts. While the start-up is
active, two more load units raise its release threshold (hysteresis), and a
long pfet_01v8 (W 0.42 um, L 20 um) feeds the amplifier's output g1, which
turns the second stage on.

- **PNPs conduct before release.** With the PNPs off, both branches carry
  their current in r0 alone, so va = I r0 and tr = 0.513 va, under tc. Once
  the PNPs conduct, I r0 exceeds va by the PTAT share, and tr rises over tc.
  The comparison is one of current against va, so it does not depend on
  VEB, which moves from 0.84 V at -40 C to 0.51 V at 125 C.
- **Hold.** hold stays high while the start-up is active and for a delay
  after it releases: a pfet_01v8 (W 0.42 um, L 20 um) on pbias charges an
  nfet_01v8 capacitor (W 20 um, L 14 um), which the active start-up
  discharges. The gain servo holds vcm at its precharge level while hold
  is high. The delay is 2.4 times the first cell's, because the compensated
  loop overshoots after the start-up releases and settles in up to 12.5 us.
  A capacitor 20 um long (3.4 times) let hold fall 19 to 23 us after the
  ramp at ss and fs, 1.98 V and 125 C, in exploratory runs of the whole
  block, past the 20 us of the multiplier's startup row.
- **Offset.** The amplifier's offset enters the PTAT term divided by the
  tap share. At ff_cold_high, +2.59 mV (the tool's 3 sigma there, in the
  sign that lowers the current) moves VR from 0.7444 to 0.7259 V (Bandgap
  bench tables).

Bandgap figures
---------------

.. list-table:: Bandgap over the grid
   :header-rows: 1
   :widths: 40 30 30

   * - figure
     - schematic (isoquart bandgap-check)
     - extracted (signoff run)
   * - VR from its tt value, every corner and 1.62 and 1.98 V, -40 and 125 C
     - -0.61 to 0 % at 29 points (0.7425 to 0.7471 V)
     - 0.7425 to 0.7458 V at the row's 36 points, inside its 0.7245 to 0.7693 V
   * - settling of VR within 1 %, vdd ramps of 1 us and 100 us
     - 4.86 to 12.54 us after the 1 us ramp, 1.43 to 5.85 us after the 100 us ramp
     - at most 13.64 us (ss_cold_low), 18 values from 1.53 us
   * - VR when hold falls, share of its final value
     - 96.7 to 175.3 % at 29 points (96.5 to 108.2 % with the delay's
       capacitor 20 um long)
     - not measured
   * - start-up at the cold corners with the amplifier's 3 sigma offset in
       both signs
     - settled in 6.96 to 12.59 us, VR 0.7252 to 0.7268 V with +2.59 mV and 0.7619 to 0.7635 V with -2.59 mV
     - not run
   * - from both branches at 0.5 V with the PNPs off, offset 2.59 mV in
       the unhelpful sign
     - with the start-up, VR of the ramped start with the same offset, last 1 % away at 5.21 to 7.37 us; without it, 0 V at all four corners
     - not run
   * - VR over 40 mismatch samples at tt
     - mean 0.7457 V, sigma 8.6 mV (1.15 %), 0.7277 to 0.7644 V
     - 1.113 % sigma over mean (the bandgap_vr_mismatch row), and 0.978 % at ss_hot_low

The schematic column is the Bandgap bench tables below, written by
`isoquart bandgap-check` (make docs). The extracted column is the sign-off
run's bandgap_vr, bandgap_settle and bandgap_vr_mismatch rows on the
layout. The runs without the start-up show case 4 of the second reading:
from both branches at 0.5 V, the amplifier's offset takes the cell to zero
current at every cold corner. With the start-up, the cell leaves that state
within 7.4 us.

The tool gives VR within 1 % of ngspice at tt, ss_cold_low and
ss_hot_low_rc_high (tests/test_bandgap.py), and the headroom of the
amplifier, its drain side, the start-up and the mirror at every grid point
(`isoquart predict --bandgap --grid`). The least is the amplifier's tail,
+38 mV at sf, 1.62 V and -40 C. The tap, pair |Vgs| and common source agree
with ngspice operating points at tt, 1.62 V, -40 and 125 C within the 30 mV
that tests/test_bandgap.py holds.

The picture below shows VR against temperature at three corners, each at
its own supply. The markers are VR at the end of the first transient of
benches/bandgap.sp, 40 us after a supply ramp of 1 us, on the schematic
netlist. We run a transient at each temperature instead of one DC sweep,
because a DC solution can rest in the state without current. The dashed
lines are the tool's VR of the cell at design/bandgap.toml.

.. figure:: pictures/bandgap_vr.png
   :width: 90%

   VR against temperature at tt, ss_hot_low and ff_cold_high, from -40 to
   125 C in steps of 15 C, benches/bandgap.sp on
   build/netlist/bandgap.spice and the tool at design/bandgap.toml, made
   by `make pictures-bandgap` (`isoquart plot bandgap`).

Misses of the bandgap
---------------------

- **VR's spread against our aim.** 1.15 % at tt and 1.03 % at ss_hot_low
  on the schematic meet the 1.5 % limit and miss the 0.7 % aim (Spread
  over mismatch, above).
- **Hold against VR.** With the delay's capacitor 14 um long, hold falls
  with VR at 96.7 to 175.3 % of its final value (Bandgap bench tables), the
  most at sf, 1.62 V and -40 C, where the compensated loop still rings; with
  20 um it fell at 96.5 to 108.2 %, but then hold fell 19 to 23 us after
  the ramp at 1.98 V and 125 C and the multiplier's start-up missed 20 us at
  three K points. The servo therefore starts while VR still rings at the
  cold corners of 1.62 V. vcm still settles within 16.34 us at every K point
  (Start-up of the multiplier, below). A release that waits for VR itself,
  rather than a fixed delay whose length follows vdd and temperature, is
  not designed.
- **Start-up time.** VR settles up to 12.5 us after a 1 us ramp on the
  schematic and 13.6 us on the extracted cell, where the first cell settled
  in 3.3 and 3.7 us. The startup row asks vcm within 1 % 20 us after the
  ramp, so the gain loop has about 6 us left.
- **The start-up's tail.** Its length of 20 um lies outside the fitted
  lengths and the device works in triode, so the tool's cst reads low at tt
  and 1.62 V (expected failures in tests/test_bandgap.py) and its start-up
  headroom is optimistic by as much.
- **The mismatch of the 24 PNPs.** Each of the 24 devices carries under
  0.1 uA, below the 0.32 to 3.2 uA at which the PNP's mismatch is fitted,
  so the tool reads it at 0.32 uA. The group is 0.04 % of VR, so this
  reading does not move the total.
- **Area.** The bandgap takes 28,668 um2 in the layout (signoff's
  bandgap.area_um2), 3.1 times the first cell's 9,148 um2, and more than the
  5,000 um2 that the area stretch row allows for the whole multiplier. The
  res_high_po units, the 5 by 5 PNPs, the larger amplifier and the three
  MIM units of the Miller capacitor (2,190 um2) take it.

Replica
-------

The replica is an exact fraction of the core (finding T1): each replica
device is one finger of the matching n-finger core device and each replica
load is n core loads in series, with n = 4 at the searched sizes
(design/sizes.toml). xschem/replica.sch is drawn from the sizes. It has no
MIM load and is to be placed at the ends of the core's device rows, so that
it matches the core that it stands for. It has no layout yet.

Error amplifier and loop
------------------------

The requirements below were set before the servo was designed. The last
column gives what the servo of the multiplier note reaches on the
schematic in the sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - quantity
     - requirement
     - basis
     - reached
   * - amplifier input
     - folded cascode
     - the replica's outputs sit close to vdd at ss_cold_low
     - two nfet_01v8 pairs summed in a folded cascode
   * - dominant pole
     - one, at vcm, set by a MIM loop capacitor beside the bandgap
     - single-pole loop
     - one MIM of 22 by 22 um at vcm
   * - crossover
     - well below 1 MHz
     - a slow loop, with room for chopping a decade above it
     - 142 to 627 kHz at five corners
   * - DC loop gain
     - 40 dB or more
     - leaves about 2 % of K in the spread budget
     - 49.4 to 69.4 dB at five corners, phase margin 86 to 89 degrees
   * - lock point
     - on the rising side of K(vcm) at every grid point, and kept there
       under full-scale inputs
     - the loop is unstable on the falling side
     - the precharge starts the loop below its lock; vcm holds within
       0.0005 % through the full-scale sweeps of the dc bench
   * - offset of replica and amplifier together
     - 0.4 mV sigma or less, referred to the amplifier's input
     - 5 % of a vor of 8 mV, from the k_mismatch row
     - about 1.5 mV sigma (k_mismatch 0.198 at tt), so chopping is needed
   * - current
     - the bandgap, the error amplifier, the clamp and the chop clock
       together under 60 uA
     - the block's supply current budget
     - 45.9 to 54.5 uA for the bandgap and the servo, 40 us after a 1 us
       ramp, with the replica on its own supply (tt, ff_cold_high,
       ff_hot_high, ss_hot_low, and ss with res and cap low at 1.62 V and
       125 C, where the clamp acts; exploratory transients, not kept)

The offsets of the replica and the amplifier enter K directly, as
K = (vor - Vos) / (vxr vyr). A replica matched like the core gives about
3 mV sigma, about seven times the limit above. Area cannot close the gap, because a
larger replica finger enlarges the core's input device with it and loads
the input pole near 700 MHz. The loop closed without chopping confirms it
(the multiplier note, Mismatch and chopping): the replica and the servo
each spread K by about 14 % sigma at tt. The replica's and the amplifier's
inputs are therefore to be chopped together, a decade above the loop
crossover (at least 6.3 MHz for the fastest corner). The chop clock
generator will be part of this cell, and the dc bench will take K at the
vcm averaged over settled chop phases, because a DC sweep holds the
choppers in one phase.

Headroom clamp
--------------

The clamp watches the replica's lowest input node rn1 against vcl, the
output-device threshold plus about 0.15 V (the node margin of the sizing,
finding R1), and pulls the amplifier down in proportion to how far rn1
falls under vcl. It acts through the amplifier's own input: a pair
compares rn1 with vcl, only the part of its current that flows while rn1 is
under vcl is mirrored, and that current, sunk out of the replica's output
routn, raises routp - routn as the amplifier reads it. The amplifier then
lowers vcm until the two balance, so wherever the clamp acts, vcm comes to
rest, with 71 to 78 degrees of phase margin at the points run. The
multiplier note (Headroom clamp and settling) gives the devices, the
clamp's transfer, the loop's phase margin while it acts and the runs below.

The clamp level stays, and the node budget of the sizing sits above it by
the 3 sigma error of the comparator and of its threshold reference plus the
loop ripple. The clamp is therefore off at every grid point without
mismatch (the tool, below) and at the nine corners (rn1 at least 49 mV
over vcl, at ss_hot_low). It is not off over mismatch: without chopping,
the replica's and the amplifier's offsets move the lock point's rn1 by about
65 mV sigma at ss_hot_low, and no level above K's peak, about 0.2 V under
vcl there, clears that spread. With the seeds of the sign-off run the clamp
acts in 16 of 40 samples at ss_hot_low, in 10 to 40 of 40 at the three
crossings of 1.62 V and 125 C with res and cap low, and in no sample at the
other eight corners. It also acts without mismatch at crossings of res and
cap low with tt, fs and ss at 1.62 V and 125 C, and with ss from 85 C and
at 1.7 and 1.8 V. Every one of these runs settles, and the sign-off row
gain_loop_settling holds all 40 samples at the nine corners and the three
crossings within 4.52 to 14.98 us. Where the clamp acts, it and not the
loop's target sets K: 0.167 per volt at ss with res and cap low, 1.62 V
and 125 C. The dc bench prints the gate of the clamp's output device
(clamp_gate_v), which stays under 0.2 V while the clamp sinks under 1 nA.

The loop in the tool
--------------------

`isoquart predict` gives the gain loop at any point beside the core's
figures. The servo's references are shares of the bandgap's mirror current
I through units of the bandgap's reference string (res_high_po_0p69, L 57
um), so each is a ratio of VR, which is I through 6.852 units. The shares
and unit counts are kept in the [references] table of the targets
(design/multiplier.toml) until the servo's own sizes file holds them, and I
is the bandgap's current as `isoquart predict --bandgap` solves it.

.. list-table::
   :header-rows: 1
   :widths: 25 45 30

   * - level
     - taken from
     - share of VR
   * - vxr (rp - rn)
     - 11/24 of I through 4 units
     - 0.2676
   * - vor' (refp - refn)
     - 10.5/12 of I through 12 units in parallel
     - 0.01064
   * - vcl
     - Vgs of 96 output-device fingers at 16/24 of I, plus 2 units at that
       current
     - none, it follows the threshold

The servo's own K target is therefore vor'/vxr^2 = 0.1486/VR, 0.1979 per
volt at tt and 0.1976 to 0.1996 per volt over the grid, 0.2 to 1.2 % under
the sizes' target of 0.2 per volt. The loop's vcm is where the replica's K
at the drive vxr (its output over vxr^2) meets that target on the rising
side. It sits 0.1 to 2.3 mV below the vcm that holds the core at the sizes'
target, and the core's four-point K there is within 0.09 % of the servo's
target at every grid point. At the loop's vcm, predict gives the replica's
input nodes (rn1, the node of xp and yp, is the lowest), its outputs, vcl,
rn1 - vcl and the loop's slope d(routp - routn)/d(vcm). The slope is the
replica's factor of the DC loop gain for the crossover calculation, taken
by the small-signal chain of each device's gm and gds. It runs from 0.039
V/V (ff, res low, 1.98 V, 125 C) to 0.139 V/V (ss, res high, 1.62 V,
-40 C).

The clamp is off where rn1 clears vcl by more than the clamp error and the
loop ripple of the targets (25 mV together), and `isoquart predict --grid
--check` (CI: make sizes-check) fails at a point where it would be on. At
the committed sizes it is off at every grid point, and rn1 - vcl is least
at ss, 1.62 V and 125 C (39 mV). vcl sits 0.146 to 0.164 V above the
output-device threshold over the grid, against the intended 0.15 V. These
figures come from `isoquart predict --grid` at the commit of this note
(the grid table of the equations note holds the servo's K, the loop's vcm,
the core's K there, rn1 - vcl and the slope).

`isoquart k-check --replica` holds the tool's loop against ngspice at the
three weakest grid points of the sizing check (finding T1). One deck
drives the replica netlist at the tool's loop vcm and vxr and at 5 mV of
vcm either side for the slope, the core netlist at the four full-scale sign
pairs at that vcm, and the clamp leg (2 units and the 96-finger diode) fed
with the tool's 16/24 of I. The leg therefore checks the diode and the
units, not the bandgap's current. `make docs` writes the table below. The
one here comes from the same command run with three jobs at the commit of
this note, and tests/test_replica_check.py repeats it.

.. include:: replica_check.rst

The replica's node and K agree with ngspice within 0.5 and 1.5 %, the
core's as closely, the slope within 1.6 % and vcl within 2.5 mV. ngspice
puts rn1 0.7 mV above to 2.5 mV below the core's lowest full-scale node and
the replica's K within 0.08 % of the core's, exactly as the tool does, so
the exact-fraction replica stands for the core at these points.

The shares are width ratios, and not every leg holds its ratio. In one
power-up transient of a flat stand-in of the whole block at tt (not
committed), the drive's current was its share of the mirrors' current
within 0.2 %, the shift's sink carried 2.0 % under its share, and a first
clamp leg, a pfet of W 3 um, carried 20 % over its share, which put vcl 36
mV over the tool's level. Given that run's own vxr and routp - routn, the
tool puts the loop's vcm and rn1 within 0.1 mV of it. The clamp leg is now
a pfet of W 16 um, which carries 1.3 to 2.2 % over its share at tt,
ss_hot_low, ff_cold_high and sf_hot_low (operating points of the committed
netlist, exploratory, not kept). vor' still reads about 2 % under the
tool's figure, so the sign-off run's K at tt, 0.1934 per volt, lies 2.3 %
under the tool's 0.1979. The tool takes every leg's current as its width
ratio, the references' from the [references] table and, for the offset of
the servo's amplifier (the multiplier note, Mismatch and chopping), the
amplifier's and the drive's from the widths in design/servo.toml.

Start-up of the multiplier
--------------------------

The sign-off's startup row runs benches/startup.sp at the nine corners.
`isoquart startup-check` runs the same bench on the multiplier's schematic
netlist at the 28 K points of the k_floor row (each process and res and cap
corner at 1.62 and 1.98 V and at -40 and 125 C), and at the four cold
corners with the bandgap amplifier's 3 sigma offset from the tool
(2.590 mV) in both signs. The offset source is placed between the bandgap
core's tb and the amplifier's input in a copy of the netlist, so no
committed cell holds it. The command fails where vcm settles later than the
row's 20 us, ends under 0.3 V, or a run fails. `make docs` writes the table
below, and the one here comes from that command with 6 jobs at the commit
of this note. Its 36 runs took 26 s on a machine of 8 cores.

.. include:: startup_check.rst

No run misses. vcm settles 5.36 to 16.34 us after the 1 us ramp and at
most 5.16 us after the 100 us ramp. The slowest points are those of slow
nfets at 1.98 V and 125 C (16.34 us at ss, 16.04 us at ss with res and cap
high), where the bandgap's hold also falls last. vcm settles from 0.1 us
before to 3.1 us after hold falls, so the bandgap's delay sets most of the
start-up time. The offset moves vcm by +1.7 to +2.1 mV and -1.6 to
-1.9 mV and the settling by at most 0.07 us. At ss_1.98V_125C,
tt_1.62V_-40C and ff_rc_low_1.98V_125C, `isoquart predict --corner` puts
the loop's vcm at 0.8914, 0.7308 and 0.8827 V, 0.2 to 0.8 % above the
settled vcm of the table.

Checks
------

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - check
     - state
   * - bandgap_vr and bandgap_settle (own rows)
     - On the extracted bandgap in the sign-off run, at every corner, VR
       also at 1.62 and 1.98 V and -40 and 125 C.
   * - bandgap start-up with offset and from the state with the PNPs off
     - `isoquart bandgap-check`, on the schematic, in CI (make
       bandgap-check).
   * - tool headroom test
     - `isoquart predict --bandgap --grid` in CI, and tests/test_bandgap.py
       against ngspice at 1.62 V, -40 C and 125 C.
   * - startup bench
     - benches/startup.sp, the startup row of the sign-off run on the
       multiplier's schematic at the nine corners; `isoquart
       startup-check` (make docs) at the 28 K points and at the cold
       corners with the bandgap amplifier's 3 sigma offset in both signs.
   * - k_floor and k_ceiling
     - benches/dc.sp in the sign-off run, on the schematic, at the 28 K
       points. K is withheld where vcm moves more than 1 % from its settled
       value during the sweeps, and the settled vcm is that of the same
       run's power-up, not of a separate startup run.
   * - k_mismatch
     - benches/dc.sp over 40 samples at tt and ff_cold_high in the sign-off
       run (stretch row), without chopping.
   * - loop gain, phase margin and crossover
     - benches/loop.sp in the sign-off run (stretch rows), and
       tests/test_loop_bench.py against a stand-in loop worked by hand.
   * - clamp state
     - The tool's clamp is off at every grid point, and `isoquart predict
       --grid --check` (CI: make sizes-check) fails where it would be on.
       benches/dc.sp prints the gate of the clamp's output device
       (clamp_gate_v) in every run of the sign-off; exploratory startup runs
       count the samples in which the clamp acts (the multiplier note).
   * - settling of the loop over mismatch
     - the row gain_loop_settling of the sign-off run: benches/dc.sp over
       40 samples at the nine corners and at three crossings of 1.62 V and
       125 C with res and cap low; the post script's settling and clamp
       figures are held against hand traces and the settling against the
       startup bench at tt in tests/test_dcbench.py.
   * - replica against the core (T1)
     - `isoquart k-check --replica` and tests/test_replica_check.py, on the
       replica and core schematics at the three weakest grid points.
   * - DRC and LVS
     - The bandgap passes; the servo, the replica and the multiplier have
       no layout yet.
