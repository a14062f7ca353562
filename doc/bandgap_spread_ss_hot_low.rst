.. Written by `isoquart bandgap-spread` from build/netlist/bandgap.spice. Do not edit by hand.

.. list-table:: VR over mismatch at ss_hot_low, 40 samples of each group (seeds 1 to 40), schematic
   :header-rows: 1

   * - mismatch on
     - VR mean (V)
     - sigma, samples (%)
     - sigma, tool (%)
     - tool against samples (%)
   * - every
     - 0.7440
     - 1.025
     - 0.915
     - -10.7

The specification holds VR's sigma over mean to 1.5 % on the extracted cell; the tool's sigma of each group is held to 20 % of the samples'.
