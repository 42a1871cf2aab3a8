Source driver
=============

The source driver pushes the anodic current into the active electrode. Its output device MOP, an
sg13_hv_pmos with its source on VDD, copies the sink's current during sampling and returns it in
the anodic phase. In sampling the sink pulls its full-scale current through SS, the PMOS cascode MC2
and MOP, and S5 connects MOP's gate to the cascode's outer node O2. MOP is then diode-connected
through the cascode, and C1 stores the gate voltage at which MOP carries exactly the sink's current.
S5 opens 1 us before sampling ends. In the anodic phase SA connects O2 to AE and SRL pulls RE to VSS,
so MOP, with its gate held on C1, delivers the stored current. OTA2 holds MOP's drain VY at VREFP by
driving the gate of MC2, so MOP sees the same drain voltage while it is sampled and while it
delivers. The circuit follows the dynamic current copy of "A Precise Charge Balancing and
Compliance Voltage Monitoring Stimulator Front-End for 1024-electrodes Retinal Prosthesis",
Sections III and IV.

Between phases, DN ties O1 to VDD in the gap after sampling and DP ties O2 to VSS in the gap after
the cathodic phase, so each driver is regulating when its stimulation phase starts. In shorting, SHA
and SHR tie both electrodes to VSH.

Circuit
-------

.. list-table::
   :header-rows: 1

   * - part
     - devices
     - size
   * - MOP ``XHOLD.XMOP``
     - sg13_hv_pmos, gate on HOLD, drain on VY
     - W = 90 um in 9 fingers, L = 1 um
   * - C1 ``XHOLD.XC1``
     - cell ``c1``, TOP on HOLD, BOT on VDD
     - 4 pF of cap_cmim
   * - S5 ``XHOLD.XS5``
     - cell ``s5``, Z on HOLD, A on O2, EN on SG, ENB on its complement SGB
     - dummy-compensated transmission gate, every dummy on Z
   * - cascode MC2 ``XMC2``
     - sg13_hv_pmos, source on VY, drain on O2
     - W = 200 um in 20 fingers, L = 0.5 um
   * - OTA2 ``XP1`` .. ``XP5``
     - NMOS pair with VREFP on the diode side, PMOS mirror load, NMOS tail from BN
     - pair 4 um by 2 um, load 4 um by 2 um, tail 4 um by 4 um in 2 fingers (4 uA)
   * - OTA2 input followers ``XF1`` .. ``XF4``
     - an NMOS source follower in front of each input (VREFP to RS, VY to YS), each biased from BN
     - followers 4 um by 2 um, sinks 2 um by 4 um (2 uA each)
   * - MC2 gate pull-ups ``XPG``, ``XPGC``
     - sg13_hv_pmos on EN and on CATB, pull MC2's gate to VDD while EN is low and in CAT
     - 1 um by 0.45 um each
   * - VREFP in ``sink_bias``
     - 4 uA from an NMOS mirror of BN through two rppd segments from VDD
     - 0.5 um by 100 um each, as for VREFN; 2.879 V at tt
   * - control inverters
     - SMPB, ANOB, SGB, SHTB, DNB from their inputs
     - ANOB as CATB (8 um and 4 um), the others 1 um to 4 um

VREFP is made as VREFN is, so both references follow rppd and the bias current together. OTA2
compares VY with VREFP, both near VDD. With the inputs straight on the pair, XP2's drain (MC2's
gate) stood only about VGS(XP2) − VSG(MC2) above the tail, whatever the supply, and XP2 left
saturation at fs. The followers move both inputs one VGS down, so the tail sits about two VGS
below VY while MC2's gate stays one VSG below it. Their mismatch adds to OTA2's offset, which is the
same in sampling and in the anodic phase and so does not move the copy. The followers and their
sinks are matched pairs, to be drawn in common centroid beside XP1 and XP2.

In CAT, O2 floats up to VDD and VY follows, so OTA2 drives MC2's gate to its floor. With the
followers that floor is low, and when DP then pulls O2 down in about 2 ns, MC2's gate capacitance
carried its gate to about 1.5 V below VSS. XPGC holds MC2 off in CAT, so its gate starts from VDD
when DP closes. The charge bench prints the least voltage of MC2's gate as ``pg_min_v``, and the
project's row pg_floor holds it at −0.3 V or more at tt; the fault pg_pullup_cut leaves XPGC out.

In sampling MOP is diode-connected through MC2 and S5, so MC2's VDS is VSG(MOP) − (VDD − VREFP),
0.35 V less than MOP's own VSG. At code 1 MOP's VSG is lowest, and with MOP at 100 um by 0.5 um
MC2 stood 10 mV inside the linear region at ss_hot. MOP at 90 um by 1 um raises its VSG at low
current and keeps its own margin at full scale (Saturation margins below).

