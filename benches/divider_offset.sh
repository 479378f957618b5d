#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# divider_offset.sh  Static phase offset of divider, PFD and pump
# ----------------------------------------------------------------------------
# usage: bash benches/divider_offset.sh CORNER [TEMP] [VDD]
#   env TRIM (15), VFRAC (0.5), FBPULSE (0), FBEDGE (100e-12), EFIRST (20e-12),
#   ESTEP (15e-12)
# (doc/notes/loop.md, section 3)
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
meas=$root/build/bin/meas
fail() { echo "divider_offset.sh: $*" >&2; exit 1; }
[ -x "$meas" ] || fail "no $meas (make -C meas)"
corner=${1:-tt}; temp=${2:-}; vdd=${3:-}
trim=${TRIM:-15}; vfrac=${VFRAC:-0.5}; fbpulse=${FBPULSE:-0}; fbedge=${FBEDGE:-100e-12}
efirst=${EFIRST:-20e-12}; estep=${ESTEP:-15e-12}
# warm-up cycles at efirst (the pump's inner nodes start from the operating
# point and settle over a few cycles), then a cycle a step
skip=4; ncyc=10
tag=$corner${temp:+-T$temp}${vdd:+-V$vdd}-t$trim-v$vfrac${FBPULSE:+-p$fbpulse}${FBEDGE:+-e$fbedge}
dir=${RUN_DIR:-$root/build/run/divider_offset-$tag}
mkdir -p "$dir/fb" "$dir/sweep"
fig() { local v; v=$(sed -n "s/^$2 = //p" "$1" | head -n 1); [ -n "$v" ] || fail "no $2 in $1"; echo "$v"; }
# the VCO's IRP replica current at the held level (benches/vco_irp.sp)
mkdir -p "$dir/irp"
bash benches/vco_irp_probes.sh > "$dir/irp/vco_irp_probes.spice" || fail "no current probes for benches/vco_irp.sp"
RUN_DIR=$dir/irp benches/run benches/vco_irp.sp "$corner" "$temp" "$vdd" 2> "$dir/irp.err" \
  || { cat "$dir/irp.err" >&2; fail "the VCO's IRP run failed"; }
ips=$(awk -v f="$vfrac" '$1 == "point" && $2 == "frac" { n++; x[n] = $3; for (i = 4; i < NF; i += 2) if ($i == "ps_a") y[n] = $(i + 1) }
  END{ for (i = 1; i < n; i++) if (x[i] <= f + 1e-9 && f <= x[i+1] + 1e-9) {
         printf "%.6g", y[i] + (f - x[i]) * (y[i+1] - y[i]) / (x[i+1] - x[i]); exit }
       exit 1 }' "$dir/irp/run.log") || fail "no IRP replica current at $vfrac VDD in $dir/irp/run.log"
params() { # DIR TSTOP [TFB1]: the reference held low, or its edges from TFB1
  {
    echo ".param trim=$trim vfrac=$vfrac fbpulse=$fbpulse tfbp=36n fbedge=$fbedge tstop=$2 ips=$ips"
    if [ -z "${3:-}" ]; then echo "Vref r0 0 0"; else
      awk -v t1="$3" -v e0="$efirst" -v s="$estep" -v w=$skip -v n=$ncyc -v v="$v" 'BEGIN{
        printf "Vref r0 0 pwl(0 0"
        for (k = 0; k <= n; k++) {
          e = (k < w) ? e0 : e0 - (k - w + 1) * s
          t = t1 + k * 40e-9 - e - 50e-12
          printf "\n+ %.6g 0 %.6g %s %.6g %s %.6g 0", t, t + 100e-12, v, t + 20e-9, v, t + 20e-9 + 100e-12
        }
        print ")" }'
    fi
  } > "$1/offset_params.spice"
  bash "$root/benches/irp_feed.sh" > "$1/irp_feed.spice" || fail "no IRP stage for $1"
}
v=$("$root/benches/header" "$corner" "$temp" "$vdd" | sed -n 's/^\.param vdd=//p')
[ -n "$v" ] || fail "no supply for $corner"
# first FB edge, reference held low
params "$dir/fb" 45n
RUN_DIR=$dir/fb benches/run benches/divider_offset.sp "$corner" "$temp" "$vdd" 2> "$dir/fb/run.err" \
  || { cat "$dir/fb/run.err" >&2; fail "the FB run failed"; }
"$meas" edges "$dir/fb/divider_offset.dat" 'v(fb)' --level "$(awk -v v="$v" 'BEGIN{print v/2}')" > "$dir/fb/edges.txt" \
  || fail "no FB edge in the FB run"
