#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# presc45.sh  Prescaler ratio and fmax from the presc45.sp records
# ----------------------------------------------------------------------------
# usage: bash benches/presc45.sh [CORNER] [TEMP] [VDD]   (from the project's root)
# ratio: freq(CLK) / freq(POUT) over CLK periods 20..80
# ok: ratio within 0.01 of 4 + MC, POUT edges equal at 10, 50, 90% of VDD
# fmax: highest frequency with every lower point ok
# Fails on a failed run or a missing record.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
corner=${1:-tt}; temp=${2:-}; vdd=${3:-}
meas=$root/build/bin/meas
[ -x "$meas" ] || { echo "presc45: no $meas (make -C meas)" >&2; exit 1; }
dir=${RUN_DIR:-$root/build/run/presc45-$corner${temp:+-T$temp}${vdd:+-V$vdd}}
RUN_DIR=$dir benches/run benches/presc45.sp "$corner" "$temp" "$vdd"
v=$(awk '$1==".param" && $2 ~ /^vdd=/ {sub("vdd=","",$2); print $2}' "$dir/run.sp" | tail -n 1)
[ -n "$v" ] || { echo "presc45: no supply in $dir/run.sp" >&2; exit 1; }
get() { awk -v k="$1" '$1==k {print $3}'; }
for m in 0 1; do
  fmax=0; run=1
  for fx in 1 4 8 12 14 16 18 20 24 28 32 36 40; do
    f="$dir/presc45-f$fx-mc$m.dat"
    [ -f "$f" ] || { echo "presc45: no record $f" >&2; exit 1; }
    per=$(awk -v x="$fx" 'BEGIN{printf "%.6e", 1e-9/(x/10)}')
    t1=$(awk -v p="$per" 'BEGIN{printf "%.6e", 20*p}')
    t2=$(awk -v p="$per" 'BEGIN{printf "%.6e", 79.5*p}')
    fc=$("$meas" freq "$f" 'v(clk)' --from "$t1" --to "$t2" | get freq_hz)
    ok=1; ratio=0
    if out=$("$meas" freq "$f" 'v(pout)' --from "$t1" --to "$t2" 2>/dev/null); then
      fp=$(get freq_hz <<< "$out"); e50=$(get edges <<< "$out")
      lo=$(awk -v v="$v" 'BEGIN{print 0.1*v}'); hi=$(awk -v v="$v" 'BEGIN{print 0.9*v}')
      e10=$("$meas" freq "$f" 'v(pout)' --level "$lo" --from "$t1" --to "$t2" 2>/dev/null | get edges || echo -1)
      e90=$("$meas" freq "$f" 'v(pout)' --level "$hi" --from "$t1" --to "$t2" 2>/dev/null | get edges || echo -1)
      ratio=$(awk -v a="$fc" -v b="$fp" 'BEGIN{printf "%.4f", a/b}')
      ok=$(awk -v r="$ratio" -v m="$m" -v a="$e10" -v b="$e50" -v c="$e90" \
        'BEGIN{d=r-4-m; if (d<0) d=-d; print (d<0.01 && a==b && b==c) ? 1 : 0}')
    else
      e10=-; e50=-; e90=-; ok=0
    fi
    fg=$(awk -v x="$fx" 'BEGIN{print x/10}')
    echo "f_ghz = $fg mc = $m ratio = $ratio edges_10_50_90 = $e10 $e50 $e90 ok = $ok"
    if [ "$run" = 1 ]; then
      if [ "$ok" = 1 ]; then fmax=$fg; else run=0; fi
    fi
  done
  echo "fmax_mc${m}_ghz = $fmax"
done
