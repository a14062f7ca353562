.. Written by `isoquart startup-check --runs build/startup-check --jobs 3 --rst doc/startup_check.rst` from build/netlist/multiplier.spice. Do not edit by hand.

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
     - 9.45
     - 9.75
     - 0.72
     - 95.20
     - none
   * - tt_1.62V_125C
     - 0.8050
     - 11.69
     - 11.11
     - 3.77
     - 88.37
     - none
   * - tt_1.98V_-40C
     - 0.7474
     - 6.02
     - 6.66
     - 1.02
     - 80.06
     - none
   * - tt_1.98V_125C
     - 0.8332
     - 13.59
     - 12.25
     - 4.08
     - 75.37
     - none
   * - ss_1.62V_-40C
     - 0.7608
     - 10.78
     - 10.88
     - 0.68
     - 96.20
     - none
   * - ss_hot_low
     - 0.8538
     - 14.04
     - 13.28
     - 3.53
     - 90.32
     - none
   * - ss_1.98V_-40C
     - 0.7793
     - 6.24
     - 7.16
     - 0.97
     - 80.87
     - none
   * - ss_1.98V_125C
     - 0.8893
     - 16.32
     - 14.26
     - 4.37
     - 77.50
     - none
   * - ff_1.62V_-40C
     - 0.6997
     - 8.32
     - 8.92
     - 0.78
     - 94.64
     - none
   * - ff_1.62V_125C
     - 0.7581
     - 9.66
     - 9.54
     - 3.67
     - 88.36
     - none
   * - ff_cold_high
     - 0.7174
     - 5.96
     - 6.38
     - 1.02
     - 79.52
     - none
   * - ff_1.98V_125C
     - 0.7851
     - 11.45
     - 10.67
     - 3.83
     - 75.23
     - none
   * - sf_1.62V_-40C
     - 0.6994
     - 10.81
     - 10.27
     - 0.42
     - 96.85
     - none
   * - sf_hot_low
     - 0.7729
     - 11.49
     - 10.73
     - 3.83
     - 86.82
     - none
   * - sf_1.98V_-40C
     - 0.7167
     - 5.41
     - 6.37
     - 1.00
     - 81.32
     - none
   * - sf_1.98V_125C
     - 0.8005
     - 12.95
     - 11.63
     - 3.98
     - 74.03
     - none
   * - fs_1.62V_-40C
     - 0.7600
     - 9.32
     - 10.36
     - 5.19
     - 105.14
     - none
   * - fs_1.62V_125C
     - 0.8371
     - 12.00
     - 11.68
     - 3.77
     - 95.31
     - none
   * - fs_cold_high
     - 0.7783
     - 6.66
     - 7.18
     - 1.02
     - 88.12
     - none
   * - fs_1.98V_125C
     - 0.8670
     - 14.21
     - 12.83
     - 4.22
     - 81.76
     - none
   * - ss_rc_high_1.62V_-40C
     - 0.7355
     - 11.43
     - 11.25
     - 0.93
     - 96.78
     - none
   * - ss_hot_low_rc_high
     - 0.7923
     - 14.00
     - 13.86
     - 4.22
     - 91.04
     - none
   * - ss_rc_high_1.98V_-40C
     - 0.7525
     - 6.35
     - 7.21
     - 1.18
     - 81.43
     - none
   * - ss_rc_high_1.98V_125C
     - 0.8174
     - 16.04
     - 15.04
     - 4.47
     - 78.20
     - none
   * - ff_rc_low_1.62V_-40C
     - 0.7311
     - 7.51
     - 8.63
     - 0.00
     - 94.11
     - none
   * - ff_rc_low_1.62V_125C
     - 0.8396
     - 10.00
     - 9.10
     - 3.17
     - 88.10
     - none
   * - ff_cold_high_rc_low
     - 0.7507
     - 6.29
     - 6.19
     - 0.82
     - 79.07
     - none
   * - ff_rc_low_1.98V_125C
     - 0.8754
     - 11.97
     - 10.03
     - 3.77
     - 74.94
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
     - 96.16
     - none
   * - ss_cold_low
     - -2.590
     - 0.7592
     - 10.75
     - 10.89
     - 0.57
     - 96.25
     - none
   * - ff_cold_high
     - +2.590
     - 0.7193
     - 5.97
     - 6.41
     - 1.12
     - 79.53
     - none
   * - ff_cold_high
     - -2.590
     - 0.7156
     - 5.93
     - 6.35
     - 0.97
     - 79.54
     - none
   * - fs_cold_high
     - +2.590
     - 0.7802
     - 6.69
     - 7.21
     - 1.12
     - 88.13
     - none
   * - fs_cold_high
     - -2.590
     - 0.7764
     - 6.61
     - 7.13
     - 0.97
     - 88.12
     - none
   * - ff_cold_high_rc_low
     - +2.590
     - 0.7528
     - 6.36
     - 6.20
     - 0.93
     - 79.04
     - none
   * - ff_cold_high_rc_low
     - -2.590
     - 0.7488
     - 6.24
     - 6.16
     - 0.78
     - 79.10
     - none

The hold columns give the time at which the bandgap's hold falls, counted from the start of the ramp, and the settle columns count from the end of the ramp. Of 36 runs, 0 settle later than the 20 us of the startup row, fail or leave vcm under 0.3 V. The longest settling is 16.32 us, after the 1 us ramp at ss_1.98V_125C.
