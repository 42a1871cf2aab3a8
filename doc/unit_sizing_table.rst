.. written by tcl/study/unit_sigma.tcl (seed 1, 200 samples); do not edit

.. list-table:: 4 sigma of DNL at the MSB transition, in LSB, and the lowest saturation ratio
   :header-rows: 1

   * - W (um)
     - L (um)
     - W·L (um²)
     - tt
     - ss_hot
     - ff_cold
     - sf
     - fs
     - saturation
   * - 1.5
     - 2
     - 3
     - 0.572
     - 0.487
     - 0.677
     - 0.564
     - 0.579
     - 0.948
   * - 1.5
     - 3
     - 4.5
     - 0.383
     - 0.323
     - 0.456
     - 0.378
     - 0.389
     - 0.947
   * - 1.5
     - 4
     - 6
     - 0.287
     - 0.239
     - 0.347
     - 0.283
     - 0.292
     - 0.935
   * - 2
     - 2
     - 4
     - 0.557
     - 0.480
     - 0.651
     - 0.550
     - 0.564
     - 0.952
   * - 2
     - 3
     - 6
     - 0.378
     - 0.323
     - 0.442
     - 0.373
     - 0.383
     - 0.960
   * - 2
     - 4
     - 8
     - 0.287
     - 0.242
     - 0.338
     - 0.282
     - 0.291
     - 0.957
   * - 3
     - 2
     - 6
     - 0.534
     - 0.465
     - 0.617
     - 0.528
     - 0.541
     - 0.952
   * - 3
     - 3
     - 9
     - 0.365
     - 0.317
     - 0.422
     - 0.361
     - 0.370
     - 0.968
   * - 3
     - 4
     - 12
     - 0.280
     - 0.242
     - 0.324
     - 0.276
     - 0.284
     - 0.972
   * - 4
     - 2
     - 8
     - 0.517
     - 0.451
     - 0.594
     - 0.511
     - 0.523
     - 0.951
   * - 4
     - 3
     - 12
     - 0.355
     - 0.310
     - 0.408
     - 0.351
     - 0.359
     - 0.968
   * - 4
     - 4
     - 16
     - 0.273
     - 0.237
     - 0.314
     - 0.269
     - 0.276
     - 0.976

.. list-table:: Pair sigma of the chosen unit, Monte Carlo against the Pelgrom estimate
   :header-rows: 1

   * - corner
     - gm/I (1/V)
     - Monte Carlo
     - Pelgrom
     - ratio
   * - tt
     - 4.67
     - 2.43 %
     - 2.20 %
     - 1.10
   * - ss_hot
     - 3.90
     - 2.05 %
     - 1.85 %
     - 1.11
   * - ff_cold
     - 5.60
     - 2.89 %
     - 2.63 %
     - 1.10
   * - sf
     - 4.60
     - 2.40 %
     - 2.17 %
     - 1.10
   * - fs
     - 4.74
     - 2.47 %
     - 2.24 %
     - 1.10
