CI budget
=========

We budget CPU time, because it does not depend on how many cores the CI machine has. The limit is 90 CPU minutes for the whole of .ci/run, so that a 2-core machine finishes in about 45 minutes. .ci/run prints the CPU time (user plus system, children included) and the wall time of every stage.

Last measured run
-----------------

The figures below come from ``bash .ci/run`` on a fresh clone of main with HOME empty, on the 8-core development machine, at commit e8ca7a4, which adds the routed block.
Only wikeep_dmux16_conv_1 is built, with its bench at tt, ss and fs, its Liberty at tt, ss and ff, and 32 lanes of it in the block.

.. list-table::
   :header-rows: 1

   * - Stage
     - Budget (CPU min)
     - Measured CPU (s)
     - Wall (s)
   * - install and ``make test``
     - 5
     - 272.4
     - 189.7
   * - layout and extraction (``make extract``)
     - 2
     - 5.0
     - 2.8
   * - Liberty (``make char``, three corners)
     - 22
     - 232.9
     - 96.8
   * - routed block (``make block``)
     - 8
     - 975.8
     - 326.8
   * - ``signoff run`` (drawn checks, logic, liberty, arcs, the bench at three corners, four faults, the routed block)
     - 42
     - 706.5
     - 138.4
   * - total
     - 90
     - 2192.6
     - 754.5

The apt step is not timed. The block's own sign-off (10 CPU minutes) has no stage yet.

The block stage is 16.3 CPU minutes against its 8, so it is over by about 8 minutes.
Of its 941 s of flow CPU, detailed routing took 690 s and global routing 194 s, and the other steps together under a minute.
Both routing steps run the detailed router's pin access, which costs about 2 CPU minutes each on this block, most of it for the kit's cells.
The core also holds more than planned, because the flow adds a tie cell for each latch reset and a buffer on each port (doc/block.rst).
The stages skip the flow's metrics reports, which spent about 30 s each in report_power, and only the final report keeps them.
The flow ran 8 threads here. A run with 2 threads on the work tree, before the placement density was set in the configuration, took 838 s of flow CPU, so the thread count changes the figure by about a tenth.
The whole of CI still comes to 36.5 CPU minutes, well inside the 90.

The test stage ran 612 tests.
tests/test_block.py and tests/test_antenna.py, added with the block, take under 2 s together.

signoff's report.json gives the wall seconds of each check in this run: arcs 100.9, logic 85.3, routed 68.6, liberty 42.0, faults 36.6, spec 26.9, abutment 8.0, drc 7.6, pex 2.2, lvs 1.8, and the rest under 1 s each.
The routed check is new. It runs the kit's DRC deck and LVS on the whole block.
Run alone (``signoff run --only arcs`` and ``--only logic`` on the work tree of 021229f), the arcs check took 186 CPU seconds (59.5 s of wall time) and the logic check 85 CPU seconds (49.0 s).
The bench runs nine times, once for the spec check and once for each corner of the two keeper-gate fault entries.

The walk for signoff's ``vectors`` key
--------------------------------------

signoff's logic and arcs checks were run alone (``signoff run --only logic,arcs``) on the work tree of the change that adds the walk, once on signoff's own walk and once on ours (``make walk``, 589 steps).

.. list-table::
   :header-rows: 1

   * - Walk
     - CPU (s)
     - logic, wall (s)
     - arcs, wall (s)
     - arcs items judged
   * - signoff's own, at d8ff0d2 before the change
     - 253.9
     - 73.8
     - 79.7
     - 507, 9 of them failing
   * - ours, 589 steps
     - 10,848
     - 77.2
     - 1,823.7
     - 507, all passing

For each state it draws, the arcs check simulates our walk from its first step, so its work grows with the square of the walk's length, and a walk of 120 steps already took 1,966 CPU s.
With 10,848 CPU s the walk alone is twice the CI budget of 90 CPU minutes, so CI keeps signoff's own walk, and ``make walk`` stays outside CI, like the sizing study.

The Liberty stage took 252, 259 and 252 ngspice runs at tt, ss and ff, with 75.0, 81.2 and 81.6 s of ngspice CPU time, so one 16-input cell uses about a sixth of the stage's 22 minutes, which are planned for nine cells of which five have 16 inputs.
The sizing study (``make study``) is not part of CI. A run of the same stages at commit 6177ad8 took 22.5 CPU minutes (3.2 minutes of wall time on 8 cores).
