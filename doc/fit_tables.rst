.. Written by `isoquart fit-report` from design/fits. Do not edit by hand.

MOS devices
~~~~~~~~~~~

.. list-table:: nfet_01v8 at L 1 um, one 2 um finger
   :header-rows: 1

   * - process
     - temp (C)
     - vt (V)
     - vt_tangent (V)
     - kprime (uA/V2)
     - theta (1/V)
     - lambda (1/V)
     - gate (fF/um)
     - drain (fF/um)
     - fit error (%)
   * - tt
     - 27
     - 0.564
     - 0.572
     - 100.5
     - 0.049
     - 0.060
     - 5.97
     - 0.465
     - 1.39
   * - tt
     - -40
     - 0.625
     - 0.628
     - 155.4
     - 0.191
     - 0.060
     - 6.10
     - 0.457
     - 1.24
   * - tt
     - 125
     - 0.490
     - 0.504
     - 66.0
     - -0.007
     - 0.059
     - 5.76
     - 0.472
     - 1.81
   * - ss
     - -40
     - 0.643
     - 0.646
     - 149.5
     - 0.192
     - 0.060
     - 6.09
     - 0.525
     - 1.24
   * - ss
     - 125
     - 0.507
     - 0.520
     - 63.7
     - -0.003
     - 0.059
     - 5.75
     - 0.542
     - 1.81
   * - ff
     - -40
     - 0.608
     - 0.611
     - 161.5
     - 0.189
     - 0.061
     - 6.11
     - 0.383
     - 1.24
   * - ff
     - 125
     - 0.474
     - 0.487
     - 68.3
     - -0.011
     - 0.060
     - 5.78
     - 0.396
     - 1.80
   * - sf
     - 125
     - 0.459
     - 0.472
     - 66.1
     - -0.015
     - 0.059
     - 5.77
     - 0.364
     - 1.80
   * - fs
     - -40
     - 0.657
     - 0.660
     - 155.5
     - 0.209
     - 0.060
     - 6.10
     - 0.555
     - 1.25

The worst fit error of nfet_01v8 over every process, temperature, length and width is 2.16 % (process ss, temp 125, l 2.0, w 0.5), and 0.85 % over the high overdrive range (process ss, temp 125, l 1.0, w 0.5).

.. list-table:: pfet_01v8 at L 1 um, one 2 um finger
   :header-rows: 1

   * - process
     - temp (C)
     - vt (V)
     - vt_tangent (V)
     - kprime (uA/V2)
     - theta (1/V)
     - lambda (1/V)
     - gate (fF/um)
     - drain (fF/um)
     - fit error (%)
   * - tt
     - 27
     - 0.936
     - 0.958
     - 24.1
     - -0.242
     - 0.023
     - 5.56
     - 0.415
     - 1.38
   * - tt
     - -40
     - 1.060
     - 1.069
     - 34.6
     - -0.086
     - 0.023
     - 5.75
     - 0.406
     - 0.96
   * - tt
     - 125
     - 0.751
     - 0.794
     - 15.3
     - -0.407
     - 0.023
     - 5.26
     - 0.422
     - 1.69
   * - ss
     - -40
     - 1.073
     - 1.081
     - 33.6
     - -0.085
     - 0.023
     - 5.75
     - 0.431
     - 0.96
   * - ss
     - 125
     - 0.763
     - 0.806
     - 14.8
     - -0.407
     - 0.023
     - 5.25
     - 0.448
     - 1.69
   * - ff
     - -40
     - 1.048
     - 1.056
     - 35.6
     - -0.088
     - 0.024
     - 5.76
     - 0.377
     - 0.95
   * - ff
     - 125
     - 0.740
     - 0.783
     - 15.8
     - -0.407
     - 0.023
     - 5.26
     - 0.392
     - 1.68
   * - sf
     - 125
     - 0.797
     - 0.840
     - 15.2
     - -0.403
     - 0.023
     - 5.25
     - 0.460
     - 1.71
   * - fs
     - -40
     - 1.014
     - 1.023
     - 34.6
     - -0.098
     - 0.023
     - 5.76
     - 0.366
     - 0.95