Switches
--------

.. list-table::
   :header-rows: 1

   * - switch
     - connects
     - devices
     - driven by
   * - SS
     - O1 to O2
     - NMOS 10 um, PMOS 40 um
     - SMPD (SMP through two inverters), SMPB
   * - SC
     - O1 to AE
     - NMOS 60 um, PMOS 160 um
     - CAT, CATB
   * - SA
     - O2 to AE
     - NMOS 100 um, PMOS 300 um
     - ANO, ANOB
   * - SRH
     - RE to VDD
     - PMOS 160 um
     - CATB
   * - SRL
     - RE to VSS
     - NMOS 60 um
     - ANO
   * - SHA, SHR
     - AE and RE to VSH
     - NMOS 10 um, PMOS 20 um each
     - SHT, SHTB
   * - DN
     - O1 to VDD
     - PMOS 20 um
     - DNB
   * - DP
     - O2 to VSS
     - NMOS 10 um
     - DP

Every switch has L = 0.45 um. SC, SA and the shorting switches are transmission gates, because AE
and RE swing over the rail range. SRH, SRL, DN and DP each see one rail only. The phase inputs
drive the switches directly, so only SHT's switches are on while EN is low in shorting. With EN low
the OTA2 tail, the VREFP branch and MC2 are off.

SA was sized from a DC probe of the transmission gate alone, carrying 248 uA, with its node swept from
0.2 V to 3.0 V. At 100 um and 300 um its resistance peaks at 29 ohm at tt and 39 ohm at ss, 85 °C,
near 2.0 V. The first size, equal to SC (60 um and 160 um), peaked at 54 ohm at tt and 71 ohm at ss,
85 °C. SC keeps its size, so that the sink is unchanged, and therefore it stays above 40 ohm between
about 1.4 V and 2.8 V. In the charge bench at tt, SC drops 12 mV at 2.55 V (49 ohm), SRH 8 mV and
SRL 6 mV.

Hold node
---------

S5 opens on SG, 1 us before DN closes and SS opens. SS's NMOS half is driven from SMP through two
inverters and its PMOS half and DN through one, so DN closes before SS opens and O1 never floats.
With SS opening first, as first drawn, O1 fell with the sink's 248 uA for one gate delay, and the
charge bench driven from the sequencer stopped with a time step too small at that edge at tt, sf
and fs. The skew runs below show that the order costs nothing in charge once SG leads. When SS
opens, O2 rises to VDD and VY follows,
and MOP's gate-drain capacitance lifts HOLD by 4.5 mV. When DP pulls O2 down before the anodic
phase, VY returns to VREFP and HOLD returns within 0.1 mV of its sampled value, so the step costs
almost nothing in charge.

With ngspice's default gmin of 1 pS, HOLD fell by 24 uV/us at tt throughout the cathodic and
anodic phases, about 100 pA out of the node, and the anodic charge came out 2.7 % high. The same
bench with an ideal 4 pF capacitor in place of c1, with one 51 um by 51 um cap_cmim, or with gmin at
1e-15 showed no droop, and a DC operating point with HOLD forced to 2.41 V drew 1 pA. The drain is
therefore gmin across the 41 capacitor units, not a leakage of the circuit, so the charge benches
set gmin to 1e-15. At that gmin, 3 of signoff's 40 mismatch samples at tt stopped at EN rising with
a time step too small, and the charge benches integrate with gear, which ran all three.

The benches of the cathodic phase (dac_dc, dac_step, sink_op and replica) hold SG low, as in
CAT, and set rshunt to 1 TOhm, because the hold node then has no DC path. With SG high instead, the
operating points failed at ff_cold, and with SG low and no rshunt every operating point fell back
to a transient one. With rshunt the LSB, linearity, compliance and loop-margin figures are those
of the sink driver before the source was added (4.0077 uA to 4.0129 uA, 0.165 % and 72.6 degrees
at worst over the five corners). The compliance bench holds SG high in its operating points and
samples before its anodic transient (see Compliance monitor).

Saturation margins
------------------

