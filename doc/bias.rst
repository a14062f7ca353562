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
below), laid out and signed off on its own rows. The replica has its
schematic. The error amplifier, the headroom clamp, the loop capacitor and
the chopping are not designed yet, and the sections on them give the
requirements that they must meet.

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
     - Read by the error amplifier against vor.
   * - replica's lowest input node
     - input
     - Watched by the headroom clamp.

Bandgap
-------

The bandgap is a current-mode low-voltage bandgap. Three equal pfet_01v8
mirrors (W 8 um, L 4 um) fed from pbias drive node va, node vb and the
reference string. Node va carries one pnp_05v5_W3p40L3p40 and a divider r0
to vss. Node vb carries r1 in series with eight PNPs in parallel and an
equal divider r0. Collectors and bases are on vss. The amplifier forces the
taps ta and tb, 0.6 of va and vb, to be equal, so each mirror carries ::

    I = va / r0 + dVEB / r1

and the string turns that current into VR. Every resistor is a unit of
res_xhigh_po 0.69 um wide, so r0 / r1 and the string's ratios hold at every
res corner. The dividers make 20 units of 5 um each (r0 = 8 + 12), r1 is 2
units of 5 um, and the string uses units of 8.77 um. The ratio of r0 to r1
(10) nulls VR's slope at 27 C.

The amplifier's input pair is pfet_01v8_lvt (W 8 um, L 8 um) with its
n-well on its common source cs, because the body effect of a well on vdd
took 90 to 180 mV of the tail's headroom at 1.62 V. Its load is an
nfet_01v8_lvt mirror (W 8 um, L 4 um), and a second stage of 16 such
fingers pulls pbias, so the amplifier's output needs no swing near vdd. The
tail is a pfet_01v8 (W 1 um, L 4 um) on pbias, at one eighth of a mirror's
current. The second stage runs at the current density of the mirror load,
so the first stage sits at its balanced output at every corner. Its gate
capacitance sets the loop's dominant pole at g1.

.. list-table:: Bandgap at tt, 1.8 V and 27 C (schematic)
   :header-rows: 1
   :widths: 40 30 30

   * - quantity
     - ngspice
     - tool
   * - VR
     - 0.7474 V
     - 0.7441 V
   * - vxr
     - 0.2020 V
     - 0.2011 V
   * - vor
     - 8.081 mV
     - 8.045 mV
   * - supply current of the cell
     - 16.4 uA
     - (one mirror: 3.93 uA)
   * - amplifier's input offset, 3 sigma
     - not run on this version of the cell
     - 9.30 mV

The ngspice column comes from `isoquart bandgap-check` on the schematic
netlist (Bandgap bench tables, below). The tool column is `isoquart predict
--bandgap` at tt.

The pictures below show the cell and its three sub-cells as `isoquart
schematic` draws them from design/bandgap.toml, and the layout that `make
layout` builds. In the layout, diffusion is green, poly red (the MOS gates
and the resistor units), li1 pale blue, metal1 blue, metal2 pink, metal3
orange and the n-wells lavender. The PNPs are the array of three by three
squares at the bottom.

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
the third mirror, so the references cost no current of their own. The
cell's supply current is 13.6 to 22.7 uA over the grid, which
leaves the rest of the bias's 60 uA to the error amplifier, the clamp and
the chop clock.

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
  after it releases: a pfet_01v8 (W 0.42 um, L 12 um) on pbias charges an
  nfet_01v8 capacitor (W 14 um, L 14 um), which the active start-up
  discharges. The gain loop will hold vcm low while hold is high.
- **Offset.** The amplifier's offset enters the PTAT term divided by the
  tap ratio. At ff_cold_high, +10.04 mV (the tool's 3 sigma there, in the
  sign that lowers the current) moves VR from 0.7446 to 0.6186 V
  (Bandgap bench tables). By hand, tr then still clears tc by about
  100 mV. In exploratory runs that are not kept, an earlier start-up that
  compared tr with ta (0.6 of va) kept only about 50 mV there and
  re-triggered in a relaxation with the loop from about 9 mV of offset
  on, at ff_cold_high and 1.98 V.

Bandgap figures
---------------

.. list-table:: Bandgap over the grid
   :header-rows: 1
   :widths: 40 30 30

   * - figure
     - schematic (isoquart bandgap-check)
     - extracted (signoff run)
   * - VR from its tt value, every corner and 1.62 and 1.98 V, -40 and 125 C
     - -0.69 to +1.46 % at 29 points (0.7422 to 0.7582 V)
     - 0.7422 to 0.7583 V at the row's 36 points, inside its 0.7245 to 0.7693 V
   * - settling of VR within 1 %, vdd ramps of 1 us and 100 us
     - 1.34 to 3.31 us after the 1 us ramp, 0 after the 100 us ramp (settled before vdd arrives)
     - at most 3.66 us (ss_cold_low), 18 values
   * - VR when hold falls, share of its final value
     - 100.0 % at all 29 points, to the table's 0.1 %
     - not measured
   * - start-up at the cold corners with the amplifier's 3 sigma offset in
       both signs
     - settled in 1.64 to 4.97 us, VR 0.618 to 0.620 V with +10.04 mV and 0.862 to 0.864 V with -10.04 mV
     - not run
   * - from both branches at 0.5 V with the PNPs off, offset 10.04 mV in
       the unhelpful sign
     - with the start-up, VR of the ramped start with the same offset, last 1 % away at 1.59 to 2.39 us; without it, 0 V at all four corners
     - not run
   * - VR over 40 mismatch samples at tt
     - mean 0.7425 V, sigma 55.6 mV (7.48 %), 0.6374 to 0.8579 V
     - not run

