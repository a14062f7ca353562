.. Written by `isoquart predict --grid` from design/sizes.toml, design/multiplier.toml, design/bandgap.toml, design/fits and build/tables. Do not edit by hand.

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
     - offset fraction
     - inversion
     - servo K (1/V)
     - loop vcm (V)
     - core K at loop vcm (1/V)
     - rn1 - vcl (V)
     - loop slope (V/V)
   * - ``tt_1.62V_-40C``
     - 0.731
     - 1.05
     - 424
     - 0.234
     - 1.16
     - 0.395
     - 0.925
     - 0.475
     - 0.989
     - 298
     - 309
     - 2.86
     - 0.357 !
     - 9.81
     - 0.199
     - 0.731
     - 0.199
     - 0.417
     - 0.13
   * - ``tt_1.62V_27C``
     - 0.748
     - 0.634
     - 217
     - 0.245
     - 1.03
     - 0.325
     - 0.728
     - 0.515
     - 0.988
     - 293
     - 297
     - 1.97
     - 0.246 !
     - 13.1
     - 0.198
     - 0.747
     - 0.198
     - 0.343
     - 0.089
   * - ``tt_1.62V_125C``
     - 0.81
     - 0.381
     - 90.4
     - 0.256
     - 0.744
     - 0.103
     - 0.308
     - 0.684
     - 0.977
     - 281
     - 348
     - 1.14
     - 0.143 !
     - 20.3
     - 0.198
     - 0.809
     - 0.198
     - 0.131
     - 0.0543
   * - ``tt_1.8V_-40C``
     - 0.739
     - 1.25
     - 526
     - 0.262
     - 1.31
     - 0.541
     - 1.06
     - 0.425
     - 1.01
     - 298
     - 390
     - 3.51
     - 0.438 !
     - 11
     - 0.199
     - 0.739
     - 0.199
     - 0.563
     - 0.127
   * - ``tt_1.8V_27C``
     - 0.758
     - 0.736
     - 267
     - 0.269
     - 1.18
     - 0.466
     - 0.859
     - 0.491
     - 1.02
     - 293
     - 357
     - 2.41
     - 0.302 !
     - 14.4
     - 0.198
     - 0.757
     - 0.198
     - 0.484
     - 0.088
   * - ``tt_1.8V_125C``
     - 0.823
     - 0.425
     - 112
     - 0.276
     - 0.871
     - 0.23
     - 0.423
     - 0.696
     - 1.01
     - 281
     - 393
     - 1.4
     - 0.175 !
     - 21.9
     - 0.198
     - 0.821
     - 0.198
     - 0.259
     - 0.047
   * - ``tt_1.98V_-40C``
     - 0.749
     - 1.45
     - 624
     - 0.298
     - 1.44
     - 0.679
     - 1.19
     - 0.372
     - 1.04
     - 298
     - 481
     - 4.17
     - 0.522 !
     - 12.6
     - 0.199
     - 0.749
     - 0.199
     - 0.7
     - 0.124
   * - ``tt_1.98V_27C``
     - 0.77
     - 0.834
     - 316
     - 0.299
     - 1.31
     - 0.596
     - 0.977
     - 0.469
     - 1.04
     - 293
     - 425
     - 2.87
     - 0.358 !
     - 16.1
     - 0.198
     - 0.769
     - 0.198
     - 0.614
     - 0.0863
   * - ``tt_1.98V_125C``
     - 0.837
     - 0.465
     - 132
     - 0.297
     - 0.995
     - 0.354
     - 0.533
     - 0.708
     - 1.04
     - 281
     - 442
     - 1.68
     - 0.21 !
     - 23.6
     - 0.198
     - 0.835
     - 0.198
     - 0.383
     - 0.0477
   * - ``ss_1.62V_-40C``
     - 0.761
     - 0.886
     - 342
     - 0.227
     - 1.13
     - 0.348
     - 0.885
     - 0.527
     - 1.01
     - 294
     - 288
     - 2.44
     - 0.305 !
     - 11.7
     - 0.199
     - 0.761
     - 0.199
     - 0.364
     - 0.121
   * - ``ss_1.62V_27C``
     - 0.785
     - 0.538
     - 168
     - 0.241
     - 0.99
     - 0.261
     - 0.664
     - 0.577
     - 1.01
     - 289
     - 291
     - 1.65
     - 0.206 !
     - 15.6
     - 0.198
     - 0.784
     - 0.198
     - 0.274
     - 0.0797
   * - ``ss_1.62V_125C``
     - 0.857
     - 0.326
     - 62.7
     - 0.249
     - 0.679
     - 0.018
     - 0.215
     - 0.772
     - 1
     - 277
     - 364
     - 0.922
     - 0.115 !
     - 23.7
     - 0.198
     - 0.855
     - 0.198
     - 0.0392
     - 0.0601
   * - ``ss_1.8V_-40C``
     - 0.77
     - 1.06
     - 429
     - 0.253
     - 1.28
     - 0.493
     - 1.02
     - 0.485
     - 1.04
     - 294
     - 360
     - 3.01
     - 0.376 !
     - 13
     - 0.199
     - 0.769
     - 0.199
     - 0.509
     - 0.119
   * - ``ss_1.8V_27C``
     - 0.795
     - 0.624
     - 212
     - 0.263
     - 1.13
     - 0.4
     - 0.794
     - 0.561
     - 1.04
     - 289
     - 345
     - 2.03
     - 0.254 !
     - 17.1
     - 0.198
     - 0.794
     - 0.198
     - 0.413
     - 0.0796
   * - ``ss_1.8V_125C``
     - 0.877
     - 0.363
     - 81.4
     - 0.276
     - 0.779
     - 0.119
     - 0.295
     - 0.81
     - 1.04
     - 277
     - 413
     - 1.12
     - 0.14 !
     - 26.3
     - 0.198
     - 0.875
     - 0.198
     - 0.142
     - 0.0451
   * - ``ss_1.98V_-40C``
     - 0.78
     - 1.23
     - 514
     - 0.286
     - 1.41
     - 0.629
     - 1.15
     - 0.443
     - 1.06
     - 294
     - 441
     - 3.59
     - 0.448 !
     - 14.8
     - 0.199
     - 0.779
     - 0.199
     - 0.645
     - 0.115
   * - ``ss_1.98V_27C``
     - 0.807
     - 0.708
     - 253
     - 0.291
     - 1.26
     - 0.529
     - 0.91
     - 0.548
     - 1.07
     - 289
     - 407
     - 2.43
     - 0.303 !
     - 19
     - 0.198
     - 0.806
     - 0.198
     - 0.542
     - 0.0786
   * - ``ss_1.98V_125C``
     - 0.891
     - 0.398
     - 98.9
     - 0.297
     - 0.898
     - 0.237
     - 0.399
     - 0.833
     - 1.07
     - 277
     - 459
     - 1.36
     - 0.17 !
     - 28.3
     - 0.198
     - 0.889
     - 0.198
     - 0.261
     - 0.0407
   * - ``ff_1.62V_-40C``
     - 0.702
     - 1.23
     - 515
     - 0.241
     - 1.18
     - 0.439
     - 0.959
     - 0.423
     - 0.964
     - 302
     - 335
     - 3.3
     - 0.413 !
     - 8.35
     - 0.199
     - 0.702
     - 0.199
     - 0.465
     - 0.139
   * - ``ff_1.62V_27C``
     - 0.714
     - 0.741
     - 270
     - 0.251
     - 1.07
     - 0.381
     - 0.779
     - 0.458
     - 0.962
     - 297
     - 309
     - 2.31
     - 0.289 !
     - 11.1
     - 0.198
     - 0.713
     - 0.198
     - 0.403
     - 0.0976
   * - ``ff_1.62V_125C``
     - 0.765
     - 0.442
     - 121
     - 0.259
     - 0.81
     - 0.19
     - 0.402
     - 0.598
     - 0.951
     - 285
     - 337
     - 1.39
     - 0.174 !
     - 17.1
     - 0.198
     - 0.763
     - 0.198
     - 0.222
     - 0.0554
   * - ``ff_1.8V_-40C``
     - 0.71
     - 1.47
     - 632
     - 0.271
     - 1.33
     - 0.585
     - 1.1
     - 0.363
     - 0.988
     - 302
     - 426
     - 4.04
     - 0.505 !
     - 9.43
     - 0.199
     - 0.71
     - 0.199
     - 0.612
     - 0.136
   * - ``ff_1.8V_27C``
     - 0.724
     - 0.858
     - 328
     - 0.276
     - 1.21
     - 0.523
     - 0.912
     - 0.425
     - 0.99
     - 297
     - 376
     - 2.81
     - 0.352 !
     - 12.3
     - 0.198
     - 0.723
     - 0.198
     - 0.545
     - 0.096
   * - ``ff_1.8V_125C``
     - 0.776
     - 0.492
     - 146
     - 0.277
     - 0.946
     - 0.325
     - 0.527
     - 0.597
     - 0.984
     - 285
     - 384
     - 1.7
     - 0.212 !
     - 18.4
     - 0.198
     - 0.774
     - 0.198
     - 0.358
     - 0.0541
   * - ``ff_1.98V_-40C`` (smallest margin, offset_fraction)
     - 0.72
     - 1.7
     - 746
     - 0.311
     - 1.47
     - 0.724
     - 1.23
     - 0.3
     - 1.01
     - 302
     - 528
     - 4.79
     - 0.598 !
     - 10.8
     - 0.199
     - 0.719
     - 0.199
     - 0.75
     - 0.132
   * - ``ff_1.98V_27C``
     - 0.735
     - 0.972
     - 385
     - 0.308
     - 1.34
     - 0.656
     - 1.03
     - 0.394
     - 1.02
     - 297
     - 451
     - 3.33
     - 0.416 !
     - 13.8
     - 0.198
     - 0.734
     - 0.198
     - 0.678
     - 0.0938
   * - ``ff_1.98V_125C``
     - 0.79
     - 0.539
     - 169
     - 0.302
     - 1.07
     - 0.448
     - 0.636
     - 0.604
     - 1.02
     - 285
     - 438
     - 2
     - 0.251 !
     - 20.1
     - 0.198
     - 0.788
     - 0.198
     - 0.481
     - 0.0551
   * - ``sf_1.62V_-40C``
     - 0.699
     - 1.11
     - 456
     - 0.235
     - 1.16
     - 0.436
     - 0.925
     - 0.419
     - 0.957
     - 304
     - 328
     - 3.04
     - 0.38 !
     - 9.78
     - 0.2
     - 0.699
     - 0.2
     - 0.458
     - 0.13
   * - ``sf_1.62V_27C``
     - 0.715
     - 0.668
     - 233
     - 0.245
     - 1.04
     - 0.367
     - 0.73
     - 0.463
     - 0.955
     - 299
     - 309
     - 2.1
     - 0.262 !
     - 13
     - 0.198
     - 0.715
     - 0.198
     - 0.385
     - 0.0899
   * - ``sf_1.62V_125C``
     - 0.777
     - 0.397
     - 98.3
     - 0.257
     - 0.746
     - 0.146
     - 0.313
     - 0.634
     - 0.945
     - 287
     - 354
     - 1.23
     - 0.153 !
     - 20
     - 0.198
     - 0.775
     - 0.198
     - 0.174
     - 0.0512
   * - ``sf_1.8V_-40C``
     - 0.707
     - 1.32
     - 560
     - 0.263
     - 1.31
     - 0.581
     - 1.06
     - 0.366
     - 0.981
     - 304
     - 413
     - 3.71
     - 0.463 !
     - 11
     - 0.2
     - 0.707
     - 0.2
     - 0.603
     - 0.128
   * - ``sf_1.8V_27C``
     - 0.725
     - 0.771
     - 285
     - 0.269
     - 1.18
     - 0.507
     - 0.86
     - 0.437
     - 0.984
     - 299
     - 372
     - 2.56
     - 0.32 !
     - 14.3
     - 0.198
     - 0.725
     - 0.198
     - 0.525
     - 0.0888
   * - ``sf_1.8V_125C``
     - 0.788
     - 0.441
     - 120
     - 0.275
     - 0.878
     - 0.278
     - 0.433
     - 0.641
     - 0.979
     - 287
     - 399
     - 1.5
     - 0.188 !
     - 21.5
     - 0.198
     - 0.787
     - 0.198
     - 0.306
     - 0.0479
   * - ``sf_1.98V_-40C``
     - 0.717
     - 1.52
     - 661
     - 0.3
     - 1.44
     - 0.717
     - 1.19
     - 0.311
     - 1
     - 304
     - 508
     - 4.39
     - 0.549 !
     - 12.6
     - 0.2
     - 0.717
     - 0.2
     - 0.739
     - 0.125
   * - ``sf_1.98V_27C``
     - 0.738
     - 0.871
     - 335
     - 0.3
     - 1.3
     - 0.636
     - 0.977
     - 0.413
     - 1.01
     - 299
     - 443
     - 3.02
     - 0.378 !
     - 16
     - 0.198
     - 0.737
     - 0.198
     - 0.655
     - 0.0871
   * - ``sf_1.98V_125C``
     - 0.803
     - 0.481
     - 140
     - 0.297
     - 1
     - 0.4
     - 0.541
     - 0.653
     - 1.01
     - 287
     - 450
     - 1.78
     - 0.223 !
     - 23.3
     - 0.198
     - 0.801
     - 0.198
     - 0.428
     - 0.0493
   * - ``fs_1.62V_-40C``
     - 0.763
     - 0.987
     - 393
     - 0.233
     - 1.16
     - 0.355
     - 0.925
     - 0.53
     - 1.02
     - 292
     - 291
     - 2.68
     - 0.335 !
     - 9.85
     - 0.199
     - 0.762
     - 0.199
     - 0.376
     - 0.129
   * - ``fs_1.62V_27C``
     - 0.781
     - 0.601
     - 200
     - 0.245
     - 1.03
     - 0.283
     - 0.725
     - 0.567
     - 1.02
     - 287
     - 285
     - 1.84
     - 0.23 !
     - 13.2
     - 0.198
     - 0.78
     - 0.198
     - 0.301
     - 0.0877
   * - ``fs_1.62V_125C``
     - 0.843
     - 0.365
     - 82.4
     - 0.254
     - 0.746
     - 0.0644
     - 0.309
     - 0.731
     - 1.01
     - 275
     - 342
     - 1.07
     - 0.133 !
     - 20.4
     - 0.198
     - 0.841
     - 0.197
     - 0.0911
     - 0.0589
   * - ``fs_1.8V_-40C``
     - 0.771
     - 1.19
     - 492
     - 0.26
     - 1.31
     - 0.502
     - 1.06
     - 0.482
     - 1.05
     - 292
     - 369
     - 3.31
     - 0.414 !
     - 11
     - 0.199
     - 0.77
     - 0.199
     - 0.523
     - 0.127
   * - ``fs_1.8V_27C``
     - 0.79
     - 0.7
     - 249
     - 0.268
     - 1.17
     - 0.425
     - 0.857
     - 0.544
     - 1.05
     - 287
     - 343
     - 2.27
     - 0.284 !
     - 14.5
     - 0.198
     - 0.789
     - 0.198
     - 0.443
     - 0.087
   * - ``fs_1.8V_125C``
     - 0.858
     - 0.409
     - 104
     - 0.277
     - 0.864
     - 0.183
     - 0.412
     - 0.751
     - 1.05
     - 275
     - 387
     - 1.31
     - 0.164 !
     - 22.3
     - 0.198
     - 0.856
     - 0.198
     - 0.211
     - 0.0469
   * - ``fs_1.98V_-40C``
     - 0.781
     - 1.38
     - 588
     - 0.296
     - 1.45
     - 0.64
     - 1.19
     - 0.431
     - 1.07
     - 292
     - 456
     - 3.96
     - 0.495 !
     - 12.6
     - 0.199
     - 0.78
     - 0.199
     - 0.661
     - 0.123
   * - ``fs_1.98V_27C``
     - 0.802
     - 0.796
     - 297
     - 0.298
     - 1.31
     - 0.556
     - 0.976
     - 0.524
     - 1.08
     - 287
     - 409
     - 2.71
     - 0.339 !
     - 16.2
     - 0.198
     - 0.801
     - 0.198
     - 0.574
     - 0.0853
   * - ``fs_1.98V_125C``
     - 0.872
     - 0.449
     - 124
     - 0.298
     - 0.989
     - 0.308
     - 0.524
     - 0.764
     - 1.08
     - 275
     - 435
     - 1.58
     - 0.197 !
     - 24
     - 0.198
     - 0.87
     - 0.198
     - 0.336
     - 0.0461
   * - ``ss_rc_high_1.62V_-40C``
     - 0.736
     - 1.11
     - 455
     - 0.235
     - 1.17
     - 0.385
     - 0.947
     - 0.492
     - 0.993
     - 246
     - 266
     - 2.88
     - 0.359 !
     - 8.28
     - 0.199
     - 0.736
     - 0.199
     - 0.406
     - 0.139
   * - ``ss_rc_high_1.62V_27C``
     - 0.748
     - 0.684
     - 241
     - 0.251
     - 1.05
     - 0.323
     - 0.764
     - 0.52
     - 0.989
     - 242
     - 254
     - 2.01
     - 0.251 !
     - 10.9
     - 0.198
     - 0.747
     - 0.198
     - 0.342
     - 0.0977
   * - ``ss_rc_high_1.62V_125C``
     - 0.796
     - 0.421
     - 110
     - 0.257
     - 0.793
     - 0.132
     - 0.39
     - 0.649
     - 0.977
     - 232
     - 289
     - 1.22
     - 0.152 !
     - 16.6
     - 0.198
     - 0.794
     - 0.198
     - 0.161
     - 0.0593
   * - ``ss_rc_high_1.8V_-40C``
     - 0.744
     - 1.33
     - 566
     - 0.263
     - 1.32
     - 0.533
     - 1.09
     - 0.44
     - 1.02
     - 246
     - 338
     - 3.54
     - 0.442 !
     - 9.28
     - 0.199
     - 0.743
     - 0.199
     - 0.554
     - 0.136
   * - ``ss_rc_high_1.8V_27C``
     - 0.757
     - 0.796
     - 297
     - 0.274
     - 1.2
     - 0.466
     - 0.898
     - 0.492
     - 1.02
     - 242
     - 307
     - 2.47
     - 0.309 !
     - 12
     - 0.198
     - 0.756
     - 0.198
     - 0.485
     - 0.0967
   * - ``ss_rc_high_1.8V_125C``
     - 0.806
     - 0.47
     - 135
     - 0.275
     - 0.929
     - 0.268
     - 0.515
     - 0.65
     - 1.01
     - 232
     - 327
     - 1.5
     - 0.187 !
     - 17.8
     - 0.198
     - 0.804
     - 0.198
     - 0.297
     - 0.0542
   * - ``ss_rc_high_1.98V_-40C``
     - 0.753
     - 1.55
     - 674
     - 0.299
     - 1.46
     - 0.672
     - 1.22
     - 0.384
     - 1.04
     - 246
     - 418
     - 4.22
     - 0.527 !
     - 10.6
     - 0.199
     - 0.752
     - 0.199
     - 0.694
     - 0.133
   * - ``ss_rc_high_1.98V_27C``
     - 0.768
     - 0.904
     - 351
     - 0.305
     - 1.33
     - 0.6
     - 1.02
     - 0.465
     - 1.04
     - 242
     - 368
     - 2.94
     - 0.367 !
     - 13.5
     - 0.198
     - 0.767
     - 0.198
     - 0.618
     - 0.0947
   * - ``ss_rc_high_1.98V_125C``
     - 0.819
     - 0.516
     - 158
     - 0.296
     - 1.06
     - 0.395
     - 0.63
     - 0.656
     - 1.04
     - 232
     - 371
     - 1.79
     - 0.223 !
     - 19.3
     - 0.198
     - 0.817
     - 0.198
     - 0.424
     - 0.0553
   * - ``ff_rc_low_1.62V_-40C``
     - 0.733
     - 0.929
     - 364
     - 0.23
     - 1.14
     - 0.394
     - 0.883
     - 0.47
     - 0.991
     - 372
     - 364
     - 2.7
     - 0.338 !
     - 12.7
     - 0.199
     - 0.733
     - 0.199
     - 0.414
     - 0.117
   * - ``ff_rc_low_1.62V_27C``
     - 0.761
     - 0.55
     - 175
     - 0.239
     - 0.993
     - 0.304
     - 0.655
     - 0.533
     - 0.993
     - 366
     - 359
     - 1.81
     - 0.226 !
     - 17.1
     - 0.198
     - 0.76
     - 0.198
     - 0.32
     - 0.076
   * - ``ff_rc_low_1.62V_125C``
     - 0.847
     - 0.322
     - 60.9
     - 0.254
     - 0.656
     - 0.0356
     - 0.166
     - 0.767
     - 0.986
     - 352
     - 448
     - 0.976
     - 0.122 !
     - 27
     - 0.198
     - 0.845
     - 0.198
     - 0.0588
     - 0.0538
   * - ``ff_rc_low_1.8V_-40C``
     - 0.742
     - 1.1
     - 451
     - 0.257
     - 1.28
     - 0.537
     - 1.02
     - 0.426
     - 1.02
     - 372
     - 455
     - 3.31
     - 0.414 !
     - 14.3
     - 0.199
     - 0.742
     - 0.199
     - 0.557
     - 0.114
   * - ``ff_rc_low_1.8V_27C``
     - 0.772
     - 0.636
     - 217
     - 0.262
     - 1.13
     - 0.441
     - 0.782
     - 0.517
     - 1.02
     - 366
     - 427
     - 2.22
     - 0.278 !
     - 18.8
     - 0.198
     - 0.771
     - 0.198
     - 0.457
     - 0.0756
   * - ``ff_rc_low_1.8V_125C``
     - 0.867
     - 0.358
     - 78.6
     - 0.281
     - 0.758
     - 0.138
     - 0.248
     - 0.805
     - 1.02
     - 352
     - 506
     - 1.19
     - 0.149 !
     - 29.7
     - 0.198
     - 0.865
     - 0.198
     - 0.163
     - 0.0413
   * - ``ff_rc_low_1.98V_-40C``
     - 0.754
     - 1.27
     - 535
     - 0.292
     - 1.42
     - 0.67
     - 1.14
     - 0.38
     - 1.04
     - 372
     - 558
     - 3.93
     - 0.491 !
     - 16.3
     - 0.199
     - 0.753
     - 0.199
     - 0.69
     - 0.111
   * - ``ff_rc_low_1.98V_27C``
     - 0.786
     - 0.719
     - 259
     - 0.291
     - 1.26
     - 0.568
     - 0.894
     - 0.505
     - 1.05
     - 366
     - 504
     - 2.64
     - 0.33 !
     - 21
     - 0.198
     - 0.785
     - 0.198
     - 0.583
     - 0.0747
   * - ``ff_rc_low_1.98V_125C``
     - 0.883
     - 0.391
     - 95.2
     - 0.302
     - 0.875
     - 0.254
     - 0.349
     - 0.83
     - 1.06
     - 352
     - 563
     - 1.44
     - 0.179 !
     - 32
     - 0.198
     - 0.88
     - 0.198
     - 0.28
     - 0.0386