``benches/saturation.py`` is a command bench of signoff, run as ``sink_op`` and ``source_op``. It
finds each device in signoff's netlist by its terminal nets and the size of one finger
(``benches/devices.py``), so it reads the same devices on the schematic and on an extracted
netlist, and it fails when a device is found a different number of times than the schematic has
fingers. It runs operating points with both DACs at full scale (248 uA) and with both at code 1
(8 uA), in sampling and in the driver's own stimulation phase at 1 kOhm and at the compliance
point. The compliance point is the load that puts VDD − 0.9 V across the electrode at the nominal
current, 2.4 V at 3.3 V, so that the driver keeps the headroom of the specification's compliance
row at any supply. Outside sampling HOLD is driven at the voltage that sampling gave it. Each
condition prints the least VDS − VDS,sat (the PSP model's ``vdss``) of the devices that carry
current, and the least of all is ``sat_margin_sink_mv`` or ``sat_margin_source_mv``:

.. list-table::
   :header-rows: 1

   * - driver
     - devices
   * - sink
     - the DAC units of the bits that are on and the reference units, the replica cascodes MRT and
       MRO, MC1, OTA1's input pair and the replica OTAs' input pairs
   * - source
     - MOP, MC2, OTA2's input pair and its two followers

The bit switches conduct in the linear region by design and are left out; their drop is taken off
the units' margin, since the units' drains sit below VX by that drop. The project's rows
saturation_sink and saturation_source hold each at 50 mV or more at every corner.

``signoff sim signoff/crossings.toml sink_op source_op --schematic --samples 0 -j 6`` gave, in mV,
with the device and condition that set the least:

.. list-table::
   :header-rows: 1

   * - corner
     - sink
     - where
     - source
     - where
   * - tt
     - 150
     - LSB unit, every condition
     - 119
     - MOP, full scale
   * - ss, 85 °C, wcs
     - 162
     - LSB unit, every condition
     - 58
     - MC2, sampling at code 1
   * - ff, −40 °C, bcs
     - 138
     - LSB unit, every condition
     - 117
     - MOP, full scale
   * - sf
     - 148
     - LSB unit, every condition
     - 117
     - MC2, sampling at code 1
   * - fs
     - 152
     - LSB unit, every condition
     - 118
     - MOP, full scale

The crossings are in the Corner crossings document. In the same run OTA2's pair and its followers
stood at least 846 mV from saturation at the five corners, MC1 at least 170 mV, the replica
cascodes at least 219 mV and the OTAs' other input devices at least 246 mV.

By hand at tt, for the LSB unit of the threshold DAC (xthr.xa2_4, 3 um by 3 um at 4 uA) in the
cathodic phase at full scale into 1 kOhm: its drain sits at 0.409 V, VGS is 0.885 V and the model's
VTH 0.577 V. In strong inversion VDS,sat is (VGS − VTH)/n, 0.308 V for n = 1 and 0.237 V for
n = 1.3, so the margin lies between 101 mV and 172 mV. The bench gives 150.2 mV (the model's
``vdss`` of 0.259 V, n = 1.19). A doubled VDS,sat would give −109 mV and a swapped sense −150 mV.

Benches
-------

.. list-table::
   :header-rows: 1

   * - bench
     - what it does
     - figures
   * - ``benches/charge.sp``
     - one short-timing period driven by the sequencer through d_cosim
       (``benches/sequencer_short.inc``), codes 31 and 31, 3 kOhm between AE and RE;
       ``benches/charge.py`` reads charge.raw
     - mismatch_pct, qcat_nc, qan_nc; from the post script mismatch_raw_pct, mismatch_gap_pp,
       cat_first_pc, cat_last_pc, ano_first_pc, ano_last_pc
   * - ``benches/charge_full.sp``
     - the same with the full timing (``benches/sequencer_full.inc``)
     - the same
   * - ``benches/settle.sp``
     - sampling at full scale up to 0.1 us before S5 opens, on a supply of the channel's own, from
       ``benches/phases_short.inc``
     - settle_us, copied_ua, bias_ua
   * - ``benches/saturation.py source`` (bench ``source_op``)
     - operating points in sampling and in ANO (Saturation margins)
     - margin_CONDITION_mv for each condition, sat_margin_source_mv

The charge benches and the alarm bench run the Verilator model of the sequencer and alarm latch
(build/cosim/, built by ``make``) on a 1 MHz d_osc clock, with START held high and both code inputs
at 31. Its outputs leave the bridges with 5 ns edges and reach the channel's pins through 2 kOhm
into 1 pF each, as from a logic output through its wiring. A piecewise-linear source in each
include, which drives only a resistor, puts a breakpoint on every clock edge where a phase control
changes and at the end of its 5 ns ramp. Without it the alarm bench stopped with a time step too
small at SMP falling at ff_cold. The charge decks add a pulse source with a breakpoint on every
clock edge, because their mismatch follows the time grid (Time step below). Without those edges
charge gave 0.0353 % instead of 0.0236 % at tt, and charge_full 0.051 % instead of 0.400 % (CI time
document, Measured levers). Straight from the bridges, the charge bench stopped with a time step too
small at 0.5 us with 1 ns edges, at ANO rising with 5 ns edges and in 1 of 40 mismatch samples with
20 ns edges, and through 2 kOhm alone at sf and fs at SMP falling. The pulse includes
``benches/phases_short.inc`` and ``benches/phases_full.inc`` give the same period with 5 ns edges for the settle bench, the skew runs
and the tests: SMP from 2 us for 50 us, SG falling 1 us before SMP, DN in the gap after SMP, CAT, DP
in the gap after CAT, ANO, and SHT after the third gap. EN is high from the start of SMP to the end
of ANO. tests/python/test_cosim.py holds every edge of the sequencer's short timing to within 5 ns
of the short pulse include, relative to SMP rising.

Each charge window starts 5 us before its phase's rising edge and ends 5 us after its falling edge,
half-way into the gaps, so the switch edges and the tail after a switch opens are counted. The deck
finds the edges with ``meas ... when`` and integrates with ``meas ... integ``. The post script finds
the same edges in the raw file by linear interpolation and integrates the trapezoids itself,
including the interpolated ends. The edge charges (first and last microsecond of each phase) come
from the post script only, because ``integ`` does not interpolate inside a time step. The post
script also reads the deck's mismatch_pct from run.log and prints mismatch_gap_pp, the difference
of the two in percentage points, which the project's rows charge_agreement and
charge_full_agreement hold under 0.01. Both charge decks cap the time step at 0.2 us (see Time step
below) and end 2.5 us after the anodic window, because no figure reads SHT. S5 is open at t = 0, so
HOLD has no DC path there, and an initial condition holds it at VDD for the transient's operating
point only.

The settle bench gives the channel its own supply and takes the copied current as that supply's
current less the same current with both codes at 0 (22.5 uA to 22.7 uA of bias). settle_us is the
first time point after the last one outside 0.1 % of the final value, counted from SMP's rising edge.
Its print step of 0.5 us sets its resolution. A run of the same deck with 10 ns steps at tt gave
0.485 us, against 0.454 us with the 0.5 us step.

tests/python/test_charge.py checks the post script against hand charges and runs the deck's
measurement block on tests/cases/charge_resistive.cir, where 250 uA in the cathodic window and
247.5 uA in the anodic one give a mismatch of exactly 1 %. tests/python/test_channel_netlist.py
holds that S5's Z, which carries every dummy, is on MOP's gate and C1's top plate and that A is on
the cascode's drain O2.

Each reference input of the benches (IREF_THR, IREF_OFF and IBIAS) carries 1 pF to ground, as the
wiring from the reference DACs will. With ideal current sources into bare gates, charge_full
stopped with a time step too small at node ithr at ss_hot and sf on the edges of CAT and ANO, and
one of the 40 mismatch samples of charge stopped the same way at ANO rising.

Time step
---------

Each unit of c1 is the kit's cap_cmim, which puts 55 mOhm in series with its capacitor, so the hold
node is joined to 41 internal nodes with a time constant of about 5 fs. With the time step capped
only by the print step (20 us in the full timing), the hold node crept up by 0.7 mV per ms at
ff_cold throughout both phases and charge_full gave 0.716 %. The creep follows the step and not
the circuit. The same deck at ff_cold gave 0.45 % with a 1 us cap and 0.022 % with 0.2 us, and one
51 um by 51 um cap_cmim in place of c1 gave 0.027 % without a cap. Tighter tolerances (abstol of
1e-15 and vntol of 1e-9, or reltol of 1e-5) left it as it was.

At ss_hot the creep remains at 0.2 us. charge_full gave 0.391 % there at 0.2 us, 0.207 % at 0.1 us
and 0.353 % at 0.2 us with abstol of 1e-15. With c1 replaced by 41 ideal 97.28 fF capacitors it gave
0.0148 %, with 41 ideal capacitors each behind 55 mOhm 0.060 %, and with one 51 um unit 0.0117 %.
The full-timing figures at ss_hot therefore carry up to about 0.38 percentage points of simulator
error, in the direction of a lower anodic charge. The cut C1 of the c1_cut fault, 40 times smaller,
moved the same figure only to 0.593 %, which a leakage into the hold node would have multiplied
many times. The benches keep the 0.2 us cap, which holds the CI time, and the short timing, with
110 us of hold, is far less exposed (0.049 % worst).

A review of the change ran the row charge_mismatch_full_hot (ff, 85 °C, bcs) at several steps. It
gave 0.180 % at 0.2 us, 0.326 % at 0.1 us, 0.530 % at 0.05 us and 0.142 % at 0.025 us, while one
ideal capacitor of c1's value gave 0.223 % at every step. ngspice's KLU solver gave 0.361 % at
0.2 us. The error therefore takes either sign, and in ten mismatch samples at that point it
reached +0.55 percentage points. These runs used copies of the decks that signoff wrote, with the
pulse includes and before design review D3, run with ngspice alone.

The paired run ``signoff sim signoff/paired.toml charge_full --schematic --samples 0 -j 5 --out
build/signoff/paired_one_cap`` (and ``--corner ff_cold --at temp=85`` for the hot row) runs the
same deck with c1 as one capacitor of the kit's MIM core with the capacitance of its 41 units at
each corner and without their series resistors (benches/c1_one_capacitor.spice). A ramp through
both forms at wcs drew the same 4.382 uA per V/us. Mismatch in percent, the drawn network from the
clean-clone .ci/run at cba8768:

.. list-table::
   :header-rows: 1

   * - corner
     - c1 as drawn
     - one capacitor
     - difference (percentage points)
   * - tt
     - 0.400
     - 0.026
     - 0.374
   * - ss, 85 °C, wcs
     - 0.289
     - 0.012
     - 0.277
   * - ff, −40 °C, bcs
     - 0.366
     - 0.028
     - 0.339
   * - sf
     - 0.416
     - 0.020
     - 0.396
   * - fs
     - 0.366
     - 0.047
     - 0.319
   * - ff, 85 °C, bcs
     - 0.428
     - 0.224
     - 0.205

With one capacitor the full timing is as balanced as the short timing at the five corners, and the
hot row keeps 0.22 % from S5's leakage, as the earlier run with an ideal capacitor found. The
drawn network adds 0.21 to 0.40 percentage points at these six points, in every case toward a
lower anodic charge. The full-timing rows therefore carry that error, and stand in signoff/pending
with it (design review D1).

Results on the schematic
------------------------

The five corners, from ``signoff sim signoff/stim_channel.toml charge charge_full --schematic
--samples 0`` on a copy of the commit that made the sequencer's edges breakpoints (mismatch in
percent, the deck's figure; the raw file's figure agreed within 0.00003 percentage points in every
run):

