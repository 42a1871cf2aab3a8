CI time
=======

The project's CI must finish within 60 minutes on a machine with two cores (design review R5). The
table gives one measured run of the whole ``.ci/run`` on a clean clone of commit 5700cde, pinned to
two cores of the eight-core development machine with ``taskset -c 6,7``. Other simulations ran on
the remaining six cores at the same time, but none on those two. Wall times are read from the file
times of the run, and processor times per bench from the first and last file of each run folder.

.. list-table::
   :header-rows: 1

   * - part
     - wall time
   * - the sequencer's Icarus bench, the unit sizing study, the cells, the Verilator models, the
       Tcl and Python tests and the layout checks
     - 7 min 26 s
   * - ``signoff run signoff/stim_channel.toml``
     - 71 min 16 s
   * - whole ``.ci/run``
     - 78 min 42 s (4722 s)

Signoff's own report gives 60 s for DRC, 88 s each for LVS and extraction, 3227 s for the spec
group (every bench at the five corners, the hot row and the 40 mismatch samples of dac_dc and
charge) and 1048 s for the faults (16 planted faults with their clean baselines). These add up to
more than the run took, because the groups overlap.

The 60-minute budget on two cores is not met. The largest parts, in processor time, are the 45
runs of dac_dc (2115 s, whose 64 operating points each need gmin stepping since the source driver
was added), the 40 samples of charge (1712 s, with their 0.2 us step), the six runs of charge_full
(1309 s) and the five charge_full runs of the c1_cut fault (1030 s). The alarm bench through
d_cosim took 452 s over its five corners.

On the whole eight-core machine the clean-clone ``.ci/run`` of commit fc4a3da took 42 min 33 s. The
clean-clone run of commit cba8768, pinned to six cores while other simulations shared them, took 50
min 34 s.

An earlier run of ``signoff run`` alone, at commit f52a5dd before the monitor's benches, took
55 min 30 s on two cores.
