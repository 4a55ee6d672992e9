# Routing and timing figures of a flow design

proc fail {message} {
  puts stderr "report: $message"
  exit 1
}

proc read_text {path} {
  if {![file readable $path]} { fail "$path is missing" }
  set channel [open $path]
  set text [read $channel]
  close $channel
  return $text
}

# Count routing violations
# The router leaves its report empty when it ends clean, so the count is checked against its metric.
set drc_report [read_text $env(REPORTS_DIR)/5_route_drc.rpt]
set drc_count [regexp -all -line {^\s*violation type:} $drc_report]
set route_metrics [read_text $env(LOG_DIR)/5_2_route.json]
if {![regexp {"detailedroute__route__drc_errors":\s*(\d+)} $route_metrics -> drc_metric]} {
  fail "no routing violation count in 5_2_route.json"
}
if {$drc_count != $drc_metric} {
  fail "5_route_drc.rpt lists $drc_count violations, the router's metric says $drc_metric"
}

# Read both corners
define_corners slow fast
foreach corner {slow fast} {
  foreach library $env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $library
  }
}
read_db $env(RESULTS_DIR)/6_final.odb

# Check antennas
set antenna_count [check_antennas]
if {![string is integer -strict $antenna_count]} { fail "check_antennas gave '$antenna_count'" }

# Read the constraints on the built tree
set ::clock_tree_built 1
read_sdc $env(SEQUENCER_SDC)
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set_propagated_clock [all_clocks]
if {![check_setup -verbose]} { fail "the constraints leave paths unchecked" }

# Extract parasitics
# The platform's rules hold one RC corner, so both timing corners share it.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $env(RCX_RULES)
set spef [file join [file dirname $env(FIGURES)] $env(DESIGN_NAME).spef]
write_spef $spef
read_spef $spef

# Report the worst paths
foreach corner {slow fast} {
  report_checks -corner $corner -path_delay max -group_path_count 3 -format full_clock_expanded
  report_checks -corner $corner -path_delay min -group_path_count 3 -format full_clock_expanded
}
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Write the figures
set setup_slack [worst_slack -max]
set hold_slack [worst_slack -min]
foreach value [list $setup_slack $hold_slack] {
  if {![string is double -strict $value] || abs($value) > 1e6} { fail "no constrained path, slack '$value'" }
}
if {![string is double -strict $env(HOLD_SLACK_MARGIN)]} {
  fail "HOLD_SLACK_MARGIN is '$env(HOLD_SLACK_MARGIN)', not a number"
}
set channel [open $env(FIGURES) w]
puts $channel "route_violations = [expr {$drc_count + $antenna_count}]"
puts $channel [format "setup_slack_ns = %.3f" $setup_slack]
puts $channel [format "hold_slack_ns = %.3f" $hold_slack]
puts $channel [format "hold_margin_ns = %.3f" $env(HOLD_SLACK_MARGIN)]
close $channel
