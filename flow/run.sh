#!/bin/sh
# Converter logic through ORFS on ihp-sg13g2, then its figures as "name = number"

set -u

root=$(cd "$(dirname "$0")/.." && pwd)
work=${FLOW_WORK:-$root/build/flow}
flow_home=${FLOW_HOME:-/opt/orfs/flow}
libraries=$flow_home/platforms/ihp-sg13g2/lib
results=$work/results/ihp-sg13g2/vcoadc_logic/base
logs=$work/logs/ihp-sg13g2/vcoadc_logic/base

# Fresh run
mkdir -p "$work"
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

start=$(date +%s)
if ! make -C "$work" -f "$flow_home/Makefile" FLOW_HOME="$flow_home" \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "flow: ORFS failed, see $work/flow.log" >&2
  exit 1
fi
echo "flow_seconds = $(( $(date +%s) - start ))"

# Timing, one corner a session
for corner in slow fast; do
  case $corner in
    slow) liberty=$libraries/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=$libraries/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  rm -f "$work/slack_$corner.txt"
  if ! FLOW_RESULTS="$results" FLOW_LIBERTY="$liberty" FLOW_SDC="$root/flow/constraints.sdc" \
      FLOW_REPORT="$work/slack_$corner.txt" \
      openroad -no_init -no_splash -threads 1 -exit "$root/flow/sta.tcl" > "$work/sta_$corner.log" 2>&1; then
    tail -n 20 "$work/sta_$corner.log" >&2
    echo "flow: timing at the $corner corner failed" >&2
    exit 1
  fi
done

exec python3 "$root/flow/metrics.py" "$logs/5_2_route.json" "$logs/6_report.json" \
  "$work/slack_slow.txt" "$work/slack_fast.txt"
