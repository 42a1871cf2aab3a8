S5 hold switch
==============

S5 connects the gate of the source device MOP to the source driver's node O2 while the channel
samples, so that the gate voltage at which MOP carries the sink's current is stored on C1. The hold
node is C1 (4 pF) and MOP's own gate (0.30 pF at full scale), 4.30 pF together. S5 is drawn by the
call of the requirements::

    coalt::tgate s5 -dummy half

which places an NMOS and a PMOS pass device of 0.6 um by 1.2 um between A and Z, and a dummy of half
their width on Z for each, with its gate on the other enable. Z is the hold port and A goes to O2.
S5 was sized at a hold voltage of 2.4 V, where the NMOS, with its gate at VDD, has 0.9 V of VGS,
under its threshold of 1.09 V at that source-bulk voltage, so the NMOS is off and the PMOS alone
conducts. With MOP at 90 um by 1 um the hold voltage at full scale lies between 2.18 V and 2.27 V
over the five corners (MOP at 248 uA with its drain at VREFP, from the injection bench below), so
the NMOS's VGS is 1.03 V to 1.12 V there, about its threshold. When S5 opens, the PMOS leaves about half of its channel charge
on Z, and the PMOS dummy, whose gate falls as the pass device's gate rises, takes it back. The NMOS
and its dummy cancel each other's gate overlap, which carries the full swing of EN and ENB.

While C1 holds, O2 can sit at VDD or, after DP has dumped the source, at VSS, and the switch must
leak no more than 1.6 pA into the hold node at ff and 85 °C.

Sizing
------

Every candidate is simulated with the same subcircuit that coalt::tgate writes, dummies included,
in three ngspice runs:

.. list-table::
   :header-rows: 1

   * - figure
     - conditions
   * - leakage
     - ff, 85 °C, Z held at 2.4 V, EN at VSS and ENB at VDD, A at VDD and then at VSS. The current
       into Z counts every device on Z, the dummies' junctions included.
   * - injected charge
     - tt, 27 °C, A at 2.4 V, Z on an ideal 4 pF capacitor, EN falling and ENB rising in 2 ns. The
       charge is the step of Z times 4 pF, with the dummies and without them.
   * - time constant
     - ss, 85 °C, on-resistance of the closed switch at a hold voltage of 1.9 V and of 2.5 V, the
       larger one times 4.30 pF

A candidate is accepted when the larger of its two leakages is at most 1.6 pA and its time
constant is at most 1 us, far inside the 50 us of sampling. Among the accepted candidates the one
with the least injected charge with dummies, in magnitude, is chosen, the smaller gate area first on
a tie. Widths are 0.6 um, 1 um and 2 um for each device, and lengths 0.45 um to 2 um. A width under
0.6 um would give dummies under the 0.3 um unit minimum.

The leakage grows with the width of the device that sees the voltage across it, the PMOS with A at
VDD and the NMOS with A at VSS, and falls with the length. With 0.6 um devices and A at VDD the
switch leaks 10.7 pA at L = 0.45 um and 1.57 pA at L = 1.2 um. The injected charge with dummies does not depend on the width
and grows with the length, because it comes from the model's width offset. The kit's PMOS model
gives a 0.3 um device 1.910 fF of gate capacitance (``lp_cox`` at 1.2 um), 4.8 % more than half of
the 3.647 fF of a 0.6 um device, and a threshold 11 mV lower, so the half-width dummy takes back
slightly more than the pass device leaves. The narrowest devices and the shortest length within the
leakage budget are therefore chosen, WN = WP = 0.6 um and L = 1.2 um. They leak 1.57 pA with A at
VDD, 2 % under the budget, and the time constant is 190 ns.

The table below was written by ``make s5-sizing`` (``benches/s5_sizing.py``, 216 ngspice runs in
9 s on three jobs). Leakage with A at VSS is given as the current out of Z.

.. include:: s5_sizing_table.rst

The drawn s5, extracted by ``signoff extract signoff/stim_channel.toml s5``, leaks 1.52 pA with A
at VDD and 1.03 pA with A at VSS at ff and 85 °C, as printed by
``python3 benches/s5_sizing.py --cell build/extracted/s5.spice``. The injection bench's sweep at
ff and 85 °C (``signoff sim signoff/stim_channel.toml injection --schematic --corner ff_cold --at
temp=85``) puts the hold voltage there at 2.306 V, so the PMOS sees 0.994 V with A at VDD, more than
the study's 0.9 V. With the study's hold voltage set to 2.306 V in a copy of benches/s5_sizing.py,
s5 leaked 1.586 pA with A at VDD and 0.962 pA with A at VSS, and the extracted s5 1.540 pA and
1.007 pA, under the 1.6 pA budget.

Injection bench
---------------

