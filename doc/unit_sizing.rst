Unit sizing of the sink DAC
===========================

The unit transistor of both sink DACs is sized from its mismatch. The study in
``tcl/study/unit_sigma.tcl`` simulates a pair of sg13_hv_nmos units in ngspice with the kit's
mismatch models, reads the standard deviation of the relative current difference of the pair, and
takes the smallest unit that keeps the DNL within the specification at every corner with a
margin of four sigma. ``make`` runs it before the cells are drawn, and the sinkdac call reads the
chosen size from ``build/sizes.tcl``.

Bench
-----

A diode-connected unit carries the LSB current of 4 uA and sets the gate voltage of the pair. Both
units of the pair have their drains at 0.35 V, the summing-node voltage VX that OTA1 holds, as they
will in the DAC. Each sample redraws the kit's mismatch with ``reset``, and the draw is fixed by
``setseed`` at the start of the deck's control section, so the same seed gives the same figures to
the last digit (test study-seed-repeats). In a probe of the same deck, ``option seed=5`` and
``set rndseed=5`` at that place still gave a different draw on each run, and ``setseed 5`` gave the
same draw every time. Every run uses one thread (``set num_threads=1``, which ngspice needs besides
``OMP_NUM_THREADS``) and a folder of its own, and runs go in parallel up to ``-jobs``.

Each run prints, over 200 samples:

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - current
     - mean drain current of unit A
   * - sigma
     - standard deviation of (IA - IB) / mean(IA, IB)
   * - gm_over_id
     - mean gm/I of unit A, from a 1 mV step of its gate
   * - saturation
     - current at 0.35 V over the current at 1 V on the drain

Rule
----

The unit's own sigma is the pair's over √2. At the MSB transition of a 5-bit binary DAC, 16 units
replace 15, so the DNL there has a sigma of √31 unit sigmas, in LSB. A candidate is accepted when
four times that sigma is at most 0.5 LSB at every corner of the specification, and its current at
0.35 V is at least 90 % of its current at 1 V, so that the unit stays in saturation at the summing
node. The accepted candidate with the smallest gate area is chosen, the narrower one on a tie.

Candidates are W of 1.5, 2, 3 and 4 um by L of 2, 3 and 4 um. The plan's estimate of at least
9.3 um² took the gm/I of a W = 4 um, L = 2 um unit (9.8 /V at ff_cold) for every size. A narrower
unit runs at a lower gm/I, so a smaller area meets the rule.

Results
-------

The tables below are written by the study run of ``make`` (seed 1, 200 samples, the five corners of
the specification) and are checked against each new build by signoff's ``rebuilt`` check. The chosen
unit is W = 1.5 um, L = 3 um (4.5 um²), with 4 sigma of DNL of 0.456 LSB at ff_cold, the worst
corner. The unit typed in the requirements, W = 4 um, L = 2 um, reaches 0.594 LSB at ff_cold and
is not accepted, although the call stays valid.

.. include:: unit_sizing_table.rst

The Monte Carlo sigma of the chosen unit lies within 11 % of the Pelgrom estimate from the kit's
mismatch parameters (7 mV·um on the threshold, 0.5 %·um on the current factor) and the measured
gm/I, at every corner. The build's test study-build-pelgrom holds it within 25 %.

To repeat the study by hand::

    tclsh tcl/study/unit_sigma.tcl -jobs 2 -out build/study -sizes build/sizes.tcl \
        -report build/study/unit_sizing_table.rst
