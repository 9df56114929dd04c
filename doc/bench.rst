Benches
=======

Each domino cell has one bench, a Python command that signoff runs once per corner as a [[bench]] (``python3 -m wikeep.bench dmux16_conv``).
signoff extracts the cell and its reference (``cell = ["wikeep_dmux16_conv_1", "sg13g2_mux4_1"]``), writes the corner's model header, and hands both over in $SIGNOFF_HEADER and $SIGNOFF_NETLIST.
The bench builds its own ngspice decks around them, runs each deck in a folder of its own under $SIGNOFF_DIR, and prints its figures as ``name = value``.
The same command runs outside signoff on the netlists of ``make extract`` with ``--corner tt`` (``make bench`` runs tt, ss and fs).
With ``--netlist FILE``, which can be repeated, the cells that the file defines are taken from it instead of build/extracted, for example a schematic netlist while the layout is still being drawn.

Every ngspice run is single-threaded (``set num_threads=1``), and at most one run per core is active at a time.
The searches run side by side, each one run after another, so the wall time is set by the longest search.
The searches are limited by step counts, never by time.

Conditions
----------

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Condition
     - Value
   * - Clock
     - 500 MHz, 50 % duty, starting low. Rising edge k has its 50 % point at (k - 1/2) T and falling edge k at k T, so cycle k is a precharge followed by an evaluation.
   * - Edges
     - 50 ps linear ramps, rail to rail, on every input
   * - Load on Z
     - the gate of one sg13_lv_nmos, W = 20 um, L = 0.13 um, with source, drain and bulk on VSS
   * - Delay vector
     - RS0 = D0 = 1, every other input 0
   * - Noise vector
     - every RS at the DC level Vn, every D at 1
   * - Side states
     - the selected leg at 0 and at 15, with every other input 0 or every unselected D at 1
   * - Integration
     - Gear, gmin 1 fS, 10 ps maximum step at 500 MHz and 5 ns in the 1 us held evaluation

We use Gear integration because the trapezoidal rule rings in the source currents (a step-to-step swing of about 280 nA in the held supply current at tt), and the energy count below adds the positive part of each source's current, where ringing would count as charge.
On the first drawing the bench's 10 ps step read the evaluation delay at tt 1.1 ps shorter than a 1 ps step.
We use gmin 1 fS instead of ngspice's 1 pS because, at fs, a held leg's inner node stalled the step control (timestep too small) in one point of the sizing study.

Figures
-------

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - How it is taken
   * - ugnm_mv
     - Held evaluation (one precharge, then CLK high for 1 us) with the noise vector. Vn is scanned upwards from 50 mV in 100 mV steps until the peak of Z reaches Vn, then the bracket is halved seven times. The lower end of the last bracket is printed, and 0 when the peak reaches Vn already at 50 mV.
   * - ugnm_500mhz_mv
     - The same search with the peak of Z taken in the third evaluation at 500 MHz, from the third rising edge to the fourth.
   * - evaluates_500mhz
     - 1 when, in four cycles at 500 MHz, the delay vector takes Z above 0.9 VDD before each falling edge starts, Z is below 0.1 VDD and DYN above 0.9 VDD when the next rising edge starts, and a second copy of the cell with the noise vector at Vn = 0 keeps Z below 0.1 VDD throughout.
   * - fmax_mhz
     - The same test, by bisection on the period between 0.2 ns and 4 ns in ten steps. The shortest period that passed is printed as a rate.
   * - delay_ps, precharge_ps, z90_ps
     - CLK rising to Z at 50 % and at 90 %, and CLK falling to Z at 50 %, delay vector, cycle 3.
   * - slowest_delay_ps, slowest_z90_ps
     - The same for the slowest of the side states.
   * - energy_fj
     - Energy per cycle over cycles 3 to 6, delay vector, load included: the energy drawn from VDD plus VDD times the charge that each clock and input source gives out while it drives high.
   * - energy_idle_fj
     - The same with every RS at 0.
   * - clock_energy_fj
     - The clock's share of energy_fj.
   * - leakage_nw
     - VDD power at the operating point with CLK high, every D at 1, every RS at 0 and DYN held high by the cell.
   * - dyn_hold_ratio
     - DYN over VDD in that state.
   * - ref_delay_rise_ps, ref_delay_fall_ps, ref_energy_fj, ref_leakage_nw
     - The reference, a 16:1 tree of five sg13g2_mux4_1 with binary selects, from A0 of the first level to X. D0 toggles once per cycle, so X makes one edge per cycle.
   * - delay_ratio, energy_ratio, leakage_ratio
     - The cell's delay, energy and leakage over the reference's. The reference's delay is the slower of its rising and falling delays.

