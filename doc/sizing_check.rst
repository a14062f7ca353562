.. Written by `isoquart k-check --margins` from build/netlist/multiplier_core.spice. Do not edit by hand.

.. list-table::
   :header-rows: 1

   * - grid point
     - figure
     - tool
     - ngspice
     - distance
   * - ``ff_1.98V_-40C``
     - lowest_input_node (V)
     - 1.44
     - 1.441
     - -0.1 %
   * - ``ff_1.98V_-40C``
     - lowest_output_node (V)
     - 1.643
     - 1.642
     - +0.1 %
   * - ``ff_1.98V_-40C``
     - idd_ua (uA)
     - 448.3
     - 447.5
     - +0.2 %
   * - ``ff_1.98V_-40C``
     - bw_mhz (MHz)
     - 390.7
     - 427.6
     - -8.6 %
   * - ``ff_1.98V_-40C``
     - linearity_pct (%)
     - 1.157
     - 1.156
     - +0.0 %
   * - ``ff_1.98V_-40C``
     - k_peak (1/V)
     - 1.89
     - 1.888
     - +0.1 %
   * - ``ff_rc_low_1.98V_125C``
     - lowest_input_node (V)
     - 1.035
     - 1.038
     - -0.3 %
   * - ``ff_rc_low_1.98V_125C``
     - lowest_output_node (V)
     - 1.872
     - 1.871
     - +0.0 %
   * - ``ff_rc_low_1.98V_125C``
     - idd_ua (uA)
     - 489.2
     - 486.7
     - +0.5 %
   * - ``ff_rc_low_1.98V_125C``
     - bw_mhz (MHz)
     - 471.8
     - 512.6
     - -8.0 %
   * - ``ff_rc_low_1.98V_125C``
     - linearity_pct (%)
     - 0.1898
     - 0.1903
     - -0.3 %
   * - ``ff_rc_low_1.98V_125C``
     - k_peak (1/V)
     - 0.4097
     - 0.4092
     - +0.1 %
   * - ``ss_1.62V_125C``
     - lowest_input_node (V)
     - 0.6251
     - 0.6212
     - +0.6 %
   * - ``ss_1.62V_125C``
     - lowest_output_node (V)
     - 1.583
     - 1.583
     - -0.0 %
   * - ``ss_1.62V_125C``
     - idd_ua (uA)
     - 393.5
     - 396.7
     - -0.8 %
   * - ``ss_1.62V_125C``
     - bw_mhz (MHz)
     - 358.6
     - 390.4
     - -8.1 %
   * - ``ss_1.62V_125C``
     - linearity_pct (%)
     - 0.2186
     - 0.2125
     - +2.9 %
   * - ``ss_1.62V_125C``
     - k_peak (1/V)
     - 0.29
     - 0.2892
     - +0.3 %
