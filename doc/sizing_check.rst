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
     - 1.469
     - 1.467
     - +0.1 %
   * - ``ff_1.98V_-40C``
     - lowest_output_node (V)
     - 1.678
     - 1.678
     - +0.0 %
   * - ``ff_1.98V_-40C``
     - idd_ua (uA)
     - 527.7
     - 527.1
     - +0.1 %
   * - ``ff_1.98V_-40C``
     - bw_mhz (MHz)
     - 301.8
     - 1515
     - -80.1 %
   * - ``ff_1.98V_-40C``
     - linearity_pct (%)
     - 0.9059
     - 0.8992
     - +0.7 %
   * - ``ff_1.98V_-40C``
     - k_per_v (1/V)
     - 0.2
     - 0.203
     - -1.5 %
   * - ``ff_1.98V_-40C``
     - full_scale_mv (mV)
     - 8
     - 8.12
     - -1.5 %
   * - ``ff_1.98V_-40C``
     - k_peak (1/V)
     - 1.695
     - 1.705
     - -0.5 %
   * - ``ss_1.62V_125C``
     - lowest_input_node (V)
     - 0.6788
     - 0.6821
     - -0.5 %
   * - ``ss_1.62V_125C``
     - lowest_output_node (V)
     - 1.583
     - 1.583
     - +0.0 %
   * - ``ss_1.62V_125C``
     - idd_ua (uA)
     - 364
     - 364.4
     - -0.1 %
   * - ``ss_1.62V_125C``
     - bw_mhz (MHz)
     - 277.3
     - 1130
     - -75.5 %
   * - ``ss_1.62V_125C``
     - linearity_pct (%)
     - 0.6884
     - 0.6813
     - +1.0 %
   * - ``ss_1.62V_125C``
     - k_per_v (1/V)
     - 0.2
     - 0.1978
     - +1.1 %
   * - ``ss_1.62V_125C``
     - full_scale_mv (mV)
     - 8
     - 7.91
     - +1.1 %
   * - ``ss_1.62V_125C``
     - k_peak (1/V)
     - 0.326
     - 0.3254
     - +0.2 %
   * - ``ss_rc_high_1.62V_125C``
     - lowest_input_node (V)
     - 0.793
     - 0.796
     - -0.4 %
   * - ``ss_rc_high_1.62V_125C``
     - lowest_output_node (V)
     - 1.565
     - 1.564
     - +0.0 %
   * - ``ss_rc_high_1.62V_125C``
     - idd_ua (uA)
     - 288.9
     - 289.4
     - -0.2 %
   * - ``ss_rc_high_1.62V_125C``
     - bw_mhz (MHz)
     - 231.7
     - 735.5
     - -68.5 %
   * - ``ss_rc_high_1.62V_125C``
     - linearity_pct (%)
     - 0.05174
     - 0.04384
     - +18.0 %
   * - ``ss_rc_high_1.62V_125C``
     - k_per_v (1/V)
     - 0.2
     - 0.198
     - +1.0 %
   * - ``ss_rc_high_1.62V_125C``
     - full_scale_mv (mV)
     - 8
     - 7.92
     - +1.0 %
   * - ``ss_rc_high_1.62V_125C``
     - k_peak (1/V)
     - 0.4206
     - 0.4202
     - +0.1 %
