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
   * - MOP ``XMOP``
     - sg13_hv_pmos, gate on HOLD, drain on VY
     - W = 100 um in 10 fingers, L = 0.5 um
   * - C1 ``XC1``
     - cell ``c1``, TOP on HOLD, BOT on VDD
     - 4 pF of cap_cmim
   * - S5 ``XS5``
     - cell ``s5``, Z on HOLD, A on O2, EN on SG, ENB on its complement SGB
     - dummy-compensated transmission gate, every dummy on Z
   * - cascode MC2 ``XMC2``
     - sg13_hv_pmos, source on VY, drain on O2
     - W = 200 um in 20 fingers, L = 0.5 um
   * - OTA2 ``XP1`` .. ``XP5``
     - NMOS pair with VREFP on the diode side, PMOS mirror load, NMOS tail from BN
     - pair 4 um by 2 um, load 4 um by 2 um, tail 4 um by 4 um in 2 fingers (4 uA)
   * - MC2 gate pull-up ``XPG``
     - sg13_hv_pmos on EN, pulls MC2's gate to VDD while EN is low
     - 1 um by 0.45 um
   * - VREFP in ``stim_bias``
     - 4 uA from an NMOS mirror of BN through two rppd segments from VDD
     - 0.5 um by 100 um each, as for VREFN; 2.879 V at tt
   * - control inverters
     - SMPB, ANOB, SGB, SHTB, DNB from their inputs
     - ANOB as CATB (8 um and 4 um), the others 1 um to 4 um

VREFP is made as VREFN is, so both references follow rppd and the bias current together. OTA2's
output cannot fall far below its tail node, which sits at 1.68 V to 1.81 V over the five corners.
In sampling at full scale MC2's gate is 0.12 V to 0.23 V above the tail node.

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
     - SMP, SMPB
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

S5 opens on SG, 1 us before SS opens and DN closes. When SS opens, O2 rises to VDD and VY follows,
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

The benches that hold the cathodic phase (dac_dc, dac_step, compliance, sink_op and replica) tie SG
high. With S5 open the hold node has no DC path, every operating point fell back to a transient
operating point, dac_dc took 3 minutes instead of seconds, and its DNL moved from 0.003 LSB to
0.015 LSB. With SG high the sink figures are those of the sink driver before the source was added.

Operating points
----------------

In sampling at full scale, from ``signoff sim signoff/crossings.toml source_op --schematic --corner
C --samples 0`` (the margin is VDS − VDSAT of the PSP model):

.. list-table::
   :header-rows: 1

   * - corner
     - VREFP (V)
     - VY (V)
     - HOLD (V)
     - MC2 gate (V)
     - OTA2 tail (V)
     - O1 (V)
     - MOP margin (mV)
     - MC2 margin (mV)
   * - tt
     - 2.879
     - 2.887
     - 2.410
     - 1.915
     - 1.746
     - 2.355
     - 191
     - 295
   * - ss, 85 °C, wcs
     - 2.834
     - 2.847
     - 2.386
     - 1.834
     - 1.682
     - 2.314
     - 205
     - 256
   * - ff, −40 °C, bcs
     - 2.922
     - 2.928
     - 2.437
     - 1.999
     - 1.812
     - 2.398
     - 176
     - 332
   * - sf
     - 2.879
     - 2.885
     - 2.443
     - 1.947
     - 1.721
     - 2.394
     - 194
     - 260
   * - fs
     - 2.879
     - 2.894
     - 2.376
     - 1.890
     - 1.771
     - 2.317
     - 182
     - 334

VY sits 6 mV to 15 mV above VREFP, the systematic offset of OTA2, which is the same in sampling and
in the anodic phase.

Benches
-------

.. list-table::
   :header-rows: 1

   * - bench
     - what it does
     - figures
   * - ``benches/charge.sp``
     - one short-timing period from ``benches/phases_short.inc``, codes 31 and 31, 3 kOhm between AE
       and RE; ``benches/charge.py`` reads charge.raw
     - mismatch_pct, qcat_nc, qan_nc; from the post script mismatch_raw_pct, cat_first_pc,
       cat_last_pc, ano_first_pc, ano_last_pc
   * - ``benches/charge_full.sp``
     - the same with the full timing of ``benches/phases_full.inc``
     - the same
   * - ``benches/settle.sp``
     - sampling at full scale up to 0.1 us before S5 opens, on a supply of the channel's own
     - settle_us, copied_ua, bias_ua
   * - ``benches/source_op.sp``
     - one operating point in sampling; by hand at the corners, not in CI
     - vrefp_v, vy_v, hold_v, pg_v, tail2_v, o1_v, mop_margin_mv, mc2_margin_mv

The phase includes give one period with 5 ns edges: SMP from 2 us for 50 us, SG falling 1 us before
SMP, DN in the gap after SMP, CAT, DP in the gap after CAT, ANO, and SHT after the third gap. EN is high
from the start of SMP to the end of ANO.

