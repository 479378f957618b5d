#!/usr/bin/env bash
# loop: the sign-off bench of the loop rows (lock_typical, lock, spur, power):
# climb-tile at 800 MHz (N = 32, P = 8, S = 0) from a 25 MHz reference, on
# transistors, in the specification's two-run form.
#
# usage, from the project's root:
#   bash benches/loop.sh [CORNER]          by hand (tt | ss | ff)
#   under sign-off: SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and
#   SIGNOFF_CORNER are set; every ngspice run takes sign-off's header and
#   netlist (benches/run) and works under $SIGNOFF_DIR.
#
# Why two runs: the whole transistor loop (about 600 MOSFETs, edges at
# 800 MHz) runs at about 20 minutes of machine time per microsecond here, and
# settling takes several microseconds: far over the specification's 30
# minutes a corner (doc/review.md, R7, with the timed run). So, at the
# corner:
#  1. Calibration, as the logic would do it, on the transistor VCO (bias +
#     VCO + its loads, benches/vco.sh points): a binary search of the band at
#     Vmid for 800 MHz (five trials, MSB first: a bit stays set while the
#     band still runs at or above 800 MHz), then the band's frequency at
#     0.25, 0.32 (VL), 0.50 (Vmid), 0.68 (VH) and 0.75 VDD. The gain count
#     dC = W (f(VH) - f(VL)) / (N fref) with W = 256 (the count of feedback
#     edges that the logic takes over 256 reference cycles at VH, less the
#     one at VL), and trim = round(K / dC) - 1, clamped to 0..31, with
#     K = 902 (the architecture's rule; K sets the loop gain: trim 7,
#     Icp = 25 uA, at the typical corner, doc/design.md).
#  2. The settling run (benches/loop_settle.sp): bias, PFD, pump, filter and
#     comparators on transistors; the oscillator an XSPICE d_osc fitted to
#     the five points of step 1, the divider an XSPICE d_fdiv by 32. It
#     starts as ACQUIRE does: the filter precharged to Vmid, the reference's
#     first edge a phase error away from the first feedback edge, and runs
#     12 us. Figures: locked (the architecture's criterion over the last 25
#     reference cycles: mean frequency within 0.1% of N fref, PFD phase error
#     within +-50 ps; the frequency is read on FB, which the behavioural
#     divider makes exactly f/N), lock_time_us.
#  3. The transistor run (benches/loop.sp): every block on transistors
#     (circuits/pll.spice), the tile clock into 1 pF, started in lock: the
#     filter's nodes where run 2 ended (moved together until the transistor
#     VCO in the loop runs within 0.02% of 800 MHz), the reference's first
#     edge 500 ps ahead of the first feedback edge (FB late), both found by
#     60 ns runs of the same deck with the reference held low.
#     Ten reference cycles. Figures: count_min, count_max (VCO cycles
#     between feedback edges: N), the correction's sign (the pump's net
#     charge per cycle against the cycle's phase error rises: FB late
#     charges up; and the static phase offset at the pins), spur_dbc (the output's reference
#     sidebands over the last 8 reference periods), power_mw (the supply's
#     mean power over the same periods, the 1 pF load included).
#  locked = 1 when run 2 locks and run 3 counts N in every period and
#  corrects with the right sign.
#
# Prints "name = number" lines; exits non-zero when any simulation or
# measurement fails (a loop that doesn't lock is a figure, locked = 0).
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
meas=$root/build/bin/meas
fail() { echo "loop.sh: $*" >&2; exit 1; }
[ -x "$meas" ] || fail "no $meas (make -C meas)"

corner=${SIGNOFF_CORNER:-${1:-tt}}
case $corner in tt|ss|ff) ;; *) fail "unknown corner '$corner' (tt, ss, ff)" ;; esac
top=${SIGNOFF_DIR:-$root/build/run/loop-$corner}
mkdir -p "$top"
if [ -n "${SIGNOFF_VDD:-}" ]; then vdd=$SIGNOFF_VDD
else vdd=$("$root/benches/header" "$corner" | sed -n 's/^\.param vdd=//p'); fi
[ -n "$vdd" ] || fail "no supply voltage for corner $corner"

