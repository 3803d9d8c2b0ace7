#!/usr/bin/env bash
# runs each block's shortest design bench at the crossed corners, two runs at a time,
# one folder a run under build/crossed, and fails when a run fails or a figure is missing
# usage: crossed.sh
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
out=$root/build/crossed
rm -rf "$out"
mkdir -p "$out"

# what the runs used, for the record
{
  git -C "$root" log -1 --format='commit %H' 2>/dev/null || echo "commit unknown"
  git -C "$root" status --short -- cir benches 2>/dev/null || true
  (cd "$root" && sha1sum cir/*.sp benches/*.sp)
} > "$out/versions.txt"

# deck, temperature of ff with wcs passives, temperature of ss with bcs passives, figures
# a figure is an extended regex that a line of run.log must match, with its number
number='-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?'
jobs=(
  "pad.sp 27 27 cpad_ff cdiode_ff"
  "term_switch.sp 100 0 rswitch_max_ohm ropen_min_ohm ropen_max_ohm leak_max_na cin_side_ff"
  "bias.sp 0 100 i_instage_ua i_ctle_ua i_dac_ua i_supply_ua v_pin_instage v_pin_ctle v_pin_dac"
  "bias_startup.sp 0 100 i_slow_ua i_fast_ua i_held_ua t_slow_start t_fast_start t_held_start"
  "clkbuf.sp 27 27 delay_cks0_ps delay_ckd0_ps duty_cks0_pct duty_ckd0_pct duty_cks180_pct duty_ckd180_pct current_ma"
  "instage_op.sp 0 100 loop_worst"
  "instage_ac.sp 0 100 gain_min_db gain_max_db bw_min_ghz out_cm_min_v out_cm_max_v supply_max_ma"
  "instage_dc.sp 0 100 compression_max_db"
  "digital_timing.sp 27 27 sr_set sr_reset mux_sel_up_q_up mux_sel_down_q_down mux_sel_up_q_down mux_sel_down_q_up \
    mux_d0_up_q_up mux_d1_up_q_up mux_d1_down_q_down dff_clk_q_up dff_clk_q_down force_errors i_sr i_mux i_dff"
  "demux_function.sp 27 27 edges errors clk200_fall_after_ckd0 load_after_shift load_before_shift i_chain"
  "ctle_ac.sp 27 27 input_cm output_cm dc_gain_db peaking_800m_db supply_ma"
  "ctle_shift.sp 27 27 lambda_mv_0 lambda_mv_1 lambda_mv_2 lambda_mv_3 cm_move_mv_0 cm_move_mv_3 off_leak_bound_mv \
    off_toggle_mv tran_lambda_10_minus_11_mv"
  "sa_decision.sp 27 27 'vid 10m decision' 'code 63 current'"
  "retime_window.sp 27 27 wrong_bits decision_even_max_ps decision_odd_max_ps ckd180_after_cks0_ps \
    setup_margin_ps hold_margin_ps"
)

# one bench at one corner, with the figures it printed copied to figures.txt
run() {
  local deck=$1 process=$2 vdd=$3 temp=$4 passive=$5
  shift 5
  local folder=$out/$(basename "$deck" .sp)-$process-${vdd}V-${temp}C-$passive
  local status=""
  mkdir -p "$folder"
  TIMEFORMAT='%U'
  { time BENCH_ROOT=$out "$root/tools/bench.sh" "$root/benches/$deck" "$process" "$vdd" "$temp" "$passive" \
      > "$folder/bench.log" 2>&1; } 2> "$folder/cpu_seconds" || status="run failed"
  : > "$folder/figures.txt"
  for figure in "$@"; do
    grep -E "^$figure *=? *$number" "$folder/run.log" >> "$folder/figures.txt" 2>/dev/null || status=${status:-"no $figure"}
  done
  status=${status:-pass}
  echo "$status" > "$folder/status"
  echo "$deck $process/$passive ${vdd}V ${temp}C: $status, $(cat "$folder/cpu_seconds") s"
}

# runs start in list order, so the ctle, slicer, dac and retiming decks run last
running=0
for job in "${jobs[@]}"; do
  eval "set -- $job"
  deck=$1 ffwcs=$2 ssbcs=$3
  shift 3
  for corner in "ss 1.14 0 wcs" "ff 1.26 100 bcs" "ff 1.26 $ffwcs wcs" "ss 1.14 $ssbcs bcs"; do
    if (( running >= 2 )); then
      wait -n || true
      running=$((running - 1))
    fi
    # shellcheck disable=SC2086
    run "$deck" $corner "$@" &
    running=$((running + 1))
  done
done
wait

# summary
failed=0
for folder in "$out"/*/; do
  name=$(basename "$folder")
  status=$(cat "$folder/status" 2>/dev/null || echo "no status")
  [ "$status" = pass ] || { echo "FAIL $name: $status" >&2; failed=1; }
  sed "s|^|$name: |" "$folder/figures.txt" 2>/dev/null
done > "$out/summary.txt"
cat "$out/summary.txt"
expected=$(( ${#jobs[@]} * 4 ))
found=$(find "$out" -mindepth 2 -maxdepth 2 -name status | wc -l)
[ "$found" -eq "$expected" ] || { echo "crossed.sh: $found of $expected runs left a status" >&2; failed=1; }
[ "$failed" -eq 0 ] && echo "crossed corners: every run passed and printed its figures" || { echo "crossed corners: FAIL" >&2; exit 1; }
