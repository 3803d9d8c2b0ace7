#!/usr/bin/env bash
# runs one design bench at one corner in its own folder under build/bench
# usage: bench.sh DECK PROCESS VDD TEMP
set -euo pipefail
deck=$(readlink -f "$1") process=$2 vdd=$3 temp=$4
[ -f "$deck" ] || { echo "bench.sh: no deck $1" >&2; exit 1; }
root=$(cd "$(dirname "$0")/.." && pwd)
folder=$root/build/bench/$(basename "$deck" .sp)-$process-${vdd}V-${temp}C
mkdir -p "$folder"
cd "$folder"
"$root/tools/corner.sh" "$process" "$vdd" "$temp"

SPICE_USERINIT_DIR=$folder ngspice -b "$deck" > run.log 2>&1 || { echo "bench.sh: ngspice failed, see $folder/run.log" >&2; exit 1; }
if grep -Eq '^(Error|ERROR)|simulation\(s\) aborted|Timestep too small|failed!' run.log; then
  echo "bench.sh: $(grep -Em1 '^(Error|ERROR)|aborted|Timestep too small|failed!' run.log), see $folder/run.log" >&2
  exit 1
fi
grep -E '^[A-Za-z_][A-Za-z0-9_]* *= ' run.log | sed "s/^/$process ${vdd}V ${temp}C: /"