The worst fit error of pfet_01v8 over every process, temperature, length and width is 1.85 % (process sf, temp 125, l 0.5, w 4.0), and 0.95 % over the high overdrive range (process fs, temp 27, l 0.5, w 0.5).

.. list-table:: nfet_01v8_lvt at L 1 um, one 2 um finger
   :header-rows: 1

   * - process
     - temp (C)
     - vt (V)
     - vt_tangent (V)
     - kprime (uA/V2)
     - theta (1/V)
     - lambda (1/V)
     - gate (fF/um)
     - drain (fF/um)
     - fit error (%)
   * - tt
     - 27
     - 0.451
     - 0.461
     - 95.3
     - 0.006
     - 0.090
     - 5.82
     - 0.392
     - 1.62
   * - tt
     - -40
     - 0.510
     - 0.516
     - 144.9
     - 0.126
     - 0.093
     - 5.95
     - 0.385
     - 1.65
   * - tt
     - 125
     - 0.378
     - 0.394
     - 63.4
     - -0.025
     - 0.084
     - 5.64
     - 0.400
     - 1.87
   * - ss
     - -40
     - 0.532
     - 0.539
     - 139.9
     - 0.137
     - 0.093
     - 5.93
     - 0.441
     - 1.64
   * - ss
     - 125
     - 0.401
     - 0.416
     - 61.1
     - -0.023
     - 0.084
     - 5.62
     - 0.459
     - 1.86
   * - ff
     - -40
     - 0.488
     - 0.494
     - 149.8
     - 0.115
     - 0.093
     - 5.96
     - 0.322
     - 1.65
   * - ff
     - 125
     - 0.356
     - 0.371
     - 65.8
     - -0.028
     - 0.084
     - 5.66
     - 0.335
     - 1.87
   * - sf
     - 125
     - 0.346
     - 0.361
     - 63.6
     - -0.032
     - 0.084
     - 5.64
     - 0.308
     - 1.86
   * - fs
     - -40
     - 0.542
     - 0.548
     - 145.0
     - 0.148
     - 0.094
     - 5.95
     - 0.467
     - 1.65

The worst fit error of nfet_01v8_lvt over every process, temperature, length and width is 2.01 % (process fs, temp 125, l 0.5, w 2.0), and 1.02 % over the high overdrive range (process ff, temp 125, l 2.0, w 0.5).

.. list-table:: pfet_01v8_lvt at L 1 um, one 2 um finger
   :header-rows: 1

   * - process
     - temp (C)
     - vt (V)
     - vt_tangent (V)
     - kprime (uA/V2)
     - theta (1/V)
     - lambda (1/V)
     - gate (fF/um)
     - drain (fF/um)
     - fit error (%)
   * - tt
     - 27
     - 0.384
     - 0.477
     - 15.9
     - -0.436
     - 0.078
     - 5.44
     - 0.419
     - 0.89
   * - tt
     - -40
     - 0.529
     - 0.602
     - 23.4
     - -0.418
     - 0.082
     - 5.64
     - 0.409
     - 1.00
   * - tt
     - 125
     - 0.191
     - 0.290
     - 11.1
     - -0.421
     - 0.075
     - 5.17
     - 0.429
     - 0.86
   * - ss
     - -40
     - 0.618
     - 0.670
     - 24.4
     - -0.377
     - 0.088
     - 5.52
     - 0.434
     - 1.28
   * - ss
     - 125
     - 0.280
     - 0.360
     - 11.2
     - -0.432
     - 0.078
     - 5.06
     - 0.456
     - 1.09
   * - ff
     - -40
     - 0.439
     - 0.539
     - 22.0
     - -0.442
     - 0.077
     - 5.76
     - 0.381
     - 0.78
   * - ff
     - 125
     - 0.102
     - 0.220
     - 10.8
     - -0.410
     - 0.072
     - 5.28
     - 0.400
     - 0.68
   * - sf
     - 125
     - 0.339
     - 0.407
     - 12.0
     - -0.438
     - 0.081
     - 4.96
     - 0.468
     - 1.31
   * - fs
     - -40
     - 0.372
     - 0.499
     - 19.5
     - -0.457
     - 0.072
     - 5.86
     - 0.369
     - 0.63

