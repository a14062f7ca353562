v {xschem version=3.4.5 file_version=1.2}
T {Written by `isoquart schematic`. Do not edit by hand.} -80 -145 0 0 0.2 0.2 {hide=instance}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 40 -80 40 -60 {}
L 4 40 60 40 80 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 0 -80 0 {}
L 4 -100 30 -80 30 {}
L 4 100 -15 80 -15 {}
L 4 100 15 80 15 {}
B 5 37.5 -82.5 42.5 -77.5 {name=vdd dir=inout}
B 5 37.5 77.5 42.5 82.5 {name=vss dir=inout}
B 5 -102.5 -32.5 -97.5 -27.5 {name=vg dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=tr dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=tc dir=in}
B 5 97.5 -17.5 102.5 -12.5 {name=g1 dir=out}
B 5 97.5 12.5 102.5 17.5 {name=hold dir=out}
T {vdd} 30 -55 0 0 0.15 0.15 {}
T {vss} 30 40 0 0 0.15 0.15 {}
T {vg} -75 -35 0 0 0.15 0.15 {}
T {tr} -75 -5 0 0 0.15 0.15 {}
T {tc} -75 25 0 0 0.15 0.15 {}
T {g1} 59 -20 0 0 0.15 0.15 {}
T {hold} 43 10 0 0 0.15 0.15 {}
T {@symname} -80 -85 0 0 0.2 0.2 {}
T {@name} -80 -105 0 0 0.2 0.2 {}
