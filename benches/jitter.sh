#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# jitter.sh  Random jitter by source at 800 MHz, an estimate
# ----------------------------------------------------------------------------
# usage: FIT_DIR=DIR bash benches/jitter.sh CORNER OUTDIR   (doc/notes/jitter.md)
# benches/model.sh runs it on the corner's fit. Figures on stdout
# (jitter_ps, cpu_s), the log on stderr. An estimate from simulated
# sensitivities and device noise: ngspice's devices are silent in a transient.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
# shellcheck source=benches/vco_guide.sh
. "$root/benches/vco_guide.sh"
cd "$root"
jit=$root/build/bin/jitter
loopsim=$root/build/bin/loopsim
fail() { echo "model.sh: jitter: $*" >&2; exit 1; }
log() { echo "model.sh: jitter: $*" >&2; }
[ -x "$jit" ] || fail "no $jit (make -C model)"
[ -x "$loopsim" ] || fail "no $loopsim (make -C model)"
corner=${1:?usage: FIT_DIR=DIR bash benches/jitter.sh CORNER OUTDIR}
top=${2:?usage: FIT_DIR=DIR bash benches/jitter.sh CORNER OUTDIR}
mkdir -p "$top"; top=$(cd "$top" && pwd)
fit=${FIT_DIR:?FIT_DIR: the fit directory of the corner (benches/model.sh)}
case $corner in tt|ss|ff) ;; *) fail "unknown corner '$corner' (tt, ss, ff)" ;; esac
netlist=${SIGNOFF_NETLIST:-$root/circuits/vco.spice}
[ -f "$netlist" ] || fail "no $netlist"
rm -rf "$top"; mkdir -p "$top"
t_start=$SECONDS

# ---- run lengths (doc/notes/jitter.md, section 2)
N=32
f_aim=$(awk -v n=$N 'BEGIN{print n * 25e6}')
steps=200                    # time steps a cycle
# run-in from the operating point: the off plates come down (design runs:
# within 1e-4 of final by 40 ns at ff, 45 ns at tt, 60 ns at ss); a run
# of its own at 50 steps a cycle, its end state the ISF run's .ic
case $corner in ss) settle=60e-9 ;; ff) settle=40e-9 ;; *) settle=45e-9 ;; esac
steps_in=50                  # time steps a cycle, run-in
lead=5                       # kick-free cycles: the restart, the frozen instants, the edges' places
space=2.0                    # cycles from kick to kick: the jump settled in 1
gap=1.0                      # cycles after a kick before its edges are read
# one cycle more where the kicked node changes: a node's kicks walk the
# cycle forward, so its last and the next node's first stand s - 1 apart
kicks_n=24; kicks_p=16; kicks_q=16   # on na, pa, qa
# by hand only (doc/notes/jitter.md, section 3): KICK_Q=10e-15 for the
# linearity, KICKS_NB=8 for kicks on a second stage (the symmetry)
q_kick=${KICK_Q:-5e-15}      # C a kick
kicks_b=${KICKS_NB:-0}
w_kick=20e-12                # s, base of the triangular pulse
seg=6                        # cycles a gate-line step
dv=5e-3                      # V, the step on a gate line
instants=16                  # frozen instants over one cycle
vc_loop=$(vc_loop_of "$corner")

calc() { awk "BEGIN{printf \"%.10g\", $1}"; }
fig() { local v; v=$(sed -n "s/^$2 = //p" "$1" | head -n 1); [ -n "$v" ] || fail "no $2 in $1"; echo "$v"; }

# CPU of each ngspice run: children's user + sys
declare -A cpu
run_deck() { # PART DIR DECK
  local part=$1 dir=$2 deck=$3
  RUN_DIR=$dir /usr/bin/time -f "%U %S" -o "$dir/time.txt" \
    "$root/benches/run" "$deck" "$corner" 2> "$dir/run.err" \
    || { cat "$dir/run.err" >&2; fail "ngspice failed on $deck ($part), see $dir/run.log"; }
}
book() { cpu[$1]=$(awk '{printf "%.2f", $1 + $2}' "$2/time.txt"); log "$1: ngspice cpu ${cpu[$1]} s ($2)"; }

