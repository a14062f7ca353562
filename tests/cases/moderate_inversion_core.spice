* Hand-written core of the moderate-inversion case, in the form that the schematics netlist to:
* each finger its own device (nf=1, mult and m the finger count), with the diffusion of the shared layout.
.subckt multiplier_core xp xn yp yn vcm outp outn vdd vss
x1 xp yp n1 vdd vss input_combiner
x2 xn yn n2 vdd vss input_combiner
x3 xp yn n3 vdd vss input_combiner
x4 xn yp n4 vdd vss input_combiner
x5 n1 n2 outn vdd vss output_combiner
x6 n3 n4 outp vdd vss output_combiner
XC1 outp vss sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
XC2 outn vss sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
.ends

.subckt input_combiner a b out vdd vss
XM1 out a vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.29 as=0.348 pd=2.29 ps=2.748 nrd='0.29 / W'
+ nrs='0.29 / W' sa=0 sb=0 sd=0 mult=10 m=10
XM2 out b vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.29 as=0.348 pd=2.29 ps=2.748 nrd='0.29 / W'
+ nrs='0.29 / W' sa=0 sb=0 sd=0 mult=10 m=10
XR1 r1 vdd vss sky130_fd_pr__res_high_po_2p85 L=9.717 mult=1 m=1
XR2 r2 r1 vss sky130_fd_pr__res_high_po_2p85 L=9.717 mult=1 m=1
XR3 r3 r2 vss sky130_fd_pr__res_high_po_2p85 L=9.717 mult=1 m=1
XR4 out r3 vss sky130_fd_pr__res_high_po_2p85 L=9.717 mult=1 m=1
.ends

.subckt output_combiner a b out vdd vss
XM1 out a vss vss sky130_fd_pr__nfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd='0.29 / W'
+ nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM2 out b vss vss sky130_fd_pr__nfet_01v8_lvt L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd='0.29 / W'
+ nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XR1 r1 vdd vss sky130_fd_pr__res_high_po_2p85 L=16.302 mult=1 m=1
XR2 out r1 vss sky130_fd_pr__res_high_po_2p85 L=16.302 mult=1 m=1
.ends
