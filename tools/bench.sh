#!/usr/bin/env bash
# runs one design bench at one corner in its own folder under build/bench (or $BENCH_ROOT)
# usage: bench.sh DECK PROCESS VDD TEMP [PASSIVE]
set -euo pipefail
[ $# -eq 4 ] || [ $# -eq 5 ] || { echo "usage: bench.sh DECK PROCESS VDD TEMP [PASSIVE]" >&2; exit 1; }
deck=$(readlink -f "$1") process=$2 vdd=$3 temp=$4 passive=${5:-}
[ -f "$deck" ] || { echo "bench.sh: no deck $1" >&2; exit 1; }
root=$(cd "$(dirname "$0")/.." && pwd)
folder=${BENCH_ROOT:-$root/build/bench}/$(basename "$deck" .sp)-$process-${vdd}V-${temp}C${passive:+-$passive}
label="$process${passive:+/$passive} ${vdd}V ${temp}C"
mkdir -p "$folder"
cd "$folder"
"$root/tools/corner.sh" "$process" "$vdd" "$temp" $passive

SPICE_USERINIT_DIR=$folder ngspice -b "$deck" > run.log 2>&1 || { echo "bench.sh: ngspice failed, see $folder/run.log" >&2; exit 1; }
if grep -Eq '^(Error|ERROR)|simulation\(s\) aborted|Timestep too small|failed!' run.log; then
  echo "bench.sh: $(grep -Em1 '^(Error|ERROR)|aborted|Timestep too small|failed!' run.log), see $folder/run.log" >&2
  exit 1
fi
{ grep -E '^[A-Za-z_][A-Za-z0-9_]* *= ' run.log || true; } | sed "s|^|$label: |"
