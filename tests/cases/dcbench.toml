[base]
offset = 0.5e-3                   # V
k = 0.2                           # 1/V
vcm = 0.8                         # V
idd = 500e-6                      # A
cubic = [0.0, 0.0, 0.0, 0.0]      # 1/V^2, by sweep
vcm_shift = [0.0, 0.0, 0.0, 0.0]  # share of vcm at the sweep's middle point
idd_rise = [0.0, 0.0, 0.0, 0.0]   # A, at the sweep's middle point

[cubic]
cubic = [0.05, 0.05, 0.05, 0.05]

[linearity_past]
cubic = [0.1163, 0.0, 0.0, 0.0]

[linearity_under]
cubic = [0.0, -0.1162, 0.0, 0.0]

[worst_first]
cubic = [0.08, 0.0, 0.02, 0.0]
idd_rise = [40e-6, 0.0, 0.0, 10e-6]

[worst_last]
cubic = [0.02, 0.0, 0.08, 0.0]
idd_rise = [10e-6, 0.0, 0.0, 40e-6]

[vcm_past]
vcm_shift = [0.0, 0.0101, 0.0, 0.0]

[vcm_past_low]
vcm_shift = [0.0, 0.0, 0.0, -0.0101]

[vcm_under]
vcm_shift = [0.0, 0.0099, 0.0, 0.0]

[vcm_under_low]
vcm_shift = [0.0, 0.0, 0.0, -0.0099]
