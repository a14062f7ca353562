Design review findings
======================

The multiplier is the parallel structure of six combiners (*Parallel
Structure for CMOS Four-Quadrant Analog Multipliers*, Sections II.A and
II.B). A slow gain loop around a replica of the core at 1/N of its
current sets vcm, which holds the multiplication constant K within its
spread over the corner, supply and temperature grid. The review of the
first plan found nine faults (R1 to R9), the review of the revised plan
found five more (S1 to S5), the review of the third revision found six
more (T1 to T6), and the review of the fourth revision found five more (U1
to U5), as listed in *Design review of the multiplier architecture*. The plan now carries a fix for every one of them. This note
keeps each finding with the test or run that will cover it and with its
state in the project. A fresh review of the level servo that the study of
the core's dynamic range proposed found seven more (V1 to V7, the last
section); that proposal is not built.

The input and output loads are named in words here. The equations call
them R1 and R5, which have nothing to do with the findings R1 and R5.

State of the project
--------------------

The repository holds the two combiner cells (input_combiner and
output_combiner), the bandgap cell with its start-up and references (laid
out, the bias note), the schematics of the multiplier core, of its replica,
of the gain servo and of the multiplier as a whole (the multiplier note),
the device and passive fits (design/fits, described in the fits note), the
design equations (described in the equations note) and the sizing search
(described in the sizing note). The node solver of the tool reads
drain-current tables of nfet_01v8 and nfet_01v8_lvt swept in ngspice, and
the schematics draw each finger of a device as its own kit device, as the
layout extracts it. Among the sizes that hold every other margin by 10 %,
the search ranks by the offset fraction, and it chose K of 0.20 per volt,
far below the 0.75 per volt of the starting point; at 0.25 per volt the
chosen sizes miss the input node's margin. No size holds the offset
fraction's margin:
the chosen sizes give the tool's 3 sigma offset over the full-scale output
as 0.598 at ff, 1.98 V and -40 C against the 0.1 of the row (the sizing
note, Dynamic range). The load values below are at tt and 27 C from the
resistor fits.

.. list-table:: Searched sizes (design/sizes.toml, written by isoquart size)
   :header-rows: 1
   :widths: 20 30 50

   * - part
     - device
     - size
   * - input devices
     - nfet_01v8
     - W 15.72 um, L 3.96 um, 12 fingers
   * - output devices
     - nfet_01v8
     - W 2 um, L 3.67 um, 4 fingers
   * - input load
     - res_high_po, 2.85 um wide
     - 3 segments of 20.25 um, 7.35 kOhm
   * - output load
     - res_high_po, 5.73 um wide
     - 1 segment of 27.54 um, 1.63 kOhm
   * - replica
     - one finger in four
     - input devices 3 fingers, output devices 1 finger, input load of
       12 segments, output load of 4 segments

The tests of the combiners compare a hand square-law estimate of each
combiner's output at tt, with both gates at 0.8 V, against an ngspice
operating point of the built netlist. They also check that a repeat build
gives the same netlist, that a missing or garbled netlist fails with a
clear error, and that the sizes reader and the schematic writer behave.
They cover none of the findings below. The tests of the fits hold one
point of each kind of term against a hand calculation or a second
simulation, and they cover parts of R3, R4 and R6 as the table says. The
tests of the design equations and the K comparisons on the core schematic
cover parts of R1, R2, R4, R5, R7, R8, S2, T2, T4, T5 and T6. No other test
or run named in the tables exists yet, and each entry names the part of the
work that will add it. The tests of the sizing search and the sizing's
margins held against ngspice at the three weakest grid points
(tests/test_size.py and tests/test_margincheck.py) cover parts of R2, R7,
R8, S2, T1, T2, T6 and case 3. The bandgap's spread over mismatch, held at
tt and ss_hot_low on the schematic by `isoquart bandgap-spread` and on the
extracted cell by the bandgap_vr_mismatch row of the sign-off run, covers
the bandgap's part of U5. `make offset-spread` (the tool's offset by
device group against 40 samples at tt and ff_cold_high, and the fraction
over 40 samples at the nine corners of its row on the core schematic),
tests/test_predict.py, tests/test_equations.py and tests/test_offset_spread.py
cover parts of U1, and the sizing's margins and the study's table of
levers (the sizing note, Dynamic range) cover parts of U2 and U3. The
sign-off run measures the multiplier's rows on its schematic with the loop
closed (dc, startup and loop benches), which covers parts of S3, S4, T1, T2,
T3 and cases 1 to 3 of the second reading; its row gain_loop_settling holds
the loop's settling over 40 mismatch samples at every corner and at three
crossings of 1.62 V and 125 C with res and cap low.

The failing cases of R1 to R9, S1 to S5 and U1 to U5 are the review's figures. They
were worked by hand from the kit's model files, and a few were also
reproduced by exploratory ngspice runs of the first plan. Those runs are
not kept in the repository, and none of these figures has been repeated
here.

Findings
--------

