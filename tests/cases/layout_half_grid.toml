# Layout case: finger widths and lengths half way between 10 nm steps, where the kit's symmetric drawing errs most.
# Lengths and widths in um. A load is a string of equal res_high_po segments in series.

kit = "sky130A"
k_target = 0.75  # 1/V, held by the gain loop

[input_combiner.device]
model = "nfet_01v8"
w = 8.08
l = 0.505
fingers = 16

[input_combiner.load]
model = "res_high_po_1p41"
w = 1.41
segment_l = 2.005
segments = 3

[output_combiner.device]
model = "nfet_01v8_lvt"
w = 1.03
l = 0.515
fingers = 2

[output_combiner.load]
model = "res_high_po_2p85"
w = 2.85
segment_l = 29.995
segments = 2

[multiplier_core.load_cap]
model = "cap_mim_m3_1"
w = 6.92
l = 6.92
