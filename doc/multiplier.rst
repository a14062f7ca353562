Multiplier
==========

The multiplier is the block that the specification signs off. It holds the
core (multiplier_core), its replica at one quarter of the core's current and
the bias cell, which holds the bandgap and the gain servo. The servo drives
vcm, the input common mode of the core and of the replica, so that the
replica's output meets a target that is a ratio of VR. The loop holds K
near 0.19 per volt at every corner, supply and temperature of the grid
without mismatch. Where the lock point would take the replica's lowest input
node under the headroom clamp's level, the clamp holds vcm there instead and
K is lower: at ss with res and cap low, 1.62 V and 125 C, 0.167 per volt
(Headroom clamp and settling, below). The core does not load vcm, which is a
gate-only reference for the circuits that drive the inputs.

.. list-table:: Ports
   :header-rows: 1
   :widths: 15 15 70

   * - port
     - direction
     - description
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - xp, xn
     - input
     - port x, differential, +-200 mV full scale around vcm. Each line is
       driven from a source resistance of 50 ohm or less, the drive for
       which the bandwidth row and the port delay are specified, since the
       inputs are gates. The port's common mode must equal vcm: K moves
       steeply with any difference (the K against vcm picture of the
       equations note), so the K rows hold only with the inputs centred on
       vcm.
   * - yp, yn
     - input
     - port y, as x
   * - outp, outn
     - output
     - differential product, a 100 fF MIM load on each
   * - vcm
     - output
     - input common mode set by the gain loop, to be loaded by gates only

The cells are drawn by `isoquart schematic`: the core and the replica from
design/sizes.toml, the bandgap from design/bandgap.toml, and the servo from
the hand-chosen sizes of design/servo.toml. xschem/bias.sch joins the
bandgap and the servo, and xschem/multiplier.sch joins the core, the
replica and the bias. No cell holds an ideal element. None of the new cells
is laid out yet, so the sign-off run measures the multiplier's rows on its
schematic (the ROW/schematic items) and keeps each row open until the
layout exists.

Gain servo
----------

Every level of the servo is a share of the bandgap's mirror current I
(about 4 uA) through units of the bandgap's reference string
(res_high_po_0p69, L 57 um), so each is a ratio of VR, which is I through
6.852 units. The resistor corner cancels in the ratios.

.. list-table:: Parts of the servo (xschem/servo.sch)
   :header-rows: 1
   :widths: 22 78

   * - part
     - design
   * - replica drive
     - A cascoded pfet_01v8 source of 11/24 of I feeds rp, four units run
       from rp to rn with vcm at their middle, and a cascoded nfet_01v8
       sink (W 8 um, L 16 um, mirrored from a matched pfet leg) takes the
       same current out of rn. The replica is driven at rp on xp and yp and
       at rn on xn and yn, so vxr = rp - rn is 0.2676 of VR, about 0.2 V.
       Both ends are cascoded, because the amplifier must supply any
       difference of the two currents. In a first try without the cascodes
       the difference reached 20 to 35 nA at the hot corners and read as
       about 1 mV at the amplifier's input, 13 % of the target.
   * - reference shift
     - A string hung from vdd (two units, then twelve in parallel) carries
       10.5/12 of I into a cascoded sink, so refp - refn = vor' is 0.01064
       of VR, about 7.8 mV, near the replica's output common mode.
   * - error amplifier
     - A folded cascode with two nfet_01v8 pairs (W 20 um, L 4 um each
       device, 2 uA per device), one on the replica's outputs and one on
       refp and refn, summed in the folded branches. Its output vo drives
       vcm. The fold sources and the cascode mirror take their headroom from
       resistor-biased cascodes (7 units to vdd and 6 units to vss).
   * - loop capacitor
     - One cap_mim_m3_1 of 22 by 22 um at vcm (about 1 pF), with the
       replica's gates (about 0.8 pF through the drive string), the one
       dominant pole of the loop.
   * - precharge
     - While the bandgap's hold is high, an nfet_01v8 switch ties vcm to
       vpre, the Vgs of one core input finger at I/2, so that the loop
       starts a little below its lock and on the rising side of K(vcm).
   * - headroom clamp
     - A pfet_01v8_lvt pair (W 8 um, L 4 um) on a tail of 6/24 of I
       compares the replica's lowest input node rn1 with vcl, the Vgs of a
       96-finger copy of the output device at 16/24 of I plus two units,
       which sits 0.146 to 0.164 V above the output-device threshold over
       the grid (the tool). The vcl side's current, mirrored, is taken from
       the rn1 side's, and only the rest, which flows only while rn1 is
       under vcl, reaches a diode (W 1 um, L 1 um) whose mirror sinks it out
       of routn. That raises routp - routn as the amplifier reads it, so the
       amplifier itself lowers vcm until the two balance.

