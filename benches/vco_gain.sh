#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# vco_gain.sh  VCO frequency and IRP against VCTRL, three bands
# ----------------------------------------------------------------------------
# usage: bash benches/vco_gain.sh [CORNER:TEMP ...]
#   default: tt:-40 tt:27 tt:125 ss:-40 ss:125 ff:-40 ff:125
# writes build/run/vco-gain/gain.csv (or $VCO_GAIN_DIR/gain.csv)
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
meas=$root/build/bin/meas
fail() { echo "vco_gain.sh: $*" >&2; exit 1; }
[ -x "$meas" ] || fail "no $meas (make -C meas)"
for c in bias vco; do [ -f "circuits/$c.spice" ] || fail "no circuits/$c.spice"; done
points=${*:-"tt:-40 tt:27 tt:125 ss:-40 ss:125 ff:-40 ff:125"}
top=${VCO_GAIN_DIR:-$root/build/run/vco-gain}
fracs="0.32 0.41 0.50 0.59 0.68"
targets="400 600 800"
t_start=$SECONDS

# Band 0 at Vmid (MHz) per corner at -40 and 125 C, a first guess only
# (schematic tuning runs, doc/notes/vco.md); the search measures the rest.
guess0() {
  awk -v c="$1" -v T="$2" 'BEGIN{
    if (c == "ss") { a = 938; b = 831 } else if (c == "ff") { a = 1477; b = 1267 }
    else { a = 1194; b = 1002 }
    printf "%.0f", (a + (b - a) * (T + 40) / 165) * 1e6 }'
}

# control lines: one transient at band $bbv, control fraction $fr and
# frequency guess $fgv; leaves $fmv (measured) and writes waveform file $1
trial() {
  local k
  echo "let kk = 0"
  echo "foreach nm $(for k in $(seq 1 31); do printf 'vt%d ' "$k"; done)"
  cat <<EOF
  let kk = kk + 1
  if kk <= \$bbv
    alter \$nm dc = \$vdval
  else
    alter \$nm dc = 0
  end
end
let vcv = \$fr * \$vdval
alter vvc dc = \$&vcv
let tstop = 30e-9 + 18 / (0.8 * \$fgv)
let tmax = 1 / (55 * 1.2 * \$fgv)
tran 5p \$&tstop 0 \$&tmax
meas tran ta when v(osc_o)=\$vhval rise=1 td=30n
meas tran tb when v(osc_o)=\$vhval rise=13 td=30n
let fm = 12 / (tb - ta)
set fmv = "\$&fm"
wrdata $1 v(osc_o) i(virp)
EOF
}

# control lines that clamp vector $1 to the band code 0..31 into variable $2
clampset() {
  cat <<EOF
if $1 < 0
  let $1 = 0
end
if $1 > 31
  let $1 = 31
end
set $2 = "\$&$1"
EOF
}

