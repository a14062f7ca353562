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
     - offset fraction
     - inversion
   * - ``tt_1.62V_-40C``
     - 0.737
     - 1.13
     - 460
     - 0.193
     - 1.15
     - 0.486
     - 0.925
     - 0.358
     - 0.992
     - 377
     - 275
     - 4.28
     - 0.535 !
     - 9.1
   * - ``tt_1.62V_27C``
     - 0.744
     - 0.64
     - 218
     - 0.168
     - 1.05
     - 0.436
     - 0.75
     - 0.396
     - 0.986
     - 368
     - 271
     - 2.94
     - 0.367 !
     - 12.3
   * - ``tt_1.62V_125C``
     - 0.779
     - 0.351
     - 74.3
     - 0.169
     - 0.818
     - 0.276
     - 0.413
     - 0.519
     - 0.968
     - 350
     - 319
     - 1.77
     - 0.221 !
     - 17.2
   * - ``tt_1.8V_-40C``
     - 0.745
     - 1.33
     - 563
     - 0.217
     - 1.3
     - 0.629
     - 1.06
     - 0.307
     - 1.02
     - 377
     - 336
     - 5.18
     - 0.647 !
     - 10.3
   * - ``tt_1.8V_27C``
     - 0.751
     - 0.742
     - 269
     - 0.18
     - 1.19
     - 0.584
     - 0.891
     - 0.365
     - 1.01
     - 368
     - 316
     - 3.58
     - 0.447 !
     - 13.3
   * - ``tt_1.8V_125C``
     - 0.783
     - 0.392
     - 94.7
     - 0.173
     - 0.979
     - 0.437
     - 0.571
     - 0.502
     - 1
     - 350
     - 347
     - 2.22
     - 0.277 !
     - 17.7
   * - ``tt_1.98V_-40C``
     - 0.755
     - 1.53
     - 662
     - 0.247
     - 1.43
     - 0.765
     - 1.19
     - 0.253
     - 1.04
     - 377
     - 403
     - 6.08
     - 0.76 !
     - 11.8
   * - ``tt_1.98V_27C``
     - 0.76
     - 0.841
     - 318
     - 0.196
     - 1.34
     - 0.726
     - 1.02
     - 0.333
     - 1.04
     - 368
     - 367
     - 4.24
     - 0.529 !
     - 14.6
   * - ``tt_1.98V_125C``
     - 0.789
     - 0.431
     - 114
     - 0.179
     - 1.13
     - 0.59
     - 0.718
     - 0.486
     - 1.03
     - 350
     - 381
     - 2.67
     - 0.334 !
     - 18.5
   * - ``ss_1.62V_-40C``
     - 0.768
     - 0.943
     - 368
     - 0.189
     - 1.13
     - 0.432
     - 0.883
     - 0.419
     - 1.02
     - 374
     - 261
     - 3.64
     - 0.455 !
     - 10.8
   * - ``ss_1.62V_27C``
     - 0.782
     - 0.533
     - 165
     - 0.164
     - 0.998
     - 0.364
     - 0.682
     - 0.465
     - 1.01
     - 365
     - 272
     - 2.43
     - 0.304 !
     - 14.9
   * - ``ss_1.62V_125C``
     - 0.839
     - 0.292
     - 45
     - 0.174
     - 0.706
     - 0.139
     - 0.26
     - 0.645
     - 0.997
     - 347
     - 355
     - 1.33
     - 0.166 !
     - 22.1
   * - ``ss_1.8V_-40C``
     - 0.776
     - 1.12
     - 455
     - 0.211
     - 1.27
     - 0.575
     - 1.02
     - 0.377
     - 1.04
     - 374
     - 315
     - 4.43
     - 0.554 !
     - 12.1
   * - ``ss_1.8V_27C``
     - 0.79
     - 0.619
     - 208
     - 0.175
     - 1.15
     - 0.511
     - 0.822
     - 0.443
     - 1.04
     - 365
     - 312
     - 2.99
     - 0.374 !
     - 16.1
   * - ``ss_1.8V_125C``
     - 0.841
     - 0.326
     - 62.1
     - 0.176
     - 0.872
     - 0.305
     - 0.424
     - 0.63
     - 1.03
     - 347
     - 376
     - 1.72
     - 0.215 !
     - 22.5
   * - ``ss_1.98V_-40C``
     - 0.786
     - 1.29
     - 539
     - 0.239
     - 1.4
     - 0.71
     - 1.14
     - 0.333
     - 1.06
     - 374
     - 375
     - 5.22
     - 0.653 !
     - 13.8
   * - ``ss_1.98V_27C``
     - 0.799
     - 0.702
     - 249
     - 0.189
     - 1.28
     - 0.65
     - 0.952
     - 0.421
     - 1.07
     - 365
     - 358
     - 3.56
     - 0.445 !
     - 17.5
   * - ``ss_1.98V_125C``
     - 0.847
     - 0.359
     - 78.5
     - 0.181
     - 1.03
     - 0.458
     - 0.571
     - 0.622
     - 1.06
     - 347
     - 406
     - 2.11
     - 0.264 !
     - 23.3
   * - ``ff_1.62V_-40C``
     - 0.708
     - 1.33
     - 562
     - 0.195
     - 1.18
     - 0.534
     - 0.961
     - 0.298
     - 0.966
     - 380
     - 294
     - 4.95
     - 0.619 !
     - 7.76
   * - ``ff_1.62V_27C``
     - 0.709
     - 0.759
     - 277
     - 0.172
     - 1.08
     - 0.498
     - 0.805
     - 0.331
     - 0.959
     - 371
     - 277
     - 3.46
     - 0.433 !
     - 10.3
   * - ``ff_1.62V_125C``
     - 0.73
     - 0.417
     - 107
     - 0.168
     - 0.897
     - 0.38
     - 0.524
     - 0.421
     - 0.94
     - 353
     - 300
     - 2.21
     - 0.276 !
     - 13.8
   * - ``ff_1.8V_-40C``
     - 0.716
     - 1.57
     - 682
     - 0.222
     - 1.32
     - 0.678
     - 1.1
     - 0.236
     - 0.989
     - 380
     - 361
     - 5.96
     - 0.745 !
     - 8.82
   * - ``ff_1.8V_27C``
     - 0.716
     - 0.879
     - 337
     - 0.185
     - 1.23
     - 0.648
     - 0.947
     - 0.292
     - 0.986
     - 371
     - 327
     - 4.19
     - 0.524 !
     - 11.2
   * - ``ff_1.8V_125C``
     - 0.734
     - 0.465
     - 131
     - 0.173
     - 1.06
     - 0.54
     - 0.68
     - 0.398
     - 0.973
     - 353
     - 333
     - 2.72
     - 0.34 !
     - 14.3
   * - ``ff_1.98V_-40C`` (smallest margin, offset_fraction)
     - 0.725
     - 1.81
     - 797
     - 0.256
     - 1.46
     - 0.813
     - 1.22
     - 0.172
     - 1.01
     - 380
     - 436
     - 6.97
     - 0.872 !
     - 10.2
   * - ``ff_1.98V_27C``
     - 0.725
     - 0.995
     - 394
     - 0.202
     - 1.38
     - 0.791
     - 1.08
     - 0.25
     - 1.01
     - 371
     - 383
     - 4.94
     - 0.617 !
     - 12.3
   * - ``ff_1.98V_125C``
     - 0.74
     - 0.512
     - 155
     - 0.18
     - 1.21
     - 0.694
     - 0.828
     - 0.374
     - 1
     - 353
     - 371
     - 3.25
     - 0.406 !
     - 15
   * - ``sf_1.62V_-40C``
     - 0.703
     - 1.19
     - 493
     - 0.19
     - 1.16
     - 0.522
     - 0.931
     - 0.31
     - 0.959
     - 382
     - 287
     - 4.53
     - 0.566 !
     - 9
   * - ``sf_1.62V_27C``
     - 0.709
     - 0.675
     - 235
     - 0.165
     - 1.05
     - 0.476
     - 0.76
     - 0.349
     - 0.952
     - 373
     - 278
     - 3.12
     - 0.39 !
     - 12
   * - ``sf_1.62V_125C``
     - 0.74
     - 0.367
     - 82.5
     - 0.166
     - 0.836
     - 0.328
     - 0.438
     - 0.465
     - 0.934
     - 355
     - 317
     - 1.92
     - 0.24 !
     - 16.5
   * - ``sf_1.8V_-40C``
     - 0.712
     - 1.41
     - 600
     - 0.214
     - 1.3
     - 0.664
     - 1.07
     - 0.256
     - 0.982
     - 382
     - 350
     - 5.45
     - 0.682 !
     - 10.2
   * - ``sf_1.8V_27C``
     - 0.716
     - 0.78
     - 288
     - 0.178
     - 1.2
     - 0.624
     - 0.9
     - 0.316
     - 0.98
     - 373
     - 325
     - 3.78
     - 0.473 !
     - 13
   * - ``sf_1.8V_125C``
     - 0.744
     - 0.41
     - 104
     - 0.17
     - 0.995
     - 0.487
     - 0.594
     - 0.447
     - 0.967
     - 355
     - 347
     - 2.38
     - 0.297 !
     - 17
   * - ``sf_1.98V_-40C``
     - 0.722
     - 1.61
     - 702
     - 0.246
     - 1.43
     - 0.798
     - 1.19
     - 0.199
     - 1
     - 382
     - 420
     - 6.38
     - 0.798 !
     - 11.7
   * - ``sf_1.98V_27C``
     - 0.725
     - 0.883
     - 339
     - 0.193
     - 1.34
     - 0.765
     - 1.03
     - 0.281
     - 1.01
     - 373
     - 378
     - 4.46
     - 0.558 !
     - 14.3
   * - ``sf_1.98V_125C``
     - 0.751
     - 0.451
     - 124
     - 0.177
     - 1.15
     - 0.639
     - 0.739
     - 0.429
     - 0.999
     - 355
     - 383
     - 2.85
     - 0.356 !
     - 17.8
   * - ``fs_1.62V_-40C``
     - 0.771
     - 1.06
     - 428
     - 0.196
     - 1.15
     - 0.449
     - 0.92
     - 0.406
     - 1.02
     - 372
     - 265
     - 4.04
     - 0.505 !
     - 9.23
   * - ``fs_1.62V_27C``
     - 0.779
     - 0.606
     - 201
     - 0.17
     - 1.04
     - 0.395
     - 0.74
     - 0.443
     - 1.02
     - 363
     - 266
     - 2.75
     - 0.344 !
     - 12.6
   * - ``fs_1.62V_125C``
     - 0.819
     - 0.335
     - 66.4
     - 0.172
     - 0.798
     - 0.222
     - 0.387
     - 0.574
     - 1
     - 345
     - 322
     - 1.63
     - 0.203 !
     - 18
   * - ``fs_1.8V_-40C``
     - 0.779
     - 1.26
     - 526
     - 0.22
     - 1.29
     - 0.593
     - 1.06
     - 0.358
     - 1.05
     - 372
     - 322
     - 4.91
     - 0.613 !
     - 10.4
   * - ``fs_1.8V_27C``
     - 0.786
     - 0.705
     - 250
     - 0.182
     - 1.19
     - 0.543
     - 0.881
     - 0.415
     - 1.05
     - 363
     - 309
     - 3.38
     - 0.422 !
     - 13.6
   * - ``fs_1.8V_125C``
     - 0.822
     - 0.375
     - 86.2
     - 0.175
     - 0.962
     - 0.386
     - 0.547
     - 0.557
     - 1.04
     - 345
     - 347
     - 2.06
     - 0.258 !
     - 18.4
   * - ``fs_1.98V_-40C``
     - 0.788
     - 1.45
     - 622
     - 0.249
     - 1.43
     - 0.73
     - 1.18
     - 0.307
     - 1.07
     - 372
     - 387
     - 5.78
     - 0.723 !
     - 11.8
   * - ``fs_1.98V_27C``
     - 0.795
     - 0.8
     - 297
     - 0.198
     - 1.33
     - 0.686
     - 1.01
     - 0.385
     - 1.07
     - 363
     - 358
     - 4.01
     - 0.501 !
     - 14.8
   * - ``fs_1.98V_125C``
     - 0.828
     - 0.413
     - 105
     - 0.182
     - 1.12
     - 0.539
     - 0.695
     - 0.543
     - 1.07
     - 345
     - 380
     - 2.5
     - 0.313 !
     - 19.2
   * - ``ss_rc_high_1.62V_-40C``
     - 0.744
     - 1.18
     - 488
     - 0.194
     - 1.16
     - 0.47
     - 0.945
     - 0.383
     - 0.996
     - 299
     - 236
     - 4.27
     - 0.534 !
     - 7.71
   * - ``ss_rc_high_1.62V_27C``
     - 0.747
     - 0.681
     - 238
     - 0.17
     - 1.06
     - 0.425
     - 0.779
     - 0.411
     - 0.989
     - 292
     - 231
     - 2.95
     - 0.369 !
     - 10.5
   * - ``ss_rc_high_1.62V_125C``
     - 0.771
     - 0.38
     - 89.1
     - 0.168
     - 0.854
     - 0.287
     - 0.477
     - 0.505
     - 0.969
     - 277
     - 265
     - 1.84
     - 0.229 !
     - 14.4
   * - ``ss_rc_high_1.8V_-40C``
     - 0.751
     - 1.41
     - 600
     - 0.218
     - 1.31
     - 0.615
     - 1.08
     - 0.33
     - 1.02
     - 299
     - 288
     - 5.19
     - 0.648 !
     - 8.68
   * - ``ss_rc_high_1.8V_27C``
     - 0.753
     - 0.793
     - 294
     - 0.182
     - 1.21
     - 0.575
     - 0.923
     - 0.378
     - 1.02
     - 292
     - 270
     - 3.61
     - 0.451 !
     - 11.4
   * - ``ss_rc_high_1.8V_125C``
     - 0.774
     - 0.427
     - 112
     - 0.172
     - 1.02
     - 0.45
     - 0.636
     - 0.486
     - 1
     - 277
     - 289
     - 2.29
     - 0.286 !
     - 14.8
   * - ``ss_rc_high_1.98V_-40C``
     - 0.76
     - 1.62
     - 707
     - 0.249
     - 1.45
     - 0.754
     - 1.21
     - 0.274
     - 1.04
     - 299
     - 346
     - 6.11
     - 0.764 !
     - 9.9
   * - ``ss_rc_high_1.98V_27C``
     - 0.761
     - 0.901
     - 348
     - 0.198
     - 1.35
     - 0.719
     - 1.06
     - 0.343
     - 1.04
     - 292
     - 314
     - 4.28
     - 0.535 !
     - 12.4
   * - ``ss_rc_high_1.98V_125C``
     - 0.78
     - 0.471
     - 134
     - 0.178
     - 1.17
     - 0.604
     - 0.785
     - 0.467
     - 1.03
     - 277
     - 319
     - 2.76
     - 0.345 !
     - 15.5
   * - ``ff_rc_low_1.62V_-40C``
     - 0.737
     - 1
     - 399
     - 0.188
     - 1.13
     - 0.489
     - 0.887
     - 0.348
     - 0.993
     - 492
     - 328
     - 4.08
     - 0.51 !
     - 11.7
   * - ``ff_rc_low_1.62V_27C``
     - 0.753
     - 0.561
     - 179
     - 0.164
     - 1.01
     - 0.425
     - 0.688
     - 0.402
     - 0.989
     - 481
     - 332
     - 2.75
     - 0.343 !
     - 15.8
   * - ``ff_rc_low_1.62V_125C``
     - 0.814
     - 0.3
     - 48.9
     - 0.174
     - 0.724
     - 0.207
     - 0.267
     - 0.591
     - 0.975
     - 457
     - 421
     - 1.52
     - 0.19 !
     - 23.3
   * - ``ff_rc_low_1.8V_-40C``
     - 0.747
     - 1.18
     - 486
     - 0.212
     - 1.27
     - 0.63
     - 1.02
     - 0.301
     - 1.02
     - 492
     - 398
     - 4.92
     - 0.615 !
     - 13.3
   * - ``ff_rc_low_1.8V_27C``
     - 0.761
     - 0.647
     - 221
     - 0.176
     - 1.16
     - 0.571
     - 0.825
     - 0.377
     - 1.02
     - 481
     - 384
     - 3.35
     - 0.418 !
     - 17.1
   * - ``ff_rc_low_1.8V_125C``
     - 0.817
     - 0.334
     - 65.9
     - 0.177
     - 0.887
     - 0.369
     - 0.427
     - 0.576
     - 1.01
     - 457
     - 450
     - 1.94
     - 0.243 !
     - 23.8
   * - ``ff_rc_low_1.98V_-40C``
     - 0.758
     - 1.35
     - 571
     - 0.241
     - 1.41
     - 0.761
     - 1.14
     - 0.254
     - 1.04
     - 492
     - 475
     - 5.77
     - 0.721 !
     - 15.2
   * - ``ff_rc_low_1.98V_27C``
     - 0.771
     - 0.731
     - 263
     - 0.191
     - 1.29
     - 0.708
     - 0.953
     - 0.353
     - 1.05
     - 481
     - 443
     - 3.96
     - 0.495 !
     - 18.7
   * - ``ff_rc_low_1.98V_125C``
     - 0.823
     - 0.367
     - 82.6
     - 0.183
     - 1.04
     - 0.52
     - 0.571
     - 0.567
     - 1.04
     - 457
     - 488
     - 2.37
     - 0.296 !
     - 24.7

