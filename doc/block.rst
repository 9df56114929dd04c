The routed block
================

busmux is a 32-bit, 16-way bus multiplexer that we place and route with the library's cells on every landing, so that a cell's pin plan and abstract meet a real router as soon as the cell is drawn.
Its 512 data inputs (DIN) and 16 one-hot selects (SEL) are held by latches that are transparent while CLK is low.
While CLK is high the 32 lanes evaluate, and each lane's Z is captured by a latch that is transparent while CLK is high.
Every RS and D is therefore launched at the CLK fall that opens its latch, which meets the monotonic-input rule of the Liberty by construction.

``python -m wikeep.block`` writes the structural netlist from the cell list of signoff/wikeep.toml.
It deals the 32 lanes round the list's lane cells, so a new 16-input cell gets lanes without editing the netlist, and it stops with an error on a cell for which it has no lane plan yet (the narrower multiplexers need the dor8 trees).
The lanes of the conditional cell are grouped eight at a time in lane order, and each group gets a wikeep_kdly_1 of its own (kdly_0 and kdly_1), whose CLK is on the block's CLK and whose CLKD_N net (clkd_n_0, clkd_n_1) goes to the eight lanes alone.
A list with the conditional cell and no delay cell is an error.
The committed copy is block/busmux/busmux.v, and signoff's rebuilt check compares it with the one that ``make block`` writes into build/block.

.. list-table::
   :header-rows: 1

   * - Instances
     - Cell
     - Count
   * - select latches
     - sg13g2_dllrq_1 (GATE_N on CLK, RESET_B tied high)
     - 16
   * - data latches
     - sg13g2_dllrq_1
     - 512
   * - lanes 0, 3, ..., 30
     - wikeep_dmux16_conv_1
     - 11
   * - lanes 1, 4, ..., 31
     - wikeep_dmux16_cond_1
     - 11
   * - lanes 2, 5, ..., 29
     - wikeep_dmux16_split2_1
     - 10
   * - keeper-time delay cells
     - wikeep_kdly_1 (kdly_0 for the first eight conditional lanes, kdly_1 for the last three)
     - 2
   * - output latches
     - sg13g2_dlhq_1 (GATE on CLK)
     - 32

The tie-offs are constants in the netlist, and the flow turns them into one sg13g2_tiehi for each latch.

Flow
----

``make block`` runs the OpenROAD flow scripts in $FLOW_HOME on the ihp-sg13g2 platform from scratch into build/block/flow, with block/busmux/config.mk.
Our committed LEF and Liberty (typ, slow and fast) and the GDS of ``make cells`` are added through the platform's ADDITIONAL lists.
Our cells are in DONT_USE_CELLS, so that ABC does not build their truth tables.
The platform's tapcell script only cuts rows, because the kit's cells and ours carry their own ties.
FILL_CELLS holds sg13g2_fill_1 and sg13g2_fill_2 only, with no decap cells.
The die is 254 um square and the core 20 um inside it, and the clock is 500 MHz (block/busmux/busmux.sdc).
The placer keeps the platform's target density of 0.65.
A hook before the floorplan (block/busmux/dont_touch.tcl) marks every CLKD_N net dont_touch, so that no repair step buffers or resizes it, because either would move T_keeper off the delay cell's tables.
The final report reads the flags back.
The flow's own ``make lvs`` is not used, since it fails as installed.

The stages skip their metrics reports and only the final report runs them, because report_power spends about 30 s of CPU on this block.
OpenSTA takes about 1 s to propagate activity through each 16-input lane, half of it for the leakage conditions and half for the function.

After the flow, ``python -m wikeep.block --report`` prints the CPU time of every step, the final report's figures and the antenna check of the routed wires.
It also runs OpenSTA at typ on the final netlist and fails if ``report_checks -rise_from [get_clocks CLK]`` finds any path to an RS or D pin, or if the CLK fall does not reach all 1,024 of them with a setup and a hold check (so that an unconstrained netlist cannot pass).
The SDC leaves out the hold multicycle line of the README for that reason, because an exception that matches no path fails the timing sign-off.
tests/test_block.py runs the same check on the generated netlist, and shows that a rising-edge flip-flop in place of one latch is found.

