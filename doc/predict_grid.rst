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
     - 0.761
     - 1.02
     - 462
     - 0.218
     - 1.21
     - 0.442
     - 0.952
     - 0.447
     - 1.05
     - 321
     - 202
     - 3.7
     - 13.2
   * - ``tt_1.62V_27C``
     - 0.787
     - 0.602
     - 232
     - 0.22
     - 1.08
     - 0.371
     - 0.742
     - 0.513
     - 1.05
     - 314
     - 200
     - 2.63
     - 18.3
   * - ``tt_1.62V_125C``
     - 0.874
     - 0.351
     - 93.1
     - 0.245
     - 0.774
     - 0.13
     - 0.276
     - 0.736
     - 1.04
     - 298
     - 252
     - 1.6
     - 28.6
   * - ``tt_1.8V_-40C``
     - 0.771
     - 1.21
     - 566
     - 0.245
     - 1.36
     - 0.589
     - 1.09
     - 0.386
     - 1.08
     - 321
     - 254
     - 4.54
     - 14.9
   * - ``tt_1.8V_27C``
     - 0.799
     - 0.694
     - 282
     - 0.242
     - 1.22
     - 0.511
     - 0.87
     - 0.484
     - 1.09
     - 314
     - 239
     - 3.21
     - 20.2
   * - ``tt_1.8V_125C``
     - 0.889
     - 0.388
     - 114
     - 0.264
     - 0.902
     - 0.258
     - 0.389
     - 0.747
     - 1.08
     - 298
     - 282
     - 1.98
     - 30.8
   * - ``tt_1.98V_-40C``
     - 0.782
     - 1.39
     - 667
     - 0.28
     - 1.49
     - 0.726
     - 1.22
     - 0.322
     - 1.11
     - 321
     - 312
     - 5.4
     - 17.1
   * - ``tt_1.98V_27C``
     - 0.814
     - 0.783
     - 331
     - 0.271
     - 1.35
     - 0.64
     - 0.985
     - 0.458
     - 1.12
     - 314
     - 284
     - 3.82
     - 22.8
   * - ``tt_1.98V_125C``
     - 0.905
     - 0.423
     - 133
     - 0.284
     - 1.03
     - 0.384
     - 0.499
     - 0.758
     - 1.12
     - 298
     - 315
     - 2.37
     - 33.2
   * - ``ss_1.62V_-40C``
     - 0.796
     - 0.854
     - 370
     - 0.209
     - 1.18
     - 0.395
     - 0.909
     - 0.509
     - 1.08
     - 318
     - 190
     - 3.17
     - 15.8
   * - ``ss_1.62V_27C``
     - 0.831
     - 0.504
     - 178
     - 0.212
     - 1.04
     - 0.303
     - 0.668
     - 0.588
     - 1.08
     - 311
     - 199
     - 2.2
     - 22.4
   * - ``ss_1.62V_125C`` (weakest)
     - 0.933
     - 0.295
     - 62.6
     - 0.235
     - 0.701
     - 0.0371
     - 0.163
     - 0.842
     - 1.08
     - 296
     - 269
     - 1.3
     - 34.3
   * - ``ss_1.8V_-40C``
     - 0.806
     - 1.01
     - 459
     - 0.233
     - 1.33
     - 0.539
     - 1.04
     - 0.459
     - 1.11
     - 318
     - 236
     - 3.9
     - 17.8
   * - ``ss_1.8V_27C``
     - 0.844
     - 0.583
     - 221
     - 0.232
     - 1.17
     - 0.441
     - 0.794
     - 0.57
     - 1.12
     - 311
     - 235
     - 2.72
     - 24.6
   * - ``ss_1.8V_125C``
     - 0.959
     - 0.328
     - 80.6
     - 0.263
     - 0.795
     - 0.131
     - 0.23
     - 0.889
     - 1.12
     - 296
     - 306
     - 1.59
     - 38.3
   * - ``ss_1.98V_-40C``
     - 0.819
     - 1.17
     - 544
     - 0.266
     - 1.46
     - 0.674
     - 1.17
     - 0.409
     - 1.14
     - 318
     - 288
     - 4.66
     - 20.4
   * - ``ss_1.98V_27C``
     - 0.86
     - 0.658
     - 262
     - 0.258
     - 1.3
     - 0.567
     - 0.905
     - 0.556
     - 1.15
     - 311
     - 276
     - 3.24
     - 27.6
   * - ``ss_1.98V_125C``
     - 0.976
     - 0.357
     - 96.8
     - 0.282
     - 0.915
     - 0.251
     - 0.333
     - 0.912
     - 1.16
     - 296
     - 337
     - 1.94
     - 41
   * - ``ff_1.62V_-40C``
     - 0.729
     - 1.21
     - 564
     - 0.229
     - 1.23
     - 0.484
     - 0.988
     - 0.386
     - 1.02
     - 323
     - 218
     - 4.26
     - 11.1
   * - ``ff_1.62V_27C``
     - 0.747
     - 0.71
     - 291
     - 0.23
     - 1.12
     - 0.428
     - 0.8
     - 0.444
     - 1.02
     - 316
     - 205
     - 3.06
     - 15.2
   * - ``ff_1.62V_125C``
     - 0.816
     - 0.411
     - 126
     - 0.249
     - 0.85
     - 0.227
     - 0.391
     - 0.629
     - 1.01
     - 301
     - 238
     - 1.94
     - 23.5
   * - ``ff_1.8V_-40C``
     - 0.738
     - 1.43
     - 686
     - 0.259
     - 1.38
     - 0.632
     - 1.13
     - 0.313
     - 1.05
     - 323
     - 276
     - 5.2
     - 12.6
   * - ``ff_1.8V_27C``
     - 0.758
     - 0.818
     - 351
     - 0.254
     - 1.26
     - 0.57
     - 0.93
     - 0.405
     - 1.05
     - 316
     - 249
     - 3.73
     - 17
   * - ``ff_1.8V_125C``
     - 0.829
     - 0.454
     - 150
     - 0.267
     - 0.986
     - 0.362
     - 0.513
     - 0.626
     - 1.05
     - 301
     - 270
     - 2.36
     - 25.3
   * - ``ff_1.98V_-40C``
     - 0.749
     - 1.64
     - 803
     - 0.297
     - 1.52
     - 0.772
     - 1.25
     - 0.237
     - 1.08
     - 323
     - 340
     - 6.18
     - 14.6
   * - ``ff_1.98V_27C``
     - 0.773
     - 0.922
     - 408
     - 0.285
     - 1.39
     - 0.701
     - 1.05
     - 0.368
     - 1.09
     - 316
     - 298
     - 4.41
     - 19.2
   * - ``ff_1.98V_125C``
     - 0.847
     - 0.494
     - 172
     - 0.292
     - 1.11
     - 0.482
     - 0.616
     - 0.634
     - 1.09
     - 301
     - 306
     - 2.79
     - 27.7
   * - ``sf_1.62V_-40C``
     - 0.728
     - 1.08
     - 495
     - 0.218
     - 1.21
     - 0.482
     - 0.951
     - 0.388
     - 1.02
     - 324
     - 214
     - 3.95
     - 13.3
   * - ``sf_1.62V_27C``
     - 0.752
     - 0.633
     - 249
     - 0.219
     - 1.08
     - 0.412
     - 0.744
     - 0.458
     - 1.02
     - 317
     - 208
     - 2.81
     - 18.2
   * - ``sf_1.62V_125C``
     - 0.837
     - 0.364
     - 101
     - 0.245
     - 0.779
     - 0.176
     - 0.285
     - 0.681
     - 1.01
     - 302
     - 255
     - 1.73
     - 28.1
   * - ``sf_1.8V_-40C``
     - 0.738
     - 1.27
     - 601
     - 0.245
     - 1.35
     - 0.627
     - 1.09
     - 0.324
     - 1.04
     - 324
     - 268
     - 4.81
     - 15
   * - ``sf_1.8V_27C``
     - 0.765
     - 0.727
     - 300
     - 0.242
     - 1.22
     - 0.551
     - 0.871
     - 0.427
     - 1.05
     - 317
     - 249
     - 3.41
     - 20.2
   * - ``sf_1.8V_125C``
     - 0.85
     - 0.401
     - 121
     - 0.261
     - 0.913
     - 0.31
     - 0.405
     - 0.685
     - 1.05
     - 302
     - 285
     - 2.12
     - 30.1
   * - ``sf_1.98V_-40C``
     - 0.75
     - 1.46
     - 705
     - 0.281
     - 1.49
     - 0.764
     - 1.21
     - 0.258
     - 1.07
     - 324
     - 328
     - 5.71
     - 17.3
   * - ``sf_1.98V_27C``
     - 0.78
     - 0.817
     - 350
     - 0.271
     - 1.35
     - 0.68
     - 0.984
     - 0.4
     - 1.08
     - 317
     - 295
     - 4.03
     - 22.8
   * - ``sf_1.98V_125C``
     - 0.867
     - 0.435
     - 140
     - 0.283
     - 1.03
     - 0.431
     - 0.51
     - 0.697
     - 1.09
     - 302
     - 319
     - 2.52
     - 32.6
   * - ``fs_1.62V_-40C``
     - 0.794
     - 0.961
     - 429
     - 0.218
     - 1.21
     - 0.402
     - 0.953
     - 0.506
     - 1.08
     - 318
     - 191
     - 3.46
     - 13.1
   * - ``fs_1.62V_27C``
     - 0.821
     - 0.571
     - 214
     - 0.22
     - 1.08
     - 0.329
     - 0.74
     - 0.567
     - 1.09
     - 310
     - 193
     - 2.45
     - 18.4
   * - ``fs_1.62V_125C``
     - 0.91
     - 0.336
     - 85.3
     - 0.243
     - 0.774
     - 0.0891
     - 0.273
     - 0.787
     - 1.08
     - 295
     - 249
     - 1.49
     - 28.9
   * - ``fs_1.8V_-40C``
     - 0.804
     - 1.15
     - 531
     - 0.245
     - 1.36
     - 0.549
     - 1.09
     - 0.447
     - 1.11
     - 318
     - 240
     - 4.27
     - 14.8
   * - ``fs_1.8V_27C``
     - 0.833
     - 0.662
     - 265
     - 0.242
     - 1.22
     - 0.47
     - 0.869
     - 0.541
     - 1.12
     - 310
     - 230
     - 3.02
     - 20.3
   * - ``fs_1.8V_125C``
     - 0.928
     - 0.375
     - 106
     - 0.266
     - 0.892
     - 0.207
     - 0.373
     - 0.808
     - 1.12
     - 295
     - 281
     - 1.84
     - 31.6
   * - ``fs_1.98V_-40C``
     - 0.815
     - 1.32
     - 630
     - 0.279
     - 1.5
     - 0.688
     - 1.22
     - 0.386
     - 1.14
     - 318
     - 296
     - 5.11
     - 16.9
   * - ``fs_1.98V_27C``
     - 0.848
     - 0.749
     - 313
     - 0.27
     - 1.35
     - 0.6
     - 0.985
     - 0.517
     - 1.15
     - 310
     - 274
     - 3.6
     - 22.8
   * - ``fs_1.98V_125C``
     - 0.944
     - 0.409
     - 125
     - 0.285
     - 1.02
     - 0.334
     - 0.484
     - 0.819
     - 1.16
     - 295
     - 312
     - 2.22
     - 33.9
   * - ``ss_rc_high_1.62V_-40C``
     - 0.767
     - 1.08
     - 494
     - 0.217
     - 1.22
     - 0.431
     - 0.974
     - 0.464
     - 1.06
     - 257
     - 174
     - 3.7
     - 11.3
   * - ``ss_rc_high_1.62V_27C``
     - 0.787
     - 0.644
     - 255
     - 0.218
     - 1.1
     - 0.369
     - 0.779
     - 0.516
     - 1.06
     - 251
     - 170
     - 2.66
     - 15.6
   * - ``ss_rc_high_1.62V_125C``
     - 0.856
     - 0.384
     - 111
     - 0.237
     - 0.827
     - 0.163
     - 0.366
     - 0.694
     - 1.05
     - 239
     - 207
     - 1.69
     - 23.9
   * - ``ss_rc_high_1.8V_-40C``
     - 0.776
     - 1.28
     - 607
     - 0.244
     - 1.37
     - 0.579
     - 1.11
     - 0.401
     - 1.08
     - 257
     - 219
     - 4.55
     - 12.7
   * - ``ss_rc_high_1.8V_27C``
     - 0.798
     - 0.745
     - 311
     - 0.24
     - 1.24
     - 0.511
     - 0.91
     - 0.483
     - 1.09
     - 251
     - 205
     - 3.26
     - 17.3
   * - ``ss_rc_high_1.8V_125C``
     - 0.868
     - 0.426
     - 135
     - 0.253
     - 0.964
     - 0.3
     - 0.491
     - 0.694
     - 1.08
     - 239
     - 233
     - 2.08
     - 25.5
   * - ``ss_rc_high_1.98V_-40C``
     - 0.788
     - 1.48
     - 718
     - 0.28
     - 1.51
     - 0.718
     - 1.24
     - 0.334
     - 1.11
     - 257
     - 271
     - 5.43
     - 14.7
   * - ``ss_rc_high_1.98V_27C``
     - 0.812
     - 0.843
     - 364
     - 0.269
     - 1.38
     - 0.643
     - 1.03
     - 0.453
     - 1.12
     - 251
     - 244
     - 3.88
     - 19.5
   * - ``ss_rc_high_1.98V_125C``
     - 0.883
     - 0.466
     - 156
     - 0.273
     - 1.09
     - 0.427
     - 0.602
     - 0.7
     - 1.12
     - 239
     - 262
     - 2.49
     - 27.6
   * - ``ff_rc_low_1.62V_-40C``
     - 0.764
     - 0.904
     - 398
     - 0.218
     - 1.19
     - 0.44
     - 0.908
     - 0.446
     - 1.05
     - 412
     - 239
     - 3.53
     - 16.9
   * - ``ff_rc_low_1.62V_27C``
     - 0.802
     - 0.526
     - 189
     - 0.221
     - 1.04
     - 0.348
     - 0.665
     - 0.537
     - 1.06
     - 404
     - 244
     - 2.45
     - 23.7
   * - ``ff_rc_low_1.62V_125C``
     - 0.918
     - 0.297
     - 63.9
     - 0.251
     - 0.683
     - 0.0593
     - 0.122
     - 0.827
     - 1.05
     - 384
     - 328
     - 1.4
     - 37.4
   * - ``ff_rc_low_1.8V_-40C``
     - 0.775
     - 1.07
     - 487
     - 0.244
     - 1.33
     - 0.584
     - 1.04
     - 0.392
     - 1.08
     - 412
     - 298
     - 4.32
     - 19.1
   * - ``ff_rc_low_1.8V_27C``
     - 0.815
     - 0.604
     - 233
     - 0.242
     - 1.18
     - 0.484
     - 0.788
     - 0.517
     - 1.09
     - 404
     - 289
     - 2.99
     - 26.1
   * - ``ff_rc_low_1.8V_125C``
     - 0.943
     - 0.328
     - 80.5
     - 0.278
     - 0.782
     - 0.158
     - 0.196
     - 0.869
     - 1.09
     - 384
     - 370
     - 1.72
     - 41.4
   * - ``ff_rc_low_1.98V_-40C``
     - 0.788
     - 1.22
     - 573
     - 0.279
     - 1.47
     - 0.719
     - 1.16
     - 0.337
     - 1.11
     - 412
     - 363
     - 5.13
     - 21.9
   * - ``ff_rc_low_1.98V_27C``
     - 0.832
     - 0.679
     - 274
     - 0.271
     - 1.3
     - 0.61
     - 0.897
     - 0.502
     - 1.12
     - 404
     - 340
     - 3.56
     - 29.3
   * - ``ff_rc_low_1.98V_125C``
     - 0.96
     - 0.355
     - 95.8
     - 0.298
     - 0.9
     - 0.276
     - 0.296
     - 0.892
     - 1.13
     - 384
     - 409
     - 2.08
     - 44.4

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
     - +461.8
     - +252.6
     - +369.2
     - +45.0
     - +52.7
     - +59.7
     - +50.8
     - +71.1
     - +1216.3
   * - ``tt_1.62V_27C``
     - +231.7
     - +211.9
     - +217.7
     - +52.0
     - +49.3
     - +60.0
     - +65.1
     - +99.8
     - -
   * - ``tt_1.62V_125C``
     - +93.1
     - +74.2
     - +55.3
     - +89.0
     - +42.1
     - +51.3
     - +78.7
     - +84.4
     - -
   * - ``tt_1.8V_-40C``
     - +566.1
     - +336.3
     - +407.0
     - +33.1
     - +52.7
     - +51.0
     - +39.7
     - +67.4
     - +1387.1
   * - ``tt_1.8V_27C``
     - +282.5
     - +291.9
     - +246.5
     - +42.1
     - +49.3
     - +53.4
     - +57.3
     - +93.1
     - -
   * - ``tt_1.8V_125C``
     - +113.8
     - +147.7
     - +75.8
     - +76.8
     - +42.1
     - +46.3
     - +73.7
     - +96.8
     - -
   * - ``tt_1.98V_-40C``
     - +667.3
     - +415.1
     - +434.8
     - +24.1
     - +52.7
     - +41.3
     - +28.1
     - +62.7
     - +1609.8
   * - ``tt_1.98V_27C``
     - +331.4
     - +365.8
     - +267.6
     - +35.1
     - +49.3
     - +46.0
     - +49.2
     - +87.1
     - -
   * - ``tt_1.98V_125C``
     - +132.8
     - +219.2
     - +94.2
     - +68.0
     - +42.1
     - +40.8
     - +68.5
     - +98.3
     - -
   * - ``ss_1.62V_-40C``
     - +370.2
     - +225.6
     - +331.5
     - +52.7
     - +51.7
     - +61.7
     - +57.8
     - +79.3
     - +1481.5
   * - ``ss_1.62V_27C``
     - +177.9
     - +173.0
     - +182.1
     - +62.8
     - +48.3
     - +60.1
     - +70.7
     - +98.6
     - -
   * - ``ss_1.62V_125C``
     - +62.6
     - +21.2
     - +30.2
     - +114.1
     - +41.1
     - +48.5
     - +82.7
     - +51.0
     - -
   * - ``ss_1.8V_-40C``
     - +458.7
     - +308.1
     - +366.7
     - +40.4
     - +51.7
     - +54.0
     - +48.1
     - +74.2
     - +1681.4
   * - ``ss_1.8V_27C``
     - +220.9
     - +252.0
     - +209.2
     - +52.0
     - +48.3
     - +54.2
     - +63.8
     - +94.1
     - -
   * - ``ss_1.8V_125C``
     - +80.6
     - +74.9
     - +40.8
     - +103.8
     - +41.1
     - +42.4
     - +78.8
     - +82.2
     - -
   * - ``ss_1.98V_-40C``
     - +544.3
     - +385.3
     - +392.3
     - +31.4
     - +51.7
     - +45.3
     - +38.0
     - +68.4
     - +1941.7
   * - ``ss_1.98V_27C``
     - +262.2
     - +324.2
     - +228.9
     - +44.5
     - +48.3
     - +47.3
     - +56.8
     - +88.1
     - -
   * - ``ss_1.98V_125C``
     - +96.8
     - +143.4
     - +57.4
     - +91.7
     - +41.1
     - +37.2
     - +74.2
     - +99.3
     - -
   * - ``ff_1.62V_-40C``
     - +564.1
     - +276.8
     - +404.4
     - +37.8
     - +53.8
     - +57.1
     - +43.3
     - +60.2
     - +1012.3
   * - ``ff_1.62V_27C``
     - +291.3
     - +244.6
     - +250.2
     - +43.3
     - +50.4
     - +59.1
     - +59.2
     - +97.4
     - -
   * - ``ff_1.62V_125C``
     - +126.5
     - +129.6
     - +85.2
     - +68.9
     - +43.2
     - +53.6
     - +74.2
     - +95.1
     - -
   * - ``ff_1.8V_-40C``
     - +685.5
     - +361.2
     - +444.3
     - +26.2
     - +53.8
     - +47.4
     - +30.8
     - +58.0
     - +1161.7
   * - ``ff_1.8V_27C``
     - +350.6
     - +325.5
     - +280.7
     - +34.0
     - +50.4
     - +51.9
     - +50.4
     - +91.3
     - -
   * - ``ff_1.8V_125C``
     - +150.3
     - +206.9
     - +108.7
     - +58.8
     - +43.2
     - +48.4
     - +68.6
     - +94.7
     - -
   * - ``ff_1.98V_-40C``
     - +803.1
     - +441.0
     - +473.6
     - +17.3
     - +53.8
     - +36.7
     - +17.8
     - +54.2
     - +1357.2
   * - ``ff_1.98V_27C``
     - +407.6
     - +400.8
     - +303.2
     - +27.2
     - +50.4
     - +43.7
     - +41.3
     - +85.5
     - -
   * - ``ff_1.98V_125C``
     - +172.1
     - +275.7
     - +125.8
     - +52.6
     - +43.2
     - +42.3
     - +62.9
     - +99.6
     - -
   * - ``sf_1.62V_-40C``
     - +495.1
     - +275.3
     - +369.2
     - +37.5
     - +54.3
     - +57.7
     - +47.5
     - +69.0
     - +1225.0
   * - ``sf_1.62V_27C``
     - +248.6
     - +235.7
     - +219.0
     - +44.6
     - +50.9
     - +58.7
     - +62.7
     - +98.3
     - -
   * - ``sf_1.62V_125C``
     - +100.5
     - +100.5
     - +57.7
     - +78.0
     - +43.6
     - +50.8
     - +77.0
     - +95.5
     - -
   * - ``sf_1.8V_-40C``
     - +601.4
     - +358.5
     - +406.2
     - +26.8
     - +54.3
     - +48.7
     - +36.0
     - +64.9
     - +1401.1
   * - ``sf_1.8V_27C``
     - +300.2
     - +315.0
     - +247.2
     - +35.9
     - +50.9
     - +51.9
     - +54.6
     - +91.6
     - -
   * - ``sf_1.8V_125C``
     - +120.9
     - +176.9
     - +79.9
     - +67.0
     - +43.6
     - +45.9
     - +71.8
     - +95.7
     - -
   * - ``sf_1.98V_-40C``
     - +705.1
     - +436.6
     - +433.0
     - +18.7
     - +54.3
     - +38.6
     - +24.1
     - +59.4
     - +1631.6
   * - ``sf_1.98V_27C``
     - +350.2
     - +388.4
     - +267.9
     - +29.7
     - +50.9
     - +44.2
     - +46.3
     - +85.5
     - -
   * - ``sf_1.98V_125C``
     - +139.7
     - +246.6
     - +97.4
     - +59.9
     - +43.6
     - +40.1
     - +66.5
     - +99.7
     - -
   * - ``fs_1.62V_-40C``
     - +429.1
     - +229.8
     - +368.8
     - +53.0
     - +51.2
     - +61.6
     - +54.0
     - +73.2
     - +1211.5
   * - ``fs_1.62V_27C``
     - +214.5
     - +188.0
     - +216.0
     - +60.1
     - +47.8
     - +61.2
     - +67.4
     - +98.3
     - -
   * - ``fs_1.62V_125C``
     - +85.3
     - +50.9
     - +54.6
     - +100.4
     - +40.6
     - +51.9
     - +80.2
     - +70.2
     - -
   * - ``fs_1.8V_-40C``
     - +531.1
     - +314.0
     - +407.3
     - +39.7
     - +51.2
     - +53.3
     - +43.2
     - +69.9
     - +1378.1
   * - ``fs_1.8V_27C``
     - +264.7
     - +268.5
     - +245.2
     - +48.8
     - +47.8
     - +54.9
     - +59.8
     - +94.6
     - -
   * - ``fs_1.8V_125C``
     - +106.4
     - +118.2
     - +71.8
     - +87.7
     - +40.6
     - +46.6
     - +75.6
     - +98.6
     - -
   * - ``fs_1.98V_-40C``
     - +629.6
     - +393.4
     - +436.0
     - +29.8
     - +51.2
     - +43.9
     - +32.0
     - +65.7
     - +1594.2
   * - ``fs_1.98V_27C``
     - +312.6
     - +343.0
     - +266.8
     - +40.9
     - +47.8
     - +47.7
     - +52.1
     - +88.5
     - -
   * - ``fs_1.98V_125C``
     - +125.5
     - +190.7
     - +90.6
     - +77.0
     - +40.6
     - +41.3
     - +70.5
     - +97.4
     - -
   * - ``ss_rc_high_1.62V_-40C``
     - +493.6
     - +246.5
     - +396.4
     - +47.4
     - +22.5
     - +64.4
     - +50.7
     - +62.1
     - +1025.8
   * - ``ss_rc_high_1.62V_27C``
     - +254.6
     - +211.1
     - +241.6
     - +52.6
     - +19.8
     - +65.0
     - +64.6
     - +99.2
     - -
   * - ``ss_rc_high_1.62V_125C``
     - +111.3
     - +93.1
     - +79.2
     - +80.5
     - +13.8
     - +58.8
     - +77.5
     - +95.7
     - -
   * - ``ss_rc_high_1.8V_-40C``
     - +607.3
     - +330.9
     - +436.7
     - +34.8
     - +22.5
     - +56.8
     - +39.5
     - +59.6
     - +1172.4
   * - ``ss_rc_high_1.8V_27C``
     - +310.6
     - +292.1
     - +272.6
     - +42.2
     - +19.8
     - +59.2
     - +56.7
     - +92.3
     - -
   * - ``ss_rc_high_1.8V_125C``
     - +134.8
     - +171.6
     - +103.7
     - +68.3
     - +13.8
     - +54.6
     - +72.3
     - +92.7
     - -
   * - ``ss_rc_high_1.98V_-40C``
     - +717.6
     - +410.4
     - +466.4
     - +25.2
     - +22.5
     - +48.2
     - +27.8
     - +55.9
     - +1365.1
   * - ``ss_rc_high_1.98V_27C``
     - +364.3
     - +367.2
     - +295.5
     - +34.7
     - +19.8
     - +52.6
     - +48.5
     - +86.0
     - -
   * - ``ss_rc_high_1.98V_125C``
     - +156.4
     - +244.0
     - +123.3
     - +60.3
     - +13.8
     - +49.7
     - +66.9
     - +97.4
     - -
   * - ``ff_rc_low_1.62V_-40C``
     - +397.8
     - +251.4
     - +325.0
     - +44.5
     - +96.3
     - +53.5
     - +53.1
     - +80.5
     - +1589.0
   * - ``ff_rc_low_1.62V_27C``
     - +189.5
     - +199.0
     - +177.6
     - +55.2
     - +92.2
     - +52.6
     - +67.5
     - +99.4
     - -
   * - ``ff_rc_low_1.62V_125C``
     - +63.9
     - +33.9
     - +21.8
     - +110.2
     - +83.1
     - +38.6
     - +81.4
     - +58.7
     - -
   * - ``ff_rc_low_1.8V_-40C``
     - +487.1
     - +333.6
     - +358.7
     - +33.4
     - +96.3
     - +43.7
     - +42.6
     - +75.4
     - +1807.2
   * - ``ff_rc_low_1.8V_27C``
     - +232.5
     - +276.9
     - +203.1
     - +45.7
     - +92.2
     - +45.1
     - +60.2
     - +93.0
     - -
   * - ``ff_rc_low_1.8V_125C``
     - +80.5
     - +90.3
     - +33.5
     - +99.7
     - +83.1
     - +31.6
     - +77.2
     - +87.3
     - -
   * - ``ff_rc_low_1.98V_-40C``
     - +573.0
     - +410.6
     - +383.3
     - +25.2
     - +96.3
     - +32.8
     - +31.8
     - +69.7
     - +2088.2
   * - ``ff_rc_low_1.98V_27C``
     - +273.7
     - +348.5
     - +221.7
     - +39.1
     - +92.2
     - +36.6
     - +52.7
     - +87.7
     - -
   * - ``ff_rc_low_1.98V_125C``
     - +95.8
     - +157.8
     - +49.1
     - +88.6
     - +83.1
     - +25.2
     - +72.3
     - +99.5
     - -
