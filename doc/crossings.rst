Corner crossings
================

The specification's corners hold the supply at 3.3 V and tie the resistor and capacitor corners to
the MOS corner. The ranges also allow the crossings below, so each block's shortest benches run
there once, outside CI, on the schematic. The crossings and the specification's own corners are
declared in signoff/crossings.toml, and ``make crossings`` runs them with ``signoff sim``.

.. list-table:: Crossings
   :header-rows: 1

   * - name
     - MOS
     - temperature (°C)
     - VDD (V)
     - resistors and capacitors
   * - ss_cold_low
     - ss
     - −40
     - 3.0
     - wcs
   * - ff_hot_low
     - ff
     - 85
     - 3.0
     - bcs
   * - ss_passives_bcs
     - ss
     - 27
     - 3.3
     - bcs
   * - ff_passives_wcs
     - ff
     - 27
     - 3.3
     - wcs

Sink driver
-----------

Run by ``make crossings`` on the commit that added the reference replicas, with the unit of
W = 3 um, L = 3 um. The limits are the specification's (LSB within 3.92 uA to 4.08 uA, DNL
0.5 LSB, INL 1 LSB, compliance 1 %), the phase margins are the project's own rows (60 degrees), and
the saturation margin is the unit sizing study's rule (50 mV), which holds at the specification's
corners only.

.. list-table::
   :header-rows: 1

   * - crossing
     - LSB (uA)
     - DNL, INL (LSB)
     - cathodic compliance (%)
     - VREFN (V)
     - unit VDS − VDSAT (mV)
     - replica, OTA1 phase margin (deg)
     - start-up (us)
   * - ss_cold_low
     - 4.003
     - 0.001, 0.007
     - 0.033
     - 0.419
     - 171
     - 75.8, 84.5
     - 0.40
   * - ff_hot_low
     - 4.004
     - 0.002, 0.010
     - 0.044
     - 0.351
     - 57
     - 74.4, 84.7
     - 0.50
   * - ss_passives_bcs
     - 4.013
     - 0.004, 0.022
     - 0.165
     - 0.348
     - 73
     - 74.7, 84.7
     - 0.48
   * - ff_passives_wcs
     - 4.010
     - 0.003, 0.017
     - 0.122
     - 0.427
     - 161
     - 75.7, 84.6
     - 0.47

Every row and rule holds at the crossings. The lowest saturation margin is at ff_hot_low, where the
units' VDSAT is highest and VREFN lowest. With the first rhigh-based VREFN that crossing put the
units 142 mV into triode and the LSB at 3.31 uA. With rppd at the first length of two segments of
85 um it gave 30 mV, and two segments of 92 um raised it to 57 mV. The margin costs cathodic
headroom at ss_hot, where VX is 0.42 V, and compliance there is 0.10 %.

The DNL and INL above are the systematic figures (no mismatch). Their spread under mismatch is held
by the specification's 40 samples at the five corners.