A source's outgoing charge counts only while it drives high (its voltage rising, or flat above VDD/2).
A real driver that holds an input at 0 supplies any charge the cell draws from that pin from VSS, not VDD.
At tt the fifteen unselected RS sources, held at 0, give out about 0.73 fC each per cycle through their gate-to-DYN overlap as DYN falls, which would add about 13 fJ to energy_fj if every outgoing charge were counted.

The leakage of the reference is its worst state.
One sg13g2_mux4_1 is solved in all 64 input states at once.
The tree's worst state then follows from those, because the four first-level cells share their selects, and each of them can take its leakiest data for the output bit that the second level sees.
A cell that cannot keep DYN above 0.9 VDD in the leakage state has no leakage_nw, and the bench prints the reason instead.

Cells with CLKD_N
-----------------

A cell with a CLKD_N pin (wikeep_dmux16_cond_1, bench dmux16_cond) is simulated with a wikeep_kdly_1 of its own, clocked from the same CLK, as a block connects them.
The delay cell is powered from a copy of VDD and clocked from a copy of CLK, both voltage-controlled sources of gain 1 (``ekd_a_vdd kd_a_vdd 0 vdd 0 1``), so vvdd and vclk carry only the current of the cell under test.
Each delay cell drives only its own cell's CLKD_N pin, which is the least load and gives the shortest T_keeper that the cell can see in a block.
The bench's cell list is ``["wikeep_dmux16_cond_1", "wikeep_kdly_1", "wikeep_dmux16_conv_1", "sg13g2_mux4_1"]``.

The bench prints every figure of the conventional bench under the same name, and these:

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - How it is taken
   * - tkeeper_ps
     - CLK rising (50 %) to CLKD_N falling (50 %), delay vector, cycle 3.
   * - tkeeper_margin_ps
     - T_keeper minus CLK rising to Z at 90 %, both taken in the same run, in each side state. The least is printed, and a note names its state.
   * - conv_ugnm_mv
     - The held UGNM of wikeep_dmux16_conv_1, searched in the same bench run at the same corner.
   * - ugnm_loss_mv
     - conv_ugnm_mv minus this cell's ugnm_mv. It is negative when the conditional keeper holds better.
   * - kdly_share_fj
     - One eighth of the energy per cycle of a second wikeep_kdly_1 that drives max_capacitance (65 fF) in the delay-vector run. It is counted from the branch currents of that delay cell's own VDD and CLK copies, the same way energy_fj counts vvdd and vclk. energy_fj and energy_idle_fj include the share, and energy_ratio is taken on the total.

The conditional keeper's leakage state needs nodesets on KB, KX and KG as well as on DYN.
With DYN alone, ngspice went through gmin stepping and solved the discharged state.
ngspice only warns about a nodeset on a net that it does not know, so the bench fails on that warning.
The companion's UGNM search adds about 12 held runs, and the bench makes about 55 runs a corner.

Cells with two dynamic nodes
----------------------------

The split cell (wikeep_dmux16_split2_1, bench dmux16_split2) has legs 0 to 7 on DYN0 and legs 8 to 15 on DYN1, and a NAND2 of the two nodes drives Z.
Its bench prints every figure of the conventional bench under the same name, with three differences.

- The side states take the selected leg at each end of each node's legs, so leg0, leg7, leg8 and leg15, each with the other D at 0 and at 1.
  A leg's node decides which NAND2 input it drives, and the NMOS next to Z is on DYN1.
  The bench fails before it runs anything when its list misses one of these states.
- The operation check asks both nodes to be back above 0.9 VDD before the next rising edge, and the leakage run sets both nodes high with nodesets.
- dyn_hold_ratio is the lower of DYN0 and DYN1 over VDD. Our row dmux16_split2_dyn_hold asks at least 0.9, as for the conventional cell.

Both keepers take Z as their gate, so when the noise level nears the UGNM in a held run, DYN, Z and the keepers let go together in one regenerative step.
At fs in one point of the sizing study that step stalled ngspice's step control (timestep too small).
A held run that stops on that message is run once more with the time step bounded to 0.5 ns, with which the same deck went through.
Any other error of the run still fails the bench.

