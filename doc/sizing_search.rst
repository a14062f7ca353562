.. Written by `isoquart size --rst` from design/multiplier.toml. Do not edit by hand.

The search chose K of 0.24 per volt after 2669 evaluations of a candidate at a set of grid points.

.. list-table:: Smallest margin of each kind over the grid
   :header-rows: 1

   * - margin
     - smallest (%)
     - at
     - what it holds
   * - lock
     - +20.5
     - ``ss_1.62V_125C``
     - K's peak over the target, derated
   * - input_node
     - +33.0
     - ``ss_1.62V_125C``
     - lowest input node over the output threshold and the node budget
   * - input_saturation
     - +34.3
     - ``ss_1.62V_125C``
     - lowest input node over the input devices' saturation voltage
   * - output_saturation
     - +11.2
     - ``ff_1.98V_-40C``
     - lowest output node over the output devices' saturation voltage
   * - bandwidth
     - +36.0
     - ``ss_rc_high_1.62V_125C``
     - bandwidth over the budget
   * - supply
     - +11.8
     - ``ff_rc_low_1.98V_125C``
     - supply current of core, replica and bias under the budget
   * - offset
     - +19.7
     - ``ff_1.98V_-40C``
     - offset at 3 sigma, scaled, under the budget
   * - linearity
     - +17.4
     - ``ff_1.98V_-40C``
     - end-point linearity under the budget
   * - inversion
     - +650.0
     - ``ff_1.62V_-40C``
     - inversion coefficient of the input devices at the cold corners over the least
