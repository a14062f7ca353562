Sizing search
=============

`isoquart size` (src/isoquart/size.py) chooses the sizes of the core and the
K target that the gain loop holds. It reads the targets, budgets and search
space of design/multiplier.toml (hand-written), the fits, the drain-current
tables and the measured peak error, and writes design/sizes.toml with the
replica's sizes and a table of the smallest margin of each kind. The same
inputs give the same file byte for byte, whatever the number of processes.
`isoquart schematic` then writes every size into the xschem schematics, and
the combiner layout generators read them through `isoquart export-sizes`.
`make sizes` runs both.

Margins
-------

Every margin is the distance to its limit as a fraction of the limit, so
0.1 holds the limit by 10 %. They are worked out at every point of the grid
(the specification's seven process and passive corners at 1.62, 1.8 and
1.98 V and -40, 27 and 125 C) at the vcm where the tool's K meets the
target, and the sizes must hold every one of them by 10 %.

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - margin
     - limit
     - source
   * - lock
     - K's peak over vcm, derated by the tool's measured peak error, over
       the target
     - finding T4, design/peak_error.toml
   * - input_node
     - lowest input node, both ports at +0.2 V, over the output-device
       threshold plus 0.175 V: the clamp level of 0.15 V, the clamp's
       3 sigma error of 20 mV and 5 mV of loop ripple
     - case 3 of the second reading
   * - input_saturation
     - the same node over the input devices' saturation voltage, their
       overdrive but never under 4 kT/q
     - the paper's condition on nodes 1 to 4
   * - output_saturation
     - lowest output node, one port high and the other low, over the
       output devices' saturation voltage
     - the paper's condition on nodes 5 and 6
   * - bandwidth
     - two-pole bandwidth with 5 fF of wiring on every node, over 210 MHz
     - the bandwidth budget
   * - supply
     - core current at full scale times 1 + 1/n for the replica, plus
       60 uA for bias and chop clock, under 900 uA
     - the supply budget, finding T1
   * - offset
     - the tool's 3 sigma times 1.2, under 10 mV
     - finding T2
   * - offset_fraction
     - the tool's 3 sigma times 1.2 over the full-scale output K a^2,
       under 0.1
     - the offset_fraction row, findings U1 to U3
   * - linearity
     - the tool's end-point linearity over the four full-scale sweeps of the
       specification's linearity row, under 1.4 %
     - finding R7
   * - inversion
     - inversion coefficient of the input devices at -40 C over 1
     - finding R7

The offset scale stands for the tool's measured error against mismatch
samples (finding T2). The tool's offset takes each device's threshold error
through its threshold slope -dId/dVth from the drain-current tables, which
exceeds gm by up to 1.48 times for output devices far above threshold (the
equations note, Offset by device group). With that slope the samples run
1.19 times the tool's sigma at tt and 1.17 times at ff_cold_high over 40
samples at the first searched sizes (`isoquart offset-spread` at commit
a521abd), and 1.11 times at both corners over 200 samples
(tests/test_equations_sim.py). The scale is 1.2. Before the threshold slope
the tool read 1.33 and 1.44 times low there, and the scale was 1.4. At the
chosen sizes, with the resistor mismatch refitted from 400 samples, the 40
samples run 1.03 times the tool's sigma at tt and at ff_cold_high and at
most 1.06 times at the nine corners of the offset_fraction row, and 200
samples run 0.90 times it (the same test). The scale stays at 1.2, on the
safe side.

The linearity margin was added to the list of the architecture, because a
first search without it put the input devices at an inversion coefficient
near 1 at -40 C, where the tool's linearity reached 5 to 6 % (an
exploratory run, not kept). With the linearity held, the inversion
coefficient at the cold corners stays at 7.7 or more and its margin never
binds.

Search
------

The replica is the exact 1/n fraction of the core (finding T1), with n of 4
written in the search space (the study below weighs n of 2, 4 and 8). Every finger count is a multiple of n, and
design/sizes.toml holds the replica's device of one finger in n and its load
of n core strings in series, which the sizes reader checks.

