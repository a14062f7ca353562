v {xschem version=3.4.5 file_version=1.2}
T {Written by `isoquart schematic` from design/bandgap.toml. Do not edit by hand.} -460 -780 0 0 0.4 0.4 {}
G {}
K {}
V {}
S {}
E {}
T {ports} -460 -680 0 0 0.4 0.4 {}
T {current mirrors} -40 -660 0 0 0.4 0.4 {}
T {PNPs, 1 and 24 in parallel} -40 -320 0 0 0.4 0.4 {}
T {core dividers} 760 -660 0 0 0.4 0.4 {}
T {reference string} 1460 -660 0 0 0.4 0.4 {}
N 20 -580 20 -530 {}
N 20 -500 50 -500 {}
N 50 -580 50 -500 {}
N -40 -500 -20 -500 {}
N 20 -470 20 -440 {}
N 220 -580 220 -530 {}
N 220 -500 250 -500 {}
N 250 -580 250 -500 {}
N 160 -500 180 -500 {}
N 220 -470 220 -440 {}
N 420 -580 420 -530 {}
N 420 -500 450 -500 {}
N 450 -580 450 -500 {}
N 360 -500 380 -500 {}
N 420 -470 420 -440 {}
N 620 -580 620 -530 {}
N 620 -500 650 -500 {}
N 650 -580 650 -500 {}
N 560 -500 580 -500 {}
N 620 -470 620 -440 {}
N -40 -580 20 -580 {}
N 20 -580 50 -580 {}
N 50 -580 220 -580 {}
N 220 -580 250 -580 {}
N 250 -580 420 -580 {}
N 420 -580 450 -580 {}
N 450 -580 620 -580 {}
N 620 -580 650 -580 {}
N 20 -260 20 -230 {}
N 20 -170 20 -120 {}
N -40 -200 -20 -200 {}
N -40 -200 -40 -120 {}
N 220 -260 220 -230 {}
N 220 -170 220 -120 {}
N 160 -200 180 -200 {}
N 160 -200 160 -120 {}
N -40 -120 20 -120 {}
N 20 -120 160 -120 {}
N 160 -120 220 -120 {}
N 800 -470 800 -450 {}
N 800 -450 800 -430 {}
N 800 -370 800 -350 {}
N 800 -350 800 -330 {}
N 800 -270 800 -250 {}
N 800 -250 800 -230 {}
N 800 -170 800 -150 {}
N 800 -150 800 -130 {}
N 800 -70 800 -50 {}
N 800 -50 800 -30 {}
N 800 30 800 50 {}
N 800 50 800 70 {}
N 760 50 800 50 {}
N 800 130 800 150 {}
N 800 150 800 170 {}
N 800 230 800 250 {}
N 800 250 800 270 {}
N 800 330 800 350 {}
N 800 350 800 370 {}
N 760 350 800 350 {}
N 800 430 800 450 {}
N 800 450 800 470 {}
N 800 530 800 550 {}
N 800 550 800 570 {}
N 800 630 800 650 {}
N 800 650 800 670 {}
N 800 730 800 750 {}
N 800 750 800 770 {}
N 800 830 800 850 {}
N 800 850 800 870 {}
N 800 930 800 950 {}
N 800 950 800 970 {}
N 800 1030 800 1050 {}
N 800 1050 800 1070 {}
N 800 1130 800 1150 {}
N 800 1150 800 1170 {}
N 800 1230 800 1250 {}
N 800 1250 800 1270 {}
N 800 1330 800 1350 {}
N 800 1350 800 1370 {}
N 820 -500 840 -500 {}
N 820 -400 840 -400 {}
N 820 -300 840 -300 {}
N 820 -200 840 -200 {}
N 820 -100 840 -100 {}
N 820 0 840 0 {}
N 820 100 840 100 {}
N 820 200 840 200 {}
N 820 300 840 300 {}
N 820 400 840 400 {}
N 820 500 840 500 {}
N 820 600 840 600 {}
N 820 700 840 700 {}
N 820 800 840 800 {}
N 820 900 840 900 {}
N 820 1000 840 1000 {}
N 820 1100 840 1100 {}
N 820 1200 840 1200 {}
N 820 1300 840 1300 {}
N 820 1400 840 1400 {}
N 840 -500 840 -400 {}
N 840 -400 840 -300 {}
N 840 -300 840 -200 {}
N 840 -200 840 -100 {}
N 840 -100 840 0 {}
N 840 0 840 100 {}
N 840 100 840 200 {}
N 840 200 840 300 {}
N 840 300 840 400 {}
N 840 400 840 500 {}
N 840 500 840 600 {}
N 840 600 840 700 {}
N 840 700 840 800 {}
N 840 800 840 900 {}
N 840 900 840 1000 {}
N 840 1000 840 1100 {}
N 840 1100 840 1200 {}
N 840 1200 840 1300 {}
N 840 1300 840 1400 {}
N 800 -550 800 -530 {}
N 800 1430 800 1450 {}
N 1000 -470 1000 -450 {}
N 1000 -450 1000 -430 {}
N 1000 -370 1000 -350 {}
N 1000 -350 1000 -330 {}
N 1000 -270 1000 -250 {}
N 1000 -250 1000 -230 {}
N 1000 -170 1000 -150 {}
N 1000 -150 1000 -130 {}
N 1000 -70 1000 -50 {}
N 1000 -50 1000 -30 {}
N 1000 30 1000 50 {}
N 1000 50 1000 70 {}
N 960 50 1000 50 {}
N 1000 130 1000 150 {}
N 1000 150 1000 170 {}
N 1000 230 1000 250 {}
N 1000 250 1000 270 {}
N 1000 330 1000 350 {}
N 1000 350 1000 370 {}
N 1000 430 1000 450 {}
N 1000 450 1000 470 {}
N 1000 530 1000 550 {}
N 1000 550 1000 570 {}
N 1000 630 1000 650 {}
N 1000 650 1000 670 {}
N 1000 730 1000 750 {}
N 1000 750 1000 770 {}
N 1000 830 1000 850 {}
N 1000 850 1000 870 {}
N 1000 930 1000 950 {}
N 1000 950 1000 970 {}
N 1000 1030 1000 1050 {}
N 1000 1050 1000 1070 {}
N 1000 1130 1000 1150 {}
N 1000 1150 1000 1170 {}
N 1000 1230 1000 1250 {}
N 1000 1250 1000 1270 {}
N 1000 1330 1000 1350 {}
N 1000 1350 1000 1370 {}
N 1020 -500 1040 -500 {}
N 1020 -400 1040 -400 {}
N 1020 -300 1040 -300 {}
N 1020 -200 1040 -200 {}
N 1020 -100 1040 -100 {}
N 1020 0 1040 0 {}
N 1020 100 1040 100 {}
N 1020 200 1040 200 {}
N 1020 300 1040 300 {}
N 1020 400 1040 400 {}
N 1020 500 1040 500 {}
N 1020 600 1040 600 {}
N 1020 700 1040 700 {}
N 1020 800 1040 800 {}
N 1020 900 1040 900 {}
N 1020 1000 1040 1000 {}
N 1020 1100 1040 1100 {}
N 1020 1200 1040 1200 {}
N 1020 1300 1040 1300 {}
N 1020 1400 1040 1400 {}
N 1040 -500 1040 -400 {}
N 1040 -400 1040 -300 {}
N 1040 -300 1040 -200 {}
N 1040 -200 1040 -100 {}
N 1040 -100 1040 0 {}
N 1040 0 1040 100 {}
N 1040 100 1040 200 {}
N 1040 200 1040 300 {}
N 1040 300 1040 400 {}
N 1040 400 1040 500 {}
N 1040 500 1040 600 {}
N 1040 600 1040 700 {}
N 1040 700 1040 800 {}
N 1040 800 1040 900 {}
N 1040 900 1040 1000 {}
N 1040 1000 1040 1100 {}
N 1040 1100 1040 1200 {}
N 1040 1200 1040 1300 {}
N 1040 1300 1040 1400 {}
N 1000 -550 1000 -530 {}
N 1000 1430 1000 1450 {}
N 1200 -470 1200 -450 {}
N 1200 -450 1200 -430 {}
N 1200 -370 1200 -350 {}
N 1200 -350 1200 -330 {}
N 1220 -500 1240 -500 {}
N 1220 -400 1240 -400 {}
N 1220 -300 1240 -300 {}
N 1240 -500 1240 -400 {}
N 1240 -400 1240 -300 {}
N 1200 -550 1200 -530 {}
N 1200 -270 1200 -250 {}
N 1500 -470 1500 -450 {}
N 1500 -450 1500 -430 {}
N 1460 -450 1500 -450 {}
N 1500 -370 1500 -350 {}
N 1500 -350 1500 -330 {}
N 1500 -270 1500 -250 {}
N 1500 -250 1500 -230 {}
N 1500 -170 1500 -150 {}
N 1500 -150 1500 -130 {}
N 1520 -500 1540 -500 {}
N 1520 -400 1540 -400 {}
N 1520 -300 1540 -300 {}
N 1520 -200 1540 -200 {}
N 1520 -100 1540 -100 {}
N 1540 -500 1540 -400 {}
N 1540 -400 1540 -300 {}
N 1540 -300 1540 -200 {}
N 1540 -200 1540 -100 {}
N 1500 -550 1500 -530 {}
N 1500 -70 1500 -50 {}
N 1700 -470 1700 -450 {}
N 1700 -450 1700 -430 {}
N 1720 -500 1740 -500 {}
N 1720 -400 1740 -400 {}
N 1740 -500 1740 -400 {}
N 1700 -550 1700 -530 {}
N 1700 -370 1700 -350 {}
N 1900 -470 1900 -450 {}
N 1900 -450 1900 -430 {}
N 1900 -370 1900 -350 {}
N 1900 -350 1900 -330 {}
N 1900 -270 1900 -250 {}
N 1900 -250 1900 -230 {}
N 1900 -170 1900 -150 {}
N 1900 -150 1900 -130 {}
N 1900 -70 1900 -50 {}
N 1900 -50 1900 -30 {}
N 1920 -500 1940 -500 {}
N 1920 -400 1940 -400 {}
N 1920 -300 1940 -300 {}
N 1920 -200 1940 -200 {}
N 1920 -100 1940 -100 {}
N 1920 0 1940 0 {}
N 1940 -500 1940 -400 {}
N 1940 -400 1940 -300 {}
N 1940 -300 1940 -200 {}
N 1940 -200 1940 -100 {}
N 1940 -100 1940 0 {}
N 1900 -550 1900 -530 {}
N 2100 -50 2100 -30 {}
N 2100 -70 2100 -50 {}
N 2100 -150 2100 -130 {}
N 2100 -170 2100 -150 {}
N 2100 -250 2100 -230 {}
N 2100 -270 2100 -250 {}
N 2100 -350 2100 -330 {}
N 2100 -370 2100 -350 {}
N 2100 -450 2100 -430 {}
N 2100 -470 2100 -450 {}
N 2120 0 2140 0 {}
N 2120 -100 2140 -100 {}
N 2120 -200 2140 -200 {}
N 2120 -300 2140 -300 {}
N 2120 -400 2140 -400 {}
N 2120 -500 2140 -500 {}
N 2140 -100 2140 0 {}
N 2140 -200 2140 -100 {}
N 2140 -300 2140 -200 {}
N 2140 -400 2140 -300 {}
N 2140 -500 2140 -400 {}
N 1900 30 1900 60 {}
N 1900 60 2100 60 {}
N 2100 30 2100 60 {}
N 2300 -470 2300 -450 {}
N 2300 -450 2300 -430 {}
N 2300 -370 2300 -350 {}
N 2300 -350 2300 -330 {}
N 2300 -270 2300 -250 {}
N 2300 -250 2300 -230 {}
N 2300 -170 2300 -150 {}
N 2300 -150 2300 -130 {}
N 2300 -70 2300 -50 {}
N 2300 -50 2300 -30 {}
N 2320 -500 2340 -500 {}
N 2320 -400 2340 -400 {}
N 2320 -300 2340 -300 {}
N 2320 -200 2340 -200 {}
N 2320 -100 2340 -100 {}
N 2320 0 2340 0 {}
N 2340 -500 2340 -400 {}
N 2340 -400 2340 -300 {}
N 2340 -300 2340 -200 {}
N 2340 -200 2340 -100 {}
N 2340 -100 2340 0 {}
N 2100 -560 2100 -530 {}
N 2100 -560 2300 -560 {}
N 2300 -560 2300 -530 {}
N 2500 -50 2500 -30 {}
N 2500 -70 2500 -50 {}
N 2500 -150 2500 -130 {}
N 2500 -170 2500 -150 {}
N 2500 -250 2500 -230 {}
N 2500 -270 2500 -250 {}
N 2500 -350 2500 -330 {}
N 2500 -370 2500 -350 {}
N 2500 -450 2500 -430 {}
N 2500 -470 2500 -450 {}
N 2520 0 2540 0 {}
N 2520 -100 2540 -100 {}
N 2520 -200 2540 -200 {}
N 2520 -300 2540 -300 {}
N 2520 -400 2540 -400 {}
N 2520 -500 2540 -500 {}
N 2540 -100 2540 0 {}
N 2540 -200 2540 -100 {}
N 2540 -300 2540 -200 {}
N 2540 -400 2540 -300 {}
N 2540 -500 2540 -400 {}
N 2500 -550 2500 -530 {}
N 2300 30 2300 60 {}
N 2300 60 2500 60 {}
N 2500 30 2500 60 {}
N 2720 -500 2740 -500 {}
N 2700 -550 2700 -530 {}
N 2700 -470 2700 -450 {}
C {iopin.sym} -400 -620 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=vg}
C {opin.sym} -400 -500 0 0 {name=p4 lab=ta}
C {opin.sym} -400 -460 0 0 {name=p5 lab=tb}
C {opin.sym} -400 -420 0 0 {name=p6 lab=tc}
C {opin.sym} -400 -380 0 0 {name=p7 lab=tr}
C {opin.sym} -400 -340 0 0 {name=p8 lab=vr}
C {opin.sym} -400 -300 0 0 {name=p9 lab=vxr}
C {opin.sym} -400 -260 0 0 {name=p10 lab=vor}
C {sky130_fd_pr/pfet_01v8.sym} 0 -500 0 0 {name=MP0
L=12
W=24
nf=1
mult=1
ad=6.96
pd=48.58
as=6.96
ps=48.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -40 -500 0 0 {name=l1 sig_type=std_logic lab=vg}
C {lab_pin.sym} 20 -440 0 1 {name=l2 sig_type=std_logic lab=vg}
C {sky130_fd_pr/pfet_01v8.sym} 200 -500 0 0 {name=MP1
L=12
W=24
nf=1
mult=1
ad=6.96
pd=48.58
as=6.96
ps=48.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 160 -500 0 0 {name=l3 sig_type=std_logic lab=vg}
C {lab_pin.sym} 220 -440 0 1 {name=l4 sig_type=std_logic lab=va}
C {sky130_fd_pr/pfet_01v8.sym} 400 -500 0 0 {name=MP2
L=12
W=24
nf=1
mult=1
ad=6.96
pd=48.58
as=6.96
ps=48.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 360 -500 0 0 {name=l5 sig_type=std_logic lab=vg}
C {lab_pin.sym} 420 -440 0 1 {name=l6 sig_type=std_logic lab=vb}
C {sky130_fd_pr/pfet_01v8.sym} 600 -500 0 0 {name=MP3
L=12
W=24
nf=1
mult=1
ad=6.96
pd=48.58
as=6.96
ps=48.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 560 -500 0 0 {name=l7 sig_type=std_logic lab=vg}
C {lab_pin.sym} 620 -440 0 1 {name=l8 sig_type=std_logic lab=vr}
C {lab_pin.sym} -40 -580 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pnp_05v5.sym} 0 -200 0 0 {name=Q1
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {sky130_fd_pr/pnp_05v5.sym} 200 -200 0 0 {name=Q2
model=pnp_05v5_W3p40L3p40
m=24
spiceprefix=X
}
C {lab_pin.sym} 20 -260 0 1 {name=l10 sig_type=std_logic lab=va}
C {lab_pin.sym} 220 -260 0 1 {name=l11 sig_type=std_logic lab=eb}
C {lab_pin.sym} -40 -120 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 800 -500 2 0 {name=RA1
L=32
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 800 -400 2 0 {name=RA2
L=32
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 800 -300 2 0 {name=RA3
L=32
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 800 -200 2 0 {name=RA4
L=32
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 800 -100 2 0 {name=RA5
L=32
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 800 0 2 0 {name=RA6
L=32
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 800 100 2 0 {name=RB1
L=32
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 800 200 2 0 {name=RB2
L=32
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 800 300 2 0 {name=RB3
L=32
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 800 400 2 0 {name=RB4
L=32
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 800 500 2 0 {name=RB5
L=32
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 800 600 2 0 {name=RB6
L=32
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 800 700 2 0 {name=RB7
L=32
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 800 800 2 0 {name=RB8
L=32
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 800 900 2 0 {name=RB9
L=32
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 800 1000 2 0 {name=RB10
L=32
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 800 1100 2 0 {name=RB11
L=32
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 800 1200 2 0 {name=RB12
L=32
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 800 1300 2 0 {name=RB13
L=32
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 800 1400 2 0 {name=RB14
L=32
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 -450 0 0 {name=l13 sig_type=std_logic lab=ra_1}
C {lab_pin.sym} 800 -350 0 0 {name=l14 sig_type=std_logic lab=ra_2}
C {lab_pin.sym} 800 -250 0 0 {name=l15 sig_type=std_logic lab=ra_3}
C {lab_pin.sym} 800 -150 0 0 {name=l16 sig_type=std_logic lab=ra_4}
C {lab_pin.sym} 800 -50 0 0 {name=l17 sig_type=std_logic lab=ra_5}
C {lab_pin.sym} 760 50 0 0 {name=l18 sig_type=std_logic lab=ta}
C {lab_pin.sym} 800 150 0 0 {name=l19 sig_type=std_logic lab=rb_1}
C {lab_pin.sym} 800 250 0 0 {name=l20 sig_type=std_logic lab=rb_2}
C {lab_pin.sym} 760 350 0 0 {name=l21 sig_type=std_logic lab=tc}
C {lab_pin.sym} 800 450 0 0 {name=l22 sig_type=std_logic lab=rb_4}
C {lab_pin.sym} 800 550 0 0 {name=l23 sig_type=std_logic lab=rb_5}
C {lab_pin.sym} 800 650 0 0 {name=l24 sig_type=std_logic lab=rb_6}
C {lab_pin.sym} 800 750 0 0 {name=l25 sig_type=std_logic lab=rb_7}
C {lab_pin.sym} 800 850 0 0 {name=l26 sig_type=std_logic lab=rb_8}
C {lab_pin.sym} 800 950 0 0 {name=l27 sig_type=std_logic lab=rb_9}
C {lab_pin.sym} 800 1050 0 0 {name=l28 sig_type=std_logic lab=rb_10}
C {lab_pin.sym} 800 1150 0 0 {name=l29 sig_type=std_logic lab=rb_11}
C {lab_pin.sym} 800 1250 0 0 {name=l30 sig_type=std_logic lab=rb_12}
C {lab_pin.sym} 800 1350 0 0 {name=l31 sig_type=std_logic lab=rb_13}
C {lab_pin.sym} 840 1400 0 1 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 -550 0 1 {name=l33 sig_type=std_logic lab=va}
C {lab_pin.sym} 800 1450 0 1 {name=l34 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1000 -500 2 0 {name=RC1
L=32
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 1000 -400 2 0 {name=RC2
L=32
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 1000 -300 2 0 {name=RC3
L=32
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 1000 -200 2 0 {name=RC4
L=32
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 1000 -100 2 0 {name=RC5
L=32
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 1000 0 2 0 {name=RC6
L=32
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 1000 100 2 0 {name=RD1
L=32
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 1000 200 2 0 {name=RD2
L=32
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 1000 300 2 0 {name=RD3
L=32
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 1000 400 2 0 {name=RD4
L=32
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 1000 500 2 0 {name=RD5
L=32
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 1000 600 2 0 {name=RD6
L=32
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 1000 700 2 0 {name=RD7
L=32
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 1000 800 2 0 {name=RD8
L=32
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 1000 900 2 0 {name=RD9
L=32
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 1000 1000 2 0 {name=RD10
L=32
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 1000 1100 2 0 {name=RD11
L=32
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 1000 1200 2 0 {name=RD12
L=32
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 1000 1300 2 0 {name=RD13
L=32
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 1000 1400 2 0 {name=RD14
L=32
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 -450 0 0 {name=l35 sig_type=std_logic lab=rc_1}
C {lab_pin.sym} 1000 -350 0 0 {name=l36 sig_type=std_logic lab=rc_2}
C {lab_pin.sym} 1000 -250 0 0 {name=l37 sig_type=std_logic lab=rc_3}
C {lab_pin.sym} 1000 -150 0 0 {name=l38 sig_type=std_logic lab=rc_4}
C {lab_pin.sym} 1000 -50 0 0 {name=l39 sig_type=std_logic lab=rc_5}
C {lab_pin.sym} 960 50 0 0 {name=l40 sig_type=std_logic lab=tb}
C {lab_pin.sym} 1000 150 0 0 {name=l41 sig_type=std_logic lab=rd_1}
C {lab_pin.sym} 1000 250 0 0 {name=l42 sig_type=std_logic lab=rd_2}
C {lab_pin.sym} 1000 350 0 0 {name=l43 sig_type=std_logic lab=rd_3}
C {lab_pin.sym} 1000 450 0 0 {name=l44 sig_type=std_logic lab=rd_4}
C {lab_pin.sym} 1000 550 0 0 {name=l45 sig_type=std_logic lab=rd_5}
C {lab_pin.sym} 1000 650 0 0 {name=l46 sig_type=std_logic lab=rd_6}
C {lab_pin.sym} 1000 750 0 0 {name=l47 sig_type=std_logic lab=rd_7}
C {lab_pin.sym} 1000 850 0 0 {name=l48 sig_type=std_logic lab=rd_8}
C {lab_pin.sym} 1000 950 0 0 {name=l49 sig_type=std_logic lab=rd_9}
C {lab_pin.sym} 1000 1050 0 0 {name=l50 sig_type=std_logic lab=rd_10}
C {lab_pin.sym} 1000 1150 0 0 {name=l51 sig_type=std_logic lab=rd_11}
C {lab_pin.sym} 1000 1250 0 0 {name=l52 sig_type=std_logic lab=rd_12}
C {lab_pin.sym} 1000 1350 0 0 {name=l53 sig_type=std_logic lab=rd_13}
C {lab_pin.sym} 1040 1400 0 1 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 -550 0 1 {name=l55 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1000 1450 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1200 -500 2 0 {name=RP1
L=32
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 1200 -400 2 0 {name=RP2
L=32
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 1200 -300 2 0 {name=RP3
L=32
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 -450 0 0 {name=l57 sig_type=std_logic lab=rp_1}
C {lab_pin.sym} 1200 -350 0 0 {name=l58 sig_type=std_logic lab=rp_2}
C {lab_pin.sym} 1240 -300 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 -550 0 1 {name=l60 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1200 -250 0 1 {name=l61 sig_type=std_logic lab=eb}
C {sky130_fd_pr/res_high_po_0p69.sym} 1500 -500 2 0 {name=RN1
L=57
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 1500 -400 2 0 {name=RT1
L=57
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 1500 -300 2 0 {name=RT2
L=57
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 1500 -200 2 0 {name=RT3
L=57
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 1500 -100 2 0 {name=RT4
L=57
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 1460 -450 0 0 {name=l62 sig_type=std_logic lab=tr}
C {lab_pin.sym} 1500 -350 0 0 {name=l63 sig_type=std_logic lab=rt_1}
C {lab_pin.sym} 1500 -250 0 0 {name=l64 sig_type=std_logic lab=rt_2}
C {lab_pin.sym} 1500 -150 0 0 {name=l65 sig_type=std_logic lab=rt_3}
C {lab_pin.sym} 1540 -100 0 1 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1500 -550 0 1 {name=l67 sig_type=std_logic lab=vr}
C {lab_pin.sym} 1500 -50 0 1 {name=l68 sig_type=std_logic lab=vxr}
C {sky130_fd_pr/res_high_po_0p69.sym} 1700 -500 2 0 {name=RX1
L=57
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 1700 -400 2 0 {name=RX2
L=57
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 1700 -450 0 0 {name=l69 sig_type=std_logic lab=rx_1}
C {lab_pin.sym} 1740 -400 0 1 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 -550 0 1 {name=l71 sig_type=std_logic lab=vxr}
C {lab_pin.sym} 1700 -350 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1900 -500 2 0 {name=RO1
L=57
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 1900 -400 2 0 {name=RO2
L=57
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 1900 -300 2 0 {name=RO3
L=57
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 1900 -200 2 0 {name=RO4
L=57
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 1900 -100 2 0 {name=RO5
L=57
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 1900 0 2 0 {name=RO6
L=57
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 1900 -450 0 0 {name=l73 sig_type=std_logic lab=ro_1}
C {lab_pin.sym} 1900 -350 0 0 {name=l74 sig_type=std_logic lab=ro_2}
C {lab_pin.sym} 1900 -250 0 0 {name=l75 sig_type=std_logic lab=ro_3}
C {lab_pin.sym} 1900 -150 0 0 {name=l76 sig_type=std_logic lab=ro_4}
C {lab_pin.sym} 1900 -50 0 0 {name=l77 sig_type=std_logic lab=ro_5}
C {lab_pin.sym} 1940 0 0 1 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1900 -550 0 1 {name=l79 sig_type=std_logic lab=vxr}
C {sky130_fd_pr/res_high_po_0p69.sym} 2100 0 0 1 {name=RO7
L=57
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 2100 -100 0 1 {name=RO8
L=57
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 2100 -200 0 1 {name=RO9
L=57
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 2100 -300 0 1 {name=RO10
L=57
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 2100 -400 0 1 {name=RO11
L=57
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 2100 -500 0 1 {name=RO12
L=57
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 2100 -50 0 0 {name=l80 sig_type=std_logic lab=ro_7}
C {lab_pin.sym} 2100 -150 0 0 {name=l81 sig_type=std_logic lab=ro_8}
C {lab_pin.sym} 2100 -250 0 0 {name=l82 sig_type=std_logic lab=ro_9}
C {lab_pin.sym} 2100 -350 0 0 {name=l83 sig_type=std_logic lab=ro_10}
C {lab_pin.sym} 2100 -450 0 0 {name=l84 sig_type=std_logic lab=ro_11}
C {lab_pin.sym} 2140 0 0 1 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1900 60 0 0 {name=l86 sig_type=std_logic lab=ro_6}
C {sky130_fd_pr/res_high_po_0p69.sym} 2300 -500 2 0 {name=RO13
L=57
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 2300 -400 2 0 {name=RO14
L=57
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 2300 -300 2 0 {name=RO15
L=57
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 2300 -200 2 0 {name=RO16
L=57
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 2300 -100 2 0 {name=RO17
L=57
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 2300 0 2 0 {name=RO18
L=57
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 2300 -450 0 0 {name=l87 sig_type=std_logic lab=ro_13}
C {lab_pin.sym} 2300 -350 0 0 {name=l88 sig_type=std_logic lab=ro_14}
C {lab_pin.sym} 2300 -250 0 0 {name=l89 sig_type=std_logic lab=ro_15}
C {lab_pin.sym} 2300 -150 0 0 {name=l90 sig_type=std_logic lab=ro_16}
C {lab_pin.sym} 2300 -50 0 0 {name=l91 sig_type=std_logic lab=ro_17}
C {lab_pin.sym} 2340 0 0 1 {name=l92 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 -560 0 0 {name=l93 sig_type=std_logic lab=ro_12}
C {sky130_fd_pr/res_high_po_0p69.sym} 2500 0 0 1 {name=RO19
L=57
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 2500 -100 0 1 {name=RO20
L=57
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 2500 -200 0 1 {name=RO21
L=57
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 2500 -300 0 1 {name=RO22
L=57
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 2500 -400 0 1 {name=RO23
L=57
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 2500 -500 0 1 {name=RO24
L=57
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 2500 -50 0 0 {name=l94 sig_type=std_logic lab=ro_19}
C {lab_pin.sym} 2500 -150 0 0 {name=l95 sig_type=std_logic lab=ro_20}
C {lab_pin.sym} 2500 -250 0 0 {name=l96 sig_type=std_logic lab=ro_21}
C {lab_pin.sym} 2500 -350 0 0 {name=l97 sig_type=std_logic lab=ro_22}
C {lab_pin.sym} 2500 -450 0 0 {name=l98 sig_type=std_logic lab=ro_23}
C {lab_pin.sym} 2540 0 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2500 -550 0 1 {name=l100 sig_type=std_logic lab=vor}
C {lab_pin.sym} 2300 60 0 0 {name=l101 sig_type=std_logic lab=ro_18}
C {sky130_fd_pr/res_high_po_0p69.sym} 2700 -500 2 0 {name=RZ1
L=57
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 2740 -500 0 1 {name=l102 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2700 -550 0 1 {name=l103 sig_type=std_logic lab=vor}
C {lab_pin.sym} 2700 -450 0 1 {name=l104 sig_type=std_logic lab=vss}
