#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# vco_chain_noise.sh  Frequency noise of the VCO's current chain
# ----------------------------------------------------------------------------
# usage: bash benches/vco_chain_noise.sh CORNER [TEMP] [BAND]
#   folder: $CHAIN_DIR, else build/run/vco-chain-CORNER-TTEMP
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
meas=$root/build/bin/meas
fail() { echo "vco_chain_noise.sh: $*" >&2; exit 1; }
[ -x "$meas" ] || fail "no $meas (make -C meas)"
for c in bias vco; do [ -f "circuits/$c.spice" ] || fail "no circuits/$c.spice"; done
corner=${1:-tt}
case $corner in tt) tdef=27 ;; ss) tdef=125 ;; ff) tdef=-40 ;; *) fail "unknown corner '$corner' (tt, ss, ff)" ;; esac
temp=${2:-$tdef}
band_set=${3:-}
top=${CHAIN_DIR:-$root/build/run/vco-chain-$corner-T$temp}
t_start=$SECONDS

# run settings
target=800e6       # the band nearest this at Vmid
frac=0.5           # VCTRL / VDD
offset=2e-3        # gate-line offsets, V
kick=10e-3         # VCTRL offsets for the gain check, V
settle=32e-9       # off plates after the start
cycles=16
steps=50           # time steps a cycle
band_ratio=1.039   # frequency ratio of one band step
check_pct=10       # lines' weights against the measured Kvco / f
freqs="1e4,1e5,1e6,1e7"
band_lo=1e6; band_hi=12.5e6
shares=14

# band 0 at Vmid, MHz, at -40 and 125 C: a first guess only
guess_band() {
  awk -v c="$corner" -v T="$temp" -v t="$target" -v r="$band_ratio" 'BEGIN{
    if (c == "ss") { a = 938; b = 831 } else if (c == "ff") { a = 1477; b = 1267 }
    else { a = 1194; b = 1002 }
    f0 = (a + (b - a) * (T + 40) / 165) * 1e6
    k = int(log(f0 / t) / log(r) + 0.5); if (k < 0) k = 0; if (k > 31) k = 31; print k }'
}

# ---------------------------------------------------------------------------
# copies of the VCO: gate lines as ports behind 0 V sources, and held

mkdir -p "$top"
copy=$top/vco_chain.spice
awk 'tolower($1) == ".subckt" && tolower($2) == "vco" { n++ } END { exit n != 1 }' circuits/vco.spice \
  || fail "no single .subckt vco in circuits/vco.spice"
for name in vco_lines vco_held; do
  awk -v name=$name '
    tolower($1) == ".subckt" && tolower($2) == "vco" { on = 1; hdr = 1; $2 = name; print; next }
    on && hdr && /^\+/ { print; next }
    on && hdr { hdr = 0; print "+ vbp vbn vbps vbns" }
    on && /^X[PN][abc] / {
      if ($3 == "vbp") { $3 = "vbps"; gp++ } else if ($3 == "vbn") { $3 = "vbns"; gn++ }
    }
    on && tolower($1) == ".ends" {
      if (name == "vco_held") print "Vhold na VSS 0"
      print; on = 0; next
    }
    on { print }
    END { if (gp != 3 || gn != 3) { print "starver gates: " gp + 0 " on vbp, " gn + 0 " on vbn" > "/dev/stderr"; exit 1 } }
  ' circuits/vco.spice
done > "$copy" || fail "starvers XPa..XNc not found on vbp and vbn in circuits/vco.spice"

