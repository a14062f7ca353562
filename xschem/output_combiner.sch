v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
L=2
W=0.5
nf=1
mult=2
ad=0.0725
pd=0.79
as=0.145
ps=1.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 160 0 0 0 {name=M2
L=2
W=0.5
nf=1
mult=2
ad=0.0725
pd=0.79
as=0.145
ps=1.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 180 -30 0 0 {name=l5 sig_type=std_logic lab=out}
C {lab_pin.sym} 140 0 0 0 {name=l6 sig_type=std_logic lab=b}
C {lab_pin.sym} 180 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 0 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 400 -200 0 0 {name=R1
L=16.28
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 -230 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 -170 0 0 {name=l10 sig_type=std_logic lab=r1}
C {lab_pin.sym} 380 -200 0 0 {name=l11 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 400 -100 0 0 {name=R2
L=16.28
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 -130 0 0 {name=l12 sig_type=std_logic lab=r1}
C {lab_pin.sym} 400 -70 0 0 {name=l13 sig_type=std_logic lab=out}
C {lab_pin.sym} 380 -100 0 0 {name=l14 sig_type=std_logic lab=vss}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=a}
C {ipin.sym} -300 -160 0 0 {name=p2 lab=b}
C {opin.sym} -300 -120 0 0 {name=p3 lab=out}
C {iopin.sym} -300 -80 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 -40 0 0 {name=p5 lab=vss}
