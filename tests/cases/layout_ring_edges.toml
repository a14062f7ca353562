# Layout case: a load ring whose left side ends where the left side of the device ring ends (run with segment_l from 2.29 to 2.89 um).
# Lengths and widths in um. A load is a string of equal res_high_po segments in series.

kit = "sky130A"
k_target = 0.75  # 1/V, held by the gain loop

[input_combiner.device]
model = "nfet_01v8_lvt"
w = 1.0
l = 0.5
fingers = 2

[input_combiner.load]
model = "res_high_po_5p73"
w = 5.73
segment_l = 2.59
segments = 12

[output_combiner.device]
model = "nfet_01v8"
w = 1.0
l = 0.5
fingers = 2

[output_combiner.load]
model = "res_high_po_0p69"
w = 0.69
segment_l = 30.0
segments = 1

[multiplier_core.load_cap]
model = "cap_mim_m3_1"
w = 6.92
l = 6.92
