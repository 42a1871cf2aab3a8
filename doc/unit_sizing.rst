Unit sizing of the sink DAC
===========================

The unit transistor of both sink DACs is sized from its mismatch and its saturation margin. The
study in ``tcl/study/unit_sigma.tcl`` simulates a pair of sg13_hv_nmos units in ngspice with the
kit's mismatch models, reads the standard deviation of the relative current difference of the pair,
and takes the smallest unit that keeps the DNL within the specification at every corner with a
margin of four sigma, while every unit stays at least 50 mV above its saturation voltage.
``make`` runs it before the cells are drawn, and the sinkdac call reads the chosen size from
``build/sizes.tcl``.

Bench
-----

The study first runs the channel's own bias block (``sink_bias`` in
design/stim_channel/sink_bias.spice, with OTA1's inputs tied) at each corner of the specification and at each corner
crossing of signoff/crossings.toml, with the corner's MOS, resistor, supply and temperature
settings, and reads VREFN. OTA1 holds the summing node VX at VREFN, so the unit pair runs with both
drains at that voltage. A diode-connected unit carries the LSB current of 4 uA and sets the gate
voltage of the pair.

Each sample redraws the kit's mismatch with ``reset``. The draw is fixed by ``setseed`` at the start
of the deck's control section, and each corner has its own seed, the base seed plus the corner's
place in the list (1 to 5 for the specification's corners and 6 to 9 for the crossings, with the
base seed 1). In a probe of the first study deck,
``option seed=5`` and ``set rndseed=5`` at that place still gave a different draw on each run, and
``setseed 5`` gave the same draw every time. Every run uses one thread (``set num_threads=1``, which
ngspice needs besides ``OMP_NUM_THREADS``) and a folder of its own, and runs go in parallel up to
``-jobs``.

A sigma estimated from N samples has a relative standard error of 1/√(2(N − 1)). The study runs
600 samples at each corner (2.9 %), and refuses fewer than 557, the count at which the error reaches
3 %.

Each run prints, over its samples:

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - current
     - mean drain current of unit A
   * - sigma
     - standard deviation of (IA − IB) / mean(IA, IB)
   * - gm_over_id
     - mean gm/I of unit A, from the model's operating point
   * - margin
     - least VDS − VDSAT of units A and B over the samples, with VDSAT the PSP model's ``vdss``

Rule
----

The unit's own sigma is the pair's over √2. At the MSB transition of a 5-bit binary DAC, 16 units
replace 15, so the DNL there has a sigma of √31 unit sigmas, in LSB. A candidate is accepted when
four times that sigma is at most 0.5 LSB at every corner of the specification, and its margin is at
least 50 mV at every corner of the specification and at every crossing. The accepted candidate with
the smallest gate area is chosen, the narrower one on a tie.

The margin is taken without the mismatch of the bias. The review of the channel's sink measured a
spread of about 9.5 mV (one sigma) in the units' margin from the bias mirrors and from the offset
between OTA1 and the replica OTA, so 50 mV covers about five sigmas of it.

Both factors are compared with a second method in the test study-msb-spread: a numerical Monte
Carlo of 20,000 binary DACs built from units with a known sigma, whose pair sigma is taken from unit
pairs as the ngspice deck takes it. The spread of its DNL at the MSB step agrees with the closed
form within 1 % (the test allows 4 %), so a missing or doubled √2 (41 %) fails the test.

Candidates are W of 1.5 um to 8 um by L of 2 um to 4 um. A unit with a low W/L needs a large VDSAT
at 4 uA. The unit of the first study, W = 1.5 um and L = 3 um, meets the DNL rule at half the area of
the chosen one, but keeps only 2 mV of margin at ff_hot_low (ff, 85 °C, 3.0 V, bcs resistors), and
W = 2 um, L = 3 um keeps 39 mV there, so both are rejected.

Results
-------

The tables below are written by the study run of ``make`` and are checked against each new build
by signoff's ``rebuilt`` check.

.. include:: unit_sizing_table.rst

The chosen unit is W = 3 um, L = 3 um (9 um²), with 4 sigma of DNL of 0.381 LSB at ff_cold and a
least margin of 88 mV, at ss_hot_bcs. The Monte Carlo sigma lies within 10 % of the Pelgrom estimate
from the kit's mismatch parameters (7 mV·um on the threshold, 0.5 %·um on the current factor) and the
measured gm/I, at every corner. The build's test study-build-pelgrom holds it within 25 %. The unit
typed in the requirements, W = 4 um, L = 2 um, keeps its margin but reaches 0.54 LSB of 4 sigma DNL
at ff_cold and is not accepted, although the call stays valid.

The study of ``make`` ran 135 pair runs and 9 bias runs in 145 s with six parallel runs on an 8-core
machine, on the commit that added the crossings to it. It prints its time on its last line.

To repeat the study by hand::

    tclsh tcl/study/unit_sigma.tcl -jobs 2 -out build/study -sizes build/sizes.tcl \
        -report build/study/unit_sizing_table.rst
