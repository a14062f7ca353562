Combiner cells
==============

The multiplier is built from six combiners of two kinds. Each combiner is a
pair of nfet_01v8 devices in parallel whose drains share one res_high_po
load returned to vdd (*Parallel Structure for CMOS Four-Quadrant Analog
Multipliers*, Section II.B). The input combiner forms the sum of two gate
drives, and the output combiner, with long-channel devices, squares the
input nodes.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - a
     - input
     - gate of the first device
   * - b
     - input
     - gate of the second device
   * - out
     - output
     - shared drain and bottom of the load
   * - vdd
     - supply
     - top of the load
   * - vss
     - ground
     - sources, bodies, load substrate and the tap ring

Sizes
-----

The sizes are those of the sizing search (the sizing note), held in
design/sizes.toml. The load values are those of the resistor fits at tt and
27 C, head resistance included, as the review table of the searched sizes
gives them.

.. list-table::
   :header-rows: 1

   * - cell
     - devices
     - load
   * - input_combiner
     - 2 x nfet_01v8, W 9.92 um, L 2.25 um, each in 8 fingers of 1.24 um
     - 2 segments of res_high_po, 2.85 um wide and 29.65 um long (7.04 kOhm)
   * - output_combiner
     - 2 x nfet_01v8_lvt, W 1 um, L 3.42 um, each in 2 fingers of 0.5 um
     - 2 segments of res_high_po, 5.73 um wide and 20.34 um long (2.45 kOhm)

The schematics below are drawn by `isoquart schematic` from the sizes of
design/sizes.toml.

.. figure:: pictures/schematic_input_combiner.png
   :width: 70%

   xschem/input_combiner.sch, pictured by `make pictures-schematics`
   (`isoquart plot schematic`).

.. figure:: pictures/schematic_output_combiner.png
   :width: 70%

   xschem/output_combiner.sch, pictured by `make pictures-schematics`
   (`isoquart plot schematic`).

Layout
------

The Magic generator (layout/combiner.tcl) draws each finger with the kit's
generator of the model in the sizes (nfet_01v8 or nfet_01v8_lvt) in one
shared-diffusion row, in the order dummy A B B A dummy for two fingers per
device, with one more A B B A group for every two more fingers. The dummies
have gate, source and drain on vss. Gate a is contacted above the row and
gate b below it, on mirrored metal2 tracks of equal length. The drains join
on a metal2 track along the middle of the row. A p+ tap ring surrounds the
devices and shares one side with the guard ring of the load, which the kit's
res_high_po generator draws below the devices. The segments are linked in
series on metal1. The ports a, b and out are labelled on metal2, vdd and vss
on metal1.

The generator draws every size that the sizing may choose. The size cases
tests/cases/layout_*.toml pass DRC, LVS and extraction and cover both device
models, lengths and finger widths from 0.5 to 4 um, 1 to 16 fingers per
device, and every load model in 1 to 12 segments of 2 to 30 um. Two limits
come from the drawing:

- At L 0.5 the metal1 of a gate via stands 0.15 um from the source metal
  beside it. A shorter gate fails the metal1 spacing of 0.14 um.
- The kit grows each gate and diffusion about its centre on the 5 nm grid,
  which draws finger widths and lengths to the nearest 10 nm. A size half
  way between two steps (0.505 um) comes out 0.99 % off, just inside the
  1 % of LVS. The sizing should therefore write these sizes in steps of
  10 nm.

Note that the two gates are not loaded exactly alike. The a fingers sit
next to the dummies, so extraction gives 1.80 fF from a to vss against
1.72 fF from b, and 0.43 fF from a to out against 0.46 fF from b. The core
must therefore route x and y so that each port sees a and b equally often,
which the port_delay_match row will measure once the core is laid out.

The pictures below show the layouts that `make layout` builds from the
committed sizes. Diffusion is green, poly red (a gate is where poly crosses
diffusion, and the loads are the wide poly strips), li1 pale blue, metal1
blue and metal2 pink. The labels are the ports.

.. figure:: pictures/layout_input_combiner.png
   :width: 100%

   build/layout/input_combiner.gds from layout/input_combiner.tcl,
   pictured by `make pictures-layouts` (`isoquart plot layout`).

.. figure:: pictures/layout_output_combiner.png
   :width: 100%

   build/layout/output_combiner.gds from layout/output_combiner.tcl,
   pictured by `make pictures-layouts` (`isoquart plot layout`).

Sign-off figures
----------------

The figures below come from `signoff run signoff/multiplier.toml` at commit
f324e45 with the sizes of design/sizes.toml. DRC (Magic's full rules and the
kit's KLayout deck), LVS and extraction passed for both cells. Wire
resistance is not extracted, because the cells use the default parasitics
of "c".

.. list-table::
   :header-rows: 1

   * - cell
     - area (um2)
     - wiring capacitance (fF)
     - LVS
   * - input_combiner
     - 375.4
     - 14.07
     - 6 devices and 5 ports match
   * - output_combiner
     - 215.5
     - 12.24
     - 4 devices and 5 ports match

Operating point
---------------

The tests of tests/test_combiners.py hold a hand square-law estimate of the
output node against an ngspice operating point of the schematic netlist, at
tt, 27 C and 1.8 V with both gates at 0.8 V. The hand terms (threshold and
u Cox at each length) are rounded from one device's operating point, so the
comparison checks the netlist's wiring, widths, lengths and load rather than
the square law itself. The values below are from a pytest run at commit
359091b.

.. list-table::
   :header-rows: 1

   * - cell
     - hand estimate (V)
     - ngspice (V)
     - load drop difference
   * - input_combiner
     - 1.440
     - 1.441
     - 0.5 %
   * - output_combiner
     - 1.772
     - 1.772
     - 3 %

Both devices of the output combiner sit only 0.25 V above threshold at this
bias, so its load drop is small (28 mV). In the core its gates see the
input nodes near 1.3 V instead.