Delay cell
----------

The kdly bench (cell list ``["wikeep_kdly_1"]``) runs the delay cell for six cycles at 500 MHz with 65 fF on CLKD_N, its max_capacitance of eight CLKD_N pins and about 300 um of wire.
A second copy on its own VDD and CLK copies runs beside it with nothing on CLKD_N, so one run a corner gives both loads.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - How it is taken
   * - tkeeper_ps
     - CLK rising (50 %) to CLKD_N falling (50 %) at 65 fF, cycle 3.
   * - recovery_ps
     - CLK falling (50 %) to CLKD_N rising through 90 % at 65 fF, cycle 3.
   * - energy_fj, clock_energy_fj
     - Energy per cycle over cycles 3 to 6 at 65 fF and the clock's share of it, counted as for the multiplexers.
   * - tkeeper_noload_ps, recovery_noload_ps
     - The same times with nothing on CLKD_N.

The bench fails when CLKD_N does not fall before the next rising edge or does not reach 90 % before the next falling edge.

Results
-------

The figures below were printed by the bench in ``signoff run signoff/wikeep.toml`` at commit 694c2bf, on the cell as sized by the study (doc/study.rst).

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14

   * - Figure
     - tt
     - ss
     - fs
   * - ugnm_mv
     - 387.5
     - 346.1
     - 262.5
   * - ugnm_500mhz_mv
     - 422.7
     - 409.4
     - 303.9
   * - evaluates_500mhz
     - 1
     - 1
     - 1
   * - fmax_mhz
     - 1010
     - 654
     - 1066
   * - delay_ps
     - 180.7
     - 288.0
     - 161.9
   * - precharge_ps
     - 362.0
     - 571.5
     - 335.0
   * - slowest_delay_ps
     - 186.1
     - 292.2
     - 167.5
   * - z90_ps
     - 258.9
     - 402.1
     - 242.3
   * - slowest_z90_ps
     - 264.4
     - 406.5
     - 247.9
   * - delay_ratio
     - 0.383
     - 0.385
     - 0.389
   * - energy_fj
     - 127.7
     - 99.5
     - 161.2
   * - energy_idle_fj
     - 13.0
     - 10.0
     - 16.3
   * - clock_energy_fj
     - 15.9
     - 12.1
     - 20.3
   * - energy_ratio
     - 2.40
     - 2.38
     - 2.40
   * - leakage_nw
     - 0.61
     - 4.04
     - 74.5
   * - leakage_ratio
     - 0.287
     - 0.246
     - 0.702
   * - ref_delay_rise_ps
     - 395.1
     - 636.8
     - 357.8
   * - ref_delay_fall_ps
     - 471.6
     - 747.6
     - 416.6
   * - ref_energy_fj
     - 53.2
     - 41.9
     - 67.1
   * - ref_leakage_nw
     - 2.12
     - 16.4
     - 106.2
   * - runs
     - 43
     - 42
     - 41
   * - CPU seconds
     - 33.0
     - 35.7
     - 33.0

Every binding row passes.
delay_ps and slowest_delay_ps are taken in a running clock at 500 MHz, as the survey measures, so FOOT and the inner nodes have precharged for 1 ns before the measured edge.
The Liberty's evaluation tables start from a settled precharge instead, as a block with a stopped clock sees (doc/liberty.rst, "Precharge history").
In the slowest side state at tt that reads 7 % slower than after a 1 ns precharge, so the bench's delays lie below the table at the same slew and load.
The delay goal (0.3), the energy goal (1.5) and the area goal (20.64 um against 22.08 um drawn) are missed, and are listed in signoff/pending.
Against the reference's rising delay alone, the delay ratio at tt would be 0.457.

