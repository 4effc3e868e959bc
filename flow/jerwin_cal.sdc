source /opt/signoff/sdc.tcl

set period 200000.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# bench and network budgets
set outside [at_mean_arrival clk]
set inputs [get_ports {rst_n hyst_req ex_req[*]}]
set_input_delay {*}$outside -max [expr {0.2 * $period}] $inputs
set_input_delay {*}$outside -min 0.0 $inputs

set outputs [get_ports {code[*] cal thr_low hyst_en ex_sel[*] done range_err stall_err}]
set_output_delay {*}$outside -max [expr {0.2 * $period}] $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# The flags leave the network with no clock and are long settled when flag_q
# takes them at the end of the decision window. Only their delay into the
# block is bounded, and hold is not checked.
set flags [get_ports {flag[*]}]
set_input_delay 0.0 -clock clk $flags
set_max_delay 10.0 -ignore_clock_latency -from $flags
set_false_path -hold -from $flags

# wta_rst is clk gated by cal, so the clock itself is data here. The network
# is reset and decides in phases of 100 us, so its delay from clk and cal is
# only bounded, and hold is not checked.
set reset [get_ports wta_rst]
set_output_delay 0.0 -clock clk $reset
set_max_delay 10.0 -ignore_clock_latency -to $reset
set_false_path -hold -to $reset
