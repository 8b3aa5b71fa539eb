#!/usr/bin/env bash
# tx_logic through the kit's stock OpenROAD flow, then timed at each corner
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")
orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" PROJECT_ROOT="$root"
      WORK_HOME="$work" NUM_CORES="${FLOW_CORES:-2}")

rm -rf "$work"
mkdir -p "$work"
"${orfs[@]}" > "$work/flow.log" 2>&1 || { tail -n 40 "$work/flow.log"; exit 1; }

for corner in slow fast; do
  FLOW_CORNER=$corner "${orfs[@]}" run RUN_SCRIPT="$root/flow/report.tcl" \
    RUN_LOG_NAME_STEM="timing_$corner" > "$work/timing_$corner.log" 2>&1 \
    || { tail -n 40 "$work/timing_$corner.log"; exit 1; }
done
