#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD

base=${SIGNOFF_DIR:-build/flow}
mkdir -p "$base"
flow/route.sh "$base"
work=$(cd "$base" && pwd)/orfs

kit=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd
results=$work/results/sky130hd/wescal_controller/base
reports=$work/reports/sky130hd/wescal_controller/base

# SWITCHING ACTIVITY
# The routed netlist runs on the kit's functional models, with a unit delay on every
# register and latch only, so that clock buffers cause no race.
{
  echo '`begin_keywords "1800-2005"'
  cat "$results/6_final.v"
  echo '`end_keywords'
} > "$work/routed.v"
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s activity_test -o "$work/activity.vvp" \
  "$kit/verilog/primitives.v" "$kit/verilog/sky130_fd_sc_hd.v" "$work/routed.v" verif/activity_test.sv
vvp -n "$work/activity.vvp" +vcd="$work/activity.vcd" > "$work/activity.log"

# FIGURES
WESCAL_RESULTS=$results WESCAL_REPORTS=$reports WESCAL_VCD=$work/activity.vcd \
  WESCAL_LIBERTY=$kit/lib WESCAL_SDC=$root/flow/constraint.sdc \
  openroad -no_init -no_splash -threads 1 -exit flow/report.tcl > "$work/report.log" 2>&1 \
  || { tail -n 40 "$work/report.log"; exit 1; }
grep -E '^[a-z_]+ = ' "$work/report.log"
