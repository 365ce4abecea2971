export DESIGN_NAME = bowl_mux4
export PLATFORM = bowl

BLOCK_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(BLOCK_DIR)bowl_mux4.v
export SDC_FILE = $(BLOCK_DIR)constraint.sdc

# The netlist is already our cells, so Yosys only copies it in; the flow then reads it as 1_synth.odb
export SYNTH_NETLIST_FILES = $(VERILOG_FILES)
export POST_SYNTH_TCL = $(BLOCK_DIR)dont_touch.tcl

# Die and core on the met1 and li1 track grids: x on 0.46 um sites, y on 0.34 um tracks, 40 sites
# by 6 rows of core
export DIE_AREA = 0 0 27.60 23.80
export CORE_AREA = 4.60 4.76 23.00 19.04

# The netlist must come out as it went in
export GPL_TIMING_DRIVEN = 0
export DONT_BUFFER_PORTS = 1

export OR_SEED = 1
