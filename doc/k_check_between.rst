.. Written by `isoquart k-check` from build/netlist/multiplier_core.spice. Do not edit by hand.

.. list-table::
   :header-rows: 1

   * - corner
     - vcm (V)
     - tool K (1/V)
     - ngspice K (1/V)
     - distance
   * - ``tt_1.8V_-20C``
     - 0.7537
     - 0.2400
     - 0.2404
     - -0.2 %
   * - ``ss_cold_low_1.62V_-20C``
     - 0.7906
     - 0.2400
     - 0.2419
     - -0.8 %
   * - ``ss_hot_low_1.62V_-20C``
     - 0.7906
     - 0.2400
     - 0.2419
     - -0.8 %
   * - ``ff_cold_high_1.98V_-20C``
     - 0.7218
     - 0.2400
     - 0.2384
     - +0.7 %
   * - ``ff_hot_high_1.98V_-20C``
     - 0.7218
     - 0.2400
     - 0.2384
     - +0.7 %
   * - ``sf_hot_low_1.62V_-20C``
     - 0.7011
     - 0.2400
     - 0.2404
     - -0.2 %
   * - ``fs_cold_high_1.98V_-20C``
     - 0.8076
     - 0.2400
     - 0.2405
     - -0.2 %
   * - ``ss_hot_low_rc_high_1.62V_-20C``
     - 0.7618
     - 0.2400
     - 0.2423
     - -0.9 %
   * - ``ff_cold_high_rc_low_1.98V_-20C``
     - 0.7573
     - 0.2400
     - 0.2383
     - +0.7 %
   * - ``tt_1.8V_76C``
     - 0.7731
     - 0.2400
     - 0.2407
     - -0.3 %
   * - ``ss_cold_low_1.62V_76C``
     - 0.8343
     - 0.2400
     - 0.2414
     - -0.6 %
   * - ``ss_hot_low_1.62V_76C``
     - 0.8343
     - 0.2400
     - 0.2414
     - -0.6 %
   * - ``ff_cold_high_1.98V_76C``
     - 0.7263
     - 0.2400
     - 0.2386
     - +0.6 %
   * - ``ff_hot_high_1.98V_76C``
     - 0.7263
     - 0.2400
     - 0.2386
     - +0.6 %
   * - ``sf_hot_low_1.62V_76C``
     - 0.7208
     - 0.2400
     - 0.2406
     - -0.3 %
   * - ``fs_cold_high_1.98V_76C``
     - 0.8273
     - 0.2400
     - 0.2407
     - -0.3 %
   * - ``ss_hot_low_rc_high_1.62V_76C``
     - 0.7817
     - 0.2400
     - 0.2421
     - -0.9 %
   * - ``ff_cold_high_rc_low_1.98V_76C``
     - 0.7838
     - 0.2400
     - 0.2386
     - +0.6 %
