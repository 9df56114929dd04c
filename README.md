# wikeep

wikeep is a library of footed domino cells for IHP SG13G2. Its main cells are 16-input multiplexers (Z = RS0&D0 | ... | RS15&D15 while CLK is high, Z = 0 in precharge) built in the keeper styles of "A Survey on Leakage Control Techniques in Wide-OR Domino Circuits": conventional keeper, conditional keeper, split domino and variable-threshold keeper. Every cell sits in the kit's 3.78 um row, abuts sg13g2_stdcell, and comes with a schematic, layout, LEF, Liberty, Verilog model and datasheet.

The first cell is wikeep_dmux16_conv_1, the conventional keeper. Its bench measures noise margin, clock rate, delay, energy and leakage after extraction against a tree of five sg13g2_mux4_1 (Benches), and its Liberty at tt, ss and ff is characterised from the same extracted netlist (Liberty). wikeep_dmux16_cond_1, the conditional keeper, and wikeep_kdly_1, the keeper-time delay that drives its CLKD_N, follow the same path: bench and keeper split on their extracted netlists (Sizing study of the conventional stage, section "Keeper split of the conditional cell"), Liberty with CLKD_N driven by the delay cell, Verilog models and lanes in the routed block. wikeep_dmux16_split2_1, the split domino, has two dynamic nodes of eight legs and a NAND2 into Z. It is drawn, extracted, benched and sized (Sizing study of the conventional stage, section "Split domino"), and its Liberty takes the end legs of each node (Liberty, section "Cells with two dynamic nodes"), so all three central multiplexers have Verilog models and lanes in the routed block. The cells and views still to be built are listed in signoff/pending.

## Tools

| Tool | Used for |
|------|----------|
| Python 3.11 | the wikeep package, which describes the circuits and writes layout scripts, benches and views |
| Magic 8.3 | drawing the cells in batch mode and writing their GDS (the LEF is written from the same rectangles in Python) |
| ngspice 45 | benches and characterisation |
| KLayout | the kit's DRC deck, and the klayout Python module with which the tests read GDS |
| OpenSTA | the tests of the hold line for the domino inputs, and the check that no CLK rising launch reaches a domino input of the block |
| Verilator and Icarus Verilog | the tests of the Verilog models |
| OpenROAD flow scripts | the routed test block busmux (`make block`), found through $FLOW_HOME |
| signoff | the machine's sign-off command, which is not part of this repository |

The kit is found under $PDK_ROOT (ihp-sg13g2).

## Getting started

On a fresh machine exactly two commands are needed:

```
make
make test
```

`make` is the main job. It creates the virtual environment in .venv if it is missing, builds and extracts every cell, characterises its Liberty, places and routes the test block and runs signoff on the whole library. `make test` runs the project's own tests.

