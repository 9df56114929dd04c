CI budget
=========

We budget CPU time, because it does not depend on how many cores the CI machine has. The limit is 90 CPU minutes for the whole of .ci/run, so that a 2-core machine finishes in about 45 minutes. .ci/run prints the CPU time (user plus system, children included) and the wall time of every stage.

Last measured run
-----------------

The figures below come from ``bash .ci/run`` on a fresh clone of main with HOME empty, on the 8-core development machine, at the commit that added the second simulations of the bench dmux16_conv.
Only wikeep_dmux16_conv_1 is built, with its bench at tt, ss and fs. No Liberty or block exists yet.

.. list-table::
   :header-rows: 1

   * - Stage
     - Budget (CPU min)
     - Measured CPU (s)
     - Wall (s)
   * - install and ``make test``
     - 5
     - 89.4
     - 75.2
   * - layout and extraction (``make extract``)
     - 2
     - 4.3
     - 2.9
   * - ``signoff run`` (drawn checks, logic, the bench at three corners, four faults)
     - 42
     - 345.2
     - 52.4
   * - total
     - 90
     - 438.9
     - 130.5

The apt step is not timed. Liberty (22 CPU minutes), the routed block (8) and the block's own sign-off (10) have no stage yet.

In the spec check of that run the bench took 31.2, 33.8 and 29.0 CPU seconds at tt, ss and fs, in 45, 45 and 44 ngspice runs, against about 30 seconds per cell and corner in the plan.
Inside ``signoff run`` it runs nine times: once for the spec check and once for each corner of the two keeper-gate fault entries, which simulate their rows with the whole bench (27.6 to 31.8 CPU seconds a corner under the fault).
Of the test stage, tests/test_bench_sim.py took 63 CPU seconds and 50 s of wall time when run alone on the same machine.
