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
     - 1.458
     - 1.456
     - +0.1 %
   * - ``ff_1.98V_-40C``
     - lowest_output_node (V)
     - 1.65
     - 1.65
     - +0.0 %
   * - ``ff_1.98V_-40C``
     - idd_ua (uA)
     - 435.8
     - 435.4
     - +0.1 %
   * - ``ff_1.98V_-40C``
     - bw_mhz (MHz)
     - 380.2
     - 550.8
     - -31.0 %
   * - ``ff_1.98V_-40C``
     - linearity_pct (%)
     - 1.171
     - 1.173
     - -0.1 %
   * - ``ff_1.98V_-40C``
     - k_peak (1/V)
     - 1.805
     - 1.813
     - -0.5 %
   * - ``ff_rc_low_1.98V_125C``
     - lowest_input_node (V)
     - 1.037
     - 1.034
     - +0.3 %
   * - ``ff_rc_low_1.98V_125C``
     - lowest_output_node (V)
     - 1.878
     - 1.879
     - -0.0 %
   * - ``ff_rc_low_1.98V_125C``
     - idd_ua (uA)
     - 488
     - 487.6
     - +0.1 %
   * - ``ff_rc_low_1.98V_125C``
     - bw_mhz (MHz)
     - 457.4
     - 632.3
     - -27.7 %
   * - ``ff_rc_low_1.98V_125C``
     - linearity_pct (%)
     - 0.1023
     - 0.1031
     - -0.7 %
   * - ``ff_rc_low_1.98V_125C``
     - k_peak (1/V)
     - 0.3674
     - 0.3696
     - -0.6 %
   * - ``ss_rc_high_1.62V_125C``
     - lowest_input_node (V)
     - 0.8545
     - 0.8571
     - -0.3 %
   * - ``ss_rc_high_1.62V_125C``
     - lowest_output_node (V)
     - 1.555
     - 1.555
     - +0.0 %
   * - ``ss_rc_high_1.62V_125C``
     - idd_ua (uA)
     - 264.7
     - 264.9
     - -0.1 %
   * - ``ss_rc_high_1.62V_125C``
     - bw_mhz (MHz)
     - 277
     - 352.7
     - -21.5 %
   * - ``ss_rc_high_1.62V_125C``
     - linearity_pct (%)
     - 0.3263
     - 0.3252
     - +0.3 %
   * - ``ss_rc_high_1.62V_125C``
     - k_peak (1/V)
     - 0.3804
     - 0.3783
     - +0.6 %