# the bench around either copy: bias, band code, VCTRL, tap loads
bench() { # subckt band [VCTRL source's AC part]
  local k tl=""
  for k in $(seq 1 31); do
    if [ "$k" -le "$2" ]; then tl+="Vt$k t$k 0 {vdd}"$'\n'; else tl+="Vt$k t$k 0 0"$'\n'; fi
  done
  cat <<EOF
.include $copy
Vdd vdd 0 {vdd}
Xb vdd 0 vdd ib_cmp ib_cp ib_vco ir_cp ir_vco bias
* receivers of the other bias outputs, pump reference diode
XLb1 ib_cmp ib_cmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLb2 ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLb3 ir_cp ir_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLirp irp irp 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=4 mult=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
Ven en 0 {vdd}
Vvc vctrl 0 {$frac*vdd} ${3:-}
$tl
Xvco vdd 0 en vctrl ir_vco ib_vco t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 osc_o osc_d irp
+ vbp vbn vbps vbns $1
* starver gate lines behind offsets
Vdp vbps vbp 0
Vdn vbns vbn 0
* tap loads: outbuf's first two stages, presc45's clock buffer
XLo1p lo1 osc_o vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XLo1n lo1 osc_o 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLo2n lo2 lo1 0 0 sky130_fd_pr__nfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38
XLo2p lo2 lo1 vdd vdd sky130_fd_pr__pfet_01v8 w=8.2 l=0.15 ad=2.378 as=2.378 pd=16.98 ps=16.98
XLd1p ld1 osc_d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XLd1n ld1 osc_d 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
EOF
}

# ---------------------------------------------------------------------------
# ring transients: base, each gate line +- offset, VCTRL +- kick

# one transient a case; wrdata file c<case>.dat
gain_deck() { # band cases ("name:dvp:dvn:dvc ...")
  local c n dvp dvn dvc ctl=""
  for c in $2; do
    IFS=: read -r n dvp dvn dvc <<< "$c"
    ctl+="alter vdp dc = $dvp"$'\n'"alter vdn dc = $dvn"$'\n'
    ctl+="let vcv = $frac * \$vdval + $dvc"$'\n'"alter vvc dc = \$&vcv"$'\n'
    ctl+="tran 5p \$tstopv 0 \$tmaxv"$'\n'"wrdata c$n.dat v(osc_o)"$'\n'"destroy all"$'\n'
  done
  cat <<EOF
vco chain: ring gain of each starver gate line, band $1
$(bench vco_lines "$1")
.ic v(xvco.na)=0
.option method=trap
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
op
let vd0 = v(vdd)
set vdval = "\$&vd0"
echo "vdd_v = \$&vd0"
let tstop = $settle + ($cycles + 2) / (0.85 * $target)
let tmax = 1 / ($steps * 1.25 * $target)
set tstopv = "\$&tstop"
set tmaxv = "\$&tmax"
destroy all
save v(osc_o)
$ctl
.endc
.end
EOF
}

# frequency of case $2 in folder $1 over the cycles after the settle
freq_of() {
  local out f cyc rows
  [ -s "$1/c$2.dat" ] || fail "no waveform $1/c$2.dat"
  out=$("$meas" freq "$1/c$2.dat" 'v(osc_o)' --from "$settle" --level "$half") || fail "meas freq failed on $1/c$2.dat"
  f=$(sed -n 's/^freq_hz = //p' <<< "$out"); cyc=$(sed -n 's/^cycles = //p' <<< "$out")
  [ -n "$f" ] && [ -n "$cyc" ] || fail "meas freq printed no figure on $1/c$2.dat"
  awk -v c="$cyc" -v m="$cycles" 'BEGIN{exit !(c >= m)}' || fail "only $cyc cycles in $1/c$2.dat, $cycles asked"
  rows=$(awk -v s="$settle" 'NR > 1 && $1 >= s {n++} END{print n + 0}' "$1/c$2.dat")
  awk -v r="$rows" -v c="$cyc" -v m="$steps" 'BEGIN{exit !(r >= 0.9 * m * c)}' \
    || fail "$rows time steps over $cyc cycles in $1/c$2.dat, under $steps a cycle"
  echo "$f"
}

run_deck() { # folder deck
  RUN_DIR=$1 /usr/bin/time -f "%U %S" -o "$1/time.txt" "$root/benches/run" "$2" "$corner" "$temp" \
    2> "$1/run.err" || { cat "$1/run.err" >&2; fail "ngspice failed in $1"; }
  cpu=$(awk -v a="$cpu" '{printf "%.1f", a + $1 + $2}' "$1/time.txt")
}

