Design equations
================

The equations module (src/isoquart/equations.py) turns the design equations
of *Parallel Structure for CMOS Four-Quadrant Analog Multipliers*
(Section II.B) into plain functions of the fitted device terms
(design/fits) and the sizes (design/sizes.toml). It works at a named corner,
supply and temperature, where the MOS terms come from the corner's process
and the resistor and MIM terms from its res and cap corner.

Each combiner node is solved exactly, by bisection of
out = vdd - R (Ia + Ib), with the fitted law of each device (mobility
degradation, channel-length modulation, the square-law triode shape below
saturation, and an exponential weak-inversion tail). The input devices use the law fitted over 0.1 to 0.6 V of
overdrive and the output devices the law fitted over 0.4 to 1.2 V, because
their gates sit on the input nodes near 1.3 V. Both laws are taken at the
drawn finger width, since the kit's narrow-width effect moves the current of
a 0.5 um finger by 1 to 13 % over the corners.

Figures
-------

.. list-table::
   :header-rows: 1

   * - figure
     - how it is computed
   * - K
     - four-point figure at full scale, (V(a, a) - V(a, -a) - V(-a, a) +
       V(-a, -a)) / 4a^2 with a = 0.2 V, from the solved nodes
   * - K, paper form
     - 8 R5 K5 (R1 K1 Vov1)^2 with K = kprime W / L
   * - K, odd-part form
     - 2 R5 K5 (g(a/2) - g(-a/2))^2 / a^2, g the load drop of one input
       device with mobility degradation
   * - lowest input node
     - both ports at +0.2 V, held against the output-device threshold plus
       0.15 V and against input-device saturation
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
     - small-signal sum of the threshold and current-factor mismatch of the
       twelve devices and the body and head mismatch of the six loads
   * - inversion level
     - drain current of an input device over 2 n (2 kprime) (W/L) (kT/q)^2,
       with n = 1.3
   * - lock
     - the vcm on the rising side of K(vcm) where K meets the 0.75 per volt
       target, and the margin to the peak of K(vcm)
   * - weakest point
     - the grid point with the smallest R1 R5 K1 K5, where holding K makes
       the input-node drop largest

`isoquart predict --corner NAME [--vdd V] [--temp T]` prints every figure at
one point, and `isoquart predict --grid` prints them over the grid of the
specification's process and passive corners at 1.62, 1.8 and 1.98 V and
-40, 27 and 125 C, with every missed limit marked. The grid holds 63 points,
among them res low at 125 C and 1.62 V.

The core
--------

xschem/multiplier_core.sch holds the four input and two output combiners of
the architecture and the two cap_mim_m3_1 loads of 100 fF, each with its top
plate (c0) on its output. Its vcm port reaches no device in the core. It is
the reference that the level above passes down to the benches, which ride
their input sources on it.

K against ngspice
-----------------

`isoquart k-check` drives the core's schematic netlist with ngspice at every
corner of the specification, at the vcm that the tool predicts for K of 0.75
per volt, and measures K by the same four-point figure. The specification
asks for 10 % after extraction. The core has no layout yet, so the table
below is on the schematic netlist. It comes from `make docs` at commit
b721b60 with the hand sizes, and tests/test_predict.py repeats it in CI.

.. include:: k_check.rst

ff_cold_high misses by 12.4 %. At 1.98 V and -40 C the loop holds K with
vcm at 0.76 V, so at full scale the low input devices sit barely above
threshold, where the tool has only the square law, and the output devices
sit at the edge of saturation (3 mV of margin). This corner stays a listed
miss of the test. The sizing search must keep the input devices in strong
inversion there (finding R7), which will also take the prediction back into
the fitted region.

Second simulations
------------------

Every other kind of figure is held at one point against ngspice on the same
netlist (tests/test_equations_sim.py), at the tool's lock vcm. The AC deck
carries the tool's wiring budget of 5 fF on each node.

.. list-table::
   :header-rows: 1

   * - figure
     - tool
     - ngspice
     - distance
     - tolerance
   * - lowest input node n1 at tt, both ports at +0.2 V
     - 0.9497 V
     - 0.9378 V
     - +1.4 % of the drop
     - 3 %
   * - supply current at tt, largest of the four corners
     - 387.1 uA
     - 388.9 uA
     - -0.5 %
     - 5 %
   * - bandwidth at tt
     - 302.2 MHz
     - 304.8 MHz
     - -0.9 %
     - 15 %
   * - bandwidth at ss_hot_low_rc_high
     - 223.6 MHz
     - 225.6 MHz
     - -0.9 %
     - 15 %
   * - input pole at ss_hot_low_rc_high
     - 568.9 MHz
     - 661.2 MHz
     - -14.0 %
     - 15 %
   * - offset sigma at tt, 40 samples
     - 2.82 mV
     - 3.48 mV
     - -19 %
     - 30 %

The input pole at ss_hot_low_rc_high sits close to its tolerance, because
the Elmore delay of the load strings overstates their delay most where res
and cap are high. The bandwidth, which the specification binds, agrees
within 1 %. The offset sigma is low by about 14 % over 240 samples of six
seeds, which is three standard errors. Most of it comes from the fitted
a_vt, whose 40 samples fall about 10 % under the kit's matching constant.

The hand sizes over the grid
----------------------------

The table below comes from `make docs` at commit b721b60. The hand sizes hold
K at every point, but the loop raises vcm to 0.86 to 0.98 V at 125 C, and
the lowest input node then falls under the output-device threshold plus
0.15 V at every process at 125 C and 1.62 V (finding S2). At 125 C the input
devices also leave saturation at 1.62 V for tt, ss and sf, at 1.8 V for ss,
and at every supply for ff with res low. The core's offset passes 15 mV at
three sigma at 1.98 V and -40 C for ff and sf. These are the cases that the sizing search must close. The
supply current is that of the core alone, without the replica and the bias.

.. include:: predict_grid.rst

Known limits
------------

- Below 2 n kT/q of overdrive (n = 1.3) an exponential of equal value and
  slope stands in for weak inversion, but moderate inversion is only the
  square law's. An input device driven near its threshold (xn at
  vcm - 0.1 V at the cold corners) carries too little current there. At
  ff_cold_high this puts n2 17 mV high at full scale, which is most of the
  miss of that corner.
- The output-device Miller effect is left out of the input pole.
- The wiring budget of 5 fF per node stands in for extraction until the core
  is laid out.