The worst fit error of pfet_01v8_lvt over every process, temperature, length and width is 3.36 % (process sf, temp -40, l 0.5, w 0.5), and 1.85 % over the high overdrive range (process fs, temp -40, l 2.0, w 0.5).

.. list-table:: nfet_01v8 at L 2 um, one 0.5 um finger, high overdrive law
   :header-rows: 1

   * - process
     - temp (C)
     - vt (V)
     - kprime (uA/V2)
     - theta (1/V)
     - lambda (1/V)
     - gate range (V)
     - fit error (%)
   * - tt
     - 27
     - 0.544
     - 106.6
     - 0.323
     - 0.060
     - 0.95 to 1.75
     - 0.46
   * - tt
     - -40
     - 0.611
     - 153.8
     - 0.324
     - 0.059
     - 1.00 to 1.80
     - 0.41
   * - tt
     - 125
     - 0.476
     - 82.9
     - 0.491
     - 0.062
     - 0.88 to 1.68
     - 0.57
   * - ss
     - -40
     - 0.633
     - 136.8
     - 0.338
     - 0.075
     - 1.02 to 1.82
     - 0.42
   * - ss
     - 125
     - 0.495
     - 72.3
     - 0.493
     - 0.077
     - 0.90 to 1.70
     - 0.52
   * - ff
     - -40
     - 0.589
     - 172.4
     - 0.332
     - 0.044
     - 0.98 to 1.78
     - 0.36
   * - ff
     - 125
     - 0.456
     - 93.9
     - 0.513
     - 0.047
     - 0.86 to 1.66
     - 0.50
   * - sf
     - 125
     - 0.433
     - 82.7
     - 0.475
     - 0.062
     - 0.84 to 1.64
     - 0.57
   * - fs
     - -40
     - 0.653
     - 153.4
     - 0.336
     - 0.059
     - 1.04 to 1.84
     - 0.41

.. list-table:: MOS mismatch at tt and 27 C, 100 samples of each of 16 sizes, the smallest and the largest shown
   :header-rows: 1

   * - device
     - a_vt (mV um)
     - a_beta (% um)
     - sigma vt (mV) at W/L
     - sigma vt (mV) at W/L
   * - nfet_01v8
     - 4.38
     - 0.093
     - 11.50 at 0.5/0.5
     - 0.93 at 4/4
   * - pfet_01v8
     - 5.71
     - 0.117
     - 9.96 at 0.5/0.5
     - 1.58 at 4/4
   * - nfet_01v8_lvt
     - 5.27
     - 0.158
     - 9.33 at 0.5/0.5
     - 1.35 at 4/4
   * - pfet_01v8_lvt
     - 9.88
     - 0.960
     - 17.79 at 0.5/0.5
     - 2.48 at 4/4

Poly resistors
~~~~~~~~~~~~~~

.. list-table:: res_high_po, 1 head(s)
   :header-rows: 1

   * - corner
     - temp (C)
     - rsh (Ohm/sq)
     - rhead (Ohm um)
     - tc1 (1e-3/K)
     - tc2 (1e-6/K2)
     - cap (aF/um2)
     - fit error
   * - typ
     - 27
     - 324.5
     - 345.8
     - 0.507
     - 1.222
     - 106.0
     - 2.2e-09
   * - typ
     - -40
     - 315.2
     - 345.8
     - 0.507
     - 1.222
     - 106.0
     - 1.3e-09
   * - typ
     - 125
     - 344.4
     - 345.8
     - 0.507
     - 1.222
     - 106.0
     - 9.8e-10
   * - low
     - 27
     - 276.6
     - 302.6
     - 0.507
     - 1.222
     - 85.9
     - 1.3e-09
   * - high
     - 27
     - 369.4
     - 389.1
     - 0.507
     - 1.222
     - 126.1
     - 1.5e-09

