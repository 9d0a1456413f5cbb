Crossings of the specification's ranges
=======================================

Written by ``python3 -m tiles.logamp.studies.crossings_doc`` from the results in
``doc/studies/crossings/<kit>.json`` that ``python3 -m tiles.logamp.studies.crossings_study``
writes (both through ``make -C doc/studies/crossings KIT=<kit>``); do not edit.

The locked corners sample part of the space over which the specification binds. The study
runs the amplifier's core and AC benches at every crossing of it: the five process sections
against both supply extremes, −40 and 125 °C, and every passive corner that the kit composes
(SKY130 typical, low and high; SG13G2 typ, bcs and wcs), 60 crossings a kit. The runs are
signoff's own (``signoff sim``) on a scratch configuration that includes nothing locked: the
project's library, bench values and benches, the crossings as its only corners, the locked
tt corner's bench parameters. A crossing's name is process, passives, temperature (cold,
hot) and supply (low, high).

At the three crossings where the least margin over the binding rows, as a share of each
limit, is smallest, both benches run again with the input common mode 50 mV above and below
the design's. At the crossing where conformity is worst at minimum supply, the core bench
runs the 40 fixed-seed mismatch samples of the yield row. Each kit's worst crossing for each
binding row is a corner of its project configuration in CI, unless a locked corner is that
crossing already.

The results record the sha256 of every input that sets the figures; a test in ``make test``
fails when one no longer matches, so a new sizing, a deck or measurement change re-runs the
study. The grid itself (tiles/logamp/studies/crossings.py) is not among the hashed inputs.
On SKY130 the study moves to the extracted netlist when the layout lands: the study stops
while the configuration names a layout and the extracted netlist is not among its inputs.

SKY130
------

Run at 2648e8d: 60 crossings, each with the core and AC benches on the schematic.

.. list-table:: SKY130: the worst crossing of each binding row
   :header-rows: 1
   :widths: 22 14 10 18 16 20

   * - row
     - limit
     - worst
     - range over the crossings
     - margin (share of the limit)
     - at
   * - conformity
     - at most 2 dB
     - 0.745
     - 0.401 to 0.745
     - 1.255 (63%)
     - ``ss_low_hot_low``
   * - slope ratio
     - 0.85 to 1.15
     - 1.0463
     - 0.9899 to 1.0463
     - 0.1037 (69%)
     - ``sf_low_hot_high``
   * - bandwidth
     - at least 100 MHz
     - 131.1
     - 131.1 to 190.2
     - 31.1 (31%)
     - ``fs_high_hot_low``
   * - phase spread among carrying paths
     - at most 20 deg
     - 3.56
     - 1.09 to 3.56
     - 16.44 (82%)
     - ``sf_high_hot_low``
   * - supply current
     - at most 4 mA
     - 1.844
     - 1.013 to 1.844
     - 2.156 (54%)
     - ``ss_low_hot_high``

No crossing spreads the carrying paths' phases over the 10° budget.

.. list-table:: SKY130: input common mode moved at the three crossings of least margin
   :header-rows: 1

   * - crossing
     - shift (mV)
     - vicm (V)
     - conformity (dB)
     - slope ratio
     - bandwidth (MHz)
     - phase (deg)
     - current (mA)
   * - ``fs_high_hot_low``
     - -50
     - 1.150
     - 0.395
     - 1.0121
     - 131.1
     - 3.33
     - 1.234
   * - ``fs_high_hot_low``
     - 0
     - 1.200
     - 0.418
     - 1.0090
     - 131.1
     - 3.22
     - 1.237
   * - ``fs_high_hot_low``
     - +50
     - 1.250
     - 0.450
     - 1.0069
     - 131.1
     - 3.10
     - 1.239
   * - ``ff_high_hot_low``
     - -50
     - 1.150
     - 0.398
     - 1.0153
     - 131.5
     - 2.98
     - 1.232
   * - ``ff_high_hot_low``
     - 0
     - 1.200
     - 0.428
     - 1.0132
     - 131.6
     - 3.13
     - 1.234
   * - ``ff_high_hot_low``
     - +50
     - 1.250
     - 0.446
     - 1.0117
     - 131.6
     - 3.26
     - 1.236
   * - ``fs_high_hot_high``
     - -50
     - 1.150
     - 0.327
     - 1.0272
     - 131.6
     - 2.64
     - 1.300
   * - ``fs_high_hot_high``
     - 0
     - 1.200
     - 0.401
     - 1.0236
     - 131.6
     - 2.54
     - 1.303
   * - ``fs_high_hot_high``
     - +50
     - 1.250
     - 0.436
     - 1.0211
     - 131.6
     - 2.43
     - 1.305

