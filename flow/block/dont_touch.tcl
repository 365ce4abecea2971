# Every instance and net is kept as synthesised, because the balanced paths are the design. Supply
# pins are joined first: global_connect skips an instance once it is dont_touch.
set_dont_touch [get_nets *]
source $::env(PLATFORM_DIR)/global_connect.tcl
set_dont_touch [get_cells *]
