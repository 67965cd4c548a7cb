#!/bin/bash
# ambrez_cal through the kit's stock OpenROAD flow (OpenROAD-flow-scripts in $FLOW_HOME, platform
# sky130hd), working in build/flow/: synthesis, floorplan, placement, clock tree, routing and the
# final report with extracted parasitics. It stops at the routed, timed design (the flow's own
# LVS step fails as installed). Then flow/report.tcl times the result at the slow and the fast
# corner. Prints route_violations, setup_slack_ns and hold_slack_ns (worst of both corners).
# Exits non-zero if a step fails or a figure can't be read.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
export TMPDIR=/tmp                     # Yosys's abc writes there
mkdir -p "$work"

orfs=(make -C "$FLOW_HOME" --no-print-directory
      DESIGN_CONFIG="$root/flow/config.mk" FLOW_DIR="$root/flow" PROJECT_ROOT="$root"
      WORK_HOME="$work" NUM_CORES=2)
logs=$work/logs/sky130hd/ambrez_cal/base
results=$work/results/sky130hd/ambrez_cal/base
reports=$work/reports/sky130hd/ambrez_cal/base

# A fresh run each time: the flow's make does not see a changed RTL or SDC.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
if ! "${orfs[@]}" "$logs/6_report.log" > "$work/flow.log" 2>&1; then
  tail -40 "$work/flow.log"
  echo "fsm_flow: the stock flow failed; see build/flow/flow.log"
  exit 1
fi

# Detailed routing's final count of DRC violations, and the antenna check's violating nets.
violations=$(python3 - "$logs/5_2_route.json" <<'PY'
import json, sys
m = json.load(open(sys.argv[1]))
print(m["detailedroute__route__drc_errors"] + m["detailedroute__antenna__violating__nets"])
PY
) || { echo "fsm_flow: no violation count in $logs/5_2_route.json"; exit 1; }

kit_lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
RESULTS_DIR=$results SDC_FILE=$root/flow/constraint.sdc \
SLOW_LIB=$kit_lib/sky130_fd_sc_hd__ss_100C_1v60.lib \
FAST_LIB=$kit_lib/sky130_fd_sc_hd__ff_n40C_1v95.lib \
  openroad -no_init -no_splash -exit "$root/flow/report.tcl" > "$work/timing.log" 2>&1 || {
    tail -20 "$work/timing.log"
    echo "fsm_flow: timing failed; see build/flow/timing.log"
    exit 1
  }

read -r setup hold < <(awk '/^slack (slow|fast) setup/ {
      n++; if (n == 1 || $4 < s) s = $4; if (n == 1 || $6 < h) h = $6 }
    END { if (n == 2) print s, h }' "$work/timing.log") || true
if [ -z "${setup:-}" ] || [ -z "${hold:-}" ]; then
  echo "fsm_flow: no slack of both corners in build/flow/timing.log"
  exit 1
fi
grep '^slack ' "$work/timing.log"
echo "route_violations = $violations"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
