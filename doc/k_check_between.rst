.. Written by `isoquart k-check` from build/netlist/multiplier_core.spice. Do not edit by hand.

.. list-table::
   :header-rows: 1

   * - corner
     - vcm (V)
     - tool K (1/V)
     - ngspice K (1/V)
     - distance
   * - ``tt_1.8V_-20C``
     - 0.7458
     - 0.2000
     - 0.1999
     - +0.0 %
   * - ``ss_1.62V_-20C``
     - 0.7708
     - 0.2000
     - 0.1979
     - +1.1 %
   * - ``ff_1.98V_-20C``
     - 0.7242
     - 0.2000
     - 0.2020
     - -1.0 %
   * - ``sf_1.62V_-20C``
     - 0.7040
     - 0.2000
     - 0.1999
     - +0.0 %
   * - ``fs_1.98V_-20C``
     - 0.7889
     - 0.2000
     - 0.1999
     - +0.0 %
   * - ``ss_rc_high_1.62V_-20C``
     - 0.7438
     - 0.2000
     - 0.1980
     - +1.0 %
   * - ``ff_rc_low_1.98V_-20C``
     - 0.7604
     - 0.2000
     - 0.2020
     - -1.0 %
   * - ``tt_1.8V_76C``
     - 0.7627
     - 0.2000
     - 0.2001
     - -0.0 %
   * - ``ss_1.62V_76C``
     - 0.8026
     - 0.2000
     - 0.1982
     - +0.9 %
   * - ``ff_1.98V_76C``
     - 0.7293
     - 0.2000
     - 0.2021
     - -1.0 %
   * - ``sf_1.62V_76C``
     - 0.7202
     - 0.2000
     - 0.2000
     - -0.0 %
   * - ``fs_1.98V_76C``
     - 0.8069
     - 0.2000
     - 0.2001
     - -0.0 %
   * - ``ss_rc_high_1.62V_76C``
     - 0.7550
     - 0.2000
     - 0.1982
     - +0.9 %
   * - ``ff_rc_low_1.98V_76C``
     - 0.7905
     - 0.2000
     - 0.2021
     - -1.0 %