N=32; P=8; S=0; FREF=25e6; W=256; K=902
# starting phase error of the transistor run: FB late by E0 seconds
E0=500e-12
FTARGET=$(awk -v n=$N -v f=$FREF 'BEGIN{printf "%.6g", n*f}')
# one figure "name = number" from a meas output file
fig() { local v; v=$(sed -n "s/^$2 = //p" "$1" | head -n 1); [ -n "$v" ] || fail "no $2 in $1"; echo "$v"; }
# bits of a code: bit K of V
bit() { echo $(( ($1 >> $2) & 1 )); }

# ---- 1. calibration on the transistor VCO ----
vco_point() { # dir "b:fr ..." -> dir/tuning.csv
  bash "$root/benches/vco.sh" points "$1" "$corner" "$2" || fail "VCO run failed in $1"
}
band=0
for b in 16 8 4 2 1; do
  try=$((band | b))
  vco_point "$top/search-$try" "$try:0.5"
  f=$(awk -F, 'NR == 2 {print $3}' "$top/search-$try/tuning.csv")
  [ -n "$f" ] || fail "no frequency for band $try"
  if awk -v f="$f" -v t="$FTARGET" 'BEGIN{exit !(f >= t)}'; then band=$try; fi
done
vco_point "$top/gain" "$band:0.25 $band:0.32 $band:0.5 $band:0.68 $band:0.75"
csv=$top/gain/tuning.csv
# frequencies at the five fractions (rows in that order), control voltages
read -r v1 v2 v3 v4 v5 < <(awk -F, 'NR > 1 {printf "%s ", $2} END{print ""}' "$csv")
read -r f1 f2 f3 f4 f5 < <(awk -F, 'NR > 1 {printf "%s ", $3} END{print ""}' "$csv")
[ -n "$f5" ] || fail "the gain run gave fewer than five points"
dc=$(awk -v w=$W -v fh="$f4" -v fl="$f2" -v n=$N -v fr=$FREF 'BEGIN{printf "%.3f", w*(fh-fl)/(n*fr)}')
trim=$(awk -v k=$K -v d="$dc" 'BEGIN{t = int(k/d + 0.5) - 1; if (t < 0) t = 0; if (t > 31) t = 31; print t}')
# control voltage of 800 MHz on the five-point curve (piecewise linear)
vlock=$(awk -v t="$FTARGET" -v a="$v1 $v2 $v3 $v4 $v5" -v b="$f1 $f2 $f3 $f4 $f5" 'BEGIN{
  split(a, v, " "); split(b, f, " ")
  for (i = 1; i < 5; i++) if ((f[i] - t) * (f[i+1] - t) <= 0) { printf "%.5f", v[i] + (t - f[i]) * (v[i+1] - v[i]) / (f[i+1] - f[i]); exit }
  printf "none" }')
[ "$vlock" != none ] || fail "800 MHz lies outside 0.25..0.75 VDD in band $band"
kvco=$(awk -v f2="$f2" -v f4="$f4" -v v2="$v2" -v v4="$v4" 'BEGIN{printf "%.4g", (f4-f2)/(v4-v2)}')
vmid=$v3

# ---- 2. settling run: transistor PFD, pump, filter, bias; fitted oscillator ----
sd=$top/settle
mkdir -p "$sd"
{
  echo "* written by benches/loop.sh: corner $corner, band $band, trim $trim"
  echo ".param vpre=$vmid tref0=45n tstop=12u"
  echo ".param t0=$(bit $trim 0) t1=$(bit $trim 1) t2=$(bit $trim 2) t3=$(bit $trim 3) t4=$(bit $trim 4)"
  echo ".model vcofit d_osc(cntl_array=[$v1 $v2 $v3 $v4 $v5] freq_array=[$f1 $f2 $f3 $f4 $f5]"
  echo "+ duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)"
  echo ".model divn d_fdiv(div_factor=$N high_cycles=$((N / 2)) i_count=0 rise_delay=1e-12 fall_delay=1e-12)"
} > "$sd/loop_params.spice"
RUN_DIR=$sd "$root/benches/run" benches/loop_settle.sp "$corner" 2> "$sd/run.err" \
  || { cat "$sd/run.err" >&2; fail "the settling run failed"; }
