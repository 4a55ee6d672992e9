#!/usr/bin/env bash
# Logic through OpenROAD, the sequencer unless another design's configuration is given

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
config=$root/${1:-flow/config.mk}
work=$root/build/flow
[[ $config == */config.mk ]] || work=$root/build/flow_$(basename "$config" .mk)

# Yosys's abc hangs under a long TMPDIR, so keep it short
export TMPDIR=/tmp

# Check the tools
for tool in make yosys openroad klayout; do
  command -v "$tool" >/dev/null || { echo "flow: $tool is not on PATH" >&2; exit 1; }
done
for name in FLOW_HOME PDK_ROOT; do
  [[ -n ${!name:-} ]] || { echo "flow: $name is not set" >&2; exit 1; }
done

orfs() {
  make --no-print-directory -C "$FLOW_HOME" DESIGN_CONFIG="$config" WORK_HOME="$work" "$@"
}

# Start from a clean work folder
rm -rf "$work"
mkdir -p "$work"

# Run the stock flow
echo "flow: running ORFS on $(nproc) cores, log in ${work#$root/}/flow.log"
start=$SECONDS
if ! orfs finish >"$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  echo "flow: ORFS failed" >&2
  exit 1
fi
echo "flow: ORFS finished in $((SECONDS - start)) s"

# Pass the flow's paths and hold margin to the report
names=(DESIGN_NAME RESULTS_DIR REPORTS_DIR LOG_DIR SLOW_LIB_FILES FAST_LIB_FILES RCX_RULES SEQUENCER_SDC HOLD_SLACK_MARGIN)
paths=$(orfs -s "${names[@]/#/print-}")
for name in "${names[@]}"; do
  value=$(sed -n "s/^$name: //p" <<<"$paths")
  [[ -n $value ]] || { echo "flow: ORFS gives no $name" >&2; exit 1; }
  export "$name=$value"
done
export FIGURES=$work/figures.txt

# Time and count the routed block
echo "flow: timing the routed block at slow and fast corners"
rm -f "$FIGURES"
if ! openroad -no_init -no_splash -exit "$root/flow/report.tcl" >"$work/report.log" 2>&1; then
  tail -n 40 "$work/report.log" >&2
  echo "flow: report failed" >&2
  exit 1
fi

# Print the figures
for name in route_violations setup_slack_ns hold_slack_ns hold_margin_ns; do
  grep -Eq "^$name = -?[0-9]+(\.[0-9]+)?$" "$FIGURES" || { echo "flow: no $name in the report" >&2; exit 1; }
done
cat "$FIGURES"
