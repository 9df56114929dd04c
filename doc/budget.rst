CI budget
=========

We budget CPU time, because it does not depend on how many cores the CI machine has. The limit is 90 CPU minutes for the whole of .ci/run, so that a 2-core machine finishes in about 45 minutes. .ci/run prints the CPU time (user plus system, children included) and the wall time of every stage.

Last measured run
-----------------

The figures below come from ``bash .ci/run`` on a fresh clone of main with HOME empty, on the 8-core development machine, at commit e6697b0.
Three cells are drawn: wikeep_dmux16_conv_1 with its Liberty at tt, ss and ff and 32 lanes in the block, and wikeep_dmux16_cond_1 and wikeep_kdly_1, which have no Liberty or lanes yet.
The benches dmux16_conv, dmux16_cond and kdly run at tt, ss and fs.

.. list-table::
   :header-rows: 1

   * - Stage
     - Budget (CPU min)
     - Measured CPU (s)
     - Wall (s)
   * - install and ``make test``
     - 5
     - 211.9
     - 148.6
   * - layout and extraction (``make extract``, three cells)
     - 2
     - 6.2
     - 3.5
   * - Liberty (``make char``, one cell at three corners)
     - 22
     - 189.3
     - 87.8
   * - routed block (``make block``)
     - 8
     - 840.4
     - 297.4
   * - ``signoff run`` (drawn checks, logic, liberty, arcs, three benches at three corners, five faults, the routed block)
     - 42
     - 837.7
     - 137.0
   * - total
     - 90
     - 2085.5
     - 674.3

The apt step is not timed. The block's own sign-off (10 CPU minutes) has no stage yet.
The whole of CI comes to 34.8 CPU minutes. Only the block stage is over its line, by 6 CPU minutes (library:budget:block_stage in signoff/pending): 815.7 s of flow CPU, 660.4 s of it in detailed routing and 115.4 s in global routing.

The test stage ran 759 tests in 125 s of wall time.
signoff's report.json gives the wall seconds of each check: arcs 85.2, routed 73.7, logic 65.4, faults 50.8, spec 48.8, liberty 37.8, abutment 22.2, drc 8.8, pex 2.0, lvs 1.9, original 0.8, lef 0.3, rebuilt 0.2.
The dmux16_cond bench takes 39 to 44 CPU seconds a corner against 26 to 29 for dmux16_conv, most of it the conventional cell's held UGNM search that ugnm_loss_mv needs, and the kdly bench under half a second.
The spec check runs the three benches once, and the faults check runs the two multiplexer benches again for the three faults planted in a circuit description.
The new cells' logic, liberty and arcs items fail at once for want of a Verilog model and Liberty, so they add little time now. Once they have views, those checks grow with the cells' pins.

At the measured 0.59 wall minutes per CPU minute on two cores (b5e1ae9), this run would take about 21 minutes on two cores.
The projection for nine cells in the table of the architecture's section "Budgets" (110 to 120 CPU minutes) does not change with this run, because the delay cell and the conditional cell's views are still to come.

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
