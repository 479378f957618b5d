#!/usr/bin/env bash
# Pump figures from benches/cp.sp.
# usage: benches/cp.sh CORNER [TEMP] [VDD]      (from the project's root)
# Prints, from the deck's operating points, the up and down current of every
# trim code at VL, Vmid and VH, each as a ratio to IR/4 x (trim+1), and the
# up/down mismatch 200 (Iup - Idn) / (Iup + Idn) in %; then the worst
# mismatch; then the charge per 1 ns pulse (up alone, down alone, both) at
# codes 0, 15 and 31 against Icp x 1 ns; then the pump's supply power.
# A missing line fails.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
corner=${1:-tt}; temp=${2:-}; vdd=${3:-}
dir=${RUN_DIR:-$root/build/run/cp-$corner${temp:+-T$temp}${vdd:+-V$vdd}}
RUN_DIR=$dir "$root/benches/run" "$root/benches/cp.sp" "$corner" "$temp" "$vdd"
log=$dir/run.log
n=$(grep -c '^DCUP' "$log" || true); m=$(grep -c '^DCDN' "$log" || true); k=$(grep -c '^TRAN' "$log" || true)
[ "$n" = 96 ] && [ "$m" = 96 ] && [ "$k" = 9 ] || { echo "cp.sh: expected 96 DCUP, 96 DCDN, 9 TRAN lines, got $n, $m, $k" >&2; exit 1; }
echo "corner $corner${temp:+ T=$temp}${vdd:+ VDD=$vdd} (schematic, benches/cp.sp)"
awk '
  $1 == "DCUP" { up[$3 " " $5] = $7; ir[$3 " " $5] = $9; keys[$3 " " $5] = 1 }
  $1 == "DCDN" { dn[$3 " " $5] = $7 }
  $1 == "TRAN" { tr[++nt] = $0 }
  $1 == "RESULT" { res[$2] = $3 }
  END {
    print " code  vout/VDD   Iup_uA   ratio    Idn_uA   ratio   mismatch_%"
    worst = 0
    for (c = 0; c < 32; c++) for (j = 0; j < 3; j++) {
      v = (j == 0) ? "0.32" : (j == 1) ? "0.5" : "0.68"; key = c " " v
      if (!(key in up) || !(key in dn)) { print "cp.sh: missing code " c " at " v > "/dev/stderr"; exit 1 }
      u = up[key]; d = dn[key]; unit = ir[key] / 4
      mm = 200 * (u - d) / (u + d); a = (mm < 0) ? -mm : mm
      if (a > worst) { worst = a; wk = key }
      if (j == 1) icp[c] = (u + d) / 2
      printf "%5d  %6s  %8.3f  %6.4f  %8.3f  %6.4f  %+7.2f\n", c, v, u * 1e6, u / unit / (c + 1), d * 1e6, d / unit / (c + 1), mm
    }
    printf "ir_ua = %.3f\n", ir["0 0.5"] * 1e6
    printf "icp_code0_ua = %.3f\nicp_code31_ua = %.3f\n", icp[0] * 1e6, icp[31] * 1e6
    printf "mismatch_worst_pct = %.2f   (code, vout/VDD = %s)\n", worst, wk
    print " code  vout/VDD   q_up_fC  q_dn_fC  q_both_fC   Icp x 1 ns (fC)"
    for (i = 1; i <= nt; i++) { split(tr[i], f, " "); printf "%5d  %6s  %8.2f %8.2f %9.2f   %8.2f\n", f[3], f[5], f[7], f[9], f[11], icp[f[3]] * 1e6 }
    printf "power_idle_uw_code31 = %.1f\npower_both_on_uw_code31 = %.1f\n", res["power_idle_uw_code31"] * 1e6, res["power_both_on_uw_code31"] * 1e6
    if (!("en_low_idd_na" in res) || !("en_low_iout_na" in res)) { print "cp.sh: no EN-low figures" > "/dev/stderr"; exit 1 }
    printf "en_low_idd_na = %.3f\nen_low_iout_na = %.3f\n", res["en_low_idd_na"], res["en_low_iout_na"]
  }' "$log"
