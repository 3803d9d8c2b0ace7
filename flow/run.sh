#!/usr/bin/env bash
# usage: flow/run.sh [OUTPUT], default build/flow
set -euo pipefail

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
output=$(realpath -m "${1:-build/flow}")

: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow}"
: "${PDK_ROOT:?PDK_ROOT must name the kit}"

# a fresh run each time, so that no stage is taken from an older configuration
if [ -n "$(ls -A "$output" 2>/dev/null)" ] && [ ! -f "$output/flow.log" ]; then
  echo "flow: $output holds something other than a flow run, so it is not cleared" >&2
  exit 1
fi
rm -rf "$output"
mkdir -p "$output"
cd "$output"

make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$output" > flow.log 2>&1 \
  || { tail -n 30 flow.log >&2; echo "flow: make failed, see $output/flow.log" >&2; exit 1; }

for corner in slow fast; do
  CORNER=$corner RESULTS="$output/results/ihp-sg13g2/rx_logic/base" SDC="$here/constraint.sdc" OUTPUT="$output" \
    openroad -no_init -exit "$here/sta.tcl" > "sta_$corner.log" 2>&1 \
    || { tail -n 20 "sta_$corner.log" >&2; echo "flow: timing at $corner failed, see $output/sta_$corner.log" >&2; exit 1; }
done
