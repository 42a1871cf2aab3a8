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
     - unit sg13_hv_nmos W = 3 um, L = 3 um, from the unit sizing study
   * - bit switches ``XST0`` .. ``XSO4``
     - sg13_hv_nmos, gate on THRk or OFFk
     - one finger of 1 um by 0.45 um for each unit of the bit, so every unit sees the same drop
   * - reference replicas ``XSRT``, ``XMRT``, ``XSRO``, ``XMRO``
     - a bit switch with its gate on VDD and a cascode for each reference unit
     - switch 1 um by 0.45 um, cascode 4 um by 2 um
   * - replica OTAs ``XRT1`` .. ``XRT6``, ``XRO1`` .. ``XRO6``
     - as OTA1, with a switch on EN in the mirror's source, and a cap_cmim on the output
     - pair 4 um by 2 um, tail 4 um by 2 um (2 uA), capacitor 7 um by 7 um
   * - cascode MC1
     - sg13_hv_nmos
     - W = 200 um in 20 fingers, L = 2 um
   * - OTA1, in the block ``sink_bias``
     - PMOS pair in its own well on VDD, NMOS mirror load, PMOS tail
     - pair 4 um by 2 um, load 2 um by 2 um, tail 8 um by 2 um (4 uA)
   * - bias, in the block ``sink_bias``
     - IBIAS diode, NMOS and PMOS mirrors, rppd resistor for VREFN
     - VREFN = 0.421 V at tt from 4 uA into two rppd segments of 0.5 um by 100 um
   * - SC, SRH
     - transmission gate O1 to AE; PMOS RE to VDD
     - NMOS 60 um, PMOS 160 um, both L = 0.45 um

Each reference unit sinks its IREF_THR or IREF_OFF through a replica of a bit switch and a replica
cascode. IREF enters at the DAC's gate, which is the replica cascode's drain, and the replica OTA
drives the cascode's gate so that the replica node (RT or RO) sits at VREFN, where OTA1 holds VX.
The reference unit then runs at the drain voltage of the output units, and the copy ratio no longer
depends on VREFN or on the units' output conductance. sinkdac keeps DREF and G as separate ports for
this reason.

When EN is low, the bias mirrors are cut off and OTA1 has no tail current. A PMOS pulls each replica
cascode gate to VDD, so the reference stays diode-connected through the replica devices and IREF
keeps a path to VSS. An NMOS on EN opens the replica OTA's mirror source at the same time. Without
it the pulled-up output drives the OTA's input pair backwards into the mirror, and 73 uA flowed in
each replica with every control low.

The replica loop is closed through the cascode's source, a fast node, so its OTA output sees only
the cascode's gate. The 7 um by 7 um capacitor on each OTA output sets the dominant pole. Without it
the loop had 29 to 34 degrees of phase margin.

VREFN is set by rppd, whose sheet resistance moves by ±10 % over its corners with a small
temperature coefficient. The rhigh resistor of the first schematic moves by −25 % at bcs and by
−2300 ppm/K, which took VREFN to 0.23 V at ff, 85 °C, 3.0 V with bcs resistors.

OTA1's output can rise only to about one PMOS gate-source voltage above VREFN less a saturation
voltage, because the pair's inputs sit at VREFN. The pair's common source sits at 1.82 V to 1.95 V
over the five corners, and the output ceiling is one saturation voltage below that, against the
1.26 V to 1.43 V that the full MC1 needs at full scale. A cascode cut to 1/20
of its width needs more than the ceiling, so the cascode fault shows as lost current instead of being
hidden by a wider OTA (Design review, R3).

Operating points
----------------

At full scale into 1 kOhm, from the operating-point deck benches/sink_op.sp of commit 8f19666 on the
schematic at the specification's corners. The sink has not changed since; that deck has given way to
the command bench of the Source driver document, section Saturation margins, whose figures for
the units round to the same margins:

.. list-table::
   :header-rows: 1

   * - corner
     - VREFN (V)
     - VX (V)
     - MC1 gate (V)
     - OTA1 tail (V)
     - unit VDS − VDSAT (mV)
     - current into 1 kOhm (uA)
   * - tt
     - 0.421
     - 0.416
     - 1.344
     - 1.885
     - 150
     - 248.3
   * - ss, 85 °C, resistors wcs
     - 0.466
     - 0.461
     - 1.427
     - 1.951
     - 162
     - 248.2
   * - ff, −40 °C, resistors bcs
     - 0.377
     - 0.373
     - 1.262
     - 1.817
     - 138
     - 248.4
   * - sf
     - 0.420
     - 0.416
     - 1.370
     - 1.858
     - 148
     - 248.3
   * - fs
     - 0.421
     - 0.416
     - 1.316
     - 1.913
     - 152
     - 248.3

Full scale is 248.2 uA to 248.4 uA, within 0.2 % of 31 times the 4 uA references. The margin is
read from the PSP model's ``vdss`` on the LSB unit, and the MSB and reference units give the same
figure within 0.2 mV.

