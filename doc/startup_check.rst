.. Written by `isoquart startup-check --runs build/startup-check --jobs 6 --rst doc/startup_check.rst` from build/netlist/multiplier.spice. Do not edit by hand.

.. list-table:: Start-up of the multiplier at every K point, benches/startup.sp, schematic
   :header-rows: 1

   * - point
     - vcm (V)
     - settle, 1 us ramp (us)
     - hold falls, 1 us ramp (us)
     - settle, 100 us ramp (us)
     - hold falls, 100 us ramp (us)
     - miss
   * - tt_1.62V_-40C
     - 0.7293
     - 9.48
     - 9.76
     - 0.72
     - 95.19
     - none
   * - tt_1.62V_125C
     - 0.8050
     - 11.69
     - 11.11
     - 3.77
     - 88.28
     - none
   * - tt_1.98V_-40C
     - 0.7474
     - 6.00
     - 6.66
     - 0.97
     - 80.02
     - none
   * - tt_1.98V_125C
     - 0.8333
     - 13.59
     - 12.23
     - 4.08
     - 75.31
     - none
   * - ss_1.62V_-40C
     - 0.7608
     - 10.81
     - 10.87
     - 0.68
     - 96.11
     - none
   * - ss_hot_low
     - 0.8538
     - 14.03
     - 13.27
     - 3.52
     - 90.25
     - none
   * - ss_1.98V_-40C
     - 0.7793
     - 6.24
     - 7.16
     - 0.97
     - 80.88
     - none
   * - ss_1.98V_125C
     - 0.8894
     - 16.34
     - 14.26
     - 4.42
     - 77.45
     - none
   * - ff_1.62V_-40C
     - 0.6997
     - 8.30
     - 8.90
     - 0.78
     - 94.59
     - none
   * - ff_1.62V_125C
     - 0.7582
     - 9.65
     - 9.55
     - 3.67
     - 88.26
     - none
   * - ff_cold_high
     - 0.7174
     - 5.92
     - 6.38
     - 1.02
     - 79.52
     - none
   * - ff_1.98V_125C
     - 0.7852
     - 11.45
     - 10.65
     - 3.88
     - 75.11
     - none
   * - sf_1.62V_-40C
     - 0.6994
     - 10.80
     - 10.24
     - 0.42
     - 96.91
     - none
   * - sf_hot_low
     - 0.7730
     - 11.49
     - 10.73
     - 3.83
     - 86.78
     - none
   * - sf_1.98V_-40C
     - 0.7167
     - 5.36
     - 6.32
     - 0.97
     - 81.30
     - none
   * - sf_1.98V_125C
     - 0.8006
     - 12.97
     - 11.63
     - 3.98
     - 74.00
     - none
   * - fs_1.62V_-40C
     - 0.7600
     - 9.28
     - 10.34
     - 5.16
     - 105.11
     - none
   * - fs_1.62V_125C
     - 0.8372
     - 11.98
     - 11.64
     - 3.77
     - 95.16
     - none
   * - fs_cold_high
     - 0.7783
     - 6.64
     - 7.16
     - 1.02
     - 88.09
     - none
   * - fs_1.98V_125C
     - 0.8671
     - 14.22
     - 12.82
     - 4.28
     - 81.63
     - none
   * - ss_rc_high_1.62V_-40C
     - 0.7355
     - 11.43
     - 11.25
     - 0.93
     - 96.69
     - none
   * - ss_hot_low_rc_high
     - 0.7923
     - 13.96
     - 13.80
     - 4.22
     - 90.97
     - none
   * - ss_rc_high_1.98V_-40C
     - 0.7525
     - 6.32
     - 7.18
     - 1.18
     - 81.43
     - none
   * - ss_rc_high_1.98V_125C
     - 0.8174
     - 16.04
     - 15.02
     - 4.47
     - 78.14
     - none
   * - ff_rc_low_1.62V_-40C
     - 0.7311
     - 7.53
     - 8.65
     - 0.00
     - 94.05
     - none
   * - ff_rc_low_1.62V_125C
     - 0.8397
     - 9.99
     - 9.09
     - 3.23
     - 87.97
     - none
   * - ff_cold_high_rc_low
     - 0.7507
     - 6.26
     - 6.18
     - 0.82
     - 79.03
     - none
   * - ff_rc_low_1.98V_125C
     - 0.8755
     - 11.97
     - 10.01
     - 3.77
     - 74.86
     - none

.. list-table:: Start-up at the cold corners with 2.590 mV of bandgap amplifier offset in both signs, benches/startup.sp, schematic
   :header-rows: 1

   * - point
     - offset (mV)
     - vcm (V)
     - settle, 1 us ramp (us)
     - hold falls, 1 us ramp (us)
     - settle, 100 us ramp (us)
     - hold falls, 100 us ramp (us)
     - miss
   * - ss_cold_low
     - +2.590
     - 0.7625
     - 10.85
     - 10.87
     - 0.72
     - 96.14
     - none
   * - ss_cold_low
     - -2.590
     - 0.7592
     - 10.74
     - 10.86
     - 0.57
     - 96.14
     - none
   * - ff_cold_high
     - +2.590
     - 0.7193
     - 5.94
     - 6.40
     - 1.07
     - 79.52
     - none
   * - ff_cold_high
     - -2.590
     - 0.7156
     - 5.88
     - 6.36
     - 0.97
     - 79.52
     - none
   * - fs_cold_high
     - +2.590
     - 0.7802
     - 6.68
     - 7.20
     - 1.07
     - 88.11
     - none
   * - fs_cold_high
     - -2.590
     - 0.7764
     - 6.58
     - 7.12
     - 0.97
     - 88.11
     - none
   * - ff_cold_high_rc_low
     - +2.590
     - 0.7528
     - 6.31
     - 6.19
     - 0.88
     - 79.03
     - none
   * - ff_cold_high_rc_low
     - -2.590
     - 0.7488
     - 6.20
     - 6.16
     - 0.78
     - 79.04
     - none

The hold columns give the time at which the bandgap's hold falls, counted from the start of the ramp, and the settle columns count from the end of the ramp. Of 36 runs, 0 settle later than the 20 us of the startup row, fail or leave vcm under 0.3 V. The longest settling is 16.34 us, after the 1 us ramp at ss_1.98V_125C.