The schematic column is the Bandgap bench tables below, written by
`isoquart bandgap-check` (make docs). The extracted column is the sign-off run's
bandgap_vr and bandgap_settle rows on the layout. The runs without the
start-up show case 4 of the second reading: from both branches at 0.5 V,
the amplifier's offset takes the cell to zero current at every cold corner.
With the start-up, the cell leaves that state within 2.4 us.

The tool gives VR within 0.43 % of ngspice at tt, ss_cold_low and
ss_hot_low_rc_high (tests/test_bandgap.py), and the headroom of the
amplifier, its drain side, the start-up and the mirror at every grid point
(`isoquart predict --bandgap --grid`). The least is the amplifier's drain
side, +31 mV at fs, 1.62 V and 125 C. Its tap, pair |Vgs| and common
source agree with ngspice operating points at tt, 1.62 V, -40 and 125 C
within 22 mV.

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

- **VR over mismatch.** VR spreads 7.5 % sigma over 40 samples at tt,
  and K follows 1 / VR. The amplifier's offset is amplified by the taps
  (1 / 0.6) and by r0 / r1, and the r0 dividers' own mismatch adds to it.
  The k_mismatch row allows 5 % of K in all, so the bandgap amplifier must
  be chopped with the replica, or its dividers and pair enlarged; the
  choice belongs to the chopping step.
- **The tool's offset reads high.** The tool's 3 sigma of the amplifier is
  9.30 mV at tt, while an exploratory run of 40 samples on an earlier
  version of the cell (not kept) gave 2.33 mV sigma (7.0 mV at 3 sigma). The start-up runs use the
  tool's larger figure.
- **The start-up's tail.** Its length of 20 um lies outside the fitted
  lengths and the device works in triode, so the tool's cst reads 167 to
  332 mV low at tt and 1.62 V (expected failures in tests/test_bandgap.py) and its start-up
  headroom is optimistic by as much.
- **res_xhigh_po's body tempco.** ngspice drops the body tempco of this
  model (finding R3), so no run here sees it. In silicon the units would
  fall by about 24 % at 125 C and rise by about 17 % at -40 C, and the
  mirror current with them in the other sense. VR stays a ratio of one
  resistor type, but VEB follows the current by kT/q ln(I), which by hand
  moves va by about +9 mV at 125 C and -3 mV at -40 C, and VR by about
  +0.8 % and -0.3 % (va over 1.24 V). This hand estimate is not checked by
  a run.
- **Area.** The bandgap takes 9,148 um2 in the layout, more than the
  5,000 um2 that the area stretch row allows for the whole multiplier.
  The core resistor row sets its width.

Bandgap bench tables
--------------------

The tables below come from `isoquart bandgap-check --samples 40` on the
schematic netlist. The offset is the tool's largest 3 sigma of the
amplifier at the cold corners.

.. include:: bandgap_check.rst

Replica
-------

The replica is an exact fraction of the core (finding T1): each replica
device is one finger of the matching n-finger core device and each replica
load is n core loads in series, with n = 2 at the searched sizes
(design/sizes.toml). xschem/replica.sch is drawn from the sizes. It has no
MIM load and is to be placed at the ends of the core's device rows, so that
it matches the core that it stands for. It has no layout yet.

Error amplifier and loop
------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - quantity
     - requirement
     - basis
   * - amplifier input
     - folded cascode
     - the replica's outputs sit close to vdd at ss_cold_low
   * - dominant pole
     - one, at vcm, set by a MIM loop capacitor beside the bandgap
     - single-pole loop
   * - crossover
     - well below 1 MHz
     - a slow loop, with room for chopping a decade above it
   * - DC loop gain
     - 40 dB or more
     - leaves about 2 % of K in the spread budget
   * - lock point
     - on the rising side of K(vcm) at every grid point, and kept there
       under full-scale inputs
     - the loop is unstable on the falling side
   * - offset of replica and amplifier together
     - 0.4 mV sigma or less, referred to the amplifier's input
     - 5 % of a vor of 8 mV, from the k_mismatch row
   * - current
     - the bandgap, the error amplifier, the clamp and the chop clock
       together under 60 uA
     - the block's supply current budget

The offsets of the replica and the amplifier enter K directly, as
K = (vor - Vos) / (vxr vyr). A replica matched like the core gives about
3 mV sigma, about seven times the limit above. Area cannot close the gap, because a
larger replica finger enlarges the core's input device with it and loads
the input pole near 700 MHz. We therefore expect to chop the replica and
amplifier inputs together, a decade above the loop crossover, and the
choice must be made when the bias is designed. If chopping is used, the
chop clock generator is part of this cell, and the dc bench takes K at the
vcm averaged over settled chop phases, because a DC sweep holds the
choppers in one phase.

Headroom clamp
--------------

A comparator watches the replica's lowest input node and pulls the
amplifier down when that node falls below the output-device threshold plus
0.15 V. This level stays. The node budget of the sizing is raised above it
by the 3 sigma error of the comparator and of its threshold reference plus
the loop ripple, so that a comparator that trips early cannot take vcm from
the loop or make it hunt. The clamp must be off at every grid point in
normal operation.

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
     - Not built yet. It runs on vcm at every corner of the specification
       and also at every K point, including res low at 125 C and 1.62 V.
   * - k_floor and k_ceiling
     - Not built yet. The K figure of a point fails when the DC vcm of the
       dc bench differs from the settled vcm of the startup bench.
   * - k_mismatch
     - Not built yet. Closed-loop K over the 40 mismatch samples at tt and
       ff_cold_high, taken at the chop-averaged vcm if chopping is used.
   * - clamp state
     - Not built yet. The clamp is off at every grid point.
   * - DRC and LVS
     - The bandgap passes; the replica has no layout yet.
