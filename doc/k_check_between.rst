.. Written by `isoquart k-check` from build/netlist/multiplier_core.spice. Do not edit by hand.

.. list-table::
   :header-rows: 1

   * - corner
     - vcm (V)
     - tool K (1/V)
     - ngspice K (1/V)
     - distance
   * - ``tt_1.8V_-20C``
     - 0.7954
     - 0.7500
     - 0.7506
     - -0.1 %
   * - ``ss_cold_low_1.62V_-20C``
     - 0.8193
     - 0.7500
     - 0.7440
     - +0.8 %
   * - ``ss_hot_low_1.62V_-20C``
     - 0.8193
     - 0.7500
     - 0.7440
     - +0.8 %
   * - ``ff_cold_high_1.98V_-20C``
     - 0.7771
     - 0.7500
     - 0.7593
     - -1.2 %
   * - ``ff_hot_high_1.98V_-20C``
     - 0.7771
     - 0.7500
     - 0.7593
     - -1.2 %
   * - ``sf_hot_low_1.62V_-20C``
     - 0.7558
     - 0.7500
     - 0.7506
     - -0.1 %
   * - ``fs_cold_high_1.98V_-20C``
     - 0.8367
     - 0.7500
     - 0.7505
     - -0.1 %
   * - ``ss_hot_low_rc_high_1.62V_-20C``
     - 0.7888
     - 0.7500
     - 0.7432
     - +0.9 %
   * - ``ff_cold_high_rc_low_1.98V_-20C``
     - 0.8179
     - 0.7500
     - 0.7570
     - -0.9 %
   * - ``tt_1.8V_76C``
     - 0.8685
     - 0.7500
     - 0.7510
     - -0.1 %
   * - ``ss_cold_low_1.62V_76C``
     - 0.8983
     - 0.7500
     - 0.7433
     - +0.9 %
   * - ``ss_hot_low_1.62V_76C``
     - 0.8983
     - 0.7500
     - 0.7433
     - +0.9 %
   * - ``ff_cold_high_1.98V_76C``
     - 0.8362
     - 0.7500
     - 0.7502
     - -0.0 %
   * - ``ff_hot_high_1.98V_76C``
     - 0.8362
     - 0.7500
     - 0.7502
     - -0.0 %
   * - ``sf_hot_low_1.62V_76C``
     - 0.8250
     - 0.7500
     - 0.7509
     - -0.1 %
   * - ``fs_cold_high_1.98V_76C``
     - 0.9122
     - 0.7500
     - 0.7511
     - -0.1 %
   * - ``ss_hot_low_rc_high_1.62V_76C``
     - 0.8446
     - 0.7500
     - 0.7457
     - +0.6 %
   * - ``ff_cold_high_rc_low_1.98V_76C``
     - 0.9214
     - 0.7500
     - 0.7493
     - +0.1 %