.. list-table::
   :header-rows: 1

   * - corner
     - charge
     - charge_full
     - charge edges CAT, ANO (pC)
   * - tt
     - 0.0228
     - 0.400
     - 495.98, 495.23
   * - ss, 85 °C, wcs
     - 0.0028
     - 0.289
     - 496.01, 495.33
   * - ff, −40 °C, bcs
     - 0.0189
     - 0.366
     - 495.92, 495.28
   * - sf
     - 0.0293
     - 0.416
     - 496.10, 495.18
   * - fs
     - 0.0006
     - 0.366
     - 495.87, 495.35
   * - ff, 85 °C, bcs (row charge_mismatch_full_hot)
     -
     - 0.428
     -

The edge charges are the sums of the first and last microsecond of each phase from the short
timing. Those of CAT and ANO differ by 0.52 pC to 0.92 pC, against the 25 pC of the edge budget.
The cathodic charge is 24.80 nC in the short timing and 248.0 nC in the full timing at every
corner. The full-timing figures carry the simulator error of the Time step section, and with the
breakpoints on every sequencer edge they lie between 0.29 % and 0.43 %, where the pulse includes
gave 0.02 % to 0.39 %.

``signoff sim signoff/stim_channel.toml charge --schematic --corner tt --samples 40`` on the same
copy ran all 40 fixed-seed mismatch samples, from 0.0022 % to 0.0304 % (sample 35), and the agreement
of the two computations was 3.5e-5 percentage points at worst. Every figure meets the 1 % limit and
the 0.1 % stretch row of the short timing.

