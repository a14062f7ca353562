.. Written by `isoquart k-check` from build/netlist/multiplier_core.spice. Do not edit by hand.

.. list-table::
   :header-rows: 1

   * - corner
     - vcm (V)
     - tool K (1/V)
     - ngspice K (1/V)
     - distance
   * - ``tt_1.8V_-20C``
     - 0.7773
     - 0.1800
     - 0.1800
     - +0.0 %
   * - ``ss_cold_low_1.62V_-20C``
     - 0.8042
     - 0.1800
     - 0.1760
     - +2.2 %
   * - ``ss_hot_low_1.62V_-20C``
     - 0.8042
     - 0.1800
     - 0.1760
     - +2.2 %
   * - ``ff_cold_high_1.98V_-20C``
     - 0.7547
     - 0.1800
     - 0.1851
     - -2.7 %
   * - ``ff_hot_high_1.98V_-20C``
     - 0.7547
     - 0.1800
     - 0.1851
     - -2.7 %
   * - ``sf_hot_low_1.62V_-20C``
     - 0.7336
     - 0.1800
     - 0.1800
     - +0.0 %
   * - ``fs_cold_high_1.98V_-20C``
     - 0.8231
     - 0.1800
     - 0.1800
     - +0.0 %
   * - ``ss_hot_low_rc_high_1.62V_-20C``
     - 0.7717
     - 0.1800
     - 0.1760
     - +2.3 %
   * - ``ff_cold_high_rc_low_1.98V_-20C``
     - 0.7986
     - 0.1800
     - 0.1849
     - -2.7 %
   * - ``tt_1.8V_76C``
     - 0.8320
     - 0.1800
     - 0.1800
     - +0.0 %
   * - ``ss_cold_low_1.62V_76C``
     - 0.8759
     - 0.1800
     - 0.1766
     - +1.9 %
   * - ``ss_hot_low_1.62V_76C``
     - 0.8759
     - 0.1800
     - 0.1766
     - +1.9 %
   * - ``ff_cold_high_1.98V_76C``
     - 0.8004
     - 0.1800
     - 0.1839
     - -2.1 %
   * - ``ff_hot_high_1.98V_76C``
     - 0.8004
     - 0.1800
     - 0.1839
     - -2.1 %
   * - ``sf_hot_low_1.62V_76C``
     - 0.7833
     - 0.1800
     - 0.1800
     - +0.0 %
   * - ``fs_cold_high_1.98V_76C``
     - 0.8841
     - 0.1800
     - 0.1800
     - +0.0 %
   * - ``ss_hot_low_rc_high_1.62V_76C``
     - 0.8125
     - 0.1800
     - 0.1766
     - +1.9 %
   * - ``ff_cold_high_rc_low_1.98V_76C``
     - 0.8802
     - 0.1800
     - 0.1838
     - -2.1 %
