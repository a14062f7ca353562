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
     - 0.7471
     - +0.00
     - 0.2019
     - 8.076
     - 17.7
     - 7.50
     - 2.62
     - 101.9
   * - tt_1.62V_-40C
     - 0.7446
     - -0.33
     - 0.2012
     - 8.049
     - 16.9
     - 11.52
     - 1.73
     - 130.3
   * - tt_1.62V_125C
     - 0.7445
     - -0.34
     - 0.2012
     - 8.049
     - 15.5
     - 8.11
     - 3.88
     - 99.6
   * - tt_1.98V_-40C
     - 0.7448
     - -0.31
     - 0.2013
     - 8.052
     - 18.9
     - 7.74
     - 1.77
     - 101.4
   * - tt_1.98V_125C
     - 0.7448
     - -0.31
     - 0.2013
     - 8.051
     - 16.5
     - 5.12
     - 3.92
     - 99.8
   * - ss_cold_low
     - 0.7450
     - -0.28
     - 0.2013
     - 8.054
     - 17.0
     - 12.54
     - 1.73
     - 139.7
   * - ss_1.62V_125C
     - 0.7452
     - -0.25
     - 0.2014
     - 8.056
     - 16.1
     - 9.55
     - 3.77
     - 99.6
   * - ss_1.98V_-40C
     - 0.7452
     - -0.25
     - 0.2014
     - 8.056
     - 17.1
     - 8.63
     - 1.73
     - 108.6
   * - ss_1.98V_125C
     - 0.7454
     - -0.22
     - 0.2015
     - 8.058
     - 16.5
     - 5.45
     - 3.88
     - 100.0
   * - ff_cold_high
     - 0.7444
     - -0.36
     - 0.2012
     - 8.047
     - 19.2
     - 7.12
     - 1.82
     - 98.8
   * - ff_1.62V_-40C
     - 0.7442
     - -0.39
     - 0.2011
     - 8.045
     - 16.0
     - 10.65
     - 1.77
     - 121.0
   * - ff_1.62V_125C
     - 0.7437
     - -0.45
     - 0.2010
     - 8.040
     - 16.2
     - 7.27
     - 3.92
     - 99.9
   * - ff_1.98V_125C
     - 0.7440
     - -0.41
     - 0.2011
     - 8.043
     - 16.6
     - 4.86
     - 4.03
     - 99.6
   * - sf_hot_low
     - 0.7435
     - -0.47
     - 0.2010
     - 8.038
     - 15.9
     - 8.77
     - 3.77
     - 100.1
   * - sf_1.62V_-40C
     - 0.7430
     - -0.54
     - 0.2008
     - 8.033
     - 18.1
     - 11.13
     - 1.77
     - 175.3
   * - sf_1.98V_-40C
     - 0.7433
     - -0.51
     - 0.2009
     - 8.035
     - 18.1
     - 8.07
     - 1.73
     - 113.4
   * - sf_1.98V_125C
     - 0.7437
     - -0.44
     - 0.2010
     - 8.041
     - 16.2
     - 5.43
     - 3.83
     - 99.8
   * - fs_cold_high
     - 0.7452
     - -0.25
     - 0.2014
     - 8.056
     - 20.1
     - 7.74
     - 1.88
     - 98.4
   * - fs_1.62V_-40C
     - 0.7450
     - -0.27
     - 0.2014
     - 8.054
     - 16.9
     - 11.15
     - 5.85
     - 102.6
   * - fs_1.62V_125C
     - 0.7425
     - -0.61
     - 0.2007
     - 8.027
     - 15.7
     - 7.90
     - 4.08
     - 99.6
   * - fs_1.98V_125C
     - 0.7429
     - -0.56
     - 0.2008
     - 8.031
     - 17.2
     - 4.89
     - 4.17
     - 99.9
   * - ss_hot_low_rc_high
     - 0.7455
     - -0.21
     - 0.2015
     - 8.059
     - 14.3
     - 10.47
     - 4.90
     - 100.0
   * - ss_rc_high_1.62V_-40C
     - 0.7456
     - -0.20
     - 0.2015
     - 8.060
     - 14.2
     - 12.14
     - 2.23
     - 149.8
   * - ss_rc_high_1.98V_-40C
     - 0.7458
     - -0.17
     - 0.2016
     - 8.063
     - 16.8
     - 7.15
     - 2.23
     - 108.1
   * - ss_rc_high_1.98V_125C
     - 0.7457
     - -0.18
     - 0.2016
     - 8.062
     - 14.6
     - 7.41
     - 5.03
     - 99.9
   * - ff_cold_high_rc_low
     - 0.7436
     - -0.46
     - 0.2010
     - 8.039
     - 21.9
     - 7.08
     - 1.43
     - 96.7
   * - ff_rc_low_1.62V_-40C
     - 0.7434
     - -0.49
     - 0.2009
     - 8.037
     - 20.7
     - 10.09
     - 1.43
     - 113.7
   * - ff_rc_low_1.62V_125C
     - 0.7433
     - -0.50
     - 0.2009
     - 8.036
     - 18.9
     - 9.01
     - 3.02
     - 99.0
   * - ff_rc_low_1.98V_125C
     - 0.7436
     - -0.46
     - 0.2010
     - 8.039
     - 19.2
     - 7.65
     - 3.12
     - 99.6

