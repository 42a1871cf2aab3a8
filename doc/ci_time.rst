CI time
=======

The requirements ask that CI ends within 60 minutes on a machine with two cores. The channel's
layout will make every bench slower (design review M2 and Q4), so the schematic channel is held to
35 minutes, and a run over that stands in signoff/pending as ``unmet:ci_time``.

Whole run on two cores
----------------------

The whole ``.ci/run`` of a clean clone of commit 103c1af, pinned with ``taskset -c 4,5`` to two
cores of the eight-core development machine, took 54 min 33 s (3273 s). Through most of it two to
four single-threaded ngspice runs of by-hand schematic benches ran on the other cores.

.. list-table::
   :header-rows: 1

   * - part
     - wall time
   * - the package checks, the sequencer's Icarus bench and flop check, the unit sizing study, the
       cells, the Verilator models, the Tcl and Python tests and the layout checks
     - 7 min 20 s
   * - ``signoff run signoff/stim_channel.toml``, in which signoff's report gives 93 s for DRC, 194 s
       each for extraction and LVS, 1840 s for the spec group and 993 s for the faults
     - 47 min 13 s
   * - whole ``.ci/run``
     - 54 min 33 s

The seconds of each bench and fault, summed over its runs by ``python3 benches/solver_counts.py
build/signoff/stim_channel`` in that clone, are charge 1406, charge_full 999, compliance 288, dac_dc
272, alarm 189, replica 178, settle 69, quiescent 67, dac_step 56, hold_step 4 and s5_isolation 1,
and for the faults c1_cut 1276, cascode_cut 536, c1_cut_hot 175, pg_pullup_cut 32 and s5_z_beside_a
2. The layout faults (the dummy, centroid and ring faults, msb_14_units_lvs and monitor_pair_apart)
rebuild the cells and run their own checks. The 35-minute target is not met, and the 60-minute
budget is, with 5 min 27 s to spare.

Solver counts
-------------

Every bench prints ngspice's Newton iterations and accepted time points as its last lines, and
``python3 benches/solver_counts.py build/signoff/stim_channel`` sums them over a signoff run, for
each bench and for each fault's runs. ``--rst`` prints one folder's counts as a table, and
``--before FOLDER`` prints the table below from two folders. The counts do not depend on the machine
or its load, so they are the measure of the budget, and the two-core wall time is the benchmark.
Before is ``signoff run signoff/stim_channel.toml -j 4`` at commit 08792d7, which differs from the
last landed commit only by the counts that the benches print. After is the two-core run of
736aec0.

.. list-table::
   :header-rows: 1

   * - bench or fault
     - runs
     - iterations per run, before and after (in all)
     - accepted points per run, before and after (in all)
   * - alarm
     - 5
     - 82,194, 28,910 (410,974, 144,554 in all)
     - 29,212, 7,311 (146,064, 36,558 in all)
   * - charge
     - 40
     - 35,006, 23,175 (1,400,245, 927,031 in all)
     - 13,142, 9,604 (525,694, 384,176 in all)
   * - charge_full
     - 6
     - 185,209, 124,007 (1,111,255, 744,044 in all)
     - 88,267, 59,941 (529,607, 359,651 in all)
   * - compliance
     - 5
     - 28,905, 28,905 (144,525, 144,525 in all)
     - 1,856, 1,856 (9,283, 9,283 in all)
   * - dac_dc
     - 45
     - 43,274, 5,157 (1,947,341, 232,097 in all)
     - 0, 0 (0, 0 in all)
   * - dac_step
     - 5
     - 8,542, 8,542 (42,711, 42,711 in all)
     - 2,061, 2,061 (10,305, 10,305 in all)
   * - quiescent
     - 5
     - 43,782, 11,106 (218,910, 55,533 in all)
     - 16,087, 1,232 (80,437, 6,160 in all)
   * - replica
     - 5
     - 10,604, 10,604 (53,020, 53,020 in all)
     - 305, 305 (1,525, 1,525 in all)
   * - settle
     - 5
     - 10,998, 10,998 (54,993, 54,993 in all)
     - 632, 632 (3,162, 3,162 in all)
   * - fault c1_cut: charge_full
     - 5
     - 185,819, 123,939 (929,096, 619,696 in all)
     - 88,197, 59,880 (440,985, 299,402 in all)
   * - fault c1_cut_hot: charge_full
     - 1
     - 183,653, 122,717 (183,653, 122,717 in all)
     - 88,023, 59,781 (88,023, 59,781 in all)
   * - fault cascode_cut: compliance
     - 5
     - 29,574, 29,574 (147,870, 147,870 in all)
     - 1,831, 1,831 (9,158, 9,158 in all)
   * - all runs
     - 132
     - 6,644,593, 3,288,791 in all
     - 1,844,243, 1,179,161 in all

