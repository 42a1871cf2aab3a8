Sink driver
===========

The sink driver pulls the cathodic current out of the active electrode. Two 5-bit binary DACs
(threshold and offset) sum their currents on the node VX, and the NMOS cascode MC1 carries the sum
to the output node O1. OTA1 holds VX at VREFN by driving the gate of MC1, so every DAC unit sees the
same drain voltage whatever the electrode voltage. In the cathodic phase the switch SC connects O1
to AE, and SRH pulls the return electrode RE to VDD. The circuit follows the current sink of "A
Precise Charge Balancing and Compliance Voltage Monitoring Stimulator Front-End for 1024-electrodes
Retinal Prosthesis", Section III.A.

Circuit
-------

.. list-table::
   :header-rows: 1

   * - part
     - devices
     - size
   * - DACs ``XTHR``, ``XOFF``
     - two ``sinkdac`` arrays, 1 + 2 + 4 + 8 + 16 units and one reference unit each
     - unit sg13_hv_nmos W = 1.5 um, L = 3 um, from the unit sizing study
   * - bit switches ``XST0`` .. ``XSO4``
     - sg13_hv_nmos, gate on THRk or OFFk
     - one finger of 1 um by 0.45 um for each unit of the bit, so every unit sees the same drop
   * - cascode MC1
     - sg13_hv_nmos
     - W = 200 um in 20 fingers, L = 2 um
   * - OTA1
     - PMOS pair in its own well on VDD, NMOS mirror load, PMOS tail
     - pair 4 um by 2 um, load 2 um by 2 um, tail 8 um by 2 um (4 uA)
   * - bias
     - IBIAS diode, NMOS and PMOS mirrors, rhigh resistor for VREFN
     - VREFN = 0.35 V at tt from 2 uA into 0.5 um by 52 um of rhigh
   * - SC, SRH
     - transmission gate O1 to AE; PMOS RE to VDD
     - NMOS 60 um, PMOS 160 um, both L = 0.45 um

The reference unit of each DAC is diode-connected to the DAC's gate in the channel and fed by
IREF_THR or IREF_OFF. When EN is low, the bias mirrors are cut off and OTA1 has no tail current.

OTA1's output can rise only to about one PMOS gate-source voltage above VREFN less a saturation
voltage, because the pair's inputs sit at 0.35 V. The pair's common source sits at 1.76 V to 1.89 V
over the five corners, and the output ceiling is one saturation voltage below that, against the
1.17 V to 1.32 V that the full MC1 needs at full scale. A cascode cut to 1/20
of its width needs more than the ceiling, so the cascode fault shows as lost current instead of being
hidden by a wider OTA (Design review, R3).

Operating points
----------------

At full scale into 1 kOhm and into 9.9 kOhm, from operating points at each corner (a probe deck run
by hand with the schematic, not part of CI):

.. list-table::
   :header-rows: 1

   * - corner
     - VREFN (V)
     - VX (V)
     - MC1 gate (V)
     - OTA1 tail (V)
     - current into 1 kOhm (uA)
   * - tt
     - 0.348
     - 0.344
     - 1.248
     - 1.831
     - 237.5
   * - ss, 85 °C, resistors wcs
     - 0.379
     - 0.374
     - 1.310
     - 1.887
     - 236.6
   * - ff, −40 °C, resistors bcs
     - 0.306
     - 0.302
     - 1.169
     - 1.763
     - 237.4
   * - sf
     - 0.348
     - 0.344
     - 1.273
     - 1.803
     - 237.2
   * - fs
     - 0.349
     - 0.344
     - 1.221
     - 1.859
     - 237.9

Full scale is 237.5 uA rather than 248 uA, because the diode-connected reference unit runs at its
gate voltage while the output units run at VX, and the units' output conductance makes the LSB
about 4 % low. The specification's rows are relative (DNL and INL in LSB, compliance and charge as a
fraction of the delivered current), so this gain error does not enter them.

Benches
-------

.. list-table::
   :header-rows: 1

   * - bench
     - what it does
     - figures
   * - ``benches/dac_dc.sp``
     - cathodic phase held, 1 kOhm, each code of one DAC with the other at 0, one operating point
       per code; ``benches/linearity.py dc`` reads the currents from dac_dc.raw
     - thr_dnl_lsb, thr_inl_lsb, off_dnl_lsb, off_inl_lsb, thr_lsb_ua, off_lsb_ua
   * - ``benches/dac_step.sp``
     - the same codes stepped every 10 us in one 640 us transient; ``benches/linearity.py step``
       takes the current 0.2 us before the end of each step
     - the same six figures
   * - ``benches/compliance.sp``
     - full scale, the load stepped from 1 kOhm to the value that puts 2.42 V on the electrode
     - cath_err_pct, cath_ua, cath_top_v

DNL and INL are taken against the end-point line of each DAC, and the largest magnitude over the
codes is printed.

Results on the schematic
------------------------

From the clean-clone .ci/run of the commit that added the sink driver, with signoff's 40 fixed-seed
mismatch samples of dac_dc at tt and the five corners of the specification:

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - worst value
   * - dnl_threshold, dnl_offset
     - 0.5 LSB
     - 0.189, 0.249 LSB
   * - inl_threshold, inl_offset
     - 1 LSB
     - 0.139, 0.147 LSB
   * - dnl and inl from steps (both DACs)
     - 0.5 LSB, 1 LSB
     - 0.005 LSB, 0.027 LSB
   * - compliance_cathodic
     - 1 %
     - 0.24 % at ff_cold

The layout of the channel does not exist yet, so none of these is a sign-off figure. The rows stand
in signoff/pending until the extracted channel meets them.

A test (tests/python/test_dac_benches.py) turns two MSB units into dummies in a copy of the sinkdac
subcircuit and runs both DAC benches at tt. The DC sweep and the steps must then both show the DNL
of about 2.07 LSB that a 14-unit MSB gives by hand, within 0.02 LSB of each other.
