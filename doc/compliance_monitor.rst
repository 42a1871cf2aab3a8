Compliance monitor
==================

Two comparators watch the headroom of the current drivers. CMP1 compares the sink's output node O1
with VBN during the cathodic phase, and CMP2 compares the source's output node O2 with VBP during
the anodic phase. Each output is a 3.3 V logic signal that is high when its driver has lost its
headroom (CMPC for the sink, CMPA for the source). The monitor follows "A Precise Charge Balancing
and Compliance Voltage Monitoring Stimulator Front-End for 1024-electrodes Retinal Prosthesis",
Sections III.B and IV.B, except that VBN and VBP are not fixed voltages (0.3 V and 3.0 V there) but
are taken from the drivers themselves.

Headroom references
-------------------

VBN is the source of an NMOS follower ``XVN1`` whose gate is MC1's gate NG. ``XVN1`` is a copy of
MC1 at its length (2 um) and a twentieth of its width, and it carries 1 uA from the BN mirror, a
current density of 0.1 uA/um against MC1's 1.24 uA/um at full scale. MC1 leaves saturation when O1
falls below about NG − VT, and the follower's gate-source voltage at that low density is near its
threshold, so VBN sits near MC1's saturation edge and follows it over process and temperature
(Thresholds and margins). VBP is the mirror image: the PMOS follower ``XVP1``, a copy of MC2 at its
length (0.5 um) and a twentieth of its width, sits one gate-source voltage above MC2's gate PG and
carries 1 uA from the BP mirror.

When a driver runs out of headroom, its OTA drives the cascode gate towards its rail to hold VX or
VY. NG then rises to OTA1's ceiling and PG falls towards OTA2's tail node, so VBN rises and VBP
falls, and the comparator's input difference grows in the direction of the alarm.

Comparators
-----------

Each comparator is an open-loop two-stage amplifier with a 2 uA tail, a current-mirror load with
its diode on the reference side, a common-source second stage with a 2 uA load, and an inverter
chain to the output.

.. list-table::
   :header-rows: 1

   * - part
     - devices
     - size
   * - VBN follower ``XVN1``, ``XVN2``
     - sg13_hv_nmos, gate on NG, source on VBN; NMOS mirror of BN
     - 10 um by 2 um; 1 um by 4 um (1 uA)
   * - VBP follower ``XVP1``, ``XVP2``
     - sg13_hv_pmos, gate on PG, source on VBP, well on VDD; PMOS mirror of BP
     - 10 um by 0.5 um; 2 um by 2 um (1 uA)
   * - CMP1 pair ``XK3``
     - cell ``cmp1_in``, GA on O1, GB on VBN, well on VDD
     - two units of 4 um by 1 um for each half, A B B A
   * - CMP1 tail ``XK1``, ``XK2``
     - PMOS switch on CATB, PMOS mirror of BP
     - 2 um by 0.45 um; 4 um by 2 um (2 uA)
   * - CMP1 load and second stage ``XK4`` .. ``XK8``
     - NMOS mirror, NMOS common source on KA, PMOS load from BP
     - 2 um by 2 um; 4 um by 2 um; 4 um by 2 um (2 uA)
   * - CMP1 output ``XK10``, ``XK11``
     - one inverter from KN
     - 2 um and 1 um by 0.45 um
   * - CMP2 pair ``XL3`` .. ``XL6``
     - four sg13_hv_nmos units in the order A B B A, A on O2, B on VBP
     - 4 um by 1 um each
   * - CMP2 tail ``XL1``, ``XL2``
     - NMOS switch on ANO, NMOS mirror of BN
     - 1 um by 0.45 um; 2 um by 4 um (2 uA)
   * - CMP2 load and second stage ``XL7`` .. ``XL11``
     - PMOS mirror, PMOS common source on LA, NMOS load from BN
     - 4 um by 2 um; 8 um by 2 um; 2 um by 4 um (2 uA)
   * - CMP2 output ``XL13`` .. ``XL16``
     - two inverters from LN
     - 2 um and 1 um by 0.45 um

CMP2's pair is four single devices in the channel netlist and has no library cell. Its A B B A
order is held in the monitor's layout (see Layout).

