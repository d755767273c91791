current_design sequencer

set period 500.0
set port_delay 100.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# reset and mode come from registers on the same clock, the outputs go to the level shifters
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs -no_clocks]
set_input_delay $port_delay -clock clk [all_inputs -no_clocks]
set_output_delay $port_delay -clock clk [all_outputs]
set_load 0.02 [all_outputs]
