v {xschem version=3.4.5 file_version=1.2}
T {Written by `isoquart schematic`. Do not edit by hand.} -460 -360 0 0 0.4 0.4 {}
G {}
K {}
V {}
S {}
E {}
T {ports} -460 -260 0 0 0.4 0.4 {}
T {bandgap} 0 -260 0 0 0.4 0.4 {}
T {gain servo} 600 -260 0 0 0.4 0.4 {}
N 140 -130 140 -110 {}
N 140 110 140 130 {}
N 200 -60 240 -60 {}
N 200 -30 240 -30 {}
N 200 0 240 0 {}
N 200 30 240 30 {}
N 200 60 240 60 {}
N 740 -40 740 -20 {}
N 740 200 740 220 {}
N 560 30 600 30 {}
N 560 60 600 60 {}
N 800 45 840 45 {}
N 800 75 840 75 {}
N 800 105 840 105 {}
N 800 135 840 135 {}
N 560 90 600 90 {}
N 560 120 600 120 {}
N 560 150 600 150 {}
N 240 30 560 30 {}
N 240 60 560 60 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=vss}
C {opin.sym} -400 -120 0 0 {name=p3 lab=vcm}
C {opin.sym} -400 -80 0 0 {name=p4 lab=rp}
C {opin.sym} -400 -40 0 0 {name=p5 lab=rn}
C {ipin.sym} -400 0 0 0 {name=p6 lab=routp}
C {ipin.sym} -400 40 0 0 {name=p7 lab=routn}
C {ipin.sym} -400 80 0 0 {name=p8 lab=rn1}
C {bandgap.sym} 100 0 0 0 {name=XBANDGAP}
C {lab_pin.sym} 140 -130 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 140 130 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 -60 0 1 {name=l3 sig_type=std_logic lab=vr}
C {lab_pin.sym} 240 -30 0 1 {name=l4 sig_type=std_logic lab=vxr}
C {lab_pin.sym} 240 0 0 1 {name=l5 sig_type=std_logic lab=vor}
C {lab_pin.sym} 240 30 0 1 {name=l6 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 240 60 0 1 {name=l7 sig_type=std_logic lab=hold}
C {servo.sym} 700 90 0 0 {name=XSERVO}
C {lab_pin.sym} 740 -40 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 220 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 30 0 0 {name=l10 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 560 60 0 0 {name=l11 sig_type=std_logic lab=hold}
C {lab_pin.sym} 840 45 0 1 {name=l12 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 840 75 0 1 {name=l13 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 840 105 0 1 {name=l14 sig_type=std_logic lab=rp}
C {lab_pin.sym} 840 135 0 1 {name=l15 sig_type=std_logic lab=rn}
C {lab_pin.sym} 560 90 0 0 {name=l16 sig_type=std_logic lab=routp}
C {lab_pin.sym} 560 120 0 0 {name=l17 sig_type=std_logic lab=routn}
C {lab_pin.sym} 560 150 0 0 {name=l18 sig_type=std_logic lab=rn1}
