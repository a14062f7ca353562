# isoquart

We build a quarter-square four-quadrant analog multiplier on sky130, the phase detector of a clock-recovery loop, and isoquart, the Python tool that sizes it. The core is the parallel structure of Hsiao and Wu, six combiners joined as in Parallel Structure for CMOS Four-Quadrant Analog Multipliers, Section II.A. Each combiner is a pair of nfet_01v8 or nfet_01v8_lvt devices in parallel into one res_high_po load, and the multiplication constant, the node limits and the minimum supply of the design follow Section II.B of the same paper. Four input combiners form the squares of the port sums and differences, and two output combiners subtract them, so the differential output is the product of the two ports. The tool is meant to be trusted from 1.62 to 1.98 V and from -40 to 125 C.

The two combiners and the bandgap are built so far, from schematic to layout, and go through DRC, LVS and extraction in the sign-off run. Every device that the block uses is fitted from ngspice sweeps of the kit at each corner and temperature (design/fits, described in doc/fits.rst). The design equations predict the core's operating point, multiplication constant, node limits, bandwidth, current and offset at any corner, at any supply from 1.62 to 1.98 V and any temperature from -40 to 125 C, with the drain current of every device taken from tables swept in ngspice (doc/equations.rst), and the core's schematic joins the six combiners with their MIM loads. The sizing search chooses the core's sizes (doc/sizing.rst). The tool splits the core's offset over its full-scale output by device group, `isoquart offset-spread` holds that split and the offset_fraction row's corners against mismatch samples of the core schematic, and the dynamic-range study of doc/sizing.rst finds that row out of reach with the core's levers: at the chosen sizes its offset, mean plus or minus 3 sigma over 40 samples, reaches 0.32 and 0.63 of its full-scale output at tt and ff_cold_high, against 0.1, so the core cannot yet serve as the phase detector. The replica of the core, which the gain loop drives, has its schematic too, and so have the gain servo (error amplifier, replica drive, reference shift, loop capacitor, precharge and headroom clamp, from hand-chosen sizes), the bias (bandgap and servo) and the multiplier as a whole (doc/multiplier.rst). The sign-off run measures the multiplier's supply, linearity, offset, start-up and K rows on its schematic with the loop closed (benches/dc.sp, benches/startup.sp), the loop's settling in every one of 40 mismatch samples at every corner and at three crossings of 1.62 V and 125 C with res and cap low (benches/dc.sp), and the opened loop's gain, phase margin and crossover (benches/loop.sp); the loop holds K within 0.988 to 1.043 of its typical 0.193 per volt over the 28 K points, the headroom clamp holds vcm at rest where the lock point would lie under its level (K 0.167 per volt at ss with res and cap low, 1.62 V and 125 C), and without chopping the replica's and the amplifier's offsets spread K by 20 to 31 % sigma over mismatch. The bandgap gives VR and the references vxr and vor, and its own rows bandgap_vr, bandgap_settle and bandgap_vr_mismatch (VR's spread over 40 mismatch samples at tt and ss_hot_low) are measured on its extracted layout by benches/bandgap.sp (doc/bias.rst). `isoquart predict --bandgap` splits VR's spread over mismatch by device group from the fitted mismatch terms, and `isoquart bandgap-spread` holds that split against samples with the mismatch of one group at a time. The chopping of the replica and the amplifier, the thd, ac and predict benches, and the layout of the servo, the replica, the core and the whole block follow. Every figure of the specification that is not met yet is listed in signoff/pending with its reason.

## Cells

| cell | contains | sizes |
|---|---|---|
| input_combiner | two nfet_01v8 or nfet_01v8_lvt (gates a and b) and one res_high_po load from vdd to out | design/sizes.toml |
| output_combiner | the same, with long-channel output devices | design/sizes.toml |
| multiplier_core | four input and two output combiners, the two MIM loads | design/sizes.toml (the MIM loads) |
| replica | the core at 1/n of its current, drawn from kit devices, without MIM loads | design/sizes.toml ([replica]) |
| bandgap_core | the PNPs in the ratio 1 to 24, the dividers of the amplifier and start-up taps, the current mirrors and the reference string that gives vr, vxr and vor | design/bandgap.toml |
| bandgap_amp | the bandgap amplifier: a pfet_01v8_lvt pair with its n-well on its sources, an nfet_01v8_lvt mirror, a second stage that sets the mirrors' gate, and a Miller cap_mim_m3_1 behind a nulling resistor from the first stage's output to the mirrors' gate | design/bandgap.toml |
| bandgap_startup | the ratio comparator of tr against tc, its injector into the amplifier's output and the hold output with its delay | design/bandgap.toml |
| bandgap | the three bandgap cells, the cell that is laid out and signed off | design/bandgap.toml |
| servo | the gain servo: the replica's drive and its resistor string, the reference shift, the folded-cascode error amplifier with its two nfet_01v8 pairs, the loop capacitor (one cap_mim_m3_1) with the precharge of vcm, and the headroom clamp | design/servo.toml |
| bias | the bandgap and the servo | none |
| multiplier | the core, the replica and the bias, the block that is signed off | none |