CMP1 runs only while CAT is high and CMP2 only while ANO is high. A series switch opens each tail
outside its phase, and small switches hold the first-stage output (KA low, LA high) and the
second-stage output (KN high, LN low) whenever the phase control or EN is low. Both outputs are
then low and the comparators draw no current. The hold on EN is needed because CAT can be high
while EN is low (the replica bench's start-up test does this), and a floating KN at the output
inverter's input kept the compliance and replica operating points from converging. The followers
are biased from BN and BP, so they are off whenever EN is low.

.. list-table:: Ports of the sub-block ``monitor``
   :header-rows: 1

   * - port
     - direction
     - description
   * - CMPC
     - digital out
     - high while CAT is high and O1 is below VBN
   * - CMPA
     - digital out
     - high while ANO is high and O2 is above VBP
   * - O1, O2
     - in
     - the drivers' output nodes
   * - NG, PG
     - in
     - the gates of MC1 and MC2, for VBN and VBP
   * - CAT, CATB, ANO, ANOB
     - in
     - the phase controls and their complements, which enable CMP1 and CMP2
   * - EN, ENB
     - in
     - channel enable and its complement
   * - BN, BP
     - in
     - NMOS and PMOS bias from ``sink_bias``
   * - VDD, VSS
     - supply
     - 3.3 V and ground

Thresholds and margins
----------------------

The alarm bench runs one short-timing period up to the end of ANO at full scale into 3, 8 and
12 kOhm, driven by the sequencer and alarm latch through d_cosim with ABORT low. Its post script
prints the latch's two flags for each load (``cath_*`` and ``an_*``, which the rows judge), the
comparator outputs read over the same phases (``cmp_cath_*`` and ``cmp_an_*``), and the voltage
across each comparator's inputs 1 us before each phase ends (``o1_vbn_*_mv`` = O1 − VBN and
``vbp_o2_*_mv`` = VBP − O2, so that a positive figure is on the silent side). From ``signoff sim
signoff/stim_channel.toml alarm --schematic --samples 0 -j 2``, in mV:

.. list-table::
   :header-rows: 1

   * - corner
     - O1 − VBN at 3, 8, 12 kOhm
     - VBP − O2 at 3, 8, 12 kOhm
     - flags at 3, 8 and 12 kOhm, both phases, latch and comparators
   * - tt
     - 1955, 713, −589
     - 1992, 745, −966
     - 0, 0, 1
   * - ss, 85 °C, wcs
     - 1883, 640, −623
     - 1929, 680, −986
     - 0, 0, 1
   * - ff, −40 °C, bcs
     - 2022, 780, −550
     - 2055, 808, −940
     - 0, 0, 1
   * - sf
     - 1956, 712, −545
     - 1993, 746, −1026
     - 0, 0, 1
   * - fs
     - 1954, 713, −634
     - 1992, 744, −905
     - 0, 0, 1

Read from the raw files of the same runs at the same instants, VBN is 0.52 V to 0.65 V at 8 kOhm
and rises to 0.88 V to 0.98 V at 12 kOhm, where O1 is 0.33 V to 0.36 V. VBP is 2.68 V to 2.80 V at
8 kOhm and falls to 1.92 V to 2.04 V at 12 kOhm, where O2 is 2.92 V to 2.96 V. O2 cannot rise above
VY, so the source's loss of headroom shows mostly as the fall of PG, which OTA2 drives towards its
tail to hold VY and which the followers let go low. VBP follows PG, and the smaller margins at
12 kOhm are therefore those of the sink. At 3 and 8 kOhm neither output rises above 0.1 mV at any
point of either phase, the blanking time included. At 12 kOhm both outputs cross half the supply
0.07 us to 0.09 us after their phase starts.

Under mismatch, ``signoff sim signoff/margins.toml alarm --schematic --samples 40 -j 2`` runs the
alarm bench at tt with signoff's fixed seeds, every device of the channel drawn, the comparators and
the followers included. signoff/margins.toml is run by hand and holds each margin to its sign and
each flag to its row. All 40 samples ran:

.. list-table::
   :header-rows: 1

   * - figure
     - least margin (mV)
     - mean (mV)
     - sigma (mV)
   * - O1 − VBN at 8 kOhm
     - 647
     - 712
     - 25
   * - VBN − O1 at 12 kOhm
     - 535
     - 588
     - 28
   * - VBP − O2 at 8 kOhm
     - 690
     - 745
     - 23
   * - O2 − VBP at 12 kOhm
     - 928
     - 966
     - 21

Every flag of the 40 samples is that of the corners (silent at 3 and 8 kOhm, raised at 12 kOhm, in
both phases), and every mean is more than 20 sigma from zero. Most of the spread at 8 kOhm is the
spread of the full-scale current, which moves O1 and O2 by 8 kOhm times the current error. The
comparators' own offsets were not simulated separately. With 8 um by 1 um a side, area scaling puts
them at a few millivolts, which the samples' flags include and which is small against every margin
above.

