.. Written by `isoquart offset-spread --corner ff_cold_high --samples 40 --runs build/offset-spread --jobs 3 --rst doc/offset_spread_ff_cold_high.rst` from build/netlist/multiplier_core.spice. Do not edit by hand.

.. list-table:: Offset over the full-scale output at ff_cold_high, vcm 0.7197 V, 40 mismatch samples of each group (seed 4409), schematic
   :header-rows: 1

   * - mismatch on
     - offset sigma, samples (mV)
     - offset sigma, tool (mV)
     - fraction sigma, samples
     - fraction sigma, tool
     - tool against samples (%)
     - K mean, samples (1/V)
   * - input_devices
     - 0.4735
     - 0.3988
     - 0.0583
     - 0.0499
     - -14.5
     - 0.2031
   * - input_loads
     - 0.1512
     - 0.1651
     - 0.0186
     - 0.0206
     - +10.8
     - 0.2030
   * - output_devices
     - 1.1556
     - 1.2419
     - 0.1423
     - 0.1552
     - +9.1
     - 0.2030
   * - output_loads
     - 1.0657
     - 0.9035
     - 0.1312
     - 0.1129
     - -13.9
     - 0.2030
   * - rest
     - 0.0000
     - 0.0000
     - 0.0000
     - 0.0000
     - not modelled
     - 0.2030
   * - every
     - 1.6456
     - 1.5953
     - 0.2029
     - 0.1994
     - -1.7
     - 0.2028

The tool's sigma of the fraction is the group's offset sigma over K a^2 at the tool's K target (K a^2 = 8.000 mV). Each group is held to 20 % of the samples, and 10 % is the aim. The largest group is output_devices by the samples and output_devices by the tool.