The bandgap has the ports vdd, vss, vr, vxr, vor, pbias (the mirrors' gate, for the error amplifier's bias) and hold (high until VR has settled, to hold vcm low). vxr serves both the x and the y reference. Each combiner has the ports a, b, out, vdd and vss. The replica has the ports xp, xn, yp, yn, outp, outn, vdd and vss of the core, and n1, the input node whose gates are xp and yp, for the headroom clamp. Each replica device is one finger of the n-finger core device, and each replica load is n core loads in series, so its node voltages are those of the core. The servo has the ports vdd, vss, pbias and hold (from the bandgap), vcm, rp and rn (the replica's inputs) and routp, routn and rn1 (the replica's outputs), and the bias has the same ports but pbias and hold. The multiplier has the ports vdd, vss, xp, xn, yp, yn, outp, outn and vcm, an output.

Every size of the block is held once, in design/sizes.toml, which `isoquart size` writes from the hand-written targets, budgets and search space of design/multiplier.toml (doc/sizing.rst). `isoquart schematic` draws the two combiner cells and the replica whole from it (device model, width, length and fingers, load model, segment length and segment count), and sets the MIM loads in the hand-drawn core schematic. The sizes of the bandgap are hand-written in design/bandgap.toml, and `isoquart schematic` draws the bandgap cell, its three sub-cells and their symbols from them (device models, widths, lengths and finger counts, resistor unit counts and lengths, the Miller capacitor, and the PNP ratio). The gain servo's sizes are hand-chosen in design/servo.toml, one device a line with its group, model, nets, width, length and fingers, and `isoquart schematic` draws the servo from them (each group in columns of its own, the nets joined by labels) together with the bias and multiplier cells, which hold no sizes. A drawn schematic or symbol says so in its first text, and is not edited by hand. The combiners' Magic generators in layout/ read the sizes through `isoquart export-sizes`, and the bandgap's generator reads design/bandgap.toml itself.

The schematics draw each finger of a device as its own kit device (nf = 1, mult = the finger count), with the diffusion areas of the shared layout. The kit's models scale a process corner's threshold shift by the total width of a multi-finger device, while the layout extracts every finger as its own device, so this keeps the schematic's simulation in step with the layout's.

## Required tools

