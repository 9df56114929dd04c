CI budget
=========

We budget CPU time, because it does not depend on how many cores the CI machine has. The limit is 90 CPU minutes for the whole of .ci/run, so that a 2-core machine finishes in about 45 minutes. .ci/run prints the CPU time (user plus system, children included) and the wall time of every stage.

Last measured run
-----------------

The figures below come from ``bash .ci/run`` on a fresh clone of main with HOME empty, on the 8-core development machine, at the commit that added the pending list and the two planted layout faults. Only wikeep_dmux16_conv_1 is built, and no bench, Liberty or block exists yet.

.. list-table::
   :header-rows: 1

   * - Stage
     - Budget (CPU min)
     - Measured CPU (s)
     - Wall (s)
   * - install and ``make test``
     - 5
     - 29.6
     - 30.2
   * - layout of every cell (``make cells``)
     - 2 (with extraction)
     - 0.7
     - 0.7
   * - ``signoff run`` (drawn checks, logic, two faults)
     - 45
     - 65.9
     - 16.5
   * - total
     - 90
     - 96.2
     - 47.4

The apt step is not timed. Liberty (20 CPU minutes) and the routed block (12) have no stage yet.
