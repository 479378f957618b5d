#!/usr/bin/env bash
# vco: the sign-off bench of the output-range rows (range_low, range_high,
# band_overlap): bias + VCO with its bank and loads, on transistors
# (schematic), all 32 bands at VL, Vmid and VH, at one corner and temperature.
#
# usage, from the project's root:
#   bash benches/vco.sh [CORNER [TEMP [VDD]]]   by hand (tt | ss | ff; TEMP and
#                                              VDD override the corner's own)
#   bash benches/vco.sh drift                  band 16 at Vmid, tt, at -40, 27
#                                              and 125 C (design review R4)
#   bash benches/vco.sh points DIR CORNER "b:frac ..."   the listed points
#                                              only (benches/loop.sh)
#   under sign-off: SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_CORNER
#   and SIGNOFF_TEMP are set; benches/run then takes sign-off's header and
#   netlist, and the run goes into $SIGNOFF_DIR.
#
# The bench (one ngspice deck, one process for the whole point):
#   bias (EN high) feeds the VCO's IR and IB; bias's other outputs go into
#   diodes like their receivers'. The VCO's EN is high through two kit
#   inverters. VCTRL comes from a DC source through the filter's R3 and C3
#   (50 kOhm, 0.4 pF); the band code T1..T31 from DC sources through 1 kOhm.
#   Loads: each tap drives a kit inverter of outbuf's first stage (N 1 / P 2.4,
#   ~4.2 fF, the larger of the two receivers; presc45's clock input is ~2.5 fF)
#   followed by one of its second stage (N 3.4 / P 8.2), so both taps see the
#   same load (doc/blocks.md).
#   A .control loop steps the 96 operating points (alter the band sources and
#   the control source between transient runs). Each run starts from the
#   operating point with the ring kicked by .ic (na = 0, as EN releases it),
#   runs 12 ns for the bias lines to settle, then ~25 cycles; trap, with a
#   time step of at most a fiftieth of the period (see the guide below);
#   v(osc_o) goes to a wrdata file. build/bin/meas freq reads each file from
#   12 ns to its end (interpolated edges, fractional cycles, at VDD/2); a run
#   with fewer than 20 cycles there, or with fewer than 45 time steps a cycle
#   allowed, fails. The rows band,vctrl,freq_hz go into tuning.csv and
#   build/bin/meas tuning prints the figures.
#
# Prints on stdout, "name = number": f_low_mhz, f_high_mhz, overlap_min_pct,
# step_max_pct, span_min_pct, band_800, kvco_vl_mhz_per_v,
# kvco_vmid_mhz_per_v, kvco_vh_mhz_per_v, kvco_window_dev_pct,
# kvco_spread_pct, and f_band16_vmid_mhz. The drift mode prints
# f16_m40_mhz, f16_27_mhz, f16_125_mhz and drift_pct (half the spread over
# the centre). Exits non-zero on any failure: ngspice, a missing waveform,
# meas failing, too few cycles.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
meas=$root/build/bin/meas
fail() { echo "vco.sh: $*" >&2; exit 1; }
[ -x "$meas" ] || fail "no $meas (make -C meas)"
if [ -z "${SIGNOFF_NETLIST:-}" ]; then
  for c in bias vco; do [ -f "circuits/$c.spice" ] || fail "no circuits/$c.spice"; done
fi

# A guide to the frequency of each point, for the run lengths and time steps
# only (the figures come from the waveforms): f(band) at tt, 27 C, Vmid is
# about 1040 MHz x 0.9625^band; per corner and temperature, band 0 and band 31
# at Vmid relative to it (interpolated over band and temperature), and VL and
# VH relative to Vmid (tuning runs of doc/notes/vco.md). A point is run
# 12 ns for the bias lines to settle, then 22.5 cycles at 0.9 x the guide,
# with steps of a fiftieth of the period at 1.1 x the guide; the checks
# after each run (20 cycles or more, 45 steps a cycle or more) fail a point
# that the guide misses.
guide() { # band frac corner temp -> "tstop tmax" in seconds
  awk -v b="$1" -v fr="$2" -v c="$3" -v T="$4" 'BEGIN{
    if (c == "ss") { m0 = 0.891; m31 = 0.795; h0 = 0.772; h31 = 0.733; gl = 0.81; gh = 1.15 }
    else if (c == "ff") { m0 = 1.263; m31 = 1.359; h0 = 1.087; h31 = 1.187; gl = 0.73; gh = 1.25 }
    else { m0 = 1.078; m31 = 1.045; h0 = 0.904; h31 = 0.927; gl = 0.77; gh = 1.20 }
    # temperature: -40 (m) to 125 (h), linear; tt passes 1 at 27 C
    if (c == "tt") {
      if (T <= 27) { a0 = m0 + (1 - m0) * (T + 40) / 67; a31 = m31 + (1 - m31) * (T + 40) / 67 }
      else { a0 = 1 + (h0 - 1) * (T - 27) / 98; a31 = 1 + (h31 - 1) * (T - 27) / 98 }
    } else { a0 = m0 + (h0 - m0) * (T + 40) / 165; a31 = m31 + (h31 - m31) * (T + 40) / 165 }
    g = (fr < 0.4) ? gl : (fr < 0.6 ? 1.0 : gh)
    f = 1040e6 * 0.9625^b * (a0 + (a31 - a0) * b / 31) * g
    printf "%.4g %.4g\n", 12e-9 + 22.5 / (0.9 * f), 1 / (50 * 1.1 * f) }'
}

