#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# loop.sh  Transistor loop at 800 MHz, two-run form
# ----------------------------------------------------------------------------
# usage: bash benches/loop.sh [tt|ss|ff] [N]   (doc/notes/loop.md, section 2)
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
# shellcheck source=benches/vco_nets.sh
. "$root/benches/vco_nets.sh"
meas=$root/build/bin/meas
loopsim=$root/build/bin/loopsim
fail() { echo "loop.sh: $*" >&2; exit 1; }
[ -x "$meas" ] || fail "no $meas (make -C meas)"
# the off units' plates by bank and unit (schematic or extraction)
vco_kind=$(vco_kind_of "${SIGNOFF_NETLIST:-$root/circuits/vco.spice}") || fail "the vco is neither the schematic nor an extraction"
plates=""
for bk in a b c; do for u in $(seq 1 31); do plates+=" v(xpll.xvco.$(vco_plate "$vco_kind" $bk $u))"; done; done
# the loop model's fit at this corner (benches/model.sh loop): the band
# search on it, and the model's answer to the transistor run
fitdir=${FIT_DIR:-}
if [ -n "$fitdir" ]; then
  [ -d "$fitdir" ] || fail "no fit directory $fitdir"
  [ -x "$loopsim" ] || fail "no $loopsim (make -C model)"
fi

corner=${SIGNOFF_CORNER:-${1:-tt}}
case $corner in tt|ss|ff) ;; *) fail "unknown corner '$corner' (tt, ss, ff)" ;; esac
N=${2:-${LOOP_N:-32}}
[[ "$N" =~ ^[0-9]+$ ]] && [ "$N" -ge 16 ] && [ "$N" -le 32 ] || fail "N must be 16..32, not '$N'"
top=${SIGNOFF_DIR:-$root/build/run/loop-$corner${2:+-n$N}}
mkdir -p "$top"
if [ -n "${SIGNOFF_VDD:-}" ]; then vdd=$SIGNOFF_VDD
else vdd=$("$root/benches/header" "$corner" | sed -n 's/^\.param vdd=//p'); fi
[ -n "$vdd" ] || fail "no supply voltage for corner $corner"
temp=${SIGNOFF_TEMP:-$("$root/benches/header" "$corner" | sed -n 's/^\.temp //p')}
[ -n "$temp" ] || fail "no temperature for corner $corner"

# loop and calibration
P=$((N >> 2)); S=$((N & 3)); FREF=25e6; W=256
K=290
# transistor run: started in lock with REF 40 ps ahead of FB (FB late: at
# 20 ps the ff errors spread too little for the correction's fit); the
# divider released once the ring is within 0.01% of its settled frequency
# (from 40 ns at tt and ff, 70 ns at ss; schematic), the frequency read from
# there to the first FB edge. ff from 80 ns too: released at 50 ns its
# correction's fit read r^2 0.88-0.90 with REF 20 or 40 ps ahead
E0=40e-12
# step run: the same start with REF a further 1 ns ahead (inside the PFD's
# and the pump's linear range, twenty times the run's drift), six cycles;
# the difference of the two runs is the loop's step response (section 6)
STEP=1e-9
STEPCYC=6
case $corner in tt) TREL=50e-9 ;; *) TREL=80e-9 ;; esac
# settling run: first REF edge, length (lock from 2.0-7.6 us, and the
# criterion's 25 cycles after it: 7.6 us at ss on the extracted VCO,
# band 0, 125 C; doc/failures.md, loop 17)
SREF0=45e-9
SSTOP=14e-6
FTARGET=$(awk -v n=$N -v f=$FREF 'BEGIN{printf "%.6g", n*f}')
# frequency pass: from the divider's release to past its first FB edge,
# which comes about 25 VCO cycles after it at any N (its counters start
# from their reset state, doc/notes/divider.md)
TPASS=$(awk -v f="$FTARGET" 'BEGIN{printf "%.6g", 30 / f}')

# figure "name = number" from a meas output
fig() { local v; v=$(sed -n "s/^$2 = //p" "$1" | head -n 1); [ -n "$v" ] || fail "no $2 in $1"; echo "$v"; }
bit() { echo $(( ($1 >> $2) & 1 )); }
# SPICE value to a plain number
num() { awk -v s="$1" 'BEGIN{
  m = 1; u = tolower(s); sub(/[a-z]+$/, "", s)
  if (u ~ /meg[a-z]*$/) m = 1e6; else if (u ~ /g[a-z]*$/) m = 1e9; else if (u ~ /k[a-z]*$/) m = 1e3
  else if (u ~ /m[a-z]*$/) m = 1e-3; else if (u ~ /u[a-z]*$/) m = 1e-6; else if (u ~ /n[a-z]*$/) m = 1e-9
  else if (u ~ /p[a-z]*$/) m = 1e-12; else if (u ~ /f[a-z]*$/) m = 1e-15
  printf "%.6g", s * m }'; }

