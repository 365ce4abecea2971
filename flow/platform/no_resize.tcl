# resize.tcl has no switch for its repair_design, which stops with RSZ-0022 on a library without a
# buffer cell, so the step passes its placement through unchanged.
proc repair_design_helper { } {
  puts "repair_design is off: the library has no buffer cell"
}