Each charge window starts 5 us before its phase's rising edge and ends 5 us after its falling edge,
half-way into the gaps, so the switch edges and the tail after a switch opens are counted. The deck
finds the edges with ``meas ... when`` and integrates with ``meas ... integ``. The post script finds
the same edges in the raw file by linear interpolation and integrates the trapezoids itself,
including the interpolated ends. The edge charges (first and last microsecond of each phase) come
from the post script only. With time steps of up to 2 us, ``integ`` over one microsecond gave 235 pC
for the last microsecond of ANO at ff_cold, where the trapezoids of the same raw file give 247.9 pC. The deck sets no maximum step, and its print step of 2 us (20 us in the
full timing) caps the step.

The settle bench gives the channel its own supply and takes the copied current as that supply's
current less the same current with both codes at 0 (22.5 uA to 22.7 uA of bias). settle_us is the
first time point after the last one outside 0.1 % of the final value, counted from SMP's rising edge.
Its print step of 0.5 us sets its resolution. A hand run of the same deck with 10 ns steps at tt gave
0.485 us, against 0.454 us with the 0.5 us step.

tests/python/test_charge.py checks the post script against hand charges and runs the deck's
measurement block on tests/cases/charge_resistive.cir, where 250 uA in the cathodic window and
247.5 uA in the anodic one give a mismatch of exactly 1 %.

Results on the schematic
------------------------

These runs use stand-ins for ``s5`` and ``c1`` (benches/standin_s5_c1.spice, copied to
build/mag/s5.spice and build/mag/c1.spice): a transmission gate of 0.6 um by 0.45 um devices with
half-size dummies on Z, and 41 cap_cmim units of 8 um by 8 um. The drawn cells will replace them.

The short form, from ``signoff sim signoff/stim_channel.toml charge --schematic --corner C --samples
0``, and the full timing, from the same command with ``charge_full``:

.. list-table::
   :header-rows: 1

   * - corner
     - charge mismatch_pct (%)
     - charge mismatch_raw_pct (%)
     - charge_full mismatch_pct (%)
     - charge_full mismatch_raw_pct (%)
   * - tt
     - 0.0515
     - 0.0515
     - 0.0825
     - 0.0825
   * - ss, 85 °C, wcs
     - 0.0216
     - 0.0216
     - 0.546
     - 0.546
   * - ff, −40 °C, bcs
     - 0.0407
     - 0.0408
     - 0.737
     - 0.737
   * - sf
     - 0.0650
     - 0.0650
     - 0.102
     - 0.102
   * - fs
     - 0.0260
     - 0.0260
     - 0.0905
     - 0.0905

The specification's limit is 1 % and its stretch row 0.1 %. Every short-form run meets both. In the
full timing every corner meets 1 %, and ss_hot and ff_cold miss 0.1 %. At ff_cold the anodic current
starts 0.7 % low and falls by another 0.35 % during ANO (ano_first_pc 246.3, ano_last_pc 245.4),
which a leakage at −40 °C does not explain. The cause has not been found.

In the short form the cathodic charge is 24.80 nC at every corner and the anodic charge is lower by
5 pC to 16 pC. The edge charges of the two phases (sum of the first and last microsecond) differ by
0.6 pC to 1.1 pC at the five corners, well inside 25 pC.

``signoff sim signoff/stim_channel.toml charge --schematic --corner tt --samples 40 --out
build/signoff/mc_charge`` ran 39 of the 40 fixed-seed mismatch samples, from 0.0080 % to 0.0398 %
(sample 25). Sample 18 stopped at ANO rising with a time step too small at node ithr. The same deck
with trapezoidal integration ran sample 18 (0.0321 %) but stopped samples 25, 29 and 34 at EN
rising, so neither method runs all 40, and the mismatch rows count as not measured.

``signoff sim signoff/stim_channel.toml settle --schematic --corner C --samples 0`` gave settle_us of
0.571 (tt), 0.497 (ss_hot), 0.548 (ff_cold), 0.576 (sf) and 0.495 (fs), against the 10 us of the
stretch row, with a copied current of 248.0 uA at every corner.

The mismatch computed by the deck and by the post script agree within 0.0001 percentage points in
every run.

Hold leakage at ff and 85 °C
----------------------------

With the stand-in S5 (0.6 um by 0.45 um), charge_full gave 2.18 % at ff, 85 °C, 3.3 V
(``signoff sim signoff/crossings.toml charge_full --schematic --corner ff_hot --samples 0 --out
build/signoff/crossings.ff_hot``) and 2.12 % at the ff_hot_low crossing at 3.0 V. The anodic
current starts 2.2 % low and keeps falling during ANO, because S5's PMOS leaks from O2, which sits
at VDD through the cathodic phase, into the hold node. A hand run of the same deck at ff, 85 °C,
3.3 V with the stand-in's devices lengthened to 1.8 um gave 0.655 % (mismatch_raw_pct 0.655 %). The
S5 study is to size the drawn cell for its 1.6 pA budget, so this corner is held by the cell and
not by the channel.

Sink driver unchanged
---------------------

``signoff sim signoff/stim_channel.toml dac_dc --schematic --corner tt --samples 0`` gave
thr_dnl_lsb = 0.0029539, thr_inl_lsb = 0.017482 and thr_lsb_ua = 4.0101 before and after the source
driver was added, and ``compliance`` at tt gave cath_err_pct = 0.12251 before and after.
