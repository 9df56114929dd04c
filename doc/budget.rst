CI budget
=========

We budget CPU time, because it does not depend on how many cores the CI machine has. The limit is 90 CPU minutes for the whole of .ci/run, so that a 2-core machine finishes in about 45 minutes. .ci/run prints the CPU time (user plus system, children included) and the wall time of every stage.

Last measured run
-----------------

The figures below come from ``bash .ci/run`` on a fresh clone of main with HOME empty, on the 8-core development machine, at commit 021229f, which adds the characteriser and the Liberty of wikeep_dmux16_conv_1.
Only that cell is built, with its bench at tt, ss and fs and its Liberty at tt, ss and ff. No block exists yet.

.. list-table::
   :header-rows: 1

   * - Stage
     - Budget (CPU min)
     - Measured CPU (s)
     - Wall (s)
   * - install and ``make test``
     - 5
     - 255.3
     - 172.6
   * - layout and extraction (``make extract``)
     - 2
     - 5.0
     - 2.9
   * - Liberty (``make char``, three corners)
     - 22
     - 226.5
     - 93.0
   * - ``signoff run`` (drawn checks, logic, liberty, arcs, the bench at three corners, four faults)
     - 42
     - 640.1
     - 134.1
   * - total
     - 90
     - 1126.9
     - 402.6

The apt step is not timed. The routed block (8 CPU minutes) and the block's own sign-off (10) have no stage yet.

The Liberty stage took 252, 259 and 252 ngspice runs at tt, ss and ff, with 73.1, 80.6 and 73.0 s of ngspice CPU time, so one 16-input cell uses about a sixth of the stage's 22 minutes, which are planned for nine cells of which five have 16 inputs.
The test stage grew from 75 to 255 CPU seconds because the characteriser's simulation tests run a whole characterisation at tt on a netlist with two planted legs.
Inside ``signoff run`` the logic check took 93 s and the arcs check 99 s of wall time, both with the one-hot legal expression.
Run alone (``signoff run --only arcs`` and ``--only logic`` on the work tree of 021229f), the arcs check took 186 CPU seconds (59.5 s of wall time) and the logic check 85 CPU seconds (49.0 s).
The bench runs nine times, once for the spec check and once for each corner of the two keeper-gate fault entries.
The sizing study (``make study``) is not part of CI. A run of the same stages at commit 6177ad8 took 22.5 CPU minutes (3.2 minutes of wall time on 8 cores).
