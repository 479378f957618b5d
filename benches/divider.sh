#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# divider.sh  Divider counts from the divider.sp records
# ----------------------------------------------------------------------------
# usage: bash benches/divider.sh [CORNER] [TEMP] [VDD]   (from the project's root)
# counts_ok: every FB period holds N CLK edges
# chg_ok: every period holds 31 or 32
# from_reload_ns: each change of P and S from its nearest reload edge,
#   negative before it
# Fails on a failed run, a missing record or a wrong count, after printing all.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
corner=${1:-tt}; temp=${2:-}; vdd=${3:-}
meas=$root/build/bin/meas
[ -x "$meas" ] || { echo "divider: no $meas (make -C meas)" >&2; exit 1; }
dir=${RUN_DIR:-$root/build/run/divider-$corner${temp:+-T$temp}${vdd:+-V$vdd}}
RUN_DIR=$dir benches/run benches/divider.sp "$corner" "$temp" "$vdd"
v=$(awk '$1==".param" && $2 ~ /^vdd=/ {sub("vdd=","",$2); print $2}' "$dir/run.sp" | tail -n 1)
[ -n "$v" ] || { echo "divider: no supply in $dir/run.sp" >&2; exit 1; }
lvl=$(awk -v v="$v" 'BEGIN{print v/2}')
edges() { "$meas" edges "$1" "$2" --level "$lvl" ${3:-} | awk '$1=="edge_s" {print $3}'; }
# counts FILE -> one count a FB period
counts() {
  awk 'NR==FNR {c[++n]=$1; next} {f[++m]=$1}
       END {j=1; for (i=2;i<=m;i++) {k=0; while (j<=n && c[j]<=f[i]) {if (c[j]>f[i-1]) k++; j++} print k}}' \
    <(edges "$1" 'v(clk)') <(edges "$1" 'v(fb)')
}
bad=0
for n in 16 23 32; do
  for fm in 800 400; do
    f="$dir/divider-n$n-f$fm.dat"
    [ -f "$f" ] || { echo "divider: no record $f" >&2; exit 1; }
    c=$(counts "$f" | tr '\n' ' ')
    ok=$(awk -v n="$n" -v c="$c" 'BEGIN{k=split(c,a," "); o=(k>=3); for(i=1;i<=k;i++) if (a[i]!=n) o=0; print o}')
    [ "$ok" = 1 ] || bad=1
    echo "n_set = $n f_mhz = $fm counts = $c counts_ok = $ok"
  done
done
# overspeed (1.2 x the VCO's top: 1.4 GHz at ss, 1.6 at tt, 2.0 at ff): printed,
# the corner's own point to be read against its need (not gated here)
for fm in 1400 1600 2000; do
  f="$dir/divider-n19-f$fm.dat"
  [ -f "$f" ] || { echo "divider: no record $f" >&2; exit 1; }
  c=$(counts "$f" | tr '\n' ' ')
  ok=$(awk -v c="$c" 'BEGIN{k=split(c,a," "); o=(k>=3); for(i=1;i<=k;i++) if (a[i]!=19) o=0; print o}')
  echo "overspeed n_set = 19 f_mhz = $fm counts = $c overspeed_ok = $ok"
done
f="$dir/divider-chg.dat"
[ -f "$f" ] || { echo "divider: no record $f" >&2; exit 1; }
c=$(counts "$f" | tr '\n' ' ')
ok=$(awk -v c="$c" 'BEGIN{k=split(c,a," "); o=(k>=20); for(i=1;i<=k;i++) if (a[i]!=31 && a[i]!=32) o=0; print o}')
[ "$ok" = 1 ] || bad=1
echo "change 31 <-> 32: counts = $c chg_ok = $ok"
# reload edges: the last POUT rising edge before each FB falling edge
reload=$(awk 'NR==FNR {p[++n]=$1; next} {r=0; for (i=1;i<=n;i++) if (p[i]<$1) r=p[i]; if (r>0) print r}' \
  <(edges "$f" 'v(xdiv.pout)') <(edges "$f" 'v(fb)' --fall))
for dirn in "" --fall; do
  edges "$f" 'v(p3)' $dirn
done | sort -g | while read -r t; do
  awk -v t="$t" -v r="$reload" 'BEGIN{k=split(r,a," "); best=1; for(i=1;i<=k;i++){d=t-a[i]; if ((d<0?-d:d) < (best<0?-best:best)) best=d}
    printf "change_at_ns = %.3f from_reload_ns = %.3f\n", t*1e9, best*1e9}'
done
echo "divider_ok = $((1-bad))"
[ "$bad" = 0 ]
