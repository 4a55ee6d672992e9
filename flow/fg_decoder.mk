# Range decoder on sky130hd, with the sequencer's flow settings

include $(dir $(lastword $(MAKEFILE_LIST)))config.mk

export DESIGN_NAME = fg_decoder
export VERILOG_FILES = $(project_dir)/rtl/fg_decoder.sv $(project_dir)/rtl/fg_range_map.sv
export SDC_FILE = $(flow_dir)/fg_decoder.sdc

# Keep the delay lines
# Their cells are buffers to the tools, which would otherwise remove or resize them.
export PRE_FLOORPLAN_TCL = $(flow_dir)/keep_delays.tcl
