current_design sequencer

# slow-control clock
set period 100.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# ports
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.02 [all_outputs]
set_input_delay -max [expr {0.2 * $period}] -clock clk $inputs
set_input_delay -min 1.0 -clock clk $inputs
set_output_delay -max [expr {0.2 * $period}] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# set here so that every repair step sees the 5% derate, and set again by corners.tcl before the slack is read
set_timing_derate -early 0.95
set_timing_derate -late 1.05