# ngspice CPU time: children's user + sys from bash's times, seconds
cpu_read() { awk 'NR == 2 { s = 0; for (i = 1; i <= 2; i++) { split($i, a, "m"); sub(/s$/, "", a[2]); s += 60 * a[1] + a[2] } printf "%.2f", s }' "$1"; }
cpu_total=0
declare -A cpu_part
# book PART SECONDS
book() {
  cpu_part[$1]=$(awk -v a="${cpu_part[$1]:-0}" -v b="$2" 'BEGIN{printf "%.2f", a + b}')
  cpu_total=$(awk -v a="$cpu_total" -v b="$2" 'BEGIN{printf "%.2f", a + b}')
}
# timed FILE CMD...: runs CMD in a subshell, its CPU time into FILE
timed() { local tf=$1 rc=0; shift; ( rc=0; "$@" || rc=$?; times > "$tf"; exit $rc ) || rc=$?; return $rc; }
# sim PART CMD...: runs a simulation step and books its CPU time to PART
sim() {
  local part=$1 rc=0 tf; shift
  tf=$(mktemp "$top/times.XXXXXX")
  timed "$tf" "$@" || rc=$?
  book "$part" "$(cpu_read "$tf")"; rm -f "$tf"
  return $rc
}
t_start=$SECONDS

# ---- 1. calibration on the transistor VCO ----
vco_point() { # DIR "band:frac ..." -> DIR/tuning.csv
  sim cal bash "$root/benches/vco.sh" points "$1" "$corner" "$2" || fail "VCO run failed in $1"
}
# band search at Vmid, MSB first: on the model's fit, or on the transistor VCO
band=0
if [ -n "$fitdir" ]; then
  "$loopsim" --fit "$fitdir" cal "$N" "$temp" > "$top/cal.txt" 2> "$top/cal.err" \
    || { cat "$top/cal.err" >&2; fail "loopsim cal failed on $fitdir"; }
  band=$(fig "$top/cal.txt" cal.band)
  echo "loop.sh: band $band from the band search on the fit $fitdir" >&2
else
  for b in 16 8 4 2 1; do
    try=$((band | b))
    vco_point "$top/search-$try" "$try:0.5"
    f=$(awk -F, 'NR == 2 {print $3}' "$top/search-$try/tuning.csv")
    [ -n "$f" ] || fail "no frequency for band $try"
    if awk -v f="$f" -v t="$FTARGET" 'BEGIN{exit !(f >= t)}'; then band=$try; fi
  done
fi
# the band at VL, Vmid and VH, one run a level, beside the VCO's summed
# current against VCTRL (for the settling run's IRP)
gpid=(); k=0
for fr in 0.32 0.5 0.68; do
  k=$((k + 1))
  mkdir -p "$top/gain$k"
  ( timed "$top/gain$k/times.txt" bash "$root/benches/vco.sh" points "$top/gain$k" "$corner" "$band:$fr" ) &
  gpid+=($!)
done
mkdir -p "$top/irp"
bash "$root/benches/vco_irp_probes.sh" > "$top/irp/vco_irp_probes.spice" || fail "no current probes for benches/vco_irp.sp"
( RUN_DIR=$top/irp timed "$top/irp/times.txt" "$root/benches/run" benches/vco_irp.sp "$corner" 2> "$top/irp.err" ) &
ipid=$!
for k in 1 2 3; do
  wait "${gpid[$((k - 1))]}" || fail "VCO run failed in $top/gain$k"
  book cal "$(cpu_read "$top/gain$k/times.txt")"
done
wait $ipid || { cat "$top/irp.err" >&2; fail "the VCO's IRP run failed"; }
book cal "$(cpu_read "$top/irp/times.txt")"
mkdir -p "$top/gain"
csv=$top/gain/tuning.csv
{ head -n 1 "$top/gain1/tuning.csv"; for k in 1 2 3; do sed -n 2p "$top/gain$k/tuning.csv"; done; } > "$csv"
read -r v1 v2 v3 < <(awk -F, 'NR > 1 {printf "%s ", $2} END{print ""}' "$csv")
read -r f1 f2 f3 < <(awk -F, 'NR > 1 {printf "%s ", $3} END{print ""}' "$csv")
[ -n "$f3" ] || fail "the gain run gave fewer than three points"
# trim rule on the gain counts
"$meas" trim --k $K --fl "$f1" --fh "$f3" --n $N --fref $FREF --w $W > "$top/trim.txt" || fail "meas trim failed"
trim=$(fig "$top/trim.txt" trim)
cl=$(fig "$top/trim.txt" count_low); ch=$(fig "$top/trim.txt" count_high)
# lock point and local gain
"$meas" lockpoint "$csv" --target "$FTARGET" > "$top/lockpoint.txt" || fail "800 MHz lies outside band $band's curve"
vlock=$(fig "$top/lockpoint.txt" vlock_v); kvco=$(fig "$top/lockpoint.txt" kvco_hz_per_v)
vmid=$v2
ips=$(awk -v v="$(sed -n 's/^vdd_v = //p' "$top/irp/run.log" | head -n 1)" \
  '$1 == "point" && $2 == "frac" { y = ""; for (i = 4; i < NF; i += 2) if ($i == "ps_a") y = $(i + 1)
    if (y == "") exit 1; n++; printf " vs%d=%.6g is%d=%s", n, $3*v, n, y } END{if (n != 5) exit 1}' \
  "$top/irp/run.log") || fail "benches/vco_irp.sp gave no five points of the IRP replica current"

