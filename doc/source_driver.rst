Source driver
=============

The source driver pushes the anodic current into the active electrode. Its output device MOP, an
sg13_hv_pmos with its source on VDD, copies the sink's current during sampling and returns it in
the anodic phase. In sampling the sink pulls its full-scale current through SS, the PMOS cascode MC2
and MOP, and S5 connects MOP's gate to the cascode's outer node O2. MOP is then diode-connected
through the cascode, and C1 stores the gate voltage at which MOP carries the sink's current. S5
opens 1 us before sampling ends. In the anodic phase SA connects O2 to AE and SRL pulls RE to VSS,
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
   * - SG inverter ``XIG1``, ``XIG2``
     - SGB from SG, beside S5
     - 2 um and 1 um by 0.45 um
   * - VREFP in ``sink_bias``
     - 4 uA from an NMOS mirror of BN through two rppd segments from VDD
     - 0.5 um by 100 um each, as for VREFN; 2.879 V at tt

VREFP is made as VREFN is, so both references follow rppd and the bias current together. OTA2
compares VY with VREFP, both near VDD. With the inputs straight on the pair, XP2's drain (MC2's
gate) would stand only about VGS(XP2) − VSG(MC2) above the tail, whatever the supply, and XP2
leaves saturation at fs (design review M4). The followers move both inputs one VGS down, so the
tail sits about two VGS below VY while MC2's gate stays one VSG below it. Their mismatch adds to
OTA2's offset, which is the same in sampling and in the anodic phase and so does not move the copy.
The followers and their sinks are matched pairs, to be drawn in common centroid beside XP1 and XP2.

In CAT, O2 floats up to VDD and VY follows, so OTA2 would drive MC2's gate to its floor, which the
followers make low. DP's edge on O2 would then carry that gate well below VSS (design review O2).
XPGC holds MC2 off in CAT, so its gate starts from VDD when DP closes. The charge bench prints the
least voltage of MC2's gate as ``pg_min_v``, and the project's row pg_floor holds it at −0.3 V or
more at tt. The fault pg_pullup_cut leaves XPGC out.

In sampling MOP is diode-connected through MC2 and S5, so MC2's VDS is VSG(MOP) − (VDD − VREFP),
0.35 V less than MOP's own VSG. MOP's VSG is lowest at code 1, which therefore sets MC2's margin.
MOP is 1 um long so that its VSG at low current keeps MC2 in saturation, while MOP keeps its own
margin at full scale (Saturation margins).

.. list-table:: Ports of the sub-block ``source``
   :header-rows: 1

   * - port
     - direction
     - description
   * - VDD, VSS
     - supply
     - 3.3 V and ground
   * - EN
     - in
     - channel enable, which pulls MC2's gate to VDD while low
   * - SG
     - in
     - S5's control, high from the start of sampling to 1 us before its end
   * - CATB
     - in
     - CAT inverted, from the switches sub-block, which holds MC2 off while low
   * - BN
     - in
     - NMOS bias from ``sink_bias``, for OTA2's tail and the followers' sinks
   * - VREFP
     - in
     - OTA2's reference, from ``sink_bias``
   * - O2
     - in and out
     - MC2's drain, to SS, SA and DP and to CMP2
   * - PG
     - out
     - MC2's gate, to the VBP follower of the compliance monitor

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
the OTA2 tail, the VREFP branch and MC2 are off. The control inverters (SMPB, SMPD, ANOB, CATB,
SHTB, DNB and ENB) are in the switches sub-block, ANOB and CATB at 8 um and 4 um and the others at
1 um to 4 um.

SA is wider than SC so that its drop at the compliance point takes little of the source's
headroom. SC keeps the size that the sink was designed with.

Hold node
---------

S5 opens on SG, 1 us before DN closes and SS opens, so the hold node is isolated before any switch
on O1 or O2 moves. SS's NMOS half is driven from SMP through two inverters and its PMOS half and DN
through one, so DN closes before SS opens and O1 never floats with the sink's current (design
review D3). Once SG leads, the skew between SS and DN does not reach the hold node (design review
R1).

When SS opens, O2 rises to VDD and VY follows, and MOP's gate-drain capacitance lifts HOLD. When DP
pulls O2 down before the anodic phase, VY returns to VREFP and HOLD returns close to its sampled
value, so the step costs almost nothing in charge. What remains as S5 opens and O2 falls to its
anodic level is held by the row hold_step (Hold step).

In the full timing C1 holds for about 2 ms. Through CAT, O2 sits at VDD, the bias at which S5
leaks most, and that leakage is largest at ff and 85 °C (S5 hold switch document). The project's
row charge_mismatch_full_hot runs the full timing at that point.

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