deck() { # dir corner temp
  local dir=$1 corner=$2 temp=$3 tline="" ctl="" tg k fr
  for k in $(seq 1 31); do tline+="Vt$k t${k}s 0 0"$'\n'"Rt$k t${k}s t$k 1k"$'\n'; done
  local f0; f0=$(guess0 "$corner" "$temp")
  for tg in $targets; do
    ctl+="set tgv = ${tg}e6"$'\n'
    ctl+="let bb = floor(ln($f0 / \$tgv) / ln(1.039) + 0.5)"$'\n'
    ctl+="$(clampset bb bbv)"$'\n'
    ctl+="let fg = $f0 * exp(-\$bbv * ln(1.039))"$'\n'"set fgv = \"\$&fg\""$'\n'
    ctl+="set fr = 0.5"$'\n'"set donev = 0"$'\n'
    # search: go to the band that the measured frequency predicts, up to 5 times
    ctl+="repeat 5"$'\n'"if \$donev = 0"$'\n'
    ctl+="$(trial "s${tg}_\$bbv")"$'\n'
    ctl+="echo \"trial $tg band \$bbv f \$fmv\""$'\n'
    ctl+="set b0v = \$bbv"$'\n'"set fb0v = \$fmv"$'\n'
    ctl+="let bn = floor(\$bbv + ln(\$fmv / \$tgv) / ln(1.039) + 0.5)"$'\n'
    ctl+="$(clampset bn bnv)"$'\n'
    ctl+="if bn = \$bbv"$'\n'"  set donev = 1"$'\n'"end"$'\n'
    ctl+="let fg = \$fmv * exp((\$bbv - \$bnv) * ln(1.039))"$'\n'"set fgv = \"\$&fg\""$'\n'
    ctl+="set bbv = \$bnv"$'\n'
    ctl+="destroy all"$'\n'"end"$'\n'"end"$'\n'
    ctl+="if \$donev = 0"$'\n'"  echo \"no convergence $tg\""$'\n'"end"$'\n'
    # the neighbour on the other side of the target, then the nearer of the two
    ctl+="set cbv = \$b0v"$'\n'"set fcv = \$fb0v"$'\n'
    ctl+="let nb = \$b0v + 1"$'\n'"if \$fb0v < \$tgv"$'\n'"  let nb = \$b0v - 1"$'\n'"end"$'\n'
    ctl+="set bbv = \"\$&nb\""$'\n'
    ctl+="if nb >= 0"$'\n'"if nb <= 31"$'\n'
    ctl+="let fg = \$fb0v * exp((\$b0v - \$bbv) * ln(1.039))"$'\n'"set fgv = \"\$&fg\""$'\n'
    ctl+="$(trial "s${tg}_\$bbv")"$'\n'
    ctl+="echo \"trial $tg band \$bbv f \$fmv\""$'\n'
    ctl+="if abs(ln(\$fmv / \$tgv)) < abs(ln(\$fb0v / \$tgv))"$'\n'"  set cbv = \$bbv"$'\n'"  set fcv = \$fmv"$'\n'"end"$'\n'
    ctl+="destroy all"$'\n'"end"$'\n'"end"$'\n'
    ctl+="echo \"chosen $tg band \$cbv\""$'\n'
    ctl+="set bbv = \$cbv"$'\n'
    for fr in $fracs; do
      ctl+="set fr = $fr"$'\n'
      ctl+="let fg = \$fcv * (0.3 + 1.4 * $fr)"$'\n'"set fgv = \"\$&fg\""$'\n'
      ctl+="$(trial "g${tg}_$fr")"$'\n'
      ctl+="destroy all"$'\n'
    done
  done
  cat > "$dir/vco_gain.sp" <<EOF
vco gain bench: bias + VCO + tap loads + the pump's IR input, $corner $temp C
Vdd vdd 0 {vdd}
Vdl vdl 0 {vdd}
Xb vdd 0 vdd ib_cmp ib_cp ib_vco ir_cp ir_vco bias
* receivers of the bias outputs that the VCO doesn't take
XLb1 ib_cmp ib_cmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLb2 ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLb3 ir_cp ir_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* EN through two kit inverters
Ven en0 0 {vdd}
XE1 en0 en1 vdl 0 gain_inv
XE2 en1 en vdl 0 gain_inv
* VCTRL behind the filter's R3 and C3
Vvc vcs 0 {0.5*vdd}
Rvc vcs vctrl 50k
Cvc vctrl 0 0.4p
* band code through 1 kOhm
$tline
Xvco vdd 0 en vctrl ir_vco ib_vco t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 osc_o osc_d irp vco
* IRP into a copy of the pump's IR input: cascoded NMOS diode of 4 units
Virp irp ir 0
XMcr ir vcn nr 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 mult=4 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdr nr ir sr 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 mult=4 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsr sr vdd tr 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 mult=4 m=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMtr tr vdd 0 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 mult=4 m=4 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* its cascode bias: 4 NMOS units into a PMOS diode, one PMOS unit into vcn
XMcp lp vcn np 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 mult=4 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdp np ir sq 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 mult=4 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsq sq vdd tq 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 mult=4 m=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMtq tq vdd 0 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 mult=4 m=4 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMpd lp lp pr vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1 mult=4 m=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMps pr 0 pt vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 mult=4 m=4 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMpt pt 0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 mult=4 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcbs pcb 0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcbp vcn lp pcb vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcbn vcn vcn 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcbk vcn 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* tap loads: outbuf's first two stages on each tap
XLo1 osc_o lo1 vdd 0 gain_ld1
XLo2 lo1 lo2 vdd 0 gain_ld2
XLd1 osc_d ld1 vdd 0 gain_ld1
XLd2 ld1 ld2 vdd 0 gain_ld2
.subckt gain_inv a y vdd vss
XN y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends
.subckt gain_ld1 a y vdd vss
XN y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
.ends
.subckt gain_ld2 a y vdd vss
XN y a vss vss sky130_fd_pr__nfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w=8.2 l=0.15 ad=2.378 as=2.378 pd=16.98 ps=16.98
.ends
* start-up kick: ring node na held at 0 in the operating point
.ic v(xvco.na)=0
.option method=trap
.control
set wr_singlescale
set wr_vecnames
set numdgt=10
op
let vd0 = v(vdd)
set vdval = "\$&vd0"
let vh0 = vd0 / 2
set vhval = "\$&vh0"
echo "vdd_v = \$&vd0"
destroy all
save v(osc_o) i(virp)
$ctl
.endc
.end
EOF
}

