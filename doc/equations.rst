Design equations
================

The equations module (src/isoquart/equations.py) turns the design equations
of *Parallel Structure for CMOS Four-Quadrant Analog Multipliers*
(Section II.B) into plain functions of the devices and the sizes
(design/sizes.toml). It answers at any corner, at any supply from 1.62 to
1.98 V and at any temperature from -40 to 125 C, and refuses a point
outside that range. The MOS currents come from the corner's process and
the resistor and MIM terms from its res and cap corner.

Each combiner node is solved exactly, by regula falsi on
out = vdd - R (Ia + Ib), with the drain current of each device taken from
the drain-current tables (build/tables, described in the fits note). The
tables are interpolated in gate and drain voltage, length, finger width and
temperature, so the solver holds from weak to strong inversion and between
the swept temperatures. Currents are interpolated, never fitted terms. The
fitted square-law terms stay for the paper's forms of K, the device
capacitances and the mismatch terms. Between their fitted temperatures they
are taken linearly, and the resistor and MIM terms follow the kit's own
quadratic law through the three fitted temperatures. The weak-inversion
tail and the high-overdrive law of the square-law solver are retired.

Thresholds for the node limits are taken from the interpolated table as the
tangent threshold (the steepest tangent of the root of Id against the gate
voltage at 0.9 V of drain voltage crossing zero), which is what vt_tangent
of the fits gives.

Figures
-------