The loop holds K = vor' / vxr^2 = 0.1486 / VR, so its target is a ratio of
units over VR, as the architecture asks. The tool gives 0.1976 to 0.1996
per volt over the grid, and the sign-off run 0.1934 per volt at tt, because
the shift's sink carries 2 % under its width ratio (the bias note, The loop
in the tool).

Loop dynamics
-------------

The loop is opened at vcm by benches/loop.sp, which holds the bandgap, the
servo and the replica and places a voltage source and a current source
between the amplifier's output vo and vcm, which the bias cell joins. Two ac
runs (voltage injection, then current injection) give the loop gain by
Middlebrook's combination. The bench's measurement is held against a
stand-in loop worked by hand in tests/test_loop_bench.py (a transconductor
of 50 uS with 1 Gohm into 1 pF and a replica of slope 0.1 with a pole at 5
MHz: 74.0 dB, 787 kHz and 81 degrees, matched within 0.05 dB, 1 % and 0.5
degree).

.. list-table:: Opened loop on the schematic (sign-off run, stretch rows loop_gain, loop_phase_margin and loop_crossover)
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - corner
     - gain at 10 Hz (dB)
     - crossover (kHz)
     - phase margin (deg)
     - hand crossover (kHz)
   * - tt
     - 62.5
     - 341
     - 86.8
     - 375
   * - sf_hot_low (slowest)
     - 49.4
     - 146
     - 88.4
     - not worked
   * - ss_hot_low_rc_high
     - 52.0
     - 142
     - 88.2
     - not worked
   * - ff_cold_high
     - 69.4
     - 614
     - 86.0
     - 686
   * - ff_cold_high_rc_low (fastest)
     - 67.6
     - 627
     - 86.2
     - not worked

The hand crossover is gm S / (2 pi C). gm is the pair device's
transconductance at the operating point of ngspice (46.8 uS at tt, 56.0 uS
at ff_cold_high). S is the replica's slope d(routp - routn)/d(vcm), from a
DC sweep of the replica cell alone 5 mV either side of the loop's vcm at
its drive (0.0846 at tt, 0.1287 at ff_cold_high; the tool gives 0.0880 and
0.1322). C is 1.68 pF: the MIM's 0.955 pF (22 um less its dw of 0.15 um,
squared, at 2 fF/um2), the replica's 24 input fingers, whose gates ngspice
puts at 0.67 pF together and which the drive string joins to vcm well
below its 5 MHz corner, and about 50 fF of wiring, drains and resistor
bodies by estimate. The hand figure reads 10 % and 12 % over the ac run,
which is within the spread of the capacitance estimate. The dominant pole
sits at the crossover over the DC gain, about 260 Hz at tt, and the next
pole, at the replica's inputs behind the drive string, lies above 5 MHz, so
the phase margin stays above 85 degrees at every corner measured. The
operating-point figures come from one op run of the committed netlist at
each corner, and S from a DC sweep of the replica netlist, both exploratory
and not kept.

At four of the five corners ngspice found the loop bench's operating point
only by its transient fallback (the sign-off run notes it). Its vcm there
agrees with the vcm of the start-up transient within 1 mV. At fs_cold_high
the operating point of ngspice holds the bandgap's start-up active (hold
high), so the loop is not measured there.

Start-up
--------

The bandgap's hold keeps vcm at the precharge level until VR has settled,
and vcm settles within 1.8 us after hold falls (0.2 us at tt) after the 1
us ramp. The hold delay's capacitor is
now 14 um long (was 20 um), because at 1.98 V and 125 C hold fell 19 to
23 us after the ramp with the longer one, past the 20 us of the startup row
in exploratory runs. The shorter delay lets hold fall while VR still rings
at the cold corners of 1.62 V (VR at up to 175 % of its final value, the
bias note), so there the loop starts on a target that is still moving. The
startup row of the sign-off run (benches/startup.sp
on the schematic) gives at most 14.03 us after the 1 us ramp (ss_hot_low)
and at most 4.23 us after the 100 us ramp (ss_hot_low_rc_high) at the nine
corners, and at most 12.50 us at the three crossings of 1.62 V and 125 C
with res and cap low that the sign-off run adds (ss). Hold falls 6.2 to
13.9 us after the start of the 1 us ramp, and
during the 100 us ramp. `isoquart startup-check` runs the same bench at the
28 K points and at the cold corners with the bandgap amplifier's 3 sigma
offset in both signs (the bias note, Start-up of the multiplier): vcm
settles within 16.34 us after the 1 us ramp at every one of its 36 runs,
the slowest at ss, 1.98 V and 125 C.

