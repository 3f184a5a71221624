#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
flow=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work")

# start clean every time, because the flow's make does not follow edits to its configuration
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/timing.txt" \
  "$work/activity" "$work/power.txt"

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

# switching activity of the final netlist in Icarus, with the kit's cell models read in place
activity=$work/activity
netlist=$work/results/ihp-sg13g2/fogs_encoder/base/6_final.v
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
mkdir -p "$activity"
if ! iverilog -g2012 -s activity_tb -o "$activity/activity_tb.vvp" "$root/flow/activity_tb.sv" "$netlist" \
  "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v" > "$activity/iverilog.log" 2>&1; then
  grep -v "sorry: ifnone" "$activity/iverilog.log" | tail -n 30 >&2
  echo "activity testbench failed to compile, log in $activity/iverilog.log" >&2
  exit 1
fi
for mode in active powerdown; do
  flag=
  [ "$mode" = powerdown ] && flag=+powerdown
  if ! vvp -n "$activity/activity_tb.vvp" "+vcd=$activity/$mode.vcd" $flag > "$activity/$mode.log" 2>&1; then
    tail -n 30 "$activity/$mode.log" >&2
    echo "activity testbench failed in mode $mode, log in $activity/$mode.log" >&2
    exit 1
  fi
  grep "^activity:" "$activity/$mode.log" >&2
done

if ! ENCODER_SDC=$root/flow/constraint.sdc ENCODER_ACTIVITY=$activity ENCODER_POWER=$work/power.txt \
  "${flow[@]}" run RUN_SCRIPT="$root/flow/power.tcl" RUN_LOG_NAME_STEM=7_power > "$work/power.log" 2>&1; then
  tail -n 30 "$work/power.log" >&2
  echo "power failed, log in $work/power.log" >&2
  exit 1
fi

cd "$root"
python3 -m fogs.flow "$work"

echo "flow took ${SECONDS} s of wall time, CPU time of this shell and its children below (user, system)" >&2
times >&2