The bit switches conduct in the linear region by design and are left out. Their drop is taken off
the units' margin, since the units' drains sit below VX by that drop. The project's rows
saturation_sink and saturation_source hold each at 50 mV or more at every corner.

``signoff sim signoff/crossings.toml sink_op source_op --corner tt,ss_hot,ff_cold,sf,fs
--schematic --samples 0 -j 2`` gave, in mV, with the device and condition that set the least
(``command.log`` of each run names the device):

.. list-table::
   :header-rows: 1

   * - corner
     - sink
     - where
     - source
     - where
   * - tt
     - 150.1
     - LSB unit, CAT at the compliance point, full scale
     - 119.3
     - MOP, ANO at the compliance point, full scale
   * - ss, 85 °C, wcs
     - 162.0
     - the same
     - 58.1
     - MC2, sampling at code 1
   * - ff, −40 °C, bcs
     - 137.6
     - the same
     - 116.7
     - MOP, ANO at the compliance point, full scale
   * - sf
     - 147.9
     - the same
     - 117.2
     - MC2, sampling at code 1
   * - fs
     - 152.4
     - the same
     - 117.6
     - MOP, ANO at the compliance point, full scale

In every condition the sink's least is the LSB unit (``xthr.xa2_4``) or, at code 1, the reference
unit within 0.2 mV of it. In the same runs OTA2's pair and its followers stood at least 846 mV from
saturation, MC1 at least 170 mV, the replica cascodes at least 219 mV and the other input devices
of the OTAs at least 246 mV. The crossings are in the Corner crossings document.

By hand at tt, for the LSB unit of the threshold DAC (3 um by 3 um at 4 uA) in the cathodic phase
at full scale into 1 kOhm: its drain sits at 0.409 V, VGS is 0.885 V and the model's VTH 0.577 V.
In strong inversion VDS,sat is (VGS − VTH)/n, 0.308 V for n = 1 and 0.237 V for n = 1.3, so the
margin lies between 101 mV and 172 mV. The bench gives 150.2 mV (the model's ``vdss`` of 0.259 V,
n = 1.19). A doubled VDS,sat would give −109 mV and a swapped sense −150 mV.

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
     - mismatch_pct, qcat_nc, qan_nc, pg_min_v; from the post script mismatch_raw_pct,
       mismatch_gap_pp, cat_first_pc, cat_last_pc, ano_first_pc, ano_last_pc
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
   * - ``benches/hold_step.sp``
     - the source sub-block alone, S5 opening and O2 falling (Hold step)
     - hold_change_mv, hold_step_mv, vy_change_mv

The charge benches and the alarm bench run the Verilator model of the sequencer and alarm latch
(build/cosim/, built by ``make``) on a 1 MHz d_osc clock, with START held high and both code inputs
at 31. Its outputs leave the bridges with 5 ns edges and reach the channel's pins through 2 kOhm
into 1 pF each, as from a logic output through its wiring. Straight from the bridges the charge
bench stopped with a time step too small on the edges of the controls (design review D2). A
piecewise-linear source in each include, which drives only a resistor, puts a breakpoint on every
clock edge where a phase control changes and at the end of its 5 ns ramp, which the alarm bench
needs at ff_cold. The charge decks add a pulse source with a breakpoint on every clock edge, because
their mismatch follows the time grid (Time step, and the CI time document, section Measured
levers). Each reference input (IREF_THR, IREF_OFF and IBIAS) carries 1 pF to ground, as the wiring
from the reference DACs will, because ideal current sources into bare gates stopped the charge
benches with a time step too small at the phase edges.

The pulse includes ``benches/phases_short.inc`` and ``benches/phases_full.inc`` give the same
period with 5 ns edges for the settle bench and the tests: SMP from 2 us for 50 us, SG falling 1 us
before SMP, DN in the gap after SMP, CAT, DP in the gap after CAT, ANO, and SHT after the third gap.
EN is high from the start of SMP to the end of ANO. tests/python/test_cosim.py holds every edge of
the sequencer's short timing to within 5 ns of the short pulse include, relative to SMP rising.

Each charge window starts 5 us before its phase's rising edge and ends 5 us after its falling edge,
half-way into the gaps, so the switch edges and the tail after a switch opens are counted. The deck
finds the edges with ``meas ... when`` and integrates with ``meas ... integ``. The post script finds
the same edges in the raw file by linear interpolation and integrates the trapezoids itself,
including the interpolated ends. The edge charges (first and last microsecond of each phase) come
from the post script only, because ``integ`` does not interpolate inside a time step. The post
script also reads the deck's mismatch_pct from run.log and prints mismatch_gap_pp, the difference
of the two in percentage points, which the project's rows charge_agreement and
charge_full_agreement hold under 0.01. Both charge decks cap the time step at 0.2 us (Time step)
and end 2.5 us after the anodic window, because no figure reads SHT. S5 is open at t = 0, so HOLD
has no DC path there, and an initial condition holds it at VDD for the transient's operating point
only.

