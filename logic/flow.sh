#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}

# the stock flow to a routed design, then one timing and antenna pass over both corners
make -C "$flow_home" DESIGN_CONFIG="$root/logic/flow/config.mk" WORK_HOME="$work" \
  > "$work/flow.log" 2>&1 || { tail -n 40 "$work/flow.log"; echo "flow failed, log in $work/flow.log" >&2; exit 1; }

results=$work/results/ihp-sg13g2/cal_ctrl/base
test -f "$results/6_final.odb" || { echo "no 6_final.odb" >&2; exit 1; }
metrics=$work/logs/ihp-sg13g2/cal_ctrl/base/5_2_route.json
test -f "$metrics" || { echo "no routing metrics" >&2; exit 1; }

# parasitics for the timing report
test -s "$results/6_final.spef" || { echo "6_final.spef missing or empty" >&2; exit 1; }

RESULTS_DIR=$results PLATFORM_DIR=$flow_home/platforms/ihp-sg13g2 \
  CAL_CTRL_SDC=$root/logic/flow/constraint.sdc \
  openroad -no_init -no_splash -exit "$root/logic/flow/report.tcl" > "$work/report.log" 2>&1 \
  || { tail -n 20 "$work/report.log"; echo "timing report failed" >&2; exit 1; }

python3 "$root/logic/flow_figures.py" "$metrics" "$work/report.log"
