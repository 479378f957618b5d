#!/usr/bin/env bash
# duty: the sign-off bench of the duty-cycle rows (duty_low, duty_high,
# duty_mismatch_low, duty_mismatch_high): bias + VCO + output buffer into the
# 1 pF tile clock net, at ~800 MHz, on transistors (schematic).
#
# usage, from the project's root:
#   bash benches/duty.sh [CORNER]            by hand (tt | ss | ff); SEED=n for
#                                            one mismatch sample at that corner
#   under sign-off: SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR (and
#   SIGNOFF_CORNER, SIGNOFF_SEED) are set; benches/run then takes the header
#   and netlist from sign-off, and every run goes under $SIGNOFF_DIR.
#
# The bench (one ngspice deck, written into the run folder):
#   bias and VCO with EN high through a kit inverter pair, their operating
#   point from .op with one ring node held low (.ic, released at t = 0), so
#   the ring starts at once from settled bias lines. (Raising the VCO's EN
#   in the run instead costs ~140 ns of start-up at 5 ps steps, ~2 min a run
#   at tt: the ring's bias lines come up from their rails.) The node's name
#   is the VCO's (ring_node below);
#   VCTRL from a DC source through the filter's R3 and C3 (50 kOhm, 0.4 pF);
#   the band code T1..Tb high, the rest low (DC, through 1 kOhm each);
#   OSC_O -> outbuf -> 1 pF; OSC_D into the prescaler's clock input
#   (~2.5 fF, presc45's first inverter) and its route (8 fF); OSC_O's route (8 fF).
#   34 ns, trap, 5 ps steps at most (250 a cycle); the figures come from
#   build/bin/meas over 8-34 ns (~20 cycles) at VDD/2 of the corner.
# The operating point nearest 800 MHz (band, VCTRL as a fraction of VDD, and
# the VCO's gain there, for one correction) is read from the table below
# (where it comes from is said there). A run more than 1% off 800 MHz is
# repeated at a VCTRL corrected by the gain, then by the secant through the
# two runs; after three runs off by more than 1%, or with VCTRL outside the
# comparator window (0.32..0.68 VDD), it fails.
#
# Prints on stdout, "name = number": duty_min_pct and duty_max_pct (least and
# greatest duty of the measured cycles at the 1 pF node), duty_pct (the mean
# over those cycles) and f_mhz (the output frequency of that run). Exits
# non-zero on any failure: no VCO, no operating point for the corner, ngspice
# or meas failing, frequency not reached.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
corner=${SIGNOFF_CORNER:-${1:-tt}}
meas=$root/build/bin/meas
fail() { echo "duty: $*" >&2; exit 1; }
[ -x "$meas" ] || fail "no $meas (make -C meas)"
if [ -z "${SIGNOFF_NETLIST:-}" ]; then
  for c in bias vco outbuf; do [ -f "circuits/$c.spice" ] || fail "no circuits/$c.spice"; done
fi

# --- operating point nearest 800 MHz, per corner: "band VCTRL/VDD gain_Hz_per_V".
# Found with this script by hand (DUTY_POINT="..." overrides the corner's
# entry) on circuits/vco.spice as first written, before doc/notes/vco.md
# existed; the gains are the slopes between two of those runs. Update them
# from the VCO's notes when its tuning changes: an entry far off costs up to
# two more runs, or fails when 800 MHz needs VCTRL outside the window.
point_tt="6 0.470 5.4e8"
point_ss="0 0.55 4.0e8"
point_ff="16 0.50 7.0e8"""
case $corner in
  tt) point=$point_tt ;;
  ss) point=$point_ss ;;
  ff) point=$point_ff ;;
  *) fail "unknown corner '$corner'" ;;
esac
point=${DUTY_POINT:-$point}
[ -n "$point" ] || fail "no operating point for corner $corner (band, VCTRL/VDD, gain from doc/notes/vco.md)"
read -r band frac kvco <<< "$point"
[ -n "$kvco" ] || fail "operating point '$point' needs three fields: band VCTRL/VDD gain"

top=${SIGNOFF_DIR:-$root/build/run/duty-$corner${SEED:+-s$SEED}}
mkdir -p "$top"
target=800e6
# a ring node of circuits/vco.spice (held low in the operating point only)
ring_node=xvco.na

# write the deck for one VCTRL (fraction of VDD) into folder $1
deck() {
  local dir=$1 fr=$2 k tline=""
  for k in $(seq 1 31); do
    if [ "$k" -le "$band" ]; then tline+="Vt$k t${k}s 0 {vdd}"$'\n'; else tline+="Vt$k t${k}s 0 0"$'\n'; fi
    tline+="Rt$k t${k}s t$k 1k"$'\n'
  done
  cat > "$dir/duty.sp" <<EOF
duty bench: bias + VCO (band $band, VCTRL $fr VDD) + outbuf into 1 pF
Vdd vdd 0 {vdd}
Vdl vdl 0 {vdd}
Ven en0 0 {vdd}
XE1 en0 en1 vdl 0 duty_inv
XE2 en1 en vdl 0 duty_inv
.ic v($ring_node)=0
Xb vdd 0 vdd ib_cmp ib_cp ib_vco ir_cp ir_vco bias
* receivers of the bias outputs that the VCO doesn't take (diodes as in the
* comparator and the pump), so no mirror output floats
XLb1 ib_cmp ib_cmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLb2 ir_cp ir_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vvc vcs 0 {$fr*vdd}
Rvc vcs vctrl 50k
Cvc vctrl 0 0.4p
$tline
Xvco vdd 0 en vctrl ir_vco ib_vco t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 osc_o osc_d vco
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
tran 5p 34n 0 5p
meas tran vdd_v find v(vdd) at=1n
echo "vdd_v = \$&vdd_v"
wrdata duty.dat v(clk) v(osc_o)
.endc
.end
EOF
}

