.. Written by `isoquart k-check --margins` from build/netlist/multiplier_core.spice. Do not edit by hand.

.. list-table::
   :header-rows: 1

   * - grid point
     - figure
     - tool
     - ngspice
     - distance
   * - ``ss_rc_high_1.62V_125C``
     - lowest_input_node (V)
     - 0.8269
     - 0.8327
     - -0.7 %
   * - ``ss_rc_high_1.62V_125C``
     - lowest_output_node (V)
     - 1.556
     - 1.556
     - +0.0 %
   * - ``ss_rc_high_1.62V_125C``
     - idd_ua (uA)
     - 207.4
     - 207.8
     - -0.2 %
   * - ``ss_rc_high_1.62V_125C``
     - bw_mhz (MHz)
     - 239.1
     - 318.7
     - -25.0 %
   * - ``ss_rc_high_1.62V_125C``
     - linearity_pct (%)
     - 0.06018
     - 0.04312
     - +39.5 %
   * - ``ss_rc_high_1.62V_125C``
     - k_peak (1/V)
     - 0.3836
     - 0.3804
     - +0.9 %
   * - ``ff_1.98V_-40C``
     - lowest_input_node (V)
     - 1.519
     - 1.516
     - +0.2 %
   * - ``ff_1.98V_-40C``
     - lowest_output_node (V)
     - 1.604
     - 1.603
     - +0.0 %
   * - ``ff_1.98V_-40C``
     - idd_ua (uA)
     - 339.8
     - 339.1
     - +0.2 %
   * - ``ff_1.98V_-40C``
     - bw_mhz (MHz)
     - 323
     - 535.5
     - -39.7 %
   * - ``ff_1.98V_-40C``
     - linearity_pct (%)
     - 0.6406
     - 0.6277
     - +2.1 %
   * - ``ff_1.98V_-40C``
     - k_peak (1/V)
     - 1.64
     - 1.656
     - -1.0 %
   * - ``ss_1.62V_125C``
     - lowest_input_node (V)
     - 0.7011
     - 0.7078
     - -0.9 %
   * - ``ss_1.62V_125C``
     - lowest_output_node (V)
     - 1.581
     - 1.58
     - +0.0 %
   * - ``ss_1.62V_125C``
     - idd_ua (uA)
     - 269.3
     - 269.8
     - -0.2 %
   * - ``ss_1.62V_125C``
     - bw_mhz (MHz)
     - 296.3
     - 425.5
     - -30.4 %
   * - ``ss_1.62V_125C``
     - linearity_pct (%)
     - 0.6864
     - 0.6571
     - +4.5 %
   * - ``ss_1.62V_125C``
     - k_peak (1/V)
     - 0.2952
     - 0.2928
     - +0.8 %
