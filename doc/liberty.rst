Liberty
=======

The Liberty views in views/lib are written by ``python -m wikeep.characterize`` from ngspice runs on the netlist that ``signoff extract`` writes, so they describe the cell with its wiring.
There is one file per corner, named as the kit names its own files.

.. list-table::
   :header-rows: 1
   :widths: 35 15 50

   * - File
     - Corner
     - Use
   * - wikeep_typ_1p20V_25C.lib
     - tt
     - typical timing, and the path delays of the Verilog models
   * - wikeep_slow_1p08V_125C.lib
     - ss
     - setup analysis of a block
   * - wikeep_fast_1p32V_m40C.lib
     - ff
     - hold analysis of a block

Thresholds and units are the kit's: delays from 50 % to 50 %, slews from 20 % to 80 %, ns, pF and pW.
Every input is driven by a straight ramp from rail to rail, whose length is the slew divided by 0.6, which is also signoff's default driver.
``make char`` writes the three files into build/views/lib, where signoff's rebuilt check compares them with the committed ones (1 % or 0.5 ps).
``make lib`` refreshes the committed files and then the Verilog models, whose specify block takes its path delays, setups and holds from the typ file at an input slew of 0.174 ns and a load of 0.039 pF (both slews of a setup or hold at 0.174 ns).

How the cell is used
--------------------

A domino multiplexer evaluates while CLK is high and precharges Z to 0 while CLK is low.
Two rules hold for every multiplexer, and the Liberty and signoff's configuration state both.

* RS is one-hot: at most one RS is high at any time. The configuration declares this to signoff with a ``legal`` expression that ``python -m wikeep.build --commit`` generates from the circuit description (built by halves, 478 characters for 16 legs).
* RS and D may rise while CLK is high but must not fall until CLK has fallen, because DYN cannot recover during evaluation. The Liberty states this rule as a hold_falling constraint of 0 on the falling edge of every RS and D. It is a rule, not a measurement. OpenSTA checks it against the CLK fall before a rising launch, so a design in which a CLK rising launch reaches an RS or D pin adds the multicycle line given in the README.

Arcs and tables
---------------

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Arc
     - Liberty form
     - Table
   * - CLK to Z, evaluation
     - rising_edge, cell_rise and rise_transition
     - CLK slew 0.0186 to 0.6408 ns by load 0.001 to 0.108 pF, 5 by 5
   * - CLK to Z, precharge
     - falling_edge, cell_fall and fall_transition
     - the same 5 by 5 grid
   * - RS or D to Z, late arrival while CLK is high
     - combinational, positive_unate, rise only
     - input slew 0.0186, 0.174 and 0.6408 ns by load 0.001, 0.039 and 0.108 pF
   * - a falling RS or D before CLK rises
     - setup_rising, fall_constraint
     - input slew by CLK slew, 0.0186 and 0.3294 ns each
   * - no falling RS or D while CLK is high
     - hold_falling, fall_constraint
     - 0 everywhere (the rule above)
   * - energy of a clock cycle
     - internal_power of Z from CLK, rise_power and fall_power
     - 3 by 3, on the late-arrival grid
   * - leakage
     - leakage_power with when, and cell_leakage_power
     - three states

The grids use the first five points of the kit's own index values, so a delay can be read against a kit cell at the same slew and load.
max_capacitance is 0.108 pF and max_transition 0.6408 ns, the ends of the grid.

Side states
-----------

Liberty has no place for the state of the other inputs, so each table is taken in the slowest state that the one-hot rule allows.
With RS next to DYN, the slowest evaluation is not the survey's delay vector.
When every unselected D is 1, the precharge through the selected leg charges the foot and all fifteen inner nodes, and the footer has to discharge them again.
The characteriser measures a fixed list of states at the centre of the grid (0.174 ns, 0.039 pF), namely the selected leg at each end of the cell with every other input low (leg0, leg15) or with every unselected D high (leg0_d1, leg15_d1).
It then runs the whole grid in the slowest state, picked separately for evaluation and for precharge.

