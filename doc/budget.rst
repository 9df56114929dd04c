CI budget
=========

We budget CPU time, because it does not depend on how many cores the CI machine has. The limit is 90 CPU minutes for the whole of .ci/run, so that a 2-core machine finishes in about 45 minutes. .ci/run prints the CPU time (user plus system, children included) and the wall time of every stage.

Last measured run
-----------------

The figures below come from ``bash .ci/run`` on a fresh clone of main with HOME empty, on the 8-core development machine, at commit c4125ad, which adds the hold line's OpenSTA test, the setup simulation and the Verilog model's limits and $error checks.
Only wikeep_dmux16_conv_1 is built, with its bench at tt, ss and fs and its Liberty at tt, ss and ff. No block exists yet.

.. list-table::
   :header-rows: 1

   * - Stage
     - Budget (CPU min)
     - Measured CPU (s)
     - Wall (s)
   * - install and ``make test``
     - 5
     - 313.9
     - 211.1
   * - layout and extraction (``make extract``)
     - 2
     - 5.9
     - 3.7
   * - Liberty (``make char``, three corners)
     - 22
     - 245.1
     - 98.5
   * - ``signoff run`` (drawn checks, logic, liberty, arcs, the bench at three corners, four faults)
     - 42
     - 650.7
     - 135.7
   * - total
     - 90
     - 1215.6
     - 449.0

The apt step is not timed. The routed block (8 CPU minutes) and the block's own sign-off (10) have no stage yet.

The test stage ran 509 tests.
It grew from 255 CPU seconds at commit 021229f, mostly because the characteriser's simulation tests run a whole characterisation at tt on a netlist with two planted legs.
The tests added at c4125ad are cheap. In pytest runs of those files on the work tree, tests/test_verilog.py took about 10 s, most of it the Verilator build of the misuse testbench, tests/test_sta.py under 1 s, and the setup simulation at a 1 ps step about 3 s.

signoff's report.json gives the wall seconds of each check in this run: arcs 100.6, logic 83.0, liberty 44.8, faults 34.1, spec 31.2, abutment 16.4, drc 12.8, lvs 1.8, pex 1.8, and the rest under 1 s each.
Run alone (``signoff run --only arcs`` and ``--only logic`` on the work tree of 021229f), the arcs check took 186 CPU seconds (59.5 s of wall time) and the logic check 85 CPU seconds (49.0 s).
The bench runs nine times, once for the spec check and once for each corner of the two keeper-gate fault entries.

The Liberty stage took 252, 259 and 252 ngspice runs at tt, ss and ff, with 75.0, 81.2 and 81.6 s of ngspice CPU time, so one 16-input cell uses about a sixth of the stage's 22 minutes, which are planned for nine cells of which five have 16 inputs.
The sizing study (``make study``) is not part of CI. A run of the same stages at commit 6177ad8 took 22.5 CPU minutes (3.2 minutes of wall time on 8 cores).
