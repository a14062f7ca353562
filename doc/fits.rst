Device and passive fits
=======================

The sizing tool works from device terms fitted to the kit's models, never
from the models directly. `isoquart fit` (or `make fits`) sweeps every
device that the multiplier uses with ngspice at each corner and temperature
and writes one table per device to design/fits. Each table names
`isoquart fit` in its first field and the kit's model library
(sky130A/libs.tech/combined/sky130.lib.spice) in another.

Every sweep is one ngspice process with one thread, in its own run folder
under build/fits, and the sweeps run in parallel up to a job count that
defaults to the cores. Mismatch sweeps use the kit's `_mm` sections, where
each instance draws its own deviation, with a fixed seed per device. The
seed is passed as `.option seed`, because ngspice 45 ignores `rndseed` for
these draws.

What is fitted
--------------

.. list-table::
   :header-rows: 1

   * - device
     - corners
     - terms
   * - nfet_01v8, pfet_01v8, nfet_01v8_lvt, pfet_01v8_lvt
     - tt, ss, ff, sf, fs at -40, 27 and 125 C, L 0.5, 1, 2 and 4 um,
       fingers of 0.5, 1, 2 and 4 um
     - vt, kprime, theta and lambda of the square law with mobility
       degradation over two overdrive ranges, the tangent threshold, gate and
       drain-junction capacitance per width, and the threshold and beta
       mismatch at every finger width and length of the grid (100 samples
       each, at tt and 27 C)
   * - res_high_po, res_xhigh_po
     - res typ, low and high at -40, 27 and 125 C
     - body sheet resistance, head resistance per width, width and length
       biases, tc1 and tc2 of body and head, poly-to-substrate capacitance
       per area, and body and head mismatch (400 samples each of
       0.69 by 5 um and 2.85 by 20 um, at res typ and 27 C)
   * - cap_mim_m3_1
     - cap typ, low and high at -40, 27 and 125 C
     - capacitance per area, the width bias dw, and mismatch
   * - pnp_05v5_W3p40L3p40
     - tt, ss, ff, sf, fs, ll and hh at -40, 27 and 125 C
     - VEB from 0.1 to 100 uA, saturation current and ideality, the
       delta VEB of a 1 to 24 pair, and the VEB mismatch of one device at
       0.316, 1 and 3.16 uA (40 samples at tt and 27 C)