| tool | use |
|---|---|
| signoff | the project's sign-off; its last line decides, and only SIGNOFF PASS is signed off |
| xschem, ngspice | schematics, netlists and simulation |
| magic, netgen | layout, extraction and LVS |
| sky130A under PDK_ROOT (default /opt/pdk) | the process kit |
| Python 3.11 with venv | the isoquart tool and its tests (numpy and pytest from PyPI, matplotlib and pillow for the pictures) |
| rsvg-convert (Debian's librsvg2-bin) | turns xschem's SVG of a schematic into PNG |
| KLayout's Python module, in the Python that PYTHON_EXE names | reads the layouts for their pictures, in a process of its own |

No package that the architecture names has been replaced by another so far. Each is installed under its own name.

## On a fresh machine

Run the main job (installs the tool, builds every netlist, layout and drain-current table from source, then signs off). In a clean-clone CI run on 8 cores at the commit that added the row gain_loop_settling and its three crossing corners, its install, build and sign-off steps took 12 s, 1.9 minutes and 3.1 minutes, about 5.2 minutes together:

    make signoff

Today it ends in SIGNOFF OPEN, with fail and error lines above it. This is expected while the block is being built. Every figure of the specification that is not met yet is listed with its reason in signoff/pending, which CI prints at its end, and SIGNOFF OPEN says that everything that failed is on that list. Only SIGNOFF PASS signs the block off.

Run the tests (installs the tool with numpy, pytest and matplotlib, builds the drain-current tables and the netlists, then runs them). From a fresh clone they took 8.9 minutes on 8 cores when last timed alone; in the same CI run, with the tables and netlists already built, the tests took 3.9 minutes:

    make test

Every command, of make and of isoquart, runs from the project's root, because the default paths (design/, signoff/, build/) are relative to it.

CI runs `bash .ci/run`, which does both, reruns the fits of the typical corner at 27 C against the committed tables (`make fits-check`), checks that every grid point of the committed sizes meets every limit and holds every margin of the sizing by 10 % (`make sizes-check`), but the offset fraction, which no size of the core reaches yet and which it prints as a listed miss while signoff/pending lists its row, checks the bandgap's headroom over the grid and its start-up with the amplifier's offset (`make bandgap-check`, whose last line is the verdict), checks that the schematics are in step with the sizes, and prints signoff/pending. The search itself (`make sizes`) takes 9 minutes on 8 cores and 16 on 4 shared with other searches, so CI does not repeat it. `make fits` rebuilds every fit table and the drain-current tables. `make docs` rewrites the generated tables and pictures of the notes; its last step, `make offset-spread`, writes every table and then exits 1 while the core misses the offset_fraction row or a device group lies more than 20 % from its samples. `make levers` writes the study's sizes with one device's width doubled (design/levers/widths.py), and `make build/levers/NAME/multiplier_core.spice` draws the schematics of the sizes design/levers/NAME.toml of the dynamic-range study in a folder of their own and netlists the core from them.

The drain-current tables that the tool's node solver reads are built into build/tables by the Makefile (`make tables`, which took 2 min 14 s on 8 cores before each shape was swept a second time with its threshold raised, and took 7 min 34 s with 3 jobs and 3 min 35 s with 7 jobs since), so `make signoff` and `make test` build them first. CI also reruns the tables of nfet_01v8 at tt and 27 C and compares them with the built ones (`make tables-check`).

## The sizing tool

| command | does |
|---|---|
| `isoquart fit` | fits every device from ngspice sweeps into design/fits, and sweeps the drain-current tables of nfet_01v8 and nfet_01v8_lvt into build/tables |
| `isoquart fit --tables-only` | builds only the drain-current tables (what `make tables` runs) |
| `isoquart predict --corner NAME [--vdd V] [--temp T] [--rst FILE]` | the design equations at one point, where NAME is a corner of the specification or a grid point named as the grid prints it (for example tt_1.62V_-40C); a point moved by --vdd or --temp is named after its own supply and temperature as the grid names it (ss_cold_low at 85 C is ss_1.62V_85C) |
| `isoquart predict --grid [--corner NAME] [--rst FILE] [--check [--pending FILE]] [--k K]` | the same over every corner, supply and temperature with missed limits and every margin of the sizing marked and the point of the smallest margin named with that margin, or only the rows of one corner's process and res and cap corner; --check fails where a limit is missed (the headroom clamp on among them) or a margin is held by less than 10 %, except a shortfall of the offset fraction while signoff/pending (or --pending FILE) lists the offset_fraction row, which it prints as a listed miss; --k puts another K target in place of the sizes' own |
| `isoquart predict ... --rail V [--rail-dropout V] [--rail-error V]` | the same with the input loads on a regulated rail of V volts in place of vdd (the dynamic-range study's rail lever), which falls out of regulation by its dropout below vdd (0.15 V by default) and whose 3 sigma error (0.05 V by default) comes off the lowest input node's headroom |
| `isoquart predict --grid --servo [--rail-dropout V] [--rail-error V]` | the dynamic-range study's level servo: at each point the input loads return to the lowest rail, up to its dropout below vdd, at which the lowest input node holds both its margins by 10 %; each point's rail is printed with its state (in regulation or at its dropout) |
| `isoquart predict --bandgap [--corner NAME] [--vdd V] [--temp T]` | the bandgap cell of design/bandgap.toml from the fits at one point (tt by default): VR, vxr, vor and the K they give, the mirror current, the headrooms of the amplifier, its drain side, the start-up comparator and the mirror at vr, the amplifier's offset, and VR's sigma over mismatch in all and by device group (amplifier pair, amplifier load, mirrors, core resistors, reference string, PNPs) from the fitted mismatch terms |
| `isoquart predict --bandgap --grid [--corner NAME]` | the same at every process and res and cap corner of the specification at 1.62 and 1.98 V and -40, 27 and 125 C, with each negative headroom and the least one marked; fails on a negative headroom |
| `isoquart size [--jobs N] [--rst FILE] [--check] [--start FILE] [--targets FILE] [--out FILE]` | searches the core's sizes and the largest K target for which every margin holds by 10 % at every grid point, and writes design/sizes.toml with the replica's sizes and the smallest margins; where no size holds the offset fraction's margin, it writes the sizes of the least fraction that hold every other margin by 10 % and prints the fraction's miss; --start refines from the sizes of FILE as well as from the start grid; --check only compares; a progress line goes to stderr at the start and after each refinement |
| `isoquart k-check [--temp T ...] [--peak] [--margins] [--replica]` | the tool's K against ngspice on the core netlist at every corner, at the corners' own temperatures or at the temperatures given, with --peak the K peak at the 1.62 V, 125 C grid points, with --margins the sizing's nodes, current, bandwidth, linearity and K peak at the three weakest grid points, and with --replica the replica's lowest input node, K and loop slope against the core's node and K and the clamp level at those points, each at the loop's vcm and drive (finding T1); --replica fails on a figure past its limit |
| `isoquart schematic [--check]` | draws the combiner and replica schematics from design/sizes.toml, sets the core's MIM loads, draws the bandgap schematics from design/bandgap.toml and the servo, bias and multiplier schematics from design/servo.toml, or with --check lists the stale ones |
| `isoquart bandgap-check [--offset-mv MV] [--samples N] [--rst FILE]` | runs benches/bandgap.sp on the bandgap netlist at every corner and at both supply and temperature extremes, then at the cold corners with the amplifier's 3 sigma offset (the tool's by default) in both signs, and from both branches at 0.5 V with the PNPs off, with and without the start-up; --samples adds VR over mismatch at tt; fails where an offset run settles later than 20 us or the start-up leaves VR away from its typical value; a progress line goes to stderr now and then, and the last line is `bandgap-check: N runs, M with a miss` |
| `isoquart startup-check [--offset-mv MV] [--runs DIR] [--jobs N] [--rst FILE]` | runs benches/startup.sp on the multiplier netlist at every K point of the k_floor row (28 points) and at the cold corners with the bandgap amplifier's 3 sigma offset (the tool's by default) in both signs, placed in a copy of the netlist; prints one line a run and fails where vcm settles later than the startup row's 20 us after either ramp, ends under 0.3 V, or a run fails; the last line is `startup-check: N runs, M with a miss`, and its 36 runs took 1 min 40 s with 3 jobs |
| `isoquart bandgap-spread [--corner NAME] [--samples N] [--group G ...] [--rst FILE]` | VR over N mismatch samples (40 by default, seeds 1 to N) on the bandgap netlist with the mismatch of one device group at a time (amplifier pair, amplifier load, mirrors, core resistors, reference string, PNPs, the rest, and every device), beside the tool's sigma of each group; fails where a group's sigma lies more than 20 % from the samples' or the whole cell spreads wider than the bandgap_vr_mismatch row allows; at tt its 320 runs took 7 minutes with 4 jobs on a machine of 8 cores shared with other runs |
| `isoquart offset-spread --corner NAME [--group G ...]` or `--corners`, with `[--samples N] [--rst FILE]` | the core's offset over its full-scale output K a^2 over N mismatch samples (40 by default) in one deck of N cores at the tool's lock vcm, at zero input and at the four full-scale sign pairs; with --corner, the mismatch of one device group at a time (input devices, input loads, output devices, output loads, the rest, and every device) beside the tool's sigma of each group, failing where a group lies more than 20 % from the samples; with --corners, all mismatch at the corners of the offset_fraction row, failing where mean plus or minus three sigma passes its limits; at tt its 6 decks of 40 samples took 18 s with 3 jobs, and the 9 corners 19 s |
| `isoquart fit-report` | the fit tables of doc/fits.rst |
| `isoquart export-sizes` | the sizes as a Tcl dict for the Magic generators |
| `isoquart plot schematic SHEET... \| layout GDS... \| k \| bandgap` | the pictures of the notes (Pictures, below) |