Measured levers
---------------

Each lever was run alone on one corner (tt without mismatch unless the table says otherwise) with
``signoff sim signoff/stim_channel.toml BENCH --schematic --corner tt --samples 0`` on a copy of the
tree with the lever applied, and compared with the same command on the tree without it. A lever is
kept where every figure of its bench moves by less than a tenth of its row's margin to the limit.
The trees were copies of 08792d7 and of the commits after it, each with the levers kept before it.
Where a row names five corners, the run before is the whole run at 08792d7 of Solver counts. The
stretch row charge_mismatch_stretch (0.1 %) counts as a row here, so a change of the short-timing
mismatch must stay under 0.0076 percentage points.

.. list-table::
   :header-rows: 1
   :widths: 22 12 22 30 8

   * - lever
     - bench
     - iterations, accepted points
     - figures before and after
     - kept
   * - transient ends 2.5 us after the anodic window (2078 us, not 3002 us)
     - charge_full
     - 185,396 to 127,637; 88,311 to 60,029
     - mismatch_pct 0.400089 and 0.400089, every figure identical
     - yes
   * - transient ends at 278 us, not 374 us
     - charge
     - 35,070 to 26,979; 13,142 to 9,699
     - mismatch_pct 0.023587 and 0.023587, every figure identical
     - yes
   * - alarm ends at 276 us, one clock after its anodic window, already
     - alarm
     - none
     - none
     - (as it was)
   * - one DC sweep of each DAC's code in eighth steps, the bits ramped between codes, in place of
       64 operating points
     - dac_dc
     - 43,315 to 5,248 at tt; 1,947,341 to 232,097 over the 45 runs (five corners and 40 samples,
       ``signoff sim ... dac_dc --schematic``)
     - every DNL and INL within 1e-6 LSB, every LSB identical, every current within 2.7e-12 A, over
       the 45 runs
     - yes
   * - a DC sweep of the load in four steps for each of the 12 cathodic loads, in place of 12
       operating points
     - compliance
     - 28,574 to 10,790 at tt
     - identical at tt, ss_hot, sf and fs; at ff_cold one point of the sweep converged to a false
       solution (2.93 mA at 4.64 kOhm, AE at 4.24 V) and cath_err_pct read 1081 %
     - no
   * - no breakpoint source
     - charge
     - 26,979 to 17,376; 9,699 to 4,223
     - mismatch_pct 0.0236 to 0.0353 (0.0376 with a 0.1 us cap, 0.0162 with 0.05 us)
     - no
   * - breakpoints only on the clock edges where a phase control changes
     - charge
     - 26,979 to 17,319; 9,699 to 4,242
     - mismatch_pct 0.0236 to 0.0357
     - no
   * - no breakpoint source
     - charge_full
     - 127,637 to 31,980; 60,029 to 12,154
     - mismatch_pct 0.400 to 0.051; at ff, 85 °C 0.415 to 0.163
     - no
   * - no breakpoint source, five corners
     - alarm
     - none, the run stopped
     - stopped with a time step too small at SMP falling (50.5 us) at ff_cold
     - no
   * - breakpoints only on the clock edges where a phase control changes, five corners
     - alarm
     - 146,064 to 37,430 accepted points over the five runs
     - every alarm and comparator flag identical at the five corners; the anodic margins
       (vbp_o2_*) moved by 1.33 mV at most (ff_cold), the cathodic ones not at all
     - yes
   * - an initial condition on HOLD for the transient's operating point
     - charge
     - 26,979 to 24,068
     - mismatch_pct 0.023587 to 0.022942, cat_first_pc 247.93 to 247.80
     - yes
   * - the same
     - charge_full
     - 127,637 to 124,728
     - mismatch_pct 0.40009 to 0.40033; at ff, 85 °C 0.41473 to 0.41534
     - yes
   * - the same
     - alarm
     - 39,264 to 30,501
     - identical
     - yes
   * - the same
     - quiescent
     - 14,827 to 11,810
     - idd_ua 29.0302 to 29.0297
     - yes
   * - the same
     - settle
     - 11,579 to 5,905
     - settle_us 0.741 to 0.785, and its bias reference 23.65 uA to 24.23 uA, because with both
       codes at 0 MOP carries no current and HOLD keeps its starting value
     - no
   * - no 0.2 us cap on the time step
     - quiescent
     - 44,413 to 14,827; 16,089 to 1,260
     - idd_ua 29.0328 to 29.0302
     - yes
   * - no 0.2 us cap on the time step
     - compliance
     - 28,574 to 27,395; 1,848 to 1,247
     - an_err_pct 0.0127 to 0.0443
     - no, the gain is small
   * - reltol 1e-3 in the deck
     - dac_dc
     - 5,248 to 4,984
     - thr_dnl_lsb 0.0029536 to 0.0029725
     - no, the gain is small
   * - reltol 1e-3 in the deck
     - compliance
     - 28,574 to 26,493
     - an_err_pct 0.0127 to 0.0120
     - no, the gain is small

