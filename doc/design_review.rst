Design review
=============

This table follows each finding of the "Design review of the wikeep architecture" and each case of issue 5 to the fix we took and to the test or run that covers it.
A finding that nothing covers yet names the row of signoff/pending that keeps it open.

Findings of the design review
-----------------------------

At this landing we have the row template and wikeep_dmux16_conv_1 (schematic, layout, LEF and a Verilog model without delays).
signoff's drawn checks (drc, abutment, lvs, pex, lef and original) run on that cell, and lvs catches two planted layout faults.
No bench, Liberty, characteriser, conditional or variable-threshold cell or routed block is built yet, so most findings below are still open.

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
     - The held UGNM (CLK high for 1 us) is the binding noise figure, and the keeper study sizes on it. The survey's 500 MHz UGNM stays as a second binding row.
     - No test yet, because no bench is built. Open as wikeep:spec:dmux16_conv_ugnm and wikeep:spec:dmux16_conv_ugnm_500mhz.
   * - 2
     - With PK2's enable cut, PK1 still holds DYN. At 125 C the held UGNM drops by only 30 to 50 mV, so the fault can pass the 200 mV row.
     - high
     - The conditional cell's bench also simulates the conventional cell and prints ugnm_loss_mv, bound at 10 mV because W(PK1) + W(PK2) = W(PK0).
     - No test yet, because the conditional cell is not built. Open as wikeep:spec:dmux16_cond_ugnm_loss.
   * - 3
     - The stage budgets added up to 41 minutes against a stated 30. With ngspice pools on 2 cores this came to about 100 minutes against the 60-minute CI limit.
     - high
     - The budget is kept in CPU minutes, 90 at most, so 2 cores finish in about 45 minutes. CI prints the CPU time of every stage.
     - In part by .ci/run, which prints the CPU time of each stage. No budget report from a measured run exists yet, and the Liberty and block stages that hold most of the budget are open as wikeep:liberty and wikeep:routed.
   * - 4
     - Per-pin 2 by 2 setup tables with an 8-step bisection came to about 8,000 ngspice runs per corner for the nine cells.
     - high
     - Each setup search starts from its neighbour's result in a five-step window, and every sweep runs in one ngspice process. The budget is 400 runs per 16-input cell and corner, with Liberty at tt and ss only in the first release.
     - No test yet, because the characteriser is not built. Open as wikeep:liberty. Issue 5 case 3 shows that the planned tables still exceed this budget.
   * - 5
     - With D1 to D15 at 1, precharge through the selected leg charges the foot and fifteen inner nodes, so evaluation is slower than in the survey's delay vector. Liberty and the T_keeper margin taken at that vector are optimistic.
     - high
     - Liberty delays and the T_keeper margin use the slowest of a fixed list of side states. The spec rows keep the survey's vectors.
     - No test yet, because neither Liberty nor a cell with CLKD_N is built. Open as wikeep:arcs and wikeep:spec:dmux16_cond_tkeeper.
   * - 6
     - Metal2 tracks lie at a 0.42 um pitch while cells sit on 0.48 um sites, so a pin on a 0.48 um grid would be on a track in only one placement of seven.
     - medium
     - Pins are Metal1 bars at least 0.65 um long in x, staggered in y.
     - tests/test_lef.py reads each LEF and checks that a whole Via1 lands on a Metal2 track at all seven placement phases. The routed block will show it in a real route and is open as wikeep:routed.
   * - 7
     - delay_ratio binds from the first bench on, but the static reference tree was planned for a later step, so the first bench would print no ratio.
     - medium
     - The reference tree is part of the first bench and is simulated once per corner, apart from the searches.
     - No test yet, because no bench is built. Open as wikeep:spec:dmux16_conv_delay_ratio.
   * - 8
     - Two variable-threshold cells mirrored across a shared VSS rail put their islands 0.78 um apart against the 1.8 um of NW.b1, and no island position in the 0.39 to 1.59 um band clears the mirrored copy.
     - high
     - The cell is declared SYMMETRY Y only, so it is placed only in unflipped rows, and its island keeps 2.04 um from each side edge. The fallback is a double-height cell.
     - No test yet, because the cell is not built. The DRC stacking case and the block's placement are open as library:cell:wikeep_dmux16_vt_1 and wikeep:routed.
   * - 9
     - Energy counted VDD only. The clock charge of the footer and precharge gates (about 26 fJ a cycle at 1.2 V) was left out, which flattered every domino cell.
     - medium
     - Energy counts every source in the bench and adds one eighth of the delay cell for cells with CLKD_N. A hand check compares the result with the CLK pin's charge times VDD.
     - No test yet, because no bench is built. Open as library:bench:dmux16_conv (the energy rows are stretch goals, printed once the bench exists).
   * - 10
     - A 100 um core (10,000 um2) cannot hold the latches alone, which take about 16,300 um2.
     - medium
     - The core is about 180 um square in a die of about 220 um, and the latch resets are tied with sg13g2_tiehi.
     - No test yet, because the routed block is not built. Open as wikeep:routed.

Issue 5
-------

Issue 5 lists four cases found by reading the plan and the specification.
Each of them holds for the plan as written, and each concerns a part that is not built at this landing.
We therefore ran no simulation for them.
The rule in the last column goes into the description of that part, and the case stays on the pending list until the part is built and the case is run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 36 22

   * - No.
     - Case
     - Holds for the plan
     - Adopted
     - Status
   * - 1
     - tkeeper_margin_ps is defined with the delay vector, while the rows dmux16_cond_tkeeper and dmux16_vt_tkeeper ask for the slowest side state. The bench can print a positive margin while the keeper switches on during a slower evaluation.
     - yes
     - tkeeper_margin_ps is the least margin over the characteriser's fixed list of side states (all other inputs 0, all unselected D at 1, the selected leg at each end of the cell), for both cells that use CLKD_N.
     - Not built yet, open as library:review:tkeeper_side_states.
   * - 2
     - The only input constraint is setup of a falling RS or D to CLK rising. A rising-edge flip-flop that drops D0 while CLK is high leaves Z wrong for that cycle, yet timing analysis checks the fall against the next rising edge and reports positive slack.
     - yes
     - Liberty and the Verilog model get a constraint that forbids a falling RS or D while CLK is high (a non-sequential hold-like check from CLK rising through CLK falling, or an equivalent). A test shows that OpenROAD's timing analysis reports a rising-edge flip-flop driving D0.
     - Not built yet, open as library:review:falling_input_check.
   * - 3
     - Full tables on all 32 RS and D pins take 953 runs per 16-input cell and corner against the 400 budgeted. Over nine cells and two corners this can push CI past its 60-minute limit.
     - yes
     - RS and D are characterised fully on the two end legs only, and the worst value serves every leg. Each other pin is confirmed with one delay run and one setup run, and the run budget is recomputed.
     - Not built yet, open as library:review:end_leg_tables.
   * - 4
     - No check reads the routed block's setup or hold slack. When CLK falls, Z precharges to 0 while the output latch may still be open, so clock skew can make the latch store 0 and the block would still pass.
     - yes
     - CI fails on any setup or hold violation or unconstrained endpoint in the routed block's timing report with extracted wires, including the path from CLK falling through Z to the output latch.
     - Not built yet, open as library:review:block_timing.