DC figures and the K spread
---------------------------

ngspice's own DC operating point of the block is not unique: the bandgap
start-up's delay node has no defined DC level at 1.8 and 1.98 V, and op
returns it at 0.73 to 0.84 V with hold high at ff_hot_high and
fs_cold_high, where vcm then sits at the precharge level whatever .nodeset
is given. benches/dc.sp therefore takes the block's state from a power-up
transient (1 us ramp) and runs the four sweeps as staircases in the same
transient after 30 us (21 points each, 200 ns per step). The core does not
load vcm, so the loop holds vcm through the sweeps. The post script
(`python -m isoquart.dcbench`) takes K as the four-point K of the
full-scale corners, linearity against the end-point line of each sweep,
and the offset at zero input. It withholds K where vcm moves more than 1 %
from its settled value during the sweeps, so a K point can't pass on a
state that is not the settled one (case 2 of the second reading). In this
bench the settled vcm is the same run's, at the end of the power-up, not a
separate run of the startup bench.

.. list-table:: dc bench on the schematic (sign-off run)
   :header-rows: 1
   :widths: 30 35 35

   * - row
     - figure
     - where
   * - supply_current
     - 399 to 754 uA
     - largest at ff_cold_high_rc_low
   * - linearity
     - 0.025 to 0.93 %
     - largest at ff_cold_high
   * - k_typical
     - 0.1934 per volt
     - tt
   * - k_floor and k_ceiling
     - 0.1911 to 0.2017 per volt, 0.988 to 1.043 of typical
     - 28 K points; least at fs_cold_high, -40 C, 1.62 V, most at
       sf_hot_low, -40 C, 1.62 V
   * - offset, mean plus or minus 3 sigma of 40 samples
     - -0.86 to +0.78 mV (ss_hot_low) up to -4.27 to +4.18 mV
       (ff_cold_high)
     - nine corners
   * - offset_fraction, as above
     - 0.106 to 0.116 (ss_hot_low) up to 0.661 to 0.692 (ff_cold_high)
     - nine corners, against 0.1
   * - k_mismatch, sigma over mean of 40 samples
     - 0.198 at tt, 0.305 at ff_cold_high
     - against 0.05

The K spread over the 28 K points is 5.5 % from least to most, within the
goals of 0.7 and 1.3 of typical. No K point withheld its K.

Headroom clamp and settling
---------------------------

The clamp keeps vcm on the rising side of K(vcm), and it acts through the
loop's own input: its current out of routn adds to routp - routn, so the
amplifier balances the two and vcm comes to rest, never a switch against
the amplifier's output. Its transfer, from a DC sweep of rn1 against vcl
with the loop opened (bandgap and servo of the committed netlist at tt,
1.8 V and 27 C, at ss and at tt with res and cap low, 1.62 V and 125 C,
and at ff, 1.98 V and -40 C; exploratory, not kept): under 0.14 nA while
rn1 is 10 mV or more above vcl, 13 to 16 nA at vcl and 74 to 100 nA 10 mV
under it. 200 mV under it the first three points give 0.92 to 1.03 uA,
against the tail of the pair, 0.99 to 1.15 uA in the same runs, which is
the hand figure of its largest current. At ff, 1.98 V and -40 C a 40 us
transient of the same bench settles at 0.99 uA 150 mV under vcl, the
current of the clamp's output device, where ngspice's DC operating point
of the bench reads 4.4 uA out of routn that no device's current matches, so
the sweep's deep end is not quoted there. Its gate, the servo's node c1,
stays under 0.2 V while it sinks under 1 nA, and reads 0.36 V or more from
13 nA; the dc bench prints its highest value over the sweeps as
clamp_gate_v. Through the
replica's output load, 6.53 kOhm at tt (ngspice, the kit's model), the
whole tail moves routp - routn by 6.9 mV, 0.88 of vor', so the clamp can
hold vcm wherever the replica's output at the clamp level exceeds 12 % of
vor', that is for a target up to about eight times the replica's K there.