.. list-table::
   :header-rows: 1

   * - figure
     - how it is computed
   * - K
     - four-point figure at full scale, (V(a, a) - V(a, -a) - V(-a, a) +
       V(-a, -a)) / 4a^2 with a = 0.2 V, from the solved nodes
   * - K, paper form (k_paper, 1/V)
     - 8 R5 K5 (R1 K1 Vov1)^2 with K = kprime W / L of the fitted law, at
       the vcm where the loop locks
   * - K, odd-part form (k_odd, 1/V)
     - 2 R5 K5 (g(a/2) - g(-a/2))^2 / a^2, g the load drop of one input
       device with the fitted law, at the same vcm
   * - lowest input node
     - both ports at +0.2 V, held against the output-device threshold plus
       the node budget of design/multiplier.toml (0.175 V) and against
       input-device saturation
   * - lowest output node
     - one port high and the other low, in both orders, held against
       output-device saturation
   * - swing bound
     - from the input-device threshold up to the gate level where a
       combiner with both gates there leaves saturation
   * - bandwidth
     - two real poles from Elmore time constants of each load string, with
       the kit's end capacitances of every segment, the device capacitances,
       the MIM load at its cap corner and the wiring budget of
       design/multiplier.toml
   * - supply current
     - the largest core current over the four full-scale input corners
   * - offset sigma
     - small-signal sum of the threshold mismatch of the twelve devices,
       each through its threshold slope -dId/dVth from the tables, and the
       body and head mismatch of the six loads, with gm from the tables
   * - inversion level (inversion, a ratio without unit)
     - drain current of an input device at zero input over
       2 n (2 kprime) (W/L) (kT/q)^2, with n = 1.3, so near 1 in moderate
       inversion
   * - linearity
     - end-point linearity in % of the output span, the worst of four sweeps
       of 21 points: each port over full scale with the other at plus and
       minus full scale (the paper's Section II.D)
   * - lock
     - the vcm on the rising side of K(vcm) where K meets the target of
       design/sizes.toml, bracketed on a scan of K up to vdd - 0.1 V (which
       ends once K has fallen to half its highest value) and found by
       regula falsi
   * - lock margin
     - K's peak over the target, derated by the tool's largest measured
       overstatement of the peak at the 1.62 V, 125 C grid points
       (design/peak_error.toml, written by `isoquart k-check --peak
       --write`)
   * - smallest margin
     - the grid point whose smallest margin of the sizing (sizing note) is
       the least over the grid, named with that margin

`isoquart predict --corner NAME [--vdd V] [--temp T]` prints every figure at
one point, and `isoquart predict --grid` prints them over the grid of the
specification's process and passive corners at 1.62, 1.8 and 1.98 V and -40,
27 and 125 C, with every missed limit marked in its own column, followed by
every margin of the sizing (described in the sizing note) under its own
heading. A point's figures end with a one-line explanation of k_paper, k_odd
and inversion, and the grid's with one of k_paper and inversion. The grid
holds 63 points, among them res low at 125 C and 1.62 V, and a grid point's
name can be passed back to `--corner`. A point moved by `--vdd` or `--temp`
is named after its own supply and temperature as the grid names it, so
ss_cold_low at 85 C is ss_1.62V_85C. The target that the loop holds is
printed as k_target, apart from the predictions, and `--k` puts another
target in place of the sizes' own. With `--check`, the grid fails where a
point misses a limit or holds a margin by less than required.

The core
--------

xschem/multiplier_core.sch holds the four input and two output combiners of
the architecture and the two cap_mim_m3_1 loads of 100 fF, each with its top
plate (c0) on its output. Its vcm port reaches no device in the core. It is
the reference that the level above passes down to the benches, which ride
their input sources on it. Every device is drawn as its single fingers, as
the fits note explains.

.. figure:: pictures/schematic_multiplier_core.png
   :width: 90%

   xschem/multiplier_core.sch, pictured by `make pictures-schematics`
   (`isoquart plot schematic`).

K against ngspice
-----------------

`isoquart k-check` drives the core's schematic netlist with ngspice at every
corner of the specification, at the vcm that the tool predicts for the K
target of the sizes (0.20 per volt), and measures K by the same four-point
figure. The specification asks for 10 % after extraction, and we aim at
3 %. The core has no layout yet, so the tables below are on the schematic
netlist. All of them come from `make docs` at commit 9336613 with the
searched sizes, and tests/test_predict.py repeats them in CI against both
limits.

At the corners of the specification the largest distance is 1.2 %, at
ss_cold_low.

.. include:: k_check.rst

Between the swept temperatures, at -20 and 76 C with every corner's process,
res and cap corner and supply, the largest distance is 1.1 %. Corners that
share a process and supply give the same point here, which runs once.

.. include:: k_check_between.rst

The remaining distance follows the process corner and not the temperature.
It is +0.9 to +1.2 % at ss and -1.0 % at ff, and near zero at tt,
sf and fs. The kit's ss and ff sections also move res_high_po (a 2 kOhm
segment of res_high_po_2p85 reads 0.38 % low at ss and 0.39 % high at ff
against tt in an exploratory operating point, not kept), while the resistor
fits follow only the res and cap corner. K goes as R1^2 R5, which accounts
for about 1.2 %. At the hand sizes (commit fff4f66) the distance was 1.5 %
at the corners and 1.2 % between them.

The peak of K
-------------

The lock margin is smallest where the loop's drop is largest, at 1.62 V and
125 C. `isoquart k-check --peak` scans K against vcm in ngspice over 0.12 V
each side of the tool's peak in steps of 2 mV at the seven 1.62 V, 125 C
grid points, and refines both peaks by a parabola. The square-law solver
overstated the peak there by 4.5 to 7.7 % (finding T4 of *Design review of
the multiplier architecture*). The table below comes from the same
`make docs` run. The largest overstatement, 0.61 % at ss, is
the derate of the lock margin that the tool reads, and the sizing search
ran with it (the sizing note).

.. include:: k_check_peak.rst

The picture below shows K over the whole rising side and past the peak at
three corners, each at its own supply and temperature. ngspice sweeps vcm
on the core's schematic netlist in steps of 2 mV with the deck of
`k-check --peak`, and the tool's curve is drawn over it. The loop locks
where a curve first crosses the K target, marked by a dot at the tool's
lock.

.. figure:: pictures/k_vcm.png
   :width: 90%

   K against vcm at tt, ss_hot_low and ff_cold_high, ngspice on
   build/netlist/multiplier_core.spice and the tool at design/sizes.toml,
   made by `make pictures-k` (`isoquart plot k`).