The conditional cell and the delay cell were run in ``signoff run signoff/wikeep.toml`` by ``bash .ci/run`` on a fresh clone at commit e6697b0, with the split that the keeper split study picked (doc/study.rst).
In the same run the conventional cell printed every figure of the table above unchanged.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14

   * - Figure
     - tt
     - ss
     - fs
   * - ugnm_mv
     - 392.2
     - 346.1
     - 264.8
   * - conv_ugnm_mv
     - 387.5
     - 346.1
     - 262.5
   * - ugnm_loss_mv
     - -4.7
     - 0.0
     - -2.3
   * - ugnm_500mhz_mv
     - 420.3
     - 404.7
     - 300.0
   * - evaluates_500mhz
     - 1
     - 1
     - 1
   * - fmax_mhz
     - 995
     - 640
     - 1049
   * - delay_ps
     - 183.8
     - 292.7
     - 164.8
   * - precharge_ps
     - 370.5
     - 585.8
     - 342.7
   * - slowest_z90_ps
     - 267.4
     - 410.4
     - 250.7
   * - tkeeper_ps
     - 374.5
     - 608.6
     - 389.1
   * - tkeeper_margin_ps
     - 107.1
     - 198.1
     - 138.4
   * - delay_ratio
     - 0.390
     - 0.392
     - 0.396
   * - energy_fj
     - 145.6
     - 113.7
     - 183.3
   * - kdly_share_fj
     - 16.5
     - 13.1
     - 20.3
   * - energy_idle_fj
     - 38.4
     - 30.2
     - 47.6
   * - energy_ratio
     - 2.74
     - 2.72
     - 2.73
   * - leakage_nw
     - 0.64
     - 4.22
     - 77.4
   * - leakage_ratio
     - 0.304
     - 0.257
     - 0.728
   * - runs
     - 55
     - 53
     - 52
   * - CPU seconds
     - 41.7
     - 43.9
     - 39.3

Every binding row passes, and the least T_keeper margin comes from leg0_d1 at every corner.
The conditional cell holds as well as the conventional one, so ugnm_loss_mv is zero or negative.
Its idle energy is 38.4 fJ a cycle at tt against 13.0 fJ, because KX and KG switch in every cycle in which DYN stays high, and the delay cell's share comes on top.

The delay cell at max_capacitance (65 fF):

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14

   * - Figure
     - tt
     - ss
     - fs
   * - tkeeper_ps
     - 496.9
     - 807.0
     - 496.1
   * - recovery_ps
     - 334.3
     - 501.5
     - 326.8
   * - energy_fj
     - 131.9
     - 104.6
     - 162.6
   * - tkeeper_noload_ps
     - 370.1
     - 601.1
     - 386.0
   * - recovery_noload_ps
     - 145.2
     - 211.7
     - 135.0

kdly_tkeeper (at most 1000 ps) and our row kdly_recovery (at most 1000 ps) pass at every corner.
Of the 131.9 fJ at tt, 93.6 fJ is the load's C VDD^2 and 38.3 fJ the cell's own.

Checks of the bench
-------------------

Each kind of figure is compared once with a hand calculation or a second simulation in tests/test_bench_sim.py.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Test
     - Comparison
   * - test_capacitor_switched_from_vdd
     - 34 fF charged from VDD and emptied into VSS every cycle, against C VDD^2 within 1 %
   * - test_capacitor_on_the_clock
     - 20 fF on the CLK pin, the clock's share against C VDD^2 within 1 %
   * - test_clock_energy_against_pin_charge
     - the clock's share on the cell at tt, against ngspice's own integral of the CLK current over each high phase, within 3 %
   * - test_delay_against_dense_run
     - delay, Z at 90 % and precharge at tt against ngspice's own measurement with a 1 ps step, within 2 ps
   * - test_reference_delay_against_dense_run
     - the reference's rising and falling delays at tt, the same way
   * - test_ugnm_against_fine_sweep
     - held UGNM at fs against a sweep in 25 mV steps from 50 mV, with the peak of Z reaching Vn 1 mV above the result
   * - test_fmax_against_period_sweep
     - fmax at tt against periods 0.9, 0.97, 1.0, 1.03, 1.2 and 2 times its own
   * - test_leakage_against_held_transient
     - leakage at tt against the supply current averaged over the last 100 ns of a held evaluation, within 5 %
   * - test_reference_leakage_against_whole_tree
     - the tree's worst leakage from the 64 mux4 states, against the whole tree solved in that state, within 1 %
   * - test_keeper_time_and_z90_from_waveform
     - T_keeper and CLK to Z at 90 % of wikeep_dmux16_cond_1 at tt, recomputed with numpy from the delay-vector run's own waveform table, within 1 ps
   * - test_kdly_times_from_dense_waveform
     - tkeeper_ps and recovery_ps of the kdly bench at tt, recomputed with numpy from the waveform of the same deck run with a 1 ps step, within 1 ps

tests/test_bench.py tests the searches, thresholds and parsers on made-up waveforms, including a case just past each limit and a missing or garbled ngspice output.