Opened at vcm where the clamp acts (benches/loop.sp on the committed
netlist, 1.62 V and 125 C with res and cap low, exploratory), the loop
crosses over at 634 to 743 kHz with a phase margin of 71 to 78 degrees (tt
74.7, fs 77.4, ss 78.2, ss at 85 C 70.8). A mirror of twice the diode's
width doubles the clamp's reach but leaves 52 degrees at ss with res low at
85 C, so the mirror stays at one to one.

The lock point moves with the replica's and the amplifier's offsets, which
are not chopped yet. With the clamp's sink held off, rn1 ends 90 mV under to
172 mV over vcl over 40 samples at ss_hot_low (startup bench, seeds 1 to 40
as the sign-off run sets them, exploratory), about 65 mV sigma. No level
above K's peak, whose rn1 lies near 0.39 to 0.45 V and about 0.2 V under vcl
at the hot points of 1.62 V (DC sweeps of the replica alone at its drive,
exploratory), can clear that, so the clamp acts in part of the samples
and holds vcm there. Runs of the startup bench with the same seeds on the
committed netlist (exploratory, 60 us each) give:

.. list-table:: The clamp over 40 mismatch samples (startup bench, exploratory)
   :header-rows: 1
   :widths: 34 22 22 22

   * - corner
     - samples with the clamp's gate over 0.2 V
     - least rn1 - vcl (mV)
     - largest settling (us)
   * - ss_hot_low
     - 16
     - -25.4
     - 14.72
   * - tt, 1.62 V, 125 C, res and cap low
     - 23
     - -41.4
     - 12.52
   * - ss, 1.62 V, 125 C, res and cap low
     - 40
     - -63.2
     - 14.28
   * - ff, 1.62 V, 125 C, res and cap low
     - 10
     - -19.8
     - 10.56
   * - the other eight corners
     - 0
     - 8.4 (ss_hot_low_rc_high)
     - 15.00 (ss_hot_low_rc_high)

In every one of these 480 runs vcm moves under 6 uV peak to peak over the
last 20 us. The sign-off row gain_loop_settling runs the same 40 samples
at the nine corners and the three crossings through the dc bench, and every
sample settles within 4.52 to 14.98 us (sign-off run). Where the clamp
holds vcm, K is set by the clamp and not by the loop's target. At
ss_hot_low the 40 samples give K of 0.153 to 0.233 per volt, 11.5 % sigma
over mean (`signoff sim` of the dc bench, exploratory); which of them the
clamp holds was not read against K.

Without mismatch the clamp is off at the nine corners, with rn1 at least
49 mV over vcl (ss_hot_low; startup runs, exploratory), and it acts at
some crossings of the passives with the transistors at the hot end of low
supply. There vcm settles, as below: rn1 - vcl and the settling from
exploratory runs of the startup bench (at the three corners that the
sign-off run adds, its startup row gives the same settling), and K from the
dc bench by `signoff sim` at those three (exploratory).

.. list-table:: Crossings at the hot end of low supply, without mismatch
   :header-rows: 1
   :widths: 40 20 20 20

   * - point
     - rn1 - vcl (mV)
     - settling after the 1 us ramp (us)
     - K (1/V)
   * - tt, res and cap low, 1.62 V, 125 C (a sign-off corner)
     - -0.8
     - 11.28
     - 0.1900
   * - ss, res and cap low, 1.62 V, 125 C (a sign-off corner)
     - -23.4
     - 12.50
     - 0.1667
   * - ff, res and cap low, 1.62 V, 125 C (a sign-off corner)
     - +76.5
     - 9.99
     - 0.1928
   * - fs, res and cap low, 1.62 V, 125 C
     - -8.3
     - 11.32
     - not run
   * - sf, res and cap low, 1.62 V, 125 C
     - +18.1
     - 11.42
     - not run
   * - ss, res and cap low, 1.62 V, 85 C
     - -0.2
     - 11.86
     - not run
   * - ss, res and cap low, 1.7 V, 125 C
     - -15.5
     - 12.84
     - not run
   * - ss, res and cap low, 1.8 V, 125 C
     - -6.0
     - 13.66
     - not run

