# Circuit B of the counter deck, on the same bench as flow/block: the block's own netlist
export DESIGN_NAME = bowl_counter
export PLATFORM = bowl

BLOCK_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(BLOCK_DIR)bowl_counter.v
export SDC_FILE = $(BLOCK_DIR)constraint.sdc

# The netlist is already our cells, so Yosys only copies it in; the flow then reads it as 1_synth.odb
export SYNTH_NETLIST_FILES = $(VERILOG_FILES)
export POST_SYNTH_TCL = $(BLOCK_DIR)dont_touch.tcl

# Die and core on the met1 and li1 track grids: x on 0.46 um sites, y on 0.34 um tracks, 84 sites
# by 12 rows of core
export DIE_AREA = 0 0 47.84 38.08
export CORE_AREA = 4.60 4.76 43.24 33.32

# A site of room on either side of every cell, so that the block's router reaches pins at a cell's
# side without meeting the neighbour's in-cell met1
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# The netlist must come out as it went in
export GPL_TIMING_DRIVEN = 0
export DONT_BUFFER_PORTS = 1

export OR_SEED = 1