At tt the centre point gives these delays (make lib at the commit that adds the settled precharge).

.. list-table::
   :header-rows: 1
   :widths: 25 25 25

   * - State
     - Evaluation (ps)
     - Precharge (ps)
   * - leg0
     - 232.0
     - 423.4
   * - leg0_d1
     - 254.9
     - 484.3
   * - leg15
     - 232.0
     - 423.4
   * - leg15_d1
     - 254.9
     - 484.3

leg0_d1 is picked for both arcs at all three corners.
The late-arrival arcs take, for each end pin, the slower of its leg's unselected D all low or all high.
The difference there is under 1 ps, because the foot is already discharged when the late input rises.

Precharge history
-----------------

The evaluation delay also depends on how long the cell has precharged.
While CLK is low, the selected leg charges FOOT and the inner nodes towards VDD minus Vtn through DYN, and they keep creeping up by leakage long after that.
The footer has to remove that charge when CLK rises, so the longer the precharge, the slower the evaluation.
A block with a stopped or gated clock holds CLK low for any time, so each evaluation run starts from the operating point with CLK low, a settled precharge, and CLK rises 0.8 ns later.
The precharge and energy tables come from separate runs of a whole clock cycle that start evaluated and precharge for 2 ns, because the precharge arc starts from an evaluated cell either way.

In leg0_d1 at the centre the settled start is slower than a running clock by these amounts, from evaluation runs with a precharge of the given length, run once on the work tree of this change.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Precharge before the edge
     - tt (ps)
     - ss (ps)
     - ff (ps)
   * - 1 ns
     - 237.9
     - 359.6
     - 161.5
   * - 2 ns
     - 242.9
     - 376.3
     - 164.6
   * - 8 ns
     - 246.9
     - 383.2
     - 167.4
   * - 16 ns
     - 248.0
     - 384.9
     - 168.2
   * - settled (the table)
     - 254.9
     - 392.2
     - 173.9

The delay keeps creeping up well past 16 ns, where the settled start is still 2.5 to 3.4 % slower, so no precharge of a few cycles stands in for the settled one.
Runs that started from the settled operating point and went on through a precharge sometimes stopped in ngspice with a time step too small (the same deck could pass or fail with its stop moved by 0.1 ns), so the evaluation runs end at 2.8 ns, while CLK is still high.
test_evaluation_after_a_settled_precharge in tests/test_characterize_sim.py checks at tt and ff that the committed table matches the settled run and lies more than 3 % above the run after a 1 ns precharge.

signoff's draws and the walk
----------------------------

signoff's arcs check compares each delay with the slowest side state that it draws, and on its own it draws from a sampled walk over legal inputs in which at most four unselected D are high.
It never simulates leg0_d1, so the precharge tables read 8.8 % (ff) to 12.8 % (ss) slow against its slowest draw, and at ff the evaluation reads 14.4 % slow.
The same holds for leakage. The held state leaks 2.8 times more with every D high than with none, and the Liberty gives the mean over the data (see below), which signoff's draws with few D high read as 1.5 to 1.7 times high.
Those items stand in signoff/pending as 'tool:' rows.

signoff's ``vectors`` key replaces its walk with ours, in both the logic and the arcs check.
wikeep/vectors.py builds the walk of each multiplexer, and ``python -m wikeep.config`` writes it into a copy of signoff's configuration.
It runs every listed side state through a whole clock cycle, the one with the most inputs high first, then raises every RS and D while CLK is high with the other D of the cell all low and all high, and ends in 320 random steps from seed 16, more than the 300 steps of signoff's own logic sample.
Inputs change only while CLK is low or rise while it is high, at most one RS is high, and every step is judged.
On that walk (``make walk``, 589 steps, on the work tree of the change that adds it) the logic check passed at tt, ss, fs and ff, and the arcs check judged all 507 items and passed them all, with no item left out.
The evaluation tables then matched signoff's slowest draw within 0.1 ps (233.4 against 233.5 ps at tt), because its first draw starts from the operating point in leg0_d1, a settled precharge as in the tables.