The MOS law is Id = kprime (W/L) (Vgs - vt)^2 / (1 + theta (Vgs - vt))
(1 + lambda Vds) in magnitudes, so the multiplier's K of one device is
kprime W / L as in *Parallel Structure for CMOS Four-Quadrant Analog
Multipliers*, Section II.B. It is fitted over 0.1 to 0.6 V of overdrive
above the tangent threshold (where the steepest tangent of the root of Id
at 0.9 V of drain voltage crosses zero), at drain voltages of 0.9, 1.35 and
1.8 V, on one finger of each width. A second set of the same terms (the
entry's "high" law) is fitted over 0.4 to 1.2 V of overdrive, cut at the top
of the 1.98 V gate sweep, for devices driven far above threshold. The output
devices of the multiplier run there, and the law of the lower range
extrapolated to them put the core's K 38 to 96 % above ngspice. The
finger width is a key of its own because the kit's narrow-width effect moves the
current of a 0.5 um finger by 1 to 13 % against a 2 um one, by corner. The resistor form is R = rsh (l + dl) / (w + dw)
+ heads rhead / (w + dw_head), fitted over widths of 0.69 to 5.73 um and
lengths of 2 to 40 um with 0.1 V across. The tempcos are referred to 27 C.
Each entry stores its fit error, which is held against the limit in its
table (5 % rms of Id for MOS, 0.1 % rms of R or C for the passives, 1 mV rms
of VEB for the PNP). Sizes outside the fitted ranges are refused by the
reader (src/isoquart/fits.py), which never extrapolates.

The resistor mismatch terms come from 400 samples of each of two sizes in
the kit's mismatch section. With 40 samples the body and head terms of
res_high_po read 6.6 % and 5.9 % under the model text's 2.06 % um and
6.3 % um^0.5, and the core's output loads then read 21 and 23 % under the
samples of the offset spread (the sizing note, Dynamic range). With 400
samples they read 2.11 % um and 6.37 % um^0.5, 2.6 % and 1.1 % above the
model text, within the 3.5 % standard error of 400 samples
(`isoquart fit --device res_high_po --device res_xhigh_po` at the commit of
this note, and tests/test_fit_passives.py against the model text).

The PNP mismatch is the sigma of VEB over 40 single devices in the kit's
tt_mm section at 27 C, with collector and base at 0 V and the same draws
forced at each of the three currents. The kit draws one deviation of is and
one of bf per instance and divides both by the square root of the
instance's mult. A group of N devices drawn as one instance with m=N
mult=N, as the schematics draw them, therefore has 1/sqrt(N) of the single
device's sigma, while m=N with mult=1 would keep the full sigma. By hand
from the model text, the is draw gives 53 uV at 1 uA and the bf draw 42 uV
through the base current, 68 uV together, and the fit reads 62 uV, within
the 11 % standard error of 40 samples. The tool takes the term through
fit.pnp.veb_sigma, linear in log current and refused outside the tabulated
currents.

Drain-current tables
--------------------

The square law gives the paper's forms and the designer's first view, but
the node solver of the tool needs the drain current from weak to strong
inversion. `isoquart fit` therefore also sweeps nfet_01v8 and
nfet_01v8_lvt, the two types that the core may use, into drain-current
tables, and `isoquart fit --tables-only` (or `make tables`) builds only
these. They are built into build/tables by the Makefile and never
committed, because they hold about 170 MB.

.. list-table::
   :header-rows: 1

   * - axis
     - points
   * - gate voltage
     - 0 to 2.0 V in steps of 20 mV
   * - drain voltage
     - 0.05 to 2.0 V in steps of 50 mV
   * - length
     - 0.5, 0.55, 0.6, 0.75, 0.9, 1.0, 1.4, 2.0, 2.8, 3.4, 4.0, 5.7 and 8.0 um
   * - finger width
     - 0.42, 0.48, 0.55, 0.64, 0.7, 0.85, 1.0, 1.4, 2.0, 3.0, 3.5 and 4.0 um
   * - process
     - tt, ss, ff, sf and fs
   * - temperature
     - -40, -15, 5, 27, 55, 90 and 125 C

Each sweep is one ngspice run of every length and width at one device,
process and temperature, with a nested DC sweep over both voltages, so the
set is 70 runs (about 1.5 min on 8 cores). Every shape is one finger with
source and bulk at 0 V. The table stores ln(Id / Vds), which stays smooth
from weak inversion to the triode region, and the reader
(src/isoquart/tables.py) interpolates it by cubic Lagrange polynomials in
the gate and drain voltage, the logarithms of length and width, and
temperature. Below the first drain point the current is taken as linear in
Vds. A size or temperature outside the tables is refused.

The models of both devices are binned, and their bins meet at lengths of
0.6 (nfet_01v8_lvt), 0.9, 1, 2 and 4 um and finger widths of 0.55, 0.7, 1
and 3 um. Every edge is a grid point, and no interpolation reaches across
one, because the models are continuous at an edge but not smooth. In
exploratory ngspice runs outside the repository (not kept), interpolation
across the edges put the current of a 0.5 um finger 2 to 5 % off ngspice,
and within the bins the error stayed under 0.3 % at most sizes and 2.3 %
at worst (nfet_01v8_lvt between 2.8 and 4 um in strong inversion, before
3.4 um joined the grid). The test of the tables holds three sizes and
temperatures that lie off every grid line against direct ngspice
operating points within 2 %, at five biases from weak inversion to the
triode region.

A device of n fingers carries n times the current of one finger. The
kit's models scale the threshold shift of a process corner by the total
width of a device with nf fingers, so in ngspice an nf device is not nf
single fingers away from tt. In the test of the tables, a W 20 um, nf 10
nfet_01v8 at ff and -40 C carries 7.7 % less current than ten 2 um fingers
at 0.55 V of gate drive, while the layout extracts every finger as its own
device. The schematics therefore draw each finger as its own kit device
(nf = 1 and mult the finger count, with the diffusion areas of the shared
layout), so that the schematic simulates as the layout does.

CI sweeps nfet_01v8 again at tt and 27 C and compares it with the built
table (`make tables-check`).

Checks
------

Each kind of term is held at one point against a hand calculation or a
second simulation in the tests.

.. list-table::
   :header-rows: 1

   * - term
     - held against
     - test
   * - nfet_01v8 and pfet_01v8 drain current
     - a fresh ngspice operating point (W 4 um in 2 fingers, L 1 um)
     - tests/test_fit_mos.py
   * - gate and drain capacitance per width
     - Cox from the kit's toxe with overlaps, and the junction terms of the
       model card
     - tests/test_fit_mos.py
   * - res_xhigh_po at 125 C
     - the model formula with the body tempco of the model text, and an
       ngspice operating point
     - tests/test_fit_passives.py
   * - res_high_po at another size
     - an ngspice operating point
     - tests/test_fit_passives.py
   * - cap_mim_m3_1 at cap high
     - the model formula with the ca and dw of the high corner
     - tests/test_fit_passives.py
   * - PNP delta VEB
     - kT/q ln 24 at 27 and 125 C, up to 10 uA
     - tests/test_fit_passives.py
   * - PNP VEB mismatch
     - the is and bf draws of the model text to first order, and 40 groups
       of eight in parallel with m=8 and mult=8 or mult=1
     - tests/test_fit_passives.py

CI reruns every device at its typical corner and 27 C, mismatch included,
and compares the result with the committed tables to 0.1 % (`make
fits-check`). The full set is rebuilt by `make fits` outside CI.

Known limits of the fits
------------------------

- ngspice drops the body tempco of res_xhigh_po, because the model gives
  its body resistance as an expression (the kit's upstream issue "ngspice
  does not apply tc1, tc2 to resistors with equation for r"). The fitted
  body is flat over temperature, while the model text gives about -2.47e-3
  per K (finding R3). The test against the model text at 125 C is kept as
  an expected failure, and the table carries a note. The loads of the
  multiplier are res_high_po, whose tempco ngspice does apply.
- The fitted vt of pfet_01v8_lvt is not a physical threshold. Its root of
  Id keeps steepening up to about 1.2 V of gate drive, and the law follows
  that with a negative theta, which puts vt up to 0.26 V below the tangent
  threshold and at -0.13 V at fs, 125 C, L 0.5 um and a 1 um finger.
  Headroom checks must use vt_tangent for this device.
- theta is negative in all but four pfet_01v8 entries (down to -0.44) and
  in nfet_01v8_lvt at L 1 to 4 um. kprime and theta are strongly
  correlated, so kprime is only meaningful together with its theta.
- The kit's sf section gives fast nfets and slow pfets, against its own
  header comment (nfet_01v8 vt_tangent 0.541 V at sf against 0.603 V at fs,
  L 1 um, 27 C). The tables are keyed by the section names.
- The kit draws only threshold mismatch for these devices, so a_beta comes
  from the coupling of vt and mobility in the extraction rather than from
  the kit. The kit scales the threshold mismatch of nfet_01v8 by factors of
  the finger's own width and length on top of 1/sqrt(W L), by about 1.5
  times at a 0.5 um finger. The fits therefore hold sigma at all 16 sizes,
  and the tool takes A = sigma sqrt(W L) bilinear in the logarithms of
  finger width and length between them (equations.mismatch_terms), where
  the two-size Pelgrom fit of before read a quarter low. Any 100-sample
  sigma has about 7 % standard error, and a_vt and a_beta in the table
  summarise all sizes.
- The PNP moves with the process and res sections (VEB at 10 uA and 27 C
  moves by -4.5 to +3.8 mV), so it is fitted at seven corners. Its delta
  VEB runs 1 to 2.5 % above kT/q ln 8 up to 10 uA and 10.6 % above at
  100 uA, from series resistance and leakage.
- The voltage coefficients of res_xhigh_po (about -0.08 % at 1 V across
  10 um) are not in the resistor form.

Run
---

The tables were made by `isoquart fit --jobs 8` on 2026-12-23 (commit
3431c4e, repeated byte for byte on the commit that adds this note). The full
set is 115 sweeps. It took 84 s on 8 jobs (544 s of processor time) and 282 s on
2 jobs, and both
runs wrote the same tables byte for byte. The tables below are generated
from them by `isoquart fit-report`. The PNP table was rewritten with its
mismatch term by `isoquart fit --device pnp_05v5_W3p40L3p40 --jobs 3
--runs build/fits-pnp`, which left its entries unchanged.

.. include:: fit_tables.rst