Layout
------

The sink is the sub-block ``sink`` of design/stim_channel/stim_channel.spice, drawn by
``coalt::block sink -netlist stim_channel.spice -place sink.place``. The placement file puts the two
DACs in the bottom row and turns the bit switches over onto the channel above them, so that each
DAC's drain pins and its switches' drains face one channel. The bit switches of the offset DAC and
the reference replicas' cascodes come next, then MC1 with the replicas' pull-ups, the two replica
OTAs with their compensation capacitors (each one MIM of 7 um by 7 um, drawn by coalt::block), and
the block sink_bias on top. VX, O1 and VSS carry the sink's current and are wired 1 um wide (the
netlist's ``* coalt::block wide`` line), MC1's drain and source and the bit switches' sources among
them. Each DAC's two S pins are wired to the 1 um Metal5 VSS strap of the channel above the DACs,
about 44 um of strap apart, or 3.8 Ohm at the 0.088 Ohm per square of Metal5 in the kit's typical
extraction style (libs.tech/magic/ihp-sg13g2-extract.tech), a hand figure. sink is a cell of signoff's library,
compared in LVS with the channel's netlist, and passes ``coalt::check ring sink``.

The block is 39315 um2 (``sink.area_um2`` of ``signoff run signoff/stim_channel.toml --only
drc,lvs,pex``), of which sink_bias takes 10144 um2 and the two DACs 1485 um2 each. With the source
sub-block's 18451 um2, the two drivers alone are over the 0.05 mm2 of the channel's stretch row for
area. The Metal4 spines of the 22 ports and of 16 nets that run in more than one channel take 31 um
of the block's 127 um width.

The sink's switches SC and SRH are drawn in the sub-block switches, in fingers of 20 um (Source
driver, Switches sub-block).

Source rail
-----------

Every unit of a DAC sinks its current into S, which the channel ties to VSS. In sinkdac each column
of units has a 0.2 um Metal2 source track, reached from each unit's source strap by one Via1. The
tracks meet a Metal3 bus 1 um wide above the array, two Via2 cuts on each track, and the bus leaves
the cell through two 1 um Metal2 pins at the top edge, one at each end, so the rail is fed from both
ends. The right pin stands two grid steps from G and B, which keeps the wide-metal spacing of
0.24 um. The subcircuit lists S once. At full scale 124 uA of one DAC flows in the rail.

The resistance from each unit's source to S is read from sinkdac's rc extraction by
``benches/rail_resistance.py``, which joins the nodes named S, solves the resistor network of the
net, and prints the farthest unit. For signoff's extraction, after
``signoff run signoff/stim_channel.toml --only drc,lvs,pex``::

    python3 benches/rail_resistance.py build/signoff/stim_channel/netlists/sinkdac.spice

.. list-table::
   :header-rows: 1

   * - extraction
     - nearest unit (Ohm)
     - farthest unit (Ohm)
   * - signoff's pex with ``parasitics = "rc"``
     - 24.0
     - 31.6

Signoff's netlist drives S from the right pin alone, because the GDS it extracts carries one label
for each port, and its figures are therefore those of a rail fed from one end, although in the sink
both pins are wired to VSS. An ngspice operating point of the same resistor network with 1 A into the farthest
unit's source (the deck that ``--deck`` writes) gave the same 31.6016 Ohm.

About 9 Ohm of every unit's figure is its own Via1, which carries only that unit's current. The
spread between units comes from the Metal2 tracks, 1.75 Ohm for each row of 3.98 um. Along the bus
the units of one row differ by 0.26 Ohm.

The same script estimates the DNL and INL that the rail gives. Every unit's drain net names its
group (D0 to D4 for the bits, DREF for the reference unit). For each code, every conducting unit
and the reference unit drive 4 uA into their sources, the node voltages of the rail are solved with
the pins at 0 V, and each bit loses gm/I times the mean rise of its sources over the reference
unit's source. The gate is taken as common to every unit. The 32 DAC currents then give the DNL and
INL against the end-point line, as benches/linearity.py takes them for the benches. With gm/I of
6.42 /V at tt (Unit sizing of the sink DAC, the table of the chosen unit)::

    python3 benches/rail_resistance.py build/signoff/stim_channel/netlists/sinkdac.spice --gm-id 6.42

.. list-table::
   :header-rows: 1

   * - bit
     - units
     - source rise over the reference at code 31 (uV)
     - current error at code 31 (LSB)
   * - 0
     - 1
     - +35.8
     - −0.00023
   * - 1
     - 2
     - +17.9
     - −0.00023
   * - 2
     - 4
     - +7.0
     - −0.00018
   * - 3
     - 8
     - −1.0
     - +0.00005
   * - 4
     - 16
     - −4.2
     - +0.00043

Over the 32 codes the estimate is 0.0091 LSB of DNL and 0.0065 LSB of INL, against the limits of
0.5 LSB and 1 LSB. The source voltages move with the code, because the other units' currents share
the tracks and the bus. The largest DNL falls at the step from code 27 to 28 and not at the MSB
transition.

