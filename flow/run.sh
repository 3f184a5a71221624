#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
flow=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work")

# start clean every time, because the flow's make does not follow edits to its configuration
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/timing.txt"

if ! "${flow[@]}" finish > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "flow failed, log in $work/flow.log" >&2
  exit 1
fi

# both corners timed once more on the routed design
if ! ENCODER_SDC=$root/flow/constraint.sdc ENCODER_TIMING=$work/timing.txt \
  "${flow[@]}" run RUN_SCRIPT="$root/flow/timing.tcl" RUN_LOG_NAME_STEM=7_timing > "$work/timing.log" 2>&1; then
  tail -n 30 "$work/timing.log" >&2
  echo "timing failed, log in $work/timing.log" >&2
  exit 1
fi

cd "$root"
python3 -m fogs.flow "$work"

echo "flow took ${SECONDS} s of wall time, CPU time of this shell and its children below (user, system)" >&2
times >&2
