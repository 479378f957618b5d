#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# vco_start.sh  Fixed-current settling after a cold start
# ----------------------------------------------------------------------------
# usage: bash benches/vco_start.sh [CORNER:TEMP ...]   (default tt:27 ss:125 ss:-40)
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
meas=$root/build/bin/meas
fail() { echo "vco_start.sh: $*" >&2; exit 1; }
[ -x "$meas" ] || fail "no $meas (make -C meas)"
points=${*:-"tt:27 ss:125 ss:-40"}
# times after EN (1 us in benches/vco_start.sp) at which the error is printed
after="5 10 15 20 25 30 40 50 60 80 100"
t_start=$SECONDS
cpu=0
for pt in $points; do
  corner=${pt%%:*}; temp=${pt#*:}
  dir=$root/build/run/vco-start-$corner-T$temp
  mkdir -p "$dir"; rm -f "$dir/vco_start.dat"
  RUN_DIR=$dir /usr/bin/time -f "%U %S" -o "$dir/time.txt" "$root/benches/run" benches/vco_start.sp "$corner" "$temp" \
    2> "$dir/run.err" || { cat "$dir/run.err" >&2; fail "ngspice failed at $corner $temp C"; }
  c=$(awk '{print $1 + $2}' "$dir/time.txt"); cpu=$(awk -v a="$cpu" -v b="$c" 'BEGIN{print a + b}')
  f=$dir/vco_start.dat
  [ -s "$f" ] || fail "no waveform $f"
  # final: the mean over the last 20 us, 180 to 200 us after EN
  fin=$("$meas" mean "$f" 'i(vmf)' --from 181u --to 201u | sed -n 's/^mean = //p')
  [ -n "$fin" ] || fail "meas mean failed at $corner $temp C"
  awk -v i="$fin" 'BEGIN{exit !(i < -1e-6 || i > 1e-6)}' || fail "no fixed current at $corner $temp C"
  tag=${corner}_T${temp/-/m}
  echo "${tag}_ifix_ua = $(awk -v i="$fin" 'BEGIN{printf "%.4f", (i < 0 ? -i : i) * 1e6}')"
  for a in $after; do
    v=$("$meas" value "$f" 'i(vmf)' --at "$((a + 1))u" | sed -n 's/^value = //p')
    [ -n "$v" ] || fail "meas value failed at $a us, $corner $temp C"
    echo "${tag}_ifix_err_pct_${a}us = $(awk -v v="$v" -v z="$fin" 'BEGIN{printf "%.4f", 100 * (v / z - 1)}')"
  done
done
echo "wall_s = $((SECONDS - t_start))"
echo "cpu_s = $cpu"
