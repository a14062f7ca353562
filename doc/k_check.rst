.. Written by `isoquart k-check` from build/netlist/multiplier_core.spice. Do not edit by hand.

.. list-table::
   :header-rows: 1

   * - corner
     - vcm (V)
     - tool K (1/V)
     - ngspice K (1/V)
     - distance
   * - ``tt``
     - 0.8226
     - 0.7500
     - 0.7507
     - -0.1 %
   * - ``ss_cold_low``
     - 0.8089
     - 0.7500
     - 0.7427
     - +1.0 %
   * - ``ss_hot_low``
     - 0.9538
     - 0.7500
     - 0.7439
     - +0.8 %
   * - ``ff_cold_high``
     - 0.7701
     - 0.7500
     - 0.7616
     - -1.5 %
   * - ``ff_hot_high``
     - 0.8957
     - 0.7500
     - 0.7469
     - +0.4 %
   * - ``sf_hot_low``
     - 0.8666
     - 0.7500
     - 0.7514
     - -0.2 %
   * - ``fs_cold_high``
     - 0.8278
     - 0.7500
     - 0.7504
     - -0.1 %
   * - ``ss_hot_low_rc_high``
     - 0.8762
     - 0.7500
     - 0.7418
     - +1.1 %
   * - ``ff_cold_high_rc_low``
     - 0.8054
     - 0.7500
     - 0.7591
     - -1.2 %
