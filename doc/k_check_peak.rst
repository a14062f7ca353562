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
     - 0.920
     - 0.3814
     - 0.918
     - 0.3815
     - -0.0 %
     - +90.4 %
   * - ``ss_1.62V_125C``
     - 0.943
     - 0.3260
     - 0.944
     - 0.3254
     - +0.2 %
     - +62.7 %
   * - ``ff_1.62V_125C``
     - 0.892
     - 0.4425
     - 0.893
     - 0.4439
     - -0.3 %
     - +120.8 %
   * - ``sf_1.62V_125C``
     - 0.894
     - 0.3974
     - 0.894
     - 0.3974
     - -0.0 %
     - +98.3 %
   * - ``fs_1.62V_125C``
     - 0.941
     - 0.3654
     - 0.942
     - 0.3654
     - -0.0 %
     - +82.4 %
   * - ``ss_rc_high_1.62V_125C``
     - 0.913
     - 0.4206
     - 0.911
     - 0.4202
     - +0.1 %
     - +110.0 %
   * - ``ff_rc_low_1.62V_125C``
     - 0.937
     - 0.3224
     - 0.935
     - 0.3234
     - -0.3 %
     - +60.9 %