The search works on one candidate at a time: K, and for each combiner the
device model (nfet_01v8 or nfet_01v8_lvt), length, finger width and finger
count, and the load's resistor model, segment length and segment count.
Lengths and widths are kept on a 10 nm grid, inside the fitted 0.5 to 4 um,
with at most 16 fingers, 12 segments and segments of 2 to 30 um. The loads
are res_high_po_2p85 or res_high_po_5p73, because finding R5 fixes them at
2.85 um or wider.

1. A fixed start grid takes every pair of device models at K of 0.15, 0.3
   and 0.5 per volt with two input lengths, input widths, output lengths,
   output widths, input loads and output loads (768 candidates), each load
   in the middle one of the listed resistor models (res_high_po_5p73 of the
   two) with the fewest fingers and segments that fit.
2. From the best start candidate of each model pair at each K of the start
   grid, a local refinement tries every single move: K by 0.01 per volt, a
   length, finger width or segment length by the step factor, a finger count
   by n at equal total width, a segment count by one at equal resistance,
   the matching area by the step factor at an equal W/L, W/L by the step
   factor at an equal area, and the other device and resistor models. The
   two moves of area and W/L let the search trade the output devices'
   matching area against R5 K5 (finding U3). It takes the best move until
   none improves, then shortens the step from 1.5 towards 1.03.
3. With --start FILE the search also refines from the sizes of FILE
   where they lie in its space; `make sizes` gives the sizes written
   before, so a new search never ends worse than those sizes, scored with
   the same fits and targets.
4. The best of the refinements is written.

A candidate that holds every margin by 10 % beats every other, and among
those the larger K wins, then the larger smallest margin. Next come the
candidates that hold every margin but the offset fraction by 10 %, ranked
by their smallest fraction margin, so that no other limit is given up for
the fraction. Below them, the larger smallest margin of the others wins. The smallest margin is scored by a smooth
lower bound (-0.02 ln of the sum of exp(-margin / 0.02) over every margin at
every point), because on the ridge where two margins are equal no single
move raises the exact smallest one. A tie is broken by the candidate's own
order, never by the order of evaluation.

Each candidate is evaluated on an active set of grid points, first 1.62 V
at 125 C and 1.98 V at -40 C of every corner. After each refinement step
the best candidate is evaluated on the whole grid, and the worst point of
every margin is added to the set until the set holds them all. The written
margins are always those of the whole grid. Where no candidate holds every
margin but the offset fraction by 10 %, `isoquart size` fails and names the
best smallest margin, its kind and its point. Where only the fraction is
short, it writes the best candidate and prints the fraction's miss.

The refinement is local. Its result depends on the start grid, which is
why each model pair is refined from its own start at each K of the grid.
In the run of the chosen sizes, nine of the twelve refinements from the
start grid ended with every margin but the fraction held, at K of 0.09 to
0.21 per volt and fraction margins of -833 to -1667 %. The three with
nfet_01v8_lvt output devices that started from 0.3 or 0.5 per volt ended
at K of 0.28 to 0.34 per volt with the supply margin at +1.5 to +4.5 %,
short of 10 %. The refinement from the sizes written before ended where it
began, at -618 % (the progress lines of `isoquart size --jobs 8 --start
design/sizes.toml` at the commit of this note).

The chosen sizes
----------------

The tables below come from `isoquart size --jobs 8 --start
design/sizes.toml` and `make docs` at the commit of this note. The search
refined from the start grid and from the sizes written before, and the
refinement from those sizes ended where it began; the twelve refinements
from the start grid ended with fraction margins of -833 % or less (the Run
time section).