At the searched sizes the derated lock margin is 45 % or more at every one
of these points. At the hand sizes it was below zero at ss and at ff
with res low.

A case near moderate inversion
------------------------------

The sizing probe of finding T6 put the input devices near moderate
inversion (nfet_01v8, W 20 um in ten fingers, L 0.5 um, four 2.85 um
res_high_po segments of 9.717 um) with nfet_01v8_lvt output devices (W 1 um,
L 4 um, one finger, two segments of 16.302 um). There the square-law solver
was 12 to 20 % off ngspice at six of nine corners. The sizes and a
hand-written core netlist of the same form as the schematic's are a case in
tests/cases, and the table below comes from the same `make docs` run. The
largest distance is 1.2 %, and the pattern of the process corners is the one
above.

.. include:: k_check_moderate.rst

Second simulations
------------------

Every other kind of figure is held at one point against ngspice on the same
netlist (tests/test_equations_sim.py), at the tool's lock vcm. The AC deck
carries the tool's wiring budget of 5 fF on each node. The figures below
are from one run of that test's decks with the sizes of commit 9336613.

.. list-table::
   :header-rows: 1

   * - figure
     - tool
     - ngspice
     - distance
     - tolerance
   * - lowest input node n1 at tt, both ports at +0.2 V
     - 1.1940 V
     - 1.1939 V
     - under 0.1 % of the drop
     - 3 %
   * - supply current at tt, largest of the four corners
     - 316.2 uA
     - 316.2 uA
     - under 0.1 %
     - 5 %
   * - bandwidth at tt
     - 367.9 MHz
     - 453.0 MHz
     - -18.8 % (miss)
     - 15 %
   * - bandwidth at ss_hot_low_rc_high
     - 277.0 MHz
     - 316.5 MHz
     - -12.5 %
     - 15 %
   * - input pole at tt
     - 600.3 MHz
     - none below 10 GHz
     - (miss)
     - 15 %
   * - input pole at ss_hot_low_rc_high
     - 472.8 MHz
     - 1372 MHz
     - -65.5 % (miss)
     - 15 %
   * - output pole at tt
     - 546.0 MHz
     - 537.5 MHz
     - +1.6 %
     - 15 %
   * - output pole at ss_hot_low_rc_high
     - 396.1 MHz
     - 400.0 MHz
     - -1.0 %
     - 15 %
   * - offset sigma at tt, 40 samples
     - 1.001 mV
     - 1.414 mV
     - -29.2 %
     - 30 %
   * - offset sigma at ff_cold_high, 40 samples
     - 1.795 mV
     - 2.712 mV
     - -33.8 % (miss)
     - 30 %

At the sizes of this version one run of the same test, at the commit of
this note, passed the node, current, output-pole and offset figures and
missed the bandwidth at both points: at ss_hot_low_rc_high the tool gives
232 MHz against ngspice's 625 MHz. Both bandwidths are now expected
failures; the other figures of that run are not copied into the table.

At the searched sizes ngspice's input nodes roll off far above the tool's
input pole. At commit 9336613 the input devices were 2.25 um long (3.96 um
now), and their gate-to-drain
transcapacitance feeds the gate signal forward to the node, where the tool
has only the load and the node capacitances. The tool's bandwidth
therefore read low there, by 19 % at tt, which is a listed miss together with
the input pole (expected failures in tests/test_equations_sim.py). The
tool errs on the safe side, and the specification's bandwidth row waits for
the ac bench. At the hand sizes, with 1 um input devices, the bandwidth
agreed within 1 % and the input pole within 13.1 %. The output pole agrees
within 2 %.

