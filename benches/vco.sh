#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# vco.sh  VCO tuning bench: output range and band overlap
# ----------------------------------------------------------------------------
# usage: bash benches/vco.sh [full] [CORNER [TEMP [VDD]]]
#        bash benches/vco.sh drift
#        bash benches/vco.sh points DIR CORNER "band:frac ..." [TEMP]
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
# shellcheck source=benches/vco_guide.sh
. "$root/benches/vco_guide.sh"
# shellcheck source=benches/vco_nets.sh
. "$root/benches/vco_nets.sh"
cd "$root"
meas=$root/build/bin/meas
fail() { echo "vco.sh: $*" >&2; exit 1; }
[ -x "$meas" ] || fail "no $meas (make -C meas)"
netlist=${SIGNOFF_NETLIST:-circuits/vco.spice}
if [ -z "${SIGNOFF_NETLIST:-}" ]; then
  for c in bias vco; do [ -f "circuits/$c.spice" ] || fail "no circuits/$c.spice"; done
fi
# schematic or extraction: the guide's table (VCO_GUIDE_KIND: the
# schematic's guide on either, for benches/vco_guide_fit.sh)
vco_kind=$(vco_kind_of "$netlist") || fail "the vco in $netlist is neither the schematic nor an extraction"
echo "vco.sh: the vco of $netlist is the $vco_kind" >&2
vco_kind=${VCO_GUIDE_KIND:-$vco_kind}
t_begin=$(date +%s.%N)

# run lengths
cycles_exact=4       # range ends, loop calibration
settle_bound=24e-9   # overlap bound points, a lower bound
cycles_bound=2
steps=55             # time steps a cycle
steps_min=45         # checked on each record
solver=""            # ngspice's own
band_gap=10          # overlap bands 0, 10, 20, 30, 31

# VCO ports: 39, or 40 with IRP last
vco_ports=$(awk 'tolower($1) == ".subckt" && tolower($2) == "vco" { on = 1; n = NF - 2; next }
  on && /^\+/ { n += NF - 1; next } on { print n; exit }' "$netlist")
case $vco_ports in
  39) irp_pin=""; irp_load="" ;;
  40) irp_pin=" irp"
      irp_load="XLirp irp irp 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=4 mult=4 ad=0.12 as=0.12 pd=1.42 ps=1.42" ;;
  *) fail "vco has ${vco_ports:-no} ports in $netlist (39 or 40 expected)" ;;
esac

# exact settle: off plates and bias lines after the start
settle_exact() { echo 40e-9; }