A second simulation holds the cathodic sense and threshold in DC. ``signoff sim
signoff/crossings.toml monitor_op --schematic --samples 0 -j 2 --corner tt,ss_hot,ff_cold,sf,fs``
holds the cathodic phase and steps the load by 100 Ohm from 8 kOhm until CMPC is high:

.. list-table::
   :header-rows: 1

   * - corner
     - trip load (kOhm)
     - O1 at the trip (V)
     - VBN at the trip (V)
     - current at the trip (uA)
   * - tt
     - 10.9
     - 0.582
     - 0.599
     - 247.99
   * - ss, 85 °C, wcs
     - 10.6
     - 0.650
     - 0.664
     - 247.99
   * - ff, −40 °C, bcs
     - 11.2
     - 0.512
     - 0.538
     - 247.99
   * - sf
     - 10.9
     - 0.582
     - 0.600
     - 247.99
   * - fs
     - 10.9
     - 0.581
     - 0.597
     - 247.99

At ff_cold the operating point at 8.7 kOhm failed gmin and source stepping and then stopped in its
transient fallback with a time step too small at node ithr, so signoff voids that corner's run.
The deck went on from the next load, and the ff_cold figures above are those that it printed. The
other four corners ran cleanly.

CMP1 therefore trips between the 8 kOhm and 12 kOhm points at every corner, before the sink has lost
any current, which agrees with the transient flags. At 8 kOhm and tt the same bench gives O1 =
1.298 V and VBN = 0.585 V, 712.7 mV apart, as the alarm bench gives in its transient. The electrode
voltage at the trip is 2.63 V to 2.78 V, so the alarm stays silent over the 2.4 V range of the
compliance rows. A 100 Ohm step moves O1 by about 25 mV, so the step and not the comparator's offset
sets how far O1 is below VBN at the trip. The anodic side has no DC equivalent, because the
source's gate is held on C1 only after a sampling phase.

Alarm sampling
--------------

The post script ``benches/alarm.py`` finds each phase from the half-swing crossings of CAT and ANO,
as the charge bench does. A latch flag counts for its phase when ALARM_CAT or ALARM_ANO is above
half the phase control's swing at any time point from the start of the phase to one clock (1 us)
after its end, because the latch takes the comparator on the clock edge that also ends the phase.
A flag that is already high when its phase starts counts as well, so a latch that is set in the
wrong phase or never cleared fails the silent rows. The comparator figures use the window from 2 us
after the phase starts to its end. The latch samples once per 1 MHz clock, so a comparator pulse
shorter than a clock period between two edges sets the comparator figure and may not set the
latch. tests/python/test_alarm.py checks both readings with a latch set on the edge that ends the
phase and one set a clock later, a latch high before its phase, the two flags apart, a waveform
that ends before the latch is read, a comparator rise just before and just after the blanking
time, a pulse that ends before it, a rise in the other phase and after the phase, flags and outputs
just below and above the threshold, loads in both orders, a latch flag without its comparator, and
a missing vector, a missing file and a garbled file, which must fail.

Compliance
----------

The compliance bench holds each driver's current while the load rises. Its cathodic half is a set
of operating points with SG high, first at full scale into 1 kOhm, which gives the reference
current, and then at 12 load values up to the one that puts 2.42 V on the electrode. Its anodic
half is one transient after the operating points. CAT falls at 2 us, SMP samples the full-scale
current from 4 us to 54 us with SG falling 1 us before it, DP dumps O2 for 10 us, and ANO then
stays high. The load stays at 1 kOhm for 26 us and then takes the same 12 values in steps of 10 us.
A behavioural source beside ``rload`` takes back the part of its current that the step's load does
not carry, and it is zero while ANO is low, so the operating points do not see it. The current is
read 0.1 us before each step ends, and the error is the largest change of the current from the
1 kOhm figure. At ff_cold the operating points need more than ngspice's default 100 Newton steps,
so the bench sets ``itl1=500``. From ``signoff sim signoff/stim_channel.toml compliance
--schematic --samples 0 -j 2``:

.. list-table::
   :header-rows: 1

   * - corner
     - cath_err_pct (%)
     - cath_ua (uA)
     - cath_top_v (V)
     - an_err_pct (%)
     - an_ua (uA)
     - an_top_v (V)
   * - tt
     - 0.1190
     - 248.29
     - 2.417
     - 0.0016
     - 248.04
     - 2.418
   * - ss, 85 °C, wcs
     - 0.0873
     - 248.21
     - 2.418
     - 0.0210
     - 248.01
     - 2.418
   * - ff, −40 °C, bcs
     - 0.1663
     - 248.41
     - 2.416
     - 0.0046
     - 248.06
     - 2.417
   * - sf
     - 0.1233
     - 248.30
     - 2.417
     - 0.0015
     - 248.04
     - 2.418
   * - fs
     - 0.1206
     - 248.29
     - 2.417
     - 0.0016
     - 248.04
     - 2.418

