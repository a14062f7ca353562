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
     - 0.915
     - 0.3507
     - 0.917
     - 0.3508
     - -0.0 %
     - +74.3 %
   * - ``ss_1.62V_125C``
     - 0.943
     - 0.2919
     - 0.944
     - 0.2901
     - +0.6 %
     - +45.0 %
   * - ``ff_1.62V_125C``
     - 0.892
     - 0.4167
     - 0.890
     - 0.4192
     - -0.6 %
     - +107.1 %
   * - ``sf_1.62V_125C``
     - 0.888
     - 0.3672
     - 0.887
     - 0.3672
     - +0.0 %
     - +82.5 %
   * - ``fs_1.62V_125C``
     - 0.947
     - 0.3348
     - 0.946
     - 0.3348
     - -0.0 %
     - +66.4 %
   * - ``ss_rc_high_1.62V_125C``
     - 0.913
     - 0.3804
     - 0.911
     - 0.3783
     - +0.6 %
     - +89.1 %
   * - ``ff_rc_low_1.62V_125C``
     - 0.932
     - 0.2997
     - 0.931
     - 0.3015
     - -0.6 %
     - +48.9 %
