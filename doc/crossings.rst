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

Run at c912612: 60 crossings, each with the core and AC benches on the schematic.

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
     - 0.400 to 0.745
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
     - 125.6
     - 125.6 to 184.5
     - 25.6 (26%)
     - ``fs_high_hot_low``
   * - phase spread among carrying paths
     - at most 20 deg
     - 5.70
     - 1.88 to 5.70
     - 14.30 (72%)
     - ``sf_high_hot_high``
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
     - 1.0120
     - 125.6
     - 3.45
     - 1.234
   * - ``fs_high_hot_low``
     - 0
     - 1.200
     - 0.418
     - 1.0090
     - 125.6
     - 3.16
     - 1.237
   * - ``fs_high_hot_low``
     - +50
     - 1.250
     - 0.449
     - 1.0069
     - 125.6
     - 3.05
     - 1.239
   * - ``fs_high_hot_high``
     - -50
     - 1.150
     - 0.327
     - 1.0272
     - 126.5
     - 3.12
     - 1.300
   * - ``fs_high_hot_high``
     - 0
     - 1.200
     - 0.400
     - 1.0236
     - 126.5
     - 2.92
     - 1.303
   * - ``fs_high_hot_high``
     - +50
     - 1.250
     - 0.436
     - 1.0211
     - 126.5
     - 2.83
     - 1.305
   * - ``tt_high_hot_low``
     - -50
     - 1.150
     - 0.400
     - 1.0155
     - 127.5
     - 2.55
     - 1.239
   * - ``tt_high_hot_low``
     - 0
     - 1.200
     - 0.440
     - 1.0131
     - 127.5
     - 2.56
     - 1.241
   * - ``tt_high_hot_low``
     - +50
     - 1.250
     - 0.463
     - 1.0114
     - 127.5
     - 2.57
     - 1.244