# ---- the lock point: the logic's calibration on the corner's fit
vdd=$(awk '$1 == "vdd_v" {print $2}' "$fit/params.txt")
tcorner=$(awk '$1 == "temp_c" {print $2}' "$fit/params.txt")
[ -n "$vdd" ] && [ -n "$tcorner" ] || fail "no vdd_v or temp_c in $fit/params.txt"
"$loopsim" --fit "$fit" cal $N "$tcorner" > "$top/cal.txt" 2> "$top/cal.err" \
  || { cat "$top/cal.err" >&2; fail "loopsim cal failed on $fit"; }
band=$(fig "$top/cal.txt" cal.band); trim=$(fig "$top/cal.txt" cal.trim); vlock=$(fig "$top/cal.txt" cal.vlock_v)
# IRP at the lock point: the fit's three levels, straight between them
irp=$(awk -v v="$vlock" -v d="$vdd" -F' = ' '
  $1 == "cal.irp_vl_a" {a = $2} $1 == "cal.irp_vmid_a" {b = $2} $1 == "cal.irp_vh_a" {c = $2}
  END { x = v / d; if (x < 0.5) printf "%.6g", a + (b - a) * (x - 0.32) / 0.18; else printf "%.6g", b + (c - b) * (x - 0.5) / 0.18 }' "$top/cal.txt")
log "lock point at $tcorner C, N $N: band $band, VCTRL $vlock V, trim $trim, IRP $irp A (loopsim cal on $fit)"

# ---- bench copies of the VCO from the netlist in use (schematic or
# extraction, its parasitic capacitors kept)
# vco_copy NAME GATES EXTRA MAP: the vco subcircuit renamed; GATES=1 puts
# the starvers' gates on vbp_s and vbn_s; EXTRA's lines go before .ends.
# The ring's devices are found by their nets, never by their names (the
# extraction renumbers them): stage x (a, b, c) has
#   p   P starver: PMOS gated by vbp between VDD and px
#   n   N starver: NMOS gated by vbn between VSS and qx
#   ip  P inverter: PMOS gated by the stage before's node, between px and nx
#   in  N inverter: NMOS gated by the same, between qx and nx
# (a follows c, b follows a, c follows b). MAP gets `instance x:role` a
# device (build/bin/jitter total weights each by its role's ISF). Every
# stage must have each role; an instance found twice fails.
vco_copy() {
  awk -v name="$1" -v gates="$2" -v extra="$3" -v map="$4" '
    function flush() { if (held != "") { print held; held = "" } }
    # the stage whose node x (pa, qb, nc ...) is, "" when none
    function stage(x, kind) { return (length(x) == 2 && substr(x, 1, 1) == kind && index("abc", substr(x, 2, 1))) ? substr(x, 2, 1) : "" }
    function found(st, role) {
      if (inst in seen) { print "jitter.sh: " inst " found twice in the vco" > "/dev/stderr"; bad = 1 }
      seen[inst] = 1; has[st ":" role]++; print inst " " st ":" role > map }
    BEGIN { before["a"] = "c"; before["b"] = "a"; before["c"] = "b"
      print "# ring.map  The ring'"'"'s devices by connection (benches/jitter.sh, vco_copy)" > map }
    tolower($1) == ".subckt" && tolower($2) == "vco" { on = 1; $2 = name; held = $0; next }
    on && /^\+/ { print held; held = $0; next }
    on && tolower($1) == ".ends" { flush(); while ((getline l < extra) > 0) print l; print ".ends " name; done = 1; exit }
    on {
      flush(); inst = tolower($1); m = tolower($6); d = tolower($2); g = tolower($3); s = tolower($4)
      pm = m ~ /^sky130_fd_pr__pfet_/; nm = m ~ /^sky130_fd_pr__nfet_/
      if (pm && g == "vbp" && (d == "vdd" || s == "vdd") && (st = stage(d == "vdd" ? s : d, "p")) != "") {
        found(st, "p"); if (gates == 1) $3 = "vbp_s" }
      else if (nm && g == "vbn" && (d == "vss" || s == "vss") && (st = stage(d == "vss" ? s : d, "q")) != "") {
        found(st, "n"); if (gates == 1) $3 = "vbn_s" }
      else if ((pm || nm) && (gs = stage(g, "n")) != "") {
        st = stage(d, "n"); r = s
        if (st == "") { st = stage(s, "n"); r = d }
        if (st != "" && before[st] == gs && stage(r, pm ? "p" : "q") == st) found(st, pm ? "ip" : "in")
      }
      print; next }
    END {
      n = split("a:p a:ip a:in a:n b:p b:ip b:in b:n c:p c:ip c:in c:n", k, " ")
      for (i = 1; i <= n; i++) if (!(k[i] in has)) { print "jitter.sh: no device of role " k[i] " in the vco" > "/dev/stderr"; bad = 1 }
      close(map)
      if (!done || bad) exit 1 }' "$netlist"
}
# the band as T lines through 1 kOhm
band_lines() {
  local k
  for k in $(seq 1 31); do
    if [ "$k" -le "$band" ]; then echo "Vt$k t${k}s 0 {vdd}"; else echo "Vt$k t${k}s 0 0"; fi
    echo "Rt$k t${k}s t$k 1k"
  done
}
# a PWL on continuation lines, points from stdin (t v per line)
pwl() { # NAME N+ N- FIRST
  echo "$1 $2 $3 pwl(0 0"
  awk '{printf "+ %s %s\n", $1, $2}'
  echo "+ )"
}

# ---- 1. ISF transient: kicks on na, pa, qa, then the gate-line steps
idir=$top/isf; mkdir -p "$idir"
T=$(calc "1 / $f_aim")
t0=$(calc "$lead * $T")
awk -v t0="$t0" -v T="$T" -v s=$space -v q=$q_kick -v kn=$kicks_n -v kp=$kicks_p -v kq=$kicks_q -v kb=$kicks_b 'BEGIN{
  j = 0; split("na pa qa nb", nd, " "); k[1] = kn; k[2] = kp; k[3] = kq; k[4] = kb
  for (m = 1; m <= 4; m++) for (i = 0; i < k[m]; i++) { printf "%.6e %s %g\n", t0 + (j * s + (m - 1) + (i + 0.5) / k[m]) * T, nd[m], q; j++ } }' > "$idir/kicks.txt"
nk=$(wc -l < "$idir/kicks.txt")
t_last=$(tail -n 1 "$idir/kicks.txt" | awk '{print $1}')
# gate lines: P +dv, -dv, then N +dv, -dv, each seg cycles, 20 ps ramps
tp=$(calc "$t_last + ($gap + 2) * $T"); tm=$(calc "$tp + $seg * $T"); te=$(calc "$tm + $seg * $T")
tnp=$(calc "$te + $T"); tnm=$(calc "$tnp + $seg * $T"); tne=$(calc "$tnm + $seg * $T")
tstop=$(calc "$tne + 0.2 * $T")
printf 'p %s %s %s %s\nn %s %s %s %s\n' "$tp" "$tm" "$te" "$dv" "$tnp" "$tnm" "$tne" "$dv" > "$idir/segs.txt"
{
  echo "* kicks on one stage, gate lines stepped (benches/jitter.sh)"
  printf '%s 0\n%s %s\n%s %s\n%s -%s\n%s -%s\n%s 0\n' "$tp" "$(calc "$tp + 2e-11")" $dv "$tm" $dv "$(calc "$tm + 2e-11")" $dv "$te" $dv "$(calc "$te + 2e-11")" | pwl Vsp vbp_s vbp
  printf '%s 0\n%s %s\n%s %s\n%s -%s\n%s -%s\n%s 0\n' "$tnp" "$(calc "$tnp + 2e-11")" $dv "$tnm" $dv "$(calc "$tnm + 2e-11")" $dv "$tne" $dv "$(calc "$tne + 2e-11")" | pwl Vsn vbn_s vbn
  for n in na pa qa nb; do
    [ $n != nb ] || [ "$kicks_b" -gt 0 ] || continue
    awk -v n=$n -v w=$w_kick '$2 == n { printf "%.6e 0\n%.6e %.6e\n%.6e 0\n", $1 - w / 2, $1, 2 * $3 / w, $1 + w / 2 }' "$idir/kicks.txt" | pwl "Ik$n" 0 $n
  done
} > "$idir/extra.txt"
vco_copy vco_isf 1 "$idir/extra.txt" "$idir/ring.map" > "$idir/jitter_vco_isf.spice" || fail "no vco with its starvers on vbp and vbn and its inverters in $netlist"
# 1a. run-in: the same bench, no kicks, the gate lines unstepped, from na
# held low; every node's voltage at its end starts the ISF run
rdir=$idir/runin; mkdir -p "$rdir"
printf 'Vsp vbp_s vbp 0\nVsn vbn_s vbn 0\n' > "$rdir/extra.txt"
vco_copy vco_isf 1 "$rdir/extra.txt" "$rdir/ring.map" > "$rdir/jitter_vco_isf.spice" || fail "no vco with its starvers on vbp and vbn and its inverters in $netlist"
isf_params() { # DIR STOP KEEP STEPS RUNIN
  {
    echo "* jitter_isf_params.spice (benches/jitter.sh): corner $corner, band $band, VCTRL $vlock V"
    echo ".param vclock=$vlock vcloop=$vc_loop"
    band_lines
    echo ".csparam tstop=$2 tkeep=$3 tmax=$(calc "$T / $4") runin=$5"
  } > "$1/jitter_isf_params.spice"
}
isf_params "$rdir" "$settle" "$(calc "$settle - 0.1 * $T")" $steps_in 1
echo ".ic v(xvco.na)=0" > "$rdir/jitter_isf_ic.spice"
isf_params "$idir" "$tstop" 0 $steps 0
log "ISF run: run-in $settle s at $steps_in steps a cycle; then $nk kicks of $q_kick C ($kicks_n na, $kicks_p pa, $kicks_q qa, $kicks_b nb) $space cycles apart (one more where the node changes) after $lead cycles; $steps steps a cycle; gate lines +-$dv V, $seg cycles each; stop $tstop s"
isf_run() {
  run_deck runin "$rdir" "$root/benches/jitter_isf.sp" || return 1
  # the state: every node voltage at the run-in's last point
  [ -s "$rdir/runin.dat" ] || { echo "model.sh: jitter: no $rdir/runin.dat" >&2; return 1; }
  awk 'NR == 1 { for (i = 1; i <= NF; i++) h[i] = $i; next } { for (i = 1; i <= NF; i++) v[i] = $i }
    END {
      for (i = 2; i <= NF; i++) { nm = tolower(h[i]); sub(/^v\(/, "", nm); sub(/\)$/, "", nm)
        if (nm ~ /[#(]/ || nm == "time") continue
        if (nm ~ /^(vdd|vdl|vcs|lvc|t[0-9]+s)$/) continue   # set by the bench'"'"'s sources
        if (v[i] !~ /^-?[0-9.]+([eE][-+]?[0-9]+)?$/) { print "jitter.sh: unparsed state " h[i] " " v[i] > "/dev/stderr"; exit 1 }
        printf ".ic v(%s)=%s\n", nm, v[i]; n++ }
      if (n < 100) { print "jitter.sh: " n + 0 " node voltages in the run-in state" > "/dev/stderr"; exit 1 } }' \
    "$rdir/runin.dat" > "$idir/jitter_isf_ic.spice" || return 1
  grep -q '^\.ic v(xvco\.na)=' "$idir/jitter_isf_ic.spice" || { echo "model.sh: jitter: no na in the run-in state" >&2; return 1; }
  run_deck isf "$idir" "$root/benches/jitter_isf.sp"
}
isf_run &
pid_isf=$!

# ---- 3. pump with UP and DN on, at the logic's trim and the lock point
pdir=$top/pump; mkdir -p "$pdir"
bash "$root/benches/irp_feed.sh" > "$pdir/irp_feed.spice" || fail "no IRP stage for the pump bench"
{
  echo "* jitter_pump_params.spice (benches/jitter.sh): corner $corner, trim $trim, IRP $irp A, OUT $vlock V"
  echo ".param isum=$(calc "12 * $irp") vout=$vlock"
  for b in 0 1 2 3 4; do echo "Vt$b t$b 0 $(( (trim >> b) & 1 ))"; done | sed 's/ 1$/ {vdd}/'
} > "$pdir/jitter_pump_params.spice"
run_deck pump "$pdir" "$root/benches/jitter_pump.sp" &
pid_pump=$!

# ---- 4. a logic edge: an inverter at fan-out 4, its noise at the crossing
edir=$top/edge; mkdir -p "$edir"
run_deck edge "$edir" "$root/benches/jitter_edge.sp" &
pid_edge=$!

wait $pid_pump || fail "the pump run failed"; book pump "$pdir"
wait $pid_edge || fail "the edge run failed"; book edge "$edir"
wait $pid_isf || fail "the ISF run failed"; book runin "$rdir"; book isf "$idir"
log "ISF state: $(grep -c '^\.ic ' "$idir/jitter_isf_ic.spice") node voltages at $settle s ($rdir)"

# ---- the ISF, the gate lines' gain, the frozen instants
[ -s "$idir/ring.dat" ] || fail "no waveform $idir/ring.dat"
"$jit" isf "$idir" --gap $gap --instants $instants --settle 1.5 > "$idir/isf.log" 2> "$idir/isf.err" \
  || { cat "$idir/isf.err" >&2; fail "jitter isf failed on $idir"; }
sed 's/^jitter: /model.sh: jitter: /' "$idir/isf.log" >&2
kp=$(fig "$idir/gain.txt" kp_hz_per_v); kn=$(fig "$idir/gain.txt" kn_hz_per_v)

# ---- 1b. the ring frozen at the instants, its devices' noise, ISF-weighted
fdir=$top/frz; mkdir -p "$fdir"
{
  echo "* holds through 1 Ohm sense resistors, noiseless; the weighted sum (benches/jitter.sh)"
  for n in na nb nc pa pb pc qa qb qc vbp vbn; do
    echo "Vh_$n hs_$n 0 0"
    echo "Rh_$n hs_$n $n 1 noisy=0"
  done
  prev=0; k=0
  for n in na nb nc pa pb pc qa qb qc; do
    k=$((k + 1)); echo "Ew_$n w$k $prev hs_$n $n 0"; prev=w$k
  done
} > "$fdir/extra.txt"
vco_copy vco_frz 0 "$fdir/extra.txt" "$fdir/ring.map" > "$fdir/jitter_vco_frz.spice" || fail "no vco in $netlist"
{
  echo "* jitter_frz_params.spice (benches/jitter.sh): corner $corner, $instants instants"
  echo ".param vclock=$vlock vcloop=$vc_loop"
  band_lines
  awk 'NR == 1 { for (i = 1; i <= NF; i++) h[i] = $i; next }
    { s = ".csparam"; for (i = 4; i <= NF; i++) { nm = h[i]; sub(/^v_/, "v", nm); sub(/^w_/, "w", nm); s = s " " nm $1 "=" $i } print s }' \
    "$idir/freeze.txt"
} > "$fdir/jitter_frz_params.spice"
sed "s/^foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16\$/foreach k $(seq -s ' ' 1 $instants)/" \
  "$root/benches/jitter_frz.sp" > "$fdir/jitter_frz.sp"
grep -q "^foreach k $(seq -s ' ' 1 $instants)\$" "$fdir/jitter_frz.sp" || fail "no instant loop in benches/jitter_frz.sp"
run_deck frz "$fdir" "$fdir/jitter_frz.sp" &
pid_frz=$!

# ---- 2. static sources: the ring held, the gate lines weighted by their gain
sdir=$top/sta; mkdir -p "$sdir"
{
  echo "* one ring node held; frequency noise kp v(vbp) + kn v(vbn), Hz (benches/jitter.sh)"
  echo "Vhold na 0 0"
  echo "Ejp jp 0 vbp 0 $kp"
  echo "Ejn jo jp vbn 0 $kn"
} > "$sdir/extra.txt"
vco_copy vco_sta 0 "$sdir/extra.txt" "$sdir/ring.map" > "$sdir/jitter_vco_sta.spice" || fail "no vco in $netlist"
{
  echo "* jitter_sta_params.spice (benches/jitter.sh): corner $corner"
  echo ".param vclock=$vlock vcloop=$vc_loop"
  band_lines
} > "$sdir/jitter_sta_params.spice"
run_deck sta "$sdir" "$root/benches/jitter_sta.sp" &
pid_sta=$!
wait $pid_sta || fail "the static run failed"; book sta "$sdir"
wait $pid_frz || fail "the frozen-ring run failed"; book frz "$fdir"

# ---- 5. shaping, integration, shares
"$jit" total "$top" --fit "$fit" --cal "$top/cal.txt" --n $N > "$top/total.txt" 2> "$top/total.err" \
  || { cat "$top/total.err" >&2; fail "jitter total failed on $top"; }
grep '^jitter: ' "$top/total.txt" | sed 's/^jitter: /model.sh: jitter: /' >&2
j=$(fig "$top/total.txt" jitter_ps)
cpu_all=$(calc "${cpu[runin]} + ${cpu[isf]} + ${cpu[pump]} + ${cpu[edge]} + ${cpu[frz]} + ${cpu[sta]} + $(fig "$top/total.txt" jitter_cpu_s)")
log "cpu $cpu_all s (ngspice and build/bin/jitter), wall $((SECONDS - t_start)) s ($top)"
echo "jitter_ps = $j"
echo "cpu_s = $cpu_all"