The specification's limit is 1 % for both halves.

Quiescent current
-----------------

The quiescent bench gives the channel a supply of its own and feeds the reference inputs from it,
because the reference DACs will draw their currents from VDD. It first prints the supply current
with every control low (``idd_low_ua``, an operating point at t = 0 where every phase source is low),
then runs one full-timing period and integrates the supply current over SMP, the three gaps and
SHT. ``idd_ua`` is that charge divided by the 1000 us of those windows, and ``sht_ua`` is the mean
current during SHT. The integration takes steps of at most 0.2 us, as the charge benches do,
because with 1 us steps the run stopped at ANO rising at ff_cold with a time step too small at
node ithr.

From ``signoff sim signoff/stim_channel.toml quiescent --schematic --samples 0 -j 2``:

.. list-table::
   :header-rows: 1

   * - corner
     - idd_ua (uA)
     - SMP (nC)
     - gap after SMP (nC)
     - gap after CAT (nC)
     - gap after ANO (nC)
     - SHT (nC)
     - sht_ua (uA)
     - idd_low_ua (uA)
   * - tt
     - 29.29
     - 14.26
     - 2.874
     - 2.857
     - 0.101
     - 9.200
     - 10.00
     - 10.00
   * - ss, 85 °C, wcs
     - 29.28
     - 14.26
     - 2.870
     - 2.852
     - 0.101
     - 9.201
     - 10.00
     - 10.00
   * - ff, −40 °C, bcs
     - 29.30
     - 14.27
     - 2.878
     - 2.852
     - 0.102
     - 9.201
     - 10.00
     - 10.00
   * - sf
     - 29.29
     - 14.26
     - 2.874
     - 2.857
     - 0.101
     - 9.201
     - 10.00
     - 10.00
   * - fs
     - 29.29
     - 14.26
     - 2.874
     - 2.857
     - 0.101
     - 9.200
     - 10.00
     - 10.00

The specification's limit is 60 uA.

At tt, a hand sum from other benches agrees within 0.1 %. In sampling the channel carries the
full-scale 248 uA through the source and the sink, the settle bench's 27.65 uA of bias (Source
driver, Results on the schematic) and the 10 uA of references, 285.65 uA for 50 us, or 14.28 nC
against the printed 14.26 nC. The two dump gaps carry the same current for 10 us each (2.86 nC
against 2.87 nC and 2.86 nC), and the last gap and SHT carry the 10 uA of references (0.10 nC and
9.20 nC). The sum is 29.30 uA against the printed 29.29 uA. With every control low and in shorting
the channel draws only the reference currents, which keep their path through the reference units.

tests/python/test_quiescent.py runs the deck's measurement block on tests/cases/quiescent_resistive.cir,
where 10 uA flows throughout, 200 uA more in SMP and in the gaps after SMP and CAT, and 1 mA in CAT
and ANO, which must not count. The hand sum is 24.0 uA. A case without an SHT source must print no
idd_ua.

Layout
------

The monitor is the sub-block ``monitor`` of design/stim_channel/stim_channel.spice, drawn by
``coalt::block monitor -netlist stim_channel.spice -place monitor.place``. It has four rows. The two
lower rows hold CMP1 with the VBN follower and face one channel, and the two upper rows hold CMP2
with the VBP follower and face the next. Every inner net of a comparator, its reference included,
is therefore wired in one channel, and only the 16 ports need Metal4 spines.

CMP1's pair cmp1_in stands at the left end of the second row with its load mirror ``XK4``, ``XK5``
beside it. Its pins are at its right end, above the tail ``XK1``, ``XK2`` and the followers ``XVN1``,
``XVN2`` in the row below. The pair's two S pins are 1 um wide, so the block wires SK 1 um wide and
draws ``XK2``'s drain wide.

CMP2's pair ``XL3`` to ``XL6`` is placed in the third row in the netlist's order, O2, VBP, VBP, O2.
The four are one cell in one orientation at a pitch of 7.68 um, so the centroids of the two halves
coincide. ``XL2`` and ``XL11``, both 2 um by 4 um NMOS, stand on either side at the same 2.3 um gap.
The block draws no dummies, so the two outer devices have a different neighbour than the two inner
ones. Each device sits inside its own tap ring, and the next cell is beyond that ring and the 2 um
gap between cells. LVS accepts the four in any order, so tests/python/test_monitor_layout.py reads the
drawn monitor and fails when the halves' centroids are more than 0.48 um apart, when the devices
differ in cell or orientation, or when they are not on one row. signoff's fault monitor_pair_apart
places the halves side by side (O2, O2, VBP, VBP), which LVS passes and the test fails.