tfb1=$(fig "$dir/fb/edges.txt" edge_s)
# sweep: efirst for the warm-up, then the error falls by estep a cycle (FB late > 0)
tstop=$(awk -v t="$tfb1" -v n=$ncyc 'BEGIN{printf "%.6g", t + n*40e-9 + 6e-9}')
params "$dir/sweep" "$tstop" "$tfb1"
RUN_DIR=$dir/sweep benches/run benches/divider_offset.sp "$corner" "$temp" "$vdd" 2> "$dir/sweep/run.err" \
  || { cat "$dir/sweep/run.err" >&2; fail "the sweep run failed"; }
dat=$dir/sweep/divider_offset.dat
lvl=$(awk -v v="$v" 'BEGIN{print v/2}')
"$meas" phase "$dat" 'v(ref)' 'v(fb)' --level "$lvl" --each > "$dir/phase.txt" || fail "meas phase failed"
"$meas" edges "$dat" 'v(ref)' --level "$lvl" > "$dir/ref.txt" || fail "no REF edge"
mapfile -t errs < <(awk '/^phase_err_ps = / {print $3}' "$dir/phase.txt")
mapfile -t tref < <(awk '/^edge_s = / {print $3}' "$dir/ref.txt")
[ ${#errs[@]} -gt $ncyc ] && [ ${#tref[@]} -gt $ncyc ] || fail "fewer than $((ncyc + 1)) reference edges"
# pump charge per cycle (5 ns before REF edge k to 5 ns before edge k+1)
: > "$dir/charge_vs_error.txt"
qv() { "$meas" value "$dat" 'v(qm)' --at "$1" | sed -n 's/^value = //p'; }
qa=$(qv "$(awk -v t="${tref[$skip]}" 'BEGIN{print t - 5e-9}')")
for k in $(seq $skip $((ncyc - 1))); do
  tb=$(awk -v t="${tref[$((k + 1))]}" 'BEGIN{print t - 5e-9}')
  qb=$(qv "$tb"); [ -n "$qa" ] && [ -n "$qb" ] || fail "no charge at cycle $k"
  awk -v e="${errs[$k]}" -v a="$qa" -v b="$qb" 'BEGIN{printf "%s %.6g\n", e, 1e3*(b - a)}' >> "$dir/charge_vs_error.txt"
  qa=$qb
done
"$meas" fit "$dir/charge_vs_error.txt" > "$dir/fit.txt" || fail "meas fit failed"
# edge shapes: 10 to 90% and 50 to 66% of VDD, rising
shape() { # SIGNAL LOW HIGH -> ps
  local a b
  a=$("$meas" edges "$dat" "$1" --level "$(awk -v v="$v" -v f="$2" 'BEGIN{print v*f}')" --from "$(awk -v t="${tref[2]}" 'BEGIN{print t - 1e-9}')" | sed -n '1s/^edge_s = //p')
  b=$("$meas" edges "$dat" "$1" --level "$(awk -v v="$v" -v f="$3" 'BEGIN{print v*f}')" --from "$(awk -v t="${tref[2]}" 'BEGIN{print t - 1e-9}')" | sed -n '1s/^edge_s = //p')
  [ -n "$a" ] && [ -n "$b" ] || fail "no $1 edge for its shape"
  awk -v a="$a" -v b="$b" 'BEGIN{printf "%.1f", 1e12*(b - a)}'
}

echo "corner $corner${temp:+ T=$temp}${vdd:+ VDD=$vdd}, trim $trim, IRP replica $ips A, filter node at $vfrac VDD, FB from $( [ "$fbpulse" = 1 ] && echo a source of $fbedge s edges || echo the divider) (schematic)"
cat "$dir/charge_vs_error.txt" | awk '{printf "  error %8.2f ps  charge %8.4f fC\n", $1, $2}'
echo "ref_rise_10_90_ps = $(shape 'v(ref)' 0.1 0.9)"
echo "fb_rise_10_90_ps = $(shape 'v(fb)' 0.1 0.9)"
echo "ref_rise_50_66_ps = $(shape 'v(ref)' 0.5 0.66)"
echo "fb_rise_50_66_ps = $(shape 'v(fb)' 0.5 0.66)"
echo "charge_gain_fc_per_ps = $(fig "$dir/fit.txt" slope)"
echo "charge_fit_r2 = $(fig "$dir/fit.txt" r2)"
echo "static_offset_ps = $(fig "$dir/fit.txt" zero_x)"
