# Bowl platform for OpenROAD-flow-scripts, assembled into build/platform/bowl by `make platform`
export PROCESS = 130

# Technology and cells
export TECH_LEF = $(PLATFORM_DIR)/lef/sky130_fd_sc_hd__nom.tlef
export SC_LEF = $(PLATFORM_DIR)/lef/bowl_merged.lef
export LIB_FILES = $(PLATFORM_DIR)/lib/bowl__tt_025C_1v80.lib $(ADDITIONAL_LIBS)
export GDS_FILES = $(wildcard $(PLATFORM_DIR)/gds/*.gds) $(ADDITIONAL_GDS)

# Floorplan
export PLACE_SITE = bowl_site
export TAP_CELL_NAME = bowl_tap_1
export TAPCELL_TCL ?= $(PLATFORM_DIR)/tapcell.tcl
export PDN_TCL ?= $(PLATFORM_DIR)/pdn.tcl
export IO_PLACER_H ?= met3
export IO_PLACER_V ?= met2

# Fill cells alone: the library has no decap cell
export FILL_CELLS = bowl_fill_1 bowl_fill_2 bowl_fill_4

# Every placement step reads DONT_USE_CELLS, so it is set, and empty
export DONT_USE_CELLS =

# The library has no tie, buffer, diode or flip-flop cell yet, so every step that would insert one
# is off. The floorplan step runs repair_timing unless REMOVE_ABC_BUFFERS is set, and remove_buffers
# finds no buffer among our cells.
export SKIP_REPAIR_TIE_FANOUT = 1
export REMOVE_ABC_BUFFERS = 1
export DONT_BUFFER_PORTS = 1
export GPL_TIMING_DRIVEN = 0
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_ANTENNA_REPAIR = 1
export SKIP_ANTENNA_REPAIR_PRE_GRT = 1
export SKIP_ANTENNA_REPAIR_POST_DRT = 1
export RECOVER_POWER = 0
export PRE_RESIZE_TCL ?= $(PLATFORM_DIR)/no_resize.tcl
export PRE_CTS_TCL ?= $(PLATFORM_DIR)/no_clock_tree.tcl

# Place
export PLACE_DENSITY ?= 0.50

# Route
export MIN_ROUTING_LAYER ?= met1
export MIN_CLK_ROUTING_LAYER ?= met3
export MAX_ROUTING_LAYER ?= met5
export FASTROUTE_TCL ?= $(PLATFORM_DIR)/fastroute.tcl

# KLayout layer map for the final GDS
export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/sky130hd.lyt
