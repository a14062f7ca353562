v {xschem version=3.4.5 file_version=1.2}
T {Written by `isoquart schematic` from design/servo.toml. Do not edit by hand.} -460 -160 0 0 0.4 0.4 {}
G {}
K {}
V {}
S {}
E {}
T {ports} -460 -60 0 0 0.4 0.4 {}
T {nmos bias} -60 -60 0 0 0.4 0.4 {}
T {replica drive} 380 -60 0 0 0.4 0.4 {}
T {reference shift} 1260 -60 0 0 0.4 0.4 {}
T {cascode biases} 2140 -60 0 0 0.4 0.4 {}
T {amplifier pairs} 3020 -60 0 0 0.4 0.4 {}
T {folded cascode} 3460 -60 0 0 0.4 0.4 {}
T {loop capacitor and hold} 3900 -60 0 0 0.4 0.4 {}
T {headroom clamp} 4340 -60 0 0 0.4 0.4 {}
N 20 110 20 130 {}
N -60 80 -20 80 {}
N 20 30 20 50 {}
N 20 80 50 80 {}
N 50 30 50 80 {}
N 20 30 50 30 {}
N 20 190 20 210 {}
N -40 240 -20 240 {}
N -40 190 -40 240 {}
N -40 190 20 190 {}
N 20 270 20 290 {}
N 20 240 50 240 {}
N 50 240 50 290 {}
N 20 290 50 290 {}
N 460 110 460 130 {}
N 380 80 420 80 {}
N 460 30 460 50 {}
N 460 80 490 80 {}
N 490 30 490 80 {}
N 460 30 490 30 {}
N 460 270 460 290 {}
N 380 240 420 240 {}
N 460 190 460 210 {}
N 460 240 500 240 {}
N 440 410 440 420 {}
N 440 420 440 430 {}
N 440 490 440 500 {}
N 440 500 440 510 {}
N 440 570 440 580 {}
N 440 580 440 590 {}
N 440 330 440 350 {}
N 440 650 440 670 {}
N 460 380 480 380 {}
N 460 460 480 460 {}
N 460 540 480 540 {}
N 460 620 480 620 {}
N 480 380 480 460 {}
N 480 460 480 540 {}
N 480 540 480 620 {}
N 460 830 460 850 {}
N 380 800 420 800 {}
N 460 750 460 770 {}
N 460 800 490 800 {}
N 490 750 490 800 {}
N 460 750 490 750 {}
N 460 990 460 1010 {}
N 380 960 420 960 {}
N 460 910 460 930 {}
N 460 960 500 960 {}
N 460 1070 460 1090 {}
N 380 1120 420 1120 {}
N 460 1150 460 1170 {}
N 460 1120 500 1120 {}
N 460 1230 460 1250 {}
N 380 1280 420 1280 {}
N 460 1310 460 1330 {}
N 460 1280 490 1280 {}
N 490 1280 490 1330 {}
N 460 1330 490 1330 {}
N 900 30 900 50 {}
N 820 80 860 80 {}
N 900 110 900 130 {}
N 900 80 940 80 {}
N 900 190 900 210 {}
N 820 240 860 240 {}
N 900 270 900 290 {}
N 900 240 930 240 {}
N 930 240 930 290 {}
N 900 290 930 290 {}
N 1320 90 1320 100 {}
N 1320 100 1320 110 {}
N 1320 10 1320 30 {}
N 1320 170 1320 190 {}
N 1340 60 1360 60 {}
N 1340 140 1360 140 {}
N 1360 60 1360 140 {}
N 1320 250 1320 270 {}
N 1320 330 1320 350 {}
N 1340 300 1360 300 {}
N 1560 250 1560 270 {}
N 1560 330 1560 350 {}
N 1580 300 1600 300 {}
N 1320 250 1560 250 {}
N 1320 350 1560 350 {}
N 1320 410 1320 430 {}
N 1320 490 1320 510 {}
N 1340 460 1360 460 {}
N 1560 410 1560 430 {}
N 1560 490 1560 510 {}
N 1580 460 1600 460 {}
N 1320 410 1560 410 {}
N 1320 510 1560 510 {}
N 1320 570 1320 590 {}
N 1320 650 1320 670 {}
N 1340 620 1360 620 {}
N 1560 570 1560 590 {}
N 1560 650 1560 670 {}
N 1580 620 1600 620 {}
N 1320 570 1560 570 {}
N 1320 670 1560 670 {}
N 1320 730 1320 750 {}
N 1320 810 1320 830 {}
N 1340 780 1360 780 {}
N 1560 730 1560 750 {}
N 1560 810 1560 830 {}
N 1580 780 1600 780 {}
N 1320 730 1560 730 {}
N 1320 830 1560 830 {}
N 1320 890 1320 910 {}
N 1320 970 1320 990 {}
N 1340 940 1360 940 {}
N 1560 890 1560 910 {}
N 1560 970 1560 990 {}
N 1580 940 1600 940 {}
N 1320 890 1560 890 {}
N 1320 990 1560 990 {}
N 1320 1050 1320 1070 {}
N 1320 1130 1320 1150 {}
N 1340 1100 1360 1100 {}
N 1560 1050 1560 1070 {}
N 1560 1130 1560 1150 {}
N 1580 1100 1600 1100 {}
N 1320 1050 1560 1050 {}
N 1320 1150 1560 1150 {}
N 1340 1230 1340 1250 {}
N 1260 1280 1300 1280 {}
N 1340 1310 1340 1330 {}
N 1340 1280 1380 1280 {}
N 1780 30 1780 50 {}
N 1700 80 1740 80 {}
N 1780 110 1780 130 {}
N 1780 80 1810 80 {}
N 1810 80 1810 130 {}
N 1780 130 1810 130 {}
N 2200 90 2200 100 {}
N 2200 100 2200 110 {}
N 2200 170 2200 180 {}
N 2200 180 2200 190 {}
N 2200 250 2200 260 {}
N 2200 260 2200 270 {}
N 2200 330 2200 340 {}
N 2200 340 2200 350 {}
N 2200 410 2200 420 {}
N 2200 420 2200 430 {}
N 2200 490 2200 500 {}
N 2200 500 2200 510 {}
N 2200 10 2200 30 {}
N 2200 570 2200 590 {}
N 2220 60 2240 60 {}
N 2220 140 2240 140 {}
N 2220 220 2240 220 {}
N 2220 300 2240 300 {}
N 2220 380 2240 380 {}
N 2220 460 2240 460 {}
N 2220 540 2240 540 {}
N 2240 60 2240 140 {}
N 2240 140 2240 220 {}
N 2240 220 2240 300 {}
N 2240 300 2240 380 {}
N 2240 380 2240 460 {}
N 2240 460 2240 540 {}
N 2220 750 2220 770 {}
N 2160 720 2180 720 {}
N 2160 720 2160 770 {}
N 2160 770 2220 770 {}
N 2220 670 2220 690 {}
N 2220 720 2260 720 {}
N 2220 830 2220 850 {}
N 2140 880 2180 880 {}
N 2220 910 2220 930 {}
N 2220 880 2250 880 {}
N 2250 880 2250 930 {}
N 2220 930 2250 930 {}
N 2640 90 2640 100 {}
N 2640 100 2640 110 {}
N 2640 170 2640 180 {}
N 2640 180 2640 190 {}
N 2640 250 2640 260 {}
N 2640 260 2640 270 {}
N 2640 330 2640 340 {}
N 2640 340 2640 350 {}
N 2640 410 2640 420 {}
N 2640 420 2640 430 {}
N 2640 10 2640 30 {}
N 2640 490 2640 510 {}
N 2660 60 2680 60 {}
N 2660 140 2680 140 {}
N 2660 220 2680 220 {}
N 2660 300 2680 300 {}
N 2660 380 2680 380 {}
N 2660 460 2680 460 {}
N 2680 60 2680 140 {}
N 2680 140 2680 220 {}
N 2680 220 2680 300 {}
N 2680 300 2680 380 {}
N 2680 380 2680 460 {}
N 2660 670 2660 690 {}
N 2580 640 2620 640 {}
N 2660 590 2660 610 {}
N 2660 640 2690 640 {}
N 2690 590 2690 640 {}
N 2660 590 2690 590 {}
N 2660 750 2660 770 {}
N 2600 800 2620 800 {}
N 2600 750 2600 800 {}
N 2600 750 2660 750 {}
N 2660 830 2660 850 {}
N 2660 800 2700 800 {}
N 3100 30 3100 50 {}
N 3020 80 3060 80 {}
N 3100 110 3100 130 {}
N 3100 80 3130 80 {}
N 3130 80 3130 130 {}
N 3100 130 3130 130 {}
N 3100 190 3100 210 {}
N 3020 240 3060 240 {}
N 3100 270 3100 290 {}
N 3100 240 3140 240 {}
N 3100 350 3100 370 {}
N 3020 400 3060 400 {}
N 3100 430 3100 450 {}
N 3100 400 3140 400 {}
N 3100 510 3100 530 {}
N 3020 560 3060 560 {}
N 3100 590 3100 610 {}
N 3100 560 3130 560 {}
N 3130 560 3130 610 {}
N 3100 610 3130 610 {}
N 3100 670 3100 690 {}
N 3020 720 3060 720 {}
N 3100 750 3100 770 {}
N 3100 720 3140 720 {}
N 3100 830 3100 850 {}
N 3020 880 3060 880 {}
N 3100 910 3100 930 {}
N 3100 880 3140 880 {}
N 3540 110 3540 130 {}
N 3460 80 3500 80 {}
N 3540 30 3540 50 {}
N 3540 80 3570 80 {}
N 3570 30 3570 80 {}
N 3540 30 3570 30 {}
N 3540 270 3540 290 {}
N 3460 240 3500 240 {}
N 3540 190 3540 210 {}
N 3540 240 3570 240 {}
N 3570 190 3570 240 {}
N 3540 190 3570 190 {}
N 3540 430 3540 450 {}
N 3460 400 3500 400 {}
N 3540 350 3540 370 {}
N 3540 400 3580 400 {}
N 3540 590 3540 610 {}
N 3460 560 3500 560 {}
N 3540 510 3540 530 {}
N 3540 560 3580 560 {}
N 3540 670 3540 690 {}
N 3460 720 3500 720 {}
N 3540 750 3540 770 {}
N 3540 720 3580 720 {}
N 3540 830 3540 850 {}
N 3460 880 3500 880 {}
N 3540 910 3540 930 {}
N 3540 880 3580 880 {}
N 3540 990 3540 1010 {}
N 3460 1040 3500 1040 {}
N 3540 1070 3540 1090 {}
N 3540 1040 3570 1040 {}
N 3570 1040 3570 1090 {}
N 3540 1090 3570 1090 {}
N 3540 1150 3540 1170 {}
N 3460 1200 3500 1200 {}
N 3540 1230 3540 1250 {}
N 3540 1200 3570 1200 {}
N 3570 1200 3570 1250 {}
N 3540 1250 3570 1250 {}
N 3960 10 3960 30 {}
N 3960 90 3960 110 {}
N 3980 190 3980 210 {}
N 3900 240 3940 240 {}
N 3980 270 3980 290 {}
N 3980 240 4020 240 {}
N 3980 430 3980 450 {}
N 3900 400 3940 400 {}
N 3980 350 3980 370 {}
N 3980 400 4010 400 {}
N 4010 350 4010 400 {}
N 3980 350 4010 350 {}
N 3980 510 3980 530 {}
N 3920 560 3940 560 {}
N 3920 510 3920 560 {}
N 3920 510 3980 510 {}
N 3980 590 3980 610 {}
N 3980 560 4010 560 {}
N 4010 560 4010 610 {}
N 3980 610 4010 610 {}
N 4420 110 4420 130 {}
N 4340 80 4380 80 {}
N 4420 30 4420 50 {}
N 4420 80 4450 80 {}
N 4450 30 4450 80 {}
N 4420 30 4450 30 {}
N 4400 250 4400 260 {}
N 4400 260 4400 270 {}
N 4400 170 4400 190 {}
N 4400 330 4400 350 {}
N 4420 220 4440 220 {}
N 4420 300 4440 300 {}
N 4440 220 4440 300 {}
N 4420 430 4420 450 {}
N 4360 480 4380 480 {}
N 4360 430 4360 480 {}
N 4360 430 4420 430 {}
N 4420 510 4420 530 {}
N 4420 480 4450 480 {}
N 4450 480 4450 530 {}
N 4420 530 4450 530 {}
N 4420 670 4420 690 {}
N 4340 640 4380 640 {}
N 4420 590 4420 610 {}
N 4420 640 4450 640 {}
N 4450 590 4450 640 {}
N 4420 590 4450 590 {}
N 4420 830 4420 850 {}
N 4340 800 4380 800 {}
N 4420 750 4420 770 {}
N 4420 800 4450 800 {}
N 4450 750 4450 800 {}
N 4420 750 4450 750 {}
N 4420 990 4420 1010 {}
N 4340 960 4380 960 {}
N 4420 910 4420 930 {}
N 4420 960 4450 960 {}
N 4450 910 4450 960 {}
N 4420 910 4450 910 {}
N 4420 1070 4420 1090 {}
N 4360 1120 4380 1120 {}
N 4360 1070 4360 1120 {}
N 4360 1070 4420 1070 {}
N 4420 1150 4420 1170 {}
N 4420 1120 4450 1120 {}
N 4450 1120 4450 1170 {}
N 4420 1170 4450 1170 {}
N 4420 1230 4420 1250 {}
N 4340 1280 4380 1280 {}
N 4420 1310 4420 1330 {}
N 4420 1280 4450 1280 {}
N 4450 1280 4450 1330 {}
N 4420 1330 4450 1330 {}
N 4860 30 4860 50 {}
N 4800 80 4820 80 {}
N 4800 30 4800 80 {}
N 4800 30 4860 30 {}
N 4860 110 4860 130 {}
N 4860 80 4890 80 {}
N 4890 80 4890 130 {}
N 4860 130 4890 130 {}
N 4860 190 4860 210 {}
N 4780 240 4820 240 {}
N 4860 270 4860 290 {}
N 4860 240 4890 240 {}
N 4890 240 4890 290 {}
N 4860 290 4890 290 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=pbias}
C {ipin.sym} -400 120 0 0 {name=p4 lab=hold}
C {opin.sym} -400 160 0 0 {name=p5 lab=vcm}
C {opin.sym} -400 200 0 0 {name=p6 lab=vo}
C {opin.sym} -400 240 0 0 {name=p7 lab=rp}
C {opin.sym} -400 280 0 0 {name=p8 lab=rn}
C {ipin.sym} -400 320 0 0 {name=p9 lab=routp}
C {ipin.sym} -400 360 0 0 {name=p10 lab=routn}
C {ipin.sym} -400 400 0 0 {name=p11 lab=rn1}
C {sky130_fd_pr/pfet_01v8.sym} 0 80 0 0 {name=PB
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
C {lab_pin.sym} 20 130 0 1 {name=l1 sig_type=std_logic lab=nb}
C {lab_pin.sym} -60 80 0 0 {name=l2 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 50 30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=NB
L=4
W=12
nf=1
mult=1
ad=3.48
pd=24.58
as=3.48
ps=24.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 190 0 1 {name=l4 sig_type=std_logic lab=nb}
C {lab_pin.sym} 50 290 0 1 {name=l5 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 440 80 0 0 {name=PX
L=12
W=11
nf=1
mult=1
ad=3.19
pd=22.58
as=3.19
ps=22.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 460 130 0 1 {name=l6 sig_type=std_logic lab=px}
C {lab_pin.sym} 380 80 0 0 {name=l7 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 490 30 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 440 240 0 0 {name=PXC
L=2
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 460 290 0 1 {name=l9 sig_type=std_logic lab=rp}
C {lab_pin.sym} 380 240 0 0 {name=l10 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 460 190 0 1 {name=l11 sig_type=std_logic lab=px}
C {lab_pin.sym} 500 240 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po_0p69.sym} 440 380 2 0 {name=RX1
L=57
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 440 460 2 0 {name=RX2
L=57
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 440 540 2 0 {name=RX3
L=57
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 440 620 2 0 {name=RX4
L=57
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 440 420 0 0 {name=l13 sig_type=std_logic lab=rx1}
C {lab_pin.sym} 440 500 0 0 {name=l14 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 440 580 0 0 {name=l15 sig_type=std_logic lab=rx2}
C {lab_pin.sym} 440 330 0 1 {name=l16 sig_type=std_logic lab=rp}
C {lab_pin.sym} 440 670 0 1 {name=l17 sig_type=std_logic lab=rn}
C {lab_pin.sym} 480 620 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 440 800 0 0 {name=PXD
L=12
W=11
nf=1
mult=1
ad=3.19
pd=22.58
as=3.19
ps=22.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 460 850 0 1 {name=l19 sig_type=std_logic lab=pxd}
C {lab_pin.sym} 380 800 0 0 {name=l20 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 490 750 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 440 960 0 0 {name=PXDC
L=2
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 460 1010 0 1 {name=l22 sig_type=std_logic lab=nx}
C {lab_pin.sym} 380 960 0 0 {name=l23 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 460 910 0 1 {name=l24 sig_type=std_logic lab=pxd}
C {lab_pin.sym} 500 960 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 440 1120 0 0 {name=NXDC
L=2
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 460 1070 0 1 {name=l26 sig_type=std_logic lab=nx}
C {lab_pin.sym} 380 1120 0 0 {name=l27 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 460 1170 0 1 {name=l28 sig_type=std_logic lab=nxd}
C {lab_pin.sym} 500 1120 0 1 {name=l29 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 440 1280 0 0 {name=NXD
L=16
W=8
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 460 1230 0 1 {name=l30 sig_type=std_logic lab=nxd}
C {lab_pin.sym} 380 1280 0 0 {name=l31 sig_type=std_logic lab=nx}
C {lab_pin.sym} 490 1330 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 880 80 0 0 {name=NXC
L=2
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 900 30 0 1 {name=l33 sig_type=std_logic lab=rn}
C {lab_pin.sym} 820 80 0 0 {name=l34 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 900 130 0 1 {name=l35 sig_type=std_logic lab=nxs}
C {lab_pin.sym} 940 80 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 880 240 0 0 {name=NX
L=16
W=8
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 900 190 0 1 {name=l37 sig_type=std_logic lab=nxs}
C {lab_pin.sym} 820 240 0 0 {name=l38 sig_type=std_logic lab=nx}
C {lab_pin.sym} 930 290 0 1 {name=l39 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1320 60 2 0 {name=RT1
L=57
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 1320 140 2 0 {name=RT2
L=57
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 1320 100 0 0 {name=l40 sig_type=std_logic lab=rt1}
C {lab_pin.sym} 1320 10 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 190 0 1 {name=l42 sig_type=std_logic lab=refp}
C {lab_pin.sym} 1360 140 0 1 {name=l43 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1320 300 2 0 {name=RO0
L=57
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 1360 300 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1560 300 2 0 {name=RO1
L=57
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 1600 300 0 1 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 250 0 0 {name=l46 sig_type=std_logic lab=refp}
C {lab_pin.sym} 1320 350 0 0 {name=l47 sig_type=std_logic lab=refn}
C {sky130_fd_pr/res_high_po_0p69.sym} 1320 460 2 0 {name=RO2
L=57
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 1360 460 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1560 460 2 0 {name=RO3
L=57
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 1600 460 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 410 0 0 {name=l50 sig_type=std_logic lab=refp}
C {lab_pin.sym} 1320 510 0 0 {name=l51 sig_type=std_logic lab=refn}
C {sky130_fd_pr/res_high_po_0p69.sym} 1320 620 2 0 {name=RO4
L=57
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 1360 620 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1560 620 2 0 {name=RO5
L=57
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 1600 620 0 1 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 570 0 0 {name=l54 sig_type=std_logic lab=refp}
C {lab_pin.sym} 1320 670 0 0 {name=l55 sig_type=std_logic lab=refn}
C {sky130_fd_pr/res_high_po_0p69.sym} 1320 780 2 0 {name=RO6
L=57
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 1360 780 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1560 780 2 0 {name=RO7
L=57
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 1600 780 0 1 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 730 0 0 {name=l58 sig_type=std_logic lab=refp}
C {lab_pin.sym} 1320 830 0 0 {name=l59 sig_type=std_logic lab=refn}
C {sky130_fd_pr/res_high_po_0p69.sym} 1320 940 2 0 {name=RO8
L=57
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 1360 940 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1560 940 2 0 {name=RO9
L=57
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 1600 940 0 1 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 890 0 0 {name=l62 sig_type=std_logic lab=refp}
C {lab_pin.sym} 1320 990 0 0 {name=l63 sig_type=std_logic lab=refn}
C {sky130_fd_pr/res_high_po_0p69.sym} 1320 1100 2 0 {name=RO10
L=57
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 1360 1100 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1560 1100 2 0 {name=RO11
L=57
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 1600 1100 0 1 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 1050 0 0 {name=l66 sig_type=std_logic lab=refp}
C {lab_pin.sym} 1320 1150 0 0 {name=l67 sig_type=std_logic lab=refn}
C {sky130_fd_pr/nfet_01v8.sym} 1320 1280 0 0 {name=NRC
L=2
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1340 1230 0 1 {name=l68 sig_type=std_logic lab=refn}
C {lab_pin.sym} 1260 1280 0 0 {name=l69 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1340 1330 0 1 {name=l70 sig_type=std_logic lab=nrs}
C {lab_pin.sym} 1380 1280 0 1 {name=l71 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1760 80 0 0 {name=NR
L=4
W=10.5
nf=1
mult=1
ad=3.045
pd=21.58
as=3.045
ps=21.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1780 30 0 1 {name=l72 sig_type=std_logic lab=nrs}
C {lab_pin.sym} 1700 80 0 0 {name=l73 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1810 130 0 1 {name=l74 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2200 60 2 0 {name=RBP0
L=57
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 2200 140 2 0 {name=RBP1
L=57
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 2200 220 2 0 {name=RBP2
L=57
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 2200 300 2 0 {name=RBP3
L=57
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 2200 380 2 0 {name=RBP4
L=57
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 2200 460 2 0 {name=RBP5
L=57
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 2200 540 2 0 {name=RBP6
L=57
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 2200 100 0 0 {name=l75 sig_type=std_logic lab=bp1}
C {lab_pin.sym} 2200 180 0 0 {name=l76 sig_type=std_logic lab=bp2}
C {lab_pin.sym} 2200 260 0 0 {name=l77 sig_type=std_logic lab=bp3}
C {lab_pin.sym} 2200 340 0 0 {name=l78 sig_type=std_logic lab=bp4}
C {lab_pin.sym} 2200 420 0 0 {name=l79 sig_type=std_logic lab=bp5}
C {lab_pin.sym} 2200 500 0 0 {name=l80 sig_type=std_logic lab=bp6}
C {lab_pin.sym} 2200 10 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2200 590 0 1 {name=l82 sig_type=std_logic lab=bps}
C {lab_pin.sym} 2240 540 0 1 {name=l83 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 720 0 0 {name=PBP
L=2
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2220 770 0 1 {name=l84 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2220 670 0 1 {name=l85 sig_type=std_logic lab=bps}
C {lab_pin.sym} 2260 720 0 1 {name=l86 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 880 0 0 {name=NBP
L=4
W=6
nf=1
mult=1
ad=1.74
pd=12.58
as=1.74
ps=12.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2220 830 0 1 {name=l87 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2140 880 0 0 {name=l88 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2250 930 0 1 {name=l89 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2640 60 2 0 {name=RBN0
L=57
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 2640 140 2 0 {name=RBN1
L=57
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 2640 220 2 0 {name=RBN2
L=57
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 2640 300 2 0 {name=RBN3
L=57
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 2640 380 2 0 {name=RBN4
L=57
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 2640 460 2 0 {name=RBN5
L=57
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 2640 100 0 0 {name=l90 sig_type=std_logic lab=bn1}
C {lab_pin.sym} 2640 180 0 0 {name=l91 sig_type=std_logic lab=bn2}
C {lab_pin.sym} 2640 260 0 0 {name=l92 sig_type=std_logic lab=bn3}
C {lab_pin.sym} 2640 340 0 0 {name=l93 sig_type=std_logic lab=bn4}
C {lab_pin.sym} 2640 420 0 0 {name=l94 sig_type=std_logic lab=bn5}
C {lab_pin.sym} 2640 10 0 1 {name=l95 sig_type=std_logic lab=bns}
C {lab_pin.sym} 2640 510 0 1 {name=l96 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2680 460 0 1 {name=l97 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2640 640 0 0 {name=PBN
L=12
W=12
nf=1
mult=1
ad=3.48
pd=24.58
as=3.48
ps=24.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2660 690 0 1 {name=l98 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2580 640 0 0 {name=l99 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2690 590 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2640 800 0 0 {name=NBN
L=2
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2660 750 0 1 {name=l101 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2660 850 0 1 {name=l102 sig_type=std_logic lab=bns}
C {lab_pin.sym} 2700 800 0 1 {name=l103 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3080 80 0 0 {name=NTA
L=4
W=12
nf=1
mult=1
ad=3.48
pd=24.58
as=3.48
ps=24.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3100 30 0 1 {name=l104 sig_type=std_logic lab=ta}
C {lab_pin.sym} 3020 80 0 0 {name=l105 sig_type=std_logic lab=nb}
C {lab_pin.sym} 3130 130 0 1 {name=l106 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3080 240 0 0 {name=NA1
L=4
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
C {lab_pin.sym} 3100 190 0 1 {name=l107 sig_type=std_logic lab=f2}
C {lab_pin.sym} 3020 240 0 0 {name=l108 sig_type=std_logic lab=routp}
C {lab_pin.sym} 3100 290 0 1 {name=l109 sig_type=std_logic lab=ta}
C {lab_pin.sym} 3140 240 0 1 {name=l110 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3080 400 0 0 {name=NA2
L=4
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
C {lab_pin.sym} 3100 350 0 1 {name=l111 sig_type=std_logic lab=f1}
C {lab_pin.sym} 3020 400 0 0 {name=l112 sig_type=std_logic lab=routn}
C {lab_pin.sym} 3100 450 0 1 {name=l113 sig_type=std_logic lab=ta}
C {lab_pin.sym} 3140 400 0 1 {name=l114 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3080 560 0 0 {name=NTB
L=4
W=12
nf=1
mult=1
ad=3.48
pd=24.58
as=3.48
ps=24.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3100 510 0 1 {name=l115 sig_type=std_logic lab=tb}
C {lab_pin.sym} 3020 560 0 0 {name=l116 sig_type=std_logic lab=nb}
C {lab_pin.sym} 3130 610 0 1 {name=l117 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3080 720 0 0 {name=NB1
L=4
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
C {lab_pin.sym} 3100 670 0 1 {name=l118 sig_type=std_logic lab=f1}
C {lab_pin.sym} 3020 720 0 0 {name=l119 sig_type=std_logic lab=refp}
C {lab_pin.sym} 3100 770 0 1 {name=l120 sig_type=std_logic lab=tb}
C {lab_pin.sym} 3140 720 0 1 {name=l121 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3080 880 0 0 {name=NB2
L=4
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
C {lab_pin.sym} 3100 830 0 1 {name=l122 sig_type=std_logic lab=f2}
C {lab_pin.sym} 3020 880 0 0 {name=l123 sig_type=std_logic lab=refn}
C {lab_pin.sym} 3100 930 0 1 {name=l124 sig_type=std_logic lab=tb}
C {lab_pin.sym} 3140 880 0 1 {name=l125 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3520 80 0 0 {name=PS1
L=12
W=36
nf=1
mult=1
ad=10.44
pd=72.58
as=10.44
ps=72.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3540 130 0 1 {name=l126 sig_type=std_logic lab=f1}
C {lab_pin.sym} 3460 80 0 0 {name=l127 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 3570 30 0 1 {name=l128 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3520 240 0 0 {name=PS2
L=12
W=36
nf=1
mult=1
ad=10.44
pd=72.58
as=10.44
ps=72.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3540 290 0 1 {name=l129 sig_type=std_logic lab=f2}
C {lab_pin.sym} 3460 240 0 0 {name=l130 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 3570 190 0 1 {name=l131 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3520 400 0 0 {name=PC1
L=2
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3540 450 0 1 {name=l132 sig_type=std_logic lab=d1}
C {lab_pin.sym} 3460 400 0 0 {name=l133 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 3540 350 0 1 {name=l134 sig_type=std_logic lab=f1}
C {lab_pin.sym} 3580 400 0 1 {name=l135 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3520 560 0 0 {name=PC2
L=2
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3540 610 0 1 {name=l136 sig_type=std_logic lab=vo}
C {lab_pin.sym} 3460 560 0 0 {name=l137 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 3540 510 0 1 {name=l138 sig_type=std_logic lab=f2}
C {lab_pin.sym} 3580 560 0 1 {name=l139 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3520 720 0 0 {name=NC1
L=2
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3540 670 0 1 {name=l140 sig_type=std_logic lab=d1}
C {lab_pin.sym} 3460 720 0 0 {name=l141 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 3540 770 0 1 {name=l142 sig_type=std_logic lab=m1}
C {lab_pin.sym} 3580 720 0 1 {name=l143 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3520 880 0 0 {name=NC2
L=2
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3540 830 0 1 {name=l144 sig_type=std_logic lab=vo}
C {lab_pin.sym} 3460 880 0 0 {name=l145 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 3540 930 0 1 {name=l146 sig_type=std_logic lab=m2}
C {lab_pin.sym} 3580 880 0 1 {name=l147 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3520 1040 0 0 {name=NM1
L=8
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3540 990 0 1 {name=l148 sig_type=std_logic lab=m1}
C {lab_pin.sym} 3460 1040 0 0 {name=l149 sig_type=std_logic lab=d1}
C {lab_pin.sym} 3570 1090 0 1 {name=l150 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3520 1200 0 0 {name=NM2
L=8
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3540 1150 0 1 {name=l151 sig_type=std_logic lab=m2}
C {lab_pin.sym} 3460 1200 0 0 {name=l152 sig_type=std_logic lab=d1}
C {lab_pin.sym} 3570 1250 0 1 {name=l153 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3960 60 0 0 {name=CL
model=cap_mim_m3_1
W=22
L=22
MF=1
spiceprefix=X}
C {lab_pin.sym} 3960 10 0 1 {name=l154 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 3960 110 0 1 {name=l155 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3960 240 0 0 {name=NH
L=2
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3980 190 0 1 {name=l156 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 3900 240 0 0 {name=l157 sig_type=std_logic lab=hold}
C {lab_pin.sym} 3980 290 0 1 {name=l158 sig_type=std_logic lab=vpre}
C {lab_pin.sym} 4020 240 0 1 {name=l159 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3960 400 0 0 {name=PPR
L=12
W=12
nf=1
mult=1
ad=3.48
pd=24.58
as=3.48
ps=24.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3980 450 0 1 {name=l160 sig_type=std_logic lab=vpre}
C {lab_pin.sym} 3900 400 0 0 {name=l161 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 4010 350 0 1 {name=l162 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3960 560 0 0 {name=NPR
L=3.96
W=1.31
nf=1
mult=1
ad=0.3799
pd=3.2
as=0.3799
ps=3.2
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3980 510 0 1 {name=l163 sig_type=std_logic lab=vpre}
C {lab_pin.sym} 4010 610 0 1 {name=l164 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4400 80 0 0 {name=PCR
L=12
W=16
nf=1
mult=1
ad=4.64
pd=32.58
as=4.64
ps=32.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 4420 130 0 1 {name=l165 sig_type=std_logic lab=vcl}
C {lab_pin.sym} 4340 80 0 0 {name=l166 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 4450 30 0 1 {name=l167 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po_0p69.sym} 4400 220 2 0 {name=RCR0
L=57
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 4400 300 2 0 {name=RCR1
L=57
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 4400 260 0 0 {name=l168 sig_type=std_logic lab=rc1}
C {lab_pin.sym} 4400 170 0 1 {name=l169 sig_type=std_logic lab=vcl}
C {lab_pin.sym} 4400 350 0 1 {name=l170 sig_type=std_logic lab=vcr}
C {lab_pin.sym} 4440 300 0 1 {name=l171 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4400 480 0 0 {name=NCR
L=3.67
W=0.5
nf=1
mult=96
ad=0.0725
pd=0.79
as=0.0740104
ps=0.806458
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 4420 430 0 1 {name=l172 sig_type=std_logic lab=vcr}
C {lab_pin.sym} 4450 530 0 1 {name=l173 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4400 640 0 0 {name=PQT
L=12
W=6
nf=1
mult=1
ad=1.74
pd=12.58
as=1.74
ps=12.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 4420 690 0 1 {name=l174 sig_type=std_logic lab=qs}
C {lab_pin.sym} 4340 640 0 0 {name=l175 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 4450 590 0 1 {name=l176 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4400 800 0 0 {name=PQ1
L=4
W=8
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 4420 850 0 1 {name=l177 sig_type=std_logic lab=c1}
C {lab_pin.sym} 4340 800 0 0 {name=l178 sig_type=std_logic lab=rn1}
C {lab_pin.sym} 4450 750 0 1 {name=l179 sig_type=std_logic lab=qs}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4400 960 0 0 {name=PQ2
L=4
W=8
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 4420 1010 0 1 {name=l180 sig_type=std_logic lab=q1}
C {lab_pin.sym} 4340 960 0 0 {name=l181 sig_type=std_logic lab=vcl}
C {lab_pin.sym} 4450 910 0 1 {name=l182 sig_type=std_logic lab=qs}
C {sky130_fd_pr/nfet_01v8.sym} 4400 1120 0 0 {name=NQ1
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 4420 1070 0 1 {name=l183 sig_type=std_logic lab=q1}
C {lab_pin.sym} 4450 1170 0 1 {name=l184 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4400 1280 0 0 {name=NQ2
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 4420 1230 0 1 {name=l185 sig_type=std_logic lab=c1}
C {lab_pin.sym} 4340 1280 0 0 {name=l186 sig_type=std_logic lab=q1}
C {lab_pin.sym} 4450 1330 0 1 {name=l187 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4840 80 0 0 {name=ND
L=1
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
C {lab_pin.sym} 4860 30 0 1 {name=l188 sig_type=std_logic lab=c1}
C {lab_pin.sym} 4890 130 0 1 {name=l189 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4840 240 0 0 {name=NK
L=1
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
C {lab_pin.sym} 4860 190 0 1 {name=l190 sig_type=std_logic lab=routn}
C {lab_pin.sym} 4780 240 0 0 {name=l191 sig_type=std_logic lab=c1}
C {lab_pin.sym} 4890 290 0 1 {name=l192 sig_type=std_logic lab=vss}
