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
     - 0.996
     - 0.3506
     - 0.997
     - 0.3507
     - -0.0 %
     - +93.1 %
   * - ``ss_1.62V_125C``
     - 1.030
     - 0.2952
     - 1.030
     - 0.2928
     - +0.8 %
     - +62.6 %
   * - ``ff_1.62V_125C``
     - 0.967
     - 0.4112
     - 0.966
     - 0.4150
     - -0.9 %
     - +126.5 %
   * - ``sf_1.62V_125C``
     - 0.973
     - 0.3641
     - 0.972
     - 0.3641
     - -0.0 %
     - +100.5 %
   * - ``fs_1.62V_125C``
     - 1.024
     - 0.3364
     - 1.022
     - 0.3366
     - -0.1 %
     - +85.3 %
   * - ``ss_rc_high_1.62V_125C``
     - 0.990
     - 0.3836
     - 0.991
     - 0.3804
     - +0.9 %
     - +111.3 %
   * - ``ff_rc_low_1.62V_125C``
     - 1.017
     - 0.2975
     - 1.014
     - 0.3003
     - -0.9 %
     - +63.9 %