Mismatch yield at ``ss_low_hot_low`` (ss, low passives, 1.62 V, 125 °C), the crossing where conformity is worst at minimum supply: 40 of 40 fixed-seed samples meet the conformity row, the worst at 1.579 dB.

.. list-table:: SKY130: every crossing
   :header-rows: 1

   * - crossing
     - conformity (dB)
     - slope ratio
     - bandwidth (MHz)
     - phase (deg)
     - current (mA)
     - commit
   * - ``tt_typical_cold_low``
     - 0.580
     - 0.9986
     - 161.4
     - 1.38
     - 1.174
     - 2648e8d
   * - ``tt_typical_cold_high``
     - 0.473
     - 1.0153
     - 161.7
     - 1.32
     - 1.254
     - 2648e8d
   * - ``tt_typical_hot_low``
     - 0.467
     - 1.0195
     - 150.3
     - 2.50
     - 1.440
     - 2648e8d
   * - ``tt_typical_hot_high``
     - 0.440
     - 1.0337
     - 150.9
     - 2.54
     - 1.516
     - 2648e8d
   * - ``tt_low_cold_low``
     - 0.622
     - 1.0030
     - 188.0
     - 1.16
     - 1.403
     - 2648e8d
   * - ``tt_low_cold_high``
     - 0.524
     - 1.0192
     - 188.5
     - 1.09
     - 1.498
     - 2648e8d
   * - ``tt_low_hot_low``
     - 0.667
     - 1.0288
     - 175.5
     - 2.18
     - 1.734
     - 2648e8d
   * - ``tt_low_hot_high``
     - 0.454
     - 1.0431
     - 176.1
     - 2.17
     - 1.829
     - 2648e8d
   * - ``tt_high_cold_low``
     - 0.548
     - 0.9958
     - 140.9
     - 1.85
     - 1.018
     - 2648e8d
   * - ``tt_high_cold_high``
     - 0.436
     - 1.0131
     - 141.2
     - 1.54
     - 1.087
     - 2648e8d
   * - ``tt_high_hot_low``
     - 0.440
     - 1.0131
     - 132.2
     - 2.87
     - 1.241
     - 2648e8d
   * - ``tt_high_hot_high``
     - 0.422
     - 1.0272
     - 132.6
     - 1.51
     - 1.307
     - 2648e8d
   * - ``ss_typical_cold_low``
     - 0.606
     - 0.9980
     - 162.3
     - 2.00
     - 1.179
     - 2648e8d
   * - ``ss_typical_cold_high``
     - 0.502
     - 1.0146
     - 162.7
     - 1.54
     - 1.259
     - 2648e8d
   * - ``ss_typical_hot_low``
     - 0.524
     - 1.0203
     - 151.4
     - 2.20
     - 1.450
     - 2648e8d
   * - ``ss_typical_hot_high``
     - 0.438
     - 1.0345
     - 152.1
     - 2.52
     - 1.527
     - 2648e8d
   * - ``ss_low_cold_low``
     - 0.644
     - 1.0029
     - 189.3
     - 1.49
     - 1.411
     - 2648e8d
   * - ``ss_low_cold_high``
     - 0.549
     - 1.0189
     - 190.0
     - 1.09
     - 1.506
     - 2648e8d
   * - ``ss_low_hot_low``
     - 0.745
     - 1.0303
     - 176.6
     - 1.92
     - 1.747
     - 2648e8d
   * - ``ss_low_hot_high``
     - 0.522
     - 1.0448
     - 177.3
     - 1.88
     - 1.844
     - 2648e8d
   * - ``ss_high_cold_low``
     - 0.577
     - 0.9949
     - 141.8
     - 2.57
     - 1.021
     - 2648e8d
   * - ``ss_high_cold_high``
     - 0.467
     - 1.0120
     - 142.2
     - 2.06
     - 1.091
     - 2648e8d
   * - ``ss_high_hot_low``
     - 0.445
     - 1.0134
     - 132.9
     - 2.81
     - 1.249
     - 2648e8d
   * - ``ss_high_hot_high``
     - 0.431
     - 1.0276
     - 133.4
     - 2.17
     - 1.315
     - 2648e8d
   * - ``ff_typical_cold_low``
     - 0.548
     - 0.9995
     - 160.7
     - 1.68
     - 1.169
     - 2648e8d
   * - ``ff_typical_cold_high``
     - 0.438
     - 1.0164
     - 160.9
     - 1.65
     - 1.249
     - 2648e8d
   * - ``ff_typical_hot_low``
     - 0.443
     - 1.0192
     - 149.5
     - 2.89
     - 1.430
     - 2648e8d
   * - ``ff_typical_hot_high``
     - 0.431
     - 1.0332
     - 149.9
     - 1.74
     - 1.506
     - 2648e8d
   * - ``ff_low_cold_low``
     - 0.593
     - 1.0035
     - 186.9
     - 1.42
     - 1.396
     - 2648e8d
   * - ``ff_low_cold_high``
     - 0.491
     - 1.0197
     - 187.3
     - 1.40
     - 1.491
     - 2648e8d
   * - ``ff_low_hot_low``
     - 0.601
     - 1.0278
     - 174.6
     - 2.45
     - 1.721
     - 2648e8d
   * - ``ff_low_hot_high``
     - 0.441
     - 1.0420
     - 175.0
     - 2.76
     - 1.814
     - 2648e8d
   * - ``ff_high_cold_low``
     - 0.515
     - 0.9970
     - 140.2
     - 1.92
     - 1.014
     - 2648e8d
   * - ``ff_high_cold_high``
     - 0.401
     - 1.0146
     - 140.4
     - 1.91
     - 1.084
     - 2648e8d
   * - ``ff_high_hot_low``
     - 0.428
     - 1.0132
     - 131.6
     - 3.13
     - 1.234
     - 2648e8d
   * - ``ff_high_hot_high``
     - 0.405
     - 1.0272
     - 131.8
     - 1.57
     - 1.300
     - 2648e8d
   * - ``sf_typical_cold_low``
     - 0.582
     - 1.0045
     - 162.7
     - 1.74
     - 1.179
     - 2648e8d
   * - ``sf_typical_cold_high``
     - 0.472
     - 1.0203
     - 162.9
     - 1.76
     - 1.260
     - 2648e8d
   * - ``sf_typical_hot_low``
     - 0.469
     - 1.0238
     - 152.0
     - 3.02
     - 1.445
     - 2648e8d
   * - ``sf_typical_hot_high``
     - 0.461
     - 1.0374
     - 152.4
     - 3.20
     - 1.522
     - 2648e8d
   * - ``sf_low_cold_low``
     - 0.628
     - 1.0087
     - 189.9
     - 1.47
     - 1.409
     - 2648e8d
   * - ``sf_low_cold_high``
     - 0.527
     - 1.0237
     - 190.2
     - 1.72
     - 1.505
     - 2648e8d
   * - ``sf_low_hot_low``
     - 0.641
     - 1.0326
     - 177.2
     - 2.62
     - 1.740
     - 2648e8d
   * - ``sf_low_hot_high``
     - 0.470
     - 1.0463
     - 177.7
     - 3.07
     - 1.835
     - 2648e8d
   * - ``sf_high_cold_low``
     - 0.548
     - 1.0019
     - 142.2
     - 1.99
     - 1.022
     - 2648e8d
   * - ``sf_high_cold_high``
     - 0.432
     - 1.0184
     - 142.4
     - 1.98
     - 1.093
     - 2648e8d
   * - ``sf_high_hot_low``
     - 0.456
     - 1.0177
     - 133.4
     - 3.56
     - 1.246
     - 2648e8d
   * - ``sf_high_hot_high``
     - 0.435
     - 1.0312
     - 133.7
     - 1.89
     - 1.311
     - 2648e8d
   * - ``fs_typical_cold_low``
     - 0.575
     - 0.9930
     - 160.2
     - 2.35
     - 1.169
     - 2648e8d
   * - ``fs_typical_cold_high``
     - 0.470
     - 1.0106
     - 160.6
     - 1.87
     - 1.248
     - 2648e8d
   * - ``fs_typical_hot_low``
     - 0.493
     - 1.0158
     - 148.8
     - 2.29
     - 1.435
     - 2648e8d
   * - ``fs_typical_hot_high``
     - 0.406
     - 1.0305
     - 149.5
     - 2.14
     - 1.512
     - 2648e8d
   * - ``fs_low_cold_low``
     - 0.609
     - 0.9978
     - 186.3
     - 1.80
     - 1.397
     - 2648e8d
   * - ``fs_low_cold_high``
     - 0.513
     - 1.0149
     - 187.0
     - 1.37
     - 1.491
     - 2648e8d
   * - ``fs_low_hot_low``
     - 0.701
     - 1.0258
     - 174.0
     - 1.87
     - 1.728
     - 2648e8d
   * - ``fs_low_hot_high``
     - 0.489
     - 1.0407
     - 174.7
     - 1.87
     - 1.823
     - 2648e8d
   * - ``fs_high_cold_low``
     - 0.547
     - 0.9899
     - 139.7
     - 2.96
     - 1.013
     - 2648e8d
   * - ``fs_high_cold_high``
     - 0.437
     - 1.0081
     - 140.1
     - 2.42
     - 1.083
     - 2648e8d
   * - ``fs_high_hot_low``
     - 0.418
     - 1.0090
     - 131.1
     - 3.22
     - 1.237
     - 2648e8d
   * - ``fs_high_hot_high``
     - 0.401
     - 1.0236
     - 131.6
     - 2.54
     - 1.303
     - 2648e8d

