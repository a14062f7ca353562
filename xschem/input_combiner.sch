v {xschem version=3.4.5 file_version=1.2}
T {Written by `isoquart schematic` from design/sizes.toml. Do not edit by hand.} -120 -420 0 0 0.4 0.4 {}
G {}
K {}
V {}
S {}
E {}
N 20 -60 20 -30 {}
N 20 -60 220 -60 {}
N 220 -60 360 -60 {}
N 220 -60 220 -30 {}
N 380 -250 400 -250 {}
N 380 -170 400 -170 {}
N 380 -90 400 -90 {}
N 360 -220 360 -200 {}
N 360 -140 360 -120 {}
N 400 -250 400 -170 {}
N 400 -170 400 -90 {}
N 400 -90 400 60 {}
N 20 30 20 60 {}
N 20 60 50 60 {}
N 50 60 190 60 {}
N 190 60 220 60 {}
N 220 60 400 60 {}
N 220 30 220 60 {}
N 20 0 50 0 {}
N 50 0 50 60 {}
N 190 0 220 0 {}
N 190 0 190 60 {}
N -120 0 -20 0 {}
N 260 0 300 0 {}
N -120 -60 20 -60 {}
N 360 -320 360 -280 {}
N -120 -320 360 -320 {}
N -120 60 20 60 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
L=3.96
W=1.31
nf=1
mult=12
ad=0.18995
pd=1.6
as=0.221608
ps=1.86667
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 240 0 0 1 {name=M2
L=3.96
W=1.31
nf=1
mult=12
ad=0.18995
pd=1.6
as=0.221608
ps=1.86667
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/res_high_po_2p85.sym} 360 -250 0 1 {name=R1
L=20.25
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 360 -170 0 1 {name=R2
L=20.25
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 360 -90 0 1 {name=R3
L=20.25
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {ipin.sym} -120 0 0 0 {name=p1 lab=a}
C {ipin.sym} 300 0 0 1 {name=p2 lab=b}
C {opin.sym} -120 -60 0 1 {name=p3 lab=out}
C {iopin.sym} -120 -320 0 1 {name=p4 lab=vdd}
C {iopin.sym} -120 60 0 1 {name=p5 lab=vss}
