v {xschem version=3.4.5 file_version=1.2}
T {Written by `isoquart schematic`. Do not edit by hand.} -80 -160 0 0 0.2 0.2 {hide=instance}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -75 80 -75 {}
L 4 80 -75 80 75 {}
L 4 80 75 -80 75 {}
L 4 -80 75 -80 -75 {}
L 4 40 -95 40 -75 {}
L 4 40 75 40 95 {}
L 4 -100 -45 -80 -45 {}
L 4 -100 -15 -80 -15 {}
L 4 -100 15 -80 15 {}
L 4 -100 45 -80 45 {}
L 4 100 -30 80 -30 {}
L 4 100 0 80 0 {}
L 4 100 30 80 30 {}
B 5 37.5 -97.5 42.5 -92.5 {name=vdd dir=inout}
B 5 37.5 92.5 42.5 97.5 {name=vss dir=inout}
B 5 -102.5 -47.5 -97.5 -42.5 {name=xp dir=in}
B 5 -102.5 -17.5 -97.5 -12.5 {name=xn dir=in}
B 5 -102.5 12.5 -97.5 17.5 {name=yp dir=in}
B 5 -102.5 42.5 -97.5 47.5 {name=yn dir=in}
B 5 97.5 -32.5 102.5 -27.5 {name=outp dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=outn dir=out}
B 5 97.5 27.5 102.5 32.5 {name=vcm dir=out}
T {vdd} 30 -70 0 0 0.15 0.15 {}
T {vss} 30 55 0 0 0.15 0.15 {}
T {xp} -75 -50 0 0 0.15 0.15 {}
T {xn} -75 -20 0 0 0.15 0.15 {}
T {yp} -75 10 0 0 0.15 0.15 {}
T {yn} -75 40 0 0 0.15 0.15 {}
T {outp} 43 -35 0 0 0.15 0.15 {}
T {outn} 43 -5 0 0 0.15 0.15 {}
T {vcm} 51 25 0 0 0.15 0.15 {}
T {@symname} -80 -100 0 0 0.2 0.2 {}
T {@name} -80 -120 0 0 0.2 0.2 {}
