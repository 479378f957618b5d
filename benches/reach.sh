#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# reach.sh  Band 0 at VH: the drawn VCO's top frequency
# ----------------------------------------------------------------------------
# usage: bash benches/reach.sh [CORNER [TEMP]]   (from the project's root)
#        REACH_LOW=1: band 31 at VL too (the range's bottom end)
# under signoff: $SIGNOFF_HEADER, $SIGNOFF_NETLIST (the extraction, or the
# schematic with --schematic), $SIGNOFF_DIR, $SIGNOFF_CORNER, $SIGNOFF_TEMP
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
fail() { echo "reach.sh: $*" >&2; exit 1; }
t_begin=$(date +%s.%N)
[ -x "$root/build/bin/meas" ] || fail "no build/bin/meas (make -C meas)"

corner=${SIGNOFF_CORNER:-${1:-tt}}
case $corner in tt|ss|ff) ;; *) fail "unknown corner '$corner' (tt, ss, ff)" ;; esac
temp=${2:-}
[ -n "${SIGNOFF_HEADER:-}" ] && temp=""
top=${SIGNOFF_DIR:-$root/build/run/reach-$corner${temp:+-T$temp}}

# VH and VL as benches/vco.sh: 0.68 and 0.32 VDD
pts="0:0.68"
[ "${REACH_LOW:-0}" = 1 ] && pts+=" 31:0.32"

# exact points: 40 ns settle, four cycles, 55 steps a cycle (vco.sh points)
bash "$root/benches/vco.sh" points "$top" "$corner" "$pts" $temp \
  || fail "vco.sh points failed in $top"
csv=$top/tuning.csv
[ -s "$csv" ] || fail "no $csv"
rows=$(awk 'NR > 1' "$csv" | wc -l)
want=$(wc -w <<< "$pts")
[ "$rows" -eq "$want" ] || fail "$rows rows in $csv, $want expected"

f0=$(awk -F, 'NR > 1 && $1 == 0 { printf "%.3f", $3 / 1e6; n++ } END { exit n != 1 }' "$csv") \
  || fail "no single band 0 row in $csv"
awk -v f="$f0" 'BEGIN { exit !(f > 50 && f < 5000) }' || fail "band 0 at VH is $f0 MHz, not a ring frequency"
echo "f_high_mhz = $f0"
if [ "${REACH_LOW:-0}" = 1 ]; then
  f31=$(awk -F, 'NR > 1 && $1 == 31 { printf "%.3f", $3 / 1e6; n++ } END { exit n != 1 }' "$csv") \
    || fail "no single band 31 row in $csv"
  echo "band31_vl_mhz = $f31"
fi
echo "wall_s = $(awk -v a="$t_begin" -v b="$(date +%s.%N)" 'BEGIN { printf "%.1f", b - a }')"
sed -n 's/^cpu_s = /cpu_s = /p' "$top/cpu.txt" | grep . || fail "no cpu_s in $top/cpu.txt"
