.. Written by `isoquart k-check --peak` from build/netlist/multiplier_core.spice. Do not edit by hand.

.. list-table::
   :header-rows: 1

   * - point
     - tool peak vcm (V)
     - tool K peak (1/V)
     - ngspice peak vcm (V)
     - ngspice K peak (1/V)
     - distance
     - derated lock margin
   * - ``tt_1.62V_125C``
     - 0.914
     - 0.3748
     - 0.914
     - 0.3753
     - -0.1 %
     - +55.7 %
   * - ``ss_1.62V_125C``
     - 0.957
     - 0.2900
     - 0.956
     - 0.2892
     - +0.3 %
     - +20.5 %
   * - ``ff_1.62V_125C``
     - 0.876
     - 0.4680
     - 0.876
     - 0.4683
     - -0.1 %
     - +94.5 %
   * - ``sf_1.62V_125C``
     - 0.875
     - 0.3916
     - 0.872
     - 0.3923
     - -0.2 %
     - +62.7 %
   * - ``fs_1.62V_125C``
     - 0.954
     - 0.3581
     - 0.955
     - 0.3586
     - -0.2 %
     - +48.8 %
   * - ``ss_rc_high_1.62V_125C``
     - 0.927
     - 0.3812
     - 0.924
     - 0.3802
     - +0.3 %
     - +58.4 %
   * - ``ff_rc_low_1.62V_125C``
     - 0.916
     - 0.3359
     - 0.915
     - 0.3359
     - -0.0 %
     - +39.6 %
