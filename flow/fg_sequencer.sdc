# Test sequencer constraints

# Count port budgets from the tree's mean arrival
source /opt/signoff/sdc.tcl

set period 50.0
set io_budget [expr {0.2 * $period}]
set tester_inputs [get_ports {TSEL[*] TEST_EN RST_N}]
set pin_inputs [get_ports {GAIN[*] PD}]
set pass_outputs [get_ports {CODE[*] PD_INT}]

# Tester clock
create_clock -name tclk -period $period [get_ports TCLK]
set_clock_uncertainty -setup 0.2 [get_clocks tclk]
set_clock_uncertainty -hold 0.05 [get_clocks tclk]

# Derate cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load the ports
# Each output feeds one sky130_fd_sc_hd buffer in an analog block, and 20 fF covers it with its wire.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Budget the tester pins
# TEST_EN and RST_N clear every flop asynchronously. The tester moves them on its TCLK grid,
# so they get input delays and their release is timed by recovery and removal at each flop.
set outside [at_mean_arrival tclk]
set_input_delay {*}$outside -max $io_budget $tester_inputs
set_input_delay {*}$outside -min 0.0 $tester_inputs
set_output_delay {*}$outside -max $io_budget [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# Bound the pin pass-through
# GAIN and PD have no clock and reach CODE and PD_INT through the mode mux. They get a zero
# input delay only so that a bound applies. The bound includes the outputs' own budget, so the
# mux path gets 10 ns. Static pins need no hold check.
set_input_delay {*}$outside 0.0 $pin_inputs
set_max_delay -ignore_clock_latency [expr {$io_budget + 10.0}] -from $pin_inputs -to $pass_outputs
set_false_path -hold -from $pin_inputs