.. list-table:: SKY130: the inputs that set the figures
   :header-rows: 1
   :widths: 40 60

   * - input
     - sha256
   * - ``sizing/sky130.toml``
     - ``74b1b8502d20ff99ad5679b9dc170e89f1c37a27eef3af141898c5ad39df1292``
   * - ``build/sky130/spice/logamp.spice``
     - ``0a6221e0e70577bb71ce19e53880ad9be4946945cd8f0a4f2e81b552e4aa594c``
   * - ``build/sky130/spice/logamp_bench.spice``
     - ``46de4f0689b5b9b5592f3bc83ccb8358b59d8481b14059f0f800a99749df43d2``
   * - ``benches/core.sp``
     - ``87faa839218beeb993932880330ee0f021bedfec7921126fccb2ee08e84c254d``
   * - ``benches/ac.sp``
     - ``8d5a53ee84d64e264821285b8860b3c5744907662aad91a8ebd57fcd1d55d7c9``
   * - ``tiles/measure.py``
     - ``8f0ef473277289d7be4eb5b324ad2521215ce03b0ca16d060070727fa69ce07a``
   * - ``tiles/logamp/post.py``
     - ``e9409e62e6c90f60bee9b06f0ba389d70ae56b0b9c344be880070942ac619273``
   * - ``signoff/logamp_sky130.limits.toml``
     - ``c169bdd717d025fa9589422f4b85ebbb5c0f67b60853147a9eef2c03a2657a81``

