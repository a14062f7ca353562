.. Written by `isoquart size --rst` from design/multiplier.toml. Do not edit by hand.

The search chose K of 0.2 per volt after 12704 evaluations of a candidate at a set of grid points.

.. list-table:: Smallest margin of each kind over the grid
   :header-rows: 1

   * - margin
     - smallest (%)
     - at
     - what it holds
   * - lock
     - +60.9
     - ``ff_rc_low_1.62V_125C``
     - K's peak over the target, derated
   * - input_node
     - +10.3
     - ``ss_1.62V_125C``
     - lowest input node over the output threshold and the node budget
   * - input_saturation
     - +33.9
     - ``ff_rc_low_1.62V_125C``
     - lowest input node over the input devices' saturation voltage
   * - output_saturation
     - +21.8
     - ``ff_1.98V_-40C``
     - lowest output node over the output devices' saturation voltage
   * - bandwidth
     - +10.3
     - ``ss_rc_high_1.62V_125C``
     - bandwidth over the budget
   * - supply
     - +15.2
     - ``ff_rc_low_1.98V_125C``
     - supply current of core, replica and bias under the budget
   * - offset
     - +42.6
     - ``ff_1.98V_-40C``
     - offset at 3 sigma, scaled, under the budget
   * - offset_fraction
     - -617.9
     - ``ff_1.98V_-40C``
     - offset at 3 sigma, scaled, over the full-scale output K a^2, under the budget
   * - linearity
     - +35.3
     - ``ff_1.98V_-40C``
     - end-point linearity under the budget
   * - inversion
     - +727.7
     - ``ss_rc_high_1.62V_-40C``
     - inversion coefficient of the input devices at the cold corners over the least
