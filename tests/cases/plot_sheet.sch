v {xschem version=3.4.5 file_version=1.2}
T {Made-up sheet of the picture tests} -100 -200 0 0 0.4 0.4 {}
G {}
K {}
V {}
S {}
E {}
N -100 0 100 0 {lab=a}
N 100 0 100 100 {lab=a}
T {a} -100 -20 0 0 0.3 0.3 {}
