#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD

mkdir -p "$1"
work=$(cd "$1" && pwd)/orfs
rm -rf "$work"
mkdir -p "$work"

# NETLIST
make --no-print-directory -s build/rtl/wescal_controller.json
yosys -q -p "read_json build/rtl/wescal_controller.json; write_verilog -noattr $work/wescal_controller.v"

# FLOW
# One thread, because signoff runs other benches beside this one.
if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WESCAL_ROOT="$root" WESCAL_NETLIST="$work/wescal_controller.v" NUM_CORES=1 \
        finish > flow.log 2>&1); then
  tail -n 40 "$work/flow.log"
  echo "the flow failed, see $work/flow.log" >&2
  exit 1
fi
