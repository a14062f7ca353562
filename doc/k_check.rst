.. Written by `isoquart k-check` from build/netlist/multiplier_core.spice. Do not edit by hand.

.. list-table::
   :header-rows: 1

   * - corner
     - vcm (V)
     - tool K (1/V)
     - ngspice K (1/V)
     - distance
   * - ``tt``
     - 0.7578
     - 0.2000
     - 0.2000
     - -0.0 %
   * - ``ss_cold_low``
     - 0.7612
     - 0.2000
     - 0.1977
     - +1.1 %
   * - ``ss_hot_low``
     - 0.8568
     - 0.2000
     - 0.1978
     - +1.1 %
   * - ``ff_cold_high``
     - 0.7197
     - 0.2000
     - 0.2030
     - -1.5 %
   * - ``ff_hot_high``
     - 0.7900
     - 0.2000
     - 0.2021
     - -1.0 %
   * - ``sf_hot_low``
     - 0.7767
     - 0.2000
     - 0.2000
     - -0.0 %
   * - ``fs_cold_high``
     - 0.7805
     - 0.2000
     - 0.2000
     - -0.0 %
   * - ``ss_hot_low_rc_high``
     - 0.7957
     - 0.2000
     - 0.1980
     - +1.0 %
   * - ``ff_cold_high_rc_low``
     - 0.7535
     - 0.2000
     - 0.2030
     - -1.5 %
