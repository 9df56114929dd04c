CI budget
=========

We budget CPU time, because it does not depend on how many cores the CI machine has. The limit is 90 CPU minutes for the whole of .ci/run, so that a 2-core machine finishes in about 45 minutes. .ci/run prints the CPU time (user plus system, children included) and the wall time of every stage.

Last measured run
-----------------

The figures below come from ``bash .ci/run`` on a fresh clone of main with HOME empty, on the 8-core development machine, at commit b6e63e7, which carries the cell as sized by the study.
Only wikeep_dmux16_conv_1 is built, with its bench at tt, ss and fs. No Liberty or block exists yet.

.. list-table::
   :header-rows: 1

   * - Stage
     - Budget (CPU min)
     - Measured CPU (s)
     - Wall (s)
   * - install and ``make test``
     - 5
     - 75.3
     - 65.5
   * - layout and extraction (``make extract``)
     - 2
     - 3.8
     - 2.5
   * - ``signoff run`` (drawn checks, logic, the bench at three corners, four faults)
     - 42
     - 373.6
     - 58.1
   * - total
     - 90
     - 452.7
     - 126.1

The apt step is not timed. Liberty (22 CPU minutes), the routed block (8) and the block's own sign-off (10) have no stage yet.

In the spec check of that run the bench took 30.5, 34.6 and 31.1 CPU seconds at tt, ss and fs, in 43, 42 and 41 ngspice runs, against about 30 seconds per cell and corner in the plan.
Inside ``signoff run`` it runs nine times: once for the spec check and once for each corner of the two keeper-gate fault entries, which simulate their rows with the whole bench.
The sizing study (``make study``) is not part of CI. A run of the same stages at commit 6177ad8 took 22.5 CPU minutes (3.2 minutes of wall time on 8 cores).
