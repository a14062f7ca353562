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
     - 0.746
     - 1.14
     - 376
     - 0.207
     - 1.13
     - 0.463
     - 0.902
     - 0.36
     - 1
     - 388
     - 285
     - 3.96
     - 9.61
   * - ``tt_1.62V_27C``
     - 0.755
     - 0.661
     - 175
     - 0.184
     - 1.02
     - 0.408
     - 0.723
     - 0.401
     - 0.994
     - 379
     - 283
     - 2.92
     - 12.5
   * - ``tt_1.62V_125C``
     - 0.793
     - 0.375
     - 55.7
     - 0.174
     - 0.785
     - 0.243
     - 0.386
     - 0.526
     - 0.977
     - 361
     - 332
     - 1.9
     - 17.6
   * - ``tt_1.8V_-40C``
     - 0.752
     - 1.35
     - 459
     - 0.229
     - 1.28
     - 0.609
     - 1.04
     - 0.307
     - 1.02
     - 388
     - 346
     - 4.65
     - 10.7
   * - ``tt_1.8V_27C``
     - 0.76
     - 0.762
     - 217
     - 0.194
     - 1.17
     - 0.559
     - 0.869
     - 0.368
     - 1.02
     - 379
     - 327
     - 3.47
     - 13.3
   * - ``tt_1.8V_125C``
     - 0.793
     - 0.417
     - 73.2
     - 0.174
     - 0.953
     - 0.411
     - 0.554
     - 0.501
     - 1.01
     - 361
     - 358
     - 2.34
     - 17.8
   * - ``tt_1.98V_-40C``
     - 0.76
     - 1.54
     - 539
     - 0.256
     - 1.42
     - 0.747
     - 1.17
     - 0.25
     - 1.05
     - 388
     - 414
     - 5.34
     - 12.1
   * - ``tt_1.98V_27C``
     - 0.767
     - 0.858
     - 256
     - 0.208
     - 1.31
     - 0.703
     - 1.01
     - 0.332
     - 1.05
     - 379
     - 379
     - 4.01
     - 14.4
   * - ``tt_1.98V_125C``
     - 0.796
     - 0.457
     - 89.9
     - 0.177
     - 1.11
     - 0.569
     - 0.71
     - 0.479
     - 1.04
     - 361
     - 390
     - 2.76
     - 18.4
   * - ``ss_1.62V_-40C``
     - 0.786
     - 0.911
     - 278
     - 0.198
     - 1.1
     - 0.409
     - 0.852
     - 0.425
     - 1.04
     - 386
     - 272
     - 3.43
     - 12.5
   * - ``ss_1.62V_27C``
     - 0.807
     - 0.519
     - 116
     - 0.182
     - 0.962
     - 0.327
     - 0.638
     - 0.482
     - 1.04
     - 377
     - 287
     - 2.44
     - 16.4
   * - ``ss_1.62V_125C`` (weakest)
     - 0.883
     - 0.29
     - 20.5
     - 0.193
     - 0.625
     - 0.0578
     - 0.16
     - 0.712
     - 1.02
     - 359
     - 394
     - 1.34
     - 25.8
   * - ``ss_1.8V_-40C``
     - 0.793
     - 1.07
     - 345
     - 0.216
     - 1.25
     - 0.554
     - 0.991
     - 0.382
     - 1.06
     - 386
     - 326
     - 4.05
     - 13.8
   * - ``ss_1.8V_27C``
     - 0.812
     - 0.595
     - 147
     - 0.19
     - 1.11
     - 0.478
     - 0.784
     - 0.458
     - 1.06
     - 377
     - 326
     - 2.93
     - 17.3
   * - ``ss_1.8V_125C``
     - 0.877
     - 0.321
     - 33.2
     - 0.188
     - 0.806
     - 0.238
     - 0.346
     - 0.68
     - 1.05
     - 359
     - 406
     - 1.77
     - 25.4
   * - ``ss_1.98V_-40C``
     - 0.801
     - 1.22
     - 407
     - 0.238
     - 1.38
     - 0.691
     - 1.12
     - 0.337
     - 1.09
     - 386
     - 387
     - 4.65
     - 15.4
   * - ``ss_1.98V_27C``
     - 0.819
     - 0.668
     - 178
     - 0.202
     - 1.26
     - 0.621
     - 0.919
     - 0.434
     - 1.09
     - 377
     - 372
     - 3.41
     - 18.7
   * - ``ss_1.98V_125C``
     - 0.877
     - 0.349
     - 45.1
     - 0.188
     - 0.972
     - 0.404
     - 0.512
     - 0.659
     - 1.09
     - 359
     - 430
     - 2.17
     - 25.7
   * - ``ff_1.62V_-40C``
     - 0.708
     - 1.41
     - 485
     - 0.219
     - 1.16
     - 0.512
     - 0.942
     - 0.297
     - 0.963
     - 391
     - 303
     - 4.51
     - 7.5
   * - ``ff_1.62V_27C``
     - 0.71
     - 0.82
     - 241
     - 0.192
     - 1.06
     - 0.473
     - 0.786
     - 0.331
     - 0.955
     - 382
     - 287
     - 3.39
     - 9.78
   * - ``ff_1.62V_125C``
     - 0.729
     - 0.468
     - 94.5
     - 0.172
     - 0.875
     - 0.357
     - 0.516
     - 0.414
     - 0.936
     - 363
     - 309
     - 2.35
     - 13.3
   * - ``ff_1.8V_-40C``
     - 0.714
     - 1.65
     - 588
     - 0.245
     - 1.3
     - 0.657
     - 1.08
     - 0.233
     - 0.986
     - 391
     - 372
     - 5.28
     - 8.42
   * - ``ff_1.8V_27C``
     - 0.715
     - 0.946
     - 293
     - 0.204
     - 1.21
     - 0.624
     - 0.932
     - 0.288
     - 0.981
     - 382
     - 337
     - 4
     - 10.5
   * - ``ff_1.8V_125C``
     - 0.731
     - 0.523
     - 117
     - 0.174
     - 1.04
     - 0.522
     - 0.678
     - 0.386
     - 0.966
     - 363
     - 341
     - 2.82
     - 13.6
   * - ``ff_1.98V_-40C``
     - 0.723
     - 1.89
     - 685
     - 0.279
     - 1.44
     - 0.794
     - 1.21
     - 0.166
     - 1.01
     - 391
     - 448
     - 6.04
     - 9.61
   * - ``ff_1.98V_27C``
     - 0.722
     - 1.07
     - 343
     - 0.22
     - 1.36
     - 0.77
     - 1.07
     - 0.243
     - 1.01
     - 382
     - 395
     - 4.6
     - 11.4
   * - ``ff_1.98V_125C``
     - 0.735
     - 0.575
     - 139
     - 0.179
     - 1.2
     - 0.68
     - 0.833
     - 0.356
     - 0.996
     - 363
     - 378
     - 3.29
     - 14.1
   * - ``sf_1.62V_-40C``
     - 0.7
     - 1.21
     - 402
     - 0.203
     - 1.14
     - 0.5
     - 0.908
     - 0.311
     - 0.956
     - 392
     - 297
     - 4.19
     - 9.48
   * - ``sf_1.62V_27C``
     - 0.708
     - 0.696
     - 189
     - 0.18
     - 1.03
     - 0.449
     - 0.734
     - 0.353
     - 0.949
     - 383
     - 289
     - 3.1
     - 12.2
   * - ``sf_1.62V_125C``
     - 0.741
     - 0.392
     - 62.7
     - 0.169
     - 0.805
     - 0.297
     - 0.414
     - 0.47
     - 0.931
     - 364
     - 330
     - 2.05
     - 16.9
   * - ``sf_1.8V_-40C``
     - 0.707
     - 1.42
     - 489
     - 0.225
     - 1.28
     - 0.645
     - 1.05
     - 0.255
     - 0.979
     - 392
     - 361
     - 4.9
     - 10.6
   * - ``sf_1.8V_27C``
     - 0.713
     - 0.799
     - 232
     - 0.191
     - 1.18
     - 0.6
     - 0.879
     - 0.317
     - 0.976
     - 383
     - 336
     - 3.66
     - 13.1
   * - ``sf_1.8V_125C``
     - 0.742
     - 0.436
     - 81.1
     - 0.17
     - 0.971
     - 0.463
     - 0.578
     - 0.445
     - 0.963
     - 364
     - 358
     - 2.49
     - 17.2
   * - ``sf_1.98V_-40C``
     - 0.715
     - 1.62
     - 571
     - 0.254
     - 1.42
     - 0.782
     - 1.17
     - 0.196
     - 1
     - 392
     - 432
     - 5.6
     - 12
   * - ``sf_1.98V_27C``
     - 0.721
     - 0.898
     - 273
     - 0.205
     - 1.32
     - 0.744
     - 1.02
     - 0.28
     - 1
     - 383
     - 389
     - 4.21
     - 14.2
   * - ``sf_1.98V_125C``
     - 0.746
     - 0.478
     - 98.7
     - 0.174
     - 1.13
     - 0.62
     - 0.733
     - 0.421
     - 0.993
     - 364
     - 392
     - 2.93
     - 17.7
   * - ``fs_1.62V_-40C``
     - 0.792
     - 1.08
     - 349
     - 0.211
     - 1.13
     - 0.425
     - 0.895
     - 0.409
     - 1.05
     - 385
     - 274
     - 3.75
     - 9.79
   * - ``fs_1.62V_27C``
     - 0.802
     - 0.628
     - 161
     - 0.188
     - 1.01
     - 0.365
     - 0.711
     - 0.449
     - 1.04
     - 376
     - 277
     - 2.75
     - 12.8
   * - ``fs_1.62V_125C``
     - 0.845
     - 0.358
     - 48.8
     - 0.179
     - 0.762
     - 0.186
     - 0.356
     - 0.584
     - 1.02
     - 358
     - 336
     - 1.75
     - 18.5
   * - ``fs_1.8V_-40C``
     - 0.798
     - 1.27
     - 430
     - 0.232
     - 1.27
     - 0.572
     - 1.03
     - 0.359
     - 1.07
     - 385
     - 333
     - 4.42
     - 10.9
   * - ``fs_1.8V_27C``
     - 0.808
     - 0.725
     - 201
     - 0.198
     - 1.16
     - 0.517
     - 0.858
     - 0.418
     - 1.07
     - 376
     - 320
     - 3.28
     - 13.7
   * - ``fs_1.8V_125C``
     - 0.844
     - 0.399
     - 65.7
     - 0.178
     - 0.933
     - 0.357
     - 0.527
     - 0.559
     - 1.06
     - 358
     - 359
     - 2.18
     - 18.6
   * - ``fs_1.98V_-40C``
     - 0.806
     - 1.46
     - 507
     - 0.259
     - 1.41
     - 0.711
     - 1.17
     - 0.305
     - 1.09
     - 385
     - 398
     - 5.08
     - 12.2
   * - ``fs_1.98V_27C``
     - 0.815
     - 0.817
     - 239
     - 0.211
     - 1.31
     - 0.662
     - 0.996
     - 0.385
     - 1.09
     - 376
     - 369
     - 3.81
     - 14.7
   * - ``fs_1.98V_125C``
     - 0.847
     - 0.437
     - 81.5
     - 0.181
     - 1.09
     - 0.517
     - 0.685
     - 0.538
     - 1.09
     - 358
     - 390
     - 2.6
     - 19.1
   * - ``ss_rc_high_1.62V_-40C``
     - 0.76
     - 1.15
     - 378
     - 0.202
     - 1.14
     - 0.45
     - 0.919
     - 0.386
     - 1.02
     - 308
     - 244
     - 3.91
     - 8.84
   * - ``ss_rc_high_1.62V_27C``
     - 0.769
     - 0.668
     - 178
     - 0.186
     - 1.03
     - 0.396
     - 0.745
     - 0.421
     - 1.01
     - 301
     - 242
     - 2.89
     - 11.4
   * - ``ss_rc_high_1.62V_125C``
     - 0.803
     - 0.381
     - 58.4
     - 0.178
     - 0.806
     - 0.239
     - 0.42
     - 0.534
     - 0.994
     - 286
     - 283
     - 1.91
     - 16.1
   * - ``ss_rc_high_1.8V_-40C``
     - 0.766
     - 1.36
     - 464
     - 0.221
     - 1.29
     - 0.598
     - 1.06
     - 0.331
     - 1.04
     - 308
     - 297
     - 4.6
     - 9.79
   * - ``ss_rc_high_1.8V_27C``
     - 0.773
     - 0.77
     - 220
     - 0.195
     - 1.18
     - 0.549
     - 0.894
     - 0.386
     - 1.04
     - 301
     - 280
     - 3.44
     - 12.1
   * - ``ss_rc_high_1.8V_125C``
     - 0.802
     - 0.424
     - 76
     - 0.177
     - 0.976
     - 0.409
     - 0.591
     - 0.508
     - 1.03
     - 286
     - 304
     - 2.34
     - 16.3
   * - ``ss_rc_high_1.98V_-40C``
     - 0.773
     - 1.55
     - 546
     - 0.245
     - 1.43
     - 0.74
     - 1.2
     - 0.273
     - 1.06
     - 308
     - 356
     - 5.28
     - 11
   * - ``ss_rc_high_1.98V_27C``
     - 0.779
     - 0.866
     - 260
     - 0.208
     - 1.33
     - 0.697
     - 1.04
     - 0.348
     - 1.06
     - 301
     - 324
     - 3.99
     - 13.1
   * - ``ss_rc_high_1.98V_125C``
     - 0.805
     - 0.463
     - 92.3
     - 0.18
     - 1.14
     - 0.569
     - 0.749
     - 0.483
     - 1.06
     - 286
     - 333
     - 2.77
     - 16.7
   * - ``ff_rc_low_1.62V_-40C``
     - 0.737
     - 1.06
     - 339
     - 0.214
     - 1.11
     - 0.465
     - 0.865
     - 0.348
     - 0.989
     - 507
     - 340
     - 3.86
     - 11.3
   * - ``ff_rc_low_1.62V_27C``
     - 0.752
     - 0.603
     - 151
     - 0.184
     - 0.985
     - 0.398
     - 0.669
     - 0.402
     - 0.984
     - 496
     - 344
     - 2.8
     - 15
   * - ``ff_rc_low_1.62V_125C``
     - 0.807
     - 0.336
     - 39.6
     - 0.177
     - 0.709
     - 0.192
     - 0.273
     - 0.574
     - 0.969
     - 472
     - 426
     - 1.72
     - 22.1
   * - ``ff_rc_low_1.8V_-40C``
     - 0.745
     - 1.24
     - 413
     - 0.237
     - 1.25
     - 0.607
     - 0.999
     - 0.3
     - 1.01
     - 507
     - 410
     - 4.53
     - 12.7
   * - ``ff_rc_low_1.8V_27C``
     - 0.759
     - 0.693
     - 188
     - 0.195
     - 1.13
     - 0.547
     - 0.811
     - 0.373
     - 1.01
     - 496
     - 396
     - 3.32
     - 16.1
   * - ``ff_rc_low_1.8V_125C``
     - 0.806
     - 0.373
     - 55.1
     - 0.176
     - 0.878
     - 0.361
     - 0.442
     - 0.55
     - 1
     - 472
     - 453
     - 2.14
     - 22.3
   * - ``ff_rc_low_1.98V_-40C``
     - 0.755
     - 1.41
     - 485
     - 0.267
     - 1.39
     - 0.74
     - 1.12
     - 0.25
     - 1.04
     - 507
     - 489
     - 5.19
     - 14.4
   * - ``ff_rc_low_1.98V_27C``
     - 0.767
     - 0.779
     - 224
     - 0.209
     - 1.27
     - 0.687
     - 0.943
     - 0.345
     - 1.04
     - 496
     - 455
     - 3.84
     - 17.4
   * - ``ff_rc_low_1.98V_125C``
     - 0.81
     - 0.41
     - 70.2
     - 0.18
     - 1.04
     - 0.518
     - 0.596
     - 0.533
     - 1.03
     - 472
     - 489
     - 2.55
     - 22.9

