# wikeep

wikeep is a library of footed domino cells for IHP SG13G2. Its main cells are 16-input multiplexers (Z = RS0&D0 | ... | RS15&D15 while CLK is high, Z = 0 in precharge) built in the keeper styles of "A Survey on Leakage Control Techniques in Wide-OR Domino Circuits": conventional keeper, conditional keeper, split domino and variable-threshold keeper. Every cell sits in the kit's 3.78 um row, abuts sg13g2_stdcell, and comes with a schematic, layout, LEF, Liberty, Verilog model and datasheet.

The first cell is wikeep_dmux16_conv_1, the conventional keeper. Its bench measures noise margin, clock rate, delay, energy and leakage after extraction against a tree of five sg13g2_mux4_1 (doc/bench.rst), and its Liberty at tt, ss and ff is characterised from the same extracted netlist (doc/liberty.rst). The other eight cells of the library are listed in signoff/pending until they are built.

## Tools

| Tool | Used for |
|------|----------|
| Python 3.11 | the wikeep package, which describes the circuits and writes layout scripts, benches and views |
| Magic 8.3 | drawing the cells in batch mode and writing their GDS (the LEF is written from the same rectangles in Python) |
| ngspice 45 | benches and characterisation |
| KLayout | the kit's DRC deck, and the klayout Python module with which the tests read GDS |
| OpenROAD flow scripts | the routed test block, once it is added |
| signoff | the machine's sign-off command, which is not part of this repository |

The kit is found under $PDK_ROOT (ihp-sg13g2).

## Getting started

On a fresh machine exactly two commands are needed:

```
make
make test
```

`make` is the main job. It creates the virtual environment in .venv if it is missing, builds and extracts every cell, characterises its Liberty and runs signoff on the whole library. `make test` runs the project's own tests.

| Target | Action |
|--------|--------|
| all | char, then signoff (the default) |
| cells | `python -m wikeep.build`, which draws every cell and writes its views into build/ |
| views | the same, then copies the schematic, LEF and Verilog over the committed ones in views/ (signoff's rebuilt check compares the two) |
| extract | cells, then `signoff extract`, which writes build/extracted/CELL.spice for every cell and for the reference sg13g2_mux4_1 |
| char | extract, then `python -m wikeep.characterize`, which writes the Liberty of tt, ss and ff into build/views/lib (signoff's rebuilt check compares it with views/lib) |
| lib | extract, then the characteriser and the view build with `--commit`, which refresh views/lib and the Verilog models whose path delays come from the typ Liberty |
| bench | extract, then `python -m wikeep.bench dmux16_conv --corner C` at tt, ss and fs, outside signoff |
| study | `python -m wikeep.study`, the sizing study of wikeep_dmux16_conv_1 on extracted netlists, which rewrites doc/study_conv16.rst (doc/study.rst) |
| signoff | `signoff run signoff/wikeep.toml`, which fails when signoff fails |
| test | extract, then `pytest -q tests` (the bench and characteriser tests simulate the extracted netlists, and the run-count test reads the summaries of `make char`) |
| clean | removes build/ |

## Sign-off

A library state is signed off only when `signoff run signoff/wikeep.toml` ends with the line SIGNOFF PASS. SIGNOFF OPEN means that every failure is listed, with its reason, in signoff/pending. Rows keyed `library:...` are our own. They name the cells, benches and planted faults of the specification that are not built yet, and the review rules adopted for parts still to come, so that the one list holds everything that is unmet.

## Repository layout

| Path | Contents |
|------|----------|
| wikeep/ | the Python package: row template, circuits (cells/), layout, ngspice runs and waveforms (spice/), benches (bench.py), the sizing study (study.py), the characteriser (characterize.py), the Liberty writer (liberty.py, with its jinja2 template in templates/) and view writers |
| views/ | committed generated views (spice/, lef/, lib/, verilog/) |
| signoff/ | wikeep.toml, the locked wikeep.limits.toml and pending |
| tests/ | pytest tests, with cases/ (inputs we write), fixtures/ (files taken from elsewhere) and faults/ (deliberate-bug patches) |
| doc/ | design review, benches, sizing study, Liberty and CI budget |

## Using the cells in a block

The Liberty files in views/lib follow the kit's names (wikeep_typ_1p20V_25C.lib and so on). Two rules hold for every multiplexer.

- RS is one-hot. At most one RS may be high at any time, and the tables are taken under that rule.
- RS and D may rise while CLK is high, but must not fall until CLK has fallen. The Liberty states this as a hold_falling constraint of 0 on every RS and D, which is a rule, not a measurement.

The timing of the cells is described in doc/liberty.rst.
