.. Written by `isoquart k-check` from build/netlist/multiplier_core.spice. Do not edit by hand.

.. list-table::
   :header-rows: 1

   * - corner
     - vcm (V)
     - tool K (1/V)
     - ngspice K (1/V)
     - distance
   * - ``tt_1.8V_-20C``
     - 0.7432
     - 0.2000
     - 0.2000
     - -0.0 %
   * - ``ss_1.62V_-20C``
     - 0.7666
     - 0.2000
     - 0.1978
     - +1.1 %
   * - ``ff_1.98V_-20C``
     - 0.7232
     - 0.2000
     - 0.2029
     - -1.4 %
   * - ``sf_1.62V_-20C``
     - 0.7025
     - 0.2000
     - 0.2000
     - -0.0 %
   * - ``fs_1.98V_-20C``
     - 0.7856
     - 0.2000
     - 0.2000
     - -0.0 %
   * - ``ss_rc_high_1.62V_-20C``
     - 0.7386
     - 0.2000
     - 0.1978
     - +1.1 %
   * - ``ff_rc_low_1.98V_-20C``
     - 0.7613
     - 0.2000
     - 0.2028
     - -1.4 %
   * - ``tt_1.8V_76C``
     - 0.7816
     - 0.2000
     - 0.2000
     - +0.0 %
   * - ``ss_1.62V_76C``
     - 0.8157
     - 0.2000
     - 0.1980
     - +1.0 %
   * - ``ff_1.98V_76C``
     - 0.7554
     - 0.2000
     - 0.2023
     - -1.1 %
   * - ``sf_1.62V_76C``
     - 0.7379
     - 0.2000
     - 0.2000
     - +0.0 %
   * - ``fs_1.98V_76C``
     - 0.8281
     - 0.2000
     - 0.2000
     - +0.0 %
   * - ``ss_rc_high_1.62V_76C``
     - 0.7654
     - 0.2000
     - 0.1981
     - +1.0 %
   * - ``ff_rc_low_1.98V_76C``
     - 0.8220
     - 0.2000
     - 0.2022
     - -1.1 %
