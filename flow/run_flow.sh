#!/usr/bin/env bash
#------------------------------------------------------------------
# run_flow.sh  search logic through the stock flow, timed
#------------------------------------------------------------------
set -euo pipefail
root=$(pwd)
work=$root/build/flow
: "${FLOW_HOME:=/opt/orfs/flow}"
platform=$FLOW_HOME/platforms/ihp-sg13g2
derate=5
export TMPDIR=/tmp

rm -rf "$work" && mkdir -p "$work/src"
yosys -q -l "$work/yosys.log" -s flow/synth_flow.ys

# stock flow to detailed routing
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" CLESTA_ROOT="$root" \
     WORK_HOME="$work/work" FLOW_VARIANT=base route > "$work/flow.log" 2>&1 \
  || { tail -30 "$work/flow.log" >&2; exit 1; }
results=$work/work/results/ihp-sg13g2/clesta_search/base
drc=$work/work/reports/ihp-sg13g2/clesta_search/base/5_route_drc.rpt
[ -f "$results/5_route.odb" ] && [ -f "$drc" ] || { echo "flow left no routed database" >&2; exit 1; }

# slack at the slow and the fast corner, each on its own
setup=""
hold=""
applied=""
for corner in slow_1p08V_125C fast_1p32V_m40C; do
  log=$work/timing_$corner.log
  LIBERTY=$platform/lib/sg13g2_stdcell_$corner.lib ODB=$results/5_route.odb SDC=$results/5_route.sdc \
  RCX_RULES=$platform/IHP_rcx_patterns.rules DERATE=$derate \
    openroad -exit -no_init flow/timing.tcl > "$log" 2>&1 || { tail -20 "$log" >&2; exit 1; }
  s=$(awk '/^setup_slack_ns /{print $2 * 1e9}' "$log")
  h=$(awk '/^hold_slack_ns /{print $2 * 1e9}' "$log")
  late=$(awk '/^derate_late_pct /{print $2}' "$log")
  early=$(awk '/^derate_early_pct /{print $2}' "$log")
  [ -n "$s" ] && [ -n "$h" ] || { echo "no slack in $log" >&2; exit 1; }
  [ -n "$late" ] && [ -n "$early" ] || { echo "no applied derate in $log" >&2; exit 1; }
  echo "derate_late_${corner%%_*}_pct = $late"
  echo "derate_early_${corner%%_*}_pct = $early"
  applied=$(awk -v a="$late" -v b="$early" -v c="$applied" 'BEGIN{m = (a < b) ? a : b; print (c == "" || m < c) ? m : c}')
  echo "setup_slack_${corner%%_*}_ns = $s"
  echo "hold_slack_${corner%%_*}_ns = $h"
  setup=$(awk -v a="$s" -v b="$setup" 'BEGIN{print (b == "" || a < b) ? a : b}')
  hold=$(awk -v a="$h" -v b="$hold" 'BEGIN{print (b == "" || a < b) ? a : b}')
done

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "derate_pct = $applied"
echo "route_violations = $(grep -c 'violation type' "$drc" || true)"