.. list-table:: Sizes of the core (design/sizes.toml)
   :header-rows: 1

   * - part
     - device
     - size
   * - input devices
     - nfet_01v8
     - W 15.72 um, L 3.96 um, 12 fingers of 1.31 um
   * - input load
     - res_high_po, 2.85 um wide
     - 3 segments of 20.25 um, 7.35 kOhm at tt and 27 C
   * - output devices
     - nfet_01v8
     - W 2 um, L 3.67 um, 4 fingers of 0.5 um
   * - output load
     - res_high_po, 5.73 um wide
     - 1 segment of 27.54 um, 1.63 kOhm
   * - replica
     - one finger in four
     - input devices 3 fingers, 12 input segments, output devices 1 finger,
       4 output segments

.. include:: sizing_search.rst

Every margin but the offset fraction holds by 10 % at every grid point.
The input node at ss, 1.62 V and 125 C and the bandwidth at
ss_rc_high, 1.62 V and 125 C are the smallest, both at +10.3 %. The offset
fraction misses its margin at every point, by -618 % at ff, 1.98 V and
-40 C, where the tool's fraction is 0.598 (0.718 with the offset scale)
against the 0.1 of the row; this is a listed miss, and the section Dynamic
range below shows why no size of this architecture reaches the row. K
stays at 0.20 per volt: at 0.25 per volt the fraction falls to 0.467, but
the input node misses its margin by 47.5 % at ss, 1.62 V and 125 C
(`isoquart predict --grid --k 0.25`).

The chosen K of 0.20 per volt is far below the 0.75 per volt of the
architecture's starting point. At 0.75 per volt the hand sizes
(tests/cases/hand_sizes.toml) miss the input_node margin by 126 % at ss,
1.62 V and 125 C and the offset margin by 179 % at ff, 1.98 V and -40 C
(`isoquart predict --grid --sizes tests/cases/hand_sizes.toml`). A K of
0.20 per volt puts vor at 8 mV for full-scale references, so the
replica's and amplifier's offsets weigh almost four times more in K than the
architecture assumed (finding T3 and case 1 of the second reading). The
bias work must take this into account.

The result moved while the search was built, and each step is kept in the
history. A search whose offset scale came from the two-size mismatch fit
and which allowed res_high_po_1p41 loads chose 0.18 per volt with 1.41 um
input loads (commit 86c2216). Holding the loads to 2.85 um or wider, as
finding R5 asks, gave 0.24 per volt (commit 1e4bbdb). ngspice's samples
then showed the tool's offset 44 % low at those sizes, because their
0.5 um input fingers carry the kit's narrow-finger mismatch. The size-wise
mismatch fit and the scale from samples gave 0.20 per volt with
nfet_01v8_lvt output devices and the replica at one half (commit 9336613).
With the offset fraction among the margins, the replica at one quarter and
the threshold slope in the offset, the search kept 0.20 per volt and chose
nfet_01v8 output devices and longer input devices (design/levers/before_refit.toml,
with the resistor mismatch fitted from 40 samples). Refitting that
mismatch from 400 samples raised the loads' terms by 7.5 to 10 %, and a
search from the start grid alone then ended at 0.21 per volt with a
fraction margin of -833 %, while the sizes before the refit still gave
-618 %, so the search refines from the sizes written before as well.

Against ngspice
---------------

`isoquart k-check --margins` takes the three grid points where the margins
are least, one point per margin kind from the least kind up, and runs the
core's schematic netlist at the tool's lock vcm. One deck holds the four
full-scale sign pairs, each on its own supply, a fifth copy with y at
+0.2 V and a differential AC drive on x, and four copies with one port
swept by the linearity sweep. K's peak comes from `isoquart k-check --peak`
at the same points. The schematic has no wiring, while the tool's
bandwidth carries 5 fF on every node. The table comes from `make docs` at
the commit of this note, and tests/test_margincheck.py repeats it.

.. include:: sizing_check.rst