cpu=0
# band: given, or searched from the guess (nearest of those tried)
declare -A fband
band=${band_set:-$(guess_band)}
[[ $band =~ ^([0-9]|[12][0-9]|3[01])$ ]] || fail "band '$band' is not 0..31"
half=""
for try in 1 2 3 4; do
  d=$top/band$band
  mkdir -p "$d"; rm -f "$d"/c*.dat
  gain_deck "$band" "0:0:0:0" > "$d/gain.sp"
  run_deck "$d" "$d/gain.sp"
  vddv=$(sed -n 's/^vdd_v = //p' "$d/run.log" | head -n 1)
  [ -n "$vddv" ] || fail "no vdd_v in $d/run.log"
  half=$(awk -v v="$vddv" 'BEGIN{print v / 2}')
  fband[$band]=$(freq_of "$d" 0)
  echo "vco_chain_noise.sh: band $band at Vmid: ${fband[$band]} Hz" >&2
  [ -n "$band_set" ] && break
  next=$(awk -v b="$band" -v f="${fband[$band]}" -v t="$target" -v r="$band_ratio" 'BEGIN{
    k = b + int(log(f / t) / log(r) + (f > t ? 0.5 : -0.5)); if (k < 0) k = 0; if (k > 31) k = 31; print k }')
  [ -n "${fband[$next]:-}" ] && break
  band=$next
done
if [ -z "$band_set" ]; then
  band=""; best=""
  for b in "${!fband[@]}"; do
    d=$(awk -v f="${fband[$b]}" -v t="$target" 'BEGIN{x = log(f / t); print (x < 0 ? -x : x)}')
    if [ -z "$best" ] || awk -v a="$d" -v c="$best" 'BEGIN{exit !(a < c)}'; then best=$d; band=$b; fi
  done
  # the chosen band must be nearest: its neighbour towards the target was tried
  f=${fband[$band]}
  nb=$(awk -v b="$band" -v f="$f" -v t="$target" 'BEGIN{print (f > t) ? b + 1 : b - 1}')
  if [ "$nb" -ge 0 ] && [ "$nb" -le 31 ] && [ -z "${fband[$nb]:-}" ]; then
    d=$top/band$nb; mkdir -p "$d"; rm -f "$d"/c*.dat
    gain_deck "$nb" "0:0:0:0" > "$d/gain.sp"
    run_deck "$d" "$d/gain.sp"
    fband[$nb]=$(freq_of "$d" 0)
    echo "vco_chain_noise.sh: band $nb at Vmid: ${fband[$nb]} Hz" >&2
    if awk -v a="${fband[$nb]}" -v c="$f" -v t="$target" 'BEGIN{x = log(a / t); y = log(c / t); exit !((x < 0 ? -x : x) < (y < 0 ? -y : y))}'; then
      band=$nb
    fi
  fi
fi

# the gains at the chosen band, one run
g=$top/gain
mkdir -p "$g"; rm -f "$g"/c*.dat
cases="0:0:0:0 pu:$offset:0:0 pd:-$offset:0:0 nu:0:$offset:0 nd:0:-$offset:0 cu:0:0:$kick cd:0:0:-$kick"
gain_deck "$band" "$cases" > "$g/gain.sp"
run_deck "$g" "$g/gain.sp"
declare -A fc
for c in $cases; do n=${c%%:*}; fc[$n]=$(freq_of "$g" "$n"); done
f0=${fc[0]}
# relative gains, 1/V: d ln f / dV of each line, and of VCTRL
kp=$(awk -v a="${fc[pu]}" -v b="${fc[pd]}" -v f="$f0" -v d="$offset" 'BEGIN{printf "%.6e", (a - b) / (2 * d * f)}')
kn=$(awk -v a="${fc[nu]}" -v b="${fc[nd]}" -v f="$f0" -v d="$offset" 'BEGIN{printf "%.6e", (a - b) / (2 * d * f)}')
kc=$(awk -v a="${fc[cu]}" -v b="${fc[cd]}" -v f="$f0" -v d="$kick" 'BEGIN{printf "%.6e", (a - b) / (2 * d * f)}')
awk -v p="$kp" -v n="$kn" 'BEGIN{exit !(p < 0 && n > 0)}' \
  || fail "line gains of the wrong sign: vbp $kp /V, vbn $kn /V (vbp up must slow the ring, vbn up speed it)"

