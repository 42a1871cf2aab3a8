.. written by tcl/study/unit_sigma.tcl (600 samples at each corner); do not edit

.. list-table:: Corners, seeds and VREFN of the channel's bias
   :header-rows: 1

   * - corner
     - MOS
     - temperature (°C)
     - resistors
     - seed
     - VREFN (V)
   * - tt
     - tt
     - 27
     - typ
     - 1
     - 0.387
   * - ss_hot
     - ss
     - 85
     - wcs
     - 2
     - 0.429
   * - ff_cold
     - ff
     - -40
     - bcs
     - 3
     - 0.347
   * - sf
     - sf
     - 27
     - typ
     - 4
     - 0.387
   * - fs
     - fs
     - 27
     - typ
     - 5
     - 0.387

.. list-table:: 4 sigma of DNL at the MSB transition, in LSB, and the least VDS - VDSAT at VREFN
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
   * - 3
     - 2
     - 6
     - 0.529
     - 0.436
     - 0.559
     - 0.495
     - 0.489
     - 147
   * - 3
     - 3
     - 9
     - 0.361
     - 0.299
     - 0.381
     - 0.337
     - 0.334
     - 112
   * - 3
     - 4
     - 12
     - 0.277
     - 0.229
     - 0.292
     - 0.258
     - 0.256
     - 84
   * - 4
     - 2
     - 8
     - 0.512
     - 0.423
     - 0.539
     - 0.479
     - 0.474
     - 165
   * - 4
     - 3
     - 12
     - 0.351
     - 0.291
     - 0.369
     - 0.328
     - 0.325
     - 135
   * - 4
     - 4
     - 16
     - 0.270
     - 0.223
     - 0.283
     - 0.252
     - 0.249
     - 111
   * - 5
     - 2
     - 10
     - 0.498
     - 0.412
     - 0.523
     - 0.466
     - 0.461
     - 178
   * - 5
     - 3
     - 15
     - 0.343
     - 0.284
     - 0.359
     - 0.321
     - 0.317
     - 151
   * - 6
     - 2
     - 12
     - 0.486
     - 0.402
     - 0.510
     - 0.456
     - 0.450
     - 187
   * - 6
     - 3
     - 18
     - 0.336
     - 0.279
     - 0.351
     - 0.315
     - 0.311
     - 163
   * - 8
     - 2
     - 16
     - 0.467
     - 0.386
     - 0.491
     - 0.438
     - 0.433
     - 201
   * - 8
     - 3
     - 24
     - 0.324
     - 0.269
     - 0.339
     - 0.304
     - 0.300
     - 180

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
     - 124
     - 2.30 %
     - 2.13 %
     - 1.08
   * - ss_hot
     - 5.58
     - 134
     - 1.90 %
     - 1.86 %
     - 1.02
   * - ff_cold
     - 7.43
     - 112
     - 2.42 %
     - 2.46 %
     - 0.98
   * - sf
     - 6.33
     - 120
     - 2.14 %
     - 2.10 %
     - 1.02
   * - fs
     - 6.50
     - 125
     - 2.12 %
     - 2.16 %
     - 0.98