Predict answers at supplies from 1.62 to 1.98 V and temperatures from -40 to 125 C, and it refuses a point outside that range. The --temp option of k-check may be given more than once, and a point that two corners share at a temperature runs once. `isoquart COMMAND --help` lists every option with its default. A file to write (--rst, --out, --write) whose folder is missing is refused before the run. Run outside the project's root, a command that misses one of its default paths says that it runs from the root.

Besides the solved K, predict prints three figures that are not limits:

| figure | unit | is |
|---|---|---|
| k_paper | 1/V | K in the paper's form 8 R5 K5 (R1 K1 Vov1)^2, from the fitted square law at the vcm where the loop locks |
| k_odd | 1/V | K from the odd part of one input device's load drop, 2 R5 K5 (g(a/2) - g(-a/2))^2 / a^2 at full scale a, from the fitted law at that vcm |
| inversion | none (a ratio) | the inversion coefficient of the input devices at zero input, their drain current over 2 n (2 kprime) (W/L) (kT/q)^2, near 1 in moderate inversion |

Predict prints the same explanations under its figures.

Predict also gives the gain loop at every point. The servo's references are shares of the bandgap's mirror current I through units of its reference string, read from the [references] table of design/multiplier.toml until the servo's own sizes file holds them, and I comes from the bandgap of design/bandgap.toml as `predict --bandgap` solves it. From them predict takes the replica's drive vxr, the target vor' and the servo's own K target vor'/vxr^2, and the clamp level vcl. The loop's vcm is where the replica's K at the drive vxr meets that target on the rising side. There predict gives the replica's four input nodes (rn1 the lowest), its outputs, its K, the core's K, rn1 - vcl and the loop's slope d(routp - routn)/d(vcm), the replica's factor of the DC loop gain. The clamp is off where rn1 clears vcl by more than the clamp error and the loop ripple of design/multiplier.toml, and the grid check fails where it would be on.