SG13G2
------

Run at 2648e8d: 60 crossings, each with the core and AC benches on the schematic.

.. list-table:: SG13G2: the worst crossing of each binding row
   :header-rows: 1
   :widths: 22 14 10 18 16 20

   * - row
     - limit
     - worst
     - range over the crossings
     - margin (share of the limit)
     - at
   * - conformity
     - at most 2 dB
     - 1.396
     - 0.498 to 1.396
     - 0.604 (30%)
     - ``ss_bcs_hot_low``
   * - slope ratio
     - 0.85 to 1.15
     - 1.0511
     - 0.9547 to 1.0511
     - 0.0989 (66%)
     - ``ss_wcs_hot_high``
   * - bandwidth
     - at least 100 MHz
     - 111.2
     - 111.2 to 154.5
     - 11.2 (11%)
     - ``ff_wcs_cold_high``
   * - phase spread among carrying paths
     - at most 20 deg
     - 16.97
     - 5.30 to 16.97
     - 3.03 (15%)
     - ``ff_wcs_hot_low``
   * - supply current
     - at most 4 mA
     - 2.403
     - 1.108 to 2.403
     - 1.597 (40%)
     - ``ff_bcs_hot_high``

.. list-table:: SG13G2: crossings over the 10° phase budget, at the level of largest spread
   :header-rows: 1
   :widths: 22 12 12 54

   * - crossing
     - spread (deg)
     - level (mV)
     - carrying paths: phase (share)
   * - ``ff_typ_hot_low``
     - 14.71
     - 325.2
     - path 1 -62.9° (0.74), path 2 -77.6° (0.16)
   * - ``ff_bcs_hot_low``
     - 12.41
     - 325.2
     - path 1 -57.9° (0.72), path 2 -70.4° (0.18)
   * - ``ff_wcs_hot_low``
     - 16.97
     - 325.2
     - path 1 -67.8° (0.75), path 2 -84.8° (0.15)