The sign-off's K rows do not run at the three added corners. At ss with
res and cap low K is 0.862 of typical, inside the goals' 0.7 to 1.3. It is
low because the clamp holds vcm 20 mV under the 0.936 V at which the loop
would meet its target (startup runs with and without the clamp's sink,
exploratory).

Mismatch and chopping
---------------------

The loop writes the replica's and the amplifier's offsets into K, as K =
(vor' - Vos) / vxr^2, and vor' is only 7.8 mV. 40 samples at tt of a flat
stand-in of the block (exploratory, with the same core, replica and servo
devices as the committed cells but for the clamp leg, not kept), with the
mismatch of one group at a time, split the spread of K as follows:

.. list-table:: Closed-loop K over mismatch at tt by group (exploratory, 20 samples a group, 40 with all)
   :header-rows: 1
   :widths: 40 30 30

   * - mismatch on
     - K, sigma over mean
     - the group's offset at the loop's input
   * - replica
     - 14.4 %
     - about 1.1 mV sigma
   * - servo (amplifier, drive and shift)
     - 13.8 %
     - 1.00 mV sigma (refp - refn against routp - routn)
   * - bandgap
     - 0.8 %
     - through VR
   * - core's input combiners
     - 0.3 %
     - none, the core is outside the loop
   * - every device
     - 18.9 % (30.6 % at ff_cold_high)
     - 

The sign-off run's k_mismatch, 0.198 at tt and 0.305 at ff_cold_high,
agrees. The k_mismatch row asks for 0.05, so each of the replica and the
amplifier alone would need about a third of its offset, which is nine times
its area. A replica finger cannot grow without growing the core's device
with it (case 1 of the second reading), and the amplifier's pairs would
need about 1,300 um2 each. Chopping of the replica's x and y references and
of the amplifier's input is therefore still needed, as the architecture
plans (finding T3), and it is the next step of the bias. The closed loop
also widens the offset over full scale: at ff_cold_high the core alone gave
0.632 and the multiplier gives 0.692, because each sample's K moves with the
replica's and the amplifier's offsets.

`isoquart predict --corner NAME` gives both errors at any point of the
grid (the figures loop_sigma_* and k_spread_*, and the line chopping). The
replica's error is taken at its drive, both ports at vxr, from the core's
group terms device by device. At zero input they are the core's own terms
with each device term doubled and each load term halved, because a replica
device has a quarter of the core device's area at the same gm times load,
and a replica load has four times the segments at the same drop
(tests/test_loop.py holds both). At tt the driven replica's error is 5 %
under its error at zero input. The amplifier's offset adds the threshold
mismatch of its two pairs and the current mismatch of its fold sources, its
cascode mirror and the replica drive's source against its sink, each over
the gm of one pair device. The mismatch terms are the fits' at the nearest
fitted area, every leg carries its width ratio of I, and gm comes from the
drain-current tables (pairs and mirror) or from the fitted law.

We split K's spread at tt on the multiplier's schematic with the mismatch
of one group at a time: a power-up transient of 30 us, then the four
full-scale sign pairs of the core, K the four-point K (seeds 1 to 60, two
jobs, exploratory, run folders under build/loop-split, not kept). The
amplifier's error is read directly as (routp - routn) - (refp - refn) at
the end of the power-up, and the replica's as K's sigma over mean times
vor', which ngspice puts at 7.81 mV. The first 20 samples gave 12.6 % for
the replica alone and 13.4 % (1.05 mV) for the servo alone. In open loop,
260 samples of the replica netlist at the tool's vcm and vxr give 1.26 mV
for the replica's error with all its mismatch and 1.11 mV with that of its
output devices alone (exploratory, build/replica-open, not kept).

.. list-table:: The loop's errors at tt, the tool (isoquart predict --corner tt) against samples (exploratory)
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - mismatch on
     - tool, sigma (mV)
     - tool, K sigma over mean (%)
     - samples, sigma (mV)
     - samples, K sigma over mean (%)
     - samples
   * - replica, every device
     - 1.332
     - 16.7
     - 1.054
     - 13.5
     - 60
   * - replica, devices
     - 1.318
     - 16.5
     - 1.000
     - 12.8
     - 20
   * - replica, loads
     - 0.195
     - 2.4
     - 0.202
     - 2.6
     - 20
   * - amplifier pairs
     - 0.836
     - 10.5
     - 0.853
     - 10.8
     - 60
   * - fold sources
     - 0.476
     - 6.0
     - 0.496
     - 6.4
     - 60
   * - cascode mirror
     - 0.481
     - 6.0
     - 0.397
     - 5.0
     - 60
   * - replica drive
     - 0.347
     - 4.3
     - 0.273
     - 3.5, with 0.7 through vxr in quadrature
     - 60
   * - servo, every device
     - 1.130 (amplifier)
     - 14.1
     - 1.021
     - 13.1
     - 60
   * - shift, drive and bias ratios
     - not modelled
     - 
     - 
     - 1.2
     - 20
   * - every device
     - 1.747
     - 21.9 (34.9 at ff_cold_high)
     - 
     - 19.8 (30.5 at ff_cold_high)
     - 40, sign-off run

The tool's K figures are its sigmas over its own vor' of 7.99 mV, and its
figure at ff_cold_high comes from `isoquart predict --corner ff_cold_high`,
both at the commit of this note. The pairs and the fold sources agree
within 4 %, and the servo as a whole within 11 %. The mirror and the drive
read 21 % and 27 % over their samples. In a power-up operating point of
ngspice at tt (exploratory), the pair's gm for its difference current (the
mean of its two devices) is 43.7 uS against 41.1 uS from the tables, the
mirror carries 1.79 uA against the tool's 2.0 uA from width ratios, and the
fits' A_vt at their largest area (W 4 um, L 4 um) lies 8 to 13 % over the
kit's own law for these long devices. From ngspice's currents and gm and
the kit's law, the drive's part is 0.30 mV. The tool's replica lies 6 %
over the open-loop samples and 26 % over the closed-loop ones, just past
the 95 % interval of 60 samples (0.89 to 1.29 mV). The tool leaves out the
errors of vor' and vxr themselves (the shift's and the drive's current
ratios and their strings), which spread K by 1.2 %.