The device fits now hold the mismatch at every finger width and length of
their grid (the fits note). With them the tool's offset sigma at the hand
sizes lies within 4 % of 200 samples, where the two-size fit read a quarter
low (finding T2). At the searched sizes it read 29 % low at tt and 34 %
at ff_cold_high against 40 samples, and 25 and 31 % against 200, until the
device terms took the threshold slope in place of gm (next section). Then
it read 16 and 14 % low against 40 samples and 10 % low at both corners
against 200 at those sizes. At the sizes of this version, with the
resistor mismatch refitted from 400 samples, it reads 3.2 and 3.1 % low
against 40 samples and 11 and 10 % high against 200 at tt and
ff_cold_high (tests/test_equations_sim.py prints them). The sizing scales
the tool's sigma by 1.2 (the sizing note), and tests/test_equations_sim.py
holds the 200 samples themselves within the sizing's offset budget.

Offset by device group
----------------------

`isoquart offset-spread` holds the tool's offset against mismatch samples of
the core netlist. One deck carries N cores at the tool's lock vcm, which
share the supply and the four input sources, and each core draws its own
mismatch (seed 4409). The deck solves the operating point at zero input and
at the four full-scale sign pairs, which alter sets on the shared sources.
A last operating point at zero input must give every core's offset again,
which shows that alter keeps each draw. Each sample's fraction is its
offset over K a^2 with its own four-point K. With `--corner`, the mismatch
is left on one device group at a time, and every other kit device is called
through a wrapper that sets its mismatch_factor to 0. The tool's sigma of a
group is the square root of its variance over K a^2 at the K target.

The table gives the tool's sigma of the fraction against the samples', in
%, before and after the change below. The 40-sample figures come from
`make offset-spread` (the tables further down). The 400-sample figures
come from `isoquart offset-spread --corner NAME --samples 400`, run once
and not kept. Its samples do not depend on the tool. Every figure of this
table is at the first searched sizes (K of 0.20 per volt, nfet_01v8_lvt
output devices, commit a521abd) and with the resistor mismatch fitted from
40 samples; the tables further down are at the sizes of this version.

.. list-table::
   :header-rows: 1

   * - mismatch on
     - tt, 40, before
     - tt, 40, after
     - tt, 400, before
     - tt, 400, after
     - ff_cold_high, 400, before
     - ff_cold_high, 400, after
   * - input devices
     - +4.3
     - +5.0
     - -3.4
     - -2.8
     - -1.5
     - -2.0
   * - input loads
     - -10.3
     - -10.3
     - -7.6
     - -7.6
     - -6.9
     - -6.9
   * - output devices
     - -27.5
     - -7.6
     - -20.7
     - +1.0
     - -28.5
     - +2.3
   * - output loads
     - +11.5
     - +11.5
     - -5.9
     - -5.9
     - -4.7
     - -4.7
   * - every device
     - -29.2
     - -15.7
     - -20.0
     - -4.7
     - -25.8
     - -3.9

The output devices alone were read low. They sit at a gate of about
1.52 V, some 1.07 V above their threshold. The kit draws their mismatch as
a shift of BSIM4's delvto, and BSIM4 takes the mobility's vertical field
from Vgsteff + 2 Vth. A raised threshold therefore lowers both the overdrive
and the mobility, whereas a lowered gate lowers the overdrive but raises
the mobility, so the current falls by more than gm per volt of threshold.
The evidence comes from decks run once outside the tool and not kept:

- For nfet_01v8_lvt at L = 3.42 um, tt, 27 C and a drain of 1.6 V, the
  ratio of -dId/dVth to gm rose from 1.01 at a gate of 0.6 V to 1.30 at
  1.52 V. It was 1.34 for 4 um fingers at 1.52 V, so the narrow finger does
  not cause it. For nfet_01v8 it was 1.19 at 1.52 V, and for the input
  devices at their own bias it is 1.006.
- In the output devices' deck at tt, each of the 40 samples' offsets was
  1.28 times r5 gm5 times the signed sum of its four output devices'
  printed delvto, so the threshold draw alone explains their offset.
- The kit's mult is honoured. The 160 output devices of 40 cores drew
  delvto with a sigma of 3.17 mV, against 2.95 mV from the kit's constant
  with mult = 2 and 4.17 mV with mult = 1.