Mismatch yield at ``ss_low_hot_low`` (ss, low passives, 1.62 V, 125 °C), the crossing where conformity is worst at minimum supply: 40 of 40 fixed-seed samples meet the conformity row, the worst at 1.663 dB.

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
     - 155.4
     - 2.34
     - 1.174
     - c912612
   * - ``tt_typical_cold_high``
     - 0.473
     - 1.0153
     - 156.1
     - 3.14
     - 1.254
     - c912612
   * - ``tt_typical_hot_low``
     - 0.466
     - 1.0195
     - 144.0
     - 2.72
     - 1.440
     - c912612
   * - ``tt_typical_hot_high``
     - 0.440
     - 1.0337
     - 144.9
     - 3.75
     - 1.516
     - c912612
   * - ``tt_low_cold_low``
     - 0.622
     - 1.0030
     - 180.7
     - 2.35
     - 1.403
     - c912612
   * - ``tt_low_cold_high``
     - 0.524
     - 1.0192
     - 181.5
     - 3.03
     - 1.498
     - c912612
   * - ``tt_low_hot_low``
     - 0.667
     - 1.0288
     - 168.9
     - 2.84
     - 1.734
     - c912612
   * - ``tt_low_hot_high``
     - 0.454
     - 1.0431
     - 169.8
     - 3.74
     - 1.829
     - c912612
   * - ``tt_high_cold_low``
     - 0.548
     - 0.9958
     - 135.8
     - 2.27
     - 1.018
     - c912612
   * - ``tt_high_cold_high``
     - 0.436
     - 1.0131
     - 136.4
     - 3.09
     - 1.087
     - c912612
   * - ``tt_high_hot_low``
     - 0.440
     - 1.0131
     - 127.5
     - 2.56
     - 1.241
     - c912612
   * - ``tt_high_hot_high``
     - 0.422
     - 1.0272
     - 128.2
     - 3.62
     - 1.307
     - c912612
   * - ``ss_typical_cold_low``
     - 0.606
     - 0.9980
     - 155.5
     - 2.45
     - 1.179
     - c912612
   * - ``ss_typical_cold_high``
     - 0.502
     - 1.0146
     - 156.5
     - 2.51
     - 1.260
     - c912612
   * - ``ss_typical_hot_low``
     - 0.524
     - 1.0203
     - 144.1
     - 2.46
     - 1.450
     - c912612
   * - ``ss_typical_hot_high``
     - 0.438
     - 1.0345
     - 145.2
     - 2.58
     - 1.527
     - c912612
   * - ``ss_low_cold_low``
     - 0.644
     - 1.0029
     - 180.9
     - 1.88
     - 1.411
     - c912612
   * - ``ss_low_cold_high``
     - 0.549
     - 1.0189
     - 181.9
     - 2.28
     - 1.506
     - c912612
   * - ``ss_low_hot_low``
     - 0.745
     - 1.0303
     - 169.0
     - 2.09
     - 1.747
     - c912612
   * - ``ss_low_hot_high``
     - 0.522
     - 1.0448
     - 170.1
     - 2.75
     - 1.844
     - c912612
   * - ``ss_high_cold_low``
     - 0.576
     - 0.9949
     - 136.0
     - 2.66
     - 1.021
     - c912612
   * - ``ss_high_cold_high``
     - 0.467
     - 1.0120
     - 136.6
     - 2.69
     - 1.091
     - c912612
   * - ``ss_high_hot_low``
     - 0.445
     - 1.0134
     - 127.6
     - 2.79
     - 1.249
     - c912612
   * - ``ss_high_hot_high``
     - 0.431
     - 1.0276
     - 128.4
     - 2.66
     - 1.315
     - c912612
   * - ``ff_typical_cold_low``
     - 0.548
     - 0.9995
     - 155.4
     - 3.69
     - 1.169
     - c912612
   * - ``ff_typical_cold_high``
     - 0.438
     - 1.0164
     - 156.0
     - 4.45
     - 1.249
     - c912612
   * - ``ff_typical_hot_low``
     - 0.443
     - 1.0192
     - 144.1
     - 4.12
     - 1.430
     - c912612
   * - ``ff_typical_hot_high``
     - 0.431
     - 1.0332
     - 144.8
     - 5.08
     - 1.506
     - c912612
   * - ``ff_low_cold_low``
     - 0.593
     - 1.0035
     - 180.8
     - 3.55
     - 1.396
     - c912612
   * - ``ff_low_cold_high``
     - 0.491
     - 1.0197
     - 181.4
     - 4.19
     - 1.491
     - c912612
   * - ``ff_low_hot_low``
     - 0.601
     - 1.0278
     - 169.0
     - 4.06
     - 1.721
     - c912612
   * - ``ff_low_hot_high``
     - 0.441
     - 1.0420
     - 169.7
     - 4.89
     - 1.814
     - c912612
   * - ``ff_high_cold_low``
     - 0.515
     - 0.9970
     - 135.9
     - 3.66
     - 1.014
     - c912612
   * - ``ff_high_cold_high``
     - 0.401
     - 1.0146
     - 136.3
     - 4.52
     - 1.084
     - c912612
   * - ``ff_high_hot_low``
     - 0.428
     - 1.0132
     - 127.6
     - 4.01
     - 1.234
     - c912612
   * - ``ff_high_hot_high``
     - 0.405
     - 1.0272
     - 128.1
     - 5.09
     - 1.300
     - c912612
   * - ``sf_typical_cold_low``
     - 0.582
     - 1.0045
     - 158.4
     - 4.34
     - 1.179
     - c912612
   * - ``sf_typical_cold_high``
     - 0.472
     - 1.0203
     - 158.9
     - 4.99
     - 1.260
     - c912612
   * - ``sf_typical_hot_low``
     - 0.469
     - 1.0238
     - 146.8
     - 4.73
     - 1.445
     - c912612
   * - ``sf_typical_hot_high``
     - 0.461
     - 1.0374
     - 147.5
     - 5.62
     - 1.522
     - c912612
   * - ``sf_low_cold_low``
     - 0.628
     - 1.0087
     - 183.9
     - 4.10
     - 1.409
     - c912612
   * - ``sf_low_cold_high``
     - 0.527
     - 1.0237
     - 184.5
     - 4.65
     - 1.505
     - c912612
   * - ``sf_low_hot_low``
     - 0.641
     - 1.0326
     - 171.8
     - 4.60
     - 1.740
     - c912612
   * - ``sf_low_hot_high``
     - 0.470
     - 1.0463
     - 172.5
     - 5.35
     - 1.835
     - c912612
   * - ``sf_high_cold_low``
     - 0.548
     - 1.0019
     - 138.1
     - 4.39
     - 1.022
     - c912612
   * - ``sf_high_cold_high``
     - 0.432
     - 1.0184
     - 138.4
     - 5.13
     - 1.093
     - c912612
   * - ``sf_high_hot_low``
     - 0.456
     - 1.0177
     - 129.6
     - 4.70
     - 1.246
     - c912612
   * - ``sf_high_hot_high``
     - 0.435
     - 1.0312
     - 130.1
     - 5.70
     - 1.312
     - c912612
   * - ``fs_typical_cold_low``
     - 0.575
     - 0.9930
     - 152.6
     - 2.82
     - 1.169
     - c912612
   * - ``fs_typical_cold_high``
     - 0.470
     - 1.0106
     - 153.6
     - 2.84
     - 1.248
     - c912612
   * - ``fs_typical_hot_low``
     - 0.493
     - 1.0158
     - 141.6
     - 2.70
     - 1.435
     - c912612
   * - ``fs_typical_hot_high``
     - 0.406
     - 1.0305
     - 142.6
     - 2.49
     - 1.512
     - c912612
   * - ``fs_low_cold_low``
     - 0.609
     - 0.9978
     - 177.9
     - 2.53
     - 1.397
     - c912612
   * - ``fs_low_cold_high``
     - 0.513
     - 1.0149
     - 178.9
     - 2.58
     - 1.491
     - c912612
   * - ``fs_low_hot_low``
     - 0.701
     - 1.0258
     - 166.3
     - 2.30
     - 1.728
     - c912612
   * - ``fs_low_hot_high``
     - 0.489
     - 1.0407
     - 167.4
     - 2.32
     - 1.823
     - c912612
   * - ``fs_high_cold_low``
     - 0.547
     - 0.9899
     - 133.9
     - 3.08
     - 1.013
     - c912612
   * - ``fs_high_cold_high``
     - 0.437
     - 1.0081
     - 134.5
     - 3.07
     - 1.083
     - c912612
   * - ``fs_high_hot_low``
     - 0.418
     - 1.0090
     - 125.6
     - 3.16
     - 1.237
     - c912612
   * - ``fs_high_hot_high``
     - 0.400
     - 1.0236
     - 126.5
     - 2.92
     - 1.303
     - c912612