.. list-table:: SG13G2: input common mode moved at the three crossings of least margin
   :header-rows: 1

   * - crossing
     - shift (mV)
     - vicm (V)
     - conformity (dB)
     - slope ratio
     - bandwidth (MHz)
     - phase (deg)
     - current (mA)
   * - ``ff_wcs_cold_high``
     - -50
     - 0.600
     - 0.512
     - 0.9839
     - 110.5
     - 5.68
     - 1.519
   * - ``ff_wcs_cold_high``
     - 0
     - 0.650
     - 0.504
     - 0.9806
     - 111.2
     - 6.05
     - 1.531
   * - ``ff_wcs_cold_high``
     - +50
     - 0.700
     - 0.498
     - 0.9776
     - 111.8
     - 6.57
     - 1.543
   * - ``fs_wcs_cold_high``
     - -50
     - 0.600
     - 0.546
     - 0.9831
     - 112.0
     - 5.56
     - 1.452
   * - ``fs_wcs_cold_high``
     - 0
     - 0.650
     - 0.542
     - 0.9795
     - 112.6
     - 5.54
     - 1.464
   * - ``fs_wcs_cold_high``
     - +50
     - 0.700
     - 0.536
     - 0.9762
     - 113.3
     - 5.85
     - 1.476
   * - ``sf_wcs_cold_high``
     - -50
     - 0.600
     - 0.591
     - 0.9635
     - 112.0
     - 6.35
     - 1.523
   * - ``sf_wcs_cold_high``
     - 0
     - 0.650
     - 0.498
     - 0.9575
     - 112.7
     - 6.34
     - 1.540
   * - ``sf_wcs_cold_high``
     - +50
     - 0.700
     - 0.494
     - 0.9543
     - 113.4
     - 6.32
     - 1.554

