.. Written by `isoquart k-check` from build/netlist/multiplier_core.spice. Do not edit by hand.

.. list-table::
   :header-rows: 1

   * - corner
     - vcm (V)
     - tool K (1/V)
     - ngspice K (1/V)
     - distance
   * - ``tt``
     - 0.7988
     - 0.1800
     - 0.1800
     - -0.0 %
   * - ``ss_cold_low``
     - 0.7957
     - 0.1800
     - 0.1758
     - +2.4 %
   * - ``ss_hot_low``
     - 0.9333
     - 0.1800
     - 0.1759
     - +2.3 %
   * - ``ff_cold_high``
     - 0.7492
     - 0.1800
     - 0.1854
     - -2.9 %
   * - ``ff_hot_high``
     - 0.8469
     - 0.1800
     - 0.1832
     - -1.7 %
   * - ``sf_hot_low``
     - 0.8368
     - 0.1800
     - 0.1800
     - -0.0 %
   * - ``fs_cold_high``
     - 0.8152
     - 0.1800
     - 0.1799
     - +0.0 %
   * - ``ss_hot_low_rc_high``
     - 0.8560
     - 0.1800
     - 0.1768
     - +1.8 %
   * - ``ff_cold_high_rc_low``
     - 0.7877
     - 0.1800
     - 0.1852
     - -2.8 %
