# busmux on ihp-sg13g2 with the wikeep cells; run through the OpenROAD flow scripts by `make block`
export DESIGN_NAME = busmux
export DESIGN_NICKNAME = busmux
export PLATFORM = ihp-sg13g2

export WIKEEP = $(abspath $(dir $(DESIGN_CONFIG))/../..)
# every cell with a committed LEF
export WIKEEP_CELLS = $(basename $(notdir $(wildcard $(WIKEEP)/views/lef/*.lef)))

export VERILOG_FILES = $(WIKEEP)/block/busmux/busmux.v
export SDC_FILE = $(WIKEEP)/block/busmux/busmux.sdc

# our cells: committed LEF and Liberty, GDS from the layout build
export ADDITIONAL_LEFS = $(foreach cell,$(WIKEEP_CELLS),$(WIKEEP)/views/lef/$(cell).lef)
export ADDITIONAL_TYP_LIBS = $(WIKEEP)/views/lib/wikeep_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(WIKEEP)/views/lib/wikeep_slow_1p08V_125C.lib
export ADDITIONAL_FAST_LIBS = $(WIKEEP)/views/lib/wikeep_fast_1p32V_m40C.lib
export ADDITIONAL_GDS = $(foreach cell,$(WIKEEP_CELLS),$(WIKEEP)/build/gds/$(cell).gds)

# ABC sizes a Liberty cell's truth table by its input count, and a 33-input cell takes about
# 24 GB there. Dont-use keeps our cells out of ABC; the netlist instantiates them by name.
export DONT_USE_CELLS += $(WIKEEP_CELLS)

# filler only, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# About 65 % of the core is taken with the flow's tie cells, port buffers and clock tree, and the
# placer keeps the platform's target density of 0.65. The 180 um core of the first block was
# filled to 0.86 at placement once the conditional lanes and delay cells came in, and the
# legaliser then left two latches unplaced after CTS.
export DIE_AREA = 0 0 254 254
export CORE_AREA = 20 20 234 234

# metrics only in the final report
export SKIP_REPORT_METRICS = 1
export PRE_FINAL_REPORT_TCL = $(WIKEEP)/block/busmux/final_report.tcl

# dont_touch on every CLKD_N net from the floorplan on; the final report reads the flag back
export PRE_FLOORPLAN_TCL = $(WIKEEP)/block/busmux/dont_touch.tcl