# writes the deck for the given points into $1/vco.sp; $2, $3 = corner and
# temperature (for the guide), $4 = list of "band:frac" points
deck() {
  local dir=$1 corner=$2 temp=$3 points=$4 k p b fr prev=0 tline="" ctl="" n=0
  for k in $(seq 1 31); do
    tline+="Vt$k t${k}s 0 0"$'\n'"Rt$k t${k}s t$k 1k"$'\n'
  done
  for p in $points; do
    b=${p%%:*}; fr=${p#*:}
    # raise T(prev+1)..T(b): the points come in rising band order
    while [ "$prev" -lt "$b" ]; do prev=$((prev + 1)); ctl+="alter vt$prev dc = \$vdval"$'\n'; done
    read -r tstop tmax < <(guide "$b" "$fr" "$corner" "$temp")
    ctl+="let vcv = $fr * \$vdval"$'\n'"alter vvc dc = \$&vcv"$'\n'
    ctl+="tran 5p $tstop 0 $tmax"$'\n'"wrdata p$n.dat v(osc_o)"$'\n'"destroy all"$'\n'
    ctl+="echo \"point $n band $b frac $fr\""$'\n'
    n=$((n + 1))
  done
  cat > "$dir/vco.sp" <<EOF
vco tuning bench: bias + VCO + tap loads, points: $points
Vdd vdd 0 {vdd}
Vdl vdl 0 {vdd}
Xb vdd 0 vdd ib_cmp ib_cp ib_vco ir_cp ir_vco bias
* receivers of the bias outputs that the VCO doesn't take (diodes as in the
* comparator and the pump), so no mirror output floats
XLb1 ib_cmp ib_cmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLb2 ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLb3 ir_cp ir_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* EN through two kit inverters
Ven en0 0 {vdd}
XE1 en0 en1 vdl 0 vco_inv
XE2 en1 en vdl 0 vco_inv
* VCTRL: the filter's output, a DC source behind R3 with C3
Vvc vcs 0 {0.5*vdd}
Rvc vcs vctrl 50k
Cvc vctrl 0 0.4p
* band code, DC through 1 kOhm
$tline
Xvco vdd 0 en vctrl ir_vco ib_vco t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 osc_o osc_d vco
* tap loads: outbuf's first two stages as kit inverters on each tap
XLo1 osc_o lo1 vdd 0 vco_ld1
XLo2 lo1 lo2 vdd 0 vco_ld2
XLd1 osc_d ld1 vdd 0 vco_ld1
XLd2 ld1 ld2 vdd 0 vco_ld2
.subckt vco_inv a y vdd vss
XN y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends
.subckt vco_ld1 a y vdd vss
XN y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
.ends
.subckt vco_ld2 a y vdd vss
XN y a vss vss sky130_fd_pr__nfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w=8.2 l=0.15 ad=2.378 as=2.378 pd=16.98 ps=16.98
.ends
* start-up kick: the operating point is solved with ring node na held at 0
.ic v(xvco.na)=0
.option method=trap
.control
set wr_singlescale
set wr_vecnames
set numdgt=10
op
let vd0 = v(vdd)
set vdval = "\$&vd0"
echo "vdd_v = \$&vd0"
destroy all
save v(osc_o)
$ctl
.endc
.end
EOF
}

