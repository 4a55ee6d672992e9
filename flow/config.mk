# Test sequencer on sky130hd

flow_dir := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
project_dir := $(abspath $(flow_dir)/..)
cell_libs := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = fg_sequencer
export PLATFORM = sky130hd

# Design sources
export VERILOG_FILES = $(project_dir)/rtl/fg_sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(flow_dir)/fg_sequencer.sdc
export SYNTH_ARGS = -noabc

# Repair at both corners
# The supply runs from 1.71 to 1.89 V and the temperature from 0 to 85 C, so the corners
# are taken at the Liberty views that enclose that range.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(cell_libs)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(cell_libs)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# Repair hold to 0.3 ns rather than zero, so that logic added later keeps 0.2 ns after routing.
# The routed parasitics take about 10 ps off the slack that the repair saw.
export HOLD_SLACK_MARGIN = 0.3
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.6

# Port budgets after the tree
# SDC_FILE is erased before the clock tree step, so the hook reads the SDC under its own name.
export SEQUENCER_SDC = $(SDC_FILE)
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(flow_dir)/post_cts.tcl

# Fix the router's seed and follow the cores given
export OR_SEED = 1
export NUM_CORES := $(shell nproc)