# deck of the points band:frac:settle:cycles
deck() {
  local dir=$1 corner=$2 temp=$3 points=$4 k p b fr st cy fg n=0 cur=-1 tline="" ctl=""
  for k in $(seq 1 31); do
    tline+="Vt$k t${k}s 0 0"$'\n'"Rt$k t${k}s t$k 1k"$'\n'
  done
  for p in $points; do
    IFS=: read -r b fr st cy <<< "$p"
    if [ "$b" != "$cur" ]; then
      for k in $(seq 1 31); do
        if [ "$k" -le "$b" ]; then ctl+="alter vt$k dc = \$vdval"$'\n'; else ctl+="alter vt$k dc = 0"$'\n'; fi
      done
      cur=$b
    fi
    fg=$(guide "$b" "$fr" "$corner" "$temp")
    ctl+="* point $n: band $b, $fr VDD, guide $fg Hz"$'\n'
    ctl+="let vcv = $fr * \$vdval"$'\n'"alter vvc dc = \$&vcv"$'\n'
    if [ "$n" -eq 0 ]; then
      # first point: wide margins
      ctl+="let tstop = $st + $cy / (0.5 * $fg)"$'\n'"let tmax = 1 / ($steps * 1.15 * $fg)"$'\n'
    else
      # guide scaled by the point before, measured over guided
      ctl+="let fs = $fg * \$scale"$'\n'
      ctl+="let tstop = $st + ($cy + 1) / (0.85 * fs)"$'\n'"let tmax = 1 / ($steps * 1.08 * fs)"$'\n'
    fi
    ctl+="tran 5p \$&tstop 0 \$&tmax"$'\n'"wrdata p$n.dat v(osc_o)"$'\n'
    ctl+="meas tran tp$n trig v(osc_o) val=\$vhalf td=$st rise=1 targ v(osc_o) val=\$vhalf td=$st rise=2"$'\n'
    ctl+="let sc = 1 / tp$n / $fg"$'\n'"set scale = \"\$&sc\""$'\n'
    ctl+="echo \"point $n band $b frac $fr tstop \$&tstop tmax \$&tmax scale \$scale\""$'\n'
    ctl+="destroy all"$'\n'
    n=$((n + 1))
  done
  vc_loop=$(vc_loop_of "$corner")
  cat > "$dir/vco.sp" <<EOF
vco tuning bench: bias + VCO + tap loads
Vdd vdd 0 {vdd}
Vdl vdl 0 {vdd}
Xb vdd 0 vdd ib_cmp ib_cp ib_vco ir_cp ir_vco bias
* receivers of the other bias outputs
XLb1 ib_cmp ib_cmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLb2 ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLb3 ir_cp ir_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pump reference diode
$irp_load
* EN through two kit inverters
Ven en0 0 {vdd}
XE1 en0 en1 vdl 0 vco_inv
XE2 en1 en vdl 0 vco_inv
* VCTRL behind the filter's R3 and C3
Vvc vcs 0 {0.5*vdd}
Rvc vcs vctrl 50k
Cvc vctrl 0 0.4p
* band code through 1 kOhm
$tline
Xvco vdd 0 en vctrl ir_vco ib_vco t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 osc_o osc_d$irp_pin vco
* OSC_O: outbuf's stages 1 and 2 (circuits/outbuf.spice)
XLo1p lo1 osc_o vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XLo1f lo1 osc_o 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLo1i lo1 osc_o ls1 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLo1c ls1 lvc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLo2n lo2 lo1 0 0 sky130_fd_pr__nfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38
XLo2p lo2 lo1 vdd vdd sky130_fd_pr__pfet_01v8 w=8.2 l=0.15 ad=2.378 as=2.378 pd=16.98 ps=16.98
Cwl1 lo1 0 2f \$ 15 um
Cwl2 lo2 0 3f \$ 20 um
* duty loop's vc, settled at 800 MHz (duty.sh)
Vlvc lvc 0 $vc_loop
* OSC_D: presc45's clock buffer (circuits/presc45.spice)
XLd1p ld1 osc_d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XLd1n ld1 osc_d 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLd2p ld2 ld1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XLd2n ld2 ld1 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Cwld2 ld2 0 6f \$ clock route, 40 um
.subckt vco_inv a y vdd vss
XN y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends
* start as EN releases the ring
.ic v(xvco.na)=0
.option method=trap$solver
.control
set wr_singlescale
set wr_vecnames
set numdgt=10
op
let vd0 = v(vdd)
let vh0 = v(vdd) / 2
set vdval = "\$&vd0"
set vhalf = "\$&vh0"
echo "vdd_v = \$&vd0"
destroy all
save v(osc_o)
set scale = 1
$ctl
.endc
.end
EOF
}