The worst fit error of res_high_po is 2.3e-09 (corner low, temp 125). Its body mismatch is 2.11 % um and its head mismatch 6.37 % um^0.5 at typ and 27 C.

.. list-table:: res_xhigh_po, 2 head(s)
   :header-rows: 1

   * - corner
     - temp (C)
     - rsh (Ohm/sq)
     - rhead (Ohm um)
     - tc1 (1e-3/K)
     - tc2 (1e-6/K2)
     - cap (aF/um2)
     - fit error
   * - typ
     - 27
     - 2000.0
     - 187.8
     - 0.000
     - 0.000
     - 106.0
     - 2.3e-05
   * - typ
     - -40
     - 2000.0
     - 182.9
     - 0.000
     - 0.000
     - 106.0
     - 2.3e-05
   * - typ
     - 125
     - 2000.0
     - 155.4
     - 0.000
     - 0.000
     - 106.0
     - 2.4e-05
   * - low
     - 27
     - 1700.0
     - 164.4
     - 0.000
     - 0.000
     - 85.9
     - 2.3e-05
   * - high
     - 27
     - 2300.0
     - 211.3
     - 0.000
     - 0.000
     - 126.1
     - 2.3e-05

The worst fit error of res_xhigh_po is 2.4e-05 (corner high, temp 125). Its body mismatch is 4.57 % um and its head mismatch 6.29 % um^0.5 at typ and 27 C.

MIM capacitor
~~~~~~~~~~~~~

.. list-table:: cap_mim_m3_1
   :header-rows: 1

   * - corner
     - temp (C)
     - ca (fF/um2)
     - dw (um)
     - fit error
   * - typ
     - 27
     - 2.000
     - 0.150
     - 1.6e-09
   * - typ
     - -40
     - 2.000
     - 0.150
     - 1.6e-09
   * - typ
     - 125
     - 2.000
     - 0.150
     - 1.6e-09
   * - low
     - 27
     - 1.780
     - 0.055
     - 1.1e-09
   * - high
     - 27
     - 2.230
     - 0.245
     - 4.5e-11

The mismatch of cap_mim_m3_1 is 0.547 % um at typ and 27 C.

PNP
~~~

.. list-table:: pnp_05v5_W3p40L3p40, collector and base on vss
   :header-rows: 1

   * - corner
     - temp (C)
     - VEB at 1 uA (mV)
     - VEB at 10 uA (mV)
     - delta VEB 1:24 at 1 uA (mV)
     - kT/q ln 24 (mV)
     - ideality
     - fit error (mV)
   * - tt
     - 27
     - 679.6
     - 740.3
     - 83.22
     - 82.20
     - 1.0148
     - 0.094
   * - tt
     - -40
     - 804.1
     - 851.2
     - 64.65
     - 63.85
     - 1.0136
     - 0.060
   * - tt
     - 125
     - 484.6
     - 565.5
     - 110.48
     - 109.04
     - 1.0173
     - 0.166
   * - ss
     - 27
     - 679.9
     - 740.7
     - 83.23
     - 82.20
     - 1.0150
     - 0.095
   * - ff
     - 27
     - 679.2
     - 739.9
     - 83.21
     - 82.20
     - 1.0146
     - 0.093
   * - ll
     - 27
     - 675.1
     - 735.8
     - 83.19
     - 82.20
     - 1.0146
     - 0.095
   * - hh
     - 27
     - 683.4
     - 744.1
     - 83.25
     - 82.20
     - 1.0150
     - 0.092

The VEB mismatch of one pnp_05v5_W3p40L3p40 is 61.8 uV at 0.316 uA, 62.2 uV at 1 uA and 62.5 uV at 3.16 uA (sigma of 40 samples at tt and 27 C). N devices in parallel with m=N mult=N have 1/sqrt(N) of it.