The dac_dc bench at tt, with no mismatch, on the channel's schematic with sinkdac replaced by its
extraction, from ``signoff sim signoff/extracted_sinkdac.toml dac_dc --corner tt --samples 0 -j 1``
after the pex run above (the row with ``"c"`` from the same configuration pointed at the
extraction of a pex run without the rc setting):

.. list-table::
   :header-rows: 1

   * - sinkdac
     - DNL (LSB)
     - INL (LSB)
     - LSB (uA)
     - run time (s)
   * - schematic
     - 0.0030
     - 0.0175
     - 4.0101
     - 7.0
   * - extraction with ``parasitics = "c"``
     - 0.0030
     - 0.0175
     - 4.0101
     - 7.0
   * - extraction with ``parasitics = "rc"``
     - 0.0135
     - 0.0221
     - 4.0098
     - 8.3

Both DACs give the same figures.

The rail moves the simulated DNL by 0.0105 LSB and the INL by 0.0046 LSB, against 0.0091 LSB and
0.0065 LSB from the estimate. The two agree within a factor of 1.5. The change of the largest figure
is not quite the rail's own error, because that error adds at each code to the small nonlinearity
that the c extraction already shows, with either sign. The estimate also leaves out the body effect,
which makes it low. The units' bulk B is on VSS, and a rise of the source raises the source-bulk
voltage as well, so the current falls by (gm + gmb) × ΔV rather than gm × ΔV.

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
   * - ``benches/replica.sp``
     - loop gains of the two replica loops and OTA1, each opened at a twin of the OTA's inverting
       input device; start-up after EN rises; an operating point with every control low
     - thr_pm_deg, off_pm_deg, ota1_pm_deg, startup_thr_us, startup_off_us, idd_off_ua, ct_off_v,
       co_off_v, g_thr_off_v
   * - ``benches/saturation.py sink`` (bench ``sink_op``)
     - operating points in sampling and in CAT, at full scale and at code 1 (Source driver,
       Saturation margins)
     - margin_CONDITION_mv for each condition, sat_margin_sink_mv

DNL and INL are taken against the end-point line of each DAC, and the largest magnitude over the
codes is printed.

Results on the schematic
------------------------

From a ``signoff run`` of the commit that set VREFN with two 100 um rppd segments, with signoff's 40
fixed-seed mismatch samples of dac_dc at tt and the five corners of the specification:

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - worst value
   * - lsb_threshold, lsb_offset
     - 3.92 uA to 4.08 uA
     - 4.008 uA to 4.013 uA
   * - dnl_threshold, dnl_offset
     - 0.5 LSB
     - 0.183, 0.243 LSB
   * - inl_threshold, inl_offset
     - 1 LSB
     - 0.130, 0.139 LSB
   * - dnl and inl from steps (both DACs)
     - 0.5 LSB, 1 LSB
     - 0.005 LSB, 0.022 LSB
   * - compliance_cathodic
     - 1 %
     - 0.17 % at ff_cold
   * - replica_margin_threshold, replica_margin_offset (own rows)
     - at least 60 degrees
     - 72.6 degrees at ff_cold on the schematic; on the extracted sink the offset DAC's loop falls
       below 60 degrees at ff_cold
   * - ota1_margin (own row)
     - at least 60 degrees
     - 84.5 degrees at ff_cold

The rows of the replica bench are from ``signoff sim signoff/stim_channel.toml replica --schematic
--samples 0 -j 2``, and ``signoff sim signoff/stim_channel.toml dac_dc --schematic --samples 0
-j 2`` gave the LSBs of the table. Both benches reach their operating points at all five corners,
ff_cold and sf included.

The LSB rows hold without mismatch, as the specification locks them. Under the 40 mismatch samples
at tt the LSB spreads from 3.85 uA to 4.13 uA (sigma 0.053 uA and 0.056 uA), because a single reference unit
sets it. That spread is printed by signoff and not held.

With every control low the channel draws only the 10 uA of the bench's own reference and bias
sources, the replica cascode gates sit at VDD and each DAC gate at one VGS (0.86 V to 0.91 V).
Start-up after EN rises takes 0.52 us to 0.59 us to 0.1 % of the final current, set by OTA1
charging the gate of MC1.

The replica bench opens each loop at a twin of a named transistor, so it needs the schematic's
device names. Signoff's extracted netlist renumbers devices, so the bench has to change when the
channel is laid out. Its rows say so in signoff/pending.

The layout of the channel does not exist yet, so none of these is a sign-off figure. The rows stand
in signoff/pending until the extracted channel meets them.

A test (tests/python/test_dac_benches.py) turns two MSB units into dummies in a copy of the sinkdac
subcircuit and runs both DAC benches at tt. The DC sweep and the steps must then both show the DNL
of about 2.07 LSB that a 14-unit MSB gives by hand, within 0.02 LSB of each other.
