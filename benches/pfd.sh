#!/usr/bin/env bash
# PFD figures from benches/pfd.sp, read with build/bin/meas.
# usage: benches/pfd.sh CORNER [TEMP] [VDD]      (from the project's root)
# Runs the deck, then for each phase error ph reads the UP, DN, UPB edges of
# the last 4 reference cycles and prints, one line per ph:
#   ph_ps, up_on_ps, dn_on_ps, diff_ps (= up_on - dn_on, mean over cycles),
#   overlap_ps (both high: the reset width), and the pump's net charge per
#   cycle (100 pF times OUT's change from 89 to 209 ns, over 3 cycles).
# Then the figures: reset_width_ps (overlap at ph = 0, and its range over
# all ph), gain (slope of diff against ph over -100..100 ps), the worst
# deviation from diff = ph for |ph| <= 100 ps, and the UP/UPB and DN/DNB
# edge skews. A missing edge or file fails (meas exits non-zero).
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
corner=${1:-tt}; temp=${2:-}; vdd=${3:-}
meas=$root/build/bin/meas
[ -x "$meas" ] || { echo "pfd.sh: no $meas (make -C meas)" >&2; exit 2; }
dir=${RUN_DIR:-$root/build/run/pfd-$corner${temp:+-T$temp}${vdd:+-V$vdd}}
RUN_DIR=$dir "$root/benches/run" "$root/benches/pfd.sp" "$corner" "$temp" "$vdd"

edges() { # file signal [--fall]
  "$meas" edges "$1" "$2" ${3:-} --from 45n | awk '$1 == "edge_s" {print $3}'
}
# mean pulse width: rising edges r_i, falling edges f_i, each f the first after its r
width() { # file signal
  paste <(edges "$1" "$2") <(edges "$1" "$2" --fall) |
    awk 'NF == 2 { if ($2 < $1) { print "pfd.sh: falling edge before rising in " FILENAME > "/dev/stderr"; exit 1 }
                  s += $2 - $1; n++ }
         END { if (n < 3) exit 1; printf "%.3f\n", s / n * 1e12 }'
}
overlap() { # file: mean over cycles of min(up_f, dn_f) - max(up_r, dn_r)
  paste <(edges "$1" up) <(edges "$1" up --fall) <(edges "$1" dn) <(edges "$1" dn --fall) |
    awk 'NF == 4 { a = ($1 > $3) ? $1 : $3; b = ($2 < $4) ? $2 : $4; s += b - a; n++ }
         END { if (n < 3) exit 1; printf "%.3f\n", s / n * 1e12 }'
}
skew() { # file sigA sigB: mean of (B falling - A rising) and (B rising - A falling), ps
  paste <(edges "$1" "$2") <(edges "$1" "$3" --fall) <(edges "$1" "$2" --fall) <(edges "$1" "$3") |
    awk 'NF == 4 { s1 += $2 - $1; s2 += $4 - $3; n++ }
         END { if (n < 3) exit 1; printf "%.2f %.2f\n", s1 / n * 1e12, s2 / n * 1e12 }'
}

table=$dir/pfd_table.txt
: > "$table"
for ph in -1000 -100 -20 -5 0 5 20 100 1000; do
  f=$dir/pfd_$ph
  [ -s "$f" ] || { echo "pfd.sh: no waveform $f" >&2; exit 1; }
  up=$(width "$f" up); dn=$(width "$f" dn); ov=$(overlap "$f")
  # net charge per cycle: 100 pF x OUT's change over the last 3 cycles
  va=$("$meas" value "$f" "v(out)" --at 89n | awk '$1 == "value" {print $3}')
  vb=$("$meas" value "$f" "v(out)" --at 209n | awk '$1 == "value" {print $3}')
  [ -n "$va" ] && [ -n "$vb" ] || { echo "pfd.sh: no v(out) in $f" >&2; exit 1; }
  q=$(awk -v a="$va" -v b="$vb" 'BEGIN {printf "%.4f", (b - a) * 100e-12 / 3 * 1e15}')
  echo "$ph $up $dn $ov $q" >> "$table"
done
read -r us1 us2 < <(skew "$dir/pfd_0" up upb)
read -r ds1 ds2 < <(skew "$dir/pfd_0" dn dnb)

echo "corner $corner${temp:+ T=$temp}${vdd:+ VDD=$vdd} (schematic, benches/pfd.sp)"
echo "   ph_ps     up_on_ps   dn_on_ps   diff_ps   overlap_ps  q_fC/cycle"
awk '{printf "%8s  %10.2f %10.2f %9.2f %10.2f %10.2f\n", $1, $2, $3, $2 - $3, $4, $5}' "$table"
awk -v us1="$us1" -v us2="$us2" -v ds1="$ds1" -v ds2="$ds2" '
  { ph[NR] = $1; d[NR] = $2 - $3; ov[NR] = $4 }
  $1 == 0 { rw = $4 }
  END {
    mn = 1e9; mx = -1e9
    for (i = 1; i <= NR; i++) { if (ov[i] < mn) mn = ov[i]; if (ov[i] > mx) mx = ov[i] }
    # least-squares slope over |ph| <= 100 ps
    for (i = 1; i <= NR; i++) if (ph[i] >= -100 && ph[i] <= 100) { n++; sx += ph[i]; sy += d[i]; sxx += ph[i]*ph[i]; sxy += ph[i]*d[i] }
    g = (n*sxy - sx*sy) / (n*sxx - sx*sx); off = (sy - g*sx) / n
    dev = 0
    for (i = 1; i <= NR; i++) if (ph[i] >= -100 && ph[i] <= 100) { e = d[i] - ph[i]; if (e < 0) e = -e; if (e > dev) dev = e }
    # small-error gain: (diff(+5) - diff(-5)) / 10
    for (i = 1; i <= NR; i++) { if (ph[i] == 5) dp = d[i]; if (ph[i] == -5) dm = d[i] }
    printf "reset_width_ps = %.1f\nreset_width_min_ps = %.1f\nreset_width_max_ps = %.1f\n", rw, mn, mx
    printf "gain = %.4f\noffset_ps = %.2f\ngain_pm5ps = %.4f\nworst_dev_ps = %.2f\n", g, off, (dp - dm) / 10, dev
    printf "skew_upb_fall_minus_up_rise_ps = %s\nskew_upb_rise_minus_up_fall_ps = %s\n", us1, us2
    printf "skew_dnb_fall_minus_dn_rise_ps = %s\nskew_dnb_rise_minus_dn_fall_ps = %s\n", ds1, ds2
  }' "$table"