# one ngspice run: DIR CORNER TEMP VDD POINTS, DIR/tuning.csv
run_points() {
  local dir=$1 corner=$2 temp=$3 vdd=$4 points=$5 n=0 p b fr st cy vddv f cyc rows gtemp
  gtemp=${SIGNOFF_TEMP:-$temp}
  [ -n "$gtemp" ] || case $corner in ss) gtemp=125 ;; ff) gtemp=-40 ;; *) gtemp=27 ;; esac
  mkdir -p "$dir"
  rm -f "$dir"/p*.dat "$dir"/p*.txt "$dir/tuning.csv" "$dir/cpu.txt"
  deck "$dir" "$corner" "$gtemp" "$points"
  local TIMEFORMAT='%R %U %S'
  { time RUN_DIR=$dir "$root/benches/run" "$dir/vco.sp" "$corner" "$temp" "$vdd" 2> "$dir/run.err"; } \
    2> "$dir/time.txt" || { cat "$dir/run.err" >&2; fail "ngspice failed in $dir"; }
  awk '{printf "wall_s = %.1f\ncpu_s = %.1f\n", $1, $2 + $3}' "$dir/time.txt" > "$dir/cpu.txt"
  echo "vco.sh: $dir: $(paste -sd ' ' "$dir/cpu.txt")" >&2
  vddv=$(sed -n 's/^vdd_v = //p' "$dir/run.log" | head -n 1)
  [ -n "$vddv" ] || fail "no vdd_v in $dir/run.log"
  echo "band,vctrl,freq_hz" > "$dir/tuning.csv"
  for p in $points; do
    IFS=: read -r b fr st cy <<< "$p"
    local at="band $b, VCTRL $fr VDD, $dir/p$n.dat"
    [ -s "$dir/p$n.dat" ] || fail "no waveform ($at)"
    "$meas" freq "$dir/p$n.dat" 'v(osc_o)' --from "$st" --level "$(awk -v v="$vddv" 'BEGIN{print v/2}')" \
      > "$dir/p$n.txt" || fail "meas freq failed ($at)"
    f=$(sed -n 's/^freq_hz = //p' "$dir/p$n.txt"); cyc=$(sed -n 's/^cycles = //p' "$dir/p$n.txt")
    [ -n "$f" ] && [ -n "$cyc" ] || fail "meas freq printed no figure ($at)"
    awk -v c="$cyc" -v m="$cy" 'BEGIN{exit !(c >= m)}' || fail "only $cyc cycles after the settle, $cy asked ($at)"
    rows=$(awk -v s="$st" 'NR > 1 && $1 >= s {n++} END{print n + 0}' "$dir/p$n.dat")
    awk -v r="$rows" -v c="$cyc" -v m=$steps_min 'BEGIN{exit !(r >= m * c)}' \
      || fail "$rows time steps over $cyc cycles, under $steps_min a cycle ($at)"
    echo "$b,$(awk -v a="$fr" -v d="$vddv" 'BEGIN{printf "%.6f", a*d}'),$f" >> "$dir/tuning.csv"
    n=$((n + 1))
  done
}

# required figures
figures() {
  local k
  for k in "${@:2}"; do
    grep -q "^$k = " "$1" || fail "no $k in $1"
    grep "^$k = " "$1"
  done
}
elapsed() { awk -v a="$t_begin" -v b="$(date +%s.%N)" 'BEGIN{printf "%.1f", b - a}'; }

mode=range
case ${1:-} in points|drift|full) mode=$1; shift ;; esac

if [ $mode = points ]; then
  # loop calibration, exact points
  [ $# -eq 3 ] || [ $# -eq 4 ] || fail "usage: vco.sh points DIR CORNER \"band:frac ...\" [TEMP]"
  pts=""
  for p in $3; do
    [[ $p =~ ^([0-9]|[12][0-9]|3[01]):(0?\.[0-9]+)$ ]] || fail "point '$p' is not band:frac (band 0..31, frac under 1)"
    pts+="$p:$(settle_exact "${p#*:}"):$cycles_exact "
  done
  run_points "$1" "$2" "${4:-}" "" "$pts"
  exit 0
fi

if [ $mode = drift ]; then
  top=${SIGNOFF_DIR:-$root/build/run/vco-drift}
  cpu=0
  declare -A fd
  for t in -40 27 125; do
    run_points "$top/T$t" tt "$t" "" "16:0.5:$(settle_exact 0.5):$cycles_exact"
    fd[$t]=$(awk -F, 'NR==2{printf "%.3f", $3/1e6}' "$top/T$t/tuning.csv")
    [ -n "${fd[$t]}" ] || fail "no frequency at $t C"
    cpu=$(awk -v a="$cpu" -v f="$top/T$t/cpu.txt" 'BEGIN{while ((getline l < f) > 0) if (l ~ /^cpu_s/) {split(l, x, " = "); a += x[2]} print a}')
  done
  echo "f16_m40_mhz = ${fd[-40]}"
  echo "f16_27_mhz = ${fd[27]}"
  echo "f16_125_mhz = ${fd[125]}"
  awk -v a="${fd[-40]}" -v b="${fd[27]}" -v c="${fd[125]}" 'BEGIN{
    hi = a; if (b > hi) hi = b; if (c > hi) hi = c
    lo = a; if (b < lo) lo = b; if (c < lo) lo = c
    printf "drift_pct = %.2f\n", 100 * (hi - lo) / (hi + lo) }'
  echo "wall_s = $(elapsed)"
  echo "cpu_s = $cpu"
  exit 0
fi

corner=${SIGNOFF_CORNER:-${1:-tt}}
case $corner in tt|ss|ff) ;; *) fail "unknown corner '$corner' (tt, ss, ff)" ;; esac
temp=${2:-}; vdd=${3:-}
[ -n "${SIGNOFF_HEADER:-}" ] && { temp=""; vdd=""; }
sfx=$corner${temp:+-T$temp}${vdd:+-V$vdd}