# ---- the transistor run's parts ----
# the VCO is read from fread to the first FB edge
trel=$TREL; fread=$TREL
# drawn filter values
read -r c1 c2 c3 < <(sed -n 's/^+ .*c1=\([^ ]*\) c2=\([^ ]*\) r3=[^ ]* c3=\([^ ]*\) .*/\1 \2 \3/p' circuits/lpf.spice)
[ -n "${c3:-}" ] || fail "no c1 c2 c3 in circuits/lpf.spice"
c1=$(num "$c1"); c2=$(num "$c2"); c3=$(num "$c3")
params() { # DIR tref0 tstop [cyclic]: loop_params.spice
  local pin=$vin pvc=$vvc
  if [ "${4:-}" = cyclic ]; then
    pin=$(awk -v v="$vin" -v g="$gap_in_uv" 'BEGIN{printf "%.7f", v + 1e-6*g}')
    pvc=$(awk -v v="$vvc" -v g="$gap_vc_uv" 'BEGIN{printf "%.7f", v + 1e-6*g}')
  fi
  {
    echo "* loop_params.spice (benches/loop.sh): corner $corner, band $band, trim $trim"
    echo ".param vtop=$vtop vin=$pin vvc=$pvc tref0=$2 trel=$trel tstop=$3"
    echo ".param t0=$(bit $trim 0) t1=$(bit $trim 1) t2=$(bit $trim 2) t3=$(bit $trim 3) t4=$(bit $trim 4)"
    echo ".param p0=$(bit $P 0) p1=$(bit $P 1) p2=$(bit $P 2) p3=$(bit $P 3) s0=$(bit $S 0) s1=$(bit $S 1)"
    local line=".param" k
    for k in $(seq 1 31); do line+=" b$k=$(( k <= band ? 1 : 0 ))"; done
    echo "$line"
    echo ".csparam c1v=$c1 c2v=$c2 c3v=$c3"
    [ -z "$cpic" ] || echo ".ic$cpic"
    # the pump's inner nodes held with the filter (benches/loop.sp), but for
    # its static inverters ($cpfree)
    [ -z "$cpic" ] || echo "$cpic" | tr ' ' '\n' | awk -F'[()=]' -v free="$cpfree" '
      BEGIN { n = split(free, f, " "); for (i = 1; i <= n; i++) skip["xpll.xcp." f[i]] = 1 }
      NF == 4 && !skip[$2] { k++; printf "Vhp%d hp%d 0 %s\nShp%d %s hp%d hold 0 hold_sw\n", k, k, $4, k, $2, k }'
    [ -z "$vcoic" ] || echo ".ic$vcoic"
  } > "$1/loop_params.spice"
}
# freq_pass DIR: the VCO inside the loop from fread to the first FB edge
freq_pass() {
  "$meas" edges "$1/loop.dat" 'v(fb)' --level "$(awk -v v=$vdd 'BEGIN{print v/2}')" > "$1/edges.txt" \
    || fail "no feedback edge in $1"
  tfb1=$(fig "$1/edges.txt" edge_s)
  "$meas" freq "$1/loop.dat" 'v(xpll.osc_d)' --from $fread --to "$tfb1" > "$1/freq.txt" \
    || fail "meas freq failed in $1"
  fpll=$(fig "$1/freq.txt" freq_hz)
  ftfb=$fpll
}
off_target() { awk -v f="$1" -v t="$FTARGET" 'BEGIN{e = f/t - 1; exit !(e*e >= 4e-8)}'; }
# a carried frequency 0.002% off is retuned (0.8 ps a reference cycle;
# 0.018% left the tt run's error at 33 ps after ten cycles); the main run's
# own start is held to 0.02%
off_carry() { awk -v f="$1" -v t="$FTARGET" 'BEGIN{e = f/t - 1; exit !(e*e >= 4e-10)}'; }
# the filter's nodes move together by (f_target - f) / Kvco, and the
# first FB edge by the ratio of the frequencies
retune() { # KVCO; tfb1 was read with the VCO at ftfb
  read -r vtop vin vvc < <(awk -v a="$vtop" -v b="$vin" -v c="$vvc" -v f="$fpll" -v t="$FTARGET" -v k="$1" \
    'BEGIN{d = (t - f)/k; printf "%.6f %.6f %.6f\n", a + d, b + d, c + d}')
  tfb1=$(awk -v t="$tfb1" -v f="$ftfb" -v g="$FTARGET" 'BEGIN{printf "%.6g", t*f/g}')
  ftfb=$FTARGET
}
# first frequency pass beside the settling run: the transistor VCO in the
# loop, reference held low, the filter at rest at the fitted lock point
cd1=$top/fbcal1
mkdir -p "$cd1"
vtop=$vlock; vin=$vlock; vvc=$vlock; cpic=""; vcoic=""
params "$cd1" 1 "$(awk -v t=$trel -v w=$TPASS 'BEGIN{print t + w}')"
# pass 1 also writes the ring nodes and the 93 off plates (their start)
awk -v p="$plates" '{ print } /^wrdata loop\.dat / { print "wrdata plates.dat v(xpll.xvco.na) v(xpll.xvco.nb) v(xpll.xvco.nc)" p; n++ }
  END { exit n != 1 }' benches/loop.sp > "$cd1/loop_plates.sp" || fail "no wrdata line in benches/loop.sp"
