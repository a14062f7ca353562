# Layout case: nfet_01v8_lvt input devices on twelve narrow res_high_po_0p69 segments, and a six-finger nfet_01v8 output on res_high_po_2p85.
# Lengths and widths in um. A load is a string of equal res_high_po segments in series.

kit = "sky130A"
k_target = 0.75  # 1/V, held by the gain loop

[input_combiner.device]
model = "nfet_01v8_lvt"
w = 8.0
l = 2.0
fingers = 4

[input_combiner.load]
model = "res_high_po_0p69"
w = 0.69
segment_l = 3.0
segments = 12

[output_combiner.device]
model = "nfet_01v8"
w = 6.0
l = 1.0
fingers = 6

[output_combiner.load]
model = "res_high_po_2p85"
w = 2.85
segment_l = 10.0
segments = 3

[multiplier_core.load_cap]
model = "cap_mim_m3_1"
w = 6.92
l = 6.92
