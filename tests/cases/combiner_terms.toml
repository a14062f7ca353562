# Square-law terms of nfet_01v8 at tt and 27 C for the combiner estimate, by channel length in um.
# Rounded from the threshold (@m[vth]) and drain current of one ngspice operating point of each
# device at Vgs = Vds = 0.8 V (W 2 um per finger). The device fits will replace them.

[[terms]]
l = 1.0
vt = 0.60
ucox = 300e-6

[[terms]]
l = 2.0
vt = 0.55
ucox = 220e-6
