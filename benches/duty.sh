#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# duty.sh  Output duty cycle at 800 MHz into 1 pF
# ----------------------------------------------------------------------------
# usage: bash benches/duty.sh [tt|ss|ff [TEMP [VDD]]], from the project's root; SEED=n
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
t_start=$(date +%s.%N)
corner=${SIGNOFF_CORNER:-${1:-tt}}
temp=${2:-}; vdd_set=${3:-}
meas=$root/build/bin/meas
fail() { echo "duty: $*" >&2; exit 1; }
[ -x "$meas" ] || fail "no $meas (make -C meas)"
netlist=${SIGNOFF_NETLIST:-}
if [ -z "$netlist" ]; then
  for c in bias vco outbuf; do [ -f "circuits/$c.spice" ] || fail "no circuits/$c.spice"; done
  netlist=circuits/vco.spice
fi

# first guess per corner: band, VCTRL/VDD, d ln f / d (VCTRL/VDD), and
# the duty loop's settled control voltage
point_tt="6 0.473 1.21 1.07"
point_ss="0 0.505 1.42 1.12"
point_ff="16 0.500 1.25 0.99"
case $corner in
  tt) point=$point_tt ;;
  ss) point=$point_ss ;;
  ff) point=$point_ff ;;
  *) fail "unknown corner '$corner'" ;;
esac
point=${DUTY_POINT:-$point}
read -r band frac gain vc0 <<< "$point"
[ -n "${vc0:-}" ] || fail "operating point '$point' needs band, VCTRL/VDD, gain and loop voltage"

target=800e6
tol=0.01          # frequency tolerance, fraction
step_band=1.0375  # frequency ratio of one band step
win_lo=0.34       # VCTRL/VDD kept inside the comparator window
win_hi=0.66
tstop=34e-9
from=24e-9        # settled window: 24-34 ns, eight cycles
half=29e-9
tstep=20p         # 62 steps a cycle
settle=0.1        # duty drift allowed between the window's halves, %

top=${SIGNOFF_DIR:-$root/build/run/duty-$corner${temp:+-T$temp}${vdd_set:+-V$vdd_set}${SEED:+-s$SEED}}
mkdir -p "$top"

# the VCO's ports: 39, or 40 with the pump reference IRP (IR_CP then spare)
irp_cp="XLb2 ir_cp ir_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58"
vco_ports=$(awk 'tolower($1) == ".subckt" && tolower($2) == "vco" { on = 1; n = NF - 2; next }
  on && /^\+/ { n += NF - 1; next } on { print n; exit }' "$netlist")
case $vco_ports in
  39) irp_pin=""; irp_load="" ;;
  40) irp_pin=" irp"; irp_cp=""
      irp_load="XLirp irp irp 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=4 mult=4 ad=0.12 as=0.12 pd=1.42 ps=1.42" ;;
  *) fail "vco has ${vco_ports:-no} ports in $netlist (39 or 40 expected)" ;;
esac
awk 'tolower($1) == ".subckt" && tolower($2) == "vco" { on = 1 } on && / na / { f = 1 }
  on && tolower($1) == ".ends" { exit } END { exit !f }' "$netlist" \
  || fail "no ring node na in the vco of $netlist"

