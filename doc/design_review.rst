Design review
=============

This document follows each finding of the design review of the plan and each case of issue 5 to the fix we took and to the test or run that covers it.
A finding that nothing covers yet names the row of signoff/pending that keeps it open.

At this landing we have the row template and wikeep_dmux16_conv_1 (schematic, layout, LEF, Liberty at tt, ss and ff, and a Verilog model with delays and limits from the typ Liberty and $error on misuse), signoff's drawn and model checks on that cell, and the bench dmux16_conv with its static reference of five sg13g2_mux4_1.
wikeep_dmux16_cond_1 and wikeep_kdly_1 follow the same path, with CLKD_N driven by the extracted delay cell in every deck. The routed block busmux (see "The routed block") is placed and routed on every landing with 16 lanes of each multiplexer and a delay cell for every eight conditional lanes.
The split cell wikeep_dmux16_split2_1 is drawn, extracted, benched and sized, and its Liberty, Verilog delays and block lanes come with the issue "Liberty, Verilog and block lanes of wikeep_dmux16_split2_1".
No variable-threshold cell is built yet, and the block has no timing sign-off of its own yet, so the findings about those parts are still open.
The characteriser and its figures are described in "Liberty".
The bench figures quoted below are described in "Benches", which names the run that made them.

Findings of the design review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A 16-leg stand-in with no keeper at all still gave about 280 mV of UGNM within one 500 MHz evaluation at fs. A 500 MHz bench alone would pick the smallest keeper and let the keeper-gate fault pass.
     - high
     - The held UGNM (CLK high for 1 us) is the binding noise figure. The survey's 500 MHz UGNM stays as a second binding row.
     - Spec rows dmux16_conv_ugnm and dmux16_conv_ugnm_500mhz, met at tt, ss and fs. tests/test_bench_sim.py checks the held UGNM against a fine sweep at fs. The keeper-gate fault is caught by the held UGNM on the sized cell, and also by our own row dmux16_conv_dyn_hold (see below).
   * - 2
     - With PK2's enable cut, PK1 still holds DYN. At 125 C the held UGNM drops by only 30 to 50 mV, so the fault can pass the 200 mV row.
     - high
     - The conditional cell's bench also simulates the conventional cell and prints ugnm_loss_mv, bound at 10 mV because W(PK1) + W(PK2) = W(PK0).
     - Spec row dmux16_cond_ugnm_loss, met at tt, ss and fs (-4.7, 0.0 and -2.3 mV). The fault pk2_enable_cut ties the NMOS drain of PK2's driver to VSS in the circuit description and the layout together. In its signoff run the held UGNM fell to 363.3, 313.3 and 228.1 mV at tt, ss and fs, still above the 200 mV row, and the loss row caught it with 24.2, 32.8 and 34.4 mV.
   * - 3
     - The stage budgets added up to 41 minutes against a stated 30. With ngspice pools on 2 cores this came to about 100 minutes against the 60-minute CI limit.
     - high
     - The budget is kept in CPU minutes, 90 at most, so 2 cores finish in about 45 minutes. CI prints the CPU time of every stage.
     - .ci/run prints the CPU time of each stage, the Liberty and block stages included, and doc/budget.rst keeps the last measured run. The block stage is over its 8 CPU minutes (doc/block.rst gives the reasons).
   * - 4
     - Per-pin 2 by 2 setup tables with an 8-step bisection came to about 8,000 ngspice runs per corner for the nine cells.
     - high
     - Warm-started setup searches in a five-step window, one ngspice process per sweep, and Liberty at tt, ss and ff with end-leg tables (row 13).
     - The characteriser's setup searches are bisections inside one ngspice process, warm-started from a neighbour in windows of 80, 20 or 10 ps, with 99 runs for the four end pins of a corner. test_run_count_within_budget reads the run count of every corner of ``make char`` (281 to 288, of which 29 are the evaluation runs from a settled precharge).
   * - 5
     - With D1 to D15 at 1, precharge through the selected leg charges the foot and fifteen inner nodes, so evaluation is slower than in the survey's delay vector. Liberty and the T_keeper margin taken at that vector are optimistic.
     - high
     - Liberty delays and the T_keeper margin use the slowest of a fixed list of side states. The spec rows keep the survey's vectors.
     - The characteriser takes CLK to Z in the slowest state of the list (leg0_d1 at every corner), and test_picked_state_is_the_slowest_of_the_list checks the pick on the extracted cell. signoff's arcs check draws too few unselected D at 1 to find that state, so its CLK to Z items stand as 'tool:' rows, for which test_precharge_side_state_is_slowest and test_evaluation_after_a_settled_precharge stand in, and on the walk of ``make walk`` every one of them passes (row 22 below). The bench runs the list of side states and prints slowest_delay_ps and slowest_z90_ps. At tt the slowest state (leg 15, every other D at 1) reaches Z at 90 % 21 ps later than the delay vector, and test_slowest_side_state_is_slower_than_the_delay_vector keeps that. Liberty and T_keeper are open as wikeep:arcs and wikeep:spec:dmux16_cond_tkeeper.
   * - 6
     - Metal2 tracks lie at a 0.42 um pitch while cells sit on 0.48 um sites, so a pin on a 0.48 um grid would be on a track in only one placement of seven.
     - medium
     - Pins are Metal1 bars at least 0.65 um long in x, staggered in y.
     - tests/test_lef.py checks a whole Via1 landing on a Metal2 track at all seven placement phases. In the routed block the detailed router reaches every pin of the 32 lanes and clears its violations by the sixth pass, and signoff's routed check passes DRC and LVS on the result. The lanes are the densest spot of the first pass (doc/block.rst).
   * - 7
     - delay_ratio binds from the first bench on, but the static reference tree was planned for a later step, so the first bench would print no ratio.
     - medium
     - The reference tree is part of the first bench and is simulated once per corner, apart from the searches.
     - Spec row dmux16_conv_delay_ratio, met at tt, ss and fs. test_reference_delay_against_dense_run and test_reference_leakage_against_whole_tree check the tree's figures with second simulations.
   * - 8
     - Two variable-threshold cells mirrored across a shared VSS rail put their islands 0.78 um apart against the 1.8 um of NW.b1, and no island position in the 0.39 to 1.59 um band clears the mirrored copy.
     - high
     - The cell is declared SYMMETRY Y only and keeps its island 2.04 um from each side edge. The fallback is a double-height cell.
     - Not built yet. Open as library:cell:wikeep_dmux16_vt_1. The routed block will take the cell as soon as it is drawn.
   * - 9
     - Energy counted VDD only. The clock charge of the footer and precharge gates (about 26 fJ a cycle at 1.2 V) was left out, which flattered every domino cell.
     - medium
     - Energy counts every source in the bench. One eighth of the delay cell is added for cells with CLKD_N.
     - test_capacitor_switched_from_vdd and test_capacitor_on_the_clock compare the energy code with C VDD^2, and test_clock_energy_against_pin_charge compares the clock's share with ngspice's own integral of the CLK pin current. The dmux16_cond bench adds one eighth of a wikeep_kdly_1 at max_capacitance, counted from the currents of its own VDD and CLK copies, and test_kdly_share_against_the_kdly_bench compares that with the kdly bench, which counts vvdd and vclk, within 1 %.
   * - 10
     - A 100 um core (10,000 um2) cannot hold the latches alone, which take about 16,300 um2.
     - medium
     - The core is sized for about 65 % of the latches, lanes and the cells the flow adds, and the latch resets are tied with sg13g2_tiehi.
     - block/busmux/config.mk sets a 254 um die with the core 20 um inside it. The flow adds a tiehi for each latch, a buffer on each port and a clock tree, and the cells take 0.673 of the core. The first block's 180 um core was 0.936 full, and with the conditional lanes the legaliser could no longer place every latch (doc/block.rst).
   * - 11
     - tkeeper_margin_ps was defined on the delay vector, while the rows ask for the slowest side state, so the bench could print a positive margin while the delayed keeper switches on during a slower evaluation.
     - high
     - tkeeper_margin_ps is the least margin over the characteriser's side states, all unselected D at 1 included, for every cell with CLKD_N.
     - The dmux16_cond bench takes T_keeper and CLK to Z at 90 % in the same run for every side state and prints the least difference, with its state in a note. Spec row dmux16_cond_tkeeper is met at tt, ss and fs (107.1, 198.1 and 138.4 ps). test_keeper_time_and_z90_from_waveform recomputes both times from the waveform table with numpy within 1 ps.
   * - 12
     - The only input constraint was setup of a falling RS or D to CLK rising, so a rising-edge flip-flop that drops D0 while CLK is high passes timing analysis.
     - high
     - Liberty states the monotonic-input rule as hold_falling on every RS and D, designs launched at CLK rising add the hold multicycle line, and the Verilog model raises $error on such a fall.
     - The hazard is simulated at tt (see issue 5, case 2). The Liberty states hold_falling of 0 on every RS and D, and the README gives the SDC line. tests/test_sta.py runs OpenSTA at typ on a kit flip-flop and on a sg13g2_dllrq_1 driving D0, with Z captured by a sg13g2_dlhq_1. With the line, the flip-flop fails hold on D0 by 0.83 ns and the latch meets every check. Without it, the flip-flop passes with 1.15 ns of hold slack. tests/test_verilog.py runs the model in Verilator and Icarus with a flip-flop that drops D0 during evaluation, and both report the $error. test_setup_works_at_the_table_and_not_30_pct_short simulates the setup, which signoff's arcs check does not.
   * - 13
     - Full tables on all 32 RS and D pins come to about 950 runs per 16-input cell and corner against 400 budgeted.
     - high
     - Full RS and D tables on the two end legs only, and one delay run and one setup run confirming each other pin.
     - Full tables on RS0, D0, RS15 and D15, and one delay run and one setup run on every other pin, in 281 to 288 runs per corner. A middle pin takes the end leg of its own parity, because neighbouring legs are mirrored (doc/liberty.rst).
   * - 14
     - No check read the routed block's setup or hold slack, so the block could pass while its output latches capture a precharging Z.
     - high
     - The block is signed off as a design of its own (signoff/busmux.toml), whose timing checks fail on negative slack, unconstrained endpoints and missing parasitics.
     - Not built yet. Open as library:review:block_timing and library:block_signoff.
   * - 15
     - An ideal source takes back on the falling edge the charge that it gave a gate on the rising edge, so counting each source's net energy hid the clock's cost.
     - medium
     - energy_fj counts the energy from VDD plus VDD times the charge that each input and clock source gives out while it drives high.
     - clock_energy_fj is 15.9 fJ at tt, against 16.1 fJ in the review's independent measurement. The tests of row 9 cover it.
   * - 16
     - Every RS and D of the block is launched at CLK fall, so the hold multicycle line would match no path and fail signoff's timing audit.
     - high
     - The block's SDC leaves the line out, and a test shows that no CLK rising launch reaches a domino input.
     - block/busmux/busmux.sdc leaves the line out with a comment. tests/test_block.py runs OpenSTA at typ on the generated netlist: ``report_checks -rise_from [get_clocks CLK]`` finds no path to the 1,024 RS and D pins, the CLK fall reaches all of them, and a flip-flop in place of one data latch is found. ``python -m wikeep.block --report`` runs the same check on the flow's final netlist after every ``make block``.
   * - 17
     - One-hot RS was declared nowhere, so signoff's arcs check would draw states with several RS high, which evaluate 18 % slower than the slowest one-hot state.
     - high
     - One-hot RS is declared with a generated legal expression, stated in the datasheet and enforced by $error in the Verilog model.
     - The [[cell]] entry of signoff/wikeep.toml carries the legal expression that python -m wikeep.build --commit generates, built by halves (478 characters). signoff's logic check ran in 96.5 s of wall time with it, and test_at_most_one checks the expression against every input combination for up to eight names. The Verilog model raises $error from the same expression when it is false while CLK is high, and the two-RS case of tests/test_verilog.py fails in Verilator and in Icarus. The README states the rule. The datasheet is open as library:datasheets.
   * - 18
     - A Verilog model that drives Z to x on a falling input passes a Verilator bench, which reads x as 0.
     - medium
     - The model raises $error and keeps Z at its evaluated value.
     - The model raises $error and keeps Z at its evaluated value. In tests/test_verilog.py the flip-flop case stops the Verilator run with a non-zero exit, and Icarus prints the error and shows Z still at 1.
   * - 19
     - Tied pins and CLKD_N leave about three of thirty block mutants uncatchable.
     - medium
     - Tie-offs are constants in the RTL, the CLKD_N models check the delay line's protocol, and the bench changes inputs in both clock phases.
     - The block's netlist ties every latch reset with the constant 1'b1. The CLKD_N models and the block's bench are not built yet. Open as library:review:block_mutants.
   * - 20
     - A middle pin that is slower than its end-leg table kept an optimistic table.
     - medium
     - A pin gets its own tables when it differs by more than 2 % or 1 ps in either direction, and split cells take end legs per dynamic node.
     - test_planted_middle_pins_get_their_own_tables narrows RS7's device and widens D9's in a copy of the extracted netlist, and the characteriser gives RS7, D7, RS9 and D9 their own tables. wikeep_dmux16_split2_1 is built, and its Liberty, with end legs taken per dynamic node, stands as pending row ``wikeep:liberty:wikeep_dmux16_split2_1/*`` until the issue "Liberty, Verilog and block lanes of wikeep_dmux16_split2_1" lands.

Row 22 of the review of the conditional-keeper plan
---------------------------------------------------

The row asks for a ``vectors`` walk in each multiplexer's entry, so that signoff's arcs check sees the slowest side state, and for evaluation tables taken after a settled precharge.
The evaluation tables now start from the operating point with CLK low, and the leakage values are the mean over the data (doc/liberty.rst).
On the walk that ``python -m wikeep.config`` writes, signoff's logic check passes and its arcs check passes all 507 items at tt, ss and ff (make walk, doc/liberty.rst).
That run took 10,848 CPU s, because the arcs check simulates the walk from its first step for every state it draws, so the walk is not in signoff/wikeep.toml and CI runs signoff's own walk.
The items that its own walk cannot pass stand as 'tool:' rows under wikeep:arcs, with the walk's figures in their reasons.

Rows 23 to 25 of the review of the conditional-keeper plan
----------------------------------------------------------

Row 23 asks that the delay cell's energy not be counted into the conditional cell's supply and clock.
The dmux16_cond bench powers each wikeep_kdly_1 from a gain-1 copy of VDD and clocks it from a gain-1 copy of CLK, so vvdd and vclk carry only the cell under test, and it adds one eighth of a fully loaded delay cell to energy_fj ("Benches", section "Cells with CLKD_N").
The characteriser feeds the delay cell the same way in every deck of the conditional cell, and signoff's entry for the cell declares CLKD_N as no signal (bias open) and adds the delay cell on gain-1 copies as its fixture, so logic and arcs simulate the pair as the Liberty describes it.
test_conditional_energy_and_clock_pin_are_its_own checks that the conditional cell's CLK capacitance and energy differ from the conventional cell's by less than half of the delay cell's own ("Liberty", section "The conditional cell and its delay cell").

Row 24 sets max_capacitance at eight CLKD_N pins and about 300 um of wire, which wikeep/cells/kdly.py puts at 65 fF. test_max_capacitance_covers_eight_pins measures the extracted CLKD_N pin at 1.40 fF at tt, so eight pins and the wire take 63.1 fF; the first value of 60 fF, which allowed 1 fF a pin, failed that test.
The kdly bench takes T_keeper and the recovery at that load, and the least T_keeper of the margin row is taken with one pin and no wire.
Spec row kdly_tkeeper and our row kdly_recovery are met at tt, ss and fs ("Benches", section "Results").
The delay cell's Liberty tables end at that load. The block marks each CLKD_N net dont_touch, and its report fails when a net's routed capacitance passes max_capacitance ("The routed block", section "Flow").

Row 25 keeps one length for PK0, PK1 and PK2 and the width rule W(PK1) + W(PK2) = W(PK0).
test_extracted_cells_keep_the_width_rule in tests/test_split.py reads both extracted netlists and checks the sum and the length, and the split study sizes PK1 on delay and the UGNMs ("Sizing study of the conventional stage", section "Keeper split of the conditional cell").

Findings of the review of the central-cell plan
-----------------------------------------------

Before the stage generator, the delay cell and the conditional and split cells were built, one reviewer read the plan's changes against the whole design, signoff's documentation and the landed block's flow results.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - wikeep_kdly_1 joins the cell list for its drawn checks, but the block generator has no lane plan for it and stops, and so does the characteriser. The conditional cell does the same before it has a Liberty.
     - high
     - The block generator and the characteriser take only cells with a lane plan and a characterisation plan and name the others. signoff's routed item uses/CELL stands as a pending row until the cell's views land.
     - ``python -m wikeep.block`` prints the cells that it leaves out ("no lane plan or no Liberty yet"). In tests/test_block.py, test_cells_without_a_lane_plan_are_named and test_cells_without_a_liberty_stay_out check the split in both list orders with wikeep_dmux16_split2_1 left out, and test_cell_without_a_lane_plan_fails keeps the generator failing when such a cell is dealt lanes anyway. ``python -m wikeep.characterize`` takes the cells of wikeep.cells.CHARACTERISED and prints the others ("no characterisation plan yet"), and no test reads that line. The routed item of the split cell stands as pending row wikeep:routed:uses/wikeep_dmux16_split2_1.
   * - 27
     - A combinational arc from CLK to CLKD_N keeps the delay cell's CLK off TritonCTS's sink list, so the cell is clocked about 0.3 ns ahead of its lanes and CLKD_N falls early enough to eat the T_keeper margin.
     - high
     - Edge arcs from CLK, with CLK a clock pin. The block report fails when a delay cell's CLK arrival differs from its lanes' by more than the least tkeeper_margin_ps at tt (107.1 ps).
     - The delay cell's Liberty at tt, ss and ff declares CLK a clock pin and has a rising_edge and a falling_edge arc to CLKD_N, and in test_garbled_delay_line_liberty_fails (tests/test_verilog.py) the Verilog writer fails on a delay cell's Liberty that lacks either arc. In tests/test_block.py, test_arrival_difference_takes_the_worst_lane_and_edge and test_arrival_difference_is_the_same_in_either_lane_order check the pick of the worst lane and edge, test_arrival_difference_just_past_the_margin_fails fails a difference of 107.2 ps, and test_report_fails_on_a_late_delay_cell puts four buffers ahead of one delay cell's CLK. In the block stage of the CI run at fdb6dd2 the differences were at most 31.6 ps (kdly_0) and 20.4 ps (kdly_1).
   * - 28
     - Nothing keeps a delay cell's lanes near it. Eight lanes can span 280 to 380 um of clock tree against the 300 um allowance, and with CLKD_N dont_touch nothing buffers the net, so it can pass max_capacitance with T_keeper off the tables.
     - medium
     - The block report reads each CLKD_N net's wire from the flow's SPEF and its pins from the Liberty, and fails above max_capacitance. Where it fails, the delay cell and its lanes are placed together.
     - In tests/test_block.py, test_clkd_n_just_past_max_capacitance_fails fails a net of 65.02 fF and passes one of 64.94 fF, test_report_fails_on_a_clkd_n_net_over_max_capacitance fails the report on heavier wires, and test_report_fails_on_a_net_that_is_not_dont_touch fails a net that the flow may buffer. In the block stage of the CI run at fdb6dd2 the placer alone kept the nets at 34.2 and 49.1 fF of 65 fF, so no placement hook is needed yet.
   * - 29
     - kdly_tkeeper bounds only the fall of CLKD_N. At full load at ss or fs a late rise leaves PK2 on when CLK rises again, where it fights the next evaluation, and neither tkeeper_margin_ps nor the tables (one pin and no wire) would see it.
     - medium
     - Our row kdly_recovery bounds CLK falling (50 %) to CLKD_N rising (90 %) at max_capacitance to 1000 ps at tt, ss and fs, and the keeper split study admits only points that meet it and kdly_tkeeper at full load.
     - The row is the [[spec]] kdly_recovery of signoff/wikeep.toml, and the kdly bench prints recovery_ps at 65 fF (334.3, 501.5 and 326.8 ps at tt, ss and fs, "Benches", section "Results"). test_kdly_times_from_dense_waveform in tests/test_bench_sim.py reruns the bench's deck at tt with a 1 ps step and recomputes tkeeper_ps and recovery_ps with numpy within 1 ps (497.5 and 334.6 ps against the bench's 496.9 and 334.3 ps when the test was added at f3f9218). test_recovery_time_short_of_90_percent and test_recovery_time_garbled_or_missing in tests/test_bench.py fail the measurement on a rise short of 90 % and on a garbled or missing column. In tests/test_split.py, test_admissible_at_each_limit and test_delay_cell_rows_at_and_just_past_the_limit admit a study point at each row's limit and reject one 0.1 ps past it, the second reading both limits from signoff/wikeep.limits.toml and signoff/wikeep.toml. The chosen delay cell takes 807.0 ps to fall and 501.5 ps to rise at ss ("Sizing study of the conventional stage", section "Keeper split of the conditional cell").
   * - 30
     - The budget counted 240 Liberty runs for a 16-input cell, but end legs taken per dynamic node come to about 390 a corner for a cell of two nodes and 640 for four, and the run-count test read only the conventional cell's summary. At the measured ratio of wall to CPU time on two cores, the library would pass the 60-minute limit.
     - medium
     - The run budget is counted from each cell's end legs, and the run-count test reads the summary of every characterised cell. Closing notes give a two-core wall estimate at the measured ratio.
     - characterize.planned_runs(cell, own_tables) counts a corner's runs from the cell's end legs, its dynamic nodes and the middle pins that get their own tables, and run_budget(cell, own_tables) adds the slack. test_planned_runs_follow_the_end_legs in tests/test_characterize.py checks the count for a conventional and a split cell, and test_run_count_within_budget in tests/test_characterize_sim.py reads the summary of every multiplexer in wikeep.cells.CHARACTERISED at every corner and checks its runs against that cell's budget. The delay cell keeps its own count in test_delay_run_count_within_budget. The count is 281 runs for the conventional cell and 425 for the split cell, and ``make lib`` at the commit that adds the split cell's Liberty ran 543, 466 and 431 runs at tt, ss and ff against budgets of 563, 468 and 468 (the Liberty views, section "Cells with two dynamic nodes"). The two-core estimate is in "CI budget", section "Last measured run".

The keeper-gate fault
---------------------

With its gate on DYN, PK0 becomes a diode-connected PMOS. It no longer holds DYN at VDD, but it still clamps DYN near VDD - abs(Vtp), which is above the output inverter's switching point.
On the first drawing (keeper 0.30/0.13 um) the held UGNM under the fault was still 240 mV at fs, so the 200 mV row did not fail and the entry keeper_gate_to_dyn was listed as missed.
The sizing study lengthened the keeper to 1.00 um. In the signoff run of the sized cell the held UGNM under the fault falls to 135.2 mV at fs, and signoff's faults check reports keeper_gate_to_dyn as caught by spec:dmux16_conv_ugnm, so its pending row was removed.
The same patch is also planted as keeper_gate_to_dyn_hold against our own row dmux16_conv_dyn_hold, which asks DYN to settle above 0.9 VDD with CLK high, every D at 1 and no leg on.
Under the fault DYN settles at 0.76 VDD at fs on the sized cell, and the row fails at every corner.

Issue 5
-------

Issue 5 lists four cases found by reading the plan and the specification. Each held for the plan as written, and each is row 11 to 14 of the table above.

.. list-table::
   :header-rows: 1
   :widths: 4 8 40 30

   * - Case
     - Row
     - What was run
     - Status
   * - 1
     - 11
     - The bench measures CLK rising to Z at 90 % in every side state of the list at tt, ss and fs. On the cell as sized by the study, the delay vector gives 258.9 ps at tt and the slowest state 264.4 ps (make bench, tt), so a margin taken on the delay vector reads 5.5 ps high.
     - Built. On the conditional cell the least margin comes from leg0_d1 at tt (row 11).
   * - 2
     - 12
     - D0 falling during the first evaluation at tt, on the cell as sized by the study. Falling 100 ps after CLK rises, Z glitches to 10 mV. Falling 110 ps after, Z is left at 0.48 V. Falling 400 ps after, Z stays at 1.2 V until precharge although D0 is 0. The window that leaves Z between levels is now about 15 ps wide. The last two are kept as tests in tests/test_bench_sim.py.
     - Built. The Liberty states the rule, the README gives the SDC line, and tests/test_sta.py shows that OpenSTA reports the flip-flop case only with that line (row 12).
   * - 3
     - 13
     - ``make char`` at tt, ss and ff, and the planted-pin test at tt.
     - Built. The counts and the confirmation rule are in doc/liberty.rst.
   * - 4
     - 14
     - The block is routed, and the flow's final report at typ gives a worst hold slack of 0.153 ns and a worst setup slack of 0 ns (CI run at e8ca7a4), where the output latches borrow time. These come from the flow's own timing, not from a sign-off with extracted wires at three corners.
     - Open as library:review:block_timing.
