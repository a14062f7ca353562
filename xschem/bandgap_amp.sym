v {xschem version=3.4.5 file_version=1.2}
T {Written by `isoquart schematic`. Do not edit by hand.} -80 -130 0 0 0.2 0.2 {hide=instance}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -45 80 -45 {}
L 4 80 -45 80 45 {}
L 4 80 45 -80 45 {}
L 4 -80 45 -80 -45 {}
L 4 40 -65 40 -45 {}
L 4 40 45 40 65 {}
L 4 100 -15 80 -15 {}
L 4 -100 -15 -80 -15 {}
L 4 -100 15 -80 15 {}
L 4 100 15 80 15 {}
B 5 37.5 -67.5 42.5 -62.5 {name=vdd dir=inout}
B 5 37.5 62.5 42.5 67.5 {name=vss dir=inout}
B 5 97.5 -17.5 102.5 -12.5 {name=vg dir=out}
B 5 -102.5 -17.5 -97.5 -12.5 {name=ta dir=in}
B 5 -102.5 12.5 -97.5 17.5 {name=tb dir=in}
B 5 97.5 12.5 102.5 17.5 {name=g1 dir=out}
T {vdd} 30 -40 0 0 0.15 0.15 {}
T {vss} 30 25 0 0 0.15 0.15 {}
T {vg} 59 -20 0 0 0.15 0.15 {}
T {ta} -75 -20 0 0 0.15 0.15 {}
T {tb} -75 10 0 0 0.15 0.15 {}
T {g1} 59 10 0 0 0.15 0.15 {}
T {@symname} -80 -70 0 0 0.2 0.2 {}
T {@name} -80 -90 0 0 0.2 0.2 {}
