v {xschem version=3.4.5 file_version=1.2}
T {Written by `isoquart schematic`. Do not edit by hand.} -80 -175 0 0 0.2 0.2 {hide=instance}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -90 80 -90 {}
L 4 80 -90 80 90 {}
L 4 80 90 -80 90 {}
L 4 -80 90 -80 -90 {}
L 4 40 -110 40 -90 {}
L 4 40 90 40 110 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -30 -80 -30 {}
L 4 100 -45 80 -45 {}
L 4 100 -15 80 -15 {}
L 4 100 15 80 15 {}
L 4 100 45 80 45 {}
L 4 -100 0 -80 0 {}
L 4 -100 30 -80 30 {}
L 4 -100 60 -80 60 {}
B 5 37.5 -112.5 42.5 -107.5 {name=vdd dir=inout}
B 5 37.5 107.5 42.5 112.5 {name=vss dir=inout}
B 5 -102.5 -62.5 -97.5 -57.5 {name=pbias dir=in}
B 5 -102.5 -32.5 -97.5 -27.5 {name=hold dir=in}
B 5 97.5 -47.5 102.5 -42.5 {name=vcm dir=out}
B 5 97.5 -17.5 102.5 -12.5 {name=vo dir=out}
B 5 97.5 12.5 102.5 17.5 {name=rp dir=out}
B 5 97.5 42.5 102.5 47.5 {name=rn dir=out}
B 5 -102.5 -2.5 -97.5 2.5 {name=routp dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=routn dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=rn1 dir=in}
T {vdd} 30 -85 0 0 0.15 0.15 {}
T {vss} 30 70 0 0 0.15 0.15 {}
T {pbias} -75 -65 0 0 0.15 0.15 {}
T {hold} -75 -35 0 0 0.15 0.15 {}
T {vcm} 51 -50 0 0 0.15 0.15 {}
T {vo} 59 -20 0 0 0.15 0.15 {}
T {rp} 59 10 0 0 0.15 0.15 {}
T {rn} 59 40 0 0 0.15 0.15 {}
T {routp} -75 -5 0 0 0.15 0.15 {}
T {routn} -75 25 0 0 0.15 0.15 {}
T {rn1} -75 55 0 0 0.15 0.15 {}
T {@symname} -80 -115 0 0 0.2 0.2 {}
T {@name} -80 -135 0 0 0.2 0.2 {}