mkdir -p "$top"
csv=$top/gain.csv
rows=""
cpu=0
for pt in $points; do
  corner=${pt%%:*}; temp=${pt#*:}
  case $corner in tt|ss|ff) ;; *) fail "unknown corner '$corner'" ;; esac
  dir=$top/$corner-T$temp
  rm -rf "$dir"; mkdir -p "$dir"
  deck "$dir" "$corner" "$temp"
  t0=$(awk '{print $14 + $15}' /proc/$$/stat)
  RUN_DIR=$dir /usr/bin/time -f "%U %S" -o "$dir/time.txt" "$root/benches/run" "$dir/vco_gain.sp" "$corner" "$temp" \
    2> "$dir/run.err" || { cat "$dir/run.err" >&2; fail "ngspice failed at $corner $temp C"; }
  c=$(awk '{print $1 + $2}' "$dir/time.txt")
  cpu=$(awk -v a="$cpu" -v b="$c" 'BEGIN{print a + b}')
  vddv=$(sed -n 's/^vdd_v = //p' "$dir/run.log" | head -n 1)
  [ -n "$vddv" ] || fail "no vdd_v in $dir/run.log"
  lev=$(awk -v v="$vddv" 'BEGIN{print v/2}')
  for tg in $targets; do
    band=$(sed -n "s/^chosen $tg band //p" "$dir/run.log")
    [ -n "$band" ] || fail "no band chosen for $tg MHz at $corner $temp C"
    # the chosen band must be the nearest of the bands tried, and the tried
    # bands must lie on both sides of the target (or the band code's end)
    best=""; bestd=""; above=0; below=0
    for f in "$dir"/s${tg}_*; do
      [ -s "$f" ] || fail "empty trial $f"
      b=${f##*_}
      fr=$("$meas" freq "$f" 'v(osc_o)' --from 30n --level "$lev" | sed -n 's/^freq_hz = //p')
      [ -n "$fr" ] || fail "meas freq failed on $f"
      d=$(awk -v f="$fr" -v t="$tg" 'BEGIN{x = log(f / (t * 1e6)); print (x < 0 ? -x : x)}')
      # a trial within 0.3% of the target counts on both sides
      awk -v f="$fr" -v t="$tg" 'BEGIN{exit !(f >= t * 0.997e6)}' && above=1
      awk -v f="$fr" -v t="$tg" 'BEGIN{exit !(f <= t * 1.003e6)}' && below=1
      if [ -z "$best" ] || awk -v a="$d" -v b="$bestd" 'BEGIN{exit !(a < b)}'; then best=$b; bestd=$d; fi
    done
    [ "$best" = "$band" ] || fail "band $band chosen for $tg MHz at $corner $temp C, but band $best is nearer"
    if [ $above = 0 ] || [ $below = 0 ]; then
      [ "$band" = 0 ] || [ "$band" = 31 ] || fail "trials at $corner $temp C do not bracket $tg MHz"
    fi
    for fr in $fracs; do
      f=$dir/g${tg}_$fr
      [ -s "$f" ] || fail "no waveform $f"
      out=$("$meas" freq "$f" 'v(osc_o)' --from 30n --level "$lev") || fail "meas freq failed on $f"
      fq=$(sed -n 's/^freq_hz = //p' <<< "$out"); cyc=$(sed -n 's/^cycles = //p' <<< "$out")
      awk -v c="$cyc" 'BEGIN{exit !(c >= 15)}' || fail "only $cyc cycles in $f"
      ir=$("$meas" mean "$f" 'i(virp)' --from 30n | sed -n 's/^mean = //p')
      [ -n "$ir" ] || fail "meas mean failed on $f"
      awk -v i="$ir" 'BEGIN{exit !(i > 0)}' || fail "IRP not positive in $f"
      vc=$(awk -v a="$fr" -v v="$vddv" 'BEGIN{printf "%.6f", a * v}')
      rows+="$corner,$temp,$band,$fr,$vc,$fq,$ir"$'\n'
    done
  done
  echo "vco_gain.sh: $corner $temp C done, ngspice cpu $c s" >&2
done
{ echo "corner,temp_c,band,frac,vctrl_v,freq_hz,irp_a"; printf '%s' "$rows"; } > "$csv"
echo "gain_csv = $csv"
echo "rows = $(($(wc -l < "$csv") - 1))"
echo "wall_s = $((SECONDS - t_start))"
echo "cpu_s = $cpu"
