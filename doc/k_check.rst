.. Written by `isoquart k-check` from build/netlist/multiplier_core.spice. Do not edit by hand.

.. list-table::
   :header-rows: 1

   * - corner
     - vcm (V)
     - tool K (1/V)
     - ngspice K (1/V)
     - distance
   * - ``tt``
     - 0.7604
     - 0.2400
     - 0.2406
     - -0.2 %
   * - ``ss_cold_low``
     - 0.7861
     - 0.2400
     - 0.2419
     - -0.8 %
   * - ``ss_hot_low``
     - 0.8829
     - 0.2400
     - 0.2409
     - -0.4 %
   * - ``ff_cold_high``
     - 0.7228
     - 0.2400
     - 0.2383
     - +0.7 %
   * - ``ff_hot_high``
     - 0.7348
     - 0.2400
     - 0.2384
     - +0.7 %
   * - ``sf_hot_low``
     - 0.7414
     - 0.2400
     - 0.2407
     - -0.3 %
   * - ``fs_cold_high``
     - 0.8061
     - 0.2400
     - 0.2404
     - -0.2 %
   * - ``ss_hot_low_rc_high``
     - 0.8030
     - 0.2400
     - 0.2418
     - -0.7 %
   * - ``ff_cold_high_rc_low``
     - 0.7548
     - 0.2400
     - 0.2382
     - +0.7 %