Progress of the ngspice runs goes to stderr. On a terminal it is one line that counts up, and into a log it is whole lines, about ten in each batch of runs and the last.

Built files land in build/ and are never committed. xschem needs ~/.xschem to exist when HOME is empty, and the Makefile makes it.

## Viewing a layout

`make layout` writes the GDS of the two combiners and the bandgap into build/layout. To view one in Magic, start it from the project's root with the kit's setup and read the GDS at its prompt:

    magic -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
    gds read build/layout/input_combiner.gds
    load input_combiner

KLayout shows the same file in the kit's layer colours:

    klayout -l $PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp build/layout/input_combiner.gds

We tried the Magic commands without a display (`magic -dnull`), where the cell loads, and KLayout only in batch mode, where it reads the file. Neither window was opened.

A combiner's generator run by hand in build/layout needs build/layout/sizes.tcl, which `make build/layout/sizes.tcl` or `make layout` writes. On any error a generator exits with status 1 and writes no GDS.

## Pictures

The pictures of the notes are PNG files in doc/pictures, written by `make pictures`, which `make docs` runs first. Each kind has its own target, so that it can be rerun alone.

| target | pictures | made from |
|---|---|---|
| `make pictures-schematics` | schematic_NAME.png of the core, both combiners, the bandgap and its three sub-cells, the servo, the bias and the multiplier | the xschem sheets, which xschem exports as SVG without an X display and rsvg-convert turns into PNG |
| `make pictures-layouts` | layout_NAME.png of both combiners and the bandgap | build/layout/NAME.gds, whose polygons the klayout module of $PYTHON_EXE reads |
| `make pictures-k` | k_vcm.png, K against vcm at tt, ss_hot_low and ff_cold_high | ngspice on build/netlist/multiplier_core.spice (the deck of `k-check --peak` over the whole rising side and past the peak) and the tool at design/sizes.toml |
| `make pictures-bandgap` | bandgap_vr.png, VR from -40 to 125 C at the same corners | benches/bandgap.sp on build/netlist/bandgap.spice at each temperature (VR at the end of its first transient), and the tool at design/bandgap.toml |

The ngspice pictures run three jobs at a time. The bandgap's picture takes 36 transient runs, 5 to 8 minutes on a shared machine of 8 cores, and the K picture a few seconds. Every picture names the netlist or schematic and the command that made it, in its title or in its caption in the notes. rsvg-convert is installed with `apt-get install librsvg2-bin`, and `make venv` installs matplotlib and pillow with the plots extra.

![xschem/multiplier_core.sch, pictured by make pictures-schematics](doc/pictures/schematic_multiplier_core.png)

![K against vcm, made by make pictures-k](doc/pictures/k_vcm.png)

## Layout of the repository

| folder | holds |
|---|---|
| src/isoquart | the sizing tool |
| design | the sizes (generated), the targets, budgets and search space of the sizing (hand-written), the measured peak error that derates the lock margin, and the fit tables in design/fits |
| xschem | schematics and symbols |
| layout | Magic Tcl generators |
| benches | the plain ngspice benches of the sign-off run |
| signoff | the sign-off configuration, the copy of the locked specification and the open items |
| tests | pytest, with our own inputs in tests/cases and files taken from elsewhere in tests/fixtures |
| doc | design notes, the design review table, and the pictures of the notes in doc/pictures |
