current_design sequencer

set period 500.0
set port_delay 100.0
set port_delay_min 0.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# The slack is judged with a 5% derate, so the flow repairs hold and setup with it in place.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Reset and mode come from registers on the same clock, and the outputs go to the level shifters.
# The minimum delays are zero, as if the far register had no clock-to-output delay, so that the
# hold and removal checks of every port are timed rather than covered by the 100 ns budget.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs -no_clocks]
set_input_delay -max $port_delay -clock clk [all_inputs -no_clocks]
set_input_delay -min $port_delay_min -clock clk [all_inputs -no_clocks]
set_output_delay -max $port_delay -clock clk [all_outputs]
set_output_delay -min $port_delay_min -clock clk [all_outputs]
set_load 0.02 [all_outputs]
