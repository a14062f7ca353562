v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -400 -200 -160 -200 {lab=xp}
N -160 -200 -160 -20 {lab=xp}
N -160 -20 -160 380 {lab=xp}
N -400 -160 -200 -160 {lab=xn}
N -200 -160 -200 180 {lab=xn}
N -200 180 -200 580 {lab=xn}
N -400 -120 -240 -120 {lab=yp}
N -240 -120 -240 20 {lab=yp}
N -240 20 -240 620 {lab=yp}
N -400 -80 -280 -80 {lab=yn}
N -280 -80 -280 220 {lab=yn}
N -280 220 -280 420 {lab=yn}
N -160 -20 -60 -20 {lab=xp}
N -240 20 -60 20 {lab=yp}
N -200 180 -60 180 {lab=xn}
N -280 220 -60 220 {lab=yn}
N -160 380 -60 380 {lab=xp}
N -280 420 -60 420 {lab=yn}
N -200 580 -60 580 {lab=xn}
N -240 620 -60 620 {lab=yp}
N 60 0 120 0 {lab=n1}
N 120 0 200 0 {lab=n1}
N 200 0 200 80 {lab=n1}
N 200 80 340 80 {lab=n1}
N 60 200 120 200 {lab=n2}
N 120 200 240 200 {lab=n2}
N 240 200 240 120 {lab=n2}
N 240 120 340 120 {lab=n2}
N 60 400 120 400 {lab=n3}
N 120 400 200 400 {lab=n3}
N 200 400 200 480 {lab=n3}
N 200 480 340 480 {lab=n3}
N 60 600 120 600 {lab=n4}
N 120 600 240 600 {lab=n4}
N 240 600 240 520 {lab=n4}
N 240 520 340 520 {lab=n4}
N 460 100 560 100 {lab=outn}
N 560 100 680 100 {lab=outn}
N 460 500 560 500 {lab=outp}
N 560 500 680 500 {lab=outp}
C {input_combiner.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} 0 -60 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 60 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 0 0 1 {name=l3 sig_type=std_logic lab=n1}
C {input_combiner.sym} 0 200 0 0 {name=x2}
C {lab_pin.sym} 0 140 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 260 0 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 200 0 1 {name=l6 sig_type=std_logic lab=n2}
C {input_combiner.sym} 0 400 0 0 {name=x3}
C {lab_pin.sym} 0 340 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 460 0 0 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 400 0 1 {name=l9 sig_type=std_logic lab=n3}
C {input_combiner.sym} 0 600 0 0 {name=x4}
C {lab_pin.sym} 0 540 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 660 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 600 0 1 {name=l12 sig_type=std_logic lab=n4}
C {output_combiner.sym} 400 100 0 0 {name=x5}
C {lab_pin.sym} 400 40 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 160 0 0 {name=l14 sig_type=std_logic lab=vss}
C {output_combiner.sym} 400 500 0 0 {name=x6}
C {lab_pin.sym} 400 440 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 560 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 530 0 0 {name=C1 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 560 560 0 0 {name=l17 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 130 0 0 {name=C2 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 560 160 0 0 {name=l18 sig_type=std_logic lab=vss}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=xp}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=xn}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=yp}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=yn}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=vcm}
C {opin.sym} 680 500 0 0 {name=p6 lab=outp}
C {opin.sym} 680 100 0 0 {name=p7 lab=outn}
C {iopin.sym} -400 720 0 1 {name=p8 lab=vdd}
C {iopin.sym} -400 760 0 1 {name=p9 lab=vss}
