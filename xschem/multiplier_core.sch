v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {input_combiner.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -60 -20 0 0 {name=l1 sig_type=std_logic lab=xp}
C {lab_pin.sym} -60 20 0 0 {name=l2 sig_type=std_logic lab=yp}
C {lab_pin.sym} 60 0 0 0 {name=l3 sig_type=std_logic lab=n1}
C {lab_pin.sym} 0 -60 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 60 0 0 {name=l5 sig_type=std_logic lab=vss}
C {input_combiner.sym} 0 200 0 0 {name=x2}
C {lab_pin.sym} -60 180 0 0 {name=l6 sig_type=std_logic lab=xn}
C {lab_pin.sym} -60 220 0 0 {name=l7 sig_type=std_logic lab=yn}
C {lab_pin.sym} 60 200 0 0 {name=l8 sig_type=std_logic lab=n2}
C {lab_pin.sym} 0 140 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 260 0 0 {name=l10 sig_type=std_logic lab=vss}
C {input_combiner.sym} 0 400 0 0 {name=x3}
C {lab_pin.sym} -60 380 0 0 {name=l11 sig_type=std_logic lab=xp}
C {lab_pin.sym} -60 420 0 0 {name=l12 sig_type=std_logic lab=yn}
C {lab_pin.sym} 60 400 0 0 {name=l13 sig_type=std_logic lab=n3}
C {lab_pin.sym} 0 340 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 460 0 0 {name=l15 sig_type=std_logic lab=vss}
C {input_combiner.sym} 0 600 0 0 {name=x4}
C {lab_pin.sym} -60 580 0 0 {name=l16 sig_type=std_logic lab=xn}
C {lab_pin.sym} -60 620 0 0 {name=l17 sig_type=std_logic lab=yp}
C {lab_pin.sym} 60 600 0 0 {name=l18 sig_type=std_logic lab=n4}
C {lab_pin.sym} 0 540 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 660 0 0 {name=l20 sig_type=std_logic lab=vss}
C {output_combiner.sym} 400 0 0 0 {name=x5}
C {lab_pin.sym} 340 -20 0 0 {name=l21 sig_type=std_logic lab=n1}
C {lab_pin.sym} 340 20 0 0 {name=l22 sig_type=std_logic lab=n2}
C {lab_pin.sym} 460 0 0 0 {name=l23 sig_type=std_logic lab=outn}
C {lab_pin.sym} 400 -60 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 60 0 0 {name=l25 sig_type=std_logic lab=vss}
C {output_combiner.sym} 400 200 0 0 {name=x6}
C {lab_pin.sym} 340 180 0 0 {name=l26 sig_type=std_logic lab=n3}
C {lab_pin.sym} 340 220 0 0 {name=l27 sig_type=std_logic lab=n4}
C {lab_pin.sym} 460 200 0 0 {name=l28 sig_type=std_logic lab=outp}
C {lab_pin.sym} 400 140 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 260 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 0 0 0 {name=C1 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=l31 sig_type=std_logic lab=outp}
C {lab_pin.sym} 700 30 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 850 0 0 0 {name=C2 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 850 -30 0 0 {name=l33 sig_type=std_logic lab=outn}
C {lab_pin.sym} 850 30 0 0 {name=l34 sig_type=std_logic lab=vss}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=xp}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=xn}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=yp}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=yn}
C {ipin.sym} -400 -40 0 0 {name=p5 lab=vcm}
C {opin.sym} -400 0 0 0 {name=p6 lab=outp}
C {opin.sym} -400 40 0 0 {name=p7 lab=outn}
C {iopin.sym} -400 80 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 120 0 0 {name=p9 lab=vss}