sdat=$sd/loop_settle.dat
"$meas" lock "$sdat" 'v(fb)' 'v(ref)' 'v(fb)' --n 1 --fref $FREF > "$sd/lock.txt" || fail "meas lock failed on $sdat"
"$meas" phase "$sdat" 'v(ref)' 'v(fb)' --each > "$sd/phase.txt" || fail "meas phase failed on $sdat"
locked_a=$(fig "$sd/lock.txt" locked)
perr0=$(awk '/^phase_err_ps = / {print $3; exit}' "$sd/phase.txt")
[ -n "$perr0" ] || fail "no first phase error in $sd/phase.txt"
for s in vctrl cpout xlpf.top1; do
  "$meas" value "$sdat" "v($s)" > "$sd/end-$s.txt" || fail "meas value failed on v($s)"
done
vvc=$(fig "$sd/end-vctrl.txt" value); vin=$(fig "$sd/end-cpout.txt" value); vtop=$(fig "$sd/end-xlpf.top1.txt" value)

# ---- 3. transistor run: ten reference cycles from lock ----
# The ring starts at t = 0 and runs 200 ns with the divider held in reset
# (RSTB low, so the PFD sees no edge) before the loop closes: the bank's
# switched-off capacitor plates float, and the frequency creeps up for
# microseconds after a start (0.1% in the first 400 ns, 0.03% in the next;
# doc/failures.md), so the first 200 ns are let pass.
# First the same deck with the reference held low: from the same operating
# point the divider's first feedback edge comes at the same time in the main
# run, so the reference's first edge can be put E0 ahead of it.
trel=200e-9
codes() {
  echo ".param t0=$(bit $trim 0) t1=$(bit $trim 1) t2=$(bit $trim 2) t3=$(bit $trim 3) t4=$(bit $trim 4)"
  echo ".param p0=$(bit $P 0) p1=$(bit $P 1) p2=$(bit $P 2) p3=$(bit $P 3) s0=$(bit $S 0) s1=$(bit $S 1)"
  local line=".param" k
  for k in $(seq 1 31); do line+=" b$k=$(( k <= band ? 1 : 0 ))"; done
  echo "$line"
}
# The fitted oscillator and the transistor VCO inside the whole loop differ
# by a few tenths of a percent at the same VCTRL (its taps' and supply's
# surroundings): the same run also reads the VCO's frequency there (over the
# 100 ns before the divider starts, and the 60 ns after), and
# the filter's three nodes move together by (f_target - f) / Kvco until it
# is within 0.02% of 800 MHz (three passes at most).
vvc_settled=$vvc
for pass in 1 2 3; do
  cd_=$top/fbcal$pass
  mkdir -p "$cd_"
  {
    echo "* written by benches/loop.sh: corner $corner, band $band, trim $trim; reference held low"
    echo ".param vtop=$vtop vin=$vin vvc=$vvc tref0=1 trel=$trel tstop=$(awk -v t=$trel 'BEGIN{print t + 60e-9}')"
    codes
  } > "$cd_/loop_params.spice"
  RUN_DIR=$cd_ "$root/benches/run" benches/loop.sp "$corner" 2> "$cd_/run.err" \
    || { cat "$cd_/run.err" >&2; fail "the reset run of the transistor loop failed"; }
  "$meas" freq "$cd_/loop.dat" 'v(xpll.osc_d)' --from "$(awk -v t=$trel 'BEGIN{print t - 100e-9}')" > "$cd_/freq.txt" \
    || fail "meas freq failed on the reset run of the transistor loop"
  fpll=$(fig "$cd_/freq.txt" freq_hz)
  awk -v f="$fpll" -v t="$FTARGET" 'BEGIN{e = f/t - 1; exit !(e*e < 4e-8)}' && break
  [ $pass = 3 ] && fail "the transistor VCO in the loop stays off 800 MHz by more than 0.02% ($fpll Hz)"
  read -r vtop vin vvc < <(awk -v a="$vtop" -v b="$vin" -v c="$vvc" -v f="$fpll" -v t="$FTARGET" -v k="$kvco" \
    'BEGIN{d = (t - f)/k; printf "%.6f %.6f %.6f\n", a + d, b + d, c + d}')