# runs the points in folder $1 at corner $2 (temp $3, vdd $4 may be empty);
# writes $1/tuning.csv (or the rows for the drift mode)
run_points() {
  local dir=$1 corner=$2 temp=$3 vdd=$4 points=$5 n=0 p b fr vddv v f cyc tstop tmax gtemp
  # the temperature of the run: sign-off's, the one given, or the corner's own
  gtemp=${SIGNOFF_TEMP:-$temp}
  [ -n "$gtemp" ] || case $corner in ss) gtemp=125 ;; ff) gtemp=-40 ;; *) gtemp=27 ;; esac
  mkdir -p "$dir"
  rm -f "$dir"/p*.dat "$dir/tuning.csv"
  deck "$dir" "$corner" "$gtemp" "$points"
  local t0=$SECONDS
  RUN_DIR=$dir "$root/benches/run" "$dir/vco.sp" "$corner" "$temp" "$vdd" 2> "$dir/run.err" \
    || { cat "$dir/run.err" >&2; fail "ngspice failed in $dir"; }
  echo "vco.sh: $dir: ngspice $((SECONDS - t0)) s" >&2
  vddv=$(sed -n 's/^vdd_v = //p' "$dir/run.log" | head -n 1)
  [ -n "$vddv" ] || fail "no vdd_v in $dir/run.log"
  echo "band,vctrl,freq_hz" > "$dir/tuning.csv"
  for p in $points; do
    b=${p%%:*}; fr=${p#*:}
    [ -s "$dir/p$n.dat" ] || fail "no waveform $dir/p$n.dat (band $b, VCTRL $fr VDD)"
    "$meas" freq "$dir/p$n.dat" 'v(osc_o)' --from 12n --level "$(awk -v v="$vddv" 'BEGIN{print v/2}')" \
      > "$dir/p$n.txt" || fail "meas freq failed on $dir/p$n.dat (band $b, VCTRL $fr VDD)"
    f=$(sed -n 's/^freq_hz = //p' "$dir/p$n.txt"); cyc=$(sed -n 's/^cycles = //p' "$dir/p$n.txt")
    [ -n "$f" ] && [ -n "$cyc" ] || fail "meas freq printed no figure for $dir/p$n.dat"
    awk -v c="$cyc" 'BEGIN{exit !(c >= 20)}' || fail "only $cyc cycles after 12 ns in $dir/p$n.dat (band $b)"
    read -r tstop tmax < <(guide "$b" "$fr" "$corner" "$gtemp")
    awk -v f="$f" -v s="$tmax" 'BEGIN{exit !(f * s <= 1/45)}' || fail "time step $tmax s is under 45 a cycle at $f Hz (band $b, VCTRL $fr VDD)"
    v=$(awk -v a="$fr" -v d="$vddv" 'BEGIN{printf "%.6f", a*d}')
    echo "$b,$v,$f" >> "$dir/tuning.csv"
    n=$((n + 1))
  done
}

if [ "${1:-}" = points ]; then
  # bash benches/vco.sh points DIR CORNER "band:frac ...": the given points
  # only, into DIR/tuning.csv (benches/loop.sh calibrates the loop with it).
  [ $# -eq 4 ] || fail "usage: vco.sh points DIR CORNER \"band:frac ...\""
  run_points "$2" "$3" "" "" "$4"
  exit 0
fi
if [ "${1:-}" = drift ]; then
  top=${SIGNOFF_DIR:-$root/build/run/vco-drift}
  declare -A fd
  pids=()
  for t in -40 27 125; do
    ( run_points "$top/T$t" tt "$t" "" "16:0.5" ) &
    pids+=($!)
    # two ngspice processes at a time
    if [ ${#pids[@]} -ge 2 ]; then wait "${pids[0]}" || fail "drift run failed"; pids=("${pids[@]:1}"); fi
  done
  for p in "${pids[@]}"; do wait "$p" || fail "drift run failed"; done
  for t in -40 27 125; do
    fd[$t]=$(awk -F, 'NR==2{printf "%.3f", $3/1e6}' "$top/T$t/tuning.csv")
    [ -n "${fd[$t]}" ] || fail "no frequency at $t C"
  done
  echo "f16_m40_mhz = ${fd[-40]}"
  echo "f16_27_mhz = ${fd[27]}"
  echo "f16_125_mhz = ${fd[125]}"
  awk -v a="${fd[-40]}" -v b="${fd[27]}" -v c="${fd[125]}" 'BEGIN{
    hi = a; if (b > hi) hi = b; if (c > hi) hi = c
    lo = a; if (b < lo) lo = b; if (c < lo) lo = c
    printf "drift_pct = %.2f\n", 100 * (hi - lo) / (hi + lo) }'
  exit 0
fi

corner=${SIGNOFF_CORNER:-${1:-tt}}
case $corner in tt|ss|ff) ;; *) fail "unknown corner '$corner' (tt, ss, ff)" ;; esac
temp=${2:-}; vdd=${3:-}
[ -n "${SIGNOFF_HEADER:-}" ] && { temp=""; vdd=""; }
top=${SIGNOFF_DIR:-$root/build/run/vco-$corner${temp:+-T$temp}${vdd:+-V$vdd}}
points=""
for b in $(seq 0 31); do for fr in 0.32 0.5 0.68; do points+="$b:$fr "; done; done
run_points "$top" "$corner" "$temp" "$vdd" "$points"
"$meas" tuning "$top/tuning.csv" > "$top/tuning.txt" || fail "meas tuning failed on $top/tuning.csv"
for k in f_low_mhz f_high_mhz overlap_min_pct step_max_pct span_min_pct band_800 \
         kvco_vl_mhz_per_v kvco_vmid_mhz_per_v kvco_vh_mhz_per_v kvco_window_dev_pct kvco_spread_pct; do
  grep -q "^$k = " "$top/tuning.txt" || fail "meas tuning printed no $k"
  grep "^$k = " "$top/tuning.txt"
done
awk -F, '$1 == 16 && NR > 1 {n++; if (n == 2) printf "f_band16_vmid_mhz = %.3f\n", $3/1e6}' "$top/tuning.csv"
