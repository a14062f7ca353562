v {xschem version=3.4.5 file_version=1.2}
T {Written by `isoquart schematic`. Do not edit by hand.} -80 -190 0 0 0.2 0.2 {hide=instance}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -105 80 -105 {}
L 4 80 -105 80 105 {}
L 4 80 105 -80 105 {}
L 4 -80 105 -80 -105 {}
L 4 40 -125 40 -105 {}
L 4 40 105 40 125 {}
L 4 -100 0 -80 0 {}
L 4 100 -75 80 -75 {}
L 4 100 -45 80 -45 {}
L 4 100 -15 80 -15 {}
L 4 100 15 80 15 {}
L 4 100 45 80 45 {}
L 4 100 75 80 75 {}
B 5 37.5 -127.5 42.5 -122.5 {name=vdd dir=inout}
B 5 37.5 122.5 42.5 127.5 {name=vss dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=vg dir=in}
B 5 97.5 -77.5 102.5 -72.5 {name=ta dir=out}
B 5 97.5 -47.5 102.5 -42.5 {name=tb dir=out}
B 5 97.5 -17.5 102.5 -12.5 {name=tr dir=out}
B 5 97.5 12.5 102.5 17.5 {name=vr dir=out}
B 5 97.5 42.5 102.5 47.5 {name=vxr dir=out}
B 5 97.5 72.5 102.5 77.5 {name=vor dir=out}
T {vdd} 30 -100 0 0 0.15 0.15 {}
T {vss} 30 85 0 0 0.15 0.15 {}
T {vg} -75 -5 0 0 0.15 0.15 {}
T {ta} 59 -80 0 0 0.15 0.15 {}
T {tb} 59 -50 0 0 0.15 0.15 {}
T {tr} 59 -20 0 0 0.15 0.15 {}
T {vr} 59 10 0 0 0.15 0.15 {}
T {vxr} 51 40 0 0 0.15 0.15 {}
T {vor} 51 70 0 0 0.15 0.15 {}
T {@symname} -80 -130 0 0 0.2 0.2 {}
T {@name} -80 -150 0 0 0.2 0.2 {}
