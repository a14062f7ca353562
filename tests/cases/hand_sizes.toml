# The hand sizes of the architecture's starting point, a fixed input of the sizes reader's tests.
# Lengths and widths in um. A load is a string of equal res_high_po segments in series.

kit = "sky130A"
k_target = 0.75  # 1/V, held by the gain loop

[input_combiner.device]
model = "nfet_01v8"
w = 4.0
l = 1.0
fingers = 2

[input_combiner.load]
model = "res_high_po_2p85"
w = 2.85
segment_l = 15.19
segments = 4

[output_combiner.device]
model = "nfet_01v8"
w = 1.0
l = 2.0
fingers = 2

[output_combiner.load]
model = "res_high_po_2p85"
w = 2.85
segment_l = 16.28
segments = 2

[multiplier_core.load_cap]
model = "cap_mim_m3_1"
w = 6.92
l = 6.92

[replica]
n = 2

[replica.input_device]
model = "nfet_01v8"
w = 2.0
l = 1.0
fingers = 1

[replica.input_load]
model = "res_high_po_2p85"
w = 2.85
segment_l = 15.19
segments = 8

[replica.output_device]
model = "nfet_01v8"
w = 0.5
l = 2.0
fingers = 1

[replica.output_load]
model = "res_high_po_2p85"
w = 2.85
segment_l = 16.28
segments = 4
