#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# vco_step.sh  Frequency 100 ns after EN and after a band step
# ----------------------------------------------------------------------------
# usage: bash benches/vco_step.sh [CORNER ...]     (default: tt ss ff)
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
meas=$root/build/bin/meas
fail() { echo "vco_step.sh: $*" >&2; exit 1; }
[ -x "$meas" ] || fail "no $meas (make -C meas)"
corners=${*:-"tt ss ff"}
t_start=$SECONDS
cpu=0
# events: EN at 5 ns, unit 9 on at 205 ns, off at 405 ns (benches/vco_step.sp)
events="en:5 on:205 off:405"
for corner in $corners; do
  dir=$root/build/run/vco-step-$corner
  mkdir -p "$dir"; rm -f "$dir/vco_step.dat"
  RUN_DIR=$dir /usr/bin/time -f "%U %S" -o "$dir/time.txt" "$root/benches/run" benches/vco_step.sp "$corner" \
    2> "$dir/run.err" || { cat "$dir/run.err" >&2; fail "ngspice failed at $corner"; }
  c=$(awk '{print $1 + $2}' "$dir/time.txt"); cpu=$(awk -v a="$cpu" -v b="$c" 'BEGIN{print a + b}')
  f=$dir/vco_step.dat
  [ -s "$f" ] || fail "no waveform $f"
  vddv=$(sed -n 's/^vdd_v = //p' "$dir/run.log" | head -n 1)
  [ -n "$vddv" ] || fail "no vdd_v in $dir/run.log"
  lev=$(awk -v v="$vddv" 'BEGIN{print v/2}')
  ien=$(sed -n 's/^i_en_low_a = //p' "$dir/run.log" | head -n 1)
  [ -n "$ien" ] || fail "no i_en_low_a in $dir/run.log"
  echo "${corner}_i_en_low_ua = $(awk -v i="$ien" 'BEGIN{printf "%.4f", -i * 1e6}')"
  for ev in $events; do
    name=${ev%%:*}; te=${ev#*:}
    # frequency over 30 ns from 100 ns after the event, and over the last
    # 50 ns before the next event (the final value)
    fa=$("$meas" freq "$f" 'v(osc_o)' --level "$lev" --from "$((te + 100))n" --to "$((te + 130))n" | sed -n 's/^freq_hz = //p')
    fz=$("$meas" freq "$f" 'v(osc_o)' --level "$lev" --from "$((te + 149))n" --to "$((te + 199))n" | sed -n 's/^freq_hz = //p')
    [ -n "$fa" ] && [ -n "$fz" ] || fail "meas freq failed after $name at $corner"
    echo "${corner}_${name}_f_mhz = $(awk -v f="$fz" 'BEGIN{printf "%.3f", f / 1e6}')"
    echo "${corner}_${name}_err100_pct = $(awk -v a="$fa" -v z="$fz" 'BEGIN{printf "%.4f", 100 * (a / z - 1)}')"
  done
  p=$("$meas" mean "$f" 'i(vdd)' --from 154n --to 204n | sed -n 's/^mean = //p')
  [ -n "$p" ] || fail "meas mean failed at $corner"
  echo "${corner}_p_vco_mw = $(awk -v i="$p" -v v="$vddv" 'BEGIN{printf "%.3f", -i * v * 1e3}')"
done
echo "wall_s = $((SECONDS - t_start))"
echo "cpu_s = $cpu"