Operating points
----------------

dac_dc's 64 operating points each went through gmin stepping, and no node of the channel causes it
(design review M3). In probes of the deck at tt (not committed), a ``.nodeset`` of every node at the
solved operating point gave a direct solve in 10 iterations, while a ``.nodeset`` on the nodes of
any one part (source driver, sink DAC and replicas, bias and OTA1, comparators) still needed gmin
stepping, and removing the source driver with CMP2, S5 or the comparators, or replacing c1 or the
rppd resistors, left 300 to 680 iterations per point. The kit's PSP devices converge slowly from a
cold start: ``PDK=ihp-sg13g2 SPICE_USERINIT_DIR=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice ngspice -b
benches/cold_start.sp`` needs 60, 100, 134, 63 and 131 Newton iterations for one diode-connected
sg13_hv_nmos at 1 uA, 2 uA, 4 uA, 20 uA and 200 uA, and gmin stepping at 4 uA and 200 uA. The sweep
lets each point start from the last one. In probes of dac_dc's deck at tt (scratch decks, not
committed), one DAC's sweep in whole-code steps needed gmin stepping at 16 of its 32 points (13,136
iterations), in half and quarter steps as often (12,596 and 13,604), and in eighth steps only at its
first point and one other (2,624; tenth steps gave 2,096).

The charge benches' operating point failed gmin and source stepping and fell back to a transient
operating point, because S5 is open at t = 0 and HOLD has no DC path (a .nodeset gives it none). In
a probe of the charge deck at tt (not committed), a 1 TOhm resistor from HOLD to ground let gmin
stepping converge in 1,748 iterations, where one on O2 or VY did not and the transient fallback took
4,495. The initial condition on HOLD in charge, charge_full, alarm and quiescent gives the same
result without a resistor. At ff_cold the operating points of charge_full and alarm still fall back,
and initial conditions on O1, O2, VY, VX, AE and RE as well did not change that. The compliance,
settle and replica benches also fall back (signoff prints a note for each), and were left as they
are.

Remaining work
--------------

charge_full with its two faults (c1_cut at the five corners, c1_cut_hot) takes about half of the
simulation, and charge's 40 samples a quarter. Both follow the time grid of the breakpoint on every
clock edge, which stays (Measured levers, design review D1). The extracted channel adds 12 to 16 %
per time point with C-only extraction and about 40 % with "rc" on sinkdac (design review M2 and M8),
so the two-core run is expected to pass 60 minutes with the layout unless the switches are drawn
with fewer, wider fingers or the full-timing bench gets a grid that holds its figures. The switches
are now drawn in fingers of 20 um, 67 transistors where 114 were (Source driver, Switches
sub-block), and the run with the extracted channel has not been timed. The replica
bench is to be replaced by a closed-loop response on the extracted channel (design review M9), so
its six AC sweeps were not shortened.
