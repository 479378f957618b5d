#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# pfd.sh  PFD and pump figures against phase error
# ----------------------------------------------------------------------------
# usage: bash benches/pfd.sh CORNER [TEMP] [VDD]   (doc/notes/bias-cp-pfd.md)
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
corner=${1:-tt}; temp=${2:-}; vdd=${3:-}
meas=$root/build/bin/meas
fail() { echo "pfd.sh: $*" >&2; exit 1; }
[ -x "$meas" ] || { echo "pfd.sh: no $meas (make -C meas)" >&2; exit 2; }
dir=${RUN_DIR:-$root/build/run/pfd-$corner${temp:+-T$temp}${vdd:+-V$vdd}}
mkdir -p "$dir"
phases="-1000 -100 -20 -5 0 5 20 100 1000"

# ngspice runs, CPU summed
cpu=0
sim() { # RUN_DIR DECK
  local t TIMEFORMAT='%U %S'
  mkdir -p "$1"
  t=$( { time RUN_DIR=$1 "$root/benches/run" "$2" "$corner" "$temp" "$vdd" 2> "$1/sim.err"; } 2>&1 ) \
    || { cat "$1/sim.err" >&2; fail "ngspice failed on $2"; }
  cpu=$(awk -v a="$cpu" -v t="$t" 'BEGIN{split(t, x, " "); printf "%.1f", a + x[1] + x[2]}')
}

# the IRP replica's current at Vmid
mkdir -p "$dir/irp"
bash "$root/benches/vco_irp_probes.sh" > "$dir/irp/vco_irp_probes.spice" || fail "no current probes for benches/vco_irp.sp"
sim "$dir/irp" "$root/benches/vco_irp.sp"
ips=$(awk '$1 == "point" && $3 == "0.50" { for (i = 4; i < NF; i += 2) if ($i == "ps_a") print $(i + 1) }' "$dir/irp/run.log")
[ -n "$ips" ] || fail "no IRP replica current at Vmid in $dir/irp/run.log"
{
  echo "* pfd_params.spice (benches/pfd.sh): corner $corner${temp:+ T=$temp}${vdd:+ VDD=$vdd}"
  echo ".param ips=$ips"
} > "$dir/pfd_params.spice"
bash "$root/benches/irp_feed.sh" > "$dir/irp_feed.spice" || fail "no IRP stage"

# PFD and pump
rm -f "$dir"/pfd_-* "$dir"/pfd_[0-9]*
sim "$dir" "$root/benches/pfd.sp"
irp=$(sed -n 's/^irp_a = //p' "$dir/run.log" | head -n 1)
vir=$(sed -n 's/^v_ir_v = //p' "$dir/run.log" | head -n 1)
[ -n "$irp" ] && [ -n "$vir" ] || fail "no irp_a in $dir/run.log"

edges() { # file signal [--fall]
  "$meas" edges "$1" "$2" ${3:-} --from 45n | awk '$1 == "edge_s" {print $3}'
}
# mean pulse width
width() { # file signal
  paste <(edges "$1" "$2") <(edges "$1" "$2" --fall) |
    awk 'NF == 2 { if ($2 < $1) { print "pfd.sh: falling edge before rising in " FILENAME > "/dev/stderr"; exit 1 }
                  s += $2 - $1; n++ }
         END { if (n < 3) exit 1; printf "%.3f\n", s / n * 1e12 }'
}
# both high: the reset width
overlap() { # file
  paste <(edges "$1" up) <(edges "$1" up --fall) <(edges "$1" dn) <(edges "$1" dn --fall) |
    awk 'NF == 4 { a = ($1 > $3) ? $1 : $3; b = ($2 < $4) ? $2 : $4; s += b - a; n++ }
         END { if (n < 3) exit 1; printf "%.3f\n", s / n * 1e12 }'
}
# complement skews, ps
skew() { # file sigA sigB
  paste <(edges "$1" "$2") <(edges "$1" "$3" --fall) <(edges "$1" "$2" --fall) <(edges "$1" "$3") |
    awk 'NF == 4 { s1 += $2 - $1; s2 += $4 - $3; n++ }
         END { if (n < 3) exit 1; printf "%.2f %.2f\n", s1 / n * 1e12, s2 / n * 1e12 }'
}