The benches that hold C1 set gmin to 1e-15, because ngspice's default of 1 pS across the 41 units
of c1 drains the hold node many times faster than S5 leaks. At that gmin trapezoidal steps stopped
some mismatch samples at EN rising, and those benches integrate with gear.

The settle bench gives the channel its own supply. It runs sampling at full scale and again with
both codes at 0, and takes the copied current as the difference of the two supply currents and the
bias as the supply current with the codes at 0. settle_us is the first time point after the last
one outside 0.1 % of the final value, counted from SMP's rising edge. The transient's print step is
0.5 us, so the figure is coarse, which the 10 us of the stretch row allows. Bias branches that
change with the code are part of copied_ua, so it is not the error of the copy, which the charge
benches give.

The benches of the cathodic phase (dac_dc, dac_step and replica) hold SG low, as in CAT, and so
does sink_op in its cathodic conditions. The hold node then has no DC path, so dac_dc, dac_step and
sink_op set rshunt to 1 TOhm, and replica sets 100 GOhm, with which its start-up transient's
operating point also converges at sf. The compliance bench holds SG high in its operating points
and samples before its anodic transient (Compliance monitor, Compliance).

tests/python/test_charge.py checks the post script against hand charges and runs the deck's
measurement block on tests/cases/charge_resistive.cir, where 250 uA in the cathodic window and
247.5 uA in the anodic one give a mismatch of exactly 1 %. tests/python/test_channel_netlist.py
holds that S5's Z, which carries every dummy, is on MOP's gate and C1's top plate and that A is on
the cascode's drain O2.

Results on the schematic
------------------------

The five corners, from ``signoff sim signoff/stim_channel.toml charge --corner
tt,ss_hot,ff_cold,sf,fs --schematic --samples 0 -j 2`` and ``signoff sim
signoff/stim_channel.toml charge_full --schematic --samples 0 -j 2``, which also runs the row
charge_mismatch_full_hot at ff and 85 °C. Mismatch is in percent and is the deck's figure. The raw
file's figure agreed within 2e-5 percentage points in every run.

.. list-table::
   :header-rows: 1

   * - corner
     - charge
     - charge_full
     - charge edges CAT, ANO (pC)
     - pg_min_v (V)
   * - tt
     - 0.0272
     - 0.267
     - 495.83, 495.14
     - 0.834
   * - ss, 85 °C, wcs
     - 0.0202
     - 0.196
     - 495.81, 495.18
     - 0.504
   * - ff, −40 °C, bcs
     - 0.0232
     - 0.257
     - 495.92, 495.20
     - 0.905
   * - sf
     - 0.0274
     - 0.277
     - 495.91, 495.13
     - 0.680
   * - fs
     - 0.0284
     - 0.263
     - 496.09, 495.15
     - 0.877
   * - ff, 85 °C, bcs (row charge_mismatch_full_hot)
     -
     - 0.198
     -
     -

The cathodic charge is 24.80 nC in the short timing and 248.0 nC in the full timing at every
corner, and the anodic charge is the smaller in every run. The edge charges are the sums of the
first and last microsecond of each phase from the short timing. Those of CAT and ANO differ by
0.63 pC to 0.94 pC, against the 25 pC of the edge budget. The row pg_floor reads pg_min_v at tt
only. The full-timing figures carry the simulator error of c1's network (Time step). Every figure
meets the 1 % limit, and the short timing meets the 0.1 % stretch row.

``signoff sim signoff/stim_channel.toml charge --corner tt --schematic --samples 40 -j 2`` ran
all 40 of signoff's fixed-seed mismatch samples at tt. Their mismatch lies between 0.0109 % and
0.0266 % (sample 1), and the deck's and the raw file's figures agree within 3.5e-5 percentage
points.

The settle bench, from ``signoff sim signoff/stim_channel.toml settle --schematic --samples 0
-j 2``:

.. list-table::
   :header-rows: 1

   * - corner
     - settle_us (us)
     - copied_ua (uA)
     - bias_ua (uA)
   * - tt
     - 0.799
     - 248.96
     - 27.65
   * - ss, 85 °C, wcs
     - 0.833
     - 248.89
     - 27.61
   * - ff, −40 °C, bcs
     - 0.717
     - 250.04
     - 26.72
   * - sf
     - 0.800
     - 248.96
     - 27.63
   * - fs
     - 0.751
     - 248.96
     - 27.67

