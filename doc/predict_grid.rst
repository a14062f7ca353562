.. Written by `isoquart predict --grid` from design/sizes.toml and design/fits. Do not edit by hand.

.. list-table::
   :header-rows: 1

   * - point
     - vcm (V)
     - K peak (1/V)
     - lowest input node (V)
     - threshold margin (V)
     - saturation margin (V)
     - output margin (V)
     - bandwidth (MHz)
     - core idd (uA)
     - offset 3 sigma (mV)
     - inversion
   * - ``tt_1.62V_-40C``
     - 0.778
     - 2.54
     - 1.03
     - 0.272
     - 0.78
     - 0.352
     - 310
     - 309
     - 10.3
     - 11.7
   * - ``tt_1.62V_27C``
     - 0.823
     - 1.5
     - 0.821
     - 0.127
     - 0.462
     - 0.542
     - 302
     - 334
     - 6.95
     - 20.4
   * - ``tt_1.62V_125C``
     - 0.899
     - 0.93
     - 0.502
     - -0.124 !
     - -0.00707 !
     - 0.83
     - 286
     - 419
     - 3.92
     - 28.8
   * - ``tt_1.8V_-40C``
     - 0.785
     - 3.01
     - 1.18
     - 0.416
     - 0.917
     - 0.245
     - 310
     - 380
     - 12.3
     - 12.9
   * - ``tt_1.8V_27C``
     - 0.833
     - 1.76
     - 0.95
     - 0.256
     - 0.581
     - 0.498
     - 302
     - 387
     - 8.46
     - 22.1
   * - ``tt_1.8V_125C``
     - 0.92
     - 1.07
     - 0.581
     - -0.0447 !
     - 0.0517
     - 0.87
     - 286
     - 472
     - 4.88
     - 32
   * - ``tt_1.98V_-40C``
     - 0.791
     - 3.46
     - 1.32
     - 0.56
     - 1.05
     - 0.123
     - 310
     - 460
     - 14.4
     - 14
   * - ``tt_1.98V_27C``
     - 0.842
     - 2.01
     - 1.08
     - 0.384
     - 0.7
     - 0.445
     - 302
     - 446
     - 9.99
     - 23.9
   * - ``tt_1.98V_125C``
     - 0.939
     - 1.21
     - 0.664
     - 0.0381
     - 0.115
     - 0.904
     - 286
     - 527
     - 5.84
     - 35.2
   * - ``ss_1.62V_-40C``
     - 0.809
     - 2.18
     - 0.994
     - 0.211
     - 0.727
     - 0.443
     - 309
     - 296
     - 8.97
     - 13.9
   * - ``ss_1.62V_27C``
     - 0.861
     - 1.28
     - 0.761
     - 0.0461
     - 0.381
     - 0.641
     - 301
     - 340
     - 5.81
     - 23.7
   * - ``ss_1.62V_125C`` (weakest)
     - 0.946
     - 0.79
     - 0.448
     - -0.196 !
     - -0.0907 !
     - 0.938
     - 285
     - 444
     - 2.88
     - 33
   * - ``ss_1.8V_-40C``
     - 0.817
     - 2.59
     - 1.13
     - 0.35
     - 0.86
     - 0.357
     - 309
     - 360
     - 10.9
     - 15.3
   * - ``ss_1.8V_27C``
     - 0.872
     - 1.51
     - 0.884
     - 0.17
     - 0.493
     - 0.615
     - 301
     - 390
     - 7.19
     - 25.8
   * - ``ss_1.8V_125C``
     - 0.962
     - 0.915
     - 0.522
     - -0.123 !
     - -0.0331 !
     - 0.968
     - 285
     - 490
     - 3.87
     - 35.7
   * - ``ss_1.98V_-40C``
     - 0.824
     - 2.99
     - 1.27
     - 0.49
     - 0.991
     - 0.257
     - 309
     - 432
     - 12.8
     - 16.7
   * - ``ss_1.98V_27C``
     - 0.883
     - 1.73
     - 1.01
     - 0.292
     - 0.605
     - 0.581
     - 301
     - 444
     - 8.58
     - 27.9
   * - ``ss_1.98V_125C``
     - 0.983
     - 1.04
     - 0.591
     - -0.0541 !
     - 0.0143
     - 1.02
     - 285
     - 546
     - 4.73
     - 39.3
   * - ``ff_1.62V_-40C``
     - 0.751
     - 2.92
     - 1.06
     - 0.318
     - 0.814
     - 0.269
     - 311
     - 327
     - 11.5
     - 10.2
   * - ``ff_1.62V_27C``
     - 0.789
     - 1.73
     - 0.863
     - 0.191
     - 0.52
     - 0.454
     - 303
     - 335
     - 7.98
     - 17.9
   * - ``ff_1.62V_125C``
     - 0.864
     - 1.06
     - 0.54
     - -0.066 !
     - 0.0502
     - 0.757
     - 288
     - 410
     - 4.71
     - 26.3
   * - ``ff_1.8V_-40C``
     - 0.757
     - 3.43
     - 1.2
     - 0.465
     - 0.955
     - 0.144
     - 311
     - 405
     - 13.7
     - 11.2
   * - ``ff_1.8V_27C``
     - 0.799
     - 2.01
     - 0.994
     - 0.322
     - 0.642
     - 0.396
     - 303
     - 393
     - 9.6
     - 19.5
   * - ``ff_1.8V_125C``
     - 0.883
     - 1.22
     - 0.625
     - 0.0191
     - 0.116
     - 0.784
     - 288
     - 463
     - 5.74
     - 29.2
   * - ``ff_1.98V_-40C``
     - 0.763
     - 3.93
     - 1.35
     - 0.611
     - 1.09
     - 0.00327
     - 311
     - 492
     - 15.9 !
     - 12.2
   * - ``ff_1.98V_27C``
     - 0.808
     - 2.29
     - 1.12
     - 0.452
     - 0.763
     - 0.328
     - 303
     - 457
     - 11.2
     - 21.1
   * - ``ff_1.98V_125C``
     - 0.902
     - 1.37
     - 0.709
     - 0.103
     - 0.18
     - 0.81
     - 288
     - 519
     - 6.76
     - 32.2
   * - ``sf_1.62V_-40C``
     - 0.747
     - 2.68
     - 1.03
     - 0.312
     - 0.777
     - 0.28
     - 311
     - 325
     - 10.9
     - 11.8
   * - ``sf_1.62V_27C``
     - 0.791
     - 1.58
     - 0.818
     - 0.166
     - 0.459
     - 0.481
     - 304
     - 344
     - 7.39
     - 20.4
   * - ``sf_1.62V_125C``
     - 0.87
     - 0.974
     - 0.487
     - -0.0961 !
     - -0.0237 !
     - 0.789
     - 288
     - 429
     - 4.21
     - 29.2
   * - ``sf_1.8V_-40C``
     - 0.753
     - 3.16
     - 1.18
     - 0.458
     - 0.917
     - 0.166
     - 311
     - 399
     - 12.9
     - 12.9
   * - ``sf_1.8V_27C``
     - 0.8
     - 1.84
     - 0.949
     - 0.297
     - 0.58
     - 0.432
     - 304
     - 399
     - 8.93
     - 22.1
   * - ``sf_1.8V_125C``
     - 0.89
     - 1.12
     - 0.568
     - -0.0152 !
     - 0.0372
     - 0.824
     - 288
     - 482
     - 5.19
     - 32.3
   * - ``sf_1.98V_-40C``
     - 0.759
     - 3.61
     - 1.32
     - 0.603
     - 1.06
     - 0.0375
     - 311
     - 481
     - 15.1 !
     - 14
   * - ``sf_1.98V_27C``
     - 0.81
     - 2.1
     - 1.08
     - 0.428
     - 0.702
     - 0.372
     - 304
     - 459
     - 10.5
     - 23.8
   * - ``sf_1.98V_125C``
     - 0.908
     - 1.26
     - 0.653
     - 0.0699
     - 0.104
     - 0.854
     - 288
     - 536
     - 6.17
     - 35.4
   * - ``fs_1.62V_-40C``
     - 0.81
     - 2.4
     - 1.04
     - 0.232
     - 0.782
     - 0.423
     - 309
     - 294
     - 9.7
     - 11.7
   * - ``fs_1.62V_27C``
     - 0.854
     - 1.43
     - 0.825
     - 0.0886
     - 0.466
     - 0.601
     - 301
     - 324
     - 6.5
     - 20.3
   * - ``fs_1.62V_125C``
     - 0.929
     - 0.887
     - 0.516
     - -0.152 !
     - 0.00974
     - 0.872
     - 285
     - 411
     - 3.62
     - 28.4
   * - ``fs_1.8V_-40C``
     - 0.817
     - 2.86
     - 1.18
     - 0.375
     - 0.918
     - 0.322
     - 309
     - 362
     - 11.7
     - 12.9
   * - ``fs_1.8V_27C``
     - 0.865
     - 1.68
     - 0.951
     - 0.215
     - 0.582
     - 0.563
     - 301
     - 376
     - 8
     - 22.2
   * - ``fs_1.8V_125C``
     - 0.95
     - 1.03
     - 0.596
     - -0.073 !
     - 0.0675
     - 0.914
     - 285
     - 463
     - 4.57
     - 31.7
   * - ``fs_1.98V_-40C``
     - 0.824
     - 3.3
     - 1.32
     - 0.517
     - 1.05
     - 0.207
     - 309
     - 439
     - 13.8
     - 14.1
   * - ``fs_1.98V_27C``
     - 0.875
     - 1.93
     - 1.08
     - 0.341
     - 0.698
     - 0.516
     - 301
     - 434
     - 9.49
     - 24.1
   * - ``fs_1.98V_125C``
     - 0.97
     - 1.16
     - 0.676
     - 0.00717
     - 0.127
     - 0.952
     - 285
     - 517
     - 5.51
     - 34.9
   * - ``ss_rc_high_1.62V_-40C``
     - 0.781
     - 2.72
     - 1.05
     - 0.263
     - 0.808
     - 0.366
     - 242
     - 266
     - 10.4
     - 9.67
   * - ``ss_rc_high_1.62V_27C``
     - 0.816
     - 1.61
     - 0.854
     - 0.139
     - 0.519
     - 0.522
     - 236
     - 281
     - 7.19
     - 16.9
   * - ``ss_rc_high_1.62V_125C``
     - 0.883
     - 0.992
     - 0.544
     - -0.101 !
     - 0.0679
     - 0.791
     - 224
     - 351
     - 4.21
     - 24.4
   * - ``ss_rc_high_1.8V_-40C``
     - 0.787
     - 3.25
     - 1.19
     - 0.408
     - 0.947
     - 0.253
     - 242
     - 329
     - 12.5
     - 10.6
   * - ``ss_rc_high_1.8V_27C``
     - 0.825
     - 1.9
     - 0.984
     - 0.27
     - 0.64
     - 0.472
     - 236
     - 329
     - 8.75
     - 18.4
   * - ``ss_rc_high_1.8V_125C``
     - 0.902
     - 1.15
     - 0.629
     - -0.0153 !
     - 0.134
     - 0.82
     - 224
     - 396
     - 5.22
     - 27.1
   * - ``ss_rc_high_1.98V_-40C``
     - 0.794
     - 3.76
     - 1.34
     - 0.553
     - 1.09
     - 0.125
     - 242
     - 399
     - 14.7
     - 11.7
   * - ``ss_rc_high_1.98V_27C``
     - 0.835
     - 2.18
     - 1.11
     - 0.399
     - 0.76
     - 0.412
     - 236
     - 381
     - 10.3
     - 19.9
   * - ``ss_rc_high_1.98V_125C``
     - 0.921
     - 1.3
     - 0.716
     - 0.0714
     - 0.203
     - 0.846
     - 224
     - 443
     - 6.23
     - 29.8
   * - ``ff_rc_low_1.62V_-40C``
     - 0.788
     - 2.21
     - 0.988
     - 0.249
     - 0.708
     - 0.382
     - 411
     - 370
     - 9.55
     - 16
   * - ``ff_rc_low_1.62V_27C``
     - 0.847
     - 1.3
     - 0.744
     - 0.0718
     - 0.344
     - 0.614
     - 401
     - 419
     - 6.14
     - 27.3
   * - ``ff_rc_low_1.62V_125C``
     - 0.939
     - 0.804
     - 0.449
     - -0.157 !
     - -0.117 !
     - 0.93
     - 380
     - 534
     - 3.07
     - 37.3
   * - ``ff_rc_low_1.8V_-40C``
     - 0.796
     - 2.59
     - 1.13
     - 0.389
     - 0.841
     - 0.291
     - 411
     - 449
     - 11.5
     - 17.6
   * - ``ff_rc_low_1.8V_27C``
     - 0.859
     - 1.51
     - 0.866
     - 0.194
     - 0.454
     - 0.588
     - 401
     - 480
     - 7.53
     - 29.7
   * - ``ff_rc_low_1.8V_125C``
     - 0.958
     - 0.922
     - 0.51
     - -0.0966 !
     - -0.0753 !
     - 0.97
     - 380
     - 595
     - 4.01
     - 40.6
   * - ``ff_rc_low_1.98V_-40C``
     - 0.803
     - 2.95
     - 1.27
     - 0.529
     - 0.972
     - 0.188
     - 411
     - 537
     - 13.4
     - 19.2
   * - ``ff_rc_low_1.98V_27C``
     - 0.87
     - 1.72
     - 0.987
     - 0.315
     - 0.564
     - 0.554
     - 401
     - 546
     - 8.92
     - 32.1
   * - ``ff_rc_low_1.98V_125C``
     - 0.981
     - 1.04
     - 0.565
     - -0.0412 !
     - -0.0429 !
     - 1.03
     - 380
     - 664
     - 4.84
     - 44.8

The grid has 63 points, 17 with a missed limit, weakest ss_1.62V_125C.