``benches/injection.sp`` opens s5 and s5_bare, the same call with ``-dummy none``, each onto an
ideal 4 pF capacitor, with A at 2.4 V and, in a second pair, at MOP's hold voltage of the corner.
MOP (sg13_hv_pmos, W = 90 um in 9 fingers, L = 1 um) is swept with its drain at VREFP = VDD − 0.35 V to find
the gate voltage of 248 uA, and gm/I is read from the slope of that sweep. The fraction of the
full-scale current that the charge moves is ΔI/I = −gm/I × Q / 4.30 pF, because a charge that
raises MOP's gate lowers its current.

.. list-table:: Printed figures
   :header-rows: 1

   * - figure
     - meaning
   * - ``step_mv``, ``charge_fc``
     - step of Z and injected charge of s5 at A = 2.4 V
   * - ``step_bare_mv``, ``charge_bare_fc``
     - the same for s5_bare
   * - ``hold_v``
     - MOP's gate voltage at 248 uA
   * - ``charge_hold_fc``, ``charge_bare_hold_fc``
     - charge of s5 and s5_bare with A at ``hold_v``
   * - ``gm_over_i``
     - gm/I of MOP at 248 uA, in 1/V
   * - ``current_pct``, ``current_bare_pct``
     - ΔI/I of MOP from ``charge_fc`` and ``charge_bare_fc``
   * - ``current_hold_pct``, ``current_bare_hold_pct``
     - ΔI/I from the charges at ``hold_v``

The figures below were printed by
``signoff sim signoff/stim_channel.toml injection --corner CORNER --schematic`` on the built
subcircuits, and by the same command without ``--schematic`` on the extracted netlists, at the five
corners of the specification (all at 3.3 V).

.. list-table:: MOP at full scale
   :header-rows: 1

   * - corner
     - hold voltage (V)
     - gm/I (1/V)
   * - tt, 27 °C
     - 2.225
     - 4.26
   * - ss, 85 °C, wcs
     - 2.181
     - 3.61
   * - ff, −40 °C, bcs
     - 2.272
     - 5.11
   * - sf, 27 °C
     - 2.256
     - 4.32
   * - fs, 27 °C
     - 2.193
     - 4.20

.. list-table:: Injected charge at A = 2.4 V, and the share of the full-scale current it moves
   :header-rows: 1

   * - corner
     - netlist
     - with dummies (fC)
     - without (fC)
     - ΔI/I with dummies
     - ΔI/I without
   * - tt
     - schematic
     - −0.150
     - 1.696
     - +0.015 %
     - −0.168 %
   * - ss_hot
     - schematic
     - −0.134
     - 1.582
     - +0.011 %
     - −0.133 %
   * - ff_cold
     - schematic
     - −0.168
     - 1.831
     - +0.020 %
     - −0.217 %
   * - sf
     - schematic
     - −0.157
     - 1.801
     - +0.016 %
     - −0.181 %
   * - fs
     - schematic
     - −0.143
     - 1.593
     - +0.014 %
     - −0.156 %
   * - tt
     - extracted
     - −0.137
     - 1.600
     - +0.014 %
     - −0.159 %
   * - ss_hot
     - extracted
     - −0.123
     - 1.503
     - +0.010 %
     - −0.126 %
   * - ff_cold
     - extracted
     - −0.153
     - 1.715
     - +0.018 %
     - −0.204 %
   * - sf
     - extracted
     - −0.143
     - 1.692
     - +0.014 %
     - −0.170 %
   * - fs
     - extracted
     - −0.131
     - 1.511
     - +0.013 %
     - −0.148 %

At each corner's own hold voltage the schematic charges are −0.106 fC to −0.154 fC with dummies and
1.07 fC to 1.53 fC without. On the schematic the dummies remove about 91 % of the charge at every
corner, and on the extracted netlist about 91 %. The wiring couples Z to EN by 0.282 fF and to ENB
by 0.282 fF (``signoff extract signoff/stim_channel.toml s5``), and EN and ENB swing 3.3 V in
opposite directions, so the two cancel within 0.001 fF.

The study's tt row for the chosen size and the bench on the built s5 and s5_bare agree within 1 %,
as the test test_study_matches_the_drawn_call holds.

A and Z apart
-------------

While C1 holds, A follows O2, which falls from the hold voltage (2.18 V to 2.27 V at full scale) to
the electrode's voltage (about 0.75 V at 3 kOhm) in the anodic phase. Any capacitance from A to Z
moves the hold node by that step times its share of the 4.30 pF, about 0.15 percentage points of
charge per fF in the channel (1.47 V × 1 fF / 4.30 pF × 4.26 /V at tt). coalt::tgate therefore takes Z from the lower strap of every diffusion down to a Metal3
bus under both rings, with the Z pin on the cell's lower edge, and takes A from the upper strap of
each pass device up to the lowest of the Metal3 buses above the rings, with EN, ENB and the supply
pins on the upper edge. No A wire runs beside a Z wire: between them lie the gates and, outside
the rings, the rings themselves. What remains is the straps over source and drain, which face each
other across the gate along the device's width.

