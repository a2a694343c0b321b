source /opt/signoff/sdc.tcl

set period 1000.0
create_clock -name clk -period $period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
# each BYP drives two 10 um switch gates of the pump (about 40 fF), the largest load
set_load 0.05 [all_outputs]

set outside [at_mean_arrival clk]

# the comparator is strobed by CMPCLK and read a state clock later
set_input_delay {*}$outside -max [expr {0.2 * $period}] [get_ports CMP]
set_input_delay {*}$outside -min 0 [get_ports CMP]

# PGOOD is asynchronous and enters only the synchroniser, so it keeps a bound on its
# delay inside the block and no hold or removal check
set_input_delay 0 -clock clk [get_ports PGOOD]
set_max_delay 10 -ignore_clock_latency -from [get_ports PGOOD]
set_false_path -hold -from [get_ports PGOOD]

set_output_delay {*}$outside -max [expr {0.2 * $period}] [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]
