# The machine sets PDK_ROOT. PDK is set there too (sky130A), but nothing here reads it.
export PDK_ROOT

PYTHON3 ?= python3
VENV := .venv
INSTALLED := $(VENV)/.installed
CONFIG := signoff/wikeep.toml
REFERENCE := sg13g2_mux4_1
BENCH_CORNERS := tt ss fs
BENCHES := dmux16_conv dmux16_cond dmux16_split2 kdly

# Put the venv first on PATH so that the bench commands signoff starts find our package.
IN_VENV := env PATH="$(CURDIR)/$(VENV)/bin:$$PATH" VIRTUAL_ENV="$(CURDIR)/$(VENV)"

.PHONY: all venv cells views extract char lib block bench study split study_split2 walk signoff test clean

# signoff runs only after the cells and the block are built, also under make -j
all: char
	$(MAKE) block
	$(MAKE) signoff

venv: $(INSTALLED)

$(INSTALLED): pyproject.toml
	test -x $(VENV)/bin/python || $(PYTHON3) -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir -e .
	touch $@

cells: $(INSTALLED)
	$(IN_VENV) python -m wikeep.build

# refresh the committed views after a change to a cell
views: $(INSTALLED)
	$(IN_VENV) python -m wikeep.build --commit

extract: cells
	$(IN_VENV) signoff extract $(CONFIG)
	$(IN_VENV) signoff extract $(CONFIG) $(REFERENCE)

# Liberty at tt, ss and ff into build/views/lib (signoff's rebuilt check compares it with views/lib)
char: extract
	$(IN_VENV) python -m wikeep.characterize

# refresh the committed Liberty, then the Verilog models whose delays come from it
lib: extract
	$(IN_VENV) python -m wikeep.characterize --commit
	$(IN_VENV) python -m wikeep.build --commit

# the routed busmux, from scratch, through the OpenROAD flow scripts in FLOW_HOME
BLOCK_WORK := $(CURDIR)/build/block/flow

block: cells
	test -f "$(FLOW_HOME)/Makefile" || { echo "FLOW_HOME ($(FLOW_HOME)) holds no OpenROAD flow scripts" >&2; exit 1; }
	$(IN_VENV) python -m wikeep.block
	rm -rf $(BLOCK_WORK)
	$(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/block/busmux/config.mk WORK_HOME=$(BLOCK_WORK)
	$(IN_VENV) python -m wikeep.block --report

# the benches outside signoff, on the netlists of make extract
bench: extract
	for bench in $(BENCHES); do for corner in $(BENCH_CORNERS); do \
		$(IN_VENV) python -m wikeep.bench $$bench --corner $$corner || exit 1; done; done

# the sizing study of wikeep_dmux16_conv_1; it rewrites doc/study_conv16.rst
study: $(INSTALLED)
	$(IN_VENV) python -m wikeep.study

# the keeper split study of wikeep_dmux16_cond_1; it rewrites doc/study_cond16.rst
split: $(INSTALLED)
	$(IN_VENV) python -m wikeep.split

# the sizing study of wikeep_dmux16_split2_1; it rewrites doc/study_split2.rst
study_split2: $(INSTALLED)
	$(IN_VENV) python -m wikeep.study_split2

# signoff's logic and arcs checks on each multiplexer's walk (about 3 CPU hours, not in CI);
# make walk WALK_CELLS=wikeep_dmux16_split2_1 walks one cell
walk: $(INSTALLED)
	$(IN_VENV) python -m wikeep.config $(WALK_CELLS)
	$(IN_VENV) signoff run build/walk/wikeep_walk.toml --only logic,arcs

signoff: $(INSTALLED)
	$(IN_VENV) signoff run $(CONFIG)

# the bench tests simulate the extracted netlists
test: extract
	$(IN_VENV) python -m pytest -q tests

clean:
	rm -rf build .pytest_cache