``signoff sim signoff/stim_channel.toml settle --schematic --samples 0``, on a copy of the commit
that moved DN ahead of SS, gave settle_us of 0.694 (tt), 0.775 (ss_hot), 0.677 (ff_cold),
0.720 (sf) and 0.740 (fs), against the 10 us of the stretch row, with 248.0 uA copied at every
corner and 22.5 uA to 22.7 uA of bias.

Skew of SS and DN
-----------------

S5 opens on SG one clock before SMP falls, so SS and DN switch 1 us after the hold node is
isolated. The charge bench's phase include takes the skew of SMP's falling edge (ss_skew), of DN's
rising edge (dn_skew) and the lead of SG (sg_lead) as parameters. These runs were made before the
charge bench was driven from the sequencer and before DN was moved ahead of SS (design review D3),
so SS's NMOS half still followed SMP directly. At tt, from ``signoff sim signoff/stim_channel.toml
charge --schematic --corner tt --samples 0 --at ss_skew=-0.5n,0.5n`` and the like on that commit
(mismatch in percent):

.. list-table::
   :header-rows: 1

   * - SG lead
     - no skew
     - SS −0.5 ns
     - SS +0.5 ns
     - DN −0.5 ns
     - DN +0.5 ns
   * - 1 us (the design)
     - 0.0366
     - 0.0363
     - 0.0370
     - 0.0364
     - 0.0364
   * - none, SG with SMP
     - 0.0154
     - 0.263
     - 0.0249
     - 1.279
     - 0.0635

