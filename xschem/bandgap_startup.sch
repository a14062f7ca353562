v {xschem version=3.4.5 file_version=1.2}
T {Written by `isoquart schematic` from design/bandgap.toml. Do not edit by hand.} -360 -560 0 0 0.4 0.4 {}
G {}
K {}
V {}
S {}
E {}
T {ports} -360 -400 0 0 0.4 0.4 {}
T {ratio comparator with hysteresis} 40 -460 0 0 0.4 0.4 {}
T {inverters} 760 -300 0 0 0.4 0.4 {}
T {injector into g1} 1280 -300 0 0 0.4 0.4 {}
T {hold delay} 1560 -300 0 0 0.4 0.4 {}
N 220 -380 220 -330 {}
N 220 -300 250 -300 {}
N 250 -380 250 -300 {}
N 60 -380 220 -380 {}
N 220 -380 250 -380 {}
N 250 -380 360 -380 {}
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
N 520 -80 520 -30 {}
N 320 -80 520 -80 {}
N 520 -80 580 -80 {}
N 460 0 480 0 {}
N 520 0 550 0 {}
N 550 0 550 40 {}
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
N 520 30 520 100 {}
N 520 100 520 170 {}
N 520 100 560 100 {}
N 460 200 480 200 {}
N 520 230 520 260 {}
N 520 200 550 200 {}
N 550 200 550 260 {}
N 520 260 550 260 {}
N 880 -150 880 -130 {}
N 880 -130 880 -110 {}
N 820 -180 840 -180 {}
N 820 -180 820 -130 {}
N 820 -130 820 -80 {}
N 820 -80 840 -80 {}
N 780 -130 820 -130 {}
N 880 -130 920 -130 {}
N 880 -230 880 -210 {}
N 880 -180 910 -180 {}
N 910 -230 910 -180 {}
N 880 -230 910 -230 {}
N 880 -50 880 -30 {}
N 880 -80 910 -80 {}
N 910 -80 910 -30 {}
N 880 -30 910 -30 {}
N 1140 -150 1140 -130 {}
N 1140 -130 1140 -110 {}
N 1080 -180 1100 -180 {}
N 1080 -180 1080 -130 {}
N 1080 -130 1080 -80 {}
N 1080 -80 1100 -80 {}
N 1040 -130 1080 -130 {}
N 1140 -130 1180 -130 {}
N 1140 -230 1140 -210 {}
N 1140 -180 1170 -180 {}
N 1170 -230 1170 -180 {}
N 1140 -230 1170 -230 {}
N 1140 -50 1140 -30 {}
N 1140 -80 1170 -80 {}
N 1170 -80 1170 -30 {}
N 1140 -30 1170 -30 {}
N 1400 -200 1400 -180 {}
N 1400 -150 1430 -150 {}
N 1430 -200 1430 -150 {}
N 1400 -200 1430 -200 {}
N 1340 -150 1360 -150 {}
N 1400 -120 1400 -90 {}
N 1640 -200 1640 -180 {}
N 1640 -150 1670 -150 {}
N 1670 -200 1670 -150 {}
N 1640 -200 1670 -200 {}
N 1580 -150 1600 -150 {}
N 1640 -120 1640 -85 {}
N 1640 -85 1640 -50 {}
N 1580 -20 1600 -20 {}
N 1640 10 1640 40 {}
N 1640 -20 1670 -20 {}
N 1670 -20 1670 40 {}
N 1640 40 1670 40 {}
N 1640 -85 1740 -85 {}
N 1740 -85 1740 -20 {}
N 1740 -20 1780 -20 {}
N 1820 -70 1820 -50 {}
N 1820 10 1820 40 {}
N 1820 -20 1850 -20 {}
N 1850 -20 1850 40 {}
N 1820 40 1850 40 {}
N 2060 -150 2060 -130 {}
N 2060 -130 2060 -110 {}
N 2000 -180 2020 -180 {}
N 2000 -180 2000 -130 {}
N 2000 -130 2000 -80 {}
N 2000 -80 2020 -80 {}
N 1960 -130 2000 -130 {}
N 2060 -130 2100 -130 {}
N 2060 -230 2060 -210 {}
N 2060 -180 2090 -180 {}
N 2090 -230 2090 -180 {}
N 2060 -230 2090 -230 {}
N 2060 -50 2060 -30 {}
N 2060 -80 2090 -80 {}
N 2090 -80 2090 -30 {}
N 2060 -30 2090 -30 {}
C {iopin.sym} -300 -340 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -300 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -260 0 0 {name=p3 lab=vg}
C {ipin.sym} -300 -220 0 0 {name=p4 lab=tr}
C {ipin.sym} -300 -180 0 0 {name=p5 lab=tc}
C {opin.sym} -300 -140 0 0 {name=p6 lab=g1}
C {opin.sym} -300 -100 0 0 {name=p7 lab=hold}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=ST
L=20
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 60 -380 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 140 -300 0 0 {name=l2 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -150 0 0 {name=SA
L=4
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 -150 0 1 {name=SO
L=4
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 80 -230 0 0 {name=l3 sig_type=std_logic lab=cst}
C {lab_pin.sym} 40 -150 0 0 {name=l4 sig_type=std_logic lab=tr}
C {lab_pin.sym} 400 -150 0 1 {name=l5 sig_type=std_logic lab=tc}
C {lab_pin.sym} 220 -190 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 140 0 0 1 {name=ND
L=4
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=NO
L=4
W=1
nf=1
mult=2
ad=0.145
pd=1.29
as=0.29
ps=2.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=NH
L=4
W=1
nf=1
mult=2
ad=0.145
pd=1.29
as=0.29
ps=2.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 -70 0 1 {name=l7 sig_type=std_logic lab=sd}
C {lab_pin.sym} 580 -80 0 1 {name=l8 sig_type=std_logic lab=so}
C {lab_pin.sym} 460 0 0 0 {name=l9 sig_type=std_logic lab=sd}
C {lab_pin.sym} 550 40 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 60 60 0 0 {name=l11 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=NS
L=0.5
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 560 100 0 1 {name=l12 sig_type=std_logic lab=h}
C {lab_pin.sym} 460 200 0 0 {name=l13 sig_type=std_logic lab=act}
C {lab_pin.sym} 550 260 0 1 {name=l14 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 860 -180 0 0 {name=I1P
L=1
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 860 -80 0 0 {name=I1N
L=1
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 780 -130 0 0 {name=l15 sig_type=std_logic lab=so}
C {lab_pin.sym} 920 -130 0 1 {name=l16 sig_type=std_logic lab=act}
C {lab_pin.sym} 910 -230 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 910 -30 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -180 0 0 {name=I2P
L=1
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -80 0 0 {name=I2N
L=1
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1040 -130 0 0 {name=l19 sig_type=std_logic lab=act}
C {lab_pin.sym} 1180 -130 0 1 {name=l20 sig_type=std_logic lab=actb}
C {lab_pin.sym} 1170 -230 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1170 -30 0 1 {name=l22 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1380 -150 0 0 {name=INJ
L=20
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1430 -200 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1340 -150 0 0 {name=l24 sig_type=std_logic lab=actb}
C {lab_pin.sym} 1400 -90 0 1 {name=l25 sig_type=std_logic lab=g1}
C {sky130_fd_pr/pfet_01v8.sym} 1620 -150 0 0 {name=PD
L=20
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1670 -200 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 -150 0 0 {name=l27 sig_type=std_logic lab=vg}
C {sky130_fd_pr/nfet_01v8.sym} 1620 -20 0 0 {name=NR
L=0.5
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1580 -20 0 0 {name=l28 sig_type=std_logic lab=act}
C {lab_pin.sym} 1670 40 0 1 {name=l29 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -20 0 0 {name=CD
L=14
W=20
nf=1
mult=1
ad=5.8
pd=40.58
as=5.8
ps=40.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1740 -85 0 1 {name=l30 sig_type=std_logic lab=d}
C {lab_pin.sym} 1820 -70 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1850 40 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2040 -180 0 0 {name=I3P
L=1
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2040 -80 0 0 {name=I3N
L=1
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1960 -130 0 0 {name=l33 sig_type=std_logic lab=d}
C {lab_pin.sym} 2100 -130 0 1 {name=l34 sig_type=std_logic lab=hold}
C {lab_pin.sym} 2090 -230 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2090 -30 0 1 {name=l36 sig_type=std_logic lab=vss}
