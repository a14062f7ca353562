* Stand-in cells for the loop bench with a loop gain known by hand: a transconductor of 50 uS with 1 Gohm into
* a node of 1 pF, and a replica whose output difference is 0.1 times its input common mode less 0.75 V, with
* one pole at 5 MHz

.subckt bandgap vdd vss vr vxr vor pbias hold
rvr vr vss 1meg
rvx vxr vss 1meg
rvo vor vss 1meg
rpb pbias vss 1meg
rhold hold vss 1meg
.ends

.subckt servo vdd vss pbias hold vcm vo rp rn routp routn rn1
gamp vo vss routp routn 50u
rout vo bias 1g
vbias bias vss 0.8
cl vcm vss 1p
rrp rp vcm 1k
rrn rn vcm 1k
rr1 rn1 vss 1meg
.ends

.subckt replica xp xn yp yn outp outn n1 vdd vss
ehalf half vss xp vss 0.5
ecm cm half xn vss 0.5
eout a zero cm vss 0.1
vzero zero vss -0.075
rpole a outp 1k
cpole outp vss 31.830989p
vout outn vss 0
rn1 n1 vss 1meg
.ends