if [ $mode = full ]; then
  # design sweep, every band
  top=${SIGNOFF_DIR:-$root/build/run/vco-full-$sfx}
  pts=""
  for b in $(seq 0 31); do for fr in 0.32 0.5 0.68; do pts+="$b:$fr:$(settle_exact $fr):$cycles_exact "; done; done
  run_points "$top" "$corner" "$temp" "$vdd" "$pts"
  "$meas" tuning "$top/tuning.csv" > "$top/tuning.txt" || fail "meas tuning failed on $top/tuning.csv"
  figures "$top/tuning.txt" f_low_mhz f_high_mhz overlap_min_pct step_max_pct span_min_pct band_800 \
    kvco_vl_mhz_per_v kvco_vmid_mhz_per_v kvco_vh_mhz_per_v kvco_window_dev_pct kvco_spread_pct
  echo "wall_s = $(elapsed)"
  sed -n 's/^cpu_s = /cpu_s = /p' "$top/cpu.txt"
  exit 0
fi

# sign-off: range ends exact, overlap bound. KLU and 40 steps a cycle:
# 36% less CPU, the figures within 0.2% (tt -40 C, doc/notes/vco.md)
steps=40; steps_min=33; solver=" klu"
top=${SIGNOFF_DIR:-$root/build/run/vco-$sfx}
# VL up the bands, VH down them
pts=""
for b in $(seq 0 "$band_gap" 30); do pts+="$b:0.32:$settle_bound:$cycles_bound "; done
pts+="31:0.32:$(settle_exact 0.32):$cycles_exact 31:0.68:$settle_bound:$cycles_bound "
for b in $(seq "$band_gap" "$band_gap" 30 | sort -rn); do pts+="$b:0.68:$settle_bound:$cycles_bound "; done
pts+="0:0.68:$(settle_exact 0.68):$cycles_exact"
run_points "$top" "$corner" "$temp" "$vdd" "$pts"
"$meas" range "$top/tuning.csv" > "$top/range.txt" || fail "meas range failed on $top/tuning.csv"
figures "$top/range.txt" f_low_mhz f_high_mhz overlap_min_pct overlap_bound overlap_min_band \
  overlap_min_band_to bands_given
# headroom for extraction: the range ends, band 0 at VH and band 31 at VL
vddv=$(sed -n 's/^vdd_v = //p' "$top/run.log" | head -n 1)
hr=$(awk -F, -v v="$vddv" 'NR > 1 {
    if ($1 == 0 && $2 > 0.6 * v) { h = $3; nh++ }
    if ($1 == 31 && $2 < 0.4 * v) { l = $3; nl++ } }
  END { if (nh != 1 || nl != 1) exit 1; printf "%.3f %.3f", h / 1e6, l / 1e6 }' "$top/tuning.csv") \
  || fail "no single band 0 at VH and band 31 at VL in $top/tuning.csv"
read -r f0vh f31vl <<< "$hr"
echo "band0_vh_mhz = $f0vh"
echo "band31_vl_mhz = $f31vl"
echo "vco.sh: headroom: band 0 at VH $f0vh MHz (aim >= 1025 at ss 125 C), band 31 at VL $f31vl MHz" \
  "(aim <= 385 at ff -40 C), $corner${temp:+ $temp C}" >&2
if grep -q '^overlap_bound = 1' "$top/range.txt"; then
  echo "vco.sh: overlap_min_pct is a lower bound on the least overlap of adjacent bands," \
    "from bands $band_gap apart (meas range)" >&2
fi
echo "wall_s = $(elapsed)"
sed -n 's/^cpu_s = /cpu_s = /p' "$top/cpu.txt"
