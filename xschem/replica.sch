v {xschem version=3.4.5 file_version=1.2}
T {Written by `isoquart schematic` from design/sizes.toml. Do not edit by hand.} -240 -1140 0 0 0.4 0.4 {}
G {}
K {}
V {}
S {}
E {}
N 20 -60 20 -30 {}
N 20 -60 220 -60 {}
N 220 -60 360 -60 {}
N 220 -60 220 -30 {}
N 380 -970 400 -970 {}
N 380 -890 400 -890 {}
N 380 -810 400 -810 {}
N 380 -730 400 -730 {}
N 380 -650 400 -650 {}
N 380 -570 400 -570 {}
N 380 -490 400 -490 {}
N 380 -410 400 -410 {}
N 380 -330 400 -330 {}
N 380 -250 400 -250 {}
N 380 -170 400 -170 {}
N 380 -90 400 -90 {}
N 360 -940 360 -920 {}
N 360 -860 360 -840 {}
N 360 -780 360 -760 {}
N 360 -700 360 -680 {}
N 360 -620 360 -600 {}
N 360 -540 360 -520 {}
N 360 -460 360 -440 {}
N 360 -380 360 -360 {}
N 360 -300 360 -280 {}
N 360 -220 360 -200 {}
N 360 -140 360 -120 {}
N 400 -970 400 -890 {}
N 400 -890 400 -810 {}
N 400 -810 400 -730 {}
N 400 -730 400 -650 {}
N 400 -650 400 -570 {}
N 400 -570 400 -490 {}
N 400 -490 400 -410 {}
N 400 -410 400 -330 {}
N 400 -330 400 -250 {}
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
N -40 0 -20 0 {}
N -40 0 -40 160 {}
N 260 0 280 0 {}
N 280 0 280 240 {}
N -80 -60 20 -60 {}
N -80 -60 -80 340 {}
N 360 -1040 360 -1000 {}
N 620 -60 620 -30 {}
N 620 -60 820 -60 {}
N 820 -60 960 -60 {}
N 820 -60 820 -30 {}
N 980 -970 1000 -970 {}
N 980 -890 1000 -890 {}
N 980 -810 1000 -810 {}
N 980 -730 1000 -730 {}
N 980 -650 1000 -650 {}
N 980 -570 1000 -570 {}
N 980 -490 1000 -490 {}
N 980 -410 1000 -410 {}
N 980 -330 1000 -330 {}
N 980 -250 1000 -250 {}
N 980 -170 1000 -170 {}
N 980 -90 1000 -90 {}
N 960 -940 960 -920 {}
N 960 -860 960 -840 {}
N 960 -780 960 -760 {}
N 960 -700 960 -680 {}
N 960 -620 960 -600 {}
N 960 -540 960 -520 {}
N 960 -460 960 -440 {}
N 960 -380 960 -360 {}
N 960 -300 960 -280 {}
N 960 -220 960 -200 {}
N 960 -140 960 -120 {}
N 1000 -970 1000 -890 {}
N 1000 -890 1000 -810 {}
N 1000 -810 1000 -730 {}
N 1000 -730 1000 -650 {}
N 1000 -650 1000 -570 {}
N 1000 -570 1000 -490 {}
N 1000 -490 1000 -410 {}
N 1000 -410 1000 -330 {}
N 1000 -330 1000 -250 {}
N 1000 -250 1000 -170 {}
N 1000 -170 1000 -90 {}
N 1000 -90 1000 60 {}
N 620 30 620 60 {}
N 620 60 650 60 {}
N 650 60 790 60 {}
N 790 60 820 60 {}
N 820 60 1000 60 {}
N 820 30 820 60 {}
N 620 0 650 0 {}
N 650 0 650 60 {}
N 790 0 820 0 {}
N 790 0 790 60 {}
N 560 0 580 0 {}
N 560 0 560 200 {}
N 860 0 880 0 {}
N 880 0 880 280 {}
N 520 -60 620 -60 {}
N 520 -60 520 380 {}
N 960 -1040 960 -1000 {}
N 1220 -60 1220 -30 {}
N 1220 -60 1420 -60 {}
N 1420 -60 1560 -60 {}
N 1420 -60 1420 -30 {}
N 1580 -970 1600 -970 {}
N 1580 -890 1600 -890 {}
N 1580 -810 1600 -810 {}
N 1580 -730 1600 -730 {}
N 1580 -650 1600 -650 {}
N 1580 -570 1600 -570 {}
N 1580 -490 1600 -490 {}
N 1580 -410 1600 -410 {}
N 1580 -330 1600 -330 {}
N 1580 -250 1600 -250 {}
N 1580 -170 1600 -170 {}
N 1580 -90 1600 -90 {}
N 1560 -940 1560 -920 {}
N 1560 -860 1560 -840 {}
N 1560 -780 1560 -760 {}
N 1560 -700 1560 -680 {}
N 1560 -620 1560 -600 {}
N 1560 -540 1560 -520 {}
N 1560 -460 1560 -440 {}
N 1560 -380 1560 -360 {}
N 1560 -300 1560 -280 {}
N 1560 -220 1560 -200 {}
N 1560 -140 1560 -120 {}
N 1600 -970 1600 -890 {}
N 1600 -890 1600 -810 {}
N 1600 -810 1600 -730 {}
N 1600 -730 1600 -650 {}
N 1600 -650 1600 -570 {}
N 1600 -570 1600 -490 {}
N 1600 -490 1600 -410 {}
N 1600 -410 1600 -330 {}
N 1600 -330 1600 -250 {}
N 1600 -250 1600 -170 {}
N 1600 -170 1600 -90 {}
N 1600 -90 1600 60 {}
N 1220 30 1220 60 {}
N 1220 60 1250 60 {}
N 1250 60 1390 60 {}
N 1390 60 1420 60 {}
N 1420 60 1600 60 {}
N 1420 30 1420 60 {}
N 1220 0 1250 0 {}
N 1250 0 1250 60 {}
N 1390 0 1420 0 {}
N 1390 0 1390 60 {}
N 1160 0 1180 0 {}
N 1160 0 1160 160 {}
N 1460 0 1480 0 {}
N 1480 0 1480 280 {}
N 1120 -60 1220 -60 {}
N 1120 -60 1120 420 {}
N 1560 -1040 1560 -1000 {}
N 1820 -60 1820 -30 {}
N 1820 -60 2020 -60 {}
N 2020 -60 2160 -60 {}
N 2020 -60 2020 -30 {}
N 2180 -970 2200 -970 {}
N 2180 -890 2200 -890 {}
N 2180 -810 2200 -810 {}
N 2180 -730 2200 -730 {}
N 2180 -650 2200 -650 {}
N 2180 -570 2200 -570 {}
N 2180 -490 2200 -490 {}
N 2180 -410 2200 -410 {}
N 2180 -330 2200 -330 {}
N 2180 -250 2200 -250 {}
N 2180 -170 2200 -170 {}
N 2180 -90 2200 -90 {}
N 2160 -940 2160 -920 {}
N 2160 -860 2160 -840 {}
N 2160 -780 2160 -760 {}
N 2160 -700 2160 -680 {}
N 2160 -620 2160 -600 {}
N 2160 -540 2160 -520 {}
N 2160 -460 2160 -440 {}
N 2160 -380 2160 -360 {}
N 2160 -300 2160 -280 {}
N 2160 -220 2160 -200 {}
N 2160 -140 2160 -120 {}
N 2200 -970 2200 -890 {}
N 2200 -890 2200 -810 {}
N 2200 -810 2200 -730 {}
N 2200 -730 2200 -650 {}
N 2200 -650 2200 -570 {}
N 2200 -570 2200 -490 {}
N 2200 -490 2200 -410 {}
N 2200 -410 2200 -330 {}
N 2200 -330 2200 -250 {}
N 2200 -250 2200 -170 {}
N 2200 -170 2200 -90 {}
N 2200 -90 2200 60 {}
N 1820 30 1820 60 {}
N 1820 60 1850 60 {}
N 1850 60 1990 60 {}
N 1990 60 2020 60 {}
N 2020 60 2200 60 {}
N 2020 30 2020 60 {}
N 1820 0 1850 0 {}
N 1850 0 1850 60 {}
N 1990 0 2020 0 {}
N 1990 0 1990 60 {}
N 1760 0 1780 0 {}
N 1760 0 1760 200 {}
N 2060 0 2080 0 {}
N 2080 0 2080 240 {}
N 1720 -60 1820 -60 {}
N 1720 -60 1720 460 {}
N 2160 -1040 2160 -1000 {}
N 2420 -60 2420 -30 {}
N 2420 -60 2620 -60 {}
N 2620 -60 2760 -60 {}
N 2620 -60 2620 -30 {}
N 2780 -330 2800 -330 {}
N 2780 -250 2800 -250 {}
N 2780 -170 2800 -170 {}
N 2780 -90 2800 -90 {}
N 2760 -300 2760 -280 {}
N 2760 -220 2760 -200 {}
N 2760 -140 2760 -120 {}
N 2800 -330 2800 -250 {}
N 2800 -250 2800 -170 {}
N 2800 -170 2800 -90 {}
N 2800 -90 2800 60 {}
N 2420 30 2420 60 {}
N 2420 60 2450 60 {}
N 2450 60 2590 60 {}
N 2590 60 2620 60 {}
N 2620 60 2800 60 {}
N 2620 30 2620 60 {}
N 2420 0 2450 0 {}
N 2450 0 2450 60 {}
N 2590 0 2620 0 {}
N 2590 0 2590 60 {}
N 2360 0 2380 0 {}
N 2360 0 2360 340 {}
N 2660 0 2680 0 {}
N 2680 0 2680 380 {}
N 2320 -60 2420 -60 {}
N 2320 -60 2320 520 {}
N 2760 -1040 2760 -360 {}
N 3020 -60 3020 -30 {}
N 3020 -60 3220 -60 {}
N 3220 -60 3360 -60 {}
N 3220 -60 3220 -30 {}
N 3380 -330 3400 -330 {}
N 3380 -250 3400 -250 {}
N 3380 -170 3400 -170 {}
N 3380 -90 3400 -90 {}
N 3360 -300 3360 -280 {}
N 3360 -220 3360 -200 {}
N 3360 -140 3360 -120 {}
N 3400 -330 3400 -250 {}
N 3400 -250 3400 -170 {}
N 3400 -170 3400 -90 {}
N 3400 -90 3400 60 {}
N 3020 30 3020 60 {}
N 3020 60 3050 60 {}
N 3050 60 3190 60 {}
N 3190 60 3220 60 {}
N 3220 60 3400 60 {}
N 3220 30 3220 60 {}
N 3020 0 3050 0 {}
N 3050 0 3050 60 {}
N 3190 0 3220 0 {}
N 3190 0 3190 60 {}
N 2960 0 2980 0 {}
N 2960 0 2960 420 {}
N 3260 0 3280 0 {}
N 3280 0 3280 460 {}
N 2920 -60 3020 -60 {}
N 2920 -60 2920 560 {}
N 3360 -1040 3360 -360 {}
N -240 160 -40 160 {}
N -40 160 1160 160 {}
N -240 200 560 200 {}
N 560 200 1760 200 {}
N -240 240 280 240 {}
N 280 240 2080 240 {}
N -240 280 880 280 {}
N 880 280 1480 280 {}
N -240 340 -80 340 {}
N -80 340 2360 340 {}
N 520 380 2680 380 {}
N 1120 420 2960 420 {}
N 1720 460 3280 460 {}
N 2320 520 3520 520 {}
N 2920 560 3520 560 {}
N -240 -1040 360 -1040 {}
N 360 -1040 960 -1040 {}
N 960 -1040 1560 -1040 {}
N 1560 -1040 2160 -1040 {}
N 2160 -1040 2760 -1040 {}
N 2760 -1040 3360 -1040 {}
N -240 60 20 60 {}
N 400 60 620 60 {}
N 1000 60 1220 60 {}
N 1600 60 1820 60 {}
N 2200 60 2420 60 {}
N 2800 60 3020 60 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
L=3.96
W=1.31
nf=1
mult=3
ad=0.253267
pd=2.13333
as=0.253267
ps=2.13333
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 240 0 0 1 {name=M2
L=3.96
W=1.31
nf=1
mult=3
ad=0.253267
pd=2.13333
as=0.253267
ps=2.13333
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/res_high_po_2p85.sym} 360 -970 0 1 {name=R1
L=20.25
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 360 -890 0 1 {name=R2
L=20.25
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 360 -810 0 1 {name=R3
L=20.25
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 360 -730 0 1 {name=R4
L=20.25
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 360 -650 0 1 {name=R5
L=20.25
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 360 -570 0 1 {name=R6
L=20.25
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 360 -490 0 1 {name=R7
L=20.25
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 360 -410 0 1 {name=R8
L=20.25
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 360 -330 0 1 {name=R9
L=20.25
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 360 -250 0 1 {name=R10
L=20.25
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 360 -170 0 1 {name=R11
L=20.25
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 360 -90 0 1 {name=R12
L=20.25
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M3
L=3.96
W=1.31
nf=1
mult=3
ad=0.253267
pd=2.13333
as=0.253267
ps=2.13333
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 1 {name=M4
L=3.96
W=1.31
nf=1
mult=3
ad=0.253267
pd=2.13333
as=0.253267
ps=2.13333
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/res_high_po_2p85.sym} 960 -970 0 1 {name=R13
L=20.25
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 960 -890 0 1 {name=R14
L=20.25
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 960 -810 0 1 {name=R15
L=20.25
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 960 -730 0 1 {name=R16
L=20.25
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 960 -650 0 1 {name=R17
L=20.25
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 960 -570 0 1 {name=R18
L=20.25
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 960 -490 0 1 {name=R19
L=20.25
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 960 -410 0 1 {name=R20
L=20.25
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 960 -330 0 1 {name=R21
L=20.25
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 960 -250 0 1 {name=R22
L=20.25
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 960 -170 0 1 {name=R23
L=20.25
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 960 -90 0 1 {name=R24
L=20.25
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M5
L=3.96
W=1.31
nf=1
mult=3
ad=0.253267
pd=2.13333
as=0.253267
ps=2.13333
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1440 0 0 1 {name=M6
L=3.96
W=1.31
nf=1
mult=3
ad=0.253267
pd=2.13333
as=0.253267
ps=2.13333
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/res_high_po_2p85.sym} 1560 -970 0 1 {name=R25
L=20.25
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 1560 -890 0 1 {name=R26
L=20.25
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 1560 -810 0 1 {name=R27
L=20.25
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 1560 -730 0 1 {name=R28
L=20.25
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 1560 -650 0 1 {name=R29
L=20.25
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 1560 -570 0 1 {name=R30
L=20.25
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 1560 -490 0 1 {name=R31
L=20.25
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 1560 -410 0 1 {name=R32
L=20.25
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 1560 -330 0 1 {name=R33
L=20.25
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 1560 -250 0 1 {name=R34
L=20.25
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 1560 -170 0 1 {name=R35
L=20.25
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 1560 -90 0 1 {name=R36
L=20.25
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M7
L=3.96
W=1.31
nf=1
mult=3
ad=0.253267
pd=2.13333
as=0.253267
ps=2.13333
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2040 0 0 1 {name=M8
L=3.96
W=1.31
nf=1
mult=3
ad=0.253267
pd=2.13333
as=0.253267
ps=2.13333
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/res_high_po_2p85.sym} 2160 -970 0 1 {name=R37
L=20.25
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 2160 -890 0 1 {name=R38
L=20.25
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 2160 -810 0 1 {name=R39
L=20.25
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 2160 -730 0 1 {name=R40
L=20.25
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 2160 -650 0 1 {name=R41
L=20.25
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 2160 -570 0 1 {name=R42
L=20.25
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 2160 -490 0 1 {name=R43
L=20.25
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 2160 -410 0 1 {name=R44
L=20.25
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 2160 -330 0 1 {name=R45
L=20.25
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 2160 -250 0 1 {name=R46
L=20.25
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 2160 -170 0 1 {name=R47
L=20.25
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 2160 -90 0 1 {name=R48
L=20.25
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=M9
L=3.67
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2640 0 0 1 {name=M10
L=3.67
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/res_high_po_5p73.sym} 2760 -330 0 1 {name=R49
L=27.54
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 2760 -250 0 1 {name=R50
L=27.54
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 2760 -170 0 1 {name=R51
L=27.54
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 2760 -90 0 1 {name=R52
L=27.54
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 3000 0 0 0 {name=M11
L=3.67
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3240 0 0 1 {name=M12
L=3.67
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/res_high_po_5p73.sym} 3360 -330 0 1 {name=R53
L=27.54
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 3360 -250 0 1 {name=R54
L=27.54
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 3360 -170 0 1 {name=R55
L=27.54
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 3360 -90 0 1 {name=R56
L=27.54
model=res_high_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 520 380 0 0 {name=l1 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1120 420 0 0 {name=l2 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1720 460 0 0 {name=l3 sig_type=std_logic lab=n4}
C {ipin.sym} -240 160 0 0 {name=p1 lab=xp}
C {ipin.sym} -240 200 0 0 {name=p2 lab=xn}
C {ipin.sym} -240 240 0 0 {name=p3 lab=yp}
C {ipin.sym} -240 280 0 0 {name=p4 lab=yn}
C {opin.sym} 3520 560 0 0 {name=p5 lab=outp}
C {opin.sym} 3520 520 0 0 {name=p6 lab=outn}
C {opin.sym} -240 340 0 1 {name=p7 lab=n1}
C {iopin.sym} -240 -1040 0 1 {name=p8 lab=vdd}
C {iopin.sym} -240 60 0 1 {name=p9 lab=vss}