Mismatch yield at ``ss_bcs_hot_low`` (ss, bcs passives, 1.08 V, 125 °C), the crossing where conformity is worst at minimum supply: 40 of 40 fixed-seed samples meet the conformity row, the worst at 1.784 dB.

.. list-table:: SG13G2: every crossing
   :header-rows: 1

   * - crossing
     - conformity (dB)
     - slope ratio
     - bandwidth (MHz)
     - phase (deg)
     - current (mA)
     - commit
   * - ``tt_typ_cold_low``
     - 0.767
     - 0.9856
     - 131.8
     - 6.29
     - 1.238
     - 2648e8d
   * - ``tt_typ_cold_high``
     - 0.600
     - 0.9744
     - 125.4
     - 5.51
     - 1.559
     - 2648e8d
   * - ``tt_typ_hot_low``
     - 0.933
     - 1.0345
     - 137.8
     - 8.92
     - 1.788
     - 2648e8d
   * - ``tt_typ_hot_high``
     - 0.855
     - 1.0446
     - 134.5
     - 7.25
     - 1.999
     - 2648e8d
   * - ``tt_bcs_cold_low``
     - 0.859
     - 0.9894
     - 145.1
     - 6.20
     - 1.363
     - 2648e8d
   * - ``tt_bcs_cold_high``
     - 0.660
     - 0.9841
     - 138.7
     - 5.48
     - 1.634
     - 2648e8d
   * - ``tt_bcs_hot_low``
     - 1.016
     - 1.0340
     - 151.9
     - 8.49
     - 1.978
     - 2648e8d
   * - ``tt_bcs_hot_high``
     - 0.895
     - 1.0443
     - 147.9
     - 7.02
     - 2.209
     - 2648e8d
   * - ``tt_wcs_cold_low``
     - 0.658
     - 0.9763
     - 119.9
     - 6.35
     - 1.160
     - 2648e8d
   * - ``tt_wcs_cold_high``
     - 0.517
     - 0.9688
     - 112.9
     - 5.89
     - 1.500
     - 2648e8d
   * - ``tt_wcs_hot_low``
     - 0.907
     - 1.0351
     - 127.4
     - 9.28
     - 1.633
     - 2648e8d
   * - ``tt_wcs_hot_high``
     - 0.799
     - 1.0450
     - 124.0
     - 7.38
     - 1.828
     - 2648e8d
   * - ``ss_typ_cold_low``
     - 0.873
     - 0.9791
     - 133.6
     - 5.60
     - 1.168
     - 2648e8d
   * - ``ss_typ_cold_high``
     - 0.608
     - 0.9609
     - 126.5
     - 5.85
     - 1.526
     - 2648e8d
   * - ``ss_typ_hot_low``
     - 1.192
     - 1.0388
     - 139.8
     - 8.02
     - 1.667
     - 2648e8d
   * - ``ss_typ_hot_high``
     - 0.874
     - 1.0505
     - 136.5
     - 6.72
     - 1.865
     - 2648e8d
   * - ``ss_bcs_cold_low``
     - 1.021
     - 0.9893
     - 148.0
     - 5.43
     - 1.266
     - 2648e8d
   * - ``ss_bcs_cold_high``
     - 0.679
     - 0.9720
     - 140.0
     - 5.30
     - 1.593
     - 2648e8d
   * - ``ss_bcs_hot_low``
     - 1.396
     - 1.0378
     - 154.5
     - 7.66
     - 1.848
     - 2648e8d
   * - ``ss_bcs_hot_high``
     - 0.905
     - 1.0499
     - 150.4
     - 6.48
     - 2.068
     - 2648e8d
   * - ``ss_wcs_cold_low``
     - 0.710
     - 0.9654
     - 121.5
     - 5.68
     - 1.108
     - 2648e8d
   * - ``ss_wcs_cold_high``
     - 0.526
     - 0.9547
     - 113.7
     - 6.29
     - 1.470
     - 2648e8d
   * - ``ss_wcs_hot_low``
     - 1.019
     - 1.0397
     - 128.9
     - 8.32
     - 1.519
     - 2648e8d
   * - ``ss_wcs_hot_high``
     - 0.853
     - 1.0511
     - 126.1
     - 6.89
     - 1.700
     - 2648e8d
   * - ``ff_typ_cold_low``
     - 0.667
     - 0.9869
     - 129.1
     - 7.10
     - 1.318
     - 2648e8d
   * - ``ff_typ_cold_high``
     - 0.586
     - 0.9848
     - 123.1
     - 6.03
     - 1.595
     - 2648e8d
   * - ``ff_typ_hot_low``
     - 1.048
     - 1.0210
     - 135.4
     - 14.71
     - 1.964
     - 2648e8d
   * - ``ff_typ_hot_high``
     - 0.731
     - 1.0315
     - 131.9
     - 7.48
     - 2.186
     - 2648e8d
   * - ``ff_bcs_cold_low``
     - 0.734
     - 0.9879
     - 141.6
     - 7.03
     - 1.458
     - 2648e8d
   * - ``ff_bcs_cold_high``
     - 0.644
     - 0.9924
     - 136.3
     - 6.06
     - 1.680
     - 2648e8d
   * - ``ff_bcs_hot_low``
     - 1.067
     - 1.0218
     - 148.8
     - 12.41
     - 2.161
     - 2648e8d
   * - ``ff_bcs_hot_high``
     - 0.810
     - 1.0321
     - 144.7
     - 7.80
     - 2.403
     - 2648e8d
   * - ``ff_wcs_cold_low``
     - 0.623
     - 0.9827
     - 117.4
     - 7.13
     - 1.220
     - 2648e8d
   * - ``ff_wcs_cold_high``
     - 0.504
     - 0.9806
     - 111.2
     - 6.05
     - 1.531
     - 2648e8d
   * - ``ff_wcs_hot_low``
     - 1.020
     - 1.0202
     - 125.1
     - 16.97
     - 1.803
     - 2648e8d
   * - ``ff_wcs_hot_high``
     - 0.643
     - 1.0313
     - 121.2
     - 7.81
     - 2.010
     - 2648e8d
   * - ``sf_typ_cold_low``
     - 0.732
     - 0.9708
     - 131.8
     - 6.08
     - 1.251
     - 2648e8d
   * - ``sf_typ_cold_high``
     - 0.575
     - 0.9619
     - 125.2
     - 5.92
     - 1.598
     - 2648e8d
   * - ``sf_typ_hot_low``
     - 0.930
     - 1.0339
     - 138.6
     - 8.62
     - 1.752
     - 2648e8d
   * - ``sf_typ_hot_high``
     - 0.855
     - 1.0450
     - 135.3
     - 7.14
     - 1.955
     - 2648e8d
   * - ``sf_bcs_cold_low``
     - 0.880
     - 0.9824
     - 145.9
     - 5.93
     - 1.343
     - 2648e8d
   * - ``sf_bcs_cold_high``
     - 0.650
     - 0.9710
     - 138.6
     - 5.39
     - 1.669
     - 2648e8d
   * - ``sf_bcs_hot_low``
     - 1.122
     - 1.0332
     - 152.9
     - 8.20
     - 1.942
     - 2648e8d
   * - ``sf_bcs_hot_high``
     - 0.876
     - 1.0446
     - 148.9
     - 6.88
     - 2.165
     - 2648e8d
   * - ``sf_wcs_cold_low``
     - 0.637
     - 0.9583
     - 119.6
     - 6.13
     - 1.192
     - 2648e8d
   * - ``sf_wcs_cold_high``
     - 0.498
     - 0.9575
     - 112.7
     - 6.34
     - 1.540
     - 2648e8d
   * - ``sf_wcs_hot_low``
     - 0.885
     - 1.0346
     - 128.0
     - 8.97
     - 1.598
     - 2648e8d
   * - ``sf_wcs_hot_high``
     - 0.814
     - 1.0455
     - 124.9
     - 7.32
     - 1.784
     - 2648e8d
   * - ``fs_typ_cold_low``
     - 0.751
     - 0.9920
     - 130.8
     - 6.61
     - 1.252
     - 2648e8d
   * - ``fs_typ_cold_high``
     - 0.619
     - 0.9856
     - 125.0
     - 5.69
     - 1.526
     - 2648e8d
   * - ``fs_typ_hot_low``
     - 0.971
     - 1.0332
     - 136.8
     - 9.25
     - 1.829
     - 2648e8d
   * - ``fs_typ_hot_high``
     - 0.834
     - 1.0424
     - 133.5
     - 7.25
     - 2.049
     - 2648e8d
   * - ``fs_bcs_cold_low``
     - 0.829
     - 0.9934
     - 143.8
     - 6.54
     - 1.386
     - 2648e8d
   * - ``fs_bcs_cold_high``
     - 0.670
     - 0.9951
     - 138.2
     - 5.71
     - 1.609
     - 2648e8d
   * - ``fs_bcs_hot_low``
     - 0.988
     - 1.0331
     - 150.7
     - 8.67
     - 2.020
     - 2648e8d
   * - ``fs_bcs_hot_high``
     - 0.890
     - 1.0424
     - 146.6
     - 6.97
     - 2.260
     - 2648e8d
   * - ``fs_wcs_cold_low``
     - 0.683
     - 0.9893
     - 119.5
     - 6.63
     - 1.149
     - 2648e8d
   * - ``fs_wcs_cold_high``
     - 0.542
     - 0.9795
     - 112.6
     - 5.54
     - 1.464
     - 2648e8d
   * - ``fs_wcs_hot_low``
     - 0.942
     - 1.0333
     - 126.5
     - 9.90
     - 1.674
     - 2648e8d
   * - ``fs_wcs_hot_high``
     - 0.764
     - 1.0425
     - 122.8
     - 7.95
     - 1.878
     - 2648e8d

