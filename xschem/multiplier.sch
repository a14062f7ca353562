v {xschem version=3.4.5 file_version=1.2}
T {Written by `isoquart schematic`. Do not edit by hand.} -460 -360 0 0 0.4 0.4 {}
G {}
K {}
V {}
S {}
E {}
T {ports} -460 -260 0 0 0.4 0.4 {}
T {core} 0 -260 0 0 0.4 0.4 {}
T {replica} 450 -260 0 0 0.4 0.4 {}
T {bias} 900 -260 0 0 0.4 0.4 {}
N -20 -60 20 -60 {}
N -20 -30 20 -30 {}
N -20 0 20 0 {}
N -20 30 20 30 {}
N -20 60 20 60 {}
N 180 -20 220 -20 {}
N 180 20 220 20 {}
N 100 -120 100 -100 {}
N 100 100 100 120 {}
N 430 -60 470 -60 {}
N 430 -30 470 -30 {}
N 430 0 470 0 {}
N 430 30 470 30 {}
N 630 -40 670 -40 {}
N 630 0 670 0 {}
N 630 40 670 40 {}
N 550 -120 550 -100 {}
N 550 100 550 120 {}
N 1040 -100 1040 -80 {}
N 1040 80 1040 100 {}
N 1100 -30 1140 -30 {}
N 1100 0 1140 0 {}
N 1100 30 1140 30 {}
N 860 -30 900 -30 {}
N 860 0 900 0 {}
N 860 30 900 30 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=xp}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=xn}
C {ipin.sym} -400 -40 0 0 {name=p5 lab=yp}
C {ipin.sym} -400 0 0 0 {name=p6 lab=yn}
C {opin.sym} -400 40 0 0 {name=p7 lab=outp}
C {opin.sym} -400 80 0 0 {name=p8 lab=outn}
C {opin.sym} -400 120 0 0 {name=p9 lab=vcm}
C {multiplier_core.sym} 100 0 0 0 {name=XCORE}
C {lab_pin.sym} -20 -60 0 0 {name=l1 sig_type=std_logic lab=xp}
C {lab_pin.sym} -20 -30 0 0 {name=l2 sig_type=std_logic lab=xn}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=yp}
C {lab_pin.sym} -20 30 0 0 {name=l4 sig_type=std_logic lab=yn}
C {lab_pin.sym} -20 60 0 0 {name=l5 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 220 -20 0 1 {name=l6 sig_type=std_logic lab=outp}
C {lab_pin.sym} 220 20 0 1 {name=l7 sig_type=std_logic lab=outn}
C {lab_pin.sym} 100 -120 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 120 0 1 {name=l9 sig_type=std_logic lab=vss}
C {replica.sym} 550 0 0 0 {name=XREPLICA}
C {lab_pin.sym} 430 -60 0 0 {name=l10 sig_type=std_logic lab=rp}
C {lab_pin.sym} 430 -30 0 0 {name=l11 sig_type=std_logic lab=rn}
C {lab_pin.sym} 430 0 0 0 {name=l12 sig_type=std_logic lab=rp}
C {lab_pin.sym} 430 30 0 0 {name=l13 sig_type=std_logic lab=rn}
C {lab_pin.sym} 670 -40 0 1 {name=l14 sig_type=std_logic lab=routp}
C {lab_pin.sym} 670 0 0 1 {name=l15 sig_type=std_logic lab=routn}
C {lab_pin.sym} 670 40 0 1 {name=l16 sig_type=std_logic lab=rn1}
C {lab_pin.sym} 550 -120 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 550 120 0 1 {name=l18 sig_type=std_logic lab=vss}
C {bias.sym} 1000 0 0 0 {name=XBIAS}
C {lab_pin.sym} 1040 -100 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1040 100 0 1 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 -30 0 1 {name=l21 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1140 0 0 1 {name=l22 sig_type=std_logic lab=rp}
C {lab_pin.sym} 1140 30 0 1 {name=l23 sig_type=std_logic lab=rn}
C {lab_pin.sym} 860 -30 0 0 {name=l24 sig_type=std_logic lab=routp}
C {lab_pin.sym} 860 0 0 0 {name=l25 sig_type=std_logic lab=routn}
C {lab_pin.sym} 860 30 0 0 {name=l26 sig_type=std_logic lab=rn1}