The drain-current tables now sweep every shape a second time with its
threshold raised by 5 mV, and the tool takes each device's threshold error
through that slope, which is 1.30 times gm for the output devices at tt and
1.48 times at ff_cold_high. tests/test_tables.py holds the slope within
2 % of ngspice's own delvto off the grid. The fitted current-factor sigma
is no longer added to the core's offset, because the kit draws only the
threshold in these devices, and the fits see that same draw as a change of
the current factor through a law whose theta is held.

Some differences remain:

- The loads read 5 to 8 % low against 400 samples. The fitted body and
  head mismatch of res_high_po lay 6.6 and 5.9 % under the kit's own
  constants, which the fits drew from 40 samples of each size. The fits now
  draw 400 samples of each size and read 2.6 and 1.1 % above the kit's
  constants (the fits note), so the loads' terms rose by 10 and 7.5 %.
- The fitted threshold constant of the output finger lies 5 % under the
  kit's (2.81 against 2.95 mV) and that of the input finger 3 % under it.
- 40 samples give a sigma with about 11 % of standard error, so the aim of
  10 % cannot be told from 40 samples. The 40 samples of seed 4409 spread
  13 % wider than the 400 at tt.
- The offset scale of 1.4 stood for the earlier error. The sizing took it
  to 1.2 from these 40-sample ratios (the sizing note).

.. include:: offset_spread_tt.rst

.. include:: offset_spread_ff_cold_high.rst

The two tables above are at the sizes of this version, with the resistor
mismatch refitted from 400 samples. Every group lies within 20 % of its
samples at both corners, and the input devices and output loads lie past
the 10 % aim, 14 to 16 % low (the sizing note, Dynamic range).

With all mismatch at the nine corners of the offset_fraction row, the
present sizes miss the row at every corner, from 0.122 at ss_hot_low to
0.632 at ff_cold_high. The tool's 3 sigma fraction lies 0.4 to 5.5 % under
these 40 samples at every corner. The corners share one seed and one deck,
so they draw the same mismatch, and at the first searched sizes the 40
fractions at tt correlated by 0.99 or more with those at ss_hot_low,
ff_cold_high and ff_cold_high_rc_low.

.. include:: offset_corners.rst

The searched sizes over the grid
--------------------------------

The table below comes from the same `make docs` run, at the sizes that
`isoquart size` chose (the sizing note). Every point locks at 0.20 per
volt, and every margin but the offset fraction holds by 10 % or more. Every
point misses the offset fraction's limit of 0.1 (marked !), from 0.115 at
ss, 1.62 V and 125 C to 0.598 at ff, 1.98 V and -40 C, a listed miss. The
supply current in the first table is that of the core alone, without the
replica and the bias, while the supply margin counts them. At the hand
sizes (commit fff4f66) 15 points missed a limit. The last five columns are
the gain loop's (the bias note, The loop in the tool).

.. include:: predict_grid.rst

Speed
-----

In one run at commit 86c2216 on 8 cores, `isoquart predict --grid` (63
points, each with its lock, peak, every figure and every margin) took
2.0 s, against 5.6 s at commit fff4f66 before one node solve came to serve
both orders of a gate pair and the lock came to be found by regula falsi. One ngspice operating
point of the core at tt (one deck, mostly the kit's model load) took 3.3 s,
best of three, at commit fff4f66. These were measured once outside the
tests and are not timed tests.

Known limits
------------

- The resistor fits do not follow the MOS process sections, which move
  res_high_po by about 0.4 % at ss and ff. This is most of the remaining
  K distance.
- The fitted square-law terms, and with them the device capacitances and
  the paper's forms, exist only for lengths and finger widths from 0.5 to
  4 um. The tables reach 8 um and 0.42 um, so a size between 4 and 8 um or
  under 0.5 um is refused for its capacitances until the fits grow.
- The output-device Miller effect and the input devices' gate-to-drain
  transcapacitance are left out of the poles, which makes the bandwidth
  read low for long input devices.
- The wiring budget of 5 fF per node stands in for extraction until the core
  is laid out.