monitor is a cell of signoff's library, compared in LVS with the channel's netlist, and passes
``coalt::check ring monitor`` (52 transistors, the units and dummies of cmp1_in included). The
neighbour rule is judged on cmp1_in, which the block places unchanged, by ``coalt::check neighbours
cmp1_in`` (4 active units and 14 dummies). On a block the neighbour check cannot run. It reads
Magic's extraction of the top cell, which holds no devices of its own, and fails with ``cannot
run``.

The block is 98.55 um by 96.52 um, 9538.7 um2 (``monitor.area_um2`` of ``signoff run
signoff/stim_channel.toml --only drc,lvs,pex -j 2``). The same run's extraction holds 588.3 fF of
wiring capacitance.

Alarm after extraction
~~~~~~~~~~~~~~~~~~~~~~

signoff/extracted_monitor.toml, a configuration run by hand outside CI, puts the extracted monitor
in place of its subcircuit in the channel's schematic. signoff takes a subcircuit from the file of
the cell that instantiates it before it looks at other cells, and the channel's netlist holds
monitor itself. The configuration therefore reads a copy of the channel's netlist without that
subcircuit::

    signoff extract signoff/stim_channel.toml monitor
    sed '/^\.subckt monitor /,/^\.ends monitor/d' design/stim_channel/stim_channel.spice > build/extracted/stim_channel_without_monitor.spice
    signoff sim signoff/extracted_monitor.toml alarm --samples 0 --corner tt,ss_hot -j 2 --out build/signoff/extracted_monitor

The schematic's figures are from ``signoff sim signoff/stim_channel.toml alarm --schematic --samples
0 --corner tt,ss_hot -j 2 --out build/signoff/alarm_schematic``:

.. list-table::
   :header-rows: 1

   * - corner
     - monitor
     - O1 − VBN at 8 kOhm (mV)
     - O1 − VBN at 12 kOhm (mV)
     - VBP − O2 at 8 kOhm (mV)
     - VBP − O2 at 12 kOhm (mV)
     - flags at 3, 8 and 12 kOhm
   * - tt
     - schematic
     - 712.69
     - −588.84
     - 744.92
     - −966.21
     - 0, 0, 1
   * - tt
     - extracted
     - 712.69
     - −588.84
     - 744.94
     - −966.19
     - 0, 0, 1
   * - ss, 85 °C, wcs
     - schematic
     - 640.17
     - −622.58
     - 679.81
     - −985.95
     - 0, 0, 1
   * - ss, 85 °C, wcs
     - extracted
     - 640.17
     - −622.58
     - 679.83
     - −985.95
     - 0, 0, 1

The flags are those of both phases, from the latch and from the comparators alike. The margins are
read 1 us before each phase ends, where the wiring capacitance no longer matters, and move by at
most 0.02 mV. Read from the raw files of the same runs, the outputs at 12 kOhm cross half the supply
0.11 us after their phase starts with the extracted monitor, against 0.07 us to 0.08 us with the
schematic, well inside the 2 us blanking time. The other three corners were not run.

Benches
-------

.. list-table::
   :header-rows: 1

   * - bench
     - what it does
     - figures
   * - ``benches/alarm.sp``
     - one short-timing period to the end of ANO at full scale, for 3, 8 and 12 kOhm, driven by the
       sequencer and alarm latch through d_cosim; ``benches/alarm.py`` reads alarm_3k.raw,
       alarm_8k.raw and alarm_12k.raw
     - cath_3k .. an_12k from the latch, cmp_cath_3k .. cmp_an_12k, o1_vbn_3k_mv .. vbp_o2_12k_mv
   * - ``benches/compliance.sp``
     - cathodic operating points, then the anodic transient
     - cath_err_pct, cath_ua, cath_top_v, an_err_pct, an_ua, an_top_v
   * - ``benches/quiescent.sp``
     - every control low, then one full-timing period at full scale into 3 kOhm
     - idd_ua, idd_low_ua, sht_ua, smp_nc, dn_gap_nc, dp_gap_nc, last_gap_nc, sht_nc
   * - ``benches/monitor_op.sp``
     - cathodic phase held, load stepped by 100 Ohm from 8 kOhm until CMPC is high; by hand
       (signoff/crossings.toml), not in CI
     - trip_kohm, trip_o1_v, trip_vbn_v, trip_ua, o1_8k_v, vbn_8k_v