.. list-table:: SKY130: the inputs that set the figures
   :header-rows: 1
   :widths: 40 60

   * - input
     - sha256
   * - ``sizing/sky130.toml``
     - ``a99cbbbebd2b4953f762ddee2eafe1f2ff0677abbf0e4b60da569bc1a6caf57e``
   * - ``build/sky130/spice/logamp.spice``
     - ``e8fb9a825b9b05d5c3650fcb0da9232b73cc5982226a52ee88c79bf7677156d9``
   * - ``build/sky130/spice/logamp_bench.spice``
     - ``46de4f0689b5b9b5592f3bc83ccb8358b59d8481b14059f0f800a99749df43d2``
   * - ``benches/core.sp``
     - ``0535939d3c357d69a7b5e9746ae2c837177c4bc529fcaf2aaba353cd73168cbe``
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

Run at 5914765: 60 crossings, each with the core and AC benches on the schematic.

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
     - 113.9
     - 113.9 to 161.2
     - 13.9 (14%)
     - ``ff_wcs_cold_high``
   * - phase spread among carrying paths
     - at most 20 deg
     - 9.85
     - 5.28 to 9.85
     - 10.15 (51%)
     - ``ff_wcs_hot_low``
   * - supply current
     - at most 4 mA
     - 2.403
     - 1.108 to 2.403
     - 1.597 (40%)
     - ``ff_bcs_hot_high``