table=$dir/pfd_table.txt
: > "$table"
for ph in $phases; do
  f=$dir/pfd_$ph
  [ -s "$f" ] || fail "no waveform $f"
  up=$(width "$f" up) || fail "no UP pulses in $f"
  dn=$(width "$f" dn) || fail "no DN pulses in $f"
  ov=$(overlap "$f") || fail "no overlap in $f"
  # charge per cycle, last two cycles
  va=$("$meas" value "$f" "v(out)" --at 129n | awk '$1 == "value" {print $3}')
  vb=$("$meas" value "$f" "v(out)" --at 209n | awk '$1 == "value" {print $3}')
  [ -n "$va" ] && [ -n "$vb" ] || fail "no v(out) in $f"
  q=$(awk -v a="$va" -v b="$vb" 'BEGIN {printf "%.4f", (b - a) * 100e-12 / 2 * 1e15}')
  echo "$ph $up $dn $ov $q" >> "$table"
done
read -r us1 us2 < <(skew "$dir/pfd_0" up upb)
read -r ds1 ds2 < <(skew "$dir/pfd_0" dn dnb)

echo "corner $corner${temp:+ T=$temp}${vdd:+ VDD=$vdd} (schematic, benches/pfd.sp)"
echo "ips_vmid_a = $ips"
echo "irp_a = $irp"
echo "ir_node_v = $vir"
echo "   ph_ps     up_on_ps   dn_on_ps   diff_ps   overlap_ps  q_fC/cycle"
awk '{printf "%8s  %10.2f %10.2f %9.2f %10.2f %10.2f\n", $1, $2, $3, $2 - $3, $4, $5}' "$table"
# charge per cycle against phase error, |ph| <= 20 ps
awk '$1 >= -20 && $1 <= 20 {print $1, $5}' "$table" > "$dir/charge_vs_phase.txt"
"$meas" fit "$dir/charge_vs_phase.txt" > "$dir/fit.txt" || fail "meas fit failed on the charge against the phase error"
kq=$(sed -n 's/^slope = //p' "$dir/fit.txt"); zq=$(sed -n 's/^zero_x = //p' "$dir/fit.txt")
[ -n "$kq" ] && [ -n "$zq" ] || fail "no slope or zero in $dir/fit.txt"
awk -v us1="$us1" -v us2="$us2" -v ds1="$ds1" -v ds2="$ds2" -v irp="$irp" -v kq="$kq" -v zq="$zq" '
  { ph[NR] = $1; d[NR] = $2 - $3; ov[NR] = $4; q[NR] = $5 }
  $1 == 0 { rw = $4; q0 = $5 }
  END {
    mn = 1e9; mx = -1e9
    for (i = 1; i <= NR; i++) { if (ov[i] < mn) mn = ov[i]; if (ov[i] > mx) mx = ov[i] }
    # on-time slope, |ph| <= 100 ps
    for (i = 1; i <= NR; i++) if (ph[i] >= -100 && ph[i] <= 100) { n++; sx += ph[i]; sy += d[i]; sxx += ph[i]*ph[i]; sxy += ph[i]*d[i] }
    g = (n*sxy - sx*sy) / (n*sxx - sx*sx); off = (sy - g*sx) / n
    dev = 0
    for (i = 1; i <= NR; i++) if (ph[i] >= -100 && ph[i] <= 100) { e = d[i] - ph[i]; if (e < 0) e = -e; if (e > dev) dev = e }
    for (i = 1; i <= NR; i++) { if (ph[i] == 5) dp = d[i]; if (ph[i] == -5) dm = d[i] }
    # charge sign, |ph| >= 100 ps, beyond the static offset
    bad = 0
    for (i = 1; i <= NR; i++) if ((ph[i] >= 100 && q[i] <= 0) || (ph[i] <= -100 && q[i] >= 0)) bad++
    icp = 4 * irp
    printf "reset_width_ps = %.1f\nreset_width_min_ps = %.1f\nreset_width_max_ps = %.1f\n", rw, mn, mx
    printf "gain = %.4f\noffset_ps = %.2f\ngain_pm5ps = %.4f\nworst_dev_ps = %.2f\n", g, off, (dp - dm) / 10, dev
    printf "icp_trim15_ideal_ua = %.3f\n", icp * 1e6
    printf "charge_gain_fc_per_ps = %.5f\ncharge_gain_over_icp = %.4f\n", kq, kq / (icp * 1e3)
    printf "charge_at_0_fc = %.4f\nstatic_offset_ps = %.2f\n", q0, zq
    printf "charge_sign_wrong = %d\n", bad
    printf "skew_upb_fall_minus_up_rise_ps = %s\nskew_upb_rise_minus_up_fall_ps = %s\n", us1, us2
    printf "skew_dnb_fall_minus_dn_rise_ps = %s\nskew_dnb_rise_minus_dn_fall_ps = %s\n", ds1, ds2
    if (kq <= 0 || bad > 0) exit 1
  }' "$table" || fail "charge per cycle has the wrong sign against the phase error"
echo "cpu_s = $cpu"
