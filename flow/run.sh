#!/usr/bin/env bash
# Control logic through the OpenROAD flow
set -euo pipefail

flow_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
work=${SIGNOFF_DIR:-$flow_dir/../build/flow}

# Check the tools and the flow
: "${FLOW_HOME:?FLOW_HOME must point to the flow folder of OpenROAD-flow-scripts}"
for tool in make yosys openroad iverilog vvp; do
  command -v "$tool" > /dev/null || { echo "flow: error: $tool is not installed" >&2; exit 1; }
done
[ -f "$FLOW_HOME/Makefile" ] || { echo "flow: error: no Makefile in $FLOW_HOME" >&2; exit 1; }

# Start from empty result folders
mkdir -p "$work"
work=$(cd "$work" && pwd)
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
rm -f "$work"/logic_activity*
: > "$work/flow.log"

# Run each stage of the flow up to detailed routing.
# The flow takes its tools from the PATH, because it would otherwise look for
# them in its own install folder.
for stage in synth floorplan place cts route; do
  echo "flow: $stage"
  if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$work" \
      OPENROAD_EXE="$(command -v openroad)" YOSYS_EXE="$(command -v yosys)" \
      "$stage" >> "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "flow: error: $stage failed, see $work/flow.log" >&2
    exit 1
  fi
done

# Simulate one conversion for the switching activity of the power figure
echo "flow: activity of one conversion"
vcd=$work/logic_activity.vcd
if ! iverilog -g2012 -o "$work/logic_activity.vvp" "$flow_dir/../rtl/cistherm_ctrl.sv" \
    "$flow_dir/../benches/logic_activity_tb.sv" > "$work/activity.log" 2>&1 ||
   ! vvp -n "$work/logic_activity.vvp" "+vcd=$vcd" 2>&1 | tee -a "$work/activity.log"; then
  tail -n 30 "$work/activity.log" >&2
  echo "flow: error: the activity bench failed, see $work/activity.log" >&2
  exit 1
fi
if [ ! -s "$vcd" ]; then
  echo "flow: error: the activity bench wrote no VCD at $vcd" >&2
  exit 1
fi

# Time, count and estimate the routed design
echo "flow: sign-off timing and power"
cd "$work"
if ! RESULTS_DIR="$work/results/ihp-sg13g2/cistherm_ctrl/base" WORK_DIR="$work" \
    openroad -no_init -no_splash -threads 1 -exit "$flow_dir/figures.tcl"; then
  tail -n 30 "$work/figures.log" >&2
  echo "flow: error: sign-off step failed, see $work/figures.log" >&2
  exit 1
fi
