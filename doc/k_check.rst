.. Written by `isoquart k-check` from build/netlist/multiplier_core.spice. Do not edit by hand.

.. list-table::
   :header-rows: 1

   * - corner
     - vcm (V)
     - tool K (1/V)
     - ngspice K (1/V)
     - distance
   * - ``tt``
     - 0.7513
     - 0.2000
     - 0.2001
     - -0.0 %
   * - ``ss_cold_low``
     - 0.7679
     - 0.2000
     - 0.1977
     - +1.2 %
   * - ``ss_hot_low``
     - 0.8393
     - 0.2000
     - 0.1982
     - +0.9 %
   * - ``ff_cold_high``
     - 0.7252
     - 0.2000
     - 0.2019
     - -1.0 %
   * - ``ff_hot_high``
     - 0.7399
     - 0.2000
     - 0.2020
     - -1.0 %
   * - ``sf_hot_low``
     - 0.7403
     - 0.2000
     - 0.2000
     - -0.0 %
   * - ``fs_cold_high``
     - 0.7878
     - 0.2000
     - 0.1998
     - +0.1 %
   * - ``ss_hot_low_rc_high``
     - 0.7709
     - 0.2000
     - 0.1982
     - +0.9 %
   * - ``ff_cold_high_rc_low``
     - 0.7576
     - 0.2000
     - 0.2019
     - -1.0 %