The nodes, the supply current, K, the full-scale output and K's peak agree
within 1.5 %, and the linearity within 1 % at two points; at
ss_rc_high, 1.62 V and 125 C the linearity is 0.052 % against 0.044 %, 18 %
of a figure 27 times under its budget. The bandwidth does not agree. The
tool's two-pole figure has no path for the input devices'
gate-to-drain transcapacitance, which feeds the gate signal forward to the
input nodes, and with 3.96 um input devices it reads 68 to 80 % under
ngspice (232 against 736 MHz at ss_rc_high, 1.62 V and 125 C). With the
2.25 um input devices of commit 9336613 the distance was 21 to 31 %, and
with the 1.23 um devices of commit 1e4bbdb 8 to 9 %. This is a listed miss
(an expected failure in tests/test_margincheck.py) on the safe side, and
the specification's bandwidth row waits for the ac bench. It matters to the
sizing: the bandwidth margin is the least with the input node's, so the
search gives up matching area for a pole that ngspice does not see. Whether
the forward path also keeps the delay of the two ports matched, which the
phase detector needs, is not run yet.

Dynamic range
-------------

The offset_fraction row holds the core's 3 sigma offset over its
full-scale output K a^2 (a = 200 mV) to 0.1 at every corner, and our aim
is 0.05 (*Quarter-square multiplier and the isoquart sizing tool*, section
Dynamic range). The sizing holds the tool's fraction times the offset scale
of 1.2 under 0.1 as a margin (the margins above), which asks 0.083 or less
of the tool's own fraction with the 10 % margin. `isoquart predict` prints
the full-scale output, the fraction and each device group's 3 sigma offset
with the largest group. At the chosen sizes and at ff, 1.98 V and -40 C,
the worst point, it gives 8 mV of full scale and a 3 sigma offset of
4.79 mV, a fraction of 0.598 (`isoquart predict --corner ff_cold_high`):

.. list-table:: The tool's 3 sigma offset by device group at ff, 1.98 V and -40 C, chosen sizes
   :header-rows: 1

   * - group
     - 3 sigma (mV)
     - share of the variance
   * - output devices
     - 3.73
     - 61 %
   * - output loads
     - 2.71
     - 32 %
   * - input devices
     - 1.20
     - 6 %
   * - input loads
     - 0.50
     - 1 %

The tool against samples
~~~~~~~~~~~~~~~~~~~~~~~~

`make offset-spread` holds the tool's split against 40 samples of the core
schematic with the mismatch of one group at a time at tt and ff_cold_high,
and the fraction with all mismatch at the nine corners of the row (the
equations note, Offset by device group, holds the tables and the deck).
With the resistor mismatch refitted from 400 samples (the fits note), the
tool's sigma of every group lies within 20 % of the samples at both
corners. The input devices read 15.5 and 14.5 % low and the output loads
15.6 and 13.9 % low, past our aim of 10 %, and with 40 samples each sigma
carries about 11 % of standard error itself. Before the refit the output
loads read 22.7 and 21.2 % low, past the 20 %.

.. list-table:: The tool's sigma of the fraction against 40 samples, in % (make offset-spread)
   :header-rows: 1

   * - mismatch on
     - tt
     - ff_cold_high
   * - input devices
     - -15.5
     - -14.5
   * - input loads
     - +9.7
     - +10.8
   * - output devices
     - +7.3
     - +9.1
   * - output loads
     - -15.6
     - -13.9
   * - every device
     - -3.3
     - -1.7


The row itself is measured by the dc bench of the closed loop, which comes
with the next issue, so it stays in signoff/pending. The core schematic
alone misses it at every corner: mean plus or minus 3 sigma
of the fraction reaches 0.320 at tt, 0.122 at ss_hot_low, the least, and
0.632 at ff_cold_high, the worst, with 4.94 mV of 3 sigma offset there
against 8 mV of full scale. The tool's 3 sigma fraction lies within 0.4 to
5.5 % under the samples' at the nine corners (the table in the equations
note, Offset by device group).

The levers
~~~~~~~~~~

