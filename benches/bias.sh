#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# bias.sh  Bias bench figures and start-up times
# ----------------------------------------------------------------------------
# usage: benches/bias.sh CORNER [TEMP] [VDD]      (from the project's root)
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
corner=${1:-tt}; temp=${2:-}; vdd=${3:-}
meas=$root/build/bin/meas
[ -x "$meas" ] || { echo "bias.sh: no $meas (make -C meas)" >&2; exit 2; }
dir=${RUN_DIR:-$root/build/run/bias-$corner${temp:+-T$temp}${vdd:+-V$vdd}}
RUN_DIR=$dir "$root/benches/run" "$root/benches/bias.sp" "$corner" "$temp" "$vdd"
log=$dir/run.log; dat=$dir/bias.dat
echo "corner $corner${temp:+ T=$temp}${vdd:+ VDD=$vdd} (schematic, benches/bias.sp)"
grep '^RESULT' "$log" | awk '{printf "%s = %s\n", $2, $3}'
vddv=$(awk '$1 == "RESULT" && $2 == "vdd_v" {print $3}' "$log")
[ -n "$vddv" ] || { echo "bias.sh: no vdd_v" >&2; exit 1; }
t_en=$("$meas" edges "$dat" "v(en1)" --level "$(awk -v v="$vddv" 'BEGIN{print v/2}')" | awk '$1=="edge_s"{print $3; exit}')
t_sup=$("$meas" edges "$dat" "v(vdd2)" --level "$(awk -v v="$vddv" 'BEGIN{print 0.99*v}')" | awk '$1=="edge_s"{print $3; exit}')
[ -n "$t_en" ] && [ -n "$t_sup" ] || { echo "bias.sh: no EN or supply edge" >&2; exit 1; }
names=(ib_cmp ib_cp ib_vco ir_cp ir_vco)
worst_en=0; worst_sup=0
for copy in s t; do
  for k in 1 2 3 4 5; do
    read -r fin pk < <(awk -v c="$copy$k" '$1 == "END" && $2 == c {print $3, $4}' "$log")
    [ -n "${fin:-}" ] || { echo "bias.sh: no end value for $copy$k" >&2; exit 1; }
    sig="i(v$copy$k)"
    lo=$(awk -v f="$fin" 'BEGIN{printf "%.6e", 0.95*f}'); hi=$(awk -v f="$fin" 'BEGIN{printf "%.6e", 1.05*f}')
    last=$( { "$meas" edges "$dat" "$sig" --level "$lo"; "$meas" edges "$dat" "$sig" --level "$lo" --fall 2>/dev/null || true; } |
            awk '$1=="edge_s"{print $3}' | sort -g | tail -1)
    [ -n "$last" ] || { echo "bias.sh: $sig never reaches 95 % of $fin" >&2; exit 1; }
    if awk -v p="$pk" -v h="$hi" 'BEGIN{exit !(p > h)}'; then
      l2=$( { "$meas" edges "$dat" "$sig" --level "$hi"; "$meas" edges "$dat" "$sig" --level "$hi" --fall; } | awk '$1=="edge_s"{print $3}' | sort -g | tail -1)
      last=$(printf '%s\n%s\n' "$last" "$l2" | sort -g | tail -1)
    fi
    t0=$t_en; [ "$copy" = t ] && t0=$t_sup
    ts=$(awk -v a="$last" -v b="$t0" 'BEGIN{printf "%.3f", (a - b) * 1e6}')
    what=en; [ "$copy" = t ] && what=supply
    echo "startup_${what}_${names[$((k-1))]}_us = $ts"
    if [ "$copy" = s ]; then worst_en=$(awk -v a="$ts" -v b="$worst_en" 'BEGIN{print (a > b) ? a : b}')
    else worst_sup=$(awk -v a="$ts" -v b="$worst_sup" 'BEGIN{print (a > b) ? a : b}'); fi
  done
done
echo "startup_en_us = $worst_en"
echo "startup_supply_us = $worst_sup"
