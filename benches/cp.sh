#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# cp.sh  Charge pump figures from benches/cp.sp
# ----------------------------------------------------------------------------
# usage: bash benches/cp.sh CORNER [TEMP] [VDD]
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
fail() { echo "cp.sh: $*" >&2; exit 1; }
corner=${1:-tt}; temp=${2:-}; vdd=${3:-}
case $corner in tt) t0=27 ;; ss) t0=125 ;; ff) t0=-40 ;; *) fail "unknown corner '$corner'" ;; esac
lc=$root/build/bin/loopcalc
[ -x "$lc" ] || fail "no $lc (make -C model)"
dir=${RUN_DIR:-$root/build/run/cp-$corner${temp:+-T$temp}${vdd:+-V$vdd}}
mkdir -p "$dir"
start=$SECONDS
# ngspice's own CPU time, user + sys
RUN_DIR=$dir /usr/bin/time -f "%U %S" -o "$dir/time.txt" \
  "$root/benches/run" "$root/benches/cp.sp" "$corner" "$temp" "$vdd" || fail "the bench failed"
wall=$((SECONDS - start))
log=$dir/run.log

# every line the deck must print
n_dc=$(grep -c '^DC ' "$log" || true)
n_su=$(grep -c '^COMP up ' "$log" || true)
n_sd=$(grep -c '^COMP dn ' "$log" || true)
n_st=$(grep -c '^SETTLE ' "$log" || true)
n_tr=$(grep -c '^TRAN ' "$log" || true)
[ "$n_dc" = 480 ] || fail "expected 480 DC lines (32 codes x 5 IR x 3 levels), got $n_dc"
[ "$n_su" -ge 80 ] && [ "$n_sd" -ge 80 ] || fail "compliance sweeps short: $n_su up, $n_sd down points"
[ "$n_st" = 2 ] && [ "$n_tr" = 3 ] || fail "expected 2 SETTLE and 3 TRAN lines, got $n_st and $n_tr"
for k in vdd_v compliance_up_v compliance_dn_v power_idle_uw_code15 power_both_uw_code15 power_ir_ua_code15 \
         power_idle_uw_code31 power_both_uw_code31 power_ir_ua_code31 en_low_idd_na en_low_iout_na; do
  grep -q "^RESULT $k " "$log" || fail "no $k in $log"
done
res() { sed -n "s/^RESULT $1 //p" "$log" | head -n 1; }

# the pump table for the loop analysis (model/cp_pump.csv gathers the corners)
csv=$dir/cp_pump.csv
{
  echo "corner,temp_c,code,vfrac,ir_up_a,iup_a,ir_dn_a,idn_a"
  awk -v c="$corner" -v t="${temp:-$t0}" '$1 == "DC" {
    printf "%s,%s,%s,%s,%s,%s,%s,%s\n", c, t, $3, $5, $7, $9, $11, $13 }' "$log"
} > "$csv"

echo "corner $corner${temp:+ T=$temp}${vdd:+ VDD=$vdd} (schematic, benches/cp.sp; table $csv)"
echo "VDD $(res vdd_v) V"
# Icp / IR at Vmid, the mean of up and down, at each IR; ideal (code + 1) / 4
echo " code   Icp/IR at Vmid for IR (uA):"
awk '$1 == "DC" && $5 + 0 == 0.5 { k = $3; n[k]++; ir[k, n[k]] = $7; r[k, n[k]] = ($9 / $7 + $13 / $11) / 2 }
  END {
    printf "      "; for (j = 1; j <= n[0]; j++) printf "  %7.2f", ir[0, j] * 1e6; printf "   ideal\n"
    for (c = 0; c < 32; c++) {
      printf "%5d ", c; for (j = 1; j <= n[c]; j++) printf "  %7.4f", r[c, j]; printf "  %6.3f\n", (c + 1) / 4 } }' "$log"
"$lc" --pump-figures "$csv" --codes 8:31 | sed 's/^/cp_/' || fail "loopcalc --pump-figures failed on $csv"
echo "compliance_up_v = $(res compliance_up_v)   (code 31, I_sum 130 uA: up within 2 % of its Vmid value up to here)"
echo "compliance_dn_v = $(res compliance_dn_v)   (down within 2 % from here)"
awk -v v="$(res vdd_v)" -v u="$(res compliance_up_v)" -v d="$(res compliance_dn_v)" \
  'BEGIN { printf "compliance_margin_vh_mv = %.0f\ncompliance_margin_vl_mv = %.0f\n", (u - 0.68 * v) * 1e3, (0.32 * v - d) * 1e3 }'
awk '$1 == "SETTLE" { printf "settle_%s_ns = %.0f rising, %.0f falling   (IR step, %s -> %s uA of pump current)\n", $2, $8, $10, $4, $6 }' "$log"
echo " code   IR_uA  q_up_fC  q_dn_fC  q_both_fC  (IR/4)(code+1) x 1 ns (fC)"
awk '$1 == "TRAN" { printf "%5d  %6.2f  %7.2f  %7.2f  %9.3f  %8.2f\n", $3, $5, $7, $9, $11, $5 / 4 * ($3 + 1) }' "$log"
for c in 15 31; do
  echo "power_idle_uw_code$c = $(res power_idle_uw_code$c)   both on $(res power_both_uw_code$c) uW, IR $(res power_ir_ua_code$c) uA"
done
echo "en_low_idd_na = $(res en_low_idd_na)"
echo "en_low_iout_na = $(res en_low_iout_na)"
echo "wall_s = $wall"
awk '{ printf "cpu_s = %.0f\n", $1 + $2 }' "$dir/time.txt"
