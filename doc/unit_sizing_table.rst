.. written by tcl/study/unit_sigma.tcl (600 samples at each corner); do not edit

.. list-table:: Corners, seeds and VREFN of the channel's bias
   :header-rows: 1

   * - corner
     - MOS
     - temperature (°C)
     - VDD (V)
     - resistors
     - rules
     - seed
     - VREFN (V)
   * - tt
     - tt
     - 27
     - 3.3
     - typ
     - DNL and margin
     - 1
     - 0.421
   * - ss_hot
     - ss
     - 85
     - 3.3
     - wcs
     - DNL and margin
     - 2
     - 0.466
   * - ff_cold
     - ff
     - -40
     - 3.3
     - bcs
     - DNL and margin
     - 3
     - 0.377
   * - sf
     - sf
     - 27
     - 3.3
     - typ
     - DNL and margin
     - 4
     - 0.420
   * - fs
     - fs
     - 27
     - 3.3
     - typ
     - DNL and margin
     - 5
     - 0.421
   * - ss_cold_low
     - ss
     - -40
     - 3.0
     - wcs
     - margin
     - 6
     - 0.455
   * - ff_hot_low
     - ff
     - 85
     - 3.0
     - bcs
     - margin
     - 7
     - 0.382
   * - ss_hot_bcs
     - ss
     - 85
     - 3.3
     - bcs
     - margin
     - 8
     - 0.381
   * - ff_cold_wcs
     - ff
     - -40
     - 3.3
     - wcs
     - margin
     - 9
     - 0.460

.. list-table:: 4 sigma of DNL at the MSB transition, in LSB, and the least VDS - VDSAT at VREFN over every corner
   :header-rows: 1

   * - W (um)
     - L (um)
     - W·L (um²)
     - tt
     - ss_hot
     - ff_cold
     - sf
     - fs
     - margin (mV)
   * - 1.5
     - 3
     - 4.5
     - 0.383
     - 0.315
     - 0.411
     - 0.356
     - 0.353
     - -2
   * - 2
     - 3
     - 6
     - 0.375
     - 0.309
     - 0.398
     - 0.349
     - 0.346
     - 39
   * - 2
     - 4
     - 8
     - 0.286
     - 0.236
     - 0.305
     - 0.266
     - 0.264
     - -2
   * - 3
     - 2
     - 6
     - 0.529
     - 0.436
     - 0.559
     - 0.495
     - 0.490
     - 128
   * - 3
     - 3
     - 9
     - 0.362
     - 0.299
     - 0.381
     - 0.338
     - 0.334
     - 88
   * - 3
     - 4
     - 12
     - 0.277
     - 0.229
     - 0.292
     - 0.258
     - 0.256
     - 54
   * - 4
     - 2
     - 8
     - 0.512
     - 0.423
     - 0.538
     - 0.479
     - 0.474
     - 150
   * - 4
     - 3
     - 12
     - 0.351
     - 0.291
     - 0.369
     - 0.328
     - 0.325
     - 116
   * - 4
     - 4
     - 16
     - 0.270
     - 0.224
     - 0.283
     - 0.252
     - 0.249
     - 88
   * - 5
     - 2
     - 10
     - 0.498
     - 0.412
     - 0.523
     - 0.466
     - 0.461
     - 165
   * - 5
     - 3
     - 15
     - 0.343
     - 0.284
     - 0.359
     - 0.321
     - 0.317
     - 135
   * - 6
     - 2
     - 12
     - 0.486
     - 0.402
     - 0.510
     - 0.456
     - 0.450
     - 176
   * - 6
     - 3
     - 18
     - 0.336
     - 0.279
     - 0.351
     - 0.315
     - 0.311
     - 149
   * - 8
     - 2
     - 16
     - 0.467
     - 0.386
     - 0.491
     - 0.438
     - 0.432
     - 191
   * - 8
     - 3
     - 24
     - 0.324
     - 0.269
     - 0.339
     - 0.304
     - 0.300
     - 169

.. list-table:: The chosen unit, Monte Carlo sigma against the Pelgrom estimate
   :header-rows: 1

   * - corner
     - gm/I (1/V)
     - margin (mV)
     - Monte Carlo
     - Pelgrom
     - ratio
   * - tt
     - 6.42
     - 157
     - 2.30 %
     - 2.13 %
     - 1.08
   * - ss_hot
     - 5.59
     - 172
     - 1.90 %
     - 1.86 %
     - 1.02
   * - ff_cold
     - 7.43
     - 142
     - 2.42 %
     - 2.46 %
     - 0.98
   * - sf
     - 6.34
     - 154
     - 2.14 %
     - 2.11 %
     - 1.02
   * - fs
     - 6.51
     - 159
     - 2.12 %
     - 2.16 %
     - 0.98

.. list-table:: The chosen unit's VDS - VDSAT at the crossings
   :header-rows: 1

   * - crossing
     - margin (mV)
   * - ss_cold_low
     - 213
   * - ff_hot_low
     - 96
   * - ss_hot_bcs
     - 88
   * - ff_cold_wcs
     - 225
