#!/usr/bin/env bash
# the dac bench's steps at the carries over fixed mismatch seeds at tt (RX_DAC_CARRIES=1), two
# seeds at a time with two ngspice runs each; signoff adds a plain run without mismatch
# usage: dac_seeds.sh [SEEDS [FOLDER]]
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
seeds=${1:-20}
out=${2:-$root/build/dac_seeds}
rm -rf "$out"
mkdir -p "$out"
cd "$root"

# what the runs used, for the record
{
  git log -1 --format='commit %H' 2>/dev/null || echo "commit unknown"
  git status --short -- cir benches 2>/dev/null || true
  sha1sum cir/rx_dac.sp cir/rx_sa.sp cir/rx_ctle.sp cir/rx_bias.sp cir/rx_clkbuf.sp cir/rx_sr.sp benches/dac_bench.py
} > "$out/versions.txt"

status=0
RX_DAC_CARRIES=1 signoff sim -j 2 --samples "$seeds" --out "$out/run" signoff/rx.toml dac --corner tt \
  > "$out/signoff.log" 2>&1 || status=$?
python3 tools/dac_seeds.py "$out/run" "$seeds" | tee "$out/summary.txt"
if [ "$status" -ne 0 ]; then
  echo "dac_seeds: signoff sim exited with $status, see $out/signoff.log" >&2
  exit "$status"
fi
