CI budget
=========

We budget CPU time, because it does not depend on how many cores the CI machine has. The limit is 90 CPU minutes for the whole of .ci/run, so that a 2-core machine finishes in about 45 minutes. .ci/run prints the CPU time (user plus system, children included) and the wall time of every stage.

Last measured run
-----------------

The figures below come from ``bash .ci/run`` on a fresh clone of main with HOME empty, on the 8-core development machine, at commit fdb6dd2.
A signoff run of the conditional cell's walk shared the cores for the whole run, so the CPU seconds read somewhat high.
Three cells are built: wikeep_dmux16_conv_1, wikeep_dmux16_cond_1 and wikeep_kdly_1, each with Liberty at tt, ss and ff and a Verilog model, and the block holds 16 lanes of each multiplexer and two delay cells.
The benches dmux16_conv, dmux16_cond and kdly run at tt, ss and fs.

.. list-table::
   :header-rows: 1

   * - Stage
     - Budget (CPU min)
     - Measured CPU (s)
     - Wall (s)
   * - install and ``make test``
     - 5
     - 174.6
     - 130.6
   * - layout and extraction (``make extract``, three cells)
     - 2
     - 3.3
     - 2.1
   * - Liberty (``make char``, three cells at three corners)
     - 22
     - 343.4
     - 169.6
   * - routed block (``make block``)
     - 8
     - 456.4
     - 144.4
   * - ``signoff run`` (drawn checks, logic, liberty, arcs, three benches at three corners, five faults, the routed block)
     - 42
     - 979.2
     - 165.8
   * - total
     - 90
     - 1956.9
     - 612.5

The apt step is not timed. The block's own sign-off (10 CPU minutes) has no stage yet.
The whole of CI comes to 32.6 CPU minutes, and every stage is within its line.
The block stage fell from 840 to 976 CPU s to 456 s once the core was sized for 0.67 (doc/block.rst), with 225 s of detailed routing against 660 s before.

The test stage ran 925 tests in 115 s of wall time.
signoff's report.json gives the wall seconds of each check: arcs 126.9, logic 125.3, routed 75.8, liberty 44.7, faults 37.8, spec 36.4, abutment 6.0, drc 3.9, pex 2.2, lvs 1.9, rebuilt 0.6, lef 0.1, original 0.1.
The views of the conditional cell and the delay cell nearly doubled the wall time of the logic and arcs checks (65.4 and 85.2 s at e6697b0), and the characteriser's ngspice runs took 111 to 116 CPU s a corner for the three cells.
The delay cell takes 2 to 3 of those seconds.

At the measured 0.59 wall minutes per CPU minute on two cores (b5e1ae9), this run would take about 19 minutes on two cores.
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