A Metal3 strap on VSS runs between the A bus and the EN and ENB buses. When SG falls, S5's PMOS still
conducts, so a kick of the enables on O2 reaches the hold node in part, and EN and ENB cancel only
where they couple to A equally. Without the strap A coupled 2.02 fF to EN and 0.56 fF to ENB, and
with it 0.78 fF and 0.50 fF. The charge bench at tt on the channel's schematic with the extracted s5
(signoff/extracted_s5.toml, below) gave 0.050 % without the strap and 0.021 % with it, against
−0.023 % (anodic charge low) with the schematic s5.

``signoff extract signoff/stim_channel.toml s5`` gives 0.132 fF between A and Z (0.086 fF in
s5_bare). The test tgate-apart holds s5, a bare call and a call of 4 um and 8 um at the kit's
minimum length to 0.2 fF per 1.2 um of pass width, from Magic's extraction with coupling
capacitances.

``benches/s5_isolation.sp`` holds s5 off (EN at VSS, ENB at VDD) with Z on 4 pF at 2.4 V, and
steps A from 2.4 V to 0.75 V in 0.1 us. It prints ``feedthrough_ppm``, the change of Z from 0.1 us
before the step to 1.9 us after it over the change of A, times 10^6. The project's row
hold_feedthrough holds it at most 100 ppm at every corner on the extracted s5.
``signoff sim signoff/stim_channel.toml s5_isolation --samples 0`` gave 32.829 ppm at tt, 32.820
at ss_hot, 32.827 at ff_cold, 32.829 at sf and 32.829 at fs, and the same command with
``--schematic`` gave 0.0016 ppm at tt: the devices' own capacitance from drain to source while off
adds nothing that counts, and the figure is the wiring's.

The fault s5_z_beside_a (tests/faults/s5_z_beside_a.patch) lets every Z track of coalt::tgate rise
from its strap to above the rings, beside the A track. On a copy of the tree, its extracted s5
coupled A to Z by 1.12 fF and gave 279.8 ppm at tt, and signoff's fault run holds it to failing
hold_feedthrough.

By hand at tt: Z carries 4 pF, 2.41 fF of wiring to the other nets (0.132 fF to A, 0.282 fF to EN,
0.282 fF to ENB, 0.478 fF to VDD and 1.236 fF to VSS, from the extraction above) and the
junctions of the four devices' Z diffusions, a few fF. 0.132 fF / (4000 fF + 2.41 fF) = 32.86 ppm
without the junctions, 0.1 % above the bench. A factor of 2 in the capacitance or a swapped sense
of the step would show as 16 ppm, 66 ppm or a negative figure.

Hand estimate
-------------

Without dummies at tt the charge on Z is half the PMOS channel charge, the feedthrough of the PMOS
gate overlap on the Z side for the part of the ENB swing after the PMOS has turned off, and the
feedthrough of the NMOS overlap and fringe on the Z side for the whole EN swing, with the NMOS off
throughout. The capacitances and thresholds are the PSP model's at the operating point (S and D at
2.4 V, bulk at its rail, gate on), read with ngspice's ``@n.xp.nsg13_hv_pmos[lp_cox]``,
``[lp_cgov]``, ``[lp_cfr]`` and ``[vth]``.

.. list-table::
   :header-rows: 1

   * - term
     - value
     - charge on Z
   * - PMOS W·L·Cox, W = 0.6 um, L = 1.2 um
     - 3.647 fF
     -
   * - PMOS VSG − \|VT\|
     - 2.4 V − 1.055 V = 1.345 V
     -
   * - half the PMOS channel charge
     - ½ × 3.647 fF × 1.345 V
     - +2.453 fC
   * - PMOS overlap on Z, over the ENB swing from 1.345 V to 3.3 V
     - 0.109 fF × 1.955 V
     - +0.213 fC
   * - NMOS overlap and fringe on Z, over the EN swing of 3.3 V (VT 1.091 V, VGS 0.9 V)
     - (0.169 fF + 0.076 fF) × 3.3 V
     - −0.808 fC
   * - sum
     -
     - +1.858 fC

The bench gives 1.696 fC, 9 % under the estimate. The estimate splits the channel charge equally
between A and Z, which a 2 ns edge does not quite do. A charge off by a factor of 2 would be under
0.93 fC or over 3.4 fC.