The grid has 63 points, 63 with a missed limit, 64 margins under 10 %, smallest margin offset_fraction -1120.6 % at ff_1.98V_-40C. The margins of each point, in % of each limit, are below (! marks one under 10 %).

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
     - +460.4
     - +277.5
     - +404.4
     - +32.6
     - +79.4
     - +47.4
     - +40.1
     - -649.1 !
     - +38.9
     - +810.3
   * - ``tt_1.62V_27C``
     - +218.2
     - +249.0
     - +253.5
     - +35.6
     - +75.2
     - +48.1
     - +58.9
     - -413.6 !
     - +98.1
     - -
   * - ``tt_1.62V_125C``
     - +74.3
     - +157.6
     - +102.2
     - +50.0
     - +66.5
     - +40.2
     - +75.2
     - -209.9 !
     - +79.0
     - -
   * - ``tt_1.8V_-40C``
     - +562.7
     - +359.5
     - +447.8
     - +24.1
     - +79.4
     - +37.4
     - +27.5
     - -806.1 !
     - +36.7
     - +927.7
   * - ``tt_1.8V_27C``
     - +268.9
     - +333.7
     - +294.0
     - +28.5
     - +75.2
     - +40.6
     - +49.9
     - -526.1 !
     - +92.9
     - -
   * - ``tt_1.8V_125C``
     - +94.7
     - +249.8
     - +140.0
     - +41.5
     - +66.5
     - +35.5
     - +69.0
     - -288.0 !
     - +84.6
     - -
   * - ``tt_1.98V_-40C``
     - +661.6
     - +437.0
     - +481.4
     - +17.5
     - +79.4
     - +26.2
     - +14.9
     - -964.2 !
     - +35.2
     - +1076.6
   * - ``tt_1.98V_27C``
     - +318.0
     - +414.7
     - +328.4
     - +23.0
     - +75.2
     - +32.1
     - +40.7
     - -641.1 !
     - +89.1
     - -
   * - ``tt_1.98V_125C``
     - +114.4
     - +337.0
     - +173.4
     - +35.4
     - +66.5
     - +29.9
     - +62.6
     - -368.1 !
     - +88.5
     - -
   * - ``ss_1.62V_-40C``
     - +368.4
     - +247.1
     - +365.4
     - +39.1
     - +77.9
     - +49.8
     - +49.0
     - -537.4 !
     - +54.9
     - +979.7
   * - ``ss_1.62V_27C``
     - +165.1
     - +207.9
     - +216.0
     - +43.6
     - +73.7
     - +48.0
     - +65.9
     - -325.9 !
     - +96.6
     - -
   * - ``ss_1.62V_125C``
     - +45.0
     - +79.4
     - +58.2
     - +69.1
     - +65.0
     - +34.1
     - +81.4
     - -132.5 !
     - +84.9
     - -
   * - ``ss_1.8V_-40C``
     - +455.3
     - +328.6
     - +407.2
     - +30.3
     - +77.9
     - +40.8
     - +38.0
     - -675.1 !
     - +50.9
     - +1111.5
   * - ``ss_1.8V_27C``
     - +207.7
     - +291.9
     - +254.1
     - +35.9
     - +73.7
     - +41.3
     - +58.1
     - -423.5 !
     - +96.9
     - -
   * - ``ss_1.8V_125C``
     - +62.1
     - +174.1
     - +94.5
     - +56.9
     - +65.0
     - +30.6
     - +75.9
     - -201.0 !
     - +85.8
     - -
   * - ``ss_1.98V_-40C``
     - +538.9
     - +405.5
     - +439.9
     - +23.6
     - +77.9
     - +30.8
     - +26.9
     - -813.7 !
     - +48.5
     - +1277.6
   * - ``ss_1.98V_27C``
     - +249.0
     - +371.6
     - +286.3
     - +30.1
     - +73.7
     - +33.6
     - +50.2
     - -522.9 !
     - +92.2
     - -
   * - ``ss_1.98V_125C``
     - +78.5
     - +261.7
     - +126.0
     - +48.9
     - +65.0
     - +25.7
     - +70.4
     - -270.1 !
     - +90.7
     - -
   * - ``ff_1.62V_-40C``
     - +562.4
     - +305.0
     - +441.7
     - +26.4
     - +81.1
     - +44.4
     - +30.7
     - -766.5 !
     - +20.5
     - +675.8
   * - ``ff_1.62V_27C``
     - +277.3
     - +284.6
     - +288.8
     - +28.7
     - +76.8
     - +47.2
     - +51.6
     - -505.5 !
     - +90.9
     - -
   * - ``ff_1.62V_125C``
     - +107.1
     - +217.3
     - +140.6
     - +37.8
     - +68.1
     - +43.3
     - +69.1
     - -286.5 !
     - +78.9
     - -
   * - ``ff_1.8V_-40C``
     - +681.6
     - +387.3
     - +486.3
     - +18.1
     - +81.1
     - +33.1
     - +16.5
     - -943.2 !
     - +19.2
     - +781.8
   * - ``ff_1.8V_27C``
     - +336.6
     - +370.0
     - +331.5
     - +22.0
     - +76.8
     - +38.8
     - +41.3
     - -633.5 !
     - +86.5
     - -
   * - ``ff_1.8V_125C``
     - +131.3
     - +308.7
     - +180.4
     - +31.0
     - +68.1
     - +37.8
     - +62.0
     - -375.6 !
     - +83.8
     - -
   * - ``ff_1.98V_-40C``
     - +797.0
     - +464.6
     - +519.7
     - +11.6
     - +81.1
     - +20.7
     - +2.4 !
     - -1120.6 !
     - +16.3
     - +919.0
   * - ``ff_1.98V_27C``
     - +394.4
     - +451.8
     - +367.6
     - +16.7
     - +76.8
     - +29.5
     - +30.8
     - -764.5 !
     - +83.3
     - -
   * - ``ff_1.98V_125C``
     - +154.6
     - +396.7
     - +216.4
     - +25.7
     - +68.1
     - +31.5
     - +54.6
     - -468.0 !
     - +86.8
     - -
   * - ``sf_1.62V_-40C``
     - +493.4
     - +298.2
     - +409.6
     - +27.4
     - +81.8
     - +45.5
     - +36.6
     - -692.1 !
     - +34.8
     - +800.0
   * - ``sf_1.62V_27C``
     - +235.4
     - +272.1
     - +259.1
     - +30.4
     - +77.6
     - +47.0
     - +56.3
     - -445.9 !
     - +96.0
     - -
   * - ``sf_1.62V_125C``
     - +82.5
     - +187.3
     - +110.1
     - +42.9
     - +68.8
     - +40.4
     - +73.2
     - -235.4 !
     - +79.6
     - -
   * - ``sf_1.8V_-40C``
     - +599.6
     - +379.7
     - +452.2
     - +19.5
     - +81.8
     - +35.0
     - +23.7
     - -854.2 !
     - +31.7
     - +920.1
   * - ``sf_1.8V_27C``
     - +287.8
     - +356.6
     - +299.5
     - +23.9
     - +77.6
     - +39.2
     - +47.0
     - -562.2 !
     - +90.8
     - -
   * - ``sf_1.8V_125C``
     - +103.7
     - +278.5
     - +147.8
     - +35.6
     - +68.8
     - +35.5
     - +66.7
     - -315.9 !
     - +84.9
     - -
   * - ``sf_1.98V_-40C``
     - +702.5
     - +456.2
     - +484.2
     - +13.5
     - +81.8
     - +23.3
     - +10.7
     - -1016.9 !
     - +28.4
     - +1074.7
   * - ``sf_1.98V_27C``
     - +338.8
     - +437.1
     - +333.4
     - +18.9
     - +77.6
     - +30.4
     - +37.5
     - -681.0 !
     - +86.8
     - -
   * - ``sf_1.98V_125C``
     - +124.3
     - +365.4
     - +181.3
     - +30.2
     - +68.8
     - +29.5
     - +60.1
     - -398.8 !
     - +88.5
     - -
   * - ``fs_1.62V_-40C``
     - +427.8
     - +256.5
     - +398.8
     - +38.1
     - +77.2
     - +49.2
     - +43.5
     - -606.8 !
     - +43.0
     - +823.4
   * - ``fs_1.62V_27C``
     - +201.3
     - +225.5
     - +247.5
     - +41.2
     - +73.0
     - +49.0
     - +61.4
     - -382.1 !
     - +99.3
     - -
   * - ``fs_1.62V_125C``
     - +66.4
     - +127.0
     - +93.9
     - +57.9
     - +64.3
     - +39.7
     - +77.2
     - -184.6 !
     - +79.1
     - -
   * - ``fs_1.8V_-40C``
     - +526.2
     - +338.9
     - +442.9
     - +28.8
     - +77.2
     - +39.6
     - +31.3
     - -758.8 !
     - +41.3
     - +938.8
   * - ``fs_1.8V_27C``
     - +250.1
     - +310.5
     - +288.1
     - +33.3
     - +73.0
     - +41.9
     - +52.7
     - -490.7 !
     - +94.9
     - -
   * - ``fs_1.8V_125C``
     - +86.2
     - +220.3
     - +131.9
     - +47.9
     - +64.3
     - +35.4
     - +71.2
     - -260.6 !
     - +84.1
     - -
   * - ``fs_1.98V_-40C``
     - +621.6
     - +417.1
     - +477.8
     - +21.7
     - +77.2
     - +28.9
     - +19.0
     - -912.0 !
     - +40.9
     - +1083.6
   * - ``fs_1.98V_27C``
     - +297.4
     - +391.8
     - +322.7
     - +27.2
     - +73.0
     - +33.7
     - +43.8
     - -602.0 !
     - +91.1
     - -
   * - ``fs_1.98V_125C``
     - +105.1
     - +308.0
     - +165.3
     - +40.9
     - +64.3
     - +30.0
     - +65.0
     - -338.1 !
     - +88.5
     - -
   * - ``ss_rc_high_1.62V_-40C``
     - +488.0
     - +268.4
     - +434.1
     - +35.4
     - +42.3
     - +54.1
     - +40.2
     - -647.7 !
     - +23.3
     - +671.4
   * - ``ss_rc_high_1.62V_27C``
     - +238.4
     - +242.8
     - +277.6
     - +37.4
     - +38.9
     - +54.8
     - +58.7
     - -416.5 !
     - +93.2
     - -
   * - ``ss_rc_high_1.62V_125C``
     - +89.1
     - +164.3
     - +126.1
     - +48.2
     - +31.9
     - +49.2
     - +74.3
     - -221.3 !
     - +76.7
     - -
   * - ``ss_rc_high_1.8V_-40C``
     - +599.8
     - +351.6
     - +481.4
     - +26.3
     - +42.3
     - +45.3
     - +27.4
     - -807.5 !
     - +23.2
     - +768.0
   * - ``ss_rc_high_1.8V_27C``
     - +294.0
     - +328.6
     - +321.4
     - +29.7
     - +38.9
     - +48.4
     - +49.5
     - -531.1 !
     - +88.6
     - -
   * - ``ss_rc_high_1.8V_125C``
     - +112.1
     - +257.0
     - +166.7
     - +39.8
     - +31.9
     - +45.2
     - +67.9
     - -301.0 !
     - +82.6
     - -
   * - ``ss_rc_high_1.98V_-40C``
     - +707.4
     - +430.6
     - +519.0
     - +19.1
     - +42.3
     - +35.6
     - +14.5
     - -968.9 !
     - +24.4
     - +890.0
   * - ``ss_rc_high_1.98V_27C``
     - +347.9
     - +411.0
     - +359.0
     - +23.8
     - +38.9
     - +41.0
     - +40.1
     - -648.6 !
     - +85.7
     - -
   * - ``ss_rc_high_1.98V_125C``
     - +134.0
     - +345.3
     - +203.0
     - +33.6
     - +31.9
     - +40.2
     - +61.3
     - -383.2 !
     - +86.6
     - -
   * - ``ff_rc_low_1.62V_-40C``
     - +398.6
     - +279.5
     - +358.1
     - +31.2
     - +134.3
     - +38.6
     - +42.9
     - -613.9 !
     - +58.2
     - +1072.2
   * - ``ff_rc_low_1.62V_27C``
     - +178.6
     - +243.1
     - +213.3
     - +36.1
     - +129.0
     - +38.0
     - +61.6
     - -380.5 !
     - +97.3
     - -
   * - ``ff_rc_low_1.62V_125C``
     - +48.9
     - +118.1
     - +58.5
     - +60.5
     - +117.8
     - +23.2
     - +78.7
     - -166.5 !
     - +84.8
     - -
   * - ``ff_rc_low_1.8V_-40C``
     - +486.4
     - +359.8
     - +396.5
     - +23.4
     - +134.3
     - +27.0
     - +31.1
     - -761.2 !
     - +53.1
     - +1225.6
   * - ``ff_rc_low_1.8V_27C``
     - +221.5
     - +326.1
     - +249.4
     - +29.5
     - +129.0
     - +29.4
     - +53.2
     - -485.5 !
     - +96.5
     - -
   * - ``ff_rc_low_1.8V_125C``
     - +65.9
     - +211.1
     - +92.9
     - +50.1
     - +117.8
     - +18.4
     - +72.8
     - -239.9 !
     - +88.5
     - -
   * - ``ff_rc_low_1.98V_-40C``
     - +571.0
     - +435.0
     - +425.4
     - +17.4
     - +134.3
     - +14.1
     - +19.3
     - -908.9 !
     - +48.7
     - +1420.7
   * - ``ff_rc_low_1.98V_27C``
     - +263.2
     - +404.8
     - +279.4
     - +24.4
     - +129.0
     - +19.5
     - +44.6
     - -592.4 !
     - +91.7
     - -
   * - ``ff_rc_low_1.98V_125C``
     - +82.6
     - +297.2
     - +122.6
     - +43.3
     - +117.8
     - +12.0
     - +66.9
     - -314.0 !
     - +92.7
     - -