Two checks guard the delay cells.
Each CLKD_N net's routed capacitance, its wire from the flow's SPEF and its pins from the Liberty, must stay within the delay cell's max_capacitance of 0.065 pF, because T_keeper beyond it is off the tables.
And each delay cell's CLK must arrive within 107.1 ps of every one of its lanes' CLK, on both edges, in OpenSTA at typ with the parasitics read.
That limit is the least tkeeper_margin of the conditional cell at tt (bench dmux16_cond in the CI run at e6697b0), since a delay cell whose clock comes early by more than that lets PK2 turn on during an evaluation.
The delay cell's arcs are edge arcs from a clock pin, so TritonCTS balances its CLK with the lanes'.
The report runs OpenSTA on a netlist that the final report writes with the antenna diodes kept, because the SPEF names them.

Results
-------

The figures below were read by ``python -m wikeep.block --report`` in the block stage of ``bash .ci/run`` on a fresh clone of commit 03d5144, where the flow used the 8 threads of the development machine. The last column gives the block before the split lanes, from the same stage at fdb6dd2 (16 conventional and 16 conditional lanes).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - At fdb6dd2
   * - instances (fill cells left out)
     - 1,820
     - 1,825
   * - instance area
     - 30,085 um2, and 4,216 fill cells take the other 14,323 um2 of the core
     - 29,872 um2
   * - utilisation of the core
     - 0.677
     - 0.673
   * - worst setup slack at typ
     - 0.00 ns (the output latches borrow time)
     - 0.00 ns
   * - worst hold slack at typ
     - 0.158 ns
     - 0.158 ns
   * - antenna violations after routing
     - 0
     - 0
   * - domino inputs timed from the CLK fall
     - 1,024, and none from a CLK rise
     - the same
   * - detailed-route violations after each pass
     - 1,134, 461, 485, 46 and 0
     - 1,127, 525, 550, 63 and 0
   * - clkd_n_0 (lanes 1 to 22, every third)
     - 196.2 um routed, 41.7 fF (31.9 fF wire and 9.8 fF pins) of 65 fF
     - 173.5 um, 34.2 fF (eight odd lanes)
   * - clkd_n_1 (lanes 25, 28 and 31)
     - 39.9 um routed, 8.2 fF (4.5 fF wire and 3.7 fF pins) of 65 fF
     - 296.5 um, 49.1 fF (eight odd lanes)
   * - delay cell CLK against its lanes' CLK
     - at most 21.7 ps (kdly_0) and 17.7 ps (kdly_1) of 107.1 ps
     - 31.6 and 20.4 ps
   * - flow CPU
     - 699 s, of which 458 s detailed routing and 178 s global routing
     - 440 s

Both delay cells' CLK arrive with their lanes' (about 0.3 ns after the clock port), so the clock tree took them as sinks.
The placer alone kept both CLKD_N nets within max_capacitance, and the SPEF shows each net with exactly its delay cell and its lanes (eight and three), so nothing was buffered.
The flow's CPU time rose from 440 to 699 s although the router met fewer violations, and global routing alone went from 66 to 178 s. The same netlist of 16 and 16 lanes took from 396 to 787 CPU s for the whole block stage in CI runs on different days, so the machine's speed moves this figure more than the split lanes do.
signoff's routed check passed on this layout (DRC, LVS, and every row cell used, the split cell included) in 151.7 s of the same run.
The block's timing, antennas and density are left to its own sign-off, which is not written yet.

The core was 180 um square for the first block, which took 0.936 of it (the flow's instance area leaves fill out; the report once took the fill away a second time and printed 0.87).
With the conditional lanes and the delay cells it was 0.86 full at placement, and the legaliser left two latches unplaced after clock tree synthesis.
The core is now 214 um square, sized for about 65 % with the cells the flow adds: a tie cell for each of the 528 latch resets, a buffer on each of the 560 signal ports and more on the fanout of the selects, and the clock tree.
At that size the detailed router needs five passes instead of six and 225 CPU s instead of 690.

The runs below were made on the 180 um core, before the conditional lanes.
The detailed router's pin access runs twice, once for global routing and once for detailed routing, on 282 distinct placements of cells on the track grid.
A single-thread pin access on the database after clock tree synthesis took 129 s, and 99 s with the lanes removed, so the kit's cells in their seven phases against the Metal2 pitch take most of it.
A run with a DRC report after every detailed-route pass (four threads) had 2,218 violations after the first pass.
Of those, 352 lay inside the footprints of the lanes, 0.135 per um2 against 0.037 per um2 over the data latches.
The lanes' Metal2 pin landings are therefore the densest spot of the block, as a probe of eight lanes had found, but the router clears them by the sixth pass.
