source /opt/signoff/sdc.tcl

current_design vref_ctrl

# 4 MHz nominal, timed 20% faster
set period 208.333
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_transition 1.5 [current_design]

# chip logic in the same clock domain
set synchronous {enable trim_write trim_data[*]}
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max [expr {0.25 * $period}] [get_ports $synchronous]
set_input_delay {*}$outside -min 0.5 [get_ports $synchronous]
set_output_delay {*}$outside -max [expr {0.25 * $period}] [get_ports {ready pd trim[*]}]
set_output_delay {*}$outside -min 0.0 [get_ports {ready pd trim[*]}]

# rst_n and vok are asynchronous and only clear registers
set_input_delay {*}$outside 0.0 [get_ports {rst_n vok}]
set_max_delay -ignore_clock_latency 10.0 -from [get_ports {rst_n vok}]
set_false_path -hold -from [get_ports {rst_n vok}]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
