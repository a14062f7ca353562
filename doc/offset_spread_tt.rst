.. Written by `isoquart offset-spread --corner tt --samples 40 --runs build/offset-spread --jobs 3 --rst doc/offset_spread_tt.rst` from build/netlist/multiplier_core.spice. Do not edit by hand.

.. list-table:: Offset over the full-scale output at tt, vcm 0.7513 V, 40 mismatch samples of each group (seed 4409), schematic
   :header-rows: 1

   * - mismatch on
     - offset sigma, samples (mV)
     - offset sigma, tool (mV)
     - fraction sigma, samples
     - fraction sigma, tool
     - tool against samples (%)
     - K mean, samples (1/V)
   * - input_devices
     - 0.4337
     - 0.4551
     - 0.0542
     - 0.0569
     - +5.0
     - 0.2001
   * - input_loads
     - 0.1451
     - 0.1301
     - 0.0181
     - 0.0163
     - -10.3
     - 0.2001
   * - output_devices
     - 1.1273
     - 1.0418
     - 0.1409
     - 0.1302
     - -7.6
     - 0.2000
   * - output_loads
     - 0.3014
     - 0.3359
     - 0.0377
     - 0.0420
     - +11.5
     - 0.2000
   * - rest
     - 0.0000
     - 0.0000
     - 0.0000
     - 0.0000
     - not modelled
     - 0.2001
   * - every
     - 1.4135
     - 1.1926
     - 0.1768
     - 0.1491
     - -15.7
     - 0.2000

The tool's sigma of the fraction is the group's offset sigma over K a^2 at the tool's K target (K a^2 = 8.000 mV). Each group is held to 20 % of the samples, and 10 % is the aim. The largest group is output_devices by the samples and output_devices by the tool.
