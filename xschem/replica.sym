v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
L 4 -80 -60 -60 -60 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 0 -60 0 {}
L 4 -80 30 -60 30 {}
L 4 60 -40 80 -40 {}
L 4 60 0 80 0 {}
L 4 60 40 80 40 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=xp dir=in}
B 5 -82.5 -32.5 -77.5 -27.5 {name=xn dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=yp dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=yn dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=outp dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=outn dir=out}
B 5 77.5 37.5 82.5 42.5 {name=n1 dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {xp} -55 -65 0 0 0.15 0.15 {}
T {xn} -55 -35 0 0 0.15 0.15 {}
T {yp} -55 -5 0 0 0.15 0.15 {}
T {yn} -55 25 0 0 0.15 0.15 {}
T {outp} 25 -45 0 0 0.15 0.15 {}
T {outn} 25 -5 0 0 0.15 0.15 {}
T {n1} 35 35 0 0 0.15 0.15 {}
T {@symname} -45 -95 0 0 0.2 0.2 {}
T {@name} 65 -95 0 0 0.2 0.2 {}