.. list-table:: Findings of the design review and their state
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - The first plan aimed at K of 1.5 per volt. At ss, 125 C and 1.62 V
       that asks about 60 uA of each input device, and a 10 kOhm input load
       then drops 1.2 V, which leaves n1 to n4 near 0.42 V, below the 0.45 V
       threshold of the output devices. At ff, -40 C and 1.98 V the output
       devices carry more current and outn leaves saturation. The
       exploratory runs found no vcm that reached 1.5 per volt at tt or at
       the hot, low-supply ss point.
     - high
     - The node conditions of the paper (*Parallel Structure for CMOS
       Four-Quadrant Analog Multipliers*, Section II.B) become hard limits
       of the sizing at every grid point. The lowest input node must stay 0.15 V
       above the output-device threshold with the input devices saturated,
       and the output devices must stay saturated at 1.98 V and -40 C. The
       target drops to K near 0.75 per volt, with the input load near 7.5
       kOhm, a quiescent drop near 0.5 V and less than 30 uA per output
       device at tt. The sizing search replaced the hand sizes and the K
       target, and holds both node conditions by 10 % or more at every
       grid point.
     - The equations check both node limits at every grid point
       (isoquart predict --grid), with a case just past each limit in
       tests/test_equations.py. The sizing search holds both by 10 % or more
       at every grid point, and its figures of the lowest input and output
       nodes agree with ngspice within 1 % at the three weakest points (the
       sizing note). Not built yet: the linearity row at ss_hot_low,
       sf_hot_low and ff_cold_high, which the multiplier core and its
       benches will add.
   * - R2
     - The first plan gave each pole its own budget and left out the
       resistor tempco and the MIM's dw. At ss_hot_low_rc_high the kit's
       terms give an output load of 6.0 kOhm, an input load of 12.0 kOhm and
       114.5 fF of MIM, and the two poles together fall to about 165 to 170
       MHz against the 200 MHz limit.
     - high
     - The sizing works on both poles together at ss_hot_low_rc_high with
       the kit's resistor and MIM terms, against a budget of 210 MHz. At tt
       this puts the output pole near 320 MHz (output load near 4 kOhm) and
       the input pole near 700 MHz (input load near 7.5 kOhm). The sizing
       search holds the budget with both poles together at every grid point,
       with the kit's resistor and MIM terms at each one.
     - The two-pole prediction is held against an ac run of the core
       schematic at tt and at ss_hot_low_rc_high (tests/test_equations_sim.py).
       At the hand sizes it gave 224 MHz against 226 MHz simulated at
       ss_hot_low_rc_high with the 5 fF wiring budget. At the searched sizes
       it reads 12.5 % under ngspice there and 19 % at tt, because the
       input devices' gate-to-drain transcapacitance feeds the gate forward
       to the input nodes and the tool has no such path. This is a listed
       miss on the safe side, and the search holds 210 MHz by 31.9 % with
       the tool's lower figure. Not built yet: the bandwidth row of the
       sign-off run, which the ac bench and the whole multiplier layout will
       give after extraction.
   * - R3
     - K goes as R1^2 R5 K1 K5 Vov1^2, so a bias of the form delta VEB over
       R cannot cancel the resistor term. The resistor corner alone moves K
       by +28 % and -27 %. The first plan also used -1.47e-3 per K for the
       res_xhigh_po tempco, where the model gives -2.47e-3. With supply and
       temperature, K reaches about 1.7 times typical at ss_hot_low_rc_high
       and about 0.55 times at ff_cold_high_rc_low. At a fixed vcm the
       exploratory runs gave 1.60, 2.50 and 0.92 per volt at tt, with res
       and cap high, and with them low.
     - high
     - A slow gain loop sets vcm from a one-eighth replica of the core. Its
       references are resistor ratios of one PNP bandgap voltage VR, so K =
       c / (a b VR) and the resistor corner cancels.
     - The fits hold res_xhigh_po at 125 C against the model text and an
       ngspice operating point (tests/test_fit_passives.py). The case
       against the model text fails and is kept as an expected failure,
       because ngspice drops the body tempco of this model, so ngspice sees
       a flat body where the model text gives -2.47e-3 per K. The loads are
       res_high_po, whose tempco ngspice applies. The bandgap's resistors
       are res_xhigh_po, whose ratios set VR, so the missing body tempco
       only moves the cell's currents. By hand it would move VR by about
       +0.8 % at 125 C and -0.3 % at -40 C (the bias note), which ngspice
       does not show. The bandgap's VR holds 3 % of its tt value over the
       corners (own row bandgap_vr). Not built yet: the replica's loop and
       the startup bench will add the k_floor and k_ceiling rows and both
       spread goals over the grid.
   * - R4
     - The first fits held only MOS terms, while K follows R1^2 R5. The
       resistor corners alone put the predicted K 22 to 37 % away from
       simulation, beyond the 10 % of the k_prediction row.
     - high
     - The fits also cover the poly resistors (sheet and head resistance,
       both tempcos and mismatch, at res typ, low and high), cap_mim_m3_1
       (capacitance per area and dw) and VEB of the PNP. Predict takes a
       named corner, supply and temperature. The row is measured on the core
       at the vcm that the tool predicts.
     - The fits cover both poly resistors, cap_mim_m3_1 and the PNP at
       every corner and temperature, with one res_xhigh_po, one res_high_po
       and one MIM held against ngspice or the model formula
       (tests/test_fit_passives.py). The tool's K is held against ngspice on
       the core schematic at every corner (isoquart k-check and
       tests/test_predict.py) within 1.2 % at the searched sizes and 1.5 %
       at the hand sizes, where the square-law solver missed ff_cold_high by
       12.4 %. Not built yet: the predict bench of the sign-off run on
       the extracted core.
   * - R5
     - The first offset figure (14.6 mV from 40 samples) used ideal
       resistors. The mismatch of res_high_po at widths of 0.69 to 1 um adds
       2 to 4 mV sigma, which puts 3 sigma over the 15 mV limit. Output
       devices of 8 um2, large enough to win that back, add about 44 fF to
       every input node and bring the tt bandwidth down to about 160 MHz.
     - high
     - The loads are 2.85 um wide, and their 13 fF to substrate is budgeted
       on n1 to n4. The input and output loads are lowered as findings R1
       and R2 require, and the tool's offset sigma contains the resistor
       terms. The sizing search chooses each load width between 2.85 and
       5.73 um under the offset budget, and picked 2.85 um for the input
       loads and 5.73 um for the output loads.
     - The tool's offset sigma, with the resistor terms, is held against 40
       mismatch samples of the core schematic at tt and at ff_cold_high
       (tests/test_equations_sim.py). It reads 2.92 against 3.87 mV at tt
       at the hand sizes with the two-size Pelgrom fit, low by about a
       quarter (finding T2), and 1.00 against 1.41 mV at the searched sizes
       with the mismatch fitted at every finger size. Not built yet: the offset row of the
       sign-off run, which the dc bench and the whole multiplier layout will
       give after extraction.
   * - R6
     - A self-biased delta VEB cell puts an nfet_01v8 gate-source voltage on
       top of VEB and needs about 2.3 V at ss and -40 C. A pfet_01v8_lvt
       amplifier pair accepts at most 0.75 V at its gates there, against a
       VEB of about 0.84 V. An nfet_01v8 pair needs 0.65 V, while VEB falls
       to 0.56 V at 125 C.
     - medium
     - The bandgap is amplifier based, with an nfet_01v8_lvt input pair or
       with matched dividers into a pfet_01v8_lvt pair. The tool checks the
       headroom of the amplifier and of the start-up at 1.62 V and at both
       temperature extremes.
     - The bandgap cell uses matched dividers into a pfet_01v8_lvt pair at
       0.6 of va and vb, with the pair's n-well on its sources so that the
       body effect does not eat the headroom (the bias note). `isoquart
       predict --bandgap --grid` gives the headroom of the amplifier, its
       drain side, the start-up comparator and the mirror at every grid
       point and fails on a negative one; CI runs it (make bandgap-check).
       tests/test_bandgap.py holds the amplifier's tap, pair |Vgs| and
       common source against ngspice operating points at tt, 1.62 V, -40
       and 125 C within 30 mV. The start-up's common source is an expected
       failure there, because its tail lies outside the fitted lengths. The
       own rows bandgap_vr and bandgap_settle run on the extracted bandgap
       at every corner. Not built yet: the startup row on vcm, which needs
       the gain loop.
   * - R7
     - A run of the first plan gave 2.2 % linearity at tt and -40 C once vcm
       was lowered to hold K. For the cubic error of this structure the THD
       is about 1.3 times the end-point linearity, which gives about 2.9 %
       against the 2 % limit, and ss_cold_low is worse. The THD had no
       budget at all.
     - high
     - Linearity is budgeted at 1.4 % and THD at 1.8 % at every corner. The
       tool checks the inversion level of the input devices at the cold
       corners, where the loop lowers vcm.
     - The equations give the inversion level of the input devices at
       every grid point (isoquart predict), and the end-point linearity of
       the four full-scale sweeps. The sizing search holds both: the
       inversion coefficient stays at 7.7 or more at -40 C and the
       linearity under 1.18 % at every grid point, against a budget of
       1.4 %. The tool's
       linearity agrees with an ngspice sweep within 0.03 percentage points
       at the three weakest points (the sizing note). A first search without
       the linearity put the input devices near an inversion coefficient of
       1 at -40 C, where the tool's linearity reached 5 to 6 %. Not built
       yet: the rows themselves. The multiplier core and
       its dc, thd, ac and predict benches will add the
       linearity and thd rows at ss_cold_low, ff_cold_high, fs_cold_high and
       ff_cold_high_rc_low. The rows measure at the loop's vcm only once the
       bias cell with the bandgap, replica and gain loop exists.
   * - R8
     - The output current follows the gate drive and the mobility. An output
       device set to 40 uA at tt carries about 150 uA at ff, 1.98 V and -40
       C, which brings the block close to the 1 mA limit. Another hand
       estimate with other current splits put the worst point at 0.65 to
       0.75 mA.
     - medium
     - Each output device carries less than 30 uA at tt. The supply current
       is budgeted at the worst point of the grid with full-scale inputs,
       replica and bias included (600 uA at tt, 900 uA at the worst point).
     - The equations give the core's current at full scale over the grid,
       held against ngspice at tt within 0.5 % (tests/test_equations_sim.py)
       and within 0.1 % at the three weakest grid points of the sizing. The
       search holds core, replica and 60 uA of bias under 900 uA by 12 % at
       every grid point, and the supply is what stops K at 0.20 per volt. Not built yet: the supply_current row, which the dc bench will add at
       every corner, with the bias once the bias cell exists.
   * - R9
     - Whether the planted fault is caught depends on the sizing. Halving
       one output resistor gave a 7.5 % linearity error in an exploratory
       run with ideal resistors, about 5 % by one hand estimate, and near 2
       % at tt by a first-order estimate that counts the even part of the
       input stage. The last figure sits at the linearity limit.
     - low
     - The patch stays a halved resistor length. Its catch is measured at
       the final sizes, and the design is never weakened to make the fault
       easier to see.
     - Not built yet. The planted output-resistor fault will add the fault
       entry of the sign-off run, on the whole multiplier layout.
   * - S1
     - Dividing the widths by eight cannot be drawn. Output devices near 1.2
       um wide would become 0.15 um, under the 0.42 um minimum width of
       nfet_01v8 and of its model bins.
     - high
     - Each replica input device is one finger of an eight-finger core
       device, each replica output device is a series stack of eight core
       units, and each replica load is a series string of narrow units. The
       weaker channel-length modulation of the stacks is carried in the K
       budget. Finding T1 replaced this fix before the sizes carried it.
     - Not built yet. The bias cell with the bandgap, replica and gain loop,
       and the startup bench will add DRC and LVS of the replica cell and
       the k_floor and k_ceiling rows. Finding T1 below replaces this fix
       with an exact-fraction replica.
   * - S2
     - The loop holds K by raising Vov1, so the quiescent drop across the
       input load grows as R1 R5 K1 K5 falls. At ss_hot_low the drop reaches
       about 0.8 V, and the lowest full-scale input node is only 0.06 to
       0.11 V above the output-device threshold, with the input devices out
       of saturation. With res low at 125 C and 1.62 V the drop reaches
       about 1.0 V.
     - medium
     - The sizing works at the point of smallest R1 R5 K1 K5 (res low, 125
       C, 1.62 V), which puts the drop near 0.38 V at tt. The node is
       checked at every grid point, and res low at 125 C and 1.62 V joins
       the corner crossings run.
     - The equations find the point of smallest R1 R5 K1 K5 over the grid
       and check the node there (isoquart predict --grid marks it). With the
       hand sizes it is ss, 1.62 V, 125 C, where the input node misses. The
       sizing search holds the node there by 79 %. Not built yet: the
       linearity and thd rows at the hot corners, and the corner crossings
       study outside CI.
   * - S3
     - The lock vcm stays near 0.85 to 0.90 V at every temperature, while
       the hot peak of K(vcm) falls to 0.89 to 0.90 V, and no fixed vcm
       clamp can sit between the two. While VR rises, the target is above
       every reachable K and vcm runs to the clamp. It latches there
       whenever the clamp sits beyond the crossing on the falling side, and
       the DC benches would accept that point.
     - medium
     - A headroom clamp acts on the replica's lowest input node, vcm is held
       low until VR settles, and the DC benches compare their vcm with the
       settled vcm of the startup bench.
     - The servo's headroom clamp watches the replica's rn1 and, below vcl,
       about 0.15 V over the output threshold, sinks a current in proportion
       out of the replica's output, which the amplifier reads as a higher K;
       vcm is held at a precharge level below its lock until hold falls (the
       multiplier note). The startup row of the sign-off run, on the
       schematic at the nine corners and three crossings, settles within
       14.03 us. benches/dc.sp withholds K
       where vcm moves more than 1 % from the settled vcm of the same run's
       power-up, which stands for the startup bench's (ngspice's own DC
       operating point of the block is ambiguous through the bandgap's
       start-up, so the dc bench takes its state from a transient). The dc
       bench prints the clamp's gate. Not built yet: the layout.
       Cases 2 and 3 of the second reading below add rules to this fix.
   * - S4
     - The loop writes the replica and amplifier offsets into K, as
       K = (vor - Vos) / (vxr vyr). With vor near 30 mV and Vos near 3 mV
       sigma, K moves by 10 % at one sigma and 31 % at three. The K rows run without
       mismatch, and the sign-off run would not see the spread.
     - medium
     - The replica and amplifier inputs are chopped together a decade above
       the loop crossover, or their area is sized to the budget. The
       closed-loop K is measured over the 40 mismatch samples.
     - The loop is closed without chopping, and the k_mismatch row of the
       sign-off run gives 0.198 at tt and 0.305 at ff_cold_high against
       0.05 (the multiplier note, Mismatch and chopping). Not built yet: the
       chopping. Case 1 of the second reading below closes the area route
       and leaves chopping.
   * - S5
     - Strings of eight core load units 2.85 um wide take about 7,400 um2
       for the replica loads alone, above the 5,000 um2 area row.
     - low
     - The replica loads are drawn at 0.69 um, about 87 um2 for a 60 kOhm
       load. Their larger head share moves the replica's K against the
       core's by about 0.2 % at 125 C.
     - Not built yet. The whole multiplier layout will add the area row.
       Finding T1 below replaces these strings with N core loads in series.