No crossing spreads the carrying paths' phases over the 10° budget.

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
     - 113.2
     - 8.74
     - 1.519
   * - ``ff_wcs_cold_high``
     - 0
     - 0.650
     - 0.504
     - 0.9806
     - 113.9
     - 9.10
     - 1.531
   * - ``ff_wcs_cold_high``
     - +50
     - 0.700
     - 0.498
     - 0.9776
     - 114.6
     - 9.46
     - 1.543
   * - ``fs_wcs_cold_high``
     - -50
     - 0.600
     - 0.547
     - 0.9831
     - 115.0
     - 8.46
     - 1.452
   * - ``fs_wcs_cold_high``
     - 0
     - 0.650
     - 0.542
     - 0.9795
     - 115.6
     - 8.22
     - 1.464
   * - ``fs_wcs_cold_high``
     - +50
     - 0.700
     - 0.536
     - 0.9762
     - 116.3
     - 8.54
     - 1.476
   * - ``tt_wcs_cold_high``
     - -50
     - 0.600
     - 0.514
     - 0.9731
     - 115.5
     - 8.65
     - 1.486
   * - ``tt_wcs_cold_high``
     - 0
     - 0.650
     - 0.518
     - 0.9688
     - 116.1
     - 8.26
     - 1.500
   * - ``tt_wcs_cold_high``
     - +50
     - 0.700
     - 0.510
     - 0.9657
     - 116.8
     - 8.18
     - 1.512