.. list-table:: Start-up at the cold corners with 2.58966 mV of amplifier offset
   :header-rows: 1

   * - corner
     - offset (mV)
     - VR (V)
     - settle, 1 us ramp (us)
     - settle, 100 us ramp (us)
   * - ss_cold_low
     - +2.58966
     - 0.7265
     - 12.59
     - 1.82
   * - ss_cold_low
     - -2.58966
     - 0.7633
     - 12.48
     - 1.68
   * - ff_cold_high
     - +2.58966
     - 0.7259
     - 7.24
     - 1.94
   * - ff_cold_high
     - -2.58966
     - 0.7627
     - 7.02
     - 1.73
   * - fs_cold_high
     - +2.58966
     - 0.7268
     - 7.85
     - 1.98
   * - fs_cold_high
     - -2.58966
     - 0.7635
     - 7.64
     - 1.77
   * - ff_cold_high_rc_low
     - +2.58966
     - 0.7252
     - 7.20
     - 1.52
   * - ff_cold_high_rc_low
     - -2.58966
     - 0.7619
     - 6.96
     - 1.38

.. list-table:: From both branches at 0.5 V with the PNPs off, offset +2.58966 mV
   :header-rows: 1

   * - corner
     - start-up
     - va, vb at start (V)
     - VR after 40 us (V)
     - last time 1 % away from it (us)
   * - ss_cold_low
     - with
     - 0.500, 0.500
     - 0.7265
     - 7.37
   * - ss_cold_low
     - without
     - 0.500, 0.500
     - 0.0000
     - 10.74
   * - ff_cold_high
     - with
     - 0.500, 0.500
     - 0.7259
     - 5.85
   * - ff_cold_high
     - without
     - 0.500, 0.500
     - 0.0000
     - 10.38
   * - fs_cold_high
     - with
     - 0.500, 0.500
     - 0.7268
     - 5.72
   * - fs_cold_high
     - without
     - 0.500, 0.500
     - 0.0000
     - 10.80
   * - ff_cold_high_rc_low
     - with
     - 0.500, 0.500
     - 0.7252
     - 5.21
   * - ff_cold_high_rc_low
     - without
     - 0.500, 0.500
     - 0.0000
     - 13.50

VR at tt over 40 mismatch samples (seeds 1 to 40): mean 0.7457 V, sigma 8.6 mV, sigma over mean 1.15 %, from 0.7277 to 0.7644 V.
