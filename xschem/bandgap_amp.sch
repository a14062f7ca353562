v {xschem version=3.4.5 file_version=1.2}
T {Written by `isoquart schematic` from design/bandgap.toml. Do not edit by hand.} -360 -560 0 0 0.4 0.4 {}
G {}
K {}
V {}
S {}
E {}
T {ports} -360 -400 0 0 0.4 0.4 {}
T {tail and input pair, n-well on the sources} 40 -460 0 0 0.4 0.4 {}
T {mirror load} 40 100 0 0 0.4 0.4 {}
T {second stage, 16 fingers} 400 100 0 0 0.4 0.4 {}
T {compensation} 700 -360 0 0 0.4 0.4 {}
N 220 -380 220 -330 {}
N 220 -300 250 -300 {}
N 250 -380 250 -300 {}
N 60 -380 220 -380 {}
N 220 -380 250 -380 {}
N 250 -380 660 -380 {}
N 140 -300 180 -300 {}
N 220 -270 220 -230 {}
N 120 -230 120 -180 {}
N 120 -230 220 -230 {}
N 220 -230 320 -230 {}
N 320 -230 320 -180 {}
N 80 -230 120 -230 {}
N 40 -150 80 -150 {}
N 360 -150 400 -150 {}
N 120 -150 220 -150 {}
N 220 -150 320 -150 {}
N 220 -190 220 -150 {}
N 120 -120 120 -70 {}
N 120 -70 120 -30 {}
N 320 -120 320 -80 {}
N 320 -80 320 -30 {}
N 160 0 220 0 {}
N 220 0 280 0 {}
N 120 -70 220 -70 {}
N 220 -70 220 0 {}
N 120 30 120 60 {}
N 90 0 120 0 {}
N 90 0 90 60 {}
N 320 30 320 60 {}
N 320 0 350 0 {}
N 350 0 350 60 {}
N 60 60 90 60 {}
N 90 60 120 60 {}
N 120 60 320 60 {}
N 320 60 350 60 {}
N 350 60 560 60 {}
N 560 60 590 60 {}
N 590 60 620 60 {}
N 320 -80 480 -80 {}
N 480 -80 480 0 {}
N 480 0 520 0 {}
N 480 -250 480 -80 {}
N 560 30 560 60 {}
N 560 0 590 0 {}
N 590 0 590 60 {}
N 560 -70 560 -30 {}
N 760 -230 760 -210 {}
N 760 -210 760 -190 {}
N 760 -130 760 -110 {}
N 760 -110 760 -90 {}
N 780 -260 800 -260 {}
N 780 -160 800 -160 {}
N 780 -60 800 -60 {}
N 800 -260 800 -160 {}
N 800 -160 800 -60 {}
N 760 -310 760 -290 {}
N 760 -30 760 -10 {}
N 960 -230 960 -210 {}
N 960 -150 960 -130 {}
C {iopin.sym} -300 -340 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -300 0 0 {name=p2 lab=vss}
C {opin.sym} -300 -260 0 0 {name=p3 lab=vg}
C {ipin.sym} -300 -220 0 0 {name=p4 lab=ta}
C {ipin.sym} -300 -180 0 0 {name=p5 lab=tb}
C {opin.sym} -300 -140 0 0 {name=p6 lab=g1}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=MT
L=12
W=3
nf=1
mult=1
ad=0.87
pd=6.58
as=0.87
ps=6.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 60 -380 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 140 -300 0 0 {name=l2 sig_type=std_logic lab=vg}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -150 0 0 {name=MA
L=20
W=15
nf=1
mult=2
ad=2.175
pd=15.29
as=4.35
ps=30.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 -150 0 1 {name=MB
L=20
W=15
nf=1
mult=2
ad=2.175
pd=15.29
as=4.35
ps=30.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 80 -230 0 0 {name=l3 sig_type=std_logic lab=cs}
C {lab_pin.sym} 40 -150 0 0 {name=l4 sig_type=std_logic lab=ta}
C {lab_pin.sym} 400 -150 0 1 {name=l5 sig_type=std_logic lab=tb}
C {lab_pin.sym} 220 -190 0 1 {name=l6 sig_type=std_logic lab=cs}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 140 0 0 1 {name=NA
L=10
W=24
nf=1
mult=2
ad=3.48
pd=24.29
as=6.96
ps=48.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=NB
L=10
W=24
nf=1
mult=2
ad=3.48
pd=24.29
as=6.96
ps=48.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 -70 0 1 {name=l7 sig_type=std_logic lab=da}
C {lab_pin.sym} 60 60 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 540 0 0 0 {name=N0
L=4
W=8
nf=1
mult=16
ad=1.16
pd=8.29
as=1.305
ps=9.32625
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 480 -250 0 1 {name=l9 sig_type=std_logic lab=g1}
C {lab_pin.sym} 560 -70 0 1 {name=l10 sig_type=std_logic lab=vg}
C {sky130_fd_pr/res_high_po_0p69.sym} 760 -260 2 0 {name=RM1
L=32
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 760 -160 2 0 {name=RM2
L=32
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 760 -60 2 0 {name=RM3
L=32
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 760 -210 0 0 {name=l11 sig_type=std_logic lab=rm_1}
C {lab_pin.sym} 760 -110 0 0 {name=l12 sig_type=std_logic lab=rm_2}
C {lab_pin.sym} 800 -60 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 -310 0 1 {name=l14 sig_type=std_logic lab=g1}
C {lab_pin.sym} 760 -10 0 1 {name=l15 sig_type=std_logic lab=gz}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 -180 0 0 {name=CC
model=cap_mim_m3_1
W=27
L=27
MF=3
spiceprefix=X}
C {lab_pin.sym} 960 -230 0 1 {name=l16 sig_type=std_logic lab=gz}
C {lab_pin.sym} 960 -130 0 1 {name=l17 sig_type=std_logic lab=vg}
