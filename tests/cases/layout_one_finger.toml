# Layout case: one finger per device (the size of a replica device) under the longest strings of the widest and the narrowest load.
# Lengths and widths in um. A load is a string of equal res_high_po segments in series.

kit = "sky130A"
k_target = 0.75  # 1/V, held by the gain loop

[input_combiner.device]
model = "nfet_01v8_lvt"
w = 0.5
l = 0.5
fingers = 1

[input_combiner.load]
model = "res_high_po_5p73"
w = 5.73
segment_l = 30.0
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
