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
     - the tool's 3 sigma times 1.4, under 10 mV
     - finding T2
   * - linearity
     - the tool's end-point linearity over the four full-scale sweeps of the
       specification's linearity row, under 1.4 %
     - finding R7
   * - inversion
     - inversion coefficient of the input devices at -40 C over 1
     - finding R7

The offset scale stands for the tool's measured error against mismatch
samples (finding T2). The device fits now hold the threshold and current
factor mismatch at every finger width and length of the fit grid (the fits
note), because the kit scales the threshold mismatch of a narrow or short
nfet_01v8 finger beyond 1/sqrt(W L), by 1.5 times at 0.5 um. With them the
tool reads 3.7 and 3.3 % above 200 samples at tt and ff_cold_high at the
hand sizes. At the sizes that the search then chose with scales of 1.0 and
1.2 it read low, by ratios up to 1.39, and the scale was raised to 1.4.
These runs used the offset deck of tests/test_equations_sim.py with 200
samples and were not kept. At the
final sizes 200 samples give ratios of 1.33 at tt and 1.44 at ff_cold_high
(tests/test_equations_sim.py prints them), so the tool still reads low
there, which is a listed miss. The samples themselves hold the budget: at
ff_cold_high their 3 sigma is 7.8 mV, inside 10 mV by more than the 10 %
margin, which the same test checks at tt and ff_cold_high.

The linearity margin was added to the list of the architecture, because a
first search without it put the input devices at an inversion coefficient
near 1 at -40 C, where the tool's linearity reached 5 to 6 % (an
exploratory run, not kept). With the linearity held, the inversion
coefficient at the cold corners stays at 7.7 or more and its margin never
binds.

Search
------

The replica is the exact 1/n fraction of the core (finding T1), with n of 2
written in the search space. Every finger count is a multiple of n, and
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
   and the other device and resistor models. It takes the best move until
   none improves, then shortens the step from 1.5 towards 1.03.
3. The best of the twelve refinements is written.

A candidate that holds every margin by 10 % beats every other, and among
those the larger K wins, then the larger smallest margin. Below 10 %, the
larger smallest margin wins. The smallest margin is scored by a smooth
lower bound (-0.02 ln of the sum of exp(-margin / 0.02) over every margin at
every point), because on the ridge where two margins are equal no single
move raises the exact smallest one. A tie is broken by the candidate's own
order, never by the order of evaluation.

Each candidate is evaluated on an active set of grid points, first 1.62 V
at 125 C and 1.98 V at -40 C of every corner. After each refinement step
the best candidate is evaluated on the whole grid, and the worst point of
every margin is added to the set until the set holds them all. The written
margins are always those of the whole grid. Where no candidate holds every
margin by 10 %, `isoquart size` fails and names the best smallest margin,
its kind and its point.

The refinement is local. Its result depends on the start grid, which is
why each model pair is refined from its own start at each K of the grid.
The eight refinements that started from 0.15 and 0.3 per volt ended at
K of 0.11 to 0.20 per volt with every margin held by 10 %, and the four that
started from 0.5 per volt ended below 10 % (the progress lines of the
two-process run below, then printed with --verbose).

The chosen sizes
----------------

The tables below come from `isoquart size` and `make docs` at commit
9336613.

.. list-table:: Sizes of the core (design/sizes.toml)
   :header-rows: 1

   * - part
     - device
     - size
   * - input devices
     - nfet_01v8
     - W 9.92 um, L 2.25 um, 8 fingers of 1.24 um
   * - input load
     - res_high_po, 2.85 um wide
     - 2 segments of 29.65 um, 7.04 kOhm at tt and 27 C
   * - output devices
     - nfet_01v8_lvt
     - W 1 um, L 3.42 um, 2 fingers of 0.5 um
   * - output load
     - res_high_po, 5.73 um wide
     - 2 segments of 20.34 um, 2.45 kOhm
   * - replica
     - one finger in two
     - input devices 4 fingers, 4 input segments, output devices 1 finger,
       4 output segments

.. include:: sizing_search.rst

The output saturation at ff, 1.98 V and -40 C and the supply current at ff
with res low, 1.98 V and 125 C are the smallest margins. K stops at 0.20
per volt because the supply margin falls to 9.5 % at 0.21 per volt
(`isoquart predict --grid --k 0.21`).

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
mismatch fit and the scale from samples give the 0.20 per volt of this
note.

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
commit 9336613, and tests/test_margincheck.py repeats it.

.. include:: sizing_check.rst

The nodes, the supply current, the linearity and K's peak agree within 1 %
(the linearity within 0.01 percentage points of the span). The bandwidth
does not. The tool's two-pole figure has no path for the input devices'
gate-to-drain transcapacitance, which feeds the gate signal forward to the
input nodes, and with 2.25 um input devices it reads 21 to 31 % under
ngspice. This is a listed miss (an expected failure in
tests/test_margincheck.py) on the safe side, and the specification's
bandwidth row waits for the ac bench. With the 1.23 um input devices of
commit 1e4bbdb the distance was 8 to 9 %.

Run time
--------

.. list-table::
   :header-rows: 1

   * - processes
     - evaluations
     - time
     - run
   * - 8
     - 4895
     - 175 s
     - `isoquart size --jobs 8 --check` at commit b81ff7f, machine otherwise
       idle, which found design/sizes.toml byte for byte
   * - 7
     - 4895
     - 156 s
     - `isoquart size --jobs 7` at commit 9336613, while light work shared
       the machine
   * - 2
     - 4895
     - 442 s
     - `taskset -c 0,1 isoquart size --jobs 2 --check --verbose` at commit
       9336613, machine otherwise idle, which found design/sizes.toml byte
       for byte

An evaluation is one candidate at the points of the active set. The search
takes more than 5 minutes on two cores, so CI does not repeat it. It checks
with `isoquart predict --grid --check` (make sizes-check) that every grid
point of the committed sizes meets every limit and holds every margin by
10 %.