With the lead, a skew of 0.5 ns either way moves the mismatch by less than 0.001 percentage points.
Without it, DN closing 0.5 ns before S5 opens pulls the hold node toward VDD through SS and breaks
the 1 % limit.

Dummies of S5
-------------

The same benches with s5_bare (``-dummy none``) in place of s5, on a copy of the tree in which XS5 and
the benches' include name s5_bare, made with the pulse includes before DN was moved ahead of SS:

.. list-table::
   :header-rows: 1

   * - corner
     - charge, s5
     - charge, s5_bare
     - charge_full, s5
     - charge_full, s5_bare
   * - tt
     - 0.0366
     - 0.253
     - 0.0506
     - 0.157
   * - ss, 85 °C, wcs
     - 0.0140
     - 0.228
     - 0.391
     - 0.596
   * - ff, −40 °C, bcs
     - 0.0222
     - 0.377
     - 0.0217
     - 0.340
   * - sf
     - 0.0219
     - 0.293
     - 0.0626
     - 0.196
   * - fs
     - 0.0490
     - 0.202
     - 0.120
     - 0.109
   * - ff, 85 °C, bcs
     -
     -
     - 0.180
     - 0.546

Without its dummies S5 takes 0.20 % to 0.38 % off the anodic charge of the short timing, in line
with the 0.26 % to 0.36 % of design review R7, and with them the short-timing mismatch stays under
0.05 % (mismatch in percent, from ``signoff sim signoff/stim_channel.toml charge charge_full
--schematic --samples 0`` on that copy).

Leakage over the hold
---------------------

At ff, 85 °C, bcs, in charge_full with the pulse include and every node of the hold saved, HOLD rose by 356 uV over the
1 ms of CAT, while O2 sat at VDD, and fell by 11 uV over ANO, while O2 sat at 0.75 V. With 4.05 pF of
c1 and about 0.15 pF of the gate of MOP as it was then (100 um by 0.5 um), the rise is 1.50 pA into the hold node, which is the 1.50 pA to
1.57 pA that the S5 hold switch document gives for s5 with A at VDD, and under the 1.6 pA budget. The
same run at ff, −40 °C, moved HOLD by 6 uV over CAT. The anodic current is 0.18 % low at ff and
85 °C, the figure of the row charge_mismatch_full_hot.

Hold switch after extraction
----------------------------

The channel is not laid out yet, so its rows run on the schematic. signoff/extracted_s5.toml, a
configuration run by hand outside CI, puts the extracted s5 (from ``signoff extract
signoff/stim_channel.toml s5``) in place of s5's subcircuit in the channel's schematic::

    signoff extract signoff/stim_channel.toml s5
    signoff sim signoff/extracted_s5.toml charge charge_full --schematic --samples 0 -j 6 --out build/signoff/extracted_s5
    signoff sim signoff/extracted_s5.toml charge_full --schematic --samples 0 --corner ff_cold --at temp=85 --out build/signoff/extracted_s5_hot

These runs, and the same charge deck with the schematic s5 (``signoff sim
signoff/stim_channel.toml charge --schematic --samples 0 -j 5``), were made at commit 1a60014,
with MOP at 100 um by 0.5 um and OTA2 without its followers; the charge_full column of the schematic
s5 is the two-core run of the CI time document. Mismatch in percent, with the sign of the anodic
charge's excess (+ where the anodic charge is the larger):

.. list-table::
   :header-rows: 1

   * - corner
     - charge, schematic s5
     - charge, extracted s5
     - charge_full, schematic s5
     - charge_full, extracted s5
   * - tt
     - −0.023
     - +0.021
     - −0.400
     - −0.365
   * - ss, 85 °C, wcs
     - −0.003
     - +0.031
     - −0.289
     - −0.247
   * - ff, −40 °C, bcs
     - −0.019
     - +0.042
     - −0.366
     - −0.311
   * - sf
     - −0.029
     - +0.018
     - −0.417
     - −0.379
   * - fs
     - −0.002
     - +0.041
     - −0.368
     - −0.331
   * - ff, 85 °C, bcs
     -
     -
     - −0.429
     - −0.371

