Phase sequencer and alarm latch
===============================

The sequencer (rtl/stim_seq.v) steps the channel through sampling, cathodic, anodic and shorting
phases on a 1 MHz clock, and the alarm latch (rtl/alarm_latch.v) records a comparator that fires
during a stimulation phase. rtl/stim_ctrl.v joins the two, and is the top that Icarus and
Verilator build. The timing follows "A Precise Charge Balancing and Compliance Voltage Monitoring
Stimulator Front-End for 1024-electrodes Retinal Prosthesis", Section V.

Phase table
-----------

.. list-table:: Phase lengths in clocks of 1 us
   :header-rows: 1

   * - phase
     - outputs high
     - full (``SHORT = 0``)
     - short (``SHORT = 1``)
   * - sampling
     - SMP, EN, SG but for its last clock
     - 50
     - 50
   * - gap
     - DN, EN
     - 10
     - 10
   * - cathodic
     - CAT, EN
     - 1000
     - 100
   * - gap
     - DP, EN
     - 10
     - 10
   * - anodic
     - ANO, EN
     - 1000
     - 100
   * - gap
     - none
     - 10
     - 10
   * - shorting
     - SHT
     - 920
     - 92
   * - period
     -
     - 3000
     - 372

A period starts at a clock edge where START is high and the sequencer is idle or in the last clock
of shorting, so START held high repeats periods back to back. The codes THR and OFF are registered
at that edge and held to the end of the period, because a code that changes after sampling leaves
the copied current and the sink current unequal.

Alarm latch
-----------

The latch reads CMPC during CAT and CMPA during ANO at each clock edge from 2 us after the phase
starts. A comparator that is high only in the first 2 us is ignored. ALARM_CAT and ALARM_ANO stay
set until the next period starts. With ABORT_ON_ALARM high, an alarm in the cathodic phase, the gap
after it or the anodic phase sends the sequencer to shorting at the next clock, for the full
shorting time.

.. list-table:: Ports of stim_ctrl
   :header-rows: 1

   * - port
     - direction
     - description
   * - clk, rst_n
     - in
     - 1 MHz clock, reset active low
   * - start, abort_on_alarm
     - in
     - start of a period; shorting on an alarm
   * - thr_in[4:0], off_in[4:0]
     - in
     - DAC codes, taken as a period starts
   * - cmpc, cmpa
     - in
     - comparator outputs of the channel
   * - thr[4:0], off[4:0]
     - out
     - codes held for the period
   * - en, sg, smp, cat, ano, sht, dn, dp
     - out
     - channel controls, as in the table above
   * - alarm_cat, alarm_ano
     - out
     - latched alarms

Verification
------------

``make test-rtl`` runs tests/rtl/stim_ctrl_tb.v under Icarus in both timings. The bench counts every
phase and gap in clocks, the order of the phases, that no two phase controls overlap, that SG rises
with SMP and falls one clock before it, and that EN spans sampling to the end of ANO. It changes the
codes just after the start edge, late in sampling, in the gap and in CAT, and checks that the codes
of the start edge are held. It drives the comparators over the clock 1 us into a phase (ignored),
over the clock 2 us into a phase (latched), and in the other phase, and checks the abort. The
faults seq_smp_long, seq_gap_long, seq_cat_long, seq_ano_long, seq_sht_long, seq_sg_late,
seq_code_open and latch_blank_short each move one length or rule by one clock in a copy, and
signoff requires the bench to fail on each.

``make cosim`` builds the Verilator models of both timings with ngspice's vlnggen into build/cosim/.
The test tests/python/test_cosim.py runs the short model alone in ngspice through d_cosim, clocked by
an event-driven ``d_osc``, holds its phase edges to the same table, and holds every edge of the
short timing to within 5 ns of benches/phases_short.inc, relative to SMP rising. The charge
benches drive the channel from these models (see Source driver), and so does the alarm bench, whose
rows read ALARM_CAT and ALARM_ANO from the latch with CMPC and CMPA fed back from the channel
(see Compliance monitor).

Every control output is a flop, loaded at each clock edge with the decode of the next phase and
count. A decode of the three-bit phase register straight onto the pins could pulse SG or SMP for a
fraction of a nanosecond where several bits change at once, from CATHODIC to GAP2 for example, and
such a pulse on SG at the end of CAT moved the charge mismatch by 0.7 % for 0.1 ns (design review
D4). ``make test-rtl`` therefore also synthesizes stim_ctrl flat with yosys in both timings, and
tests/rtl/flop_outputs.py fails on any output bit that is not the Q of a flop. The fault
seq_sg_decode, which decodes SG from the phase register with the same timing in clocks, passes the
Icarus bench and fails this check.