Mismatch yield at ``ss_bcs_hot_low`` (ss, bcs passives, 1.08 V, 125 °C), the crossing where conformity is worst at minimum supply: 40 of 40 fixed-seed samples meet the conformity row, the worst at 1.745 dB.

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
     - 135.6
     - 6.54
     - 1.238
     - 5914765
   * - ``tt_typ_cold_high``
     - 0.600
     - 0.9744
     - 128.7
     - 7.52
     - 1.559
     - 5914765
   * - ``tt_typ_hot_low``
     - 0.933
     - 1.0345
     - 143.0
     - 7.98
     - 1.788
     - 5914765
   * - ``tt_typ_hot_high``
     - 0.855
     - 1.0446
     - 138.9
     - 7.66
     - 1.999
     - 5914765
   * - ``tt_bcs_cold_low``
     - 0.859
     - 0.9894
     - 149.9
     - 6.29
     - 1.363
     - 5914765
   * - ``tt_bcs_cold_high``
     - 0.660
     - 0.9841
     - 142.6
     - 6.70
     - 1.634
     - 5914765
   * - ``tt_bcs_hot_low``
     - 1.016
     - 1.0340
     - 158.4
     - 7.37
     - 1.978
     - 5914765
   * - ``tt_bcs_hot_high``
     - 0.896
     - 1.0443
     - 153.4
     - 6.89
     - 2.209
     - 5914765
   * - ``tt_wcs_cold_low``
     - 0.658
     - 0.9763
     - 124.1
     - 6.94
     - 1.161
     - 5914765
   * - ``tt_wcs_cold_high``
     - 0.518
     - 0.9688
     - 116.1
     - 8.26
     - 1.500
     - 5914765
   * - ``tt_wcs_hot_low``
     - 0.907
     - 1.0351
     - 131.7
     - 8.53
     - 1.633
     - 5914765
   * - ``tt_wcs_hot_high``
     - 0.799
     - 1.0450
     - 128.2
     - 7.92
     - 1.828
     - 5914765
   * - ``ss_typ_cold_low``
     - 0.873
     - 0.9791
     - 138.2
     - 6.10
     - 1.168
     - 5914765
   * - ``ss_typ_cold_high``
     - 0.608
     - 0.9609
     - 130.1
     - 7.62
     - 1.526
     - 5914765
   * - ``ss_typ_hot_low``
     - 1.192
     - 1.0388
     - 145.8
     - 6.85
     - 1.667
     - 5914765
   * - ``ss_typ_hot_high``
     - 0.874
     - 1.0505
     - 141.7
     - 6.57
     - 1.865
     - 5914765
   * - ``ss_bcs_cold_low``
     - 1.021
     - 0.9893
     - 153.8
     - 5.28
     - 1.266
     - 5914765
   * - ``ss_bcs_cold_high``
     - 0.679
     - 0.9720
     - 144.6
     - 6.43
     - 1.593
     - 5914765
   * - ``ss_bcs_hot_low``
     - 1.396
     - 1.0378
     - 161.2
     - 6.29
     - 1.848
     - 5914765
   * - ``ss_bcs_hot_high``
     - 0.905
     - 1.0499
     - 156.8
     - 6.04
     - 2.068
     - 5914765
   * - ``ss_wcs_cold_low``
     - 0.710
     - 0.9654
     - 126.4
     - 6.86
     - 1.108
     - 5914765
   * - ``ss_wcs_cold_high``
     - 0.526
     - 0.9547
     - 117.5
     - 8.52
     - 1.470
     - 5914765
   * - ``ss_wcs_hot_low``
     - 1.019
     - 1.0397
     - 133.9
     - 7.34
     - 1.519
     - 5914765
   * - ``ss_wcs_hot_high``
     - 0.853
     - 1.0511
     - 130.4
     - 7.04
     - 1.700
     - 5914765
   * - ``ff_typ_cold_low``
     - 0.667
     - 0.9869
     - 132.2
     - 8.23
     - 1.318
     - 5914765
   * - ``ff_typ_cold_high``
     - 0.586
     - 0.9848
     - 126.4
     - 8.51
     - 1.595
     - 5914765
   * - ``ff_typ_hot_low``
     - 1.048
     - 1.0210
     - 139.7
     - 8.69
     - 1.964
     - 5914765
   * - ``ff_typ_hot_high``
     - 0.731
     - 1.0315
     - 135.6
     - 8.08
     - 2.186
     - 5914765
   * - ``ff_bcs_cold_low``
     - 0.735
     - 0.9879
     - 145.5
     - 7.86
     - 1.458
     - 5914765
   * - ``ff_bcs_cold_high``
     - 0.644
     - 0.9924
     - 139.6
     - 7.88
     - 1.680
     - 5914765
   * - ``ff_bcs_hot_low``
     - 1.067
     - 1.0218
     - 154.2
     - 7.92
     - 2.161
     - 5914765
   * - ``ff_bcs_hot_high``
     - 0.810
     - 1.0321
     - 149.2
     - 7.33
     - 2.403
     - 5914765
   * - ``ff_wcs_cold_low``
     - 0.623
     - 0.9827
     - 120.8
     - 8.65
     - 1.220
     - 5914765
   * - ``ff_wcs_cold_high``
     - 0.504
     - 0.9806
     - 113.9
     - 9.10
     - 1.531
     - 5914765
   * - ``ff_wcs_hot_low``
     - 1.020
     - 1.0202
     - 129.0
     - 9.85
     - 1.803
     - 5914765
   * - ``ff_wcs_hot_high``
     - 0.643
     - 1.0313
     - 125.2
     - 8.80
     - 2.010
     - 5914765
   * - ``sf_typ_cold_low``
     - 0.732
     - 0.9708
     - 135.9
     - 6.32
     - 1.251
     - 5914765
   * - ``sf_typ_cold_high``
     - 0.576
     - 0.9619
     - 128.7
     - 7.81
     - 1.598
     - 5914765
   * - ``sf_typ_hot_low``
     - 0.930
     - 1.0339
     - 144.2
     - 7.65
     - 1.752
     - 5914765
   * - ``sf_typ_hot_high``
     - 0.855
     - 1.0450
     - 140.1
     - 7.35
     - 1.955
     - 5914765
   * - ``sf_bcs_cold_low``
     - 0.879
     - 0.9824
     - 151.1
     - 5.76
     - 1.343
     - 5914765
   * - ``sf_bcs_cold_high``
     - 0.650
     - 0.9710
     - 142.8
     - 6.97
     - 1.669
     - 5914765
   * - ``sf_bcs_hot_low``
     - 1.122
     - 1.0332
     - 159.6
     - 7.04
     - 1.942
     - 5914765
   * - ``sf_bcs_hot_high``
     - 0.876
     - 1.0446
     - 154.9
     - 6.65
     - 2.165
     - 5914765
   * - ``sf_wcs_cold_low``
     - 0.637
     - 0.9583
     - 124.0
     - 7.03
     - 1.192
     - 5914765
   * - ``sf_wcs_cold_high``
     - 0.498
     - 0.9575
     - 116.1
     - 8.75
     - 1.540
     - 5914765
   * - ``sf_wcs_hot_low``
     - 0.885
     - 1.0346
     - 132.6
     - 8.20
     - 1.598
     - 5914765
   * - ``sf_wcs_hot_high``
     - 0.814
     - 1.0456
     - 129.2
     - 7.72
     - 1.784
     - 5914765
   * - ``fs_typ_cold_low``
     - 0.751
     - 0.9920
     - 134.4
     - 7.07
     - 1.252
     - 5914765
   * - ``fs_typ_cold_high``
     - 0.619
     - 0.9856
     - 128.2
     - 7.64
     - 1.526
     - 5914765
   * - ``fs_typ_hot_low``
     - 0.971
     - 1.0332
     - 141.5
     - 8.10
     - 1.829
     - 5914765
   * - ``fs_typ_hot_high``
     - 0.834
     - 1.0424
     - 137.5
     - 7.47
     - 2.049
     - 5914765
   * - ``fs_bcs_cold_low``
     - 0.829
     - 0.9934
     - 148.1
     - 6.83
     - 1.386
     - 5914765
   * - ``fs_bcs_cold_high``
     - 0.670
     - 0.9951
     - 141.9
     - 7.05
     - 1.609
     - 5914765
   * - ``fs_bcs_hot_low``
     - 0.988
     - 1.0331
     - 156.5
     - 7.53
     - 2.020
     - 5914765
   * - ``fs_bcs_hot_high``
     - 0.890
     - 1.0424
     - 151.6
     - 6.97
     - 2.260
     - 5914765
   * - ``fs_wcs_cold_low``
     - 0.683
     - 0.9893
     - 123.3
     - 7.32
     - 1.149
     - 5914765
   * - ``fs_wcs_cold_high``
     - 0.542
     - 0.9795
     - 115.6
     - 8.22
     - 1.464
     - 5914765
   * - ``fs_wcs_hot_low``
     - 0.942
     - 1.0333
     - 130.5
     - 8.61
     - 1.674
     - 5914765
   * - ``fs_wcs_hot_high``
     - 0.764
     - 1.0425
     - 127.0
     - 7.92
     - 1.878
     - 5914765

