Written by `isoquart bandgap-check` on build/netlist/bandgap.spice, the schematic netlist.

.. list-table:: VR and start-up without offset
   :header-rows: 1

   * - point
     - VR (V)
     - from tt (%)
     - vxr (V)
     - vor (mV)
     - idd (uA)
     - settle, 1 us ramp (us)
     - settle, 100 us ramp (us)
     - VR at hold release (%)
   * - tt
     - 0.7474
     - +0.00
     - 0.2020
     - 8.081
     - 16.4
     - 2.29
     - 0.00
     - 98.5
   * - tt_1.62V_-40C
     - 0.7443
     - -0.41
     - 0.2012
     - 8.048
     - 18.3
     - 2.97
     - 0.00
     - 95.2
   * - tt_1.62V_125C
     - 0.7472
     - -0.02
     - 0.2020
     - 8.080
     - 17.3
     - 2.43
     - 0.00
     - 100.2
   * - tt_1.98V_-40C
     - 0.7445
     - -0.38
     - 0.2013
     - 8.051
     - 17.3
     - 1.75
     - 0.00
     - 97.5
   * - tt_1.98V_125C
     - 0.7480
     - +0.08
     - 0.2022
     - 8.088
     - 16.8
     - 1.77
     - 0.00
     - 99.8
   * - ss_cold_low
     - 0.7442
     - -0.42
     - 0.2012
     - 8.047
     - 15.3
     - 3.26
     - 0.00
     - 97.6
   * - ss_cold_low_1.62V_125C
     - 0.7467
     - -0.09
     - 0.2018
     - 8.074
     - 17.7
     - 2.93
     - 0.00
     - 100.1
   * - ss_cold_low_1.98V_-40C
     - 0.7445
     - -0.39
     - 0.2012
     - 8.050
     - 18.1
     - 1.86
     - 0.00
     - 98.8
   * - ss_cold_low_1.98V_125C
     - 0.7474
     - +0.00
     - 0.2020
     - 8.082
     - 18.0
     - 1.92
     - 0.00
     - 99.9
   * - ff_cold_high
     - 0.7446
     - -0.36
     - 0.2013
     - 8.052
     - 18.2
     - 2.00
     - 0.00
     - 99.8
   * - ff_cold_high_1.62V_-40C
     - 0.7444
     - -0.40
     - 0.2012
     - 8.049
     - 16.8
     - 2.73
     - 0.00
     - 93.7
   * - ff_cold_high_1.62V_125C
     - 0.7484
     - +0.14
     - 0.2023
     - 8.092
     - 17.6
     - 2.09
     - 0.00
     - 100.3
   * - ff_cold_high_1.98V_125C
     - 0.7492
     - +0.25
     - 0.2025
     - 8.101
     - 18.8
     - 1.71
     - 0.00
     - 99.7
   * - sf_hot_low
     - 0.7452
     - -0.29
     - 0.2014
     - 8.058
     - 17.9
     - 2.64
     - 0.00
     - 100.3
   * - sf_hot_low_1.62V_-40C
     - 0.7422
     - -0.69
     - 0.2006
     - 8.025
     - 17.1
     - 3.17
     - 0.00
     - 99.0
   * - sf_hot_low_1.98V_-40C
     - 0.7425
     - -0.65
     - 0.2007
     - 8.029
     - 16.4
     - 1.77
     - 0.00
     - 96.9
   * - sf_hot_low_1.98V_125C
     - 0.7459
     - -0.20
     - 0.2016
     - 8.065
     - 17.8
     - 1.66
     - 0.00
     - 99.9
   * - fs_cold_high
     - 0.7458
     - -0.21
     - 0.2016
     - 8.064
     - 16.6
     - 2.11
     - 0.00
     - 100.1
   * - fs_cold_high_1.62V_-40C
     - 0.7455
     - -0.25
     - 0.2015
     - 8.061
     - 18.4
     - 2.91
     - 0.00
     - 94.6
   * - fs_cold_high_1.62V_125C
     - 0.7569
     - +1.28
     - 0.2046
     - 8.185
     - 17.5
     - 2.62
     - 0.00
     - 100.4
   * - fs_cold_high_1.98V_125C
     - 0.7583
     - +1.46
     - 0.2050
     - 8.199
     - 17.8
     - 1.39
     - 0.00
     - 99.9
   * - ss_hot_low_rc_high
     - 0.7470
     - -0.05
     - 0.2019
     - 8.077
     - 15.2
     - 2.85
     - 0.00
     - 100.0
   * - ss_hot_low_rc_high_1.62V_-40C
     - 0.7447
     - -0.36
     - 0.2013
     - 8.052
     - 13.5
     - 3.31
     - 0.00
     - 96.7
   * - ss_hot_low_rc_high_1.98V_-40C
     - 0.7450
     - -0.32
     - 0.2014
     - 8.055
     - 13.6
     - 2.35
     - 0.00
     - 100.2
   * - ss_hot_low_rc_high_1.98V_125C
     - 0.7477
     - +0.04
     - 0.2021
     - 8.084
     - 14.3
     - 2.14
     - 0.00
     - 99.9
   * - ff_cold_high_rc_low
     - 0.7441
     - -0.43
     - 0.2011
     - 8.046
     - 21.1
     - 1.58
     - 0.00
     - 93.9
   * - ff_cold_high_rc_low_1.62V_-40C
     - 0.7439
     - -0.47
     - 0.2011
     - 8.043
     - 19.0
     - 2.67
     - 0.00
     - 96.1
   * - ff_cold_high_rc_low_1.62V_125C
     - 0.7481
     - +0.10
     - 0.2022
     - 8.089
     - 19.5
     - 2.19
     - 0.00
     - 100.8
   * - ff_cold_high_rc_low_1.98V_125C
     - 0.7489
     - +0.21
     - 0.2024
     - 8.098
     - 21.3
     - 1.15
     - 0.00
     - 99.8

