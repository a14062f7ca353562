v {xschem version=3.4.5 file_version=1.2}
T {Written by `isoquart schematic` from design/bandgap.toml. Do not edit by hand.} -360 -460 0 0 0.4 0.4 {}
G {}
K {}
V {}
S {}
E {}
T {ports} -360 -360 0 0 0.4 0.4 {}
T {core} 0 -300 0 0 0.4 0.4 {}
T {amplifier} 450 -300 0 0 0.4 0.4 {}
T {start-up} 900 -300 0 0 0.4 0.4 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -260 0 0 {name=p2 lab=vss}
C {opin.sym} -300 -220 0 0 {name=p3 lab=vr}
C {opin.sym} -300 -180 0 0 {name=p4 lab=vxr}
C {opin.sym} -300 -140 0 0 {name=p5 lab=vor}
C {opin.sym} -300 -100 0 0 {name=p6 lab=pbias}
C {opin.sym} -300 -60 0 0 {name=p7 lab=hold}
C {bandgap_core.sym} 100 -100 0 0 {name=XCORE}
C {lab_pin.sym} 140 -240 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 140 40 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 -100 0 0 {name=l3 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 200 -190 0 1 {name=l4 sig_type=std_logic lab=ta}
C {lab_pin.sym} 200 -160 0 1 {name=l5 sig_type=std_logic lab=tb}
C {lab_pin.sym} 200 -130 0 1 {name=l6 sig_type=std_logic lab=tc}
C {lab_pin.sym} 200 -100 0 1 {name=l7 sig_type=std_logic lab=tr}
C {lab_pin.sym} 200 -70 0 1 {name=l8 sig_type=std_logic lab=vr}
C {lab_pin.sym} 200 -40 0 1 {name=l9 sig_type=std_logic lab=vxr}
C {lab_pin.sym} 200 -10 0 1 {name=l10 sig_type=std_logic lab=vor}
C {bandgap_amp.sym} 550 -100 0 0 {name=XAMP}
C {lab_pin.sym} 590 -165 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 590 -35 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 650 -115 0 1 {name=l13 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 450 -115 0 0 {name=l14 sig_type=std_logic lab=ta}
C {lab_pin.sym} 450 -85 0 0 {name=l15 sig_type=std_logic lab=tb}
C {lab_pin.sym} 650 -85 0 1 {name=l16 sig_type=std_logic lab=g1}
C {bandgap_startup.sym} 1000 -100 0 0 {name=XSTART}
C {lab_pin.sym} 1040 -180 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1040 -20 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 -130 0 0 {name=l19 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 900 -100 0 0 {name=l20 sig_type=std_logic lab=tr}
C {lab_pin.sym} 900 -70 0 0 {name=l21 sig_type=std_logic lab=tc}
C {lab_pin.sym} 1100 -115 0 1 {name=l22 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1100 -85 0 1 {name=l23 sig_type=std_logic lab=hold}
