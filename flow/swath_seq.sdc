# SWATH sample sequencer: 40 MHz system clock
source /opt/signoff/sdc.tcl

set period 25.0
create_clock -name sys_clk -period $period [get_ports sys_clk]
set_clock_uncertainty -setup 0.25 [get_clocks sys_clk]
set_clock_uncertainty -hold 0.05 [get_clocks sys_clk]

# 5% derate on cells and nets, so that repair works to the same margins as the final timing
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
# clk goes to the analog clock generator and sample to the converter, each a short wire away.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# port budgets
# The converter's own registers on sys_clk drive enable and track_cycles and take sample, so
# each side gets 10 ns of the period.
set outside [at_mean_arrival sys_clk]
set inputs [get_ports {enable track_cycles[*]}]
set_input_delay {*}$outside -max 10.0 $inputs
set_input_delay {*}$outside -min 1.0 $inputs
set_output_delay {*}$outside -max 10.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# The reset is asserted without a clock, and its release reaches the sequencer through the
# two-register synchroniser, so the port itself has no timed path.
set_false_path -from [get_ports rst_n]
