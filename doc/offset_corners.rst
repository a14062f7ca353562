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
     - 0.7513
     - 0.2000
     - +0.0218
     - 0.1768
     - +0.5521
     - -0.5085
     - 0.5521 !
     - 4.241
     - 0.4472
   * - ``ss_cold_low``
     - 0.7679
     - 0.1976
     - +0.0202
     - 0.1817
     - +0.5654
     - -0.5249
     - 0.5654 !
     - 4.308
     - 0.4553
   * - ``ss_hot_low``
     - 0.8393
     - 0.1981
     - +0.0096
     - 0.0665
     - +0.2092
     - -0.1900
     - 0.2092 !
     - 1.581
     - 0.1661
   * - ``ff_cold_high`` (worst)
     - 0.7252
     - 0.2019
     - +0.0385
     - 0.3360
     - +1.0467
     - -0.9696
     - 1.0467 !
     - 8.136
     - 0.8718
   * - ``ff_hot_high``
     - 0.7399
     - 0.2019
     - +0.0218
     - 0.1589
     - +0.4985
     - -0.4549
     - 0.4985 !
     - 3.850
     - 0.4057
   * - ``sf_hot_low``
     - 0.7403
     - 0.1999
     - +0.0131
     - 0.0953
     - +0.2991
     - -0.2729
     - 0.2991 !
     - 2.287
     - 0.2396
   * - ``fs_cold_high``
     - 0.7878
     - 0.1997
     - +0.0328
     - 0.2832
     - +0.8822
     - -0.8167
     - 0.8822 !
     - 6.782
     - 0.7228
   * - ``ss_hot_low_rc_high``
     - 0.7709
     - 0.1981
     - +0.0124
     - 0.0924
     - +0.2895
     - -0.2647
     - 0.2895 !
     - 2.196
     - 0.2295
   * - ``ff_cold_high_rc_low``
     - 0.7576
     - 0.2019
     - +0.0334
     - 0.2793
     - +0.8714
     - -0.8046
     - 0.8714 !
     - 6.763
     - 0.7206

The row offset_fraction holds mean plus and minus three sigma within -0.1 to 0.1 (! marks a corner past it). The worst corner is ff_cold_high, at 1.0467.