deck() {
  local dir=$1 b=$2 fr=$3 k tline=""
  for k in $(seq 1 31); do
    if [ "$k" -le "$b" ]; then tline+="Vt$k t${k}s 0 {vdd}"$'\n'; else tline+="Vt$k t${k}s 0 0"$'\n'; fi
    tline+="Rt$k t${k}s t$k 1k"$'\n'
  done
  cat > "$dir/duty.sp" <<EOF
duty bench: bias + VCO (band $b, VCTRL $fr VDD) + outbuf into 1 pF
* supplies, enable through kit inverters
Vdd vdd 0 {vdd}
Vdl vdl 0 {vdd}
Ven en0 0 {vdd}
XE1 en0 en1 vdl 0 duty_inv
XE2 en1 en vdl 0 duty_inv
* ring kicked; duty loop started near its balance
.ic v(xvco.na)=0 v(xob.sa)={vdd/2} v(xob.sb)={vdd/2} v(xob.vc)=$vc0
Xb vdd 0 vdd ib_cmp ib_cp ib_vco ir_cp ir_vco bias
* receivers of the unused bias outputs
XLb1 ib_cmp ib_cmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
$irp_cp
$irp_load
* control voltage through the filter's R3 and C3
Vvc vcs 0 {$fr*vdd}
Rvc vcs vctrl 50k
Cvc vctrl 0 0.4p
* band code
$tline
Xvco vdd 0 en vctrl ir_vco ib_vco t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 osc_o osc_d$irp_pin vco
* tap loads: routes, prescaler's clock input
Cwo osc_o 0 8f
Cwd osc_d 0 8f
Cpre osc_d 0 2.5f
Xob vdd 0 osc_o clk outbuf
Cload clk 0 1p
.subckt duty_inv a y vdd vss
XN y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends
.option method=trap
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(clk) v(osc_o) v(vdd) v(xob.vc)
tran $tstep $tstop 0 $tstep
wrdata duty.dat v(clk) v(osc_o) v(vdd) v(xob.vc)
.endc
.end
EOF
}

# CPU seconds of this shell's children, user + sys, from a `times` record
cpu_of() {
  awk 'NR == 2 { split($1, u, /[ms]/); split($2, s, /[ms]/);
    printf "%.3f", u[1] * 60 + u[2] + s[1] * 60 + s[2] }' "$1"
}

runs=0
cpu=0
# one run: sets f (Hz) and vdd_v; folder $1, band $2, VCTRL/VDD $3
run_at() {
  local dir=$1
  mkdir -p "$dir"
  deck "$dir" "$2" "$3"
  times > "$dir/times0"
  RUN_DIR=$dir "$root/benches/run" "$dir/duty.sp" "$corner" "$temp" "$vdd_set" >/dev/null 2>"$dir/run.err" \
    || { cat "$dir/run.err" >&2; fail "ngspice failed in $dir"; }
  times > "$dir/times1"
  runs=$((runs + 1))
  cpu=$(awk -v a="$cpu" -v b="$(cpu_of "$dir/times0")" -v c="$(cpu_of "$dir/times1")" \
    'BEGIN { printf "%.2f", a + c - b }')
  vdd_v=$("$meas" value "$dir/duty.dat" 'v(vdd)' --at 1n | sed -n 's/^value = //p')
  [ -n "$vdd_v" ] || fail "no supply level in $dir"
  level=$(awk -v v="$vdd_v" 'BEGIN { print v / 2 }')
  "$meas" freq "$dir/duty.dat" 'v(clk)' --from "$from" --level "$level" > "$dir/freq.txt" \
    || fail "meas freq failed in $dir"
  f=$(sed -n 's/^freq_hz = //p' "$dir/freq.txt")
  [ -n "$f" ] || fail "no frequency in $dir"
  # the next run starts its loop from this one's level
  vc0=$("$meas" mean "$dir/duty.dat" 'v(xob.vc)' --from "$from" | sed -n 's/^mean = //p')
  [ -n "$vc0" ] || fail "no loop voltage in $dir"
  echo "duty: run $runs: band $2, VCTRL/VDD $3: $f Hz" >&2
}

near() { awk -v f="$1" -v t="$target" -v e="$tol" 'BEGIN { d = f / t - 1; exit !(d <= e && d >= -e) }'; }
inwin() { awk -v x="$1" -v a="$win_lo" -v b="$win_hi" 'BEGIN { exit !(x >= a && x <= b) }'; }

# next point from a run at band $1, fraction $2, frequency $3, gain $4:
# prints "band frac", moving the band when the window can't hold the fraction
next_point() {
  awk -v b="$1" -v x="$2" -v f="$3" -v g="$4" -v t="$target" -v s="$step_band" \
      -v lo="$win_lo" -v hi="$win_hi" 'BEGIN {
    x2 = x + log(t / f) / g
    if (x2 >= lo && x2 <= hi) { printf "%d %.5f\n", b, x2; exit }
    fm = f * exp(g * (0.5 - x))
    d = log(fm / t) / log(s); n = (d > 0) ? int(d + 0.5) : -int(-d + 0.5)
    if (b + n < 0) n = -b; if (b + n > 31) n = 31 - b
    if (n == 0) exit 1
    printf "%d %.5f\n", b + n, 0.5 + log(t * s ^ n / fm) / g }'
}

