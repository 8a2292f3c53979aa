# gd_seq timing

set period 1953.125

create_clock -name clk -period $period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_input_delay -clock clk -max [expr {0.2 * $period}] [get_ports {PD BIASOK}]
set_input_delay -clock clk -min 0 [get_ports {PD BIASOK}]
set_output_delay -clock clk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# PD and BIASOK reach only the flops' asynchronous reset. At its release every
# stage but the first loads a 0 anyway, and the second stage resynchronises the
# first, so no timing from them is needed.
set_false_path -from [get_ports {PD BIASOK}]

# derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05