done
"$meas" edges "$cd_/loop.dat" 'v(fb)' --level "$(awk -v v=$vdd 'BEGIN{print v/2}')" > "$cd_/edges.txt" \
  || fail "no feedback edge in the reset run of the transistor loop"
tfb1=$(fig "$cd_/edges.txt" edge_s)
tref0=$(awk -v t="$tfb1" -v e=$E0 'BEGIN{printf "%.6g", t - e}')
tstop=$(awk -v t="$tref0" -v f=$FREF 'BEGIN{printf "%.6g", t + 10/f + 2e-9}')
ld=$top/loop
mkdir -p "$ld"
{
  echo "* written by benches/loop.sh: corner $corner, band $band, trim $trim"
  echo ".param vtop=$vtop vin=$vin vvc=$vvc tref0=$tref0 trel=$trel tstop=$tstop"
  codes
} > "$ld/loop_params.spice"
t0s=$SECONDS
RUN_DIR=$ld "$root/benches/run" benches/loop.sp "$corner" 2> "$ld/run.err" \
  || { cat "$ld/run.err" >&2; fail "the transistor loop run failed"; }
echo "loop.sh: transistor run $((SECONDS - t0s)) s" >&2
ldat=$ld/loop.dat
from=$(awk -v t="$tref0" -v f=$FREF 'BEGIN{printf "%.6g", t + 2/f - 1e-9}')
"$meas" count "$ldat" 'v(xpll.osc_d)' 'v(fb)' --from "$tref0" > "$ld/count.txt" || fail "meas count failed"
"$meas" phase "$ldat" 'v(ref)' 'v(fb)' --each > "$ld/phase.txt" || fail "meas phase failed on $ldat"
"$meas" spur "$ldat" 'v(clk)' --fref $FREF --from "$from" > "$ld/spur.txt" || fail "meas spur failed"
"$meas" mean "$ldat" 'i(vim)' --from "$from" > "$ld/power.txt" || fail "meas mean failed"
# The correction's sign: the net charge that the pump puts into the filter
# over reference cycle k (just before edge k to just before edge k+1),
# q_k = C1 dV(C1's plate) + C2 dV(IN) + C3 dV(VCTRL) with the filter's drawn
# values, against that cycle's phase error e_k (FB late: e_k > 0). A
# least-squares line q = g e + q0 through the cycles must rise (g > 0: FB
# late charges up, which raises VCTRL and speeds the VCO) and fit them
# (r^2 >= 0.9). Its zero, -q0/g, is the loop's static phase offset as seen
# at the pins. (C1's plate alone lags: C2 goes on charging it through R2 for
# ~50 ns, so the three nodes are summed.)
awk '/^phase_err_ps = / {print $3}' "$ld/phase.txt" > "$ld/errors.txt"
nerr=$(wc -l < "$ld/errors.txt")
[ "$nerr" -ge 2 ] || fail "fewer than two phase errors in the transistor run"
: > "$ld/charge.txt"
for k in $(seq 0 $((nerr - 1))); do
  t=$(awk -v t="$tref0" -v f=$FREF -v k="$k" 'BEGIN{printf "%.6g", t + k/f - 1e-9}')
  q=0
  for sc in 'v(xpll.xlpf.top1):132e-12' 'v(xpll.cpout):5.3e-12' 'v(vctrl):1.06e-12'; do
    v=$("$meas" value "$ldat" "${sc%%:*}" --at "$t" | sed -n 's/^value = //p') || fail "meas value failed on ${sc%%:*} at $t"
    [ -n "$v" ] || fail "no value of ${sc%%:*} at $t"
    q=$(awk -v q="$q" -v v="$v" -v c="${sc#*:}" 'BEGIN{printf "%.9e", q + c*v}')
  done
  echo "$q" >> "$ld/charge.txt"
