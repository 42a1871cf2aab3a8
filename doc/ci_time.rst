CI time
=======

The project's CI must finish within 60 minutes on a machine with two cores (design review R5). The
table gives one measured run of ``signoff run signoff/stim_channel.toml -j 2`` on a clean clone of
commit f52a5dd, with the cells, the unit sizing study and the Verilator models already built, pinned
to two cores of the eight-core development machine with ``taskset -c 6,7``. Other simulations ran
on the machine at the same time, and the two cores were not reserved, so the figures are an upper
bound for that commit.

.. list-table::
   :header-rows: 1

   * - group
     - wall time (s)
   * - DRC, LVS and extraction of 19 cells
     - 92
   * - spec, every bench at the five corners and the 40 mismatch samples of dac_dc and charge
     - 2386
   * - faults, 16 planted faults with their clean baselines
     - 943
   * - whole run
     - 3330 (55 min 30 s), 92 min 29 s of processor time

The run holds the charge benches driven by the sequencer through d_cosim, but not the alarm,
quiescent and anodic compliance benches, which came with the next merge. The build that .ci/run
does first (the unit sizing study took 8 min 21 s on three parallel runs of the loaded machine) and
the tests come on top. A whole .ci/run on two cores therefore exceeds the 60-minute limit, and the
budget of design review R5 is not met. The largest parts are the 40 mismatch samples of dac_dc,
whose 64 operating points each need gmin stepping since the source driver was added (about one
minute a sample), and the 40 samples of charge with their 0.2 us step (about 50 s a sample).