The model's values agree with the PSP parameters of the kit's sg13g2_moshv_parm.lib. For the PMOS
``toxo`` = ``toxovo`` = 6.945 nm with ``epsroxo`` = 3.9 give 4.97 fF/um², so 3.58 fF over the drawn
0.72 um² (the model's 3.647 fF uses the effective width), and ``lov`` = 34.71 nm gives
0.173 fF/um, 0.104 fF at 0.6 um. For the NMOS ``toxovo`` = 7.4256 nm and ``lov`` = 63.87 nm give
0.297 fF/um, 0.178 fF at 0.6 um, against the model's 0.169 fF, and the NMOS adds an outer fringe
capacitance (``cfrw``) of 0.076 fF at 0.6 um, which the PMOS does not have.

With dummies, the same terms give −0.165 fC against the bench's −0.150 fC. The PMOS dummy takes
back 1.910 fF × (2.4 V − 1.043 V) = 2.592 fC, 0.139 fC more than the pass device left, its two
overlaps of 0.057 fF see the EN swing down to 1.357 V (−0.221 fC against +0.213 fC), and the NMOS
dummy's two overlaps and fringes of 0.120 fF see the full ENB swing (+0.791 fC against −0.808 fC).

Leakage at the corners
----------------------

The built s5 and s5_bare, each alone with Z held at 2.4 V and the switch off, leak as below (pA, the
current into Z with A at VDD, and out of Z with A at VSS). Each figure is one run of
``python3 benches/s5_sizing.py --cell build/mag/s5.spice --name s5 --corner tt:27`` and the like,
on the subcircuits that coalt::tgate writes; the s5 columns were run again on the layout with A and
Z apart, whose subcircuit is the same, and gave the same figures.

.. list-table::
   :header-rows: 1

   * - corner
     - s5, A at VDD
     - s5, A at VSS
     - s5_bare, A at VDD
     - s5_bare, A at VSS
   * - tt, 27 °C
     - 0.008
     - 0.012
     - 0.009
     - 0.011
   * - ss, 85 °C
     - 0.323
     - 0.069
     - 0.277
     - 0.114
   * - ff, −40 °C
     - 0.002
     - 0.005
     - 0.002
     - 0.005
   * - sf, 27 °C
     - 0.014
     - 0.010
     - 0.015
     - 0.009
   * - fs, 27 °C
     - 0.005
     - 0.017
     - 0.006
     - 0.016
   * - ff, 85 °C (budget 1.6 pA)
     - 1.570
     - 0.986
     - 1.511
     - 1.045

Joining the hold node
---------------------

HOLD joins S5's Z, C1's top plate and MOP's gate. The block router runs every net on Metal3 tracks
beside other nets, so HOLD never reaches it: MOP, C1 and S5 are one cell, ``hold``, drawn by
design/stim_channel/hold.tcl from the channel's own calls of s5 and c1 and MOP as ``coalt::device
hold_mop -dev sg13_hv_pmos -w 90 -l 1 -nf 9 -wide {D S}``. s5 stands on c1's upper edge with its Z pin on c1's
TOP pin, so that the two join by abutment. MOP stands beside s5, 1 um above c1 and turned over so
that its pins face c1, and a Metal2 strap along c1's upper edge joins its gate pin to TOP inside the
cell. MOP's drain and its source and body leave upwards in Metal3 over MOP, drain and source 1 um
wide because they carry the source's current, and a Metal3 bus above s5 and MOP joins MOP's source
and body, c1's bottom plate and s5's VDD. The cell's pins, O2, SG, SGB, VY, VDD and VSS, are Metal2
pins on its upper edge, VY 1 um wide over MOP's drain and VDD twice, at s5 and 1 um wide over MOP's
source, so the source sub-block wires it as any
other cell, and HOLD is not one of them. SG and SGB reach S5's gates from the channel above the
cell, on the far side of S5 from HOLD.

``signoff extract signoff/stim_channel.toml source`` gives HOLD (``xhold_hold`` in the extraction)
these couplings, in fF:

.. list-table::
   :header-rows: 1

   * - net
     - coupling (fF)
   * - VDD
     - 82.22
   * - VSS
     - 15.93
   * - VY
     - 6.28
   * - SG
     - 0.2924
   * - SGB
     - 0.2919
   * - O2
     - 0.1368

SG and SGB couple equally and swing in opposite directions, and O2 couples 0.137 fF, the 0.132 fF
of s5 and 0.005 fF more. MOP's cell (coalt::device) runs its gate bus between its source and drain
buses, and its G pin stands between its D and S pins; the 6.28 fF to VY was not split further. VY stands at VREFP both when S5 opens and in the anodic phase, so only its
difference between those two moments reaches HOLD. In c1, HOLD is the upper plate, tied to
TopMetal1, and VDD the Metal5 plate under it, so VDD lies beside and below HOLD, where the plan's
Hold node section has VDD beside and above it; nothing is drawn above c1's TopMetal1. The hold_step
bench of the Source driver document judges the whole on the extracted source sub-block.