# one run at fraction $2 in folder $1: prints the frequency in Hz on stdout
run_at() {
  local dir=$1 fr=$2
  mkdir -p "$dir"
  deck "$dir" "$fr"
  RUN_DIR=$dir "$root/benches/run" "$dir/duty.sp" "$corner" >/dev/null 2>"$dir/run.err" \
    || { cat "$dir/run.err" >&2; fail "ngspice failed in $dir"; }
  local vdd
  vdd=$(sed -n 's/^vdd_v = //p' "$dir/run.log" | head -n 1)
  [ -n "$vdd" ] || fail "no vdd_v in $dir/run.log"
  echo "$vdd" > "$dir/vdd"
  "$meas" freq "$dir/duty.dat" 'v(clk)' --from 8n --level "$(awk -v v="$vdd" 'BEGIN{print v/2}')" \
    > "$dir/freq.txt" || fail "meas freq failed in $dir"
  sed -n 's/^freq_hz = //p' "$dir/freq.txt"
}

inwin() { awk -v f="$1" 'BEGIN{exit !(f >= 0.32 && f <= 0.68)}'; }
near() { awk -v f="$1" -v t="$target" 'BEGIN{d=f/t-1; if (d<0) d=-d; exit !(d <= 0.01)}'; }

fr1=$frac
inwin "$fr1" || fail "VCTRL/VDD $fr1 outside the window"
f1=$(run_at "$top/pass1" "$fr1")
echo "duty: pass 1: band $band, VCTRL/VDD $fr1: $f1 Hz" >&2
final=$top/pass1; fin_f=$f1
if ! near "$f1"; then
  vdd=$(cat "$top/pass1/vdd")
  fr2=$(awk -v a="$fr1" -v f="$f1" -v t="$target" -v k="$kvco" -v v="$vdd" 'BEGIN{printf "%.5f", a+(t-f)/k/v}')
  inwin "$fr2" || fail "800 MHz needs VCTRL/VDD $fr2, outside the window: another band (f = $f1 Hz at $fr1)"
  f2=$(run_at "$top/pass2" "$fr2")
  echo "duty: pass 2: VCTRL/VDD $fr2: $f2 Hz" >&2
  final=$top/pass2; fin_f=$f2
  if ! near "$f2"; then
    fr3=$(awk -v a="$fr1" -v b="$fr2" -v fa="$f1" -v fb="$f2" -v t="$target" 'BEGIN{ if (fb == fa) exit 1; printf "%.5f", b+(t-fb)*(b-a)/(fb-fa)}') \
      || fail "no frequency change between passes 1 and 2"
    inwin "$fr3" || fail "800 MHz needs VCTRL/VDD $fr3, outside the window: another band"
    f3=$(run_at "$top/pass3" "$fr3")
    echo "duty: pass 3: VCTRL/VDD $fr3: $f3 Hz" >&2
    near "$f3" || fail "800 MHz not reached within 1% in three runs (last $f3 Hz)"
    final=$top/pass3; fin_f=$f3
  fi
fi

vdd=$(cat "$final/vdd")
"$meas" duty "$final/duty.dat" 'v(clk)' --from 8n --level "$(awk -v v="$vdd" 'BEGIN{print v/2}')" \
  > "$final/duty.txt" || fail "meas duty failed in $final"
dmin=$(sed -n 's/^duty_min_pct = //p' "$final/duty.txt")
dmax=$(sed -n 's/^duty_max_pct = //p' "$final/duty.txt")
dmean=$(sed -n 's/^duty_pct = //p' "$final/duty.txt")
ncyc=$(sed -n 's/^cycles = //p' "$final/duty.txt")
[ -n "$dmin" ] && [ -n "$dmax" ] && [ -n "$dmean" ] || fail "meas duty printed no figure"
[ "${ncyc:-0}" -ge 16 ] || fail "only ${ncyc:-0} cycles measured"
echo "duty: $(basename "$final"): $ncyc cycles at the 1 pF node, corner $corner${SEED:+ seed $SEED}${SIGNOFF_SEED:+ seed $SIGNOFF_SEED}" >&2
echo "duty_min_pct = $dmin"
echo "duty_max_pct = $dmax"
echo "duty_pct = $dmean"
awk -v f="$fin_f" 'BEGIN{printf "f_mhz = %.3f\n", f/1e6}'
