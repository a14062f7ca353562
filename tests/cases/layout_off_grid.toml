# Layout case: sizes off the 5 nm grid, as a search may write them with six significant digits.
# Lengths and widths in um. A load is a string of equal res_high_po segments in series.

kit = "sky130A"
k_target = 0.75  # 1/V, held by the gain loop

[input_combiner.device]
model = "nfet_01v8"
w = 4.938
l = 0.777
fingers = 4

[input_combiner.load]
model = "res_high_po_2p85"
w = 2.85
segment_l = 7.4321
segments = 5

[output_combiner.device]
model = "nfet_01v8_lvt"
w = 2.6
l = 2.3456
fingers = 2

[output_combiner.load]
model = "res_high_po_0p69"
w = 0.69
segment_l = 11.1111
segments = 7

[multiplier_core.load_cap]
model = "cap_mim_m3_1"
w = 6.92
l = 6.92
