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
     - 0.938
     - 0.8892
     - 0.939
     - 0.8903
     - -0.1 %
     - +17.8 %
   * - ``ss_1.62V_125C``
     - 0.960
     - 0.7538
     - 0.962
     - 0.7489
     - +0.7 %
     - -0.2 %
   * - ``ff_1.62V_125C``
     - 0.917
     - 1.0239
     - 0.918
     - 1.0274
     - -0.3 %
     - +35.6 %
   * - ``sf_1.62V_125C``
     - 0.917
     - 0.9164
     - 0.916
     - 0.9176
     - -0.1 %
     - +21.4 %
   * - ``fs_1.62V_125C``
     - 0.965
     - 0.8590
     - 0.962
     - 0.8605
     - -0.2 %
     - +13.8 %
   * - ``ss_rc_high_1.62V_125C``
     - 0.930
     - 0.9714
     - 0.931
     - 0.9655
     - +0.6 %
     - +28.7 %
   * - ``ff_rc_low_1.62V_125C``
     - 0.957
     - 0.7454
     - 0.958
     - 0.7484
     - -0.4 %
     - -1.3 %