.. list-table:: Start-up at the cold corners with 10.0418 mV of amplifier offset
   :header-rows: 1

   * - corner
     - offset (mV)
     - VR (V)
     - settle, 1 us ramp (us)
     - settle, 100 us ramp (us)
   * - ss_cold_low
     - +10.0418
     - 0.6181
     - 2.98
     - 0.00
   * - ss_cold_low
     - -10.0418
     - 0.8619
     - 3.19
     - 0.00
   * - ff_cold_high
     - +10.0418
     - 0.6186
     - 2.24
     - 0.00
   * - ff_cold_high
     - -10.0418
     - 0.8625
     - 1.73
     - 0.00
   * - fs_cold_high
     - +10.0418
     - 0.6198
     - 3.70
     - 0.00
   * - fs_cold_high
     - -10.0418
     - 0.8636
     - 2.04
     - 0.00
   * - ff_cold_high_rc_low
     - +10.0418
     - 0.6180
     - 2.04
     - 0.00
   * - ff_cold_high_rc_low
     - -10.0418
     - 0.8621
     - 1.61
     - 0.00

.. list-table:: From both branches at 0.5 V with the PNPs off, offset +10.0418 mV
   :header-rows: 1

   * - corner
     - start-up
     - va, vb at start (V)
     - VR after 40 us (V)
     - last time 1 % away from it (us)
   * - ss_cold_low
     - with
     - 0.500, 0.500
     - 0.6181
     - 2.12
   * - ss_cold_low
     - without
     - 0.500, 0.500
     - 0.0000
     - 39.99
   * - ff_cold_high
     - with
     - 0.500, 0.500
     - 0.6185
     - 1.68
   * - ff_cold_high
     - without
     - 0.500, 0.500
     - 0.0000
     - 28.81
   * - fs_cold_high
     - with
     - 0.500, 0.500
     - 0.6198
     - 2.42
   * - fs_cold_high
     - without
     - 0.500, 0.500
     - 0.0000
     - 30.09
   * - ff_cold_high_rc_low
     - with
     - 0.500, 0.500
     - 0.6180
     - 1.51
   * - ff_cold_high_rc_low
     - without
     - 0.500, 0.500
     - 0.0000
     - 31.73

VR at tt over 40 mismatch samples (seeds 1 to 40): mean 0.7425 V, sigma 55.5 mV, sigma over mean 7.48 %, from 0.6374 to 0.8579 V.
