.. Written by `isoquart k-check --replica` from build/netlist/multiplier_core.spice and build/netlist/replica.spice. Do not edit by hand.

.. list-table::
   :header-rows: 1

   * - grid point
     - loop vcm (V)
     - figure
     - tool
     - ngspice
     - distance
     - limit
   * - ``ff_1.98V_-40C``
     - 0.7195
     - replica_n1 (V)
     - 1.471
     - 1.469
     - +0.13 %
     - 1 %
   * - ``ff_1.98V_-40C``
     - 0.7195
     - core_lowest_node (V)
     - 1.47
     - 1.468
     - +0.13 %
     - 1 %
   * - ``ff_1.98V_-40C``
     - 0.7195
     - k_replica (1/V)
     - 0.1992
     - 0.2022
     - -1.48 %
     - 3 %
   * - ``ff_1.98V_-40C``
     - 0.7195
     - k_core (1/V)
     - 0.1993
     - 0.2023
     - -1.48 %
     - 3 %
   * - ``ff_1.98V_-40C``
     - 0.7195
     - loop_slope (V/V)
     - 0.1322
     - 0.1341
     - -1.41 %
     - 5 %
   * - ``ff_1.98V_-40C``
     - 0.7195
     - vcl (V)
     - 0.7207
     - 0.7231
     - -0.33 %
     - 1 %
   * - ``ss_1.62V_125C``
     - 0.8551
     - replica_n1 (V)
     - 0.6826
     - 0.6859
     - -0.48 %
     - 1 %
   * - ``ss_1.62V_125C``
     - 0.8551
     - core_lowest_node (V)
     - 0.6847
     - 0.688
     - -0.48 %
     - 1 %
   * - ``ss_1.62V_125C``
     - 0.8551
     - k_replica (1/V)
     - 0.1977
     - 0.1955
     - +1.11 %
     - 3 %
   * - ``ss_1.62V_125C``
     - 0.8551
     - k_core (1/V)
     - 0.1975
     - 0.1953
     - +1.11 %
     - 3 %
   * - ``ss_1.62V_125C``
     - 0.8551
     - loop_slope (V/V)
     - 0.06009
     - 0.0592
     - +1.51 %
     - 5 %
   * - ``ss_1.62V_125C``
     - 0.8551
     - vcl (V)
     - 0.6434
     - 0.6409
     - +0.39 %
     - 1 %
   * - ``ss_rc_high_1.62V_125C``
     - 0.7940
     - replica_n1 (V)
     - 0.7969
     - 0.7998
     - -0.37 %
     - 1 %
   * - ``ss_rc_high_1.62V_125C``
     - 0.7940
     - core_lowest_node (V)
     - 0.7994
     - 0.8023
     - -0.37 %
     - 1 %
   * - ``ss_rc_high_1.62V_125C``
     - 0.7940
     - k_replica (1/V)
     - 0.1976
     - 0.1956
     - +0.98 %
     - 3 %
   * - ``ss_rc_high_1.62V_125C``
     - 0.7940
     - k_core (1/V)
     - 0.1975
     - 0.1956
     - +0.98 %
     - 3 %
   * - ``ss_rc_high_1.62V_125C``
     - 0.7940
     - loop_slope (V/V)
     - 0.05926
     - 0.0585
     - +1.30 %
     - 5 %
   * - ``ss_rc_high_1.62V_125C``
     - 0.7940
     - vcl (V)
     - 0.6358
     - 0.6333
     - +0.39 %
     - 1 %

.. list-table::
   :header-rows: 1

   * - grid point
     - rn1 - core node, tool (mV)
     - rn1 - core node, ngspice (mV)
     - replica K over core K, tool
     - replica K over core K, ngspice
   * - ``ff_1.98V_-40C``
     - +0.71
     - +0.71
     - -0.03 %
     - -0.03 %
   * - ``ss_1.62V_125C``
     - -2.15
     - -2.15
     - +0.08 %
     - +0.08 %
   * - ``ss_rc_high_1.62V_125C``
     - -2.48
     - -2.48
     - +0.01 %
     - +0.01 %
