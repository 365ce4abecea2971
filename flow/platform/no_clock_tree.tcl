# The library has no clock buffer, so clock_tree_synthesis stops with RSZ-0110 even where every
# clock is virtual and there is no tree to build. Such a design passes CTS unchanged; a design with
# a clock source still meets the error.
set clock_sources 0
foreach clock [all_clocks] {
  incr clock_sources [llength [get_property $clock sources]]
}
if { $clock_sources == 0 } {
  rename clock_tree_synthesis ""
  proc clock_tree_synthesis { args } {
    puts "clock_tree_synthesis is off: every clock is virtual"
  }
}