.. list-table:: SG13G2: the inputs that set the figures
   :header-rows: 1
   :widths: 40 60

   * - input
     - sha256
   * - ``sizing/sg13g2.toml``
     - ``6848239f7e86da2d93f462a56d1721656029092820833228d3ea5aece6b0313c``
   * - ``build/sg13g2/spice/logamp.spice``
     - ``b6c907d5a07b25bae68569913001f49ed7cbc02893d254a43e8d8b6b39b4b377``
   * - ``build/sg13g2/spice/logamp_bench.spice``
     - ``4d4ab73cc1a9bff457856732d54757e4fa4a5a448ea7a9cd59f017e1ef344c9b``
   * - ``benches/core.sp``
     - ``0535939d3c357d69a7b5e9746ae2c837177c4bc529fcaf2aaba353cd73168cbe``
   * - ``benches/ac.sp``
     - ``8d5a53ee84d64e264821285b8860b3c5744907662aad91a8ebd57fcd1d55d7c9``
   * - ``tiles/measure.py``
     - ``8f0ef473277289d7be4eb5b324ad2521215ce03b0ca16d060070727fa69ce07a``
   * - ``tiles/logamp/post.py``
     - ``e9409e62e6c90f60bee9b06f0ba389d70ae56b0b9c344be880070942ac619273``
   * - ``signoff/logamp_sg13g2.limits.toml``
     - ``b677d4bdf287aeb0b46e3186eb6dddde3032d2f80196937f17c22ee959c0c85b``
