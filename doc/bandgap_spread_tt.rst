.. Written by `isoquart bandgap-spread` from build/netlist/bandgap.spice. Do not edit by hand.

.. list-table:: VR over mismatch at tt, 40 samples of each group (seeds 1 to 40), schematic
   :header-rows: 1

   * - mismatch on
     - VR mean (V)
     - sigma, samples (%)
     - sigma, tool (%)
     - tool against samples (%)
   * - amplifier pair
     - 0.7466
     - 0.507
     - 0.548
     - +8.2
   * - amplifier load
     - 0.7474
     - 0.532
     - 0.507
     - -4.7
   * - mirrors
     - 0.7468
     - 0.531
     - 0.491
     - -7.6
   * - core resistors
     - 0.7477
     - 0.411
     - 0.489
     - +19.0
   * - reference string
     - 0.7469
     - 0.121
     - 0.130
     - +8.0
   * - PNPs
     - 0.7469
     - 0.042
     - 0.041
     - -3.2
   * - rest
     - 0.7471
     - 0.004
     - 0.000
     - not modelled
   * - every
     - 0.7457
     - 1.147
     - 1.028
     - -10.4

The specification holds VR's sigma over mean to 1.5 % on the extracted cell; the tool's sigma of each group is held to 20 % of the samples'.
