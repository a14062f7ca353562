.. Written by `isoquart bandgap-check` from build/netlist/bandgap.spice. Do not edit by hand.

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
     - 100.0
   * - tt_1.62V_-40C
     - 0.7443
     - -0.41
     - 0.2012
     - 8.048
     - 16.2
     - 2.97
     - 0.00
     - 100.0
   * - tt_1.62V_125C
     - 0.7472
     - -0.02
     - 0.2020
     - 8.080
     - 16.6
     - 2.42
     - 0.00
     - 100.0
   * - tt_1.98V_-40C
     - 0.7445
     - -0.38
     - 0.2013
     - 8.051
     - 17.1
     - 2.17
     - 0.00
     - 100.0
   * - tt_1.98V_125C
     - 0.7480
     - +0.08
     - 0.2022
     - 8.088
     - 16.8
     - 1.79
     - 0.00
     - 100.0
   * - ss_cold_low
     - 0.7442
     - -0.42
     - 0.2012
     - 8.047
     - 15.5
     - 3.26
     - 0.00
     - 100.0
   * - ss_cold_low_1.62V_125C
     - 0.7467
     - -0.09
     - 0.2018
     - 8.074
     - 17.7
     - 2.91
     - 0.00
     - 100.0
   * - ss_cold_low_1.98V_-40C
     - 0.7445
     - -0.39
     - 0.2012
     - 8.050
     - 18.1
     - 1.86
     - 0.00
     - 100.0
   * - ss_cold_low_1.98V_125C
     - 0.7474
     - +0.01
     - 0.2020
     - 8.082
     - 16.5
     - 1.94
     - 0.00
     - 100.0
   * - ff_cold_high
     - 0.7447
     - -0.36
     - 0.2013
     - 8.052
     - 15.7
     - 2.02
     - 0.00
     - 100.0
   * - ff_cold_high_1.62V_-40C
     - 0.7444
     - -0.40
     - 0.2012
     - 8.049
     - 18.3
     - 2.76
     - 0.00
     - 100.0
   * - ff_cold_high_1.62V_125C
     - 0.7484
     - +0.14
     - 0.2023
     - 8.092
     - 17.4
     - 2.11
     - 0.00
     - 100.0
   * - ff_cold_high_1.98V_125C
     - 0.7492
     - +0.25
     - 0.2025
     - 8.101
     - 18.4
     - 1.68
     - 0.00
     - 100.0
   * - sf_hot_low
     - 0.7452
     - -0.29
     - 0.2014
     - 8.057
     - 16.7
     - 2.64
     - 0.00
     - 100.0
   * - sf_hot_low_1.62V_-40C
     - 0.7422
     - -0.69
     - 0.2006
     - 8.025
     - 16.0
     - 3.21
     - 0.00
     - 100.0
   * - sf_hot_low_1.98V_-40C
     - 0.7425
     - -0.65
     - 0.2007
     - 8.029
     - 18.2
     - 1.79
     - 0.00
     - 100.0
   * - sf_hot_low_1.98V_125C
     - 0.7459
     - -0.19
     - 0.2016
     - 8.065
     - 16.4
     - 1.74
     - 0.00
     - 100.0
   * - fs_cold_high
     - 0.7458
     - -0.21
     - 0.2016
     - 8.064
     - 15.6
     - 2.11
     - 0.00
     - 100.0
   * - fs_cold_high_1.62V_-40C
     - 0.7455
     - -0.25
     - 0.2015
     - 8.061
     - 15.8
     - 2.92
     - 0.00
     - 100.0
   * - fs_cold_high_1.62V_125C
     - 0.7570
     - +1.28
     - 0.2046
     - 8.185
     - 16.7
     - 2.61
     - 0.00
     - 100.0
   * - fs_cold_high_1.98V_125C
     - 0.7582
     - +1.46
     - 0.2050
     - 8.199
     - 19.3
     - 1.34
     - 0.00
     - 100.0
   * - ss_hot_low_rc_high
     - 0.7470
     - -0.05
     - 0.2019
     - 8.077
     - 15.3
     - 2.85
     - 0.00
     - 100.0
   * - ss_hot_low_rc_high_1.62V_-40C
     - 0.7447
     - -0.36
     - 0.2013
     - 8.052
     - 13.6
     - 3.31
     - 0.00
     - 100.0
   * - ss_hot_low_rc_high_1.98V_-40C
     - 0.7449
     - -0.32
     - 0.2014
     - 8.055
     - 14.7
     - 2.35
     - 0.00
     - 100.0
   * - ss_hot_low_rc_high_1.98V_125C
     - 0.7477
     - +0.04
     - 0.2021
     - 8.085
     - 15.7
     - 2.16
     - 0.00
     - 100.0
   * - ff_cold_high_rc_low
     - 0.7441
     - -0.44
     - 0.2011
     - 8.046
     - 22.7
     - 1.95
     - 0.00
     - 100.0
   * - ff_cold_high_rc_low_1.62V_-40C
     - 0.7439
     - -0.47
     - 0.2011
     - 8.043
     - 19.5
     - 2.69
     - 0.00
     - 100.0
   * - ff_cold_high_rc_low_1.62V_125C
     - 0.7481
     - +0.09
     - 0.2022
     - 8.089
     - 20.6
     - 2.16
     - 0.00
     - 100.0
   * - ff_cold_high_rc_low_1.98V_125C
     - 0.7489
     - +0.21
     - 0.2024
     - 8.098
     - 20.1
     - 1.34
     - 0.00
     - 100.0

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
     - 2.92
     - 0.00
   * - ff_cold_high
     - -10.0418
     - 0.8625
     - 1.74
     - 0.00
   * - fs_cold_high
     - +10.0418
     - 0.6197
     - 4.97
     - 0.00
   * - fs_cold_high
     - -10.0418
     - 0.8636
     - 2.01
     - 0.00
   * - ff_cold_high_rc_low
     - +10.0418
     - 0.6180
     - 2.11
     - 0.00
   * - ff_cold_high_rc_low
     - -10.0418
     - 0.8621
     - 1.64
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
     - 2.39
   * - ff_cold_high
     - without
     - 0.500, 0.500
     - 0.0000
     - 28.81
   * - fs_cold_high
     - with
     - 0.500, 0.500
     - 0.6197
     - 2.34
   * - fs_cold_high
     - without
     - 0.500, 0.500
     - 0.0000
     - 30.09
   * - ff_cold_high_rc_low
     - with
     - 0.500, 0.500
     - 0.6180
     - 1.59
   * - ff_cold_high_rc_low
     - without
     - 0.500, 0.500
     - 0.0000
     - 31.73

VR at tt over 40 mismatch samples (seeds 1 to 40): mean 0.7425 V, sigma 55.6 mV, sigma over mean 7.48 %, from 0.6374 to 0.8579 V.
