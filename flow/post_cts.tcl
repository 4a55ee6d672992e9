# Repair timing on the built tree

# Read the SDC again so that port delays count from the tree's mean arrival
set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)
estimate_parasitics -placement

repair_timing_helper

detailed_placement
check_placement -verbose