done
read -r e1 elast ncyc gain r2fit offset < <(paste "$ld/errors.txt" <(awk 'NR > 1 {print $1 - prev} {prev = $1}' "$ld/charge.txt") | awk '
  NR == 1 {first = $1} {last = $1}
  NF == 2 {n++; x = $1; y = $2 * 1e15; sx += x; sy += y; sxx += x*x; syy += y*y; sxy += x*y}
  END {
    if (n < 3) {print first, last, n + 0, "nan", "nan", "nan"; exit}
    vx = sxx - sx*sx/n; vy = syy - sy*sy/n; c = sxy - sx*sy/n
    g = c / vx; q0 = (sy - g*sx) / n
    printf "%s %s %d %.6g %.6g %.6g\n", first, last, n, g, (vx > 0 && vy > 0) ? c*c/(vx*vy) : 0, (g != 0) ? -q0/g : 0 }')
[ -n "${offset:-}" ] || fail "no phase errors to check"
[ "$gain" != nan ] || fail "fewer than three cycles to fit the pump's charge against the phase error"
sign_ok=$(awk -v g="$gain" -v r="$r2fit" 'BEGIN{print (g > 0 && r >= 0.9) ? 1 : 0}')
dq=$(awk -v a="$(sed -n 1p "$ld/charge.txt")" -v b="$(sed -n 4p "$ld/charge.txt")" 'BEGIN{printf "%.6g", b - a}')
cmin=$(fig "$ld/count.txt" count_min); cmax=$(fig "$ld/count.txt" count_max)
count_ok=$(( cmin == N && cmax == N ? 1 : 0 ))
spur=$(fig "$ld/spur.txt" spur_dbc)
pmw=$(awk -v i="$(fig "$ld/power.txt" mean)" -v v="$vdd" 'BEGIN{printf "%.4f", 1000*i*v}')
locked=$(( locked_a == 1 && count_ok == 1 && sign_ok == 1 ? 1 : 0 ))

# calibration (transistor VCO bench)
echo "band = $band"
echo "dc_counts = $dc"
echo "trim = $trim"
echo "kvco_mhz_per_v = $(awk -v k="$kvco" 'BEGIN{printf "%.2f", k/1e6}')"
echo "vlock_v = $vlock"
# settling run (transistor PFD, pump, filter, bias; fitted oscillator and divider)
echo "settle_locked = $locked_a"
[ "$locked_a" = 1 ] && echo "lock_time_us = $(fig "$sd/lock.txt" lock_time_us)"
echo "settle_phase_err0_ps = $perr0"
echo "settle_phase_err_max_ps = $(fig "$sd/lock.txt" phase_err_max_ps)"
echo "settle_freq_err_pct = $(fig "$sd/lock.txt" freq_err_pct)"
# transistor run (every block on transistors)
echo "vcal_passes = $pass"
echo "vcal_shift_mv = $(awk -v a="$vvc" -v b="$vvc_settled" 'BEGIN{printf "%.3f", 1000*(a-b)}')"
echo "f_start_mhz = $(awk -v f="$fpll" 'BEGIN{printf "%.4f", f/1e6}')"
echo "count_min = $cmin"
echo "count_max = $cmax"
echo "phase_err_first_ps = $e1"
echo "phase_err_last_ps = $elast"
echo "charge_3cycles_fc = $(awk -v d="$dq" 'BEGIN{printf "%.3f", 1e15*d}')"
echo "cycles_fitted = $ncyc"
echo "charge_gain_fc_per_ps = $gain"
echo "charge_fit_r2 = $r2fit"
echo "static_offset_ps = $offset"
echo "correction_ok = $sign_ok"
echo "spur_dbc = $spur"
echo "power_mw = $pmw"
echo "locked = $locked"
