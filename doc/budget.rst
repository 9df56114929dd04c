CI budget
=========

We budget CPU time, because it does not depend on how many cores the CI machine has. The limit is 90 CPU minutes for the whole of .ci/run, so that a 2-core machine finishes in about 45 minutes. .ci/run prints the CPU time (user plus system, children included) and the wall time of every stage.

Last measured run
-----------------

The figures below come from ``bash .ci/run`` on a fresh clone of main with HOME empty, on the 8-core development machine, at commit 0189046.
Four cells are built: wikeep_dmux16_conv_1, wikeep_dmux16_cond_1, wikeep_dmux16_split2_1 and wikeep_kdly_1.
The split cell has no Liberty yet, so the characteriser and the block take the other three, and the block holds 16 lanes of each characterised multiplexer and two delay cells.
The benches dmux16_conv, dmux16_cond, dmux16_split2 and kdly run at tt, ss and fs.

.. list-table::
   :header-rows: 1

   * - Stage
     - Budget (CPU min)
     - Measured CPU (s)
     - Wall (s)
   * - install and ``make test``
     - 5
     - 285.4
     - 212.5
   * - layout and extraction (``make extract``, four cells)
     - 2
     - 7.4
     - 4.1
   * - Liberty (``make char``, three cells at three corners)
     - 22
     - 552.9
     - 265.1
   * - routed block (``make block``)
     - 8
     - 621.2
     - 204.8
   * - ``signoff run`` (drawn checks, logic, liberty, arcs, four benches at three corners, six faults, the routed block)
     - 42
     - 1913.1
     - 301.8
   * - total
     - 90
     - 3380.0
     - 988.3

The apt step is not timed. The block's own sign-off (10 CPU minutes) has no stage yet.
The whole of CI comes to 56.3 CPU minutes.
The block stage is over its line, and the install and test stage is near it.
The same block netlist took 395.8 CPU s at 37f480a and 787.4 s at 99bce61, and the Liberty of the same three cells 395.1 s at 37f480a against 552.9 s here, so this machine ran more slowly than on the day of 37f480a. The row library:budget:block_stage of signoff/pending holds the block stage until a run on an idle machine brings it back under 480 s.

The test stage ran 998 tests in 188 s of wall time.
signoff's report.json gives the wall seconds of each check: arcs 228.9, logic 217.4, routed 126.1, liberty 91.4, spec 75.9, faults 71.6, abutment 70.2, drc 5.7, rebuilt 1.2, lvs 0.9, pex 0.8, original 0.5, lef 0.2.
Against the run at 99bce61 on the same machine, the split cell added its bench (about 120 CPU s at three corners in ``make bench``), a sixth fault that runs that bench again, 7 s of wall time in logic and 43 s in abutment, whose pairs grow with the square of the cell count.

At the measured 0.59 wall minutes per CPU minute on two cores (b5e1ae9), this run would take about 33 minutes on two cores.
Two multiplexers now set the scale for the other seven cells.
Against the run at e6697b0, the conditional cell's Liberty added about 155 CPU s and its views about 140 CPU s of signoff, on top of its bench (about 130 CPU s at three corners).
Scaled that way, with the split cells' Liberty in proportion to their end legs (about 1.6 and 2.7 times) and the narrower cells at about half, the nine cells come to about 75 to 90 CPU minutes with the block's own sign-off, or 45 to 55 minutes of wall time on two cores.
That is near the limit, as the architecture's section "Budgets" expected, and it informs the next cut rather than gating anything.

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