The walk stays out of CI because of its cost.
For each state it draws, the arcs check simulates the walk from its first step up to that state, so the work grows with the square of the walk's length.
The run took 10,848 CPU s (1,824 s of wall time for arcs on 8 cores), against 254 CPU s for logic and arcs on signoff's own walk, and a walk of 120 steps already took 1,966 CPU s.
CI therefore runs signoff with its own walk, and the tool rows record what ``make walk`` showed.

The conditional cell has the same side states and the same walk, and on signoff's own walk it fails the same kinds of item (the precharge tables, one evaluation point at tt and the leakage means), which stand as 'tool:' rows of their own.
The walk was run on it once, in a copy of the walk's configuration cut to the conditional cell and its delay cell, with the delay cell as its fixture.
The logic check passed, and the arcs check judged 726 items and passed them all, in 2,524 s of wall time on 8 cores shared with a CI run.
Its slowest draws match the tables within 1.2 ps (294.4 against 294.7 ps for the evaluation at tt, 174 ps and 64.8 fF, and 378.6 against 377.4 ps for the precharge at 18.6 ps and 23.4 fF).
The split cell's walk visits each end leg of both nodes (601 steps), and ``make walk WALK_CELLS=wikeep_dmux16_split2_1`` ran it once at aa56f9b.
The logic check passed, and the arcs check judged 508 items and passed them all, in 3,495 s of wall time on 8 cores shared with a CI run.
Its slowest draws match the tables within 2 ps (227.4 against 227.6 ps for the evaluation at tt, 174 ps and 64.8 fF, and 1163 against 1161 ps for the precharge at ss, 96.6 ps and 108 fF), where signoff's own draws read 6.2 % and 5.4 % fast.
The tests in tests/test_vectors.py check the walk itself: one RS at most, no input falling while CLK is high, every listed state evaluated and precharged, every pin's late arrival in both states of the other D, every pin up and down, the seed, and garbled side-state lists.

End legs and the other pins
---------------------------

Full late-arrival and setup tables are taken on the two end legs (RS0, D0, RS15 and D15).
Neighbouring legs are drawn mirrored, so every even leg is drawn like leg 0 and every odd leg like leg 15.
A middle pin therefore takes the tables of the end pin of its kind (RS or D) whose leg has the same parity.
Where no end leg shares its parity, or both do, it takes the worse of the two.
This departs from the plan's "the worse of the two end legs", which at tt would give every odd RS pin an own table.
The odd legs' setup is 1.3 ps smaller than the even legs' (-31.5 against -30.2 ps in a fine search at the first grid point), past the 1 ps rule.

Each middle pin is then confirmed with one late-arrival run at the grid's centre and one setup run at the first setup point.
The setup run lets the pin fall exactly at the table's setup and reads the margin left to the pass limit.
The end leg's search gives the slope of that margin against time, so the margin converts to the pin's own setup.
A pin whose delay or setup differs from the table it takes by more than 2 % or 1 ps, in either direction, gets full tables of its own.
In the test with a netlist copy in which RS7's device is narrowed to 0.6 um and D9's widened to 1.5 um, the pins RS7, D7, RS9 and D9 get their own tables.
Both pins of a leg move, because the leg's two devices are in series.

Cells with two dynamic nodes
----------------------------

