# Sizes near moderate inversion that a sizing probe with the square-law tool found (Design review of the multiplier architecture, finding T6).
# Lengths and widths in um. A load is a string of equal res_high_po segments in series.

kit = "sky130A"
k_target = 0.75  # 1/V, the target of the probe that found these sizes

[input_combiner.device]
model = "nfet_01v8"
w = 20.0
l = 0.5
fingers = 10

[input_combiner.load]
model = "res_high_po_2p85"
w = 2.85
segment_l = 9.717  # 4 x 1.25 kOhm at tt, 27 C
segments = 4

[output_combiner.device]
model = "nfet_01v8_lvt"
w = 1.0
l = 4.0
fingers = 1

[output_combiner.load]
model = "res_high_po_2p85"
w = 2.85
segment_l = 16.302  # 2 x 2.0 kOhm at tt, 27 C
segments = 2

[multiplier_core.load_cap]
model = "cap_mim_m3_1"
w = 6.92
l = 6.92
