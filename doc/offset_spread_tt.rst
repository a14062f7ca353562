.. Written by `isoquart offset-spread --corner tt --samples 40 --runs build/offset-spread --jobs 3 --rst doc/offset_spread_tt.rst` from build/netlist/multiplier_core.spice. Do not edit by hand.

.. list-table:: Offset over the full-scale output at tt, vcm 0.7578 V, 40 mismatch samples of each group (seed 4409), schematic
   :header-rows: 1

   * - mismatch on
     - offset sigma, samples (mV)
     - offset sigma, tool (mV)
     - fraction sigma, samples
     - fraction sigma, tool
     - tool against samples (%)
     - K mean, samples (1/V)
   * - input_devices
     - 0.3002
     - 0.2537
     - 0.0375
     - 0.0317
     - -15.5
     - 0.2001
   * - input_loads
     - 0.1365
     - 0.1498
     - 0.0171
     - 0.0187
     - +9.7
     - 0.2000
   * - output_devices
     - 0.5990
     - 0.6425
     - 0.0749
     - 0.0803
     - +7.3
     - 0.2000
   * - output_loads
     - 0.4563
     - 0.3850
     - 0.0570
     - 0.0481
     - -15.6
     - 0.2000
   * - rest
     - 0.0000
     - 0.0000
     - 0.0000
     - 0.0000
     - not modelled
     - 0.2000
   * - every
     - 0.8317
     - 0.8048
     - 0.1041
     - 0.1006
     - -3.3
     - 0.1999

The tool's sigma of the fraction is the group's offset sigma over K a^2 at the tool's K target (K a^2 = 8.000 mV). Each group is held to 20 % of the samples, and 10 % is the aim. The largest group is output_devices by the samples and output_devices by the tool.