.. list-table:: SG13G2: the inputs that set the figures
   :header-rows: 1
   :widths: 40 60

   * - input
     - sha256
   * - ``sizing/sg13g2.toml``
     - ``f461af0645c7b9d018e99fc5e59354556db7c75a2ee9d745d59517baf0397cc1``
   * - ``build/sg13g2/spice/logamp.spice``
     - ``ff50079877b1a40106a4dad7df594621c36380edfceb17837bc5f1c3f30abbbc``
   * - ``build/sg13g2/spice/logamp_bench.spice``
     - ``4d4ab73cc1a9bff457856732d54757e4fa4a5a448ea7a9cd59f017e1ef344c9b``
   * - ``benches/core.sp``
     - ``87faa839218beeb993932880330ee0f021bedfec7921126fccb2ee08e84c254d``
   * - ``benches/ac.sp``
     - ``8d5a53ee84d64e264821285b8860b3c5744907662aad91a8ebd57fcd1d55d7c9``
   * - ``tiles/measure.py``
     - ``8f0ef473277289d7be4eb5b324ad2521215ce03b0ca16d060070727fa69ce07a``
   * - ``tiles/logamp/post.py``
     - ``e9409e62e6c90f60bee9b06f0ba389d70ae56b0b9c344be880070942ac619273``
   * - ``signoff/logamp_sg13g2.limits.toml``
     - ``b677d4bdf287aeb0b46e3186eb6dddde3032d2f80196937f17c22ee959c0c85b``
