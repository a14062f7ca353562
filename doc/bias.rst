Bias cell
=========

The bias cell is not built yet, and this note gives the requirements that
it must meet when it is.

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
rules of the second reading in *Design review findings*. The replica is its
own cell (replica), but it is designed with the bias and its requirements
are given here.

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

Bandgap and references
----------------------

- The bandgap uses two pnp_05v5_W3p40L3p40 devices in the area ratio 1 to
  8, with collectors and bases on vss. In the layout the eight outer PNPs
  surround the unit one inside the cell's own guard ring.
- The bandgap is amplifier based. A self-biased delta VEB cell needs about
  2.3 V at ss and -40 C and cannot be used.
- The amplifier's input pair is nfet_01v8_lvt, or pfet_01v8_lvt fed through
  matched dividers. The pfet_01v8 threshold reaches 1.13 V at ss and -40 C,
  against a VEB of 0.84 V, and rules that device out.
- vxr and vyr sit at the 200 mV full scale of the ports. For the K of 0.20
  per volt that the sizing chose (the sizing note) this puts vor at 8 mV,
  where the 0.75 per volt of the starting point put it near 30 mV.
- The tool checks the headroom of the bandgap amplifier and of the start-up
  at 1.62 V at both -40 C and 125 C.

Replica
-------

The replica runs at one eighth of the core's current. The widths cannot
simply be divided by eight, because the output devices would fall under
the 0.42 um minimum width.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - replica part
     - construction
   * - input device
     - One finger of an eight-finger core input device. The core's input
       devices must therefore be drawn in eight fingers (the hand sizes
       have two).
   * - output device
     - A series stack of eight units, each equal to the core's output
       device. The stack's weaker channel-length modulation is part of the
       K budget.
   * - load
     - A series string of 0.69 um wide res_high_po units of the core's load,
       to keep the area row.
   * - output capacitance
     - No MIM load.
   * - placement
     - At the ends of the core's device rows, so that the replica matches
       the core it stands for.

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
     - bandgap and amplifier under 60 uA, with the chop clock generator
       counted in the cell's budget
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

Start-up
--------

- The start-up removes the zero-current state of the bandgap and holds vcm
  low until VR is within a few percent of its final value.
- It stays active until the PNPs themselves conduct. With the high VEB at
  -40 C, both branches can rest near 0.5 V with the current in the
  parallel resistors. The amplifier's offset then decides the state and can
  leave VR and vcm low for good.
- vcm must settle within 1 % of its final value no later than 20 us after
  vdd reaches its final value, for vdd ramps of 1 us and 100 us at every
  corner (startup row).

Checks
------

None of the benches or rows below exists yet.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - check
     - requirement
   * - startup bench
     - Runs at every corner of the specification and also at every K point,
       including res low at 125 C and 1.62 V. At the cold corners it runs
       with the bandgap amplifier's 3 sigma offset applied in both signs.
   * - k_floor and k_ceiling
     - The K figure of a point fails when the DC vcm of the dc bench
       differs from the settled vcm of the startup bench.
   * - k_mismatch
     - Closed-loop K over the 40 mismatch samples at tt, taken at the
       chop-averaged vcm if chopping is used.
   * - clamp state
     - The clamp is off at every grid point.
   * - tool headroom test
     - Headroom of the bandgap amplifier and of the start-up at 1.62 V,
       -40 C and 125 C.
   * - DRC and LVS
     - The bias and replica cells pass signoff DRC and LVS.
