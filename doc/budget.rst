CI budget
=========

We budget CPU time, because it does not depend on how many cores the CI machine has. The limit is 90 CPU minutes for the whole of .ci/run, so that a 2-core machine finishes in about 45 minutes. .ci/run prints the CPU time (user plus system, children included) and the wall time of every stage.

Last measured run
-----------------

The figures below come from ``bash .ci/run`` on a fresh clone of main with HOME empty, on the 8-core development machine, at commit 03d5144.
Four cells are built: wikeep_dmux16_conv_1, wikeep_dmux16_cond_1, wikeep_dmux16_split2_1 and wikeep_kdly_1.
All four are characterised, and the block holds 11 lanes of the conventional cell, 11 of the conditional cell, 10 of the split cell and two delay cells.
The benches dmux16_conv, dmux16_cond, dmux16_split2 and kdly run at tt, ss and fs.

.. list-table::
   :header-rows: 1

   * - Stage
     - Budget (CPU min)
     - Measured CPU (s)
     - Wall (s)
   * - install and ``make test``
     - 5
     - 360.5
     - 273.6
   * - layout and extraction (``make extract``, four cells)
     - 2
     - 9.4
     - 6.1
   * - Liberty (``make char``, four cells at three corners)
     - 22
     - 1276.7
     - 515.3
   * - routed block (``make block``)
     - 8
     - 730.9
     - 241.0
   * - ``signoff run`` (drawn checks, logic, liberty, arcs, four benches at three corners, six faults, the routed block)
     - 42
     - 2504.9
     - 429.6
   * - total
     - 90
     - 4882.4
     - 1465.6

The apt step is not timed. The block's own sign-off (10 CPU minutes) has no stage yet.
The whole of CI comes to 81.4 CPU minutes.
The block stage and the install and test stage are over their lines, and Liberty and signoff are within 45 and 15 CPU s of theirs.
The test stage ran 1,082 tests in 242 s of wall time.
signoff's report.json gives the wall seconds of each check: arcs 338.3, logic 293.1, liberty 184.2, routed 151.7, faults 89.7, spec 88.2, abutment 73.8, rebuilt 8.1, drc 6.5, pex 1.9, lvs 1.0, original 0.7, lef 0.5.

The split cell's Liberty took 227.0, 171.8 and 152.1 CPU s at tt, ss and ff in this run (543, 466 and 431 runs), against 92.5, 102.3 and 88.8 s for the conventional cell, because its end legs are taken per node and three middle pins got their own tables at tt (Liberty, section "Cells with two dynamic nodes").
The same four cells' Liberty took 1,017 CPU s in a ``make lib`` on the idle machine the same day, so this run's per-run cost was about a quarter higher, as before on days when every core was busy.

At the measured 0.59 wall minutes per CPU minute on two cores (b5e1ae9), this run would take about 48 minutes on two cores.

The same code took 4,050.1 CPU s at e0a6b96 and 6,105.4 s at a293f00 on the same machine the same day, with no other work running during either.
At a293f00 Liberty (1,433.3 s), signoff (3,203.8 s) and the whole (101.8 CPU minutes, about 60 minutes on two cores) were over their lines, and signoff/pending holds each of them.

Projection to nine cells
------------------------

The remaining five cells are projected from what each built cell added here.
A 16-input cell costs about 0.4 CPU s a Liberty run, so wikeep_dmux16_split4_1, whose four nodes come to 713 planned runs a corner, takes about 800 CPU s of Liberty, and wikeep_dmux16_vt_1, with a delay cell in every deck like the conditional cell, about 430 s.
The narrow cells plan 249 (eight legs) and 233 (four legs) runs a corner, about 200 CPU s each.
Each multiplexer also adds about 300 CPU s of signoff for its views, 130 s for its bench and 40 s for a fault, half of that for the narrow cells.
That is about 58 CPU minutes more, so the nine cells would come to about 140 CPU minutes, and about 150 with the block's own sign-off, or 88 minutes of wall time on two cores at the same ratio.
That is past both the 90-minute budget and the 60-minute CI limit, and past the 120-minute limit of the CI service itself.
The next cut must therefore come before the split4 cell lands, and the candidates are the Liberty of the split cells (own tables and widened setup searches took 118 of the split cell's 543 runs at tt) and signoff's arcs and logic on every multiplexer at three corners.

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
The split cell's walk alone (``make walk WALK_CELLS=wikeep_dmux16_split2_1``, 601 steps, at aa56f9b) took about 16,400 CPU s and 3,495 s of wall time for arcs, on 8 cores shared with a CI run.

The Liberty stage took 252, 259 and 252 ngspice runs at tt, ss and ff, with 75.0, 81.2 and 81.6 s of ngspice CPU time, so one 16-input cell uses about a sixth of the stage's 22 minutes, which are planned for nine cells of which five have 16 inputs.
The sizing study (``make study``) is not part of CI. A run of the same stages at commit 6177ad8 took 22.5 CPU minutes (3.2 minutes of wall time on 8 cores).