The grid has 63 points, 0 with a missed limit, 0 margins under 10 %, weakest ss_1.62V_125C. The margins of each point, in % of each limit, are below (! marks one under 10 %).

.. list-table::
   :header-rows: 1

   * - point
     - lock
     - input_node
     - input_saturation
     - output_saturation
     - bandwidth
     - supply
     - offset
     - linearity
     - inversion
   * - ``tt_1.62V_-40C``
     - +375.7
     - +264.7
     - +390.4
     - +32.8
     - +84.9
     - +45.8
     - +47.3
     - +52.1
     - +861.3
   * - ``tt_1.62V_27C``
     - +174.9
     - +232.9
     - +245.3
     - +36.2
     - +80.7
     - +46.2
     - +61.2
     - +93.0
     - -
   * - ``tt_1.62V_125C``
     - +55.7
     - +138.6
     - +97.0
     - +51.0
     - +71.7
     - +37.9
     - +74.7
     - +71.6
     - -
   * - ``tt_1.8V_-40C``
     - +459.4
     - +347.9
     - +437.8
     - +24.1
     - +84.9
     - +35.6
     - +38.1
     - +48.9
     - +970.3
   * - ``tt_1.8V_27C``
     - +216.6
     - +319.2
     - +289.4
     - +28.7
     - +80.7
     - +38.8
     - +53.9
     - +98.9
     - -
   * - ``tt_1.8V_125C``
     - +73.2
     - +234.7
     - +139.1
     - +41.5
     - +71.7
     - +33.7
     - +68.9
     - +77.9
     - -
   * - ``tt_1.98V_-40C``
     - +539.1
     - +426.8
     - +476.0
     - +17.3
     - +84.9
     - +24.3
     - +29.0
     - +47.2
     - +1108.6
   * - ``tt_1.98V_27C``
     - +256.4
     - +401.9
     - +327.6
     - +22.9
     - +80.7
     - +30.2
     - +46.7
     - +96.4
     - -
   * - ``tt_1.98V_125C``
     - +89.9
     - +325.3
     - +176.8
     - +34.7
     - +71.7
     - +28.3
     - +63.2
     - +82.5
     - -
   * - ``ss_1.62V_-40C``
     - +278.4
     - +233.4
     - +341.3
     - +40.0
     - +83.9
     - +48.0
     - +54.4
     - +78.5
     - +1146.3
   * - ``ss_1.62V_27C``
     - +115.5
     - +187.0
     - +197.2
     - +45.9
     - +79.7
     - +45.5
     - +67.5
     - +82.5
     - -
   * - ``ss_1.62V_125C``
     - +20.5
     - +33.0
     - +34.3
     - +81.8
     - +70.8
     - +27.7
     - +82.1
     - +84.4
     - -
   * - ``ss_1.8V_-40C``
     - +344.5
     - +316.4
     - +386.5
     - +30.9
     - +83.9
     - +39.0
     - +46.2
     - +72.9
     - +1276.7
   * - ``ss_1.8V_27C``
     - +147.4
     - +273.1
     - +238.2
     - +37.5
     - +79.7
     - +38.9
     - +61.0
     - +90.0
     - -
   * - ``ss_1.8V_125C``
     - +33.2
     - +136.1
     - +75.1
     - +64.1
     - +70.8
     - +25.6
     - +76.5
     - +77.8
     - -
   * - ``ss_1.98V_-40C``
     - +407.2
     - +395.1
     - +423.2
     - +23.9
     - +83.9
     - +28.9
     - +38.1
     - +69.5
     - +1442.0
   * - ``ss_1.98V_27C``
     - +177.7
     - +354.7
     - +273.4
     - +31.3
     - +79.7
     - +31.3
     - +54.6
     - +95.6
     - -
   * - ``ss_1.98V_125C``
     - +45.1
     - +231.1
     - +111.4
     - +53.3
     - +70.8
     - +21.7
     - +71.2
     - +83.2
     - -
   * - ``ff_1.62V_-40C``
     - +484.8
     - +292.3
     - +437.0
     - +26.4
     - +86.1
     - +42.8
     - +40.0
     - +21.9
     - +650.0
   * - ``ff_1.62V_27C``
     - +240.9
     - +270.2
     - +288.2
     - +28.8
     - +81.8
     - +45.5
     - +54.9
     - +92.3
     - -
   * - ``ff_1.62V_125C``
     - +94.5
     - +204.3
     - +143.8
     - +37.0
     - +72.8
     - +41.9
     - +68.8
     - +75.1
     - -
   * - ``ff_1.8V_-40C``
     - +587.6
     - +375.4
     - +485.9
     - +17.9
     - +86.1
     - +31.3
     - +29.8
     - +20.0
     - +742.1
   * - ``ff_1.8V_27C``
     - +293.1
     - +356.8
     - +335.0
     - +21.8
     - +81.8
     - +37.1
     - +46.8
     - +87.4
     - -
   * - ``ff_1.8V_125C``
     - +117.3
     - +298.0
     - +188.0
     - +29.8
     - +72.8
     - +36.6
     - +62.5
     - +80.9
     - -
   * - ``ff_1.98V_-40C``
     - +685.4
     - +453.8
     - +524.1
     - +11.2
     - +86.1
     - +18.6
     - +19.7
     - +17.4
     - +861.1
   * - ``ff_1.98V_27C``
     - +343.3
     - +439.9
     - +375.4
     - +16.2
     - +81.8
     - +27.6
     - +38.8
     - +84.1
     - -
   * - ``ff_1.98V_125C``
     - +138.9
     - +388.5
     - +228.6
     - +24.3
     - +72.8
     - +30.3
     - +56.2
     - +84.1
     - -
   * - ``sf_1.62V_-40C``
     - +402.4
     - +285.9
     - +396.1
     - +27.6
     - +86.6
     - +43.9
     - +44.3
     - +47.9
     - +848.1
   * - ``sf_1.62V_27C``
     - +189.0
     - +256.6
     - +251.5
     - +30.9
     - +82.3
     - +45.2
     - +58.8
     - +95.4
     - -
   * - ``sf_1.62V_125C``
     - +62.7
     - +169.6
     - +105.7
     - +43.6
     - +73.3
     - +38.4
     - +72.7
     - +72.5
     - -
   * - ``sf_1.8V_-40C``
     - +488.9
     - +368.6
     - +442.7
     - +19.5
     - +86.6
     - +33.2
     - +34.9
     - +44.0
     - +959.6
   * - ``sf_1.8V_27C``
     - +232.1
     - +342.7
     - +295.5
     - +24.1
     - +82.3
     - +37.4
     - +51.4
     - +98.1
     - -
   * - ``sf_1.8V_125C``
     - +81.1
     - +264.4
     - +147.5
     - +35.5
     - +73.3
     - +33.7
     - +66.9
     - +78.9
     - -
   * - ``sf_1.98V_-40C``
     - +571.4
     - +446.6
     - +479.4
     - +13.2
     - +86.6
     - +21.3
     - +25.5
     - +40.8
     - +1103.2
   * - ``sf_1.98V_27C``
     - +273.3
     - +424.9
     - +333.3
     - +18.8
     - +82.3
     - +28.5
     - +43.9
     - +93.9
     - -
   * - ``sf_1.98V_125C``
     - +98.7
     - +354.4
     - +185.2
     - +29.6
     - +73.3
     - +28.0
     - +61.1
     - +83.0
     - -
   * - ``fs_1.62V_-40C``
     - +349.0
     - +243.1
     - +384.3
     - +38.5
     - +83.4
     - +47.6
     - +50.2
     - +56.3
     - +878.5
   * - ``fs_1.62V_27C``
     - +160.8
     - +208.7
     - +238.8
     - +41.9
     - +79.2
     - +47.1
     - +63.4
     - +90.7
     - -
   * - ``fs_1.62V_125C``
     - +48.8
     - +106.3
     - +87.6
     - +59.5
     - +70.3
     - +37.3
     - +76.7
     - +71.7
     - -
   * - ``fs_1.8V_-40C``
     - +429.8
     - +326.7
     - +432.1
     - +29.0
     - +83.4
     - +37.9
     - +41.2
     - +53.4
     - +985.9
   * - ``fs_1.8V_27C``
     - +201.1
     - +295.3
     - +282.8
     - +33.6
     - +79.2
     - +40.0
     - +56.4
     - +96.9
     - -
   * - ``fs_1.8V_125C``
     - +65.7
     - +203.9
     - +130.0
     - +48.2
     - +70.3
     - +33.5
     - +71.0
     - +76.9
     - -
   * - ``fs_1.98V_-40C``
     - +506.8
     - +406.3
     - +471.5
     - +21.6
     - +83.4
     - +27.0
     - +32.4
     - +52.7
     - +1120.6
   * - ``fs_1.98V_27C``
     - +239.4
     - +378.3
     - +321.2
     - +27.3
     - +79.2
     - +31.8
     - +49.3
     - +98.5
     - -
   * - ``fs_1.98V_125C``
     - +81.5
     - +295.2
     - +167.7
     - +40.4
     - +70.3
     - +28.4
     - +65.4
     - +82.0
     - -
   * - ``ss_rc_high_1.62V_-40C``
     - +378.3
     - +257.0
     - +410.3
     - +35.8
     - +46.7
     - +52.7
     - +48.0
     - +50.0
     - +784.2
   * - ``ss_rc_high_1.62V_27C``
     - +177.6
     - +226.2
     - +260.8
     - +38.6
     - +43.2
     - +53.1
     - +61.5
     - +91.2
     - -
   * - ``ss_rc_high_1.62V_125C``
     - +58.4
     - +136.3
     - +109.0
     - +52.2
     - +36.0
     - +46.2
     - +74.7
     - +67.7
     - -
   * - ``ss_rc_high_1.8V_-40C``
     - +464.0
     - +341.7
     - +461.8
     - +26.5
     - +46.7
     - +43.9
     - +38.9
     - +48.1
     - +878.7
   * - ``ss_rc_high_1.8V_27C``
     - +219.9
     - +313.9
     - +307.9
     - +30.5
     - +43.2
     - +46.6
     - +54.2
     - +97.0
     - -
   * - ``ss_rc_high_1.8V_125C``
     - +76.0
     - +233.5
     - +153.4
     - +42.2
     - +36.0
     - +42.6
     - +68.8
     - +74.4
     - -
   * - ``ss_rc_high_1.98V_-40C``
     - +545.5
     - +422.7
     - +504.6
     - +19.1
     - +46.7
     - +34.0
     - +29.8
     - +48.3
     - +998.1
   * - ``ss_rc_high_1.98V_27C``
     - +259.8
     - +398.1
     - +349.2
     - +24.3
     - +43.2
     - +39.3
     - +47.0
     - +98.6
     - -
   * - ``ss_rc_high_1.98V_125C``
     - +92.3
     - +325.2
     - +193.3
     - +35.2
     - +36.0
     - +37.9
     - +63.1
     - +79.2
     - -
   * - ``ff_rc_low_1.62V_-40C``
     - +339.1
     - +265.5
     - +352.5
     - +31.3
     - +141.5
     - +36.7
     - +48.6
     - +62.8
     - +1033.9
   * - ``ff_rc_low_1.62V_27C``
     - +150.7
     - +227.6
     - +211.9
     - +36.1
     - +136.1
     - +36.0
     - +62.8
     - +91.7
     - -
   * - ``ff_rc_low_1.62V_125C``
     - +39.6
     - +109.6
     - +62.5
     - +57.9
     - +124.7
     - +22.3
     - +77.2
     - +76.9
     - -
   * - ``ff_rc_low_1.8V_-40C``
     - +413.4
     - +346.7
     - +394.7
     - +23.3
     - +141.5
     - +24.9
     - +39.7
     - +57.5
     - +1167.6
   * - ``ff_rc_low_1.8V_27C``
     - +187.8
     - +312.3
     - +251.7
     - +29.2
     - +136.1
     - +27.4
     - +55.8
     - +98.2
     - -
   * - ``ff_rc_low_1.8V_125C``
     - +55.1
     - +206.2
     - +101.5
     - +47.0
     - +124.7
     - +17.9
     - +71.5
     - +81.7
     - -
   * - ``ff_rc_low_1.98V_-40C``
     - +484.7
     - +423.1
     - +427.7
     - +17.1
     - +141.5
     - +11.8
     - +31.0
     - +53.4
     - +1337.7
   * - ``ff_rc_low_1.98V_27C``
     - +223.6
     - +392.8
     - +285.6
     - +23.8
     - +136.1
     - +17.5
     - +48.9
     - +96.6
     - -
   * - ``ff_rc_low_1.98V_125C``
     - +70.2
     - +296.0
     - +135.7
     - +39.8
     - +124.7
     - +11.8
     - +66.1
     - +86.4
     - -