# ---------------------------------------------------------------------------
# noise: the ring held, frequency noise = kp v(vbp) + kn v(vbn)

n=$top/noise
mkdir -p "$n"; rm -f "$n"/*.raw
cat > "$n/noise.sp" <<EOF
vco chain: noise of the gate lines as frequency noise, band $band, ring held
$(bench vco_held "$band" "ac 1")
* relative frequency, 1/V: the lines' measured ring gains
Efp fp 0 vbp 0 $kp
Efn fn fp vbn 0 $kn
.control
op
let vbpv = v(vbp)
let vbnv = v(vbn)
echo "vbp_v = \$&vbpv"
echo "vbn_v = \$&vbnv"
ac lin 1 1e3 1e3
let gc = real(v(fn)) / real(v(vctrl))
echo "lines_gain_per_v = \$&gc"
destroy all
noise v(fn) vvc dec 20 1e3 1e8 1
setplot noise1
set filetype=ascii
write chain.raw
noise v(vbp) vvc dec 20 1e3 1e8 1
setplot noise3
write vbp.raw
.endc
.end
EOF
run_deck "$n" "$n/noise.sp"
gl=$(sed -n 's/^lines_gain_per_v = //p' "$n/run.log" | head -n 1)
[ -n "$gl" ] || fail "no lines_gain_per_v in $n/run.log"
for k in vbp_v vbn_v; do grep -q "^$k = " "$n/run.log" || fail "no $k in $n/run.log"; done

# the weights must give the ring's own gain to VCTRL
dev=$(awk -v a="$gl" -v b="$kc" 'BEGIN{printf "%.2f", 100 * (a / b - 1)}')
awk -v d="$dev" -v m="$check_pct" 'BEGIN{exit !(d <= m && d >= -m)}' \
  || fail "lines' weights give $gl /V against the ring's measured $kc /V ($dev %, over $check_pct %)"

"$meas" noise "$n/chain.raw" --at "$freqs" --band "$band_lo:$band_hi" --scale "$target" --shares "$shares" \
  > "$n/chain.txt" || fail "meas noise failed on $n/chain.raw"
"$meas" noise "$n/vbp.raw" --at 1e6,1e7 --shares 0 > "$n/vbp.txt" || fail "meas noise failed on $n/vbp.raw"

# ---------------------------------------------------------------------------
# figures

echo "corner = $corner"
echo "temp_c = $temp"
echo "band = $band"
echo "f_vmid_mhz = $(awk -v f="$f0" 'BEGIN{printf "%.3f", f / 1e6}')"
echo "kvco_over_f_per_v = $(awk -v k="$kc" 'BEGIN{printf "%.4f", k}')"
echo "lines_gain_per_v = $(awk -v k="$gl" 'BEGIN{printf "%.4f", k}')"
echo "lines_gain_dev_pct = $dev"
echo "gain_vbp_per_v = $(awk -v k="$kp" 'BEGIN{printf "%.4f", k}')"
echo "gain_vbn_per_v = $(awk -v k="$kn" 'BEGIN{printf "%.4f", k}')"
sed -n 's/^\(vb[pn]_v\) = \(.*\)/\1 = \2/p' "$n/run.log"
# frequency noise at 800 MHz, Hz/rtHz, and referred to VCTRL, nV/rtHz
awk '/^density_/ { split($1, a, "_"); printf "fnoise_%s_hz = %.2f\n", a[2], $3 }
  /^input_/ { split($1, a, "_"); printf "vctrl_noise_%s_nv = %.1f\n", a[2], $3 * 1e9 }
  /^band_max = / { printf "fnoise_max_1m_12m5_hz = %.2f\n", $3 }
  /^band_max_hz = / { printf "fnoise_max_at_hz = %.4g\n", $3 }' "$n/chain.txt"
awk '/^input_/ { split($1, a, "_"); printf "vbp_vctrl_noise_%s_nv = %.1f\n", a[2], $3 * 1e9 }' "$n/vbp.txt"
# each source's share of the power, % (of which flicker)
sed -n 's/^share_\(.*\) = \(.*\)$/share_\1 = \2/p' "$n/chain.txt"
echo "wall_s = $((SECONDS - t_start))"
echo "cpu_s = $cpu"