The table weighs the levers of the architecture's Dynamic range section
with the tool. Each searched row is `isoquart size` with the targets named
(design/levers), refined from the start grid and from
design/levers/before_refit.toml where those sizes fit its space; the
others are `isoquart predict --grid` at the sizes or with the options
named (the two sizes with a width doubled are written from
design/sizes.toml by `make levers`). The fraction is the tool's own, without the scale, at ff, 1.98 V and
-40 C, which is the worst point of every row; "other margins" names each
margin that falls under 10 %. The last column is the fraction's 3 sigma
over 40 samples with all mismatch at ff_cold_high on each row's core
schematic (`isoquart offset-spread --corner ff_cold_high --group every
--sizes FILE --netlist build/levers/NAME/multiplier_core.spice`, netlists by
`make build/levers/NAME/multiplier_core.spice`, and `make offset-spread`
for the chosen sizes).

.. list-table:: The levers at ff, 1.98 V and -40 C
   :header-rows: 1
   :widths: 24 30 7 9 18 12

   * - lever
     - run
     - K (1/V)
     - tool's fraction
     - other margins under 10 %
     - samples' fraction
   * - chosen: replica at one quarter, loads on vdd
     - `isoquart size --start design/sizes.toml`
     - 0.20
     - 0.598
     - none
     - 0.609
   * - the same search from the start grid alone
     - `isoquart size` without --start at the commit of this note, its sizes not kept
     - 0.21
     - 0.778
     - none
     - not run
   * - replica at one half
     - `isoquart size` with design/levers/replica_2.targets.toml
     - 0.12
     - 0.651
     - none
     - 0.686
   * - replica at one eighth
     - `isoquart size` with design/levers/replica_8.targets.toml
     - none
     - none written
     - no size holds them all; the best is supply -16.1 % at
       ff_rc_low_1.98V_-40C, at K of 0.16 per volt
     - not run
   * - rail from VR at 1.45 V, searched
     - `isoquart size` with design/levers/rail.targets.toml
     - 0.20
     - 0.441
     - none
     - not run: the core schematic returns the input loads to vdd
   * - rail from VR at 1.45 V, chosen sizes
     - `isoquart predict --grid --rail 1.45 --rail-error 0.06`
     - 0.20
     - 0.334
     - input_node -67.6 %
     - not run, as above
   * - level servo, chosen sizes
     - `isoquart predict --grid --servo`
     - 0.20
     - 0.218
     - input_node -57.0 %
     - not run, as above
   * - input devices' width doubled
     - `isoquart predict --grid --sizes design/levers/input_area_2.toml`
     - 0.20
     - 0.632
     - bandwidth +0.6 %, linearity -215 %
     - 0.648
   * - output devices' width doubled
     - `isoquart predict --grid --sizes design/levers/output_area_2.toml`
     - 0.20
     - 0.899
     - output_saturation -3.4 %, bandwidth -26 %, supply -36.5 %,
       linearity -77 %
     - 0.921
   * - K of 0.25 per volt
     - `isoquart predict --grid --k 0.25`
     - 0.25
     - 0.467
     - input_node -47.5 %, input_saturation +6.0 %, supply +6.3 %
     - not run
   * - K of 0.15 per volt
     - `isoquart predict --grid --k 0.15`
     - 0.15
     - 0.819
     - none
     - not run


What the table shows:

- The output stage carries 93 % of the variance at the worst point, and
  every group passes the output gain gm5 R5, which grows with the output
  devices' overdrive Vov5. Vov5 follows vdd one to one while the input
  loads return to vdd, so the cold, fast, high-supply corner binds.
- Matching area does not pay here. Doubling the input devices' width
  doubles their W/L as well, the loop lowers vcm, and the fraction rises to
  0.632 with the linearity 215 % short. Doubling the output devices' width
  doubles R5 K5, the loop lowers G, and the fraction rises to 0.899 with
  four margins short (finding U3). The same area at an equal W/L needs
  longer devices than the 4 um of the fits, and the search's moves of area
  at an equal W/L found no better point within them.
- The input gain G sits at its headroom bound (finding U2): the input node
  holds +10.3 % at ss, 1.62 V and 125 C. K of 0.25 per volt lowers the
  fraction to 0.467 and breaks that bound by 47.5 %; K of 0.15 per volt
  raises it to 0.819.
