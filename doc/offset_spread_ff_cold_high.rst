.. Written by `isoquart offset-spread --corner ff_cold_high --samples 40 --runs build/offset-spread --jobs 3 --rst doc/offset_spread_ff_cold_high.rst` from build/netlist/multiplier_core.spice. Do not edit by hand.

.. list-table:: Offset over the full-scale output at ff_cold_high, vcm 0.7252 V, 40 mismatch samples of each group (seed 4409), schematic
   :header-rows: 1

   * - mismatch on
     - offset sigma, samples (mV)
     - offset sigma, tool (mV)
     - fraction sigma, samples
     - fraction sigma, tool
     - tool against samples (%)
     - K mean, samples (1/V)
   * - input_devices
     - 0.6852
     - 0.7180
     - 0.0848
     - 0.0898
     - +5.8
     - 0.2020
   * - input_loads
     - 0.1675
     - 0.1499
     - 0.0207
     - 0.0187
     - -9.6
     - 0.2019
   * - output_devices
     - 2.2310
     - 2.0677
     - 0.2762
     - 0.2585
     - -6.4
     - 0.2019
   * - output_loads
     - 0.6900
     - 0.7693
     - 0.0854
     - 0.0962
     - +12.6
     - 0.2019
   * - rest
     - 0.0000
     - 0.0000
     - 0.0000
     - 0.0000
     - not modelled
     - 0.2019
   * - every
     - 2.7118
     - 2.3249
     - 0.3360
     - 0.2906
     - -13.5
     - 0.2019

The tool's sigma of the fraction is the group's offset sigma over K a^2 at the tool's K target (K a^2 = 8.000 mV). Each group is held to 20 % of the samples, and 10 % is the aim. The largest group is output_devices by the samples and output_devices by the tool.
