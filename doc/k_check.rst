.. Written by `isoquart k-check` from build/netlist/multiplier_core.spice. Do not edit by hand.

.. list-table::
   :header-rows: 1

   * - corner
     - vcm (V)
     - tool K (1/V)
     - ngspice K (1/V)
     - distance
   * - ``tt``
     - 0.8325
     - 0.7500
     - 0.8213
     - -8.7 %
   * - ``ss_cold_low``
     - 0.8094
     - 0.7500
     - 0.7606
     - -1.4 %
   * - ``ss_hot_low``
     - 0.9461
     - 0.7500
     - 0.7336
     - +2.2 %
   * - ``ff_cold_high``
     - 0.7631
     - 0.7500
     - 0.6674
     - +12.4 % (miss)
   * - ``ff_hot_high``
     - 0.9025
     - 0.7500
     - 0.7703
     - -2.6 %
   * - ``sf_hot_low``
     - 0.8698
     - 0.7500
     - 0.7609
     - -1.4 %
   * - ``fs_cold_high``
     - 0.8236
     - 0.7500
     - 0.7261
     - +3.3 %
   * - ``ss_hot_low_rc_high``
     - 0.8832
     - 0.7500
     - 0.7892
     - -5.0 %
   * - ``ff_cold_high_rc_low``
     - 0.8031
     - 0.7500
     - 0.7262
     - +3.3 %
