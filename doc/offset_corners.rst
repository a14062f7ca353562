.. Written by `isoquart offset-spread --corners --samples 40 --runs build/offset-spread --jobs 3 --rst doc/offset_corners.rst` from build/netlist/multiplier_core.spice. Do not edit by hand.

.. list-table:: Offset over the full-scale output with all mismatch, 40 samples at each corner (seed 4409), schematic
   :header-rows: 1

   * - corner
     - vcm (V)
     - K mean (1/V)
     - fraction mean
     - fraction sigma
     - mean + 3 sigma
     - mean - 3 sigma
     - worst
     - offset 3 sigma (mV)
     - tool's 3 sigma fraction
   * - ``tt``
     - 0.7578
     - 0.1999
     - -0.0080
     - 0.1041
     - +0.3043
     - -0.3202
     - 0.3202 !
     - 2.495
     - 0.3018
   * - ``ss_cold_low``
     - 0.7612
     - 0.1976
     - -0.0081
     - 0.1074
     - +0.3140
     - -0.3302
     - 0.3302 !
     - 2.544
     - 0.3046
   * - ``ss_hot_low``
     - 0.8568
     - 0.1976
     - +0.0006
     - 0.0405
     - +0.1220
     - -0.1207
     - 0.1220 !
     - 0.959
     - 0.1152
   * - ``ff_cold_high`` (worst)
     - 0.7197
     - 0.2028
     - -0.0233
     - 0.2029
     - +0.5855
     - -0.6321
     - 0.6321 !
     - 4.937
     - 0.5982
   * - ``ff_hot_high``
     - 0.7900
     - 0.2019
     - -0.0041
     - 0.0839
     - +0.2476
     - -0.2557
     - 0.2557 !
     - 2.032
     - 0.2506
   * - ``sf_hot_low``
     - 0.7767
     - 0.1999
     - -0.0006
     - 0.0528
     - +0.1577
     - -0.1589
     - 0.1589 !
     - 1.265
     - 0.1532
   * - ``fs_cold_high``
     - 0.7805
     - 0.1998
     - -0.0179
     - 0.1706
     - +0.4937
     - -0.5296
     - 0.5296 !
     - 4.088
     - 0.4949
   * - ``ss_hot_low_rc_high``
     - 0.7957
     - 0.1979
     - -0.0010
     - 0.0533
     - +0.1590
     - -0.1611
     - 0.1611 !
     - 1.266
     - 0.1524
   * - ``ff_cold_high_rc_low``
     - 0.7535
     - 0.2028
     - -0.0174
     - 0.1667
     - +0.4827
     - -0.5175
     - 0.5175 !
     - 4.054
     - 0.4910

The row offset_fraction holds mean plus and minus three sigma within -0.1 to 0.1 (! marks a corner past it). The worst corner is ff_cold_high, at 0.6321.
