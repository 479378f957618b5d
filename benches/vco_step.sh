#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# vco_step.sh  Frequency settling after EN and after a band step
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
# events: EN at 5 ns, unit 10 on at 805 ns, off at 1005 ns, run to 1205 ns
# (benches/vco_step.sp); name:time:read, the error read from `read` ns
# after the event. EN: the V-to-I slews its output for about 250 ns and
# the native pair's channel charge kicks VCTRL, which the filter's network
# spreads for about 400 ns more; the band steps start after that.
events="en:5:300 on:805:100 off:1005:100"
tend=1205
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
  # the ring's first rising edge after EN
  t1=$("$meas" edges "$f" 'v(osc_o)' --level "$lev" --from 5n | awk '$1 == "edge_s" {print $3; exit}')
  [ -n "$t1" ] || fail "no OSC_O edge after EN at $corner"
  echo "${corner}_en_first_edge_ns = $(awk -v t="$t1" 'BEGIN{printf "%.1f", t * 1e9 - 5}')"
  set -- $events
  for ev in "$@"; do
    IFS=: read -r name te rd <<< "$ev"
    shift
    tn=$tend; [ $# -gt 0 ] && tn=$(cut -d: -f2 <<< "$1")
    # frequency over 30 ns from `rd` ns after the event, and over the last
    # 50 ns before the next event (the final value)
    fa=$("$meas" freq "$f" 'v(osc_o)' --level "$lev" --from "$((te + rd))n" --to "$((te + rd + 30))n" | sed -n 's/^freq_hz = //p')
    fz=$("$meas" freq "$f" 'v(osc_o)' --level "$lev" --from "$((tn - 51))n" --to "$((tn - 1))n" | sed -n 's/^freq_hz = //p')
    [ -n "$fa" ] && [ -n "$fz" ] || fail "meas freq failed after $name at $corner"
    echo "${corner}_${name}_f_mhz = $(awk -v f="$fz" 'BEGIN{printf "%.3f", f / 1e6}')"
    echo "${corner}_${name}_err${rd}_pct = $(awk -v a="$fa" -v z="$fz" 'BEGIN{printf "%.4f", 100 * (a / z - 1)}')"
  done
  p=$("$meas" mean "$f" 'i(vdd)' --from 754n --to 804n | sed -n 's/^mean = //p')
  [ -n "$p" ] || fail "meas mean failed at $corner"
  echo "${corner}_p_vco_mw = $(awk -v i="$p" -v v="$vddv" 'BEGIN{printf "%.3f", -i * v * 1e3}')"
done
echo "wall_s = $((SECONDS - t_start))"
echo "cpu_s = $cpu"