Chopping is needed where either part alone spreads K by more than 5 %, the
k_mismatch row. Over the grid the tool puts the replica alone at 6.7 % (ss,
1.62 V, 125 C) to 31.9 % (ff, 1.98 V, -40 C) and the amplifier alone at
13.9 to 14.9 %, and the samples at tt give 13.5 % and 13.1 %. Both the
replica and the amplifier therefore need chopping at every point of the
grid.

Misses
------

- **offset_fraction** is unmet at every corner: by 16 % at ss_hot_low, by
  53 and 55 % at sf_hot_low and ss_hot_low_rc_high, and by up to 6.9 times
  at ff_cold_high (the pending row).
- **k_mismatch** is 0.198 at tt and 0.305 at ff_cold_high against 0.05
  (stretch row), until chopping is built. The tool gives 16.0 to 34.9 %
  over the grid.
- **The tool's loop errors.** The mirror's and the drive's parts read 21
  and 27 % over 60 samples, and the replica's error 26 % over the
  closed-loop samples at tt (6 % over the open-loop ones). The tool leaves
  out the 1.2 % that the ratios of vor' and vxr add to K's spread.
- **Operating point.** ngspice's DC operating point of the whole block is
  ambiguous through the bandgap's start-up, so the dc bench takes its state
  from a transient, and the loop bench's operating point converged only by
  ngspice's transient fallback at four corners and landed in the start-up's
  hold state at fs_cold_high.
- **The clamp's pfet leg.** A first leg of W 3 um carried 18 to 24 % over
  its width ratio of I, which put vcl 36 mV above the tool's level. The leg
  is now W 16 um and carries 1.3 to 2.2 % over its ratio. The tool still
  takes every leg's current as its width ratio.
- **The clamp sets K in part of the samples.** Without chopping, the lock
  point's spread over mismatch is larger than any margin that keeps the
  clamp's level above K's peak, so the clamp holds vcm in 16 of 40 samples
  at ss_hot_low and in 10 to 40 of 40 at the three crossings of the
  sign-off run, and at some crossings without mismatch, where K is lower
  than the loop's target (0.167 per volt at ss with res and cap low, 1.62 V
  and 125 C). The tool's grid check holds the clamp off at nominal points
  only, and the tool does not give K where the clamp holds vcm.
- **The clamp's reach.** Its whole current moves the amplifier's reading by
  0.88 of vor' at tt, so it holds vcm on the rising side only while the
  replica's output at its level exceeds 12 % of vor'.
- **Not run:** the layout of the servo, the replica and the multiplier,
  the thd, ac and predict benches (the ac bench is to drive each input line
  from 50 ohm, the drive of the Ports table), the port delay match, and the
  corner crossings other than those of the table above.
