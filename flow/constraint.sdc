# Ganrz digital top, 250 MHz data clock
set period 4.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set data_inputs [get_ports {comp shape level[*]}]
set_input_delay -clock clk -max [expr {0.25 * $period}] $data_inputs
set_input_delay -clock clk -min 0.0 $data_inputs
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_output_delay -clock clk -max [expr {0.25 * $period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# rst_n only clears the two-stage synchroniser, whose second stage releases the rest, so its release
# has no timing relation to the clock
set_false_path -from [get_ports rst_n]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
