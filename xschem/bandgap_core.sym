v {xschem version=3.4.5 file_version=1.2}
T {Written by `isoquart schematic`. Do not edit by hand.} -80 -205 0 0 0.2 0.2 {hide=instance}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
L 4 40 -140 40 -120 {}
L 4 40 120 40 140 {}
L 4 -100 0 -80 0 {}
L 4 100 -90 80 -90 {}
L 4 100 -60 80 -60 {}
L 4 100 -30 80 -30 {}
L 4 100 0 80 0 {}
L 4 100 30 80 30 {}
L 4 100 60 80 60 {}
L 4 100 90 80 90 {}
B 5 37.5 -142.5 42.5 -137.5 {name=vdd dir=inout}
B 5 37.5 137.5 42.5 142.5 {name=vss dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=vg dir=in}
B 5 97.5 -92.5 102.5 -87.5 {name=ta dir=out}
B 5 97.5 -62.5 102.5 -57.5 {name=tb dir=out}
B 5 97.5 -32.5 102.5 -27.5 {name=tc dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=tr dir=out}
B 5 97.5 27.5 102.5 32.5 {name=vr dir=out}
B 5 97.5 57.5 102.5 62.5 {name=vxr dir=out}
B 5 97.5 87.5 102.5 92.5 {name=vor dir=out}
T {vdd} 30 -115 0 0 0.15 0.15 {}
T {vss} 30 100 0 0 0.15 0.15 {}
T {vg} -75 -5 0 0 0.15 0.15 {}
T {ta} 59 -95 0 0 0.15 0.15 {}
T {tb} 59 -65 0 0 0.15 0.15 {}
T {tc} 59 -35 0 0 0.15 0.15 {}
T {tr} 59 -5 0 0 0.15 0.15 {}
T {vr} 59 25 0 0 0.15 0.15 {}
T {vxr} 51 55 0 0 0.15 0.15 {}
T {vor} 51 85 0 0 0.15 0.15 {}
T {@symname} -80 -145 0 0 0.2 0.2 {}
T {@name} -80 -165 0 0 0.2 0.2 {}
