current_design bidstep_logic

# clock
set period 62.5
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# port budgets
# rst_n is asserted asynchronously, but its release is timed as recovery and removal against clk.
# Synthesis recodes step as one-hot, and a release seen by its registers on different edges leaves no valid state.
set_input_delay -clock clk -max [expr {0.2 * $period}] [get_ports {enable rst_n chop fine}]
set_input_delay -clock clk -min 1.0 [get_ports {enable rst_n chop fine}]
set_output_delay -clock clk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# comp changes with no relation to clk and only the two-stage synchroniser takes it, so no path from it is timed
set_false_path -from [get_ports comp]