The stretch row sampling_settle_stretch allows 10 us.

Time step
---------

Each unit of c1 is the kit's cap_cmim, which puts 55 mOhm in series with its capacitor, so the hold
node is joined to 41 internal nodes with a time constant of about 5 fs. Through the hold the node
creeps by an amount that follows the time grid and not the circuit, and no tolerance setting
removes it (design review D1). The charge benches cap the time step at 0.2 us and put a breakpoint
on every clock edge, which holds the grid the same from run to run. The short timing, with 110 us
of hold, is little exposed. The full timing, with about 2 ms of hold, is not.

``signoff/paired.toml`` runs the same deck with c1 as one capacitor of the kit's MIM core with the
capacitance of its 41 units at each corner and without their series resistors
(benches/c1_one_capacitor.spice). It is run by hand, outside CI, as ``signoff sim
signoff/paired.toml charge_full --schematic --samples 0 -j 2`` and, for the hot row, with
``--corner ff_cold --at temp=85``. Mismatch in percent, c1 as drawn from the runs of Results on the
schematic:

.. list-table::
   :header-rows: 1

   * - corner
     - c1 as drawn
     - one capacitor
     - difference (percentage points)
   * - tt
     - −0.266
     - +0.004
     - −0.271
   * - ss, 85 °C, wcs
     - −0.195
     - −0.021
     - −0.175
   * - ff, −40 °C, bcs
     - −0.258
     - +0.008
     - −0.265
   * - sf
     - −0.277
     - +0.005
     - −0.282
   * - fs
     - −0.264
     - +0.003
     - −0.267
   * - ff, 85 °C, bcs
     - −0.198
     - −0.066
     - −0.132

The sign is that of the anodic charge's excess. With one capacitor the full timing is within 0.021 %
at the five corners, as balanced as the short timing, and the hot row, where S5 leaks most, keeps
0.066 %. The drawn network takes 0.13 to 0.28 percentage points off the anodic charge at these six
points. The full-timing rows therefore carry that error, and stand in signoff/pending with it
(design review D1).

Hold switch after extraction
----------------------------

The channel is not laid out yet, so its rows run on the schematic. signoff/extracted_s5.toml, a
configuration run by hand outside CI, puts the extracted s5 in place of s5's subcircuit in the
channel's schematic::

    signoff extract signoff/stim_channel.toml s5
    signoff sim signoff/extracted_s5.toml charge --schematic --samples 0 -j 2

Short-timing mismatch in percent, with the sign of the anodic charge's excess, against the
schematic s5 of Results on the schematic:

.. list-table::
   :header-rows: 1

   * - corner
     - schematic s5
     - extracted s5
   * - tt
     - −0.0274
     - −0.0016
   * - ss, 85 °C, wcs
     - −0.0202
     - −0.0012
   * - ff, −40 °C, bcs
     - −0.0234
     - +0.0121
   * - sf
     - −0.0274
     - −0.0012
   * - fs
     - −0.0278
     - −0.0040

charge_mismatch at tt is 0.0016 % with the extracted s5, under the 0.1 % that the hold node's plan
asks of it. The extracted s5 moves the short timing by +0.019 to +0.036 percentage points towards
the anodic side, through the capacitance between A and Z as O2 falls in the anodic phase and the
enables' coupling to A while S5 opens (S5 hold switch, A and Z apart). The full timing was not run
with the extracted s5.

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
fingers of 20 um, with W and L as in the Switches table, and the extracted switches holds 67
transistors (``ring switches`` of ``make check-layout``). SSN, DP, SHAN and SHRN are single fingers of 10 um and the inverters keep their fingers.
The library cell scn, SC's NMOS at the channel's size, has the same three fingers.

.. list-table::
   :header-rows: 1

   * - device
     - fingers
   * - SAP
     - 15 of 20 um
   * - SAN
     - 5 of 20 um
   * - SCP, SRH
     - 8 of 20 um
   * - SCN, SRL
     - 3 of 20 um
   * - SSP
     - 2 of 20 um
   * - SHAP, SHRP, DN
     - 1 of 20 um

The rows that depend on the switches' on-resistance and charge (Results on the schematic here, and
Compliance in the Compliance monitor document) were run again with these fingers.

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
charge_mismatch_full_hot, and both entries, c1_cut and c1_cut_hot, are listed misses. The hold node
keeps 0.30 pF of MOP's gate beside the cut C1, three times the cut C1 itself, so S5's leakage moves
it far less than 97 fF alone would (design review O6). The design is not made weaker to catch the
fault.
