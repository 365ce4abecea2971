current_design bowl_counter

# The block is combinational, so its ports are timed against a virtual clock
create_clock -name wave -period 5.0

set_input_delay 1.0 -clock wave [all_inputs]
set_output_delay 1.0 -clock wave [all_outputs]
set_load 0.005 [all_outputs]
