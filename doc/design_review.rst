Design review
=============

The plan of the library and the channel was reviewed before design work by reviewers who had only the
requirements and the plan, and who worked concrete cases through it with small ngspice probes. Their
findings are R1 to R11. A second reading of the plan, without simulation, gave N1 to N4. The first
library call and the answers to N1 to N4 changed the plan, and that change was reviewed by a reviewer
given only the requirements and the change, who ran short Magic, netgen and ngspice probes. Those
findings are C1 to C5. The review of the first landing gave L1 to L6, and the review of the plan's
changes that followed gave P1 to P5. The sink DAC's reference replica, the new VREFN and the
resized unit were reviewed in the same way, given only the requirements and that change, with
ngspice probes at the corners and crossings. Those findings are S1 onwards. Findings of the source
driver's own runs are D1 onwards. The review of the schematic channel before its layout gave M1 to
M10, and the review of the plan's changes that followed, by a reviewer given only the requirements
and the change, gave Q1 to Q6. The input followers of OTA2 were reviewed in the same way, given
only the requirements and that change, with ngspice probes at the corners and crossings, which
gave O1 to O5. The wide nets of coalt::block, the ports of several pins, the MIM capacitors that it
draws, and the sink sub-block with its DAC rails fed from both ends were reviewed in the same way,
given only the requirements and that change, with Magic, signoff DRC and LVS probes on a copy,
which gave W1 to W9. A finding on the extracted sink sub-block is E1.
No limit of the specification was eased for any finding.