charge_mismatch at tt is 0.021 % with the extracted s5, under the 0.1 % that the hold node's plan
asks of it. The extracted s5 moves the short timing by +0.04 to +0.06 percentage points towards
the anodic side: O2's fall of about 1.65 V in the anodic phase through the 0.132 fF between A and Z
lowers HOLD by 54 uV, which raised MOP's current, at its gm/I of 6.35 /V then, by 0.034 %, and the rest comes
from the enables' coupling to A while S5 opens (S5 hold switch, A and Z apart). The full timing
moves by the same amount, inside the simulator error of design review D1.

Layout
------

The source is the sub-block ``source`` of design/stim_channel/stim_channel.spice, drawn by
``coalt::block source -netlist stim_channel.spice`` with its rows by the default rule. MOP, C1 and
S5 are the one cell ``hold`` (S5 hold switch, Joining the hold node), so HOLD stays inside that
cell. VDD, VY and O2 carry the source's current and are wired 1 um wide (the netlist's
``* coalt::block wide`` line), MC2's drain and source among them. source and hold are cells of
signoff's library, compared in LVS with the channel's netlist.

Splitting the channel's netlist into the sub-blocks sink, source (with hold), switches and monitor
changed no device and no net. Between ``signoff run signoff/stim_channel.toml`` of the flat netlist
(two-core CI run of 494bc4a) and of the netlist in sub-blocks (65f2a4e, on six cores), the LSB, DNL
and INL, the loop margins, the saturation margins, the alarm flags, the quiescent current, the
settling time and the full-timing charge agree within 0.13 % of each figure. The short-timing charge
of single mismatch samples moved by up to 0.0135 percentage points (sample 12, 0.0083 % to 0.0218
%), the grid-following error of design review D1, compliance_cathodic by 0.012 percentage points at
tt (0.116 % to 0.128 %) and compliance_anodic by 0.0004 percentage points, because the solver orders
the equations differently.

Switches sub-block
------------------

