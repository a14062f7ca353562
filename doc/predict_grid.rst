.. Written by `isoquart predict --grid` from design/sizes.toml, design/fits and build/tables. Do not edit by hand.

.. list-table::
   :header-rows: 1

   * - point
     - vcm (V)
     - K peak (1/V)
     - lock margin (%)
     - K paper form (1/V)
     - lowest input node (V)
     - threshold margin (V)
     - saturation margin (V)
     - output margin (V)
     - swing top (V)
     - bandwidth (MHz)
     - core idd (uA)
     - offset 3 sigma (mV)
     - inversion
   * - ``tt_1.62V_-40C``
     - 0.779
     - 2.58
     - 242
     - 1
     - 1.03
     - 0.277
     - 0.778
     - 0.367
     - 1.01
     - 310
     - 312
     - 10.2
     - 11.7
   * - ``tt_1.62V_27C``
     - 0.815
     - 1.53
     - 102
     - 0.913
     - 0.843
     - 0.144
     - 0.499
     - 0.522
     - 1.01
     - 302
     - 328
     - 7.19
     - 19.2
   * - ``tt_1.62V_125C``
     - 0.895
     - 0.889
     - 17.8
     - 0.787
     - 0.538
     - -0.0911 !
     - 0.0463
     - 0.827
     - 1.01
     - 286
     - 413
     - 3.99
     - 28.8
   * - ``tt_1.8V_-40C``
     - 0.787
     - 3.05
     - 303
     - 1.11
     - 1.17
     - 0.414
     - 0.907
     - 0.263
     - 1.03
     - 310
     - 383
     - 12.4
     - 13
   * - ``tt_1.8V_27C``
     - 0.823
     - 1.75
     - 132
     - 0.969
     - 0.981
     - 0.283
     - 0.63
     - 0.465
     - 1.04
     - 302
     - 379
     - 8.77
     - 20.6
   * - ``tt_1.8V_125C``
     - 0.92
     - 0.98
     - 29.9
     - 0.886
     - 0.603
     - -0.0267 !
     - 0.0861
     - 0.882
     - 1.04
     - 286
     - 471
     - 4.76
     - 32.5
   * - ``tt_1.98V_-40C``
     - 0.797
     - 3.48
     - 361
     - 1.25
     - 1.29
     - 0.54
     - 1.02
     - 0.154
     - 1.06
     - 310
     - 464
     - 14.5
     - 14.7
   * - ``tt_1.98V_27C``
     - 0.833
     - 1.96
     - 159
     - 1.05
     - 1.11
     - 0.407
     - 0.744
     - 0.411
     - 1.07
     - 302
     - 440
     - 10.3
     - 22.5
   * - ``tt_1.98V_125C``
     - 0.942
     - 1.06
     - 40.4
     - 0.981
     - 0.673
     - 0.0432
     - 0.134
     - 0.931
     - 1.07
     - 286
     - 529
     - 5.56
     - 36.1
   * - ``ss_1.62V_-40C``
     - 0.809
     - 2.2
     - 191
     - 0.913
     - 0.995
     - 0.224
     - 0.731
     - 0.447
     - 1.03
     - 309
     - 298
     - 9
     - 13.6
   * - ``ss_1.62V_27C``
     - 0.854
     - 1.29
     - 71.5
     - 0.847
     - 0.779
     - 0.0608
     - 0.413
     - 0.621
     - 1.04
     - 301
     - 334
     - 5.98
     - 22.7
   * - ``ss_1.62V_125C`` (weakest)
     - 0.954
     - 0.754
     - -0.153 !
     - 0.76
     - 0.454
     - -0.195 !
     - -0.0799 !
     - 0.978
     - 1.03 !
     - 285
     - 451
     - 2.63
     - 34.5
   * - ``ss_1.8V_-40C``
     - 0.817
     - 2.61
     - 245
     - 1.01
     - 1.13
     - 0.358
     - 0.857
     - 0.362
     - 1.06
     - 309
     - 362
     - 10.9
     - 15.1
   * - ``ss_1.8V_27C``
     - 0.862
     - 1.49
     - 97.2
     - 0.897
     - 0.914
     - 0.196
     - 0.54
     - 0.582
     - 1.06
     - 301
     - 380
     - 7.42
     - 24.3
   * - ``ss_1.8V_125C``
     - 0.968
     - 0.833
     - 10.4
     - 0.81
     - 0.538
     - -0.111 !
     - -0.0102 !
     - 1.01
     - 1.07 !
     - 285
     - 495
     - 3.66
     - 37.1
   * - ``ss_1.98V_-40C``
     - 0.828
     - 2.98
     - 295
     - 1.13
     - 1.25
     - 0.48
     - 0.969
     - 0.274
     - 1.08
     - 309
     - 435
     - 12.9
     - 17.1
   * - ``ss_1.98V_27C``
     - 0.873
     - 1.67
     - 121
     - 0.965
     - 1.04
     - 0.319
     - 0.653
     - 0.544
     - 1.09
     - 301
     - 435
     - 8.83
     - 26.4
   * - ``ss_1.98V_125C``
     - 0.993
     - 0.903
     - 19.6
     - 0.9
     - 0.596
     - -0.0528 !
     - 0.023
     - 1.08
     - 1.1
     - 285
     - 555
     - 4.34
     - 41.2
   * - ``ff_1.62V_-40C``
     - 0.752
     - 2.98
     - 295
     - 1.11
     - 1.05
     - 0.32
     - 0.81
     - 0.289
     - 0.986
     - 311
     - 330
     - 11.4
     - 10.3
   * - ``ff_1.62V_27C``
     - 0.781
     - 1.76
     - 133
     - 0.993
     - 0.887
     - 0.209
     - 0.561
     - 0.435
     - 0.988
     - 303
     - 330
     - 8.29
     - 16.7
   * - ``ff_1.62V_125C``
     - 0.856
     - 1.02
     - 35.6
     - 0.865
     - 0.579
     - -0.0298 !
     - 0.11
     - 0.736
     - 0.982
     - 288
     - 400
     - 4.88
     - 25.9
   * - ``ff_1.8V_-40C``
     - 0.76
     - 3.5
     - 364
     - 1.24
     - 1.19
     - 0.456
     - 0.939
     - 0.17
     - 1.01
     - 311
     - 409
     - 13.7
     - 11.6
   * - ``ff_1.8V_27C``
     - 0.789
     - 2.02
     - 167
     - 1.06
     - 1.02
     - 0.346
     - 0.69
     - 0.366
     - 1.01
     - 303
     - 388
     - 9.99
     - 18
   * - ``ff_1.8V_125C``
     - 0.879
     - 1.13
     - 49.1
     - 0.968
     - 0.653
     - 0.044
     - 0.161
     - 0.775
     - 1.02
     - 288
     - 458
     - 5.76
     - 29.2
   * - ``ff_1.98V_-40C``
     - 0.77
     - 3.99
     - 428
     - 1.4
     - 1.31
     - 0.583
     - 1.06
     - 0.044
     - 1.03
     - 311
     - 497
     - 16 !
     - 13.2
   * - ``ff_1.98V_27C``
     - 0.8
     - 2.25
     - 198
     - 1.16
     - 1.15
     - 0.47
     - 0.803
     - 0.298
     - 1.04
     - 303
     - 454
     - 11.7
     - 19.9
   * - ``ff_1.98V_125C``
     - 0.896
     - 1.21
     - 60.8
     - 1.05
     - 0.745
     - 0.136
     - 0.236
     - 0.792
     - 1.05
     - 288
     - 511
     - 6.75
     - 31.8
   * - ``sf_1.62V_-40C``
     - 0.748
     - 2.72
     - 261
     - 1.01
     - 1.03
     - 0.316
     - 0.775
     - 0.296
     - 0.977
     - 311
     - 328
     - 10.8
     - 11.8
   * - ``sf_1.62V_27C``
     - 0.782
     - 1.59
     - 111
     - 0.906
     - 0.844
     - 0.188
     - 0.502
     - 0.458
     - 0.979
     - 304
     - 337
     - 7.66
     - 19.1
   * - ``sf_1.62V_125C``
     - 0.867
     - 0.916
     - 21.4
     - 0.803
     - 0.524
     - -0.0631 !
     - 0.0297
     - 0.787
     - 0.974
     - 288
     - 422
     - 4.25
     - 29.3
   * - ``sf_1.8V_-40C``
     - 0.756
     - 3.19
     - 322
     - 1.12
     - 1.16
     - 0.451
     - 0.901
     - 0.188
     - 1
     - 311
     - 403
     - 13
     - 13.2
   * - ``sf_1.8V_27C``
     - 0.79
     - 1.82
     - 141
     - 0.964
     - 0.981
     - 0.324
     - 0.631
     - 0.398
     - 1.01
     - 304
     - 391
     - 9.26
     - 20.5
   * - ``sf_1.8V_125C``
     - 0.89
     - 1.01
     - 33.2
     - 0.897
     - 0.592
     - 0.00449
     - 0.074
     - 0.837
     - 1.01
     - 288
     - 480
     - 5.05
     - 32.9
   * - ``sf_1.98V_-40C``
     - 0.767
     - 3.63
     - 380
     - 1.26
     - 1.28
     - 0.574
     - 1.01
     - 0.0754
     - 1.02
     - 311
     - 486
     - 15.2 !
     - 15
   * - ``sf_1.98V_27C``
     - 0.801
     - 2.03
     - 168
     - 1.05
     - 1.1
     - 0.447
     - 0.742
     - 0.341
     - 1.03
     - 304
     - 454
     - 10.8
     - 22.5
   * - ``sf_1.98V_125C``
     - 0.909
     - 1.08
     - 43.4
     - 0.98
     - 0.671
     - 0.084
     - 0.134
     - 0.873
     - 1.04
     - 288
     - 536
     - 5.92
     - 36
   * - ``fs_1.62V_-40C``
     - 0.811
     - 2.44
     - 223
     - 0.999
     - 1.03
     - 0.238
     - 0.781
     - 0.437
     - 1.04
     - 309
     - 296
     - 9.65
     - 11.6
   * - ``fs_1.62V_27C``
     - 0.848
     - 1.45
     - 92.7
     - 0.919
     - 0.841
     - 0.1
     - 0.496
     - 0.586
     - 1.04
     - 301
     - 319
     - 6.72
     - 19.3
   * - ``fs_1.62V_125C``
     - 0.924
     - 0.859
     - 13.8
     - 0.77
     - 0.553
     - -0.119 !
     - 0.0632
     - 0.866
     - 1.04
     - 285
     - 403
     - 3.73
     - 28.4
   * - ``fs_1.8V_-40C``
     - 0.818
     - 2.9
     - 284
     - 1.1
     - 1.17
     - 0.376
     - 0.911
     - 0.338
     - 1.07
     - 309
     - 365
     - 11.7
     - 12.9
   * - ``fs_1.8V_27C``
     - 0.855
     - 1.68
     - 122
     - 0.973
     - 0.981
     - 0.24
     - 0.628
     - 0.533
     - 1.07
     - 301
     - 368
     - 8.28
     - 20.7
   * - ``fs_1.8V_125C``
     - 0.95
     - 0.953
     - 26.3
     - 0.87
     - 0.616
     - -0.0552 !
     - 0.101
     - 0.923
     - 1.07
     - 285
     - 461
     - 4.49
     - 32.2
   * - ``fs_1.98V_-40C``
     - 0.828
     - 3.33
     - 341
     - 1.23
     - 1.3
     - 0.504
     - 1.03
     - 0.232
     - 1.09
     - 309
     - 443
     - 13.9
     - 14.6
   * - ``fs_1.98V_27C``
     - 0.865
     - 1.88
     - 149
     - 1.05
     - 1.11
     - 0.367
     - 0.745
     - 0.48
     - 1.1
     - 301
     - 426
     - 9.82
     - 22.5
   * - ``fs_1.98V_125C``
     - 0.974
     - 1.03
     - 37
     - 0.973
     - 0.679
     - 0.00804
     - 0.14
     - 0.982
     - 1.11
     - 285
     - 522
     - 5.23
     - 36.1
   * - ``ss_rc_high_1.62V_-40C``
     - 0.783
     - 2.76
     - 265
     - 0.953
     - 1.04
     - 0.27
     - 0.804
     - 0.381
     - 1.01
     - 242
     - 268
     - 10.3
     - 9.77
   * - ``ss_rc_high_1.62V_27C``
     - 0.811
     - 1.64
     - 118
     - 0.883
     - 0.868
     - 0.15
     - 0.545
     - 0.512
     - 1.01
     - 236
     - 278
     - 7.38
     - 16
   * - ``ss_rc_high_1.62V_125C``
     - 0.876
     - 0.971
     - 28.7
     - 0.765
     - 0.579
     - -0.07 !
     - 0.123
     - 0.772
     - 1
     - 224
     - 342
     - 4.36
     - 24
   * - ``ss_rc_high_1.8V_-40C``
     - 0.79
     - 3.29
     - 336
     - 1.06
     - 1.18
     - 0.406
     - 0.933
     - 0.275
     - 1.03
     - 242
     - 332
     - 12.4
     - 11
   * - ``ss_rc_high_1.8V_27C``
     - 0.818
     - 1.9
     - 152
     - 0.94
     - 1.01
     - 0.288
     - 0.676
     - 0.452
     - 1.04
     - 236
     - 324
     - 8.99
     - 17.2
   * - ``ss_rc_high_1.8V_125C``
     - 0.899
     - 1.08
     - 43.1
     - 0.861
     - 0.649
     - 0.000414
     - 0.17
     - 0.816
     - 1.04
     - 224
     - 392
     - 5.19
     - 27.2
   * - ``ss_rc_high_1.98V_-40C``
     - 0.8
     - 3.79
     - 401
     - 1.21
     - 1.3
     - 0.53
     - 1.05
     - 0.163
     - 1.06
     - 242
     - 403
     - 14.7
     - 12.5
   * - ``ss_rc_high_1.98V_27C``
     - 0.829
     - 2.14
     - 183
     - 1.02
     - 1.13
     - 0.412
     - 0.79
     - 0.393
     - 1.06
     - 236
     - 377
     - 10.6
     - 19
   * - ``ss_rc_high_1.98V_125C``
     - 0.918
     - 1.17
     - 55.6
     - 0.947
     - 0.731
     - 0.0822
     - 0.233
     - 0.847
     - 1.07
     - 224
     - 440
     - 6.08
     - 30.1
   * - ``ff_rc_low_1.62V_-40C``
     - 0.786
     - 2.25
     - 198
     - 1.05
     - 0.993
     - 0.261
     - 0.718
     - 0.383
     - 1.01
     - 411
     - 371
     - 9.68
     - 15.5
   * - ``ff_rc_low_1.62V_27C``
     - 0.838
     - 1.31
     - 73.5
     - 0.951
     - 0.773
     - 0.0948
     - 0.391
     - 0.586
     - 1.02
     - 401
     - 409
     - 6.41
     - 25.8
   * - ``ff_rc_low_1.62V_125C``
     - unreachable !
     - 0.745
     - -1.25 !
     - -
     - -
     - -
     - -
     - -
     - -
     - -
     - -
     - -
     - -
   * - ``ff_rc_low_1.8V_-40C``
     - 0.795
     - 2.62
     - 247
     - 1.16
     - 1.13
     - 0.395
     - 0.843
     - 0.293
     - 1.04
     - 411
     - 451
     - 11.7
     - 17.2
   * - ``ff_rc_low_1.8V_27C``
     - 0.846
     - 1.49
     - 96.8
     - 1.01
     - 0.908
     - 0.23
     - 0.518
     - 0.543
     - 1.05
     - 401
     - 466
     - 7.88
     - 27.5
   * - ``ff_rc_low_1.8V_125C``
     - 0.971
     - 0.814
     - 7.85
     - 0.908
     - 0.515
     - -0.0944 !
     - -0.0697 !
     - 1.03
     - 1.05 !
     - 380
     - 608
     - 3.71
     - 42.8
   * - ``ff_rc_low_1.98V_-40C``
     - 0.805
     - 2.96
     - 292
     - 1.3
     - 1.25
     - 0.519
     - 0.957
     - 0.198
     - 1.06
     - 411
     - 541
     - 13.7
     - 19.4
   * - ``ff_rc_low_1.98V_27C``
     - 0.857
     - 1.65
     - 118
     - 1.08
     - 1.03
     - 0.352
     - 0.629
     - 0.503
     - 1.08
     - 401
     - 533
     - 9.31
     - 29.9
   * - ``ff_rc_low_1.98V_125C``
     - 0.997
     - 0.872
     - 15.5
     - 1.01
     - 0.569
     - -0.0402 !
     - -0.0418 !
     - 1.1
     - 1.09 !
     - 380
     - 680
     - 4.38
     - 47.5

The grid has 63 points, 15 with a missed limit, weakest ss_1.62V_125C.
