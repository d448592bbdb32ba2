#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-${SIGNOFF_DIR:-$root/build/flow}}")
case "$work" in
  "$root"/build/*) ;;
  *) echo "flow: $work is not under $root/build" >&2; exit 1 ;;
esac
: "${FLOW_HOME:?FLOW_HOME names no flow}"
: "${PDK_ROOT:?PDK_ROOT names no kit}"

libs=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
rules=$PDK_ROOT/sky130A/libs.tech/openlane
design=$work/results/sky130hd/dromu_ctrl/base

# STOCK FLOW
# The flow's make skips steps whose results exist, so every run starts empty.
rm -rf "$work"/{results,logs,reports,objects,corners}
mkdir -p "$work/corners"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
     PROJECT_ROOT="$root" NUM_CORES=1 finish > "$work/flow.log" 2>&1; then
  tail -30 "$work/flow.log" >&2
  echo "flow: the stock flow failed, see $work/flow.log" >&2
  exit 1
fi

# CORNERS
# Slow with the maximum RC rules and fast with the minimum ones.
for corner in slow fast; do
  case $corner in
    slow) lib=$libs/sky130_fd_sc_hd__ss_100C_1v60.lib; rc=max ;;
    fast) lib=$libs/sky130_fd_sc_hd__ff_n40C_1v95.lib; rc=min ;;
  esac
  if ! CORNER=$corner CORNER_LIB=$lib FINAL_ODB=$design/6_final.odb \
       SDC=$root/flow/dromu_ctrl.sdc CORNER_RCX=$rules/rules.openrcx.sky130A.$rc.calibre \
       CORNER_SPEF=$work/corners/$corner.spef CORNER_REPORT=$work/corners/$corner.rpt \
       openroad -no_init -exit -threads 1 "$root/flow/corner.tcl" > "$work/corners/$corner.log" 2>&1; then
    tail -20 "$work/corners/$corner.log" >&2
    echo "flow: timing at the $corner corner failed" >&2
    exit 1
  fi
done

# FIGURES
python3 "$root/tools/flow_figures.py" \
  --route "$work/logs/sky130hd/dromu_ctrl/base/5_2_route.json" \
  --place "$work/logs/sky130hd/dromu_ctrl/base/3_5_place_dp.json" \
  --corner "slow=$work/corners/slow.rpt" --corner "fast=$work/corners/fast.rpt"
