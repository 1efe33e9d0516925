# Readout logic constraints

source /opt/signoff/sdc.tcl

# Clock
set period 9765.625
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port drive and load
set inputs [all_inputs -no_clocks]
set outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 $outputs

# Port budgets
# Budgets count from the mean clock arrival at the registers once the tree is built.
# The five level-shifter inputs are asynchronous and are timed like the others, into
# the first flop of their synchroniser.
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max [expr {0.2 * $period}] $inputs
set_input_delay {*}$outside -min 0 $inputs
set_output_delay {*}$outside -max [expr {0.2 * $period}] $outputs
set_output_delay {*}$outside -min 0 $outputs