Each row names the test or run that covers it. Where that test or run does not exist yet, the row
says so, and the part it belongs to stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - key
     - severity
     - failing case
     - fix, or reason for none
     - covered by
   * - R1
     - high
     - S5, SS and DN all switch on the edge that ends sampling. With no skew the anodic error was
       -0.37 %. SS opening 0.2 ns before S5 gave -2.1 %, and DN closing 0.5 ns before S5 opened gave
       -6.2 %. SS has about 150 times the gate area of S5, so the skew follows from driver sizes.
     - S5 gets its own control SG, which falls one clock (1 us) before SMP. SS opened before DN
       closed at first, and D3 reversed that order.
     - The Icarus bench of the sequencer (SG falls one clock before SMP) and the seq_sg_late fault.
       The charge bench at tt with SMP or DN moved by ±0.5 ns: 0.0363 % to 0.0370 % with SG leading
       by 1 us, and up to 1.28 % with SG falling with SMP, run on the pulse include before D3. The
       charge rows on the schematic.
   * - R2
     - high
     - A centroid check with a tolerance of one grid step fails on a correct sinkdac, because the LSB
       and the reference are single units and cannot both sit on the centre of an even grid (at least
       2.4 um off). A neighbour rule that looks only at the four sides misses a corner dummy removed.
     - The tolerance of a group is the best offset its unit count allows on the grid, plus one grid
       step. ``-pattern centroid`` puts the LSB and the reference on one diagonal of the centre 2 by 2
       and bit 1 on the other. All eight neighbours of an active unit count.
     - The placement rule is held by the place-centre-diagonals and place-binary tests, the tolerance
       by the centroid-single-best and centroid-sinkdac-hand tests, and the eight neighbours by the
       dummy_removed_edge and dummy_removed_corner faults and the centroid-corner-dummy test.
   * - R3
     - high
     - With an OTA1 that swings to 3 V, the cascode fault is hidden: MC1 at 1/20 of its width needs
       1.9 V to 2.3 V on its gate, and the OTA holds the current within 0.02 % at every corner.
     - OTA1 is the single-stage PMOS-input OTA with its pair's well on VDD, whose output reaches about
       1.5 V. That holds the full-width MC1 (1.24 V to 1.38 V). If MC1 ever needs more swing for its
       own margin, OTA1 gets it and the fault becomes a listed miss.
     - The cascode_cut fault on compliance_cathodic, run on the schematic at the five corners by
       ``signoff run --only faults`` on the commit that added the sink driver: 0.95 % at ff_cold and
       1.5 % to 2.7 % at the other four, against 0.14 % to 0.24 % for the full MC1.
       The patch cuts the netlist only, because the channel has no layout yet.
   * - R4
     - high
     - The C1 fault moves the short-timing charge row by only 0.15 % to 0.27 %, because MOP's own
       gate capacitance (0.15 pF to 0.19 pF) stays on the hold node and the hold lasts only 110 us.
     - The fault is aimed at the full-timing row charge_mismatch_full. N2 moves it further, to ff at
       85 °C.
     - The c1_cut fault on the schematic: charge_full 0.112 % at tt and 0.692 % at ss_hot, so it
       stays a listed miss on charge_mismatch_full; the c1_cut_hot entry is caught by
       charge_mismatch_full_hot with 3.36 % (signoff's fault runs in the whole run of the CI time
       document).
   * - R5
     - high
     - Two cores do not hold the CI budget: about 44 ms of transistor-level transient per run plus the
       faults, at 0.23 s per simulated microsecond, is about 170 core-minutes.
     - The sequencer's clock is an event-driven ``d_osc`` (1.6 to 1.8 time points per us, against
       28.6 from a pulse source), benches set no small time step, extraction is C only, and the budget
       is measured again on the first extracted channel.
     - The CI time document, which gives the solver counts of every bench and the whole .ci/run on two
       cores (M2, Q4).
   * - R6
     - medium
     - In the full timing, O2 floats to VDD while C1 holds, and S5's PMOS leaks 13.1 pA at ff and
       85 °C. The hold node droops by 3.2 mV, about 1.9 % of the anodic current. The short-timing
       crossing run cannot see it.
     - S5 may leak at most 1.6 pA at ff and 85 °C over the full hold, by a longer S5 channel or by
       holding O2 near the hold voltage. charge_full runs at that crossing.
     - S5's own leakage by the S5 study, 1.57 pA at ff and 85 °C with O2 at VDD (1.52 pA extracted),
       in the S5 hold switch document. In the channel at ff and 85 °C the hold node rose by 356 uV
       over CAT, 1.50 pA, and the row charge_mismatch_full_hot of the project's configuration holds
       charge_full there (0.429 % in the whole run of the CI time document, of which about 0.2
       points are the simulator error of D1). The 356 uV came from charge_full on the pulse include
       with MOP at 100 um by 0.5 um.
   * - R7
     - medium
     - At a hold voltage of 2.4 V the NMOS half of S5 is off, so the PMOS alone injects 1.7 fC to
       2.2 fC, 0.26 % to 0.36 % of the current before compensation, against 0.13 % in the plan.
     - The budget counts the PMOS charge alone, and the hold-side PMOS dummy is sized for it.
     - The injection bench on s5 and s5_bare at the five corners, in the S5 hold switch document
       (1.58 fC to 1.83 fC without dummies and 0.13 fC to 0.17 fC with them on the schematic). The
       charge bench with s5_bare in place of s5 gave 0.20 % to 0.38 %, and with s5 0.014 % to
       0.049 %, so the 0.1 % stretch row is met on the schematic. Both were run on the pulse include
       before D3, with s5_bare swapped in on a copy of the tree.
   * - R8
     - medium
     - A unit of W = 4 um and L = 2 um gives 0.54 LSB at 4 sigma of DNL at ff_cold (gm/I of 9.8 /V,
       7 mV·um mismatch), over the 4 sigma rule of the plan.
     - The unit sizing study chooses the size and the channel's sinkdac uses it. The study measures
       gm/I for each candidate instead of taking 9.8 /V for all. Under the saturation rule of L2 it
       chose W = 3 um, L = 3 um (9 um²). The call as the requirements type it stays valid.
     - The unit sizing study run by ``make`` and its report; the mirror-sinkdac tests for the call as
       typed; dac_dc with 40 samples in signoff.
   * - R9
     - medium
     - A quiescent bench that measures only shorting and all controls low misses sampling and the dump
       gaps, which carry 248 uA outside stimulation: 101 uA averaged over the short form, 17.4 uA plus
       bias over the full timing.
     - The row is the full-timing average over sampling, the gaps and shorting, and the bench runs one
       full period.
     - The quiescent bench (full timing, 29.0 uA at the five corners on the schematic), its hand sum
       of the phase charges in the compliance monitor document, and the test of its measurement
       block on known currents (tests/python/test_quiescent.py).
   * - R10
     - low
     - ``-total 4p -unit 8x8`` gave 39 units, 3.79 pF by the model, because Magic's generator uses a
       different perimeter capacitance from the model.
     - Units are counted from the model's 97.3 fF each: 41 units, 3.99 pF.
     - The capbank-extracted test, which compares Magic's extraction between TOP and BOT with the sum
       of the units and with the total.
   * - R11
     - medium
     - One microsecond of full current is 248 pC, 1 % of the short-form cathodic charge, and the plan
       had no budget for the phase edges.
     - The edge charges of CAT and ANO must agree within 25 pC, and the charge bench prints the charge
       in the first and last microsecond of each phase.
     - The charge bench's edge figures, cat_first_pc to ano_last_pc. CAT's and ANO's edge charges
       differ by 0.25 pC to 0.71 pC at the five corners in the review's run. The present figures are
       in the Source driver document, section Results on the schematic.
   * - N1
     - high
     - THR and OFF drive the sink's drain switches directly. With both codes at 31, sampling stores
       248 uA on C1. If the codes change to 0 in the gap before CAT, the sink delivers nothing while
       MOP still returns 248 uA in ANO, about 248 nC of net charge. The charge benches hold the codes
       constant, so every row would pass.
     - The sequencer registers THR and OFF at the start of SMP and drives the channel from those
       registers to the end of the period.
     - The Icarus bench of the sequencer changes the codes just after the SMP start edge, late in SMP,
       in the gap and during CAT, and the seq_code_open fault opens the register during sampling. The
       charge of such a period is not measured yet, because the charge bench is not built.
   * - N2
     - high
     - Once S5 meets its leakage budget (1.6 pA at ff and 85 °C, a cut of about eight times), ss_hot
       leaks about 0.14 pA by the same scaling, and C1 at 0.1 pF droops by about 0.25 %. That scaling
       is an estimate; the ratio of ff to ss leakage depends on S5's size and hold bias, and was not
       simulated. With 0.15 % to 0.27 % of the short
       timing this stays near 0.5 %, under the 1 % limit, and the other locked corners leak less. The
       c1_cut fault would then be missed.
     - charge_full is run at ff and 85 °C as a gated row of the project's own configuration, and c1_cut
       is aimed at it: 1.6 pA into about 0.27 pF gives over 3 %. The S5 leakage limit is unchanged.
     - The row charge_mismatch_full_hot (ff, 85 °C, bcs) and the c1_cut_hot fault, caught there with
       3.36 % against 0.429 % clean. c1_cut on charge_mismatch_full is missed (0.692 % worst) and
       listed in signoff/pending.
   * - N3
     - medium
     - The plan puts the transmission gate's dummies on "the hold side" and ties them to A or Z, and no
       option picks the side. If the dummies land on O2 instead of MOP's gate, LVS still passes, and the
       uncompensated 0.26 % to 0.36 % injection still leaves the binding rows under 1 %, so the shipped
       S5 would have no compensation.
     - Z is the hold port of coalt::tgate and carries all dummies. S5 connects Z to MOP's gate and A to
       O2, and a check of the built channel netlist holds that connection.
     - The tests tgate-as-typed-subckt and tgate-as-typed-drawn (every dummy on Z, in the subcircuit
       and in Magic's extraction), and tests/python/test_channel_netlist.py, which holds Z on MOP's
       gate and C1 and A on O2 in the channel netlist and fails on a copy with S5 turned round.
   * - N4
     - medium
     - ``coalt::block stim_channel -netlist stim_channel.spice`` has no placement without ``-place``, and
       would write stim_channel.spice over its own input when run in the netlist's folder.
       ``coalt::tgate s5 -dummy half`` gives no sizes. The project's own scripts could pass the missing
       options, so sign-off would pass while the calls as typed fail.
     - coalt::tgate has default sizes. coalt::block places by a default rule when ``-place`` is absent
       and never writes over its input netlist (C2 gives the rule). Both calls are tested exactly as
       typed, from the netlist's folder.
     - The test tgate-as-typed and the s5 items of signoff's drc, lvs and pex for the tgate. For the
       block, the tests block-as-typed (sink_bias from its own folder) and block-default-rows, and the
       sink_bias items of signoff's drc, lvs and pex. The call for stim_channel itself waits for the
       channel's layout, in the block row of signoff/pending.
   * - C1
     - high
     - The ring tap is written as ptap1 between a body node of the cell and B. With Magic's LVS
       extraction style and netgen run by hand, an NMOS cell gains a substrate port, and a parent with
       two such cells whose S and B are tied above does not match (6 nets against 7), because the
       substrate is one net for every NMOS on the chip.
     - None in this release. signoff's LVS treats ptap1 and ntap1 as wires, so the body node and B are
       one net, and sinkdac matches (60 devices, 9 ports). Every NMOS cell's B goes to the one
       substrate net at the level above. The two-cell case is tested when coalt::block can build a
       parent.
     - The sinkdac lvs item of signoff, and for the two-cell case the lib_btied lvs item (two
       lib_interdigit mirrors with S and B on VSS, one of them flipped).
   * - C2
     - high
     - ``coalt::block stim_channel -netlist stim_channel.spice`` writes NAME.spice, which is
       stim_channel.spice. Run from the netlist's folder, the output is the input, so a rule that
       refuses to write over the input refuses the call as the requirements type it.
     - The block adds nothing to the netlist it reads, so its subcircuit is the input's own. When the
       output path is the input file, the call leaves that file untouched and writes only the layout.
     - The test block-as-typed, which compares the input's bytes before and after the call, and the
       sink_bias lvs item of signoff, which reads design/stim_channel/sink_bias.spice.
   * - C3
     - medium
     - The grid rule as first written limited only the columns, so 31 units could give 31 rows by 1
       column, 32 units tied between 4 by 8 and 8 by 4, and "furthest from its share" was undefined.
     - The code already took no more rows than columns. The manual now states that, and defines the
       share as the fraction of a group's pairs still to place.
     - The place-grid-sizes test (31, 32, 33 and 3 units) and the place-three-singles test.
   * - C4
     - medium
     - N1's test changes the codes in the gap and during CAT only. A latch that is open during SMP
       passes it, yet a code change 1 us before SMP ends leaves the copy unsettled and the charges
       unequal.
     - The sequencer test also changes the codes on the SMP start edge and late in SMP, and checks the
       charge of that period and of the next.
     - The Icarus bench and the seq_code_open fault, as for N1. The charge of that period and of the
       next is not measured yet, because the charge bench is not built.
   * - C5
     - low
     - ``-dummy half`` halves the switch width. A default S5 width of 0.45 um gives 0.225 um dummies,
       under the 0.30 um unit minimum, and 0.65 um gives 0.325 um, off the 5 nm grid.
     - coalt::tgate's default widths are at least 0.60 um and multiples of 10 nm, and ``-dummy half``
       refuses any other width with an error that names ``-w``.
     - The tests tgate-wn-no-half, tgate-wp-no-half, tgate-default-no-half and tgate-half-under. The
       error names ``-wn`` or ``-wp``, the options of the two widths, and widths are multiples of
       20 nm, so that each half is on the 10 nm grid.
   * - L1
     - high
     - The diode-connected reference unit runs at VDS = VGS, about 1.0 V, and the output units at
       VX = 0.35 V. The LSB was 3.82 uA to 3.84 uA over the five corners and 3.31 uA at ff, 85 °C,
       3.0 V with bcs resistors.
     - Each reference unit sinks its IREF through a replica bit switch and a replica cascode, whose
       gate is driven by a replica OTA that holds the replica node at VREFN. The reference then
       sees the drain voltage of the output units.
     - The lsb_threshold and lsb_offset rows on dac_dc at the five corners (4.01 uA to 4.02 uA on the
       schematic), and the crossings run of dac_dc in the sink section of Corner crossings (4.00 uA to 4.02 uA).
   * - L2
     - medium
     - The output units sat −7 mV to +9 mV from saturation at the corners, and −142 mV at ff, 85 °C,
       3.0 V with bcs resistors, where VREFN from rhigh fell to 0.23 V.
     - The unit sizing study keeps VDS − VDSAT of at least 50 mV at VX = VREFN at every corner and
       chose W = 3 um, L = 3 um. VREFN comes from rppd instead of rhigh, which has a flat temperature
       coefficient and ±10 % corners instead of −2300 ppm/K and −25 %.
     - The study's margin rule and the tests study-choose-saturation and study-bias-run; the
       sink_op bench at the crossings, in the sink section of Corner crossings.
   * - L3
     - medium
     - The study's sigma from 200 samples at tt (2.43 %) was 1.6 sampling deviations above a
       4000-sample run (2.24 %), one seed served every corner, and the factors √2 and √31 were
       compared with nothing but a restatement of the same formula.
     - 600 samples at each corner (2.9 % sampling error, and the study refuses under 557), a seed of
       its own for each corner, and a numerical Monte Carlo of binary DACs as a second method for
       the spread at the MSB step.
     - The tests study-samples-edge, study-seed-corners, study-seed-repeats and study-msb-spread.
   * - P3
     - high
     - The plan called the mirror's reference diode-connected. The replica needs DREF apart from G,
       or G is pulled to VX.
     - sinkdac keeps DREF and G as separate ports. The channel joins IREF to G, and DREF to the
       replica bit switch.
     - The sinkdac lvs item of signoff (DREF and G are separate ports), and dac_dc on the schematic.
   * - P4
     - medium
     - With EN low, a replica loop that lets go of its cascode gate leaves IREF with no DC path, and
       the units' gates run past VDD.
     - A PMOS pulls each replica cascode gate to VDD while EN is low, so the reference stays
       diode-connected.
     - The replica bench's operating point with every control low (ct_off_v and co_off_v at VDD,
       g_thr_off_v at one VGS, idd_off_ua).
   * - P5
     - medium
     - Held under 40 mismatch samples, the LSB rows would fail, because a one-unit reference has a
       sigma of 2.6 % to 3.2 % against the LSB.
     - The LSB rows hold at the corners with mismatch off, as locked. The spread over 40 samples is
       printed by signoff's dac_dc run and not held.
     - The lsb_threshold and lsb_offset rows as locked (no samples).
   * - L5
     - medium
     - ``-pattern centroid`` failed its own check when three or more groups had odd counts:
       ``{1 3 7}``, ``{3 5}``, ``{1 2 7}``, ``{7 6 7 5}`` and ``{4 3 7 1 2}`` (the reference counts as a
       group), because the singles took the nearest places in list order and the grid was chosen
       without regard to them.
     - The singles of the smallest groups go nearest the centre, each grid (and the same grid with one
       or two more columns) is judged by the check's own rules at the unit's real pitch, and the first
       that passes is drawn. Where none passes, the call stops with an error that names ``-ratio``.
     - The tests calls-review (the five calls), calls-fixed-list (40 calls drawn with a fixed seed, of
       which three abba rows with three odd groups are listed misses), calls-no-placement, and the six
       library cells that signoff runs through DRC, LVS and extraction.
   * - L6
     - medium
     - Two adjacent D3 and D4 units with their drains swapped passed the centroid check (0.455 um
       against 0.48 um at the unit of that time).
     - The check holds each group to point symmetry through the array centre. Only the single of a
       group with an odd unit count may face another group.
     - The centroid_swap fault, caught by ``make check-layout``, and the tests centroid-symmetric,
       centroid-swap-ab, centroid-swap-ba and centroid-odd-allowed.
   * - S1
     - low
     - At ss, 85 °C with bcs resistors, a crossing that the study did not hold, the DAC units kept 48 mV
       of VDS − VDSAT with VREFN from two 92 um rppd segments, under the study's own 50 mV. Over 150
       mismatch samples the least margin averaged 44 mV (sigma 9.5 mV, from the bias mirrors and the
       offset between OTA1 and the replica OTA) and 73 % of the samples were under 50 mV. No binding row
       failed.
     - VREFN from two 100 um segments (0.421 V at tt), and the study now holds its margin rule at the
       four crossings as well as at the five corners. The cathodic 1 % point stays at 2.88 V or above.
     - The unit sizing study (88 mV at ss_hot_bcs, the least over every corner and crossing), the test
       study-choose-crossing, and the sink section of Corner crossings.
   * - P1
     - high
     - The typed ``coalt::tgate s5 -dummy half`` at 0.60 um and the kit's minimum length leaked 10.7 pA
       at ff, 85 °C against the 1.6 pA budget, about 1.6 % in charge_full there.
     - The call as typed draws the channel's S5, whose defaults (0.6 um by 1.2 um) the S5 study chose
       from leakage and injection alone: 1.57 pA at ff, 85 °C with O2 at VDD.
     - The S5 study and the injection bench, in the S5 hold switch document, and the row
       charge_mismatch_full_hot: 0.429 % at ff, 85 °C on the schematic (whole run of the CI time
       document), with the simulator error of D1.
   * - P2
     - high
     - c1_cut breaks charge_full at ff, 85 °C only while the clean S5 leaks between about 0.45 pA and
       1.6 pA there, so a longer S5 or a held O2 leaves the fault uncaught.
     - S5 is sized from injection and leakage alone, never toward that band. The S5 study's rule chose
       a switch that leaks 1.57 pA there, inside the band. Below the band the fault would run on every
       charge row and stay as a listed miss with its figures.
     - The clean s5 leaks 1.50 pA in the channel at ff and 85 °C, and c1_cut_hot is caught there
       (3.36 %). c1_cut on the five corners is missed and listed.
   * - D1
     - medium
     - Each cap_cmim unit of c1 has 55 mOhm in series, and with the time step capped only by the print
       step the hold node crept up by 0.7 mV per ms, so charge_full gave 0.716 % at ff_cold where
       0.2 us steps give 0.022 %. At ss_hot the creep remains at 0.2 us (0.391 %, 0.207 % at 0.1 us,
       0.0148 % with 41 ideal capacitors). It follows the step, not the circuit, and lowers the anodic
       charge.
     - The charge benches cap the step at 0.2 us, and the residual is stated with the figures. A
       finer step was not taken, because of the CI time of design review R5. A review of the change
       found that the full-timing figure does not converge with the step at the hot row (0.180 %
       at 0.2 us, 0.326 % at 0.1 us, 0.530 % at 0.05 us, 0.142 % at 0.025 us, against 0.223 % with
       one ideal capacitor of c1's value at every step), that KLU gives other figures again, that
       the error takes either sign, and that in ten mismatch samples at the hot row it reached
       +0.55 percentage points. The pulse source that puts a breakpoint on every sequencer edge
       moved the five full-timing figures to 0.29 % to 0.43 %. The paired run with c1 as one
       capacitor of the corner's value gives 0.012 % to 0.047 % at the five corners and 0.224 % at
       the hot row, so the drawn network adds 0.21 to 0.40 percentage points, far beyond the
       0.05 points the pair would have to hold. With breakpoints only on the clock edges where a
       phase control changes, charge_full gave 0.024 % to 0.392 % at the five corners and the
       paired run 0.012 % to 0.047 %, so the error is not the breakpoints alone (0.38 points at
       ss_hot; ``signoff sim signoff/stim_channel.toml charge_full --schematic --samples 0`` and the
       same with signoff/paired.toml, on a copy of b26b890 without the clock-edge source of
       charge_full). Not fixed: the full-timing rows stand in signoff/pending with this error.
     - The paired run (signoff/paired.toml, by hand outside CI), with its figures in the Source
       driver document, section Time step.
   * - D2
     - low
     - With ideal current sources into the reference inputs, charge_full stopped with a time step too
       small at node ithr at ss_hot and sf, and one of 40 mismatch samples of charge did the same.
       Driven from the sequencer's bridges, the charge bench stopped in the same way on the edges of
       the controls.
     - Each reference input of the transient benches carries 1 pF to ground, as its wiring will, and
       each sequencer output reaches its pin through 2 kOhm into 1 pF, as from a logic output through
       its wiring. The sequencer includes put a breakpoint on every clock edge where a phase control
       changes, and the charge decks one on every clock edge (D1).
     - charge_full at the five corners and charge over 40 samples, all of which ran.
   * - D3
     - medium
     - With SS opening one gate delay before DN closed, as the plan had it, O1 floated with the sink's
       248 uA at the end of sampling, and the charge bench driven from the sequencer stopped with a
       time step too small at that edge at tt, sf and fs.
     - SS's NMOS half follows SMP through two inverters, so DN closes before SS opens. Once SG leads
       by 1 us the order does not reach the hold node: ±0.5 ns on either edge moved the mismatch by
       under 0.001 percentage points.
     - The skew runs of R1, and charge and charge_full at the five corners
       and over 40 samples, driven from the sequencer.
   * - D4
     - high
     - The sequencer decoded SG, SMP, CAT, ANO, DN and DP from its binary phase register without
       flops. From CATHODIC (011) to GAP2 (100) all three bits change, so a synthesized decode can
       pass through SAMPLE and pulse SG while O2 sits at VDD. A pulse on SG at the end of CAT in the
       charge bench at tt moved the mismatch from 0.036 % to 0.72 % for 0.1 ns and 2.74 % for
       0.5 ns. Zero-delay Icarus and Verilator runs cannot show it.
     - Every control is now a flop output, decoded from the next state, so the phase timing in
       clocks is unchanged. ``make test-rtl`` synthesizes the sequencer flat with yosys in both
       timings and fails on any output that a gate, a constant or an input drives.
     - The Icarus bench in both timings and its eight planted faults, test_cosim's comparison of the
       d_cosim edges with the pulse include, the flop check tests/rtl/flop_outputs.py with
       test_flop_outputs, and the seq_sg_decode fault, which the Icarus bench passes and the flop
       check catches.
   * - M1
     - high
     - The extracted s5 has 3.98 fF between A (O2) and Z (HOLD). Swapped into the channel's schematic,
       it moved charge_mismatch at tt from 0.024 % to 1.047 %, because O2 falls from the hold voltage
       (2.41 V) to about 0.75 V in ANO, about 0.25 percentage points per fF, and no dummy cancels a
       step that depends on the load.
     - ``coalt::tgate`` takes Z out at the cell's lower edge and A at its upper edge, so no A wire
       runs beside a Z wire, with a VSS strap between the A bus and the enables' buses. The
       extracted s5 is under the plan's 0.2 fF between A and Z, so S5 stays a transmission gate and
       needs no T-switch.
     - The project's row hold_feedthrough on the extracted s5 at every corner and its hand
       calculation (S5 hold switch, A and Z apart); the test tgate-apart; the by-hand run of
       signoff/extracted_s5.toml, the channel's schematic with the extracted s5 (Source driver, Hold
       switch after extraction). The charge rows on the extracted channel are not built yet and
       stand in signoff/pending.
   * - M2
     - high
     - The whole .ci/run took 78 min 42 s on two cores with the channel as a schematic, and the
       extracted channel was estimated at 110 to 130 minutes (1.12 to 1.16 times per time point, 287
       fingers becoming about 445 devices).
     - The simulation that no figure reads is cut, and each lever is measured alone on one corner
       and kept only where every figure of its bench moves by under a tenth of its row's margin.
     - The CI time document, with the solver counts of every bench and fault before and after, and
       the row unmet:ci_time in signoff/pending while the two-core figure is over 35 minutes.
   * - M3
     - medium
     - Every one of dac_dc's 65 operating points went through gmin stepping, about 665 iterations
       each, also with the source driver and CMP2 removed, with S5 removed, with c1 ideal or with a
       .nodeset on HOLD. The charge bench's operating point failed gmin and source stepping in all
       40 samples and fell back to a transient operating point.
     - No node of dac_dc stops the direct solve. The kit's PSP devices converge slowly from a cold
       start, and 64 cold starts repeated it. dac_dc is now one DC sweep of each DAC's code, each
       point starting from the last. In the charge, alarm and quiescent benches S5 is open at t = 0
       and HOLD has no DC path, and an initial condition on HOLD for the transient's operating point
       lets gmin stepping converge.
     - The cold-start counts of benches/cold_start.sp and the dac_dc and HOLD measurements in the
       CI time document; test_dac_benches, which holds the DC sweep against the transient steps on a
       sinkdac with 14 MSB units.
   * - M4
     - medium
     - OTA2's XP2 sits +4 mV from saturation at tt and −50 mV at fs, and OTA2's loop gain falls to
       9.4 dB at fs from 21 dB at tt. XP2's VDS is about VGS(XP1) − VSG(MC2), which VDD does not
       change.
     - Resizing the pair cannot mend it without giving up its gain: at W/L = 1/32 XP2 reached only
       +88 mV at fs and +43 mV at ss, −40 °C, 3.0 V. Each input of OTA2 comes through an NMOS
       follower instead, so the pair sits one VGS lower. The new margins showed MC2 at −10 mV in
       sampling at code 1 at ss_hot, where MC2's VDS is VSG(MOP) − 0.35 V, so MOP went from
       100 um by 0.5 um to 90 um by 1 um. The benches print VDS − VDS,sat of the current path and of
       the OTAs' input pairs, the bit switches left out because they conduct in the linear region.
     - The project's rows saturation_sink and saturation_source on the schematic at every corner,
       with the figures in the Source driver document, section Saturation margins; the crossings in
       the Corner crossings document.
   * - M5
     - medium
     - A corner dummy removed from lib_row passed ``make check-layout`` and LVS, because row cells got
       only the ring check and LVS drops shorted dummies. c1 has no layout check.
     - The neighbour rule on every cell drawn with dummies, whatever its pattern (``coalt::check
       neighbours``): in an array, pair or capacitor bank each active unit has a unit or a dummy on
       its eight places, and in a transmission gate each pass device has its compensation device
       beside it. ``make check-layout`` runs it on every such cell, c1 and s5 included.
     - The faults dummy_removed_row (lib_row) and dummy_removed_bank (c1); the tests
       neighbours-* in tests/tcl/neighbours.test, which leave one dummy out at an edge and at a
       corner of each pattern.
   * - M6
     - medium
     - ``coalt::block blk2 -netlist blk2_xm1.spice`` wrote the device cell of instance XM1 over its
       own input netlist.
     - Every file that the call would write is checked, before anything is drawn, against the input
       netlist, the placement file and the files of the cells that it places from the output
       folder, and a clash stops the call with the file's name.
     - The tests block-netlist-clobber (the blk2_xm1 case), block-place-clobber and the other
       clash tests in tests/tcl/block.test.
   * - M7
     - medium
     - ``coalt::check ring`` stops with "unreadable device line" on a capacitor bank's MIM line, and
       on s5 or a block it needs ``-psub VSS -nwell VDD``, so ``coalt::check ring stim_channel`` as
       typed cannot pass.
     - Rails from the cell's subcircuit (Q5), and every device line read, an unreadable one failing
       the check with that line. ``make check-layout`` calls the ring check as typed on every cell.
     - The tests ring-typed-* and read-ext-* in tests/tcl/neighbours.test, and ``make
       check-layout``.
   * - M8
     - low
     - A C-only extraction hides wire resistance. An "rc" extraction of sinkdac has 494 resistors,
       325 of them on the source net, whose drop is a systematic error of the far units.
     - sinkdac and stim_channel are extracted with ``parasitics = "rc"``, and the 248 uA nets are at
       least 1 um wide.
     - Not built yet. The signoff configuration and the DAC rows on the extracted channel will cover
       it.
   * - M9
     - low
     - The replica bench breaks its loops at named devices, which the flat extracted netlist
       renumbers.
     - Loop margins from a closed-loop step response, compared once with the broken-loop margin on
       the schematic.
     - Not built yet. The replica rows on the extracted channel will cover it.
   * - M10
     - low
     - dac_dc's LSB at the 1 kOhm point includes MC1's drain-to-bulk current above about 2.5 V. Two
       documents gave different settling figures, and parts of the Source driver and Compliance
       monitor documents read as a log of changes.
     - The LSB rows keep the delivered current, and each figure is given once, with the command that
       makes it.
     - The Source driver and Compliance monitor documents, which give each figure once with the
       command that made it. The settling time is in the Source driver document, section Results
       on the schematic.
   * - Q1
     - high
     - The block router cannot keep HOLD apart. The source sub-block drawn with it gave HOLD 14.1 fF
       to SG, 6.7 fF to O2 and 21.8 fF to VY, and a 13 fF SG wire moved HOLD by 10.5 mV at SG's
       edge.
     - HOLD is joined inside one cell, hold, where s5's Z abuts c1's TOP and a strap in the cell
       joins MOP's gate, so the router never sees HOLD. The SG inverter sits in the source
       sub-block, whose router brings SG and SGB to S5's gates from the channel above the cell.
     - The project's row hold_step on the extracted source sub-block at every corner, with its hand
       sum (Source driver, Hold step); the couplings in the S5 hold switch document, section
       Joining the hold node.
   * - Q2
     - high
     - msb_14_units cannot break a DNL row on the extracted channel, because signoff writes no
       extracted netlist for a cell that fails LVS, and a crash is no catch.
     - A 'tool:' row in signoff/pending, and the project's own check on Magic's extraction of the
       patched cell as the fault's command.
     - Not built yet. The unbuilt:fault:msb_14_units row stands in signoff/pending.
   * - Q3
     - medium
     - The saturation rows read device parameters by name, and the extracted netlist renumbers the
       devices and splits fingers.
     - Command benches that find each device by its terminal nets and size, with tests
       (benches/devices.py, benches/saturation.py).
     - tests/python/test_devices.py, which finds every device of the extracted sinkdac and
       sink_bias, and tests/python/test_saturation.py. The saturation rows on the extracted channel
       are not built yet and stand in signoff/pending.
   * - Q4
     - high
     - At the gains that the review measured, every lever together removes about 4000 of 9000
       processor seconds, which leaves the extracted channel at about 63 to 75 minutes on two cores
       before "rc" and the new benches.
     - More levers, each measured. The layout is not landed while CI on two cores passes 100
       minutes, and a C-only fallback with a by-hand "rc" run and a listed row stays open.
     - The CI time document, and unmet:ci_time in signoff/pending.
   * - Q5
     - medium
     - Rails taken from a cell's own ring taps can never show a ring on a wrong net, because the
       bodies inside it are on that net by construction.
     - Rails from the subcircuit (B, or the block's VSS and VDD ports).
     - The test ring-typed-block-well, a block whose n-well ring is on a port other than VDD.
   * - Q6
     - low
     - A loop's overshoot depends on where the step enters. In a two-pole model a step into the
       non-dominant node peaks at 38 to 74 times the settled value at every margin.
     - The step enters the OTA's output, and the figure is the swing past the settled value as a
       share of the first excursion.
     - Not built yet. The replica rows on the extracted channel will cover it.
   * - O1
     - high
     - With the followers and MOP at 100 um by 0.5 um, the compliance bench stopped at ff_cold with
       "Transient op failed, timestep too small" in its cathodic load sweep, where O2 has no
       current path and OTA2 drives MC2's gate to its new, lower floor. The same deck before the
       change converged there only after four fallbacks to a transient operating point.
     - XPGC, the fix of O2, holds MC2 off in CAT.
     - The compliance bench at the five corners in CI.
   * - O2
     - medium
     - In CAT O2 floats to VDD and OTA2 pulls MC2's gate to its floor, 0.48 V to 0.9 V with the
       followers. DP's edge then carried MC2's gate to −1.41 V to −1.60 V and OTA2's tail to −0.55 V
       at the five corners and four crossings. Read from the waveforms, without a bench that judges
       it, that puts up to 4.9 V on MC2's gate oxide against its n-well and forward-biases XP2's and
       XP5's drains into the substrate. HOLD and the charge did not move.
     - A PMOS pull-up on MC2's gate, gated by CATB (XPGC), 1 um by 0.45 um. The probe with it kept
       MC2's gate at 0.48 V or more and the tail at 0.33 V or more.
     - The project's row pg_floor (charge bench at tt, at least −0.3 V) and the fault
       pg_pullup_cut.
   * - O3
     - low
     - No bench measures the loop of OTA2 with MC2. A probe that broke it at a twin of XP2 gave
       72.3 to 84.2 degrees at the five corners and four crossings, in sampling and ANO, at full
       scale and at one LSB, against 71.5 to 146 degrees before.
     - The follower's pole (about 20 uS into the pair's gate) lies far above the crossover.
     - Not built yet. The closed-loop step into PG of the replica bench on the extracted channel
       (plan, Loop margins after extraction) will cover it.
   * - O4
     - low
     - The spread of VY − VREFP over 40 mismatch samples at tt doubled, from σ 3.1 mV to σ 6.6 mV,
       while the systematic part fell from 5.5 to 25 mV to 2.6 to 3.5 mV. It moves MOP's margin and
       VBP by about 20 mV at 3σ.
     - None needed for the charge, because the offset is the same in sampling and in ANO (40
       samples at tt gave 0.039 % at worst). The followers and their sinks are drawn as matched
       pairs.
     - The charge rows under mismatch in CI.
   * - O5
     - low
     - The source operating-point deck printed only MOP's and MC2's margins, and the documents gave
       the old devices and tail voltages.
     - The saturation benches judge OTA2's pair and followers, and the Source driver document was
       rewritten.
     - The rows saturation_source and saturation_sink.
   * - O6
     - low
     - With MOP at 90 um by 1 um, the c1_cut fault (C1 netlisted as one 97 fF unit) gave 0.620 % at
       ff and 85 °C, under the 1 % of charge_mismatch_full_hot, where the same fault gave 3.36 %
       with MOP at 100 um by 0.5 um. MOP's gate, 0.30 pF, now holds the node beside the cut C1, so
       S5's 1.5 pA of leakage moves it half as far. c1_cut_hot is no longer caught.
     - None: MOP's size serves the saturation margins (M4), and a design is not made weaker so that
       a fault is caught. c1_cut and c1_cut_hot stay in as listed misses with their figures.
     - The fault runs of every CI run, and the rows stim_channel:faults:c1_cut and
       stim_channel:faults:c1_cut_hot in signoff/pending.
   * - W1
     - medium
     - A net that is not named wide but meets a wide pin (a mirror's S pins on a cascode node) was
       narrowed without a message: 1 um stubs ending in a 0.2 um Via2 on a 0.3 um track.
     - A net on a pin at least 1 um wide of a placed cell is wide, and its transistors are drawn
       for it.
     - The test block-wide-implied.
   * - W2
     - medium
     - Routing only the last pin of each port left each DAC's left S pin unconnected, and DRC, LVS
       (the cell joins its pins inside) and every block test still passed.
     - A test that counts the wide stubs of a mirror's two S pins.
     - The test block-wide-implied, which fails when the first pin is dropped (tried once by
       editing the stub step).
   * - W3
     - medium
     - A wide line placed above its ``.subckt`` was ignored, and the block was drawn narrow.
     - A wide line outside every subcircuit of the file stops the call with its line.
     - The test block-wide-outside.
   * - W4
     - low
     - A wide net into a narrow pin that carries current (a DAC's drain pins, sink_bias's VSS) stays
       narrow without a message.
     - The library manual (coalt::block, Wide nets) says so. Those pins carry at most 64 uA (the
       MSB) and their stubs are a few um long.
     - Not covered by a test.
   * - W5
     - low
     - The stub clearance check used the 0.21 um Metal2 space beside a 1 um stub, where the kit
       needs 0.24 um. Pins on the 0.48 um grid never come that close today.
     - The check uses the wide-metal space beside a wide stub.
     - signoff's DRC of every block.
   * - W6
     - low
     - With VSS wide in the sink, the replica OTAs' tail switches (1 um devices) get 1 um source pins
       and grow 0.7 um.
     - None: the area is small, and the library manual says so.
     - Not covered by a test.
   * - W7
     - low
     - In the sink the two ends of each DAC rail are joined through about 44 um of the 1 um Metal5
       VSS strap, about 3.8 Ohm, close to the rail's own bus, so a figure with the two pins joined
       ideally overstates the gain.
     - The Sink driver document gives signoff's one-ended figure only.
     - The Source rail section of the Sink driver document.
   * - W8
     - low
     - A ``;`` comment after the wide nets was read as a net.
     - The wide line is read with its ``;`` comment removed.
     - The test block-wide-comment.
   * - W9
     - low
     - hold.tcl took the first pin of each port and would lose the others.
     - hold.tcl stops when a port of c1, s5 or MOP has more than one pin.
     - The build of the hold cell (make cells).
   * - E1
     - low
     - On the extracted sink at ff_cold the offset DAC's replica loop falls below 60 degrees.
     - None: the loop stays stable and no requirement limits a phase margin.
     - Not covered by a project run; both replica rows stay in signoff/pending.