( cd "$root" && RUN_DIR=$cd1 timed "$cd1/times.txt" "$root/benches/run" "$cd1/loop_plates.sp" "$corner" 2> "$cd1/run.err" ) &
pass1=$!

# ---- 2. settling run: transistor PFD, pump, filter, bias; fitted oscillator ----
sd=$top/settle
mkdir -p "$sd"
{
  echo "* loop_params.spice (benches/loop.sh): corner $corner, band $band, trim $trim"
  echo ".param vpre=$vmid tref0=$SREF0 tstop=$SSTOP"
  echo ".param$ips"
  echo ".param t0=$(bit $trim 0) t1=$(bit $trim 1) t2=$(bit $trim 2) t3=$(bit $trim 3) t4=$(bit $trim 4)"
  echo ".model vcofit d_osc(cntl_array=[$v1 $v2 $v3] freq_array=[$f1 $f2 $f3]"
  echo "+ duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)"
  echo ".model divn d_fdiv(div_factor=$N high_cycles=$((N / 2)) i_count=0 rise_delay=1e-12 fall_delay=1e-12)"
} > "$sd/loop_params.spice"
bash "$root/benches/irp_feed.sh" > "$sd/irp_feed.spice" || fail "no IRP stage for the settling run"
# the pump's inner nodes (every node of circuits/cp.spice but its ports),
# read 1 ns before the last REF edge: the transistor run starts from them
# and holds them there to 1 ns before its own first REF edge
cpnodes=$(awk '/^\.subckt cp /{for (i = 3; i <= NF; i++) port[$i] = 1; f = 1; next}
  /^\.ends/ {f = 0}
  f && /^[XC]/ {for (i = 2; i <= NF; i++) { if ($i ~ /^sky130_|=|^\$|^[0-9]/) break; if (!port[$i] && !seen[$i]++) print $i }}' circuits/cp.spice | tr '\n' ' ')
[ -n "$cpnodes" ] || fail "no inner nodes read from circuits/cp.spice"
# the inverters of EN and the trim bits: set by their inputs, not held
# (held, the ff run's start stalled: timestep too small)
cpfree="enb tb0 tb1 tb2 tb3 tb4"
for n in $cpfree; do [[ " $cpnodes " == *" $n "* ]] || fail "no node $n in circuits/cp.spice"; done
tstate=$(awk -v s=$SSTOP -v r=$SREF0 -v f=$FREF 'BEGIN{k = int((s - 2e-9 - r) * f); printf "%.6g", r + k / f - 1e-9}')
{
  echo "* state_save.spice (benches/loop.sh): the pump's inner nodes at $tstate s"
  echo ".control"
  for n in $cpnodes; do echo "meas tran cps_$n find v(xcp.$n) at=$tstate"; done
  for n in $cpnodes; do echo "echo \"cpstate $n \$&cps_$n\""; done
  echo ".endc"
} > "$sd/state_save.spice"
RUN_DIR=$sd sim settle "$root/benches/run" benches/loop_settle.sp "$corner" 2> "$sd/run.err" \
  || { cat "$sd/run.err" >&2; fail "the settling run failed"; }
sdat=$sd/loop_settle.dat
"$meas" lock "$sdat" 'v(fb)' 'v(ref)' 'v(fb)' --n 1 --fref $FREF > "$sd/lock.txt" || fail "meas lock failed on $sdat"
"$meas" phase "$sdat" 'v(ref)' 'v(fb)' --each > "$sd/phase.txt" || fail "meas phase failed on $sdat"
locked_a=$(fig "$sd/lock.txt" locked)
perr0=$(awk '/^phase_err_ps = / {print $3; exit}' "$sd/phase.txt")
[ -n "$perr0" ] || fail "no first phase error in $sd/phase.txt"
# the filter at the pump's instant, 1 ns before the last REF edge
for s in vctrl cpout xlpf.top1; do
  "$meas" value "$sdat" "v($s)" --at "$tstate" > "$sd/state-$s.txt" || fail "meas value failed on v($s) at $tstate"
done
cpic=$(awk '$1 == "cpstate" && NF == 3 {printf " v(xpll.xcp.%s)=%s", $2, $3; n++} END{if (n == 0) exit 1}' "$sd/run.log") \
  || fail "no pump state in $sd/run.log"
[ "$(grep -c '^cpstate ' "$sd/run.log")" = "$(echo $cpnodes | wc -w)" ] || fail "pump state incomplete in $sd/run.log"
vtop=$(fig "$sd/state-xlpf.top1.txt" value)
# the filter's cyclic state: IN and VCTRL against top1 there (each pulse
# lifts IN, the pump's tail draws it below top1 by the next edge). The
# frequency passes hold all three at top1, VCTRL's mean over a cycle (no
# mean current in R2 or R3 in lock); the transistor runs start from top1
# plus these gaps, beside the pump's state (doc/notes/loop.md, section 6.3)
gap_in_uv=$(awk -v a="$(fig "$sd/state-cpout.txt" value)" -v b="$vtop" 'BEGIN{printf "%.1f", 1e6*(a - b)}')
gap_vc_uv=$(awk -v a="$(fig "$sd/state-vctrl.txt" value)" -v b="$vtop" 'BEGIN{printf "%.1f", 1e6*(a - b)}')
vin=$vtop; vvc=$vtop

# ---- 3. transistor run: ten reference cycles from lock ----
vvc_settled=$vvc
wait $pass1 || { cat "$cd1/run.err" >&2; fail "frequency pass 1 of the transistor loop failed"; }
book fbcal "$(cpu_read "$cd1/times.txt")"
# pass 1's frequency carried to the settled control voltage, as VCTRL
# shares its charge with C2 (IN) through R3 within the read; passes 2 and 3
# (secant) only for a retune of 0.1% or more. A smaller retune needs no
# pass to check it: the main run's start does.
pass=1
freq_pass "$cd1"
f_pass=$fpll
# the VCO's current chain with the ring running: its slow nodes at the end
# of pass 1 start every later run (the pump's keep the settling run's
# cyclic state: from pass 1, its idle state, vbn walked 1.4 mV at ss)
for s in vf ps ic; do
  "$meas" value "$cd1/loop.dat" "v(xpll.xvco.$s)" > "$cd1/end-$s.txt" || fail "meas value failed on v(xpll.xvco.$s)"
  vcoic+=" v(xpll.xvco.$s)=$(fig "$cd1/end-$s.txt" value)"
done
# the off plates where the running ring holds them. From the held start
# (nc at 0: na high, nb low) a plate on a rising node rides up with it and
# comes down only by its switch's leakage (tau about 60 ns at ss, 125 C,
# band 0: the ring 3.4% fast at the start, 0.11% at 80 ns); one on na is
# clamped into place by its switch's junction within about 40 ns. Each
# unit's plate on na over the pass's last 5 ns gives its low level and its
# swing per volt of na; each plate starts at that line at its own node's
# held value (doc/notes/loop.md, section 6.3)
pic=$(awk -v tend="$(awk -v t=$trel -v w=$TPASS 'BEGIN{print t + w}')" '
  NR == 1 { for (i = 1; i <= NF; i++) h[i] = $i; nc = NF
            if (h[2] != "v(xpll.xvco.na)" || h[3] != "v(xpll.xvco.nb)" || h[4] != "v(xpll.xvco.nc)" || nc != 97) exit 1; next }
  NF != nc { exit 1 }
  NR == 2 { for (b = 0; b < 3; b++) n0[b] = $(2 + b) }
  $1 >= tend - 5e-9 { if (!m++) { lo = hi = $2; for (i = 5; i <= nc; i++) pl[i] = ph[i] = $i }
    if ($2 < lo) lo = $2; if ($2 > hi) hi = $2
    for (i = 5; i <= nc; i++) { if ($i < pl[i]) pl[i] = $i; if ($i > ph[i]) ph[i] = $i } }
  END { if (m < 100 || hi - lo < 0.5) exit 1
    for (b = 0; b < 3; b++) for (u = 0; u < 31; u++) { a = 5 + u; i = 5 + 31 * b + u
      n = h[i]; sub(/^v\(/, "", n); sub(/\)$/, "", n)
      printf " v(%s)=%.5f", n, pl[a] + (ph[a] - pl[a]) / (hi - lo) * (n0[b] - lo) } }' "$cd1/plates.dat") \
  || fail "no plate levels read from $cd1/plates.dat"
vcoic+=$pic
rm -f "$cd1/plates.dat"
# pass 2 from that start at the settled control voltage: pass 1's
# frequency, read while the plates on nb and nc still came down, is not
# the running ring's
pass=2
cd_=$top/fbcal2
mkdir -p "$cd_"
params "$cd_" 1 "$(awk -v t=$trel -v w=$TPASS 'BEGIN{print t + w}')"
RUN_DIR=$cd_ sim fbcal "$root/benches/run" benches/loop.sp "$corner" 2> "$cd_/run.err" \
  || { cat "$cd_/run.err" >&2; fail "frequency pass 2 of the transistor loop failed"; }
freq_pass "$cd_"
vprev=$vvc; fprev=$fpll; checked=1
while off_carry "$fpll"; do
  [ $pass = 4 ] && fail "the transistor VCO in the loop stays off 800 MHz by more than 0.02% ($fpll Hz)"
  k=$kvco
  [ $pass -gt 2 ] && k=$(awk -v a="$vprev" -v b="$vvc" -v fa="$fprev" -v fb="$fpll" -v k0="$kvco" \
    'BEGIN{ s = (fb - fa) / (b - a); print (s > 0.3*k0 && s < 3*k0) ? s : k0 }')
  [ $pass -gt 2 ] && { vprev=$vvc; fprev=$fpll; }
  retune "$k"
  checked=0
  awk -v f="$fpll" -v t="$FTARGET" 'BEGIN{e = f/t - 1; exit !(e*e < 1e-6)}' && break
  pass=$((pass + 1))
  cd_=$top/fbcal$pass
  mkdir -p "$cd_"
  params "$cd_" 1 "$(awk -v t=$trel -v w=$TPASS 'BEGIN{print t + w}')"
  RUN_DIR=$cd_ sim fbcal "$root/benches/run" benches/loop.sp "$corner" 2> "$cd_/run.err" \
    || { cat "$cd_/run.err" >&2; fail "frequency pass $pass of the transistor loop failed"; }
  freq_pass "$cd_"
done
# main run: REF's mid-level crossing E0 ahead of the first FB edge; its
# stretch before that edge repeats the pass (one retune and rerun at most)
ld=$top/loop
bd=$top/step
for run in 1 2; do
  tref0=$(awk -v t="$tfb1" -v e=$E0 'BEGIN{printf "%.6g", t - e - 50e-12}')
  tstop=$(awk -v t="$tref0" -v f=$FREF 'BEGIN{printf "%.6g", t + 10/f + 2e-9}')
  mkdir -p "$ld" "$bd"
  params "$ld" "$tref0" "$tstop" cyclic
  # step run beside it: the same state, REF STEP further ahead
  tref0b=$(awk -v t="$tref0" -v s=$STEP 'BEGIN{printf "%.6g", t - s}')
  params "$bd" "$tref0b" "$(awk -v t="$tref0b" -v f=$FREF -v m=$STEPCYC 'BEGIN{printf "%.6g", t + m/f + 2e-9}')" cyclic
  w0=$SECONDS
  ( cd "$root" && RUN_DIR=$bd timed "$bd/times.txt" "$root/benches/run" benches/loop.sp "$corner" 2> "$bd/run.err" ) &
  bpid=$!
  RUN_DIR=$ld sim loop "$root/benches/run" benches/loop.sp "$corner" 2> "$ld/run.err" \
    || { cat "$ld/run.err" >&2; kill "$bpid" 2> /dev/null; fail "the transistor loop run failed"; }
  wait "$bpid" || { cat "$bd/run.err" >&2; fail "the step run failed"; }
  book step "$(cpu_read "$bd/times.txt")"
  echo "loop.sh: transistor run and step run $((SECONDS - w0)) s" >&2
  freq_pass "$ld"
  off_target "$fpll" || break
  [ $run = 2 ] || [ $checked = 1 ] && fail "the main run starts off 800 MHz by more than 0.02% ($fpll Hz)"
  retune "$kvco"
  checked=1
done
ldat=$ld/loop.dat
"$meas" phase "$bd/loop.dat" 'v(ref)' 'v(fb)' --each > "$bd/phase.txt" || fail "meas phase failed on the step run"
awk '/^phase_err_ps = / {print $3}' "$bd/phase.txt" > "$bd/errors.txt"
[ "$(wc -l < "$bd/errors.txt")" -ge "$STEPCYC" ] || fail "fewer than $STEPCYC phase errors in the step run"
"$meas" count "$ldat" 'v(xpll.osc_d)' 'v(fb)' --from "$tref0" > "$ld/count.txt" || fail "meas count failed"
"$meas" phase "$ldat" 'v(ref)' 'v(fb)' --each > "$ld/phase.txt" || fail "meas phase failed on $ldat"
# spur stretch: the last eight reference periods, where the loop holds lock
sto=$(awk -v t="$tref0" -v f=$FREF 'BEGIN{printf "%.6g", t + 10/f + 1e-9}')
sfrom=$(awk -v t="$sto" -v f=$FREF 'BEGIN{printf "%.6g", t - 8/f}')
"$meas" spur "$ldat" 'v(clk)' --fref $FREF --from "$sfrom" --to "$sto" > "$ld/spur.txt" || fail "meas spur failed"
"$meas" phase "$ldat" 'v(ref)' 'v(fb)' --from "$sfrom" --to "$sto" > "$ld/phase-stretch.txt" || fail "meas phase failed on the spur's stretch"
"$meas" freq "$ldat" 'v(xpll.osc_d)' --from "$sfrom" --to "$sto" > "$ld/freq-stretch.txt" || fail "meas freq failed on the spur's stretch"
"$meas" mean "$ldat" 'i(vim)' --from "$sfrom" --to "$sto" > "$ld/power.txt" || fail "meas mean failed"
s_perr=$(fig "$ld/phase-stretch.txt" phase_err_max_abs_ps)
s_ferr=$(awk -v f="$(fig "$ld/freq-stretch.txt" freq_hz)" -v t="$FTARGET" 'BEGIN{printf "%.4f", 100*(f/t - 1)}')
s_lock=$(awk -v p="$s_perr" -v e="$s_ferr" 'BEGIN{print (p <= 50 && e <= 0.1 && e >= -0.1) ? 1 : 0}')
# correction's sign: filter charge per cycle against the cycle's phase error
awk '/^phase_err_ps = / {print $3}' "$ld/phase.txt" > "$ld/errors.txt"
nerr=$(wc -l < "$ld/errors.txt")
[ "$nerr" -ge 6 ] || fail "fewer than six phase errors in the transistor run"
: > "$ld/charge.txt"
for k in $(seq 0 $((nerr - 1))); do
  t=$(awk -v t="$tref0" -v f=$FREF -v k="$k" 'BEGIN{printf "%.6g", t + k/f - 1e-9}')
  "$meas" value "$ldat" qf --at "$t" > "$ld/q.txt" || fail "meas value failed on the filter charge at $t"
  fig "$ld/q.txt" value >> "$ld/charge.txt"
done
# the first cycle still carries some charge of the start (pump state from the settling run)
paste -d ' ' <(head -n $((nerr - 1)) "$ld/errors.txt") \
  <(awk 'NR > 1 {printf "%.6g\n", 1e15*($1 - prev)} {prev = $1}' "$ld/charge.txt") | tail -n +2 > "$ld/charge_vs_error.txt"
"$meas" fit "$ld/charge_vs_error.txt" > "$ld/fit.txt" || fail "meas fit failed on the pump's charge against the phase error"
# the run's state at its first REF edge and its phase errors, for the model
ts=$(awk -v t="$tref0" 'BEGIN{printf "%.6g", t - 1e-9}')
for s in xpll.xlpf.top1 xpll.cpout vctrl; do
  "$meas" value "$ldat" "v($s)" --at "$ts" > "$ld/start-$s.txt" || fail "meas value failed on v($s) at $ts"
done
{
  echo "# agree.txt (benches/loop.sh): transistor run $ld, corner $corner"
  echo "n $N"; echo "band $band"; echo "trim $trim"; echo "temp_c $temp"
  echo "v_c1 $(fig "$ld/start-xpll.xlpf.top1.txt" value)"
  echo "v_a $(fig "$ld/start-xpll.cpout.txt" value)"
  echo "v_ctrl $(fig "$ld/start-vctrl.txt" value)"
  echo "f_start_hz $fpll"
  echo "offset_s $(awk -v o="$(fig "$ld/fit.txt" zero_x)" 'BEGIN{printf "%.6g", o * 1e-12}')"
  echo "# run A: $ld, REF $E0 s ahead; run B: $bd, REF a further $STEP s ahead"
  awk 'NR <= 10 {printf "err %d %.6g\n", NR, $1 * 1e-12}' "$ld/errors.txt"
  awk -v m=$STEPCYC 'NR <= m {printf "step_err %d %.6g\n", NR, $1 * 1e-12}' "$bd/errors.txt"
} > "$ld/agree.txt"
gain=$(fig "$ld/fit.txt" slope); r2fit=$(fig "$ld/fit.txt" r2); offset=$(fig "$ld/fit.txt" zero_x)
sign_ok=$(awk -v g="$gain" -v r="$r2fit" 'BEGIN{print (g > 0 && r >= 0.9) ? 1 : 0}')
cmin=$(fig "$ld/count.txt" count_min); cmax=$(fig "$ld/count.txt" count_max)
count_ok=$(( cmin == N && cmax == N ? 1 : 0 ))
pmw=$(awk -v i="$(fig "$ld/power.txt" mean)" -v v="$vdd" 'BEGIN{printf "%.4f", 1000*i*v}')
locked=$(( locked_a == 1 && count_ok == 1 && sign_ok == 1 ? 1 : 0 ))
# the model from the run's state, on the corner's fit
if [ -n "$fitdir" ]; then
  "$loopsim" --fit "$fitdir" agree "$ld/agree.txt" > "$ld/agree-model.txt" 2> "$ld/agree-model.err" \
    || { cat "$ld/agree-model.err" >&2; fail "loopsim agree failed on $ld/agree.txt"; }
  grep '^agree step \|^case ' "$ld/agree-model.txt" | sed 's/^/loop.sh: /' >&2
  agreement=$(fig "$ld/agree-model.txt" loop.agreement_pct)
  agree_worst=$(fig "$ld/agree-model.txt" loop.agreement_worst_ps)
  agree_step=$(fig "$ld/agree-model.txt" loop.agreement_step_ps)
  drift=$(fig "$ld/agree-model.txt" loop.drift_ps)
else
  echo "loop.sh: no FIT_DIR: agreement and drift not computed (bash benches/model.sh loop computes them)" >&2
fi

# calibration (transistor VCO bench)
echo "n = $N"
echo "band = $band"
echo "count_low = $cl"
echo "count_high = $ch"
echo "trim_k = $K"
echo "trim = $trim"
echo "kvco_mhz_per_v = $(awk -v k="$kvco" 'BEGIN{printf "%.2f", k/1e6}')"
echo "vlock_v = $vlock"
# settling run (fitted oscillator and divider)
echo "settle_locked = $locked_a"
[ "$locked_a" = 1 ] && echo "lock_time_us = $(fig "$sd/lock.txt" lock_time_us)"
echo "settle_phase_err0_ps = $perr0"
echo "settle_phase_err_max_ps = $(fig "$sd/lock.txt" phase_err_max_ps)"
echo "settle_freq_err_pct = $(fig "$sd/lock.txt" freq_err_pct)"
# transistor run (every block on transistors)
echo "vcal_passes = $pass"
echo "main_runs = $run"
echo "settle_gap_in_uv = $gap_in_uv"
echo "settle_gap_vctrl_uv = $gap_vc_uv"
echo "vcal_shift_mv = $(awk -v a="$vvc" -v b="$vvc_settled" 'BEGIN{printf "%.3f", 1000*(a-b)}')"
echo "f_pass_mhz = $(awk -v f="$f_pass" 'BEGIN{printf "%.4f", f/1e6}')"
echo "f_start_mhz = $(awk -v f="$fpll" 'BEGIN{printf "%.4f", f/1e6}')"
echo "count_min = $cmin"
echo "count_max = $cmax"
echo "phase_err_first_ps = $(head -n 1 "$ld/errors.txt")"
echo "phase_err_last_ps = $(tail -n 1 "$ld/errors.txt")"
echo "cycles_fitted = $(fig "$ld/fit.txt" rows)"
echo "charge_gain_fc_per_ps = $gain"
echo "charge_fit_r2 = $r2fit"
echo "static_offset_ps = $offset"
echo "correction_ok = $sign_ok"
echo "spur_from_ns = $(awk -v t="$sfrom" 'BEGIN{printf "%.3f", t*1e9}')"
echo "spur_to_ns = $(awk -v t="$sto" 'BEGIN{printf "%.3f", t*1e9}')"
echo "spur_stretch_phase_err_max_ps = $s_perr"
echo "spur_stretch_freq_err_pct = $s_ferr"
echo "spur_stretch_locked = $s_lock"
echo "spur_dbc = $(fig "$ld/spur.txt" spur_dbc)"
echo "power_mw = $pmw"
echo "locked = $locked"
if [ -n "$fitdir" ]; then
  echo "agreement_pct = $agreement"
  echo "agreement_worst_ps = $agree_worst"
  echo "agreement_step_ps = $agree_step"
  echo "drift_ps = $drift"
  echo "agreement_run = $ld (run A) and $bd (run B, step) against $fitdir (model)" >&2
fi
# run time
for p in cal settle fbcal loop step; do echo "cpu_${p}_s = ${cpu_part[$p]:-0}"; done
echo "wall_s = $((SECONDS - t_start))"
echo "cpu_s = $cpu_total"