- A replica at one half costs supply, and the search falls to K of
  0.12 per volt at a fraction of 0.651. At one eighth
  every finger count is 8 or 16, so the output devices are at least 4 um
  wide, and no size in the search space holds the supply margin: the best
  is 16.1 % short at ff with res low, 1.98 V and -40 C, and the search
  writes nothing (the start levels of the output width are 4 and 6 um in
  design/levers/replica_8.targets.toml, because the 1 and 3 um of the
  design's space give no start candidate).
- A rail from VR at 1.45 V (0.15 V of dropout, 60 mV of 3 sigma error)
  lowers the fraction to 0.441 at K of 0.20 per volt with every other
  margin held, the best of the levers. It is not taken in this change: it
  leaves the fraction 5.3 times over the 0.083 of the margin, and it needs
  a regulator cell with the core as its load (findings V5 and V7), which
  belongs with the gain loop.
- The level servo (`isoquart predict --grid --servo`), which sets the rail
  per point so that the lowest input node sits at its limit with the
  margin, gives 0.218 at the chosen sizes but leaves the input node 57 %
  short at ss, 1.62 V and 125 C, where its rail runs into the dropout. The
  review of the proposal (the design review note, findings V1 to V7) found
  it unable to replace the headroom clamp, prone to a latch at start-up
  and, even with matched output devices, still over the margin. It is not
  built.

Why the row is out of reach in this architecture: at the worst point the
3 sigma offset must fall from 4.79 mV to 0.67 mV, by 7.2 times. Matching
area alone would need every group 52 times larger, and with the output
stage perfectly matched the input groups alone still give 0.163. The
bandwidth margin, the least with the input node's, leaves no room for
that area in the tool, and even the bandwidth that ngspice finds (3 to 5
times the tool's, the section Against ngspice) buys at most a factor of
about 2 in sigma. The rail and the servo lower Vov5 but leave the fraction
2.6 to 5.3 times over the margin's 0.083. The
analysis and the five recorded attempts (the searches of the replica at
one quarter, one half and one eighth and of the rail, and the servo) put
the row out of reach with these levers, so it stays in signoff/pending as
unmet with the best figure. What would reach it lies outside the core's
sizing: chopping the core at its ports and output, so that its offset
moves to the chop frequency above the clock-recovery loop's bandwidth, as
the architecture already plans for the replica and the amplifier, or a
trim of the offset. Either needs its own plan and review.

Run time
--------

.. list-table::
   :header-rows: 1

   * - processes
     - evaluations
     - time
     - run
   * - 8
     - 12704
     - 537 s
     - `isoquart size --jobs 8 --start design/sizes.toml` at the commit of
       this note (make sizes), machine otherwise idle, which wrote
       design/sizes.toml
   * - 4
     - 12704
     - 941 s
     - `isoquart size --jobs 4 --start design/levers/before_refit.toml` at
       the commit of this note, while two searches of 2 processes each
       shared the machine
   * - 4
     - 12633
     - 1011 s
     - `isoquart size --jobs 4` at the commit of this note, while two
       searches of 2 processes each shared the machine
   * - 8
     - 4895
     - 175 s
     - before the offset fraction was a margin: `isoquart size --jobs 8
       --check` at commit b81ff7f, machine otherwise idle
   * - 2
     - 4895
     - 442 s
     - before the offset fraction was a margin: `taskset -c 0,1 isoquart
       size --jobs 2 --check --verbose` at commit 9336613, machine otherwise
       idle

An evaluation is one candidate at the points of the active set. The search
with the offset fraction takes two and a half times the evaluations of the
search before it, because the refinements that hold every other margin go
on moving to lower the fraction. It takes 9 minutes on eight cores and
more than 15 on four shared with other searches, and its time on two cores
was not run, so CI does not repeat it. CI
checks with `isoquart predict --grid --check` (make sizes-check) that every
grid point of the committed sizes meets every limit and holds every margin
by 10 %, but the offset fraction, whose shortfall it prints as a listed
miss while signoff/pending lists the offset_fraction row.
