# Layout case: a wide short input device in 10 fingers on a res_high_po_1p41 string, and one long nfet_01v8_lvt output pair on a single res_high_po_5p73 segment.
# Lengths and widths in um. A load is a string of equal res_high_po segments in series.

kit = "sky130A"
k_target = 0.75  # 1/V, held by the gain loop

[input_combiner.device]
model = "nfet_01v8"
w = 20.0
l = 0.5
fingers = 10

[input_combiner.load]
model = "res_high_po_1p41"
w = 1.41
segment_l = 6.0
segments = 8

[output_combiner.device]
model = "nfet_01v8_lvt"
w = 2.0
l = 4.0
fingers = 2

[output_combiner.load]
model = "res_high_po_5p73"
w = 5.73
segment_l = 25.0
segments = 1

[multiplier_core.load_cap]
model = "cap_mim_m3_1"
w = 6.92
l = 6.92