The grid has 63 points, 63 with a missed limit, 63 margins under 10 %, smallest margin offset_fraction -617.9 % at ``ff_1.98V_-40C``. The margins of each point, in % of each limit, are below (! marks one under 10 %).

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
     - offset_fraction
     - linearity
     - inversion
   * - ``tt_1.62V_-40C``
     - +424.3
     - +226.0
     - +391.7
     - +47.3
     - +41.8
     - +50.4
     - +65.7
     - -328.8 !
     - +54.2
     - +880.6
   * - ``tt_1.62V_27C``
     - +216.6
     - +185.8
     - +237.2
     - +51.2
     - +39.4
     - +52.1
     - +76.4
     - -195.4 !
     - +99.3
     - -
   * - ``tt_1.62V_125C``
     - +90.4
     - +59.0
     - +70.8
     - +77.2
     - +33.8
     - +45.0
     - +86.3
     - -71.3 !
     - +85.9
     - -
   * - ``tt_1.8V_-40C``
     - +525.8
     - +309.4
     - +435.2
     - +36.0
     - +41.8
     - +39.1
     - +57.9
     - -426.2 !
     - +51.6
     - +1001.8
   * - ``tt_1.8V_27C``
     - +267.2
     - +266.3
     - +271.3
     - +41.8
     - +39.4
     - +43.7
     - +71.0
     - -262.2 !
     - +92.2
     - -
   * - ``tt_1.8V_125C``
     - +112.1
     - +131.6
     - +94.3
     - +67.3
     - +33.8
     - +38.8
     - +83.2
     - -110.5 !
     - +93.2
     - -
   * - ``tt_1.98V_-40C``
     - +624.2
     - +387.8
     - +468.3
     - +27.5
     - +41.8
     - +26.5
     - +49.9
     - -525.9 !
     - +48.2
     - +1159.8
   * - ``tt_1.98V_27C``
     - +316.1
     - +340.8
     - +297.3
     - +35.1
     - +39.4
     - +34.2
     - +65.6
     - -330.0 !
     - +85.5
     - -
   * - ``tt_1.98V_125C``
     - +132.2
     - +202.5
     - +115.4
     - +60.0
     - +33.8
     - +31.9
     - +79.9
     - -151.6 !
     - +95.7
     - -
   * - ``ss_1.62V_-40C``
     - +342.5
     - +198.8
     - +355.2
     - +53.9
     - +40.1
     - +53.4
     - +70.8
     - -265.6 !
     - +67.8
     - +1065.4
   * - ``ss_1.62V_27C``
     - +168.4
     - +148.9
     - +203.8
     - +59.8
     - +37.7
     - +52.9
     - +80.3
     - -146.8 !
     - +95.6
     - -
   * - ``ss_1.62V_125C``
     - +62.7
     - +10.3
     - +46.3
     - +95.1
     - +32.0
     - +42.8
     - +88.9
     - -38.3 !
     - +50.8
     - -
   * - ``ss_1.8V_-40C``
     - +429.3
     - +281.5
     - +396.7
     - +42.2
     - +40.1
     - +43.4
     - +63.9
     - -350.9 !
     - +63.5
     - +1203.0
   * - ``ss_1.8V_27C``
     - +211.6
     - +228.8
     - +236.4
     - +49.6
     - +37.7
     - +45.5
     - +75.6
     - -205.0 !
     - +95.6
     - -
   * - ``ss_1.8V_125C``
     - +81.4
     - +67.7
     - +61.1
     - +86.1
     - +32.0
     - +36.0
     - +86.5
     - -68.4 !
     - +87.1
     - -
   * - ``ss_1.98V_-40C``
     - +513.7
     - +359.2
     - +428.5
     - +33.5
     - +40.1
     - +32.1
     - +56.9
     - -438.2 !
     - +58.5
     - +1381.6
   * - ``ss_1.98V_27C``
     - +253.5
     - +302.0
     - +261.0
     - +42.6
     - +37.7
     - +36.9
     - +70.9
     - -263.9 !
     - +88.1
     - -
   * - ``ss_1.98V_125C``
     - +98.9
     - +135.6
     - +80.1
     - +77.2
     - +32.0
     - +29.5
     - +83.7
     - -103.6 !
     - +96.5
     - -
   * - ``ff_1.62V_-40C``
     - +514.9
     - +250.7
     - +426.5
     - +41.1
     - +43.7
     - +46.8
     - +60.4
     - -395.6 !
     - +38.1
     - +735.1
   * - ``ff_1.62V_27C``
     - +270.1
     - +217.8
     - +268.1
     - +43.9
     - +41.4
     - +50.4
     - +72.3
     - -246.5 !
     - +93.6
     - -
   * - ``ff_1.62V_125C``
     - +120.9
     - +108.4
     - +98.5
     - +62.6
     - +35.8
     - +46.5
     - +83.3
     - -108.6 !
     - +92.8
     - -
   * - ``ff_1.8V_-40C``
     - +632.2
     - +334.6
     - +471.6
     - +30.1
     - +43.7
     - +34.1
     - +51.6
     - -505.4 !
     - +37.3
     - +843.0
   * - ``ff_1.8V_27C``
     - +328.3
     - +298.9
     - +303.8
     - +35.1
     - +41.4
     - +41.1
     - +66.2
     - -322.2 !
     - +87.4
     - -
   * - ``ff_1.8V_125C``
     - +145.6
     - +185.9
     - +125.7
     - +53.8
     - +35.8
     - +40.0
     - +79.6
     - -154.6 !
     - +91.1
     - -
   * - ``ff_1.98V_-40C``
     - +746.2
     - +413.5
     - +505.7
     - +21.8
     - +43.7
     - +20.0
     - +42.6
     - -617.9 !
     - +35.3
     - +984.5
   * - ``ff_1.98V_27C``
     - +385.1
     - +374.6
     - +331.2
     - +28.6
     - +41.4
     - +30.7
     - +60.1
     - -399.3 !
     - +81.6
     - -
   * - ``ff_1.98V_125C``
     - +168.8
     - +256.1
     - +146.8
     - +48.0
     - +35.8
     - +32.5
     - +75.9
     - -200.7 !
     - +97.9
     - -
   * - ``sf_1.62V_-40C``
     - +456.4
     - +248.9
     - +392.8
     - +40.2
     - +44.7
     - +47.8
     - +63.5
     - -355.9 !
     - +51.8
     - +878.2
   * - ``sf_1.62V_27C``
     - +233.5
     - +209.6
     - +238.8
     - +44.2
     - +42.4
     - +50.4
     - +74.8
     - -215.0 !
     - +97.6
     - -
   * - ``sf_1.62V_125C``
     - +98.3
     - +83.3
     - +72.2
     - +68.2
     - +36.7
     - +44.2
     - +85.3
     - -83.8 !
     - +97.3
     - -
   * - ``sf_1.8V_-40C``
     - +560.0
     - +331.9
     - +435.6
     - +30.1
     - +44.7
     - +36.0
     - +55.5
     - -456.1 !
     - +48.9
     - +1001.8
   * - ``sf_1.8V_27C``
     - +284.9
     - +289.6
     - +272.4
     - +36.0
     - +42.4
     - +41.6
     - +69.3
     - -283.6 !
     - +90.5
     - -
   * - ``sf_1.8V_125C``
     - +120.0
     - +158.7
     - +97.3
     - +59.3
     - +36.7
     - +37.9
     - +82.0
     - -125.1 !
     - +92.0
     - -
   * - ``sf_1.98V_-40C``
     - +660.9
     - +409.7
     - +467.8
     - +22.4
     - +44.7
     - +22.8
     - +47.3
     - -558.5 !
     - +44.9
     - +1163.4
   * - ``sf_1.98V_27C``
     - +334.9
     - +363.6
     - +298.0
     - +30.0
     - +42.4
     - +31.8
     - +63.7
     - -353.2 !
     - +83.8
     - -
   * - ``sf_1.98V_125C``
     - +140.2
     - +228.4
     - +117.8
     - +53.3
     - +36.7
     - +30.8
     - +78.6
     - -167.0 !
     - +97.3
     - -
   * - ``fs_1.62V_-40C``
     - +392.7
     - +203.0
     - +390.3
     - +55.0
     - +39.1
     - +52.9
     - +67.8
     - -302.2 !
     - +56.5
     - +884.6
   * - ``fs_1.62V_27C``
     - +199.8
     - +161.9
     - +235.2
     - +58.7
     - +36.7
     - +53.7
     - +77.9
     - -176.2 !
     - +97.8
     - -
   * - ``fs_1.62V_125C``
     - +82.4
     - +36.8
     - +70.8
     - +86.6
     - +31.1
     - +45.9
     - +87.2
     - -59.8 !
     - +70.7
     - -
   * - ``fs_1.8V_-40C``
     - +492.0
     - +286.7
     - +434.3
     - +42.4
     - +39.1
     - +42.1
     - +60.3
     - -396.9 !
     - +54.1
     - +1003.9
   * - ``fs_1.8V_27C``
     - +249.5
     - +242.9
     - +269.8
     - +48.1
     - +36.7
     - +45.7
     - +72.7
     - -241.2 !
     - +94.0
     - -
   * - ``fs_1.8V_125C``
     - +104.0
     - +104.6
     - +91.2
     - +76.0
     - +31.1
     - +39.5
     - +84.3
     - -96.3 !
     - +97.3
     - -
   * - ``fs_1.98V_-40C``
     - +588.1
     - +365.7
     - +468.1
     - +32.9
     - +39.1
     - +30.0
     - +52.5
     - -493.9 !
     - +51.1
     - +1158.8
   * - ``fs_1.98V_27C``
     - +297.4
     - +317.9
     - +296.2
     - +40.5
     - +36.7
     - +36.6
     - +67.4
     - -307.1 !
     - +87.2
     - -
   * - ``fs_1.98V_125C``
     - +124.0
     - +176.0
     - +112.5
     - +67.5
     - +31.1
     - +32.9
     - +81.1
     - -136.3 !
     - +94.6
     - -
   * - ``ss_rc_high_1.62V_-40C``
     - +455.1
     - +220.0
     - +422.2
     - +49.8
     - +17.2
     - +56.4
     - +65.5
     - -331.3 !
     - +39.1
     - +727.7
   * - ``ss_rc_high_1.62V_27C``
     - +241.3
     - +184.8
     - +264.3
     - +52.0
     - +15.2
     - +58.0
     - +75.9
     - -201.5 !
     - +95.6
     - -
   * - ``ss_rc_high_1.62V_125C``
     - +110.0
     - +75.6
     - +96.9
     - +70.9
     - +10.3
     - +53.2
     - +85.4
     - -82.9 !
     - +96.3
     - -
   * - ``ss_rc_high_1.8V_-40C``
     - +566.1
     - +304.4
     - +469.3
     - +37.8
     - +17.2
     - +46.4
     - +57.5
     - -430.8 !
     - +38.5
     - +828.4
   * - ``ss_rc_high_1.8V_27C``
     - +297.2
     - +266.6
     - +301.6
     - +42.1
     - +15.2
     - +50.6
     - +70.4
     - -270.3 !
     - +88.6
     - -
   * - ``ss_rc_high_1.8V_125C``
     - +134.7
     - +153.0
     - +124.6
     - +60.7
     - +10.3
     - +47.9
     - +82.0
     - -124.9 !
     - +88.6
     - -
   * - ``ss_rc_high_1.98V_-40C``
     - +674.1
     - +384.1
     - +505.8
     - +28.7
     - +17.2
     - +35.3
     - +49.4
     - -533.0 !
     - +37.3
     - +959.8
   * - ``ss_rc_high_1.98V_27C``
     - +351.2
     - +342.6
     - +330.3
     - +34.8
     - +15.2
     - +42.3
     - +64.8
     - -340.4 !
     - +82.4
     - -
   * - ``ss_rc_high_1.98V_125C``
     - +157.6
     - +225.6
     - +147.8
     - +53.7
     - +10.3
     - +41.9
     - +78.6
     - -168.0 !
     - +94.5
     - -
   * - ``ff_rc_low_1.62V_-40C``
     - +363.7
     - +224.9
     - +344.9
     - +46.3
     - +77.1
     - +42.8
     - +67.6
     - -305.3 !
     - +71.0
     - +1170.4
   * - ``ff_rc_low_1.62V_27C``
     - +174.6
     - +173.8
     - +194.4
     - +53.5
     - +74.4
     - +43.5
     - +78.3
     - -171.8 !
     - +97.8
     - -
   * - ``ff_rc_low_1.62V_125C``
     - +60.9
     - +20.3
     - +33.9
     - +94.2
     - +67.6
     - +31.1
     - +88.3
     - -46.4 !
     - +58.2
     - -
   * - ``ff_rc_low_1.8V_-40C``
     - +450.6
     - +306.7
     - +383.5
     - +35.9
     - +77.1
     - +30.1
     - +60.3
     - -396.4 !
     - +65.9
     - +1328.0
   * - ``ff_rc_low_1.8V_27C``
     - +217.4
     - +252.3
     - +224.4
     - +44.6
     - +74.4
     - +34.0
     - +73.3
     - -233.4 !
     - +94.3
     - -
   * - ``ff_rc_low_1.8V_125C``
     - +78.6
     - +78.6
     - +48.6
     - +85.4
     - +67.6
     - +23.0
     - +85.7
     - -78.6 !
     - +89.3
     - -
   * - ``ff_rc_low_1.98V_-40C``
     - +534.9
     - +383.1
     - +412.3
     - +28.1
     - +77.1
     - +15.8
     - +52.9
     - -489.2 !
     - +59.9
     - +1532.6
   * - ``ff_rc_low_1.98V_27C``
     - +258.9
     - +324.4
     - +247.1
     - +38.4
     - +74.4
     - +23.3
     - +68.3
     - -295.7 !
     - +87.3
     - -
   * - ``ff_rc_low_1.98V_125C``
     - +95.2
     - +145.3
     - +66.4
     - +76.9
     - +67.6
     - +15.2
     - +82.8
     - -115.3 !
     - +99.0
     - -