wikeep_dmux16_split2_1 has legs 0 to 7 on DYN0 and legs 8 to 15 on DYN1, and a leg's node decides which NAND2 input it drives.
Its end legs are therefore taken per node, so RS0, D0, RS7, D7, RS8, D8, RS15 and D15 get full tables.
The side-state list holds each of those legs selected with every other input low and with every unselected D high.
In the second kind of state the other node's inner nodes are charged too, although with a foot for each node they no longer load the selected leg's footer.
A middle pin takes the end leg of its own node with the same parity, as on the conventional cell, and is confirmed in the same way.
At tt the odd pins of both nodes match their odd end leg within 0.2 ps of setup (RS1 -28.30 against RS7's -28.24 ps), while the worse of both ends would have sent all six odd RS pins to tables of their own.
The first RS of DYN1 starts its setup search from RS0's values with the neighbour window (80 ps either side), and D8 from RS8's, because the two nodes' setups differ by 8 to 26 ps, more than the 10 ps window of the other end pins.

The evaluation is slowest in leg0_d1 at every corner (200.7 ps at tt at the grid's centre, against 196.1 ps in leg8_d1).
The precharge is slowest in leg0_d1 at tt and ss and in leg8_d1 at ff, where the two differ by 0.6 ps.

The setup of a falling RS on DYN1 is poorly conditioned.
When CLK rises, DYN1 dips to within 1 mV of the 90 % limit, whatever the input does in the first 20 ps after the edge, because CLK couples 0.50 fF onto DYN0 but only 0.11 fF onto DYN1 in the extracted netlist and lifts DYN0 about 35 mV above it.
A probe at tt with sharp edges, at steps of 10, 5, 2 and 1 ps, gave DYN1's least level at 1.0798 to 1.0807 V for RS8 falling 20 to 10 ps after CLK and 1.0787 to 1.0796 V for RS10, against the limit of 1.080 V, while DYN0 stays at 1.115 V.
The bisection then ends on either side of that plateau, so RS10, RS12 and RS14 get tables of their own at tt (-6.8 ps against RS8's -18.9 ps at the first point).
The difference is 1 mV of DYN1, and both values keep DYN1 at 90 % of VDD within that.
At ss and ff no pin gets its own tables, and at ff RS8 and RS10 read -5.5 ps.

The run budget of a corner is counted from the cell's end legs and dynamic nodes (``planned_runs`` in wikeep/characterize.py), plus 29 runs for each pin that gets its own tables, with 10 % over that for widened setup windows.
It is 281 runs for a conventional cell and 425 for the split cell, and ``make lib`` at the commit that adds the split cell's Liberty ran 543, 466 and 431 runs at tt, ss and ff (157, 145 and 134 CPU s), against budgets of 563, 468 and 468.
test_run_count_within_budget reads the summary of every characterised multiplexer.
test_split_middle_pin_table_against_dense_run checks RS9's late-arrival table, which comes from RS15, against a deck of its own on a 0.5 ps step.

Setup
-----

The setup of a falling RS or D is the least time from the input's 50 % point to CLK's rising 50 % point at which the cell still works.
The input's leg is selected before it falls, and the other inputs are low.
The cell works when Z stays below 10 % of VDD and DYN above 90 % of VDD through the evaluation that follows.
The search is a bisection inside one ngspice process.
The first pin's first point starts from a bracket of -0.3 to 0.9 ns, its other points from their neighbour (80 ps either side), the first D pin from the RS pin's result (20 ps either side), and the last leg's pins from the first leg's pin of their kind (10 ps either side).
A window that misses the edge moves and widens.
Every search ends on a bracket of 0.6 ps or less, and the table gives the passing end.
The values are negative at all three corners, so the input may fall slightly after CLK rises.
At tt, RS0 may fall 29.9 ps after CLK with sharp edges and 98.0 ps after with 0.33 ns edges.

signoff's arcs check does not simulate these setups, so test_setup_works_at_the_table_and_not_30_pct_short runs a second simulation at tt.
D0 falls at its table's setup for sharp edges (-28.6 ps), and then 30 % later (-37.2 ps), in a deck of its own with a 1 ps step, and Z and DYN are read from the waveforms in Python.
At the table's setup DYN stays at 0.919 VDD and Z at 0.2 % of VDD, and 30 % short of it DYN falls to 0.849 VDD.
The searches run at a 10 ps step, at which DYN dips about 2 % of VDD lower than at 1 ps.
A bisection with the test's deck at a 1 ps step put D0's setup at -31.0 ps, so the table's -28.6 ps is 2.4 ps larger than needed, which errs on the safe side.

Energy and leakage
------------------

rise_power and fall_power of Z from CLK are the energy drawn from VDD during the evaluation and the precharge, less leakage and, on the rising edge, the load's C VDD^2.
They are taken with one leg on and every other input low, as in the benches' delay vector.
Their sum at 18.6 ps and 1 fF is 61.3 fJ at tt, 49.3 fJ at ss and 76.6 fJ at ff, where signoff's arcs check measures 62.3, 49.3 and 80.3 fJ in its own states.

The three leakage states are precharge (CLK low), held (CLK high, no leg on, DYN kept high by the keeper) and evaluated (CLK high, a leg on).
Each value counts the power of every source and is the mean of three states, with no unselected D high, every other one high and every one high.
A leg whose D is high has the whole supply across its RS device, so each high D adds leakage, and the held state leaks 2.8 times more with every D high than with none (1330 against 474 pW at tt).
The leakage grows about linearly with the number of high D, so the mean of the three states is the mean over random data.
Before this change the states had at most one D high, and the held value (497 pW at tt, 1976 pW at ss) was the low end of the range.
signoff's arcs check, on a walk with every D high in places (see below), measured 3429 to 3571 pW in the held state at ss, 1.7 times that value.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Figure
     - tt
     - ss
     - ff
   * - CLK to Z evaluation at the centre (ps)
     - 254.9
     - 392.2
     - 173.9
   * - CLK to Z precharge at the centre (ps)
     - 484.3
     - 736.8
     - 331.1
   * - RS0 to Z late arrival at the centre (ps)
     - 252.5
     - 372.9
     - 184.9
   * - RS0 setup, sharp edges (ps)
     - -29.9
     - -41.6
     - -22.3
   * - CLK capacitance (fF)
     - 9.02
     - 8.76
     - 9.52
   * - RS0, D0 capacitance (fF)
     - 1.10, 1.55
     - 1.25, 1.48
     - 1.10, 1.62
   * - leakage: precharge, held, evaluated (pW)
     - 306, 890, 609
     - 1861, 3018, 597
     - 351, 2627, 2750

The figures are those of the committed Liberty files, written by ``python -m wikeep.characterize --commit``.
CI's liberty stage runs the characteriser again, and signoff's rebuilt check holds the committed files to that run.

The conditional cell and its delay cell
---------------------------------------

wikeep_dmux16_cond_1 has every arc, constraint and table of the conventional cell, taken the same way.
Its CLKD_N must come from a wikeep_kdly_1 on the same CLK net, at most eight cells to one delay cell, so CLKD_N gets a direction and a capacitance and no arc.
A table taken with CLKD_N as a free input would describe either a conventional cell (CLKD_N low early) or half a keeper (CLKD_N never falling), and neither is what a block places.
Every deck of the conditional cell therefore holds the extracted delay cell, fed by a gain-1 copy of CLK and powered from a gain-1 copy of VDD (voltage-controlled sources such as ``ekd_vdd kd_vdd 0 vdd 0 1``).
The copies draw no current from the counted sources, so the cell's energy, leakage and CLK capacitance are its own.
CLKD_N's own capacitance is taken in a deck where a source drives it in place of the delay cell.

The delay cell's CLKD_N is CLK inverted and delayed by T_keeper.
Its two arcs are edge arcs from CLK, which is a clock pin, so that TritonCTS takes the delay cell's CLK as a clock sink and balances it with the CLK pins of the lanes it serves.
A combinational arc would leave the delay cell at the clock root, ahead of its lanes by the tree's insertion delay.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Arc
     - Liberty form
     - Table
   * - CLK rising to CLKD_N falling (T_keeper)
     - rising_edge, cell_fall and fall_transition
     - CLK slew 0.0186 to 0.6408 ns by load 0.001, 0.008, 0.02, 0.04 and 0.065 pF
   * - CLK falling to CLKD_N rising
     - falling_edge, cell_rise and rise_transition
     - the same 5 by 5 grid
   * - energy of a clock cycle
     - internal_power of CLKD_N from CLK, rise_power and fall_power
     - the same 5 by 5 grid
   * - leakage
     - leakage_power with when
     - CLK low and CLK high

max_capacitance of CLKD_N is 0.065 pF, eight CLKD_N pins and about 300 um of wire, and the load index ends there.
Each grid run starts with CLK settled low, raises it at 0.8 ns and drops it at 3.3 ns, and gives both edges and the supply charge of each half cycle.
The delay cell is a static circuit, so no side state or history enters its tables.

The figures below come from the committed Liberty files (``python -m wikeep.characterize`` on the work tree of the change that adds the two cells).
The conventional cell's figures at the same points are in the table of the previous section.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - conditional: CLK to Z evaluation at the centre (ps)
     - 257.8
     - 397.0
     - 175.6
   * - conditional: CLK to Z precharge at the centre (ps)
     - 493.4
     - 752.1
     - 336.4
   * - conditional: RS0 to Z late arrival at the centre (ps)
     - 258.4
     - 380.2
     - 189.9
   * - conditional: RS0 setup, sharp edges (ps)
     - -30.5
     - -42.8
     - -22.3
   * - conditional: CLK and CLKD_N capacitance (fF)
     - 9.02, 1.22
     - 8.57, 1.35
     - 9.51, 1.45
   * - conditional: energy of a cycle at 18.6 ps and 1 fF (fJ)
     - 62.7
     - 50.5
     - 78.1
   * - delay: T_keeper at 18.6 ps and 1 fF (ps)
     - 371.6
     - 606.0
     - 250.4
   * - delay: T_keeper at 174 ps and 65 fF (ps)
     - 546.5
     - 857.3
     - 377.5
   * - delay: CLK falling to CLKD_N rising at 174 ps and 65 fF (ps)
     - 279.9
     - 402.4
     - 198.4
   * - delay: CLK capacitance (fF)
     - 3.81
     - 3.63
     - 4.02
   * - delay: energy of a cycle at 18.6 ps and 1 fF (fJ)
     - 33.9
     - 26.2
     - 45.7

The conditional cell's CLK capacitance lies within 2.2 % of the conventional cell's at every corner, and its energy 1.2 to 1.5 fJ above it, so neither carries the delay cell's 3.6 to 4.0 fF and 26 to 46 fJ.
test_conditional_energy_and_clock_pin_are_its_own in tests/test_characterize_sim.py holds both differences below half of the delay cell's figure.
The CLKD_N capacitance is checked against the extracted netlist by test_clkd_n_capacitance_against_gate_areas.
Its two gates (NKA and PKA, 0.30 by 0.13 um) and its wires give a fixed part of 0.83 fF (wires and gate overlaps) and at most 2.12 fF with the whole oxide capacitance of both channels, and 1.22 fF lies between.
test_conditional_clock_table_against_dense_run repeats the evaluation table's first entry in a deck of its own, with the delay cell, on a 0.2 ps step, and checks that CLKD_N falls only after Z has risen.

A characteriser run of the conditional cell takes 283 runs at tt and ff and 289 at ss, with about 71 s of ngspice CPU time each, and one of the delay cell 28 runs and 2 to 3 s.

Runs and CPU time
-----------------

Every sweep runs in one ngspice process with a control loop, one thread each, and at most one process per core.
A run is one transient or operating point.

.. list-table::
   :header-rows: 1
   :widths: 40 20

   * - Part
     - Runs
   * - CLK to Z: side-state pick and the 5 by 5 grid, evaluation runs and cycle runs
     - 58
   * - late arrival: side-state pick and four 3 by 3 tables
     - 40
   * - setup searches on the four end pins
     - 99, more when a window widens
   * - confirmation of the 28 middle pins
     - 56
   * - capacitance, leakage and energy
     - 28

The architecture's figure is about 240 runs per 16-input cell and corner. The 29 evaluation runs are added to it, and the run-count test allows 10 % over 270.
The characteriser run that wrote the committed files took 281 runs at tt and ff and 288 at ss (one window widened), with 75.1, 76.3 and 79.7 s of ngspice CPU time.
The time step of a point follows its load, down to 2 ps into 1 fF, because a 10 ps step read Z's slew there 8 % high.