| Target | Action |
|--------|--------|
| all | char, block, then signoff (the default) |
| cells | `python -m wikeep.build`, which draws every cell and writes its views into build/ |
| views | the same, then copies the schematic, LEF and Verilog over the committed ones in views/ (signoff's rebuilt check compares the two) |
| extract | cells, then `signoff extract`, which writes build/extracted/CELL.spice for every cell and for the reference sg13g2_mux4_1 |
| char | extract, then `python -m wikeep.characterize`, which writes the Liberty of tt, ss and ff into build/views/lib (signoff's rebuilt check compares it with views/lib) |
| lib | extract, then the characteriser and the view build with `--commit`, which refresh views/lib and the Verilog models whose path delays come from the typ Liberty |
| block | cells, then `python -m wikeep.block` (the block's netlist into build/block), the OpenROAD flow from scratch into build/block/flow, and `python -m wikeep.block --report`, which prints the flow's figures and fails if a CLK rising launch reaches a domino input of the final netlist or the CLK fall leaves one untimed |
| bench | extract, then `python -m wikeep.bench B --corner C` for the benches dmux16_conv, dmux16_cond, dmux16_split2 and kdly at tt, ss and fs, outside signoff |
| study | `python -m wikeep.study`, the sizing study of wikeep_dmux16_conv_1 on extracted netlists, which rewrites doc/study_conv16.rst (doc/study.rst) |
| split | `python -m wikeep.split`, the keeper split study of wikeep_dmux16_cond_1 and the T_keeper of wikeep_kdly_1 on extracted netlists, which rewrites doc/study_cond16.rst |
| study_split2 | `python -m wikeep.study_split2`, the sizing study of wikeep_dmux16_split2_1 on extracted netlists, which rewrites doc/study_split2.rst; `--bounds` times the cell of make extract with its feet joined or its keepers taken out |
| walk | `python -m wikeep.config`, which writes build/walk/wikeep_walk.toml (the library's configuration with each multiplexer's input walk), then `signoff run` of its logic and arcs checks; about 3 CPU hours, so CI leaves it out (Liberty, section "signoff's draws and the walk"). `make walk WALK_CELLS=name` walks one cell and its delay cell |
| signoff | `signoff run signoff/wikeep.toml`, which fails when signoff fails |
| test | extract, then `pytest -q tests` (the bench and characteriser tests simulate the extracted netlists, and the run-count test reads the summaries of `make char`) |
| clean | removes build/ |

## Sign-off

A library state is signed off only when `signoff run signoff/wikeep.toml` ends with the line SIGNOFF PASS. SIGNOFF OPEN means that every failure is listed, with its reason, in signoff/pending. Rows keyed `library:...` are our own. They name the cells, benches and planted faults of the specification that are not built yet, and the review rules adopted for parts still to come, so that the one list holds everything that is unmet.

## Repository layout

| Path | Contents |
|------|----------|
| wikeep/ | the Python package: row template, circuits (cells/), layout (the domino stage generator in layout/dmux.py, the split stage in layout/split.py and its four-node form in layout/split4.py, the delay line in layout/kdly.py), ngspice runs and waveforms (spice/), benches (bench.py), the sizing study (study.py), the keeper split study of the conditional cell (split.py), the sizing study of the split domino (study_split2.py), the characteriser (characterize.py), the input walk for signoff (vectors.py) and signoff's generated configuration entries (config.py), the Liberty writer (liberty.py, with its jinja2 template in templates/) and view writers |
| views/ | committed generated views (spice/, lef/, lib/, verilog/) |
| signoff/ | wikeep.toml, the locked wikeep.limits.toml and pending |
| block/busmux/ | the routed test block: its generated netlist, SDC and flow configuration |
| tests/ | pytest tests, with cases/ (inputs we write), fixtures/ (files taken from elsewhere) and faults/ (deliberate-bug patches) |
| doc/ | design review, benches, sizing study, Liberty and CI budget |

## Using the cells in a block

The Liberty files in views/lib follow the kit's names (wikeep_typ_1p20V_25C.lib and so on), and views/verilog holds a simulation model of each cell. Two rules hold for every multiplexer.

- RS is one-hot. At most one RS may be high at any time, and the tables are taken under that rule.
- RS and D may rise while CLK is high, but must not fall until CLK has fallen, because the dynamic node cannot recover before the next precharge. The Liberty states this as a hold_falling constraint of 0 on every RS and D, which is a rule, not a measurement.

The setup of a falling RS or D before CLK rises is negative (about -30 ps at tt with sharp edges), so an input may fall just after CLK rises.

### The conditional cell and its delay cell

wikeep_dmux16_cond_1 takes a third input, CLKD_N, which must come from a wikeep_kdly_1 whose CLK is on the same clock net as the cell's own CLK. One delay cell serves at most eight conditional cells, and the wire from its CLKD_N to their pins must stay within its max_capacitance of 0.065 pF (eight pins and about 300 um of route). CLKD_N has no timing arc in the conditional cell's Liberty, because its tables were taken with the delay cell in place, so this rule stands where an arc would. The delay cell's arcs are edge arcs from CLK, a clock pin, so the clock tree balances its CLK with the lanes it serves. Mark the CLKD_N nets dont_touch, so that the flow does not buffer them, and keep each delay cell near its cells.

### The hold line in the SDC

OpenSTA checks hold_falling against the CLK fall at or before the launching edge. A path launched at a CLK rise, such as a rising-edge flip-flop driving D0, is then checked against the fall before it and passes with about 1 ns of slack, while the cell holds a stale Z. Wherever a CLK rising launch can reach an RS or D pin, add this line for those pins, which moves the check to the CLK fall after the launch:

```
# RS and D must not fall while CLK is high, so check them against the CLK fall after a rising launch
set_multicycle_path -hold -1 -rise_from [get_clocks CLK] -to [get_pins {lane*/RS* lane*/D*}]
```

With it, the flip-flop shows a hold violation of about -0.83 ns at typ, and a latch that is transparent while CLK is low (sg13g2_dllrq_1) still meets every check (tests/test_sta.py). Leave the line out of a design whose domino inputs are all launched at CLK fall (latches transparent while CLK is low, or the Z of another domino cell), because an exception that matches no path fails signoff's timing audit. `report_checks -rise_from [get_clocks CLK] -to` those pins then finds no path.

### The Verilog model

The model precharges Z to 0 while CLK is low, sets it once a selected leg is on while CLK is high, and keeps it set until CLK falls. It raises $error when an RS or D falls while CLK is high, or when two RS are high while CLK is high, and leaves Z as evaluated. An x would not do here, because Verilator reads x as 0. The checks sit inside `ifndef SYNTHESIS`. The specify block takes its delays, setups and holds from the typ Liberty at 0.174 ns and 0.039 pF. A setup is written as a negative $setup limit, since the input may fall after CLK rises.

The conditional cell's model also raises $error when CLKD_N does not fall while CLK is high or does not rise while CLK is low, so a block whose delay line is broken, tied off or left open fails its simulation. The first cycle after time 0 is not checked. wikeep_kdly_1's model is CLKD_N = ~CLK with the two path delays of its typ Liberty. With path delays applied, a clock whose high phase is shorter than T_keeper (0.51 ns at tt) raises the error, as the circuit would lose its keeper's second half.

### In the OpenROAD flow

The cells go into the OpenROAD flow scripts through the platform's lists, and each of them must also be listed in DONT_USE_CELLS:

```
export ADDITIONAL_LEFS += $(WIKEEP)/views/lef/wikeep_dmux16_conv_1.lef
export ADDITIONAL_TYP_LIBS += $(WIKEEP)/views/lib/wikeep_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS += $(WIKEEP)/views/lib/wikeep_slow_1p08V_125C.lib
export ADDITIONAL_FAST_LIBS += $(WIKEEP)/views/lib/wikeep_fast_1p32V_m40C.lib
export ADDITIONAL_GDS += $(WIKEEP)/build/gds/wikeep_dmux16_conv_1.gds
export DONT_USE_CELLS += wikeep_dmux16_conv_1
```

No synthesis tool picks a domino cell by itself, so the netlist instantiates the cells by name, with CLK on the clock. The dont-use entry keeps them out of ABC, which builds a truth table for every Liberty cell it reads. A probe made while the block was planned measured about 24 GB of memory for the 33 inputs of wikeep_dmux16_conv_1, against 41 MB for the whole synthesis with the entry.

Each LEF pin carries the kit's antenna statements (ANTENNAGATEAREA on the inputs, ANTENNADIFFAREA on Z), computed from the drawn rectangles, so the router's antenna repair sees our gates.

OpenSTA's report_power is slow on the 16-input function. A run of OpenSTA 3.1.0 at typ on tests/cases/d0_driver.v spent 1.1 s in report_power for its one wikeep_dmux16_conv_1 instance, 0.63 s of it with the leakage conditions taken out of a copy of the Liberty. A block with many lanes should expect about a second per instance, which is why the busmux flow reports power only in its final report.

block/busmux is a routed example (doc/block.rst).

The timing of the cells is described in doc/liberty.rst.