Second reading of the revised plan
----------------------------------

A second reading of the revised plan found four cases in the gain loop and
its start-up. Each case carries a rule that the part must keep when it is
built. Case 4 is run on the bandgap. Cases 2 and 3 are run on the
multiplier's schematic, and case 1 waits for the chopping.

.. list-table:: Cases of the second reading
   :header-rows: 1
   :widths: 5 45 10 40

   * - case
     - what can go wrong
     - status
     - rule for the part
   * - 1
     - The k_mismatch row allows 5 % of a vor near 30 mV (1.5 mV sigma),
       while a replica matched like the core gives about 3 mV. A replica
       input device is one finger of eight, which gives it about 2.8 times
       the threshold sigma of the core device. A larger finger would enlarge
       the core device with it and load the 700 MHz input pole. Area cannot
       close the gap and only chopping is left. No port, cell or current
       budget provides a chop clock, and a DC sweep holds the choppers in
       one phase.
     - the loop is closed without chopping: k_mismatch is 0.198 at tt and
       0.305 at ff_cold_high on the schematic (sign-off run), so chopping
       is decided and not built yet
     - Chopping is decided when the bias is designed. The chop clock
       generator is part of the bias cell and of its current budget. The dc
       bench takes K at the vcm averaged over settled chop phases.
   * - 2
     - The loop is most likely to lock on the wrong side at res low, 125 C
       and 1.62 V. The K rows reach that point but the startup corners do
       not, and start-up is therefore not run there at all. A DC solution
       can land on either side of the K(vcm) peak, and the spread goals
       could pass while the real block settles on the falling side.
     - the startup bench runs at the nine corners in the sign-off run and at
       the K points in `isoquart startup-check`; the dc bench takes its
       state from a power-up transient, because ngspice's DC operating point
       of the block is ambiguous, and withholds K where vcm moves 1 % from
       the settled vcm of that power-up
     - The startup bench also runs at every K point. The K figure of a point
       fails when its DC vcm differs from the settled vcm of the startup
       bench.
   * - 3
     - The headroom clamp trips at 0.15 V above the output-device threshold,
       which is the same margin that the node budget allows in normal
       operation. A comparator that trips 10 to 20 mV early then takes vcm
       away from the loop or makes the loop hunt. Mismatch runs only at tt,
       where the headroom is ample, and the early trip would not show there.
     - the tool holds the clamp off at every grid point (rn1 39 mV over vcl
       at the least, ss, 1.62 V, 125 C), and it is off at the nine corners
       without mismatch; unchopped offsets spread the lock point's rn1 by
       about 65 mV sigma, so it acts in 16 of 40 samples at ss_hot_low and
       at crossings of res and cap low at 1.62 V and 125 C, where vcm rests;
       the dc bench prints its gate, and the row gain_loop_settling holds
       all 40 samples at the nine corners and three crossings within
       14.98 us (the multiplier note, Headroom clamp and settling)
     - The clamp level stays. The node budget is raised above it by the 3
       sigma error of the comparator and of its threshold reference plus the
       loop ripple. The clamp must be off at every grid point. The sizing
       budgets 20 mV of clamp error and 5 mV of ripple, so the node must
       clear the output threshold by 0.175 V, and the search holds that by
       79 % at every grid point. The clamp acts in proportion through the
       amplifier's input and never switches a fixed current, so wherever it
       trips vcm comes to rest.
   * - 4
     - A start-up that only removes the zero-current state can leave the
       low-voltage bandgap with its PNPs off. At -40 C VEB is 0.84 V. With
       both branches near 0.5 V the parallel resistors carry the current and
       the amplifier's offset decides where the cell rests. VR then stays
       low and vcm is held low for good.
     - the bandgap's start-up is built and run; the vcm start-up at the cold
       corners with the amplifier's offset is run by `isoquart
       startup-check`
     - The start-up stays active until the PNPs themselves conduct. The
       startup bench runs at the cold corners with the bandgap amplifier's 3
       sigma offset applied in both signs. The bandgap's start-up compares
       tr, a tap of VR, with tc, 0.55 of va, which tells the PNPs' current
       from the current in the dividers at any VEB. `isoquart
       bandgap-check` (CI: make bandgap-check) starts the cell at the four
       cold corners with the tool's 3 sigma offset in both signs, and from
       both branches at 0.5 V with the offset in the unhelpful sign, where
       the cell without its start-up goes to zero current and the cell with
       it reaches its VR (the bias note).

Review of the third revision
----------------------------

After the fits and the design equations were in place, the plan was
revised a third time. The replica became a stack of core units in place of
the chopping that the second reading had left as the only route, the
sizing was to maximise the lock margin and could pick nfet_01v8_lvt output
devices, and the tool was to answer between the fitted temperatures. A
fresh reviewer tested this revision with ngspice runs on the kit's models
and the project's schematics, and a sizing probe with the tool's own
equations added the last finding (*Design review of the multiplier
architecture*, Review of the third revision). The plan now carries a fix
for each of the six findings. The failing cases give the review's figures.
The reviewer's runs are not kept in the repository, and where the project
has run a comparison of its own, the last column says so.

.. list-table:: Findings of the review of the third revision and their state
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - T1
     - A series stack of eight core units does not carry one eighth of a
       unit's current. At tt and 27 C a stack of eight input units (W 4 um,
       L 1 um) carries 0.78 to 0.87 of one eighth for gates from 0.8 to
       1.1 V, and a stack of output units carries 0.77 to 0.95. With the
       replica locked at 0.75 per volt the core's K is 0.99 per volt at tt,
       and at ss and at ff with res low, both at 1.62 V and 125 C, the
       replica's K peaks below the target. With the target recentred the
       core's K still runs from +2.7 to -24.1 % of typical over the 28 K
       points. The replica's lowest input node also sits 121 to 158 mV above
       the core's, so the headroom clamp stays off while the core's node is
       only 26 mV above threshold.
     - high
     - The replica is an exact fraction of the core. Each replica device is
       one finger of the matching N-finger core device, with equal finger
       width and length, and each replica load is N core loads in series.
       With the core's two-finger devices N is 2, and one finger of a
       two-finger device carries exactly half its current. The replica's
       current, the core's over N, is part of the supply budget.
     - The sizing search keeps every finger count a multiple of n (2), and
       design/sizes.toml holds the replica's sizes, which the sizes reader
       checks to be the exact fraction. xschem/replica.sch is written at
       those sizes, and at tt, vcm 0.85 V and both ports at +0.2 V its
       outputs and n1 agree with the core's in ngspice
       (tests/test_combiners.py). The supply margin counts the replica as
       the core's current over n. `isoquart k-check --replica`
       (tests/test_replica_check.py) holds the tool's replica node, K and
       loop slope and the core's node and K against ngspice at the three
       weakest grid points, at the loop's vcm and drive (the bias note).
       With the loop closed, K of the whole block over the 28 K points spans
       0.1911 to 0.2017 per volt on the schematic against 0.1934 at tt
       (the k_floor and k_ceiling rows of the sign-off run). Not built yet:
       the replica's layout, and both spread goals, which take the rows on
       the extraction.
   * - T2
     - The offset row was to take its 40 samples at tt only, where the
       offset is smallest. At the hand sizes the tool's 3 sigma is 8.5 mV
       at tt, but 15.9, 13.8 and 13.4 mV at ff_cold_high, fs_cold_high and
       ff_cold_high_rc_low, because the output-stage gain gm5 R5 doubles at
       the cold fast corners. Scaled by the tool's measured low reading
       these become about 19.6, 17.0 and 16.5 mV, against the 15 mV limit.
       Output devices of nfet_01v8_lvt match worse (a_vt of 4.72 against
       3.60 mV um) and give 21.7 mV at ff_cold_high.
     - high
     - The offset row of the locked specification runs its 40 samples at
       all nine corners. The sizing holds 10 mV at 3 sigma at every grid
       point after the tool's sigma is scaled by its measured error.
     - The tool's offset sigma is held against 40 mismatch samples of the
       core schematic at tt and at ff_cold_high
       (tests/test_equations_sim.py). At the hand sizes it read 2.92
       against 3.87 mV at tt and 5.34 against 6.93 mV at ff_cold_high,
       about a quarter low at both. Most of that was the fit's: the kit
       scales the mismatch of a narrow or short finger beyond 1/sqrt(W L),
       and the fits now hold it at every finger size, which brings the tool
       within 4 % of 200 samples at the hand sizes. At the first searched
       sizes it read 25 and 31 % under 200 samples at tt and ff_cold_high,
       because BSIM4 lowers the mobility with the threshold of the output
       devices far above it; the tool now takes each threshold error
       through the threshold slope of the drain-current tables (the
       equations note, Offset by device group). At the chosen sizes it reads
       3.2 and 3.1 % under 40 samples and 11 and 10 % over 200 samples at tt
       and ff_cold_high (tests/test_equations_sim.py), and 0.4 to 5.5 %
       under 40 samples at the nine corners of the offset_fraction row. The
       sizing scales the tool's sigma by 1.2, from the 40-sample ratios of
       1.19 and 1.17 at the first searched sizes, and holds 10 mV at 3
       sigma by 42.6 % at every grid point, the least at ff, 1.98 V and
       -40 C; the 200 samples give 4.33 mV at 3 sigma there, inside 9 mV,
       which the same test checks. The offset row of the sign-off run over
       40 samples at all nine corners, on the multiplier's schematic with
       its loop closed, gives at most -4.27 to +4.18 mV at ff_cold_high.
       Not built yet: the row on the extraction.
   * - T3
     - No replica area closes the K mismatch. With the device sigma divided
       by the root of eight and load strings 0.69 um wide, the stacked
       replica gives 1.94 mV at tt, which is 6.7 % of K with a 0.5 mV
       amplifier, and 4.75 mV at ff_cold_high, which is 16 %, because the
       output load term grows with the output drop. An exact-fraction
       replica matches about as well as the core, near 3.5 mV or 12 to 17 %
       of K.
     - medium
     - The loop is built in two steps. It is first closed without chopping,
       and the k_mismatch row measures the spread at tt and ff_cold_high, as
       the locked specification asks. Then the replica's x and y references
       are chopped with two clock bits (four phases), the replica output is
       demodulated by their product and the error amplifier's input is
       chopped too. The chop clock runs a decade above the loop crossover,
       and its generator is part of the bias cell and of the current budget.
     - The loop is closed without chopping. k_mismatch is 0.198 at tt and
       0.305 at ff_cold_high on the schematic (sign-off run), and the
       replica and the servo each spread K by about 14 % sigma at tt in an
       exploratory split by group (the multiplier note), so chopping is
       still needed. Not built yet: the chopping.
   * - T4
     - At the hand sizes the tool put the peak of K(vcm) 4.5 to 7.7 % above
       the peak that ngspice finds at the 1.62 V, 125 C grid points. At ss
       it gave 0.790 against 0.751 per volt, and at ff with res low 0.804
       against 0.747 per volt, where ngspice finds no lock at 0.75 per volt.
       At the lock vcm the error in K is only 2.2 %, so the k_prediction row
       cannot see it.
     - medium
     - The node solver uses a device law that holds across inversion, the
       lock margin is derated by the measured peak error, and the tool's K
       peak is compared with ngspice at the four 1.62 V, 125 C grid points.
     - The tool's K peak is compared with ngspice at the 1.62 V, 125 C grid
       points (isoquart k-check --peak), and the lock margin is derated by
       the largest overstatement found (design/peak_error.toml). With the
       tables the peaks lie within 0.65 % of ngspice's at all seven points,
       and at ff with res low both find no lock at 0.75 per volt
       (tests/test_predict.py repeats the comparison).
   * - T5
     - The third revision let the tool answer between the fitted
       temperatures by interpolating the fitted terms. Linear interpolation
       of every term gives K errors of +7.5 % at tt, 1.8 V and -20 C,
       +15.3 % at ff, 1.98 V and -20 C, and +6.3 % at ss, 1.62 V and 76 C.
       K' and theta are fitted together and follow no law in temperature,
       as the high-overdrive theta of 0.324, 0.323 and 0.491 at -40, 27 and
       125 C shows.
     - medium
     - The node solver reads drain-current tables swept at seven or more
       temperatures and interpolates in current, never in the fitted terms.
       K is held against ngspice at -20 and 76 C at every corner (the
       k_prediction_between row of the locked specification).
     - The node solver takes each device's drain current from tables swept
       at seven temperatures (-40, -15, 5, 27, 55, 90 and 125 C) and
       interpolates in current rather than in the fitted terms. K is held
       against ngspice at -20 and 76 C at every corner (isoquart k-check
       --temp -20 --temp 76) within 1.2 %, and tests/test_predict.py repeats
       it. Not
       built yet: the k_prediction_between row of the sign-off run, which
       waits for the predict bench.
   * - T6
     - A deterministic search with the tool's device law of the time met
       every grid point at K of 0.75 per volt, with a smallest margin of
       1.6 % (the threshold margin was 16 mV at ss, 1.62 V and 125 C). It
       chose input devices of W 20 um and L 0.5 um in ten fingers and
       nfet_01v8_lvt output devices. ngspice then put K 12 to 20 % off at
       six of the nine corners, with the input devices at an inversion level
       of 0.3 to 1.7, where the tool is least accurate. The fits existed at
       only four lengths and four finger widths, so the search ended on
       their edges.
     - high
     - The node solver reads drain-current tables from weak to strong
       inversion before the sizing search is trusted. The K target is the
       largest K for which every budget holds at every grid point with 10 %
       of margin, and the tables cover the lengths and finger widths that
       the search may pick.
     - The drain-current tables cover lengths from 0.5 to 8 um and finger
       widths from 0.42 to 4 um, with every model bin edge as a grid point.
       The moderate-inversion sizes of the search are a case in tests/cases,
       held against ngspice at every corner within 1.2 %. The sizing search
       (isoquart size) is deterministic, chooses the largest K that it finds for
       which every margin holds by 10 % at every grid point, and chose 0.20 per
       volt. Its lengths and finger widths stay inside the fitted 0.5 to
       4 um, and the input devices sit at an inversion coefficient of 7.7
       or more. Its nodes, current, linearity and K peak agree with ngspice
       within 1 % at the three weakest grid points, and its bandwidth reads
       21 to 31 % under ngspice, a listed miss on the safe side (the sizing
       note).
   * - U1
     - The fourth revision's law of the offset over the full-scale output
       took the input node's error as independent of the input gain G. An
       input device's threshold error reaches its node as 2 G dVt1 and a
       load error as D0 e1 with D0 = 2 G Vov1, so the input terms of the
       fraction fall as 1 / G, not 1 / G^2, and the output load's term
       Vov5^2 e5 was missing. With equal areas and G = 1 the input devices
       carry 32 of 36 parts of the variance, so doubling G cuts the fraction
       by 2.1, not 4.
     - high
     - The plan gives the whole expression (*Quarter-square multiplier and
       the isoquart sizing tool*, section Dynamic range), and the study of
       the core's dynamic range ranks its levers by it, held against 40
       samples by device group.
     - The tool splits the offset by device group with the whole
       expression, input terms through 2 G, and prints each group's 3 sigma
       (isoquart predict). Against 40 samples with one group's mismatch at
       a time, every group lies within 20 % at tt and ff_cold_high, the
       input devices and output loads 14 to 16 % low, past the 10 % aim
       (make offset-spread). The study ranks its levers by the tool and
       holds four of them against 40 samples at ff_cold_high within 5.2 %
       (the sizing note, Dynamic range). On the core schematic the row
       misses at all nine corners, from 0.122 at ss_hot_low to 0.632 at
       ff_cold_high; no lever reaches it, and it stands in signoff/pending
       as unmet with its best figure. Not built yet: the row itself, which
       the dc bench of the closed loop measures.
   * - U2
     - Supply current cannot buy input gain. At full scale node 1 drops
       D0 (1 + a / (2 Vov1))^2, which must stay within
       H = vdd - Vt5 - 0.15 V, so G is at most 1.25 H, at Vov1 = 0.1 V, at
       any current. The current sets only R1. A replica at 1/8 in place of
       1/2 saves 3/8 of the core, a quarter of core and replica together,
       and at 0.75 per volt the old budget's own figures give 961 uA, over
       900 uA.
     - high
     - The plan counts freed current as bandwidth room that buys matching
       area, states the headroom bound on G and corrects the replica's
       saving.
     - The search holds the lowest input node by 10 % at every grid point,
       and at the chosen sizes G sits at that bound: the node holds +10.3 %
       at ss, 1.62 V and 125 C, and K of 0.25 per volt breaks it by 47.5 %.
       The replica at one quarter is chosen; one half costs supply and
       ends at K of 0.12 per volt with a worse fraction, and the study's
       table gives one eighth (the sizing note, Dynamic range).
   * - U3
     - Larger output devices raise the output overdrive inside the loop.
       Vov5 = vdd - Vt5 - D0 is set by the node level. Doubling W5 at a
       fixed R5 doubles R5 K5, the loop lowers G by 1.41 and halves D0
       (0.38 to 0.19 V at tt), and at a Vov5 of 0.5 V the fraction grows by
       1.95.
     - medium
     - The search works on D0 and R5 K5, and the output devices' area is
       traded only as matching area against the input pole.
     - The search moves each device's matching area at an equal W/L and
       its W/L at an equal area, and refines K, so it works on D0 and
       R5 K5. In the study's table, doubling the output devices' width at
       the chosen sizes raises the fraction from 0.598 to 0.899 by the tool
       and from 0.609 to 0.921 over 40 samples at ff_cold_high, with four
       other margins short, which bears the finding out.
   * - U4
     - PMOS output combiners cannot bias. pfet_01v8's threshold near 1 V
       exceeds every usable input drop, and a probe locked in weak
       inversion with 10 to 27 % linearity error at five points.
       pfet_01v8_lvt's 0.670 V at ss and -40 C needs a node drop of 0.82 V,
       and node 1 then needs 1.36 to 20.5 V of drop against 0.72 to 1.37 V
       allowed at 1.62 V.
     - medium
     - Both are removed from the levers. A PMOS output stage would need PMOS
       input combiners, a new architecture with its own review.
     - None needed, the lever is removed. No run here repeats the probe's
       figures.
   * - U5
     - A rail from VR would carry VR's spread into the headroom. At 7.5 %
       sigma a rail from VR errs by 326 mV at 3 sigma, twice the 0.15 V
       margin of the input node, and at 1.5 % still by 65 mV plus about
       0.15 V of dropout at 1.62 V, which lowers the largest G by a fifth.
       VR's spread was to be held at tt only.
     - medium
     - The bandgap's spread is fixed first, the rail's 3 sigma error and
       dropout come off H, and bandgap_vr_mismatch runs at tt and at
       ss_hot_low (locked).
     - The bandgap was redesigned for its spread (the bias note, Spread over
       mismatch): VR spreads 1.15 % sigma over mean at tt and 1.03 % at
       ss_hot_low over 40 samples on the schematic (isoquart
       bandgap-spread), and 1.11 % at tt and 0.98 % at ss_hot_low on the
       extracted cell in the sign-off run's bandgap_vr_mismatch row, against
       its 1.5 %. By the review's own
       scaling, 1.15 % leaves a rail from VR about 50 mV off at 3 sigma. No
       rail exists yet, so its dropout and its share of H are not built.

Review of the level servo
-------------------------

The study of the core's dynamic range (the sizing note, Dynamic range)
proposed a level servo: the input loads return to an internal rail, and a
second servo sets that rail so that the replica's lowest input node sits at
its limit with the sizing's margin, so that the output devices' overdrive
no longer follows vdd. One fresh reviewer tried to break the proposal
before anything of it is built. The reviewer ran `isoquart predict --grid
--servo` and `isoquart predict --grid` at the sizes that the search chose
before the resistor mismatch was refitted, with the refitted resistors
(design/levers/before_refit.toml), and two short scripts on the tool's
library for the settled rail and for K at a frozen rail. The scripts and
their outputs were not kept, and no ngspice run was made. Figures marked
as estimates below were reasoned from the kit's models and the tool's
currents, not run. "Raw" is a fraction without the
offset scale of 1.2. The findings are V1 to V7, and the proposal is not
built.

.. list-table:: Findings of the review of the level servo and their state
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - state
   * - V1
     - The set point cannot be reached where the margin is least, so the
       servo cannot replace the headroom clamp. The rail sits at its dropout
       at 8 of 63 points (every 1.62 V, 125 C point but ff, with
       ss_1.8V_125C and ff_rc_low_1.8V_125C), and at seven of them the input
       node misses its limit, by up to 99.7 mV at ss_1.62V_125C. There the
       node sits 125 mV over the output threshold, under the clamp's own
       trip level, while the same sizes on vdd hold every point.
     - high
     - Keep the clamp. Size G for H less the dropout and the rail error at
       the 1.62 V, 125 C points (finding U5), and fail a servo grid check
       where the rail is at its dropout with the node short.
     - Not built. `isoquart predict --grid --servo` prints each rail with
       its state (in regulation or at its dropout), its table marks the
       node's miss, and with --check it fails on that miss. CI does not run
       it, because the servo is not part of the design.
   * - V2
     - Both loops can run to a rail at start-up. While vcm is low the servo
       parks the rail at 0.83 V (ss_1.62V_125C) and 0.92 V (tt_1.8V_27C),
       where K peaks at 0.087 and 0.183 per volt, under the 0.20 target; a
       gain loop faster than the servo drives vcm up until K stays under the
       target even with the rail at its dropout, and that state latches
       (finding S3 again). In regulation the loops do not fight, and the
       cross path cuts the gain loop's slope by 6 to 12 %.
     - high
     - Keep the clamp, make the servo a decade faster than the gain loop
       and settled before the hold is released, with anti-windup at the
       dropout.
     - Not built. The startup bench, with the loop, is the next issue's.
   * - V3
     - The estimate of 0.58 to 0.22 (raw, ff_1.98V_-40C) is taken at sizes
       that the servo cannot use (V1). Lowering K to 0.15 per volt to
       recover the node leaves it 7.3 % at ss_1.62V_125C and gives 0.269
       raw (0.32 scaled), with the linearity margin at 5.5 %. Larger output
       devices (W5 4 um in 8 fingers) keep the rail in regulation but give
       0.273, 155 MHz of bandwidth against 210 MHz and a linearity miss, so
       finding U3 holds with the servo.
     - high
     - A search made for the servo, compared only at feasible points.
     - Not built. The size search has no servo.
   * - V4
     - What falls with Vov5 does not close the row. At ff_1.98V_-40C the
       3 sigma offset by group falls from 3.73 to 1.59 mV (output devices),
       2.71 to 0.53 (output loads), 1.20 to 0.46 (input devices) and 0.50 to
       0.16 mV (input loads), because every group passes gm5 R5. Vov5 at zero
       input stays 0.51 V: 0.24 V is the set point over the threshold and
       0.27 V the node's full-scale swing, and the servo removes neither.
       With perfectly matched output devices the other three groups still
       give 0.084 raw, 0.10 scaled, over the 0.09 of the margin.
     - high
     - Matching area in all four groups against the bandwidth room, and a
       trim or chopping of the core's own offset, because no rail closes a
       factor of 3.
     - Open: the dynamic-range study's conclusion (the sizing note) and the
       offset_fraction row in signoff/pending.
   * - V5
     - The regulator carries the input combiners of core and replica,
       450 uA at ff_rc_low_1.62V_125C and 516 uA at 1.98 V. For 0.15 V of
       dropout at ss and 125 C a pfet_01v8 pass device needs W/L near 190
       (estimate), and its load of four current sinks moves the output pole
       about 250 times over the grid. The combiners' common-mode current
       rises 48 uA at full scale, and the rail's droop then moves K in
       proportion to x y (x^2 + y^2), a first-order error that matching does
       not cancel: holding it to 0.3 % of K needs 190 Ohm or less of rail
       impedance over the data band, 280 pF or more beyond a 3 MHz loop
       (estimate).
     - medium
     - An ac run of the rail with the core as load at ff cold and ss hot,
       the supply rejection to the output, and thd with the rail in place.
     - Not built.
   * - V6
     - The rail's 3 sigma error: the replica-to-core node mismatch is about
       8 mV (estimate), and VR's 3 sigma spread moves the replica's drive and so
       its node by 11 to 12 mV at every point, a new path from VR into the
       headroom; with the amplifier's offset the random error comes to
       about 17 mV, inside the 50 mV assumed. At the dropout the error is the
       pass device's dropout spread, which the tool's constant 0.15 V hides.
       With chopping the lowest replica node moves among n1 to n4, so the
       servo needs a least-of-four detector with its own error.
     - medium
     - The dropout's spread and the detector's error come off H with the
       rail's error.
     - Not built.
   * - V7
     - A fixed rail of 1.47 V gives 0.343 raw at ff_1.98V_-40C against the
       servo's 0.218, and is the same as the servo at every 1.62 V, 125 C
       point with the same misses. The servo helps only where G is not
       bound, and it adds a second loop, the start-up race and a detector.
       The output common mode comes within 54 mV of vdd at ff_1.98V_-40C.
     - low
     - The plain rail stays the lever to weigh first.
     - Open: the study's rail lever (the sizing note, Dynamic range).
