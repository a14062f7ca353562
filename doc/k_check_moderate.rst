.. Written by `isoquart k-check` from tests/cases/moderate_inversion_core.spice. Do not edit by hand.

.. list-table::
   :header-rows: 1

   * - corner
     - vcm (V)
     - tool K (1/V)
     - ngspice K (1/V)
     - distance
   * - ``tt``
     - 0.6464
     - 0.7500
     - 0.7500
     - -0.0 %
   * - ``ss_cold_low``
     - 0.6897
     - 0.7500
     - 0.7413
     - +1.2 %
   * - ``ss_hot_low``
     - 0.6480
     - 0.7500
     - 0.7416
     - +1.1 %
   * - ``ff_cold_high``
     - 0.6519
     - 0.7500
     - 0.7593
     - -1.2 %
   * - ``ff_hot_high``
     - 0.5991
     - 0.7500
     - 0.7588
     - -1.2 %
   * - ``sf_hot_low``
     - 0.5869
     - 0.7500
     - 0.7500
     - -0.0 %
   * - ``fs_cold_high``
     - 0.7085
     - 0.7500
     - 0.7500
     - -0.0 %
   * - ``ss_hot_low_rc_high``
     - 0.6286
     - 0.7500
     - 0.7417
     - +1.1 %
   * - ``ff_cold_high_rc_low``
     - 0.6674
     - 0.7500
     - 0.7594
     - -1.2 %
