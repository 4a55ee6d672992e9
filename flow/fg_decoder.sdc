# Range decoder constraints

set period 100.0
set code_inputs [get_ports {CODE[*]}]

# Time the latches from their release
# The latches are transparent while the edge flag is low and have no clock in operation. The
# flag's driver is declared a clock so that every latch input is timed against it and the
# settling after the last code edge stays within one period.
create_clock -name release -period $period [get_pins -of_objects [get_nets moving] -filter "direction == output"]

# Derate cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load the ports
# CODE comes from the input buffers of the analog blocks, and each output feeds one inverter
# of the tap tree or the core.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Bound the static pins
set_input_delay 0.0 -clock release $code_inputs
set_output_delay 0.0 -clock release [all_outputs]