The switches, the dumps and the control inverters but SG's are the sub-block ``switches`` of
design/stim_channel/stim_channel.spice, drawn by ``coalt::block switches -netlist stim_channel.spice
-place switches.place``. O1, O2, AE and RE carry the drivers' current, as do VDD and VSS through SRH
and SRL, and all six are wired 1 um wide (the netlist's ``* coalt::block wide`` line).

The switches that carry 248 uA take the two upper rows and face the channel between them, one row
below the port pins: SC, SRH, DN and the shorting PMOS from below, and SA, SRL, SS and DP turned
over from above. SA and SC sit at the right ends of their rows, next to the spines, with SRL and SRH
beside them. The spines stand in the order of the subcircuit's ports, and O1 and O2 follow RE there,
so the six wide nets have the six spines nearest the rows. The inverters fill the two lower rows,
their NMOS devices and the shorting NMOS below and their PMOS devices turned over onto the same
channel, which then needs one VSS strap and one VDD strap instead of two of each. switches is a cell
of signoff's library, compared in LVS with the channel's netlist, and passes ``coalt::check ring
switches``. The block is 11237 um2 (``switches.area_um2`` of ``signoff run signoff/stim_channel.toml
--only drc,lvs,pex``).

Every finger is a device of its own in the extracted netlist, so the wide switches are drawn in
fingers of 20 um, with W and L as in the Switches table. SSN, DP, SHAN and SHRN are single fingers of
10 um and the inverters keep their fingers. The extracted switches holds 67 transistors, where the
earlier fingers give 114. The library cell scn, SC's NMOS at the channel's size, follows with three
fingers.

.. list-table::
   :header-rows: 1

   * - device
     - fingers before
     - fingers now
   * - SAP
     - 30 of 10 um
     - 15 of 20 um
   * - SAN
     - 10 of 10 um
     - 5 of 20 um
   * - SCP, SRH
     - 16 of 10 um
     - 8 of 20 um
   * - SCN, SRL
     - 6 of 10 um
     - 3 of 20 um
   * - SSP
     - 4 of 10 um
     - 2 of 20 um
   * - SHAP, SHRP, DN
     - 2 of 10 um
     - 1 of 20 um

The rows that depend on the switches were run on the schematic before and after the change,
``signoff sim signoff/stim_channel.toml compliance charge --schematic --samples 0 -j 2``, which runs
the charge bench at tt only, and ``signoff sim signoff/stim_channel.toml charge --schematic --corner
CORNER --samples 0 -j 2`` at the other four corners:

.. list-table::
   :header-rows: 1

   * - corner
     - cath_err_pct before
     - after
     - an_err_pct before
     - after
     - charge mismatch_pct before
     - after
   * - tt
     - 0.12783
     - 0.11895
     - 0.001532
     - 0.0015723
     - 0.027175
     - 0.027215
   * - ss_hot
     - 0.08734
     - 0.087262
     - 0.021047
     - 0.021007
     - 0.020241
     - 0.020241
   * - ff_cold
     - 0.16899
     - 0.16633
     - 0.004515
     - 0.004636
     - 0.023061
     - 0.023222
   * - sf
     - 0.12319
     - 0.12329
     - 0.0014513
     - 0.001532
     - 0.027417
     - 0.027417
   * - fs
     - 0.1234
     - 0.12064
     - 0.0018142
     - 0.0015723
     - 0.0279
     - 0.028384

Every change is below 0.009 percentage points in compliance and 0.0005 percentage points in charge,
inside the solver's spread seen when the netlist was split into sub-blocks (Layout), so every switch
keeps its new fingers. MC2's least gate voltage (``pg_min_v``, row pg_floor) stayed at 0.834 V at tt.

Hold step
---------

``benches/hold_step.sp`` runs the source sub-block alone, with BN from 2 uA into a diode and VREFP
at VDD − 0.35 V. O2 is held at 2.4 V through sampling, SG falls at 2 us through the sub-block's
own inverter, and O2 falls to 0.75 V at 4 us, as in the anodic phase at 3 kOhm. OTA2 keeps VY at
its own level throughout. The bench prints the change of HOLD from 0.1 us before SG falls to 4 us
after O2 has fallen as ``hold_change_mv``, its magnitude as ``hold_step_mv``, and the change of VY
as ``vy_change_mv``. The project's row hold_step holds ``hold_step_mv`` at most 0.15 mV at every
corner, on the extracted source.

``signoff sim signoff/stim_channel.toml hold_step --samples 0`` on the extracted source gave a fall
of HOLD of 0.079 mV at tt, 0.068 mV at ss_hot, 0.090 mV at ff_cold, 0.080 mV at sf and 0.078 mV at
fs, with VY 0.054 mV lower at the end. With ``--schematic`` it gave 0.0327 mV at tt, S5's own
injection.

By hand at tt, from the couplings of HOLD in the S5 hold switch document: HOLD carries 3.99 pF of c1
(41 units of 97.28 fF), 0.30 pF of MOP's gate (its ``cgg`` at the operating point) and 0.10 pF of
wiring, 4.39 pF in all. S5's injection with A at 2.4 V is −0.137 fC on the extracted s5 (S5 hold
switch, Injection bench), O2's fall of 1.65 V through 0.137 fF adds −0.226 fC, SG and SGB cancel
within 0.002 fC, and VY's 0.054 mV through 6.28 fF adds 0.0003 fC. The sum, −0.363 fC over 4.39 pF,
is a fall of 0.083 mV, 5 % more than the bench's 0.0789 mV. A doubled coupling or a swapped sense of
O2's step would give 0.134 mV or 0.020 mV.

Planted fault
-------------

The c1_cut fault (tests/faults/c1_cut.patch) netlists C1 in the hold subcircuit as one 8 um by
8 um unit, 97 fF. In signoff's fault runs of ``signoff run signoff/stim_channel.toml`` at commit
40bba1b it gave charge_full of 0.007 % at tt, 0.249 % at ss_hot, 0.030 % at ff_cold, 0.018 % at sf
and 0.039 % at fs, and 0.620 % at ff and 85 °C, so it breaks neither charge_mismatch_full nor
charge_mismatch_full_hot, and both entries, c1_cut and c1_cut_hot, are listed misses. With MOP at
90 um by 1 um the hold node keeps 0.30 pF of MOP's gate beside the cut C1, twice the gate of the
earlier 100 um by 0.5 um MOP, with which the same fault gave 3.36 % at ff and 85 °C (design review
O6). The design is not made weaker to catch the fault.

Sink driver unchanged
---------------------

``signoff sim signoff/stim_channel.toml dac_dc --schematic
--corner tt --samples 0`` gave thr_dnl_lsb = 0.0029539, thr_inl_lsb = 0.017482 and thr_lsb_ua =
4.0101 before and after the source driver was added, and ``compliance`` at tt gave cath_err_pct =
0.12251 before and after.