inwin "$frac" || fail "VCTRL/VDD $frac outside $win_lo..$win_hi"
dir=$top/run1
run_at "$dir" "$band" "$frac"
prev_b=$band; prev_x=$frac; prev_f=$f
while ! near "$f"; do
  [ "$runs" -lt 3 ] || fail "800 MHz not reached within 1% in 3 runs (last $f Hz)"
  g=$gain
  if [ "$runs" -ge 2 ] && [ "$prev_b" = "$band" ]; then
    g=$(awk -v a="$prev_x" -v b="$frac" -v fa="$prev_f" -v fb="$f" \
      'BEGIN { if (a == b || fa <= 0 || fb <= 0 || fa == fb) print ""; else printf "%.4f", log(fb / fa) / (b - a) }')
    awk -v g="${g:-0}" 'BEGIN { exit !(g > 0.2 && g < 5) }' || g=$gain
  fi
  np=$(next_point "$band" "$frac" "$f" "$g") || fail "no band reaches 800 MHz (f = $f Hz at band $band)"
  prev_b=$band; prev_x=$frac; prev_f=$f
  read -r band frac <<< "$np"
  dir=$top/run$((runs + 1))
  run_at "$dir" "$band" "$frac"
done

# duty at VDD/2 over the window, and its drift between the halves
dm() { "$meas" duty "$dir/duty.dat" "$1" --from "$2" ${3:+--to $3} --level "$level" > "$dir/$4.txt" \
  || fail "meas duty failed in $dir ($4)"; }
get() { sed -n "s/^$2 = //p" "$dir/$1.txt"; }
read_duty() {
  dm 'v(clk)' "$from" "" duty
  dm 'v(clk)' "$from" "$half" duty_a
  dm 'v(clk)' "$half" "" duty_b
  dm 'v(osc_o)' "$from" "" tap
  dmin=$(get duty duty_min_pct); dmax=$(get duty duty_max_pct); dmean=$(get duty duty_pct)
  ncyc=$(get duty cycles); da=$(get duty_a duty_pct); db=$(get duty_b duty_pct); tap=$(get tap duty_pct)
  [ -n "$dmin" ] && [ -n "$dmax" ] && [ -n "$dmean" ] && [ -n "$da" ] && [ -n "$db" ] && [ -n "$tap" ] \
    || fail "meas duty printed no figure"
  [ "${ncyc:-0}" -ge 6 ] || fail "only ${ncyc:-0} cycles in the window"
}
settled() { awk -v a="$da" -v b="$db" -v s="$settle" 'BEGIN { d = a - b; exit !(d <= s && d >= -s) }'; }
read_duty
# a duty loop still on its way (its level far from the start's): once more
# at the same point, started from this run's level
if ! settled; then
  echo "duty: still moving, $da% then $db% over the window's halves: once more from its level" >&2
  dir=$top/run$((runs + 1))
  run_at "$dir" "$band" "$frac"
  near "$f" || fail "the run again at band $band, VCTRL/VDD $frac left 800 MHz by over 1% ($f Hz)"
  read_duty
  settled || fail "duty still moving: $da% then $db% over the window's halves"
fi
wall=$(awk -v a="$t_start" -v b="$(date +%s.%N)" 'BEGIN { printf "%.2f", b - a }')
echo "duty: $(basename "$dir"): $ncyc cycles, corner $corner${SEED:+ seed $SEED}${SIGNOFF_SEED:+ seed $SIGNOFF_SEED}" >&2

echo "duty_min_pct = $dmin"
echo "duty_max_pct = $dmax"
echo "duty_pct = $dmean"
echo "tap_duty_pct = $tap"
awk -v f="$f" 'BEGIN { printf "f_mhz = %.3f\n", f / 1e6 }'
awk -v v="$vc0" 'BEGIN { printf "loop_vc_v = %.4f\n", v }'
echo "runs = $runs"
echo "wall_s = $wall"
echo "cpu_s = $cpu"
