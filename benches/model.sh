#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# model.sh  Block benches fitted for the loop model, then loopsim
# ----------------------------------------------------------------------------
# usage: bash benches/model.sh [loop] [tt|ss|ff] [N]   (doc/notes/model-fit.md)
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
# shellcheck source=benches/vco_guide.sh
. "$root/benches/vco_guide.sh"
# shellcheck source=benches/vco_nets.sh
. "$root/benches/vco_nets.sh"
cd "$root"
meas=$root/build/bin/meas
loopsim=$root/build/bin/loopsim
bringup=$root/build/bin/bringup
fail() { echo "model.sh: $*" >&2; exit 1; }
log() { echo "model.sh: $*" >&2; }
[ -x "$meas" ] || fail "no $meas (make -C meas)"
# the VCO's netlist, schematic or extraction: the ring's guide follows it
vco_netlist=${SIGNOFF_NETLIST:-$root/circuits/vco.spice}
vco_kind=$(vco_kind_of "$vco_netlist") || fail "the vco in $vco_netlist is neither the schematic nor an extraction"
log "the vco of $vco_netlist is the $vco_kind"

# bench model: the fit over -40..125 C, the model's rows and the jitter
# estimate at the corner (benches/jitter.sh); bench loop:
# the fit at the corner's temperature, then the transistor loop at N and
# the model's answer to it (benches/loop.sh)
mode=model
if [ "${1:-}" = loop ]; then mode=loop; shift; fi
N=${2:-${LOOP_N:-32}}
corner=${SIGNOFF_CORNER:-${1:-tt}}
case $corner in tt|ss|ff) ;; *) fail "unknown corner '$corner' (tt, ss, ff)" ;; esac
top=${SIGNOFF_DIR:-$root/build/run/fit-$mode-$corner}
fit=$top/fit
mkdir -p "$top"; rm -rf "$fit"; mkdir -p "$fit"
if [ -n "${SIGNOFF_VDD:-}" ]; then vdd=$SIGNOFF_VDD
else vdd=$("$root/benches/header" "$corner" | sed -n 's/^\.param vdd=//p'); fi
if [ -n "${SIGNOFF_TEMP:-}" ]; then tcorner=$SIGNOFF_TEMP
else tcorner=$("$root/benches/header" "$corner" | sed -n 's/^\.temp //p'); fi
[ -n "$vdd" ] && [ -n "$tcorner" ] || fail "no supply or temperature for corner $corner"
# grid and pump temperatures: the range's ends, and 42.5 C where the
# corner's own lies between them (tt); the corner's own for the loop
if [ $mode = loop ]; then temps=$tcorner; ptemps=$tcorner
elif awk -v t="$tcorner" 'BEGIN{exit !(t > -40 && t < 125)}'; then temps="-40 42.5 125"; ptemps="-40 125"
else temps="-40 125"; ptemps="-40 125"; fi
t_start=$SECONDS

# grid: VL, Vmid, VH, and 0.62 and 0.70 VDD, where the gain rises near VH
# (the model's curve through every level, doc/notes/model-fit.md, section 2)
fracs="0.32 0.5 0.62 0.68 0.70"
nf=$(echo $fracs | wc -w)
FREF=25e6
# VCO grid: one transient a level, band 31 then 16 then 0 (units off)
bands="31 16 0"
settle_start=24      # ns after the start: vbn, vbp and vk
settle_band=10       # ns after a band step: plates from VSS
cycles=2             # cycles read a point
steps=25             # time steps a cycle at band 0
steps_min=22         # checked on each window
# pump: hold per point, us; longer after an IR step (vbn's 7.2 pF)
hold=1
hold_ir=1.5
vc_loop=$(vc_loop_of "$corner")

# figure "name = number" from a meas output
fig() { local v; v=$(sed -n "s/^$2 = //p" "$1" | head -n 1); [ -n "$v" ] || fail "no $2 in $1"; echo "$v"; }
calc() { awk "BEGIN{printf \"%.10g\", $1}"; }

# CPU time of each part: children's user + sys, from /usr/bin/time
declare -A cpu_part
run_deck() { # PART DIR DECK [TEMP]
  local part=$1 dir=$2 deck=$3
  mkdir -p "$dir"
  RUN_DIR=$dir /usr/bin/time -f "%U %S" -o "$dir/time.txt" \
    "$root/benches/run" "$deck" "$corner" ${4:-} 2> "$dir/run.err" \
    || { cat "$dir/run.err" >&2; fail "ngspice failed on $deck ($part), see $dir/run.log"; }
  awk '{printf "%.2f\n", $1 + $2}' "$dir/time.txt" > "$dir/cpu.txt"
}
book() { cpu_part[$1]=$(cat "$2/cpu.txt"); log "$1: ngspice cpu ${cpu_part[$1]} s ($2)"; }

# ---- 1. VCO grid: schedule ----
# Each (temperature, level) is one transient from an operating point at
# band 31, where no plate is off: a start at band 0 left every plate to
# leak down from above. Units then switch off in two steps. A read window ends more
# than a cycle before the next step: meas freq reads the phase inside the
# cycle that straddles the window's end. The step limit follows band 0
# (doc/notes/model-fit.md, section 2). One ngspice run a temperature.
vdir=$top/vco
rm -rf "$vdir"; mkdir -p "$vdir"
sched=$vdir/schedule.txt; : > "$sched"
runs=()
for tc in $temps; do
  rdir=$vdir/T$tc; runs+=("$rdir")
  mkdir -p "$rdir"
  steps_file=$rdir/model_vco_steps.spice
  echo "* model_vco_steps.spice (benches/model.sh): corner $corner, $tc C" > "$steps_file"
  echo ".param vcloop=$vc_loop" >> "$steps_file"
  k=0
  for fr in $fracs; do
    k=$((k + 1)); t=$settle_start; tb=()
    for b in $bands; do
      fg=$(guide "$b" "$fr" "$corner" "$tc")
      len=$(calc "($cycles + 0.5) / (0.9 * $fg) * 1e9")
      echo "$rdir $k $tc $fr $b $t $(calc "$t + $len")" >> "$sched"
      t=$(calc "$t + $len + 1.3 / (0.9 * $fg) * 1e9"); tb+=("$t"); t=$(calc "$t + $settle_band")
    done
    f0=$(guide 0 "$fr" "$corner" "$tc")
    echo ".csparam temp$k=$tc frac$k=$fr ta$k=${tb[0]}e-9 tb$k=$(calc "${tb[0]} + 0.05")e-9" \
      "tc$k=${tb[1]}e-9 td$k=$(calc "${tb[1]} + 0.05")e-9 tstop$k=${tb[2]}e-9" \
      "tmax$k=$(calc "1 / ($steps * 1.1 * $f0)")" >> "$steps_file"
  done
  [ "$k" = "$nf" ] || fail "the schedule at $tc C has $k transients, $nf expected"
  # the deck's loop over the run's transients
  ks=$(seq -s ' ' 1 "$nf")
  sed "s/^foreach k 1 2 3 4 5 6 7 8 9\$/foreach k $ks/" "$root/benches/model_vco.sp" > "$rdir/model_vco.sp"
  [ "$(grep -c "^foreach k $ks\$" "$rdir/model_vco.sp")" = 1 ] || fail "no transient loop in benches/model_vco.sp"
done
nt=$(echo $temps | wc -w); nb=$(echo $bands | wc -w)
[ "$(wc -l < "$sched")" = $((nf * nt * nb)) ] || fail "the schedule has $(wc -l < "$sched") points, $((nf * nt * nb)) expected"
# bench model: its temperatures side by side, then the filter;
# bench loop: its one run beside the filter (three ngspice runs at most)
pid_vco=()
for rdir in "${runs[@]}"; do run_deck vco "$rdir" "$rdir/model_vco.sp" & pid_vco+=($!); done

# ---- 2. filter, precharge, comparators, fixed-current filter ----
fdir=$top/filter
mkdir -p "$fdir"
echo ".csparam tcorner=$tcorner" > "$fdir/model_filter_params.spice"
if [ $mode = loop ]; then run_deck filter "$fdir" "$root/benches/model_filter.sp" & pid_filter=$!; fi

for p in "${pid_vco[@]}"; do wait "$p" || fail "a VCO run failed"; done
cpu_part[vco]=0
for rdir in "${runs[@]}"; do
  log "vco: ngspice cpu $(cat "$rdir/cpu.txt") s ($rdir)"
  cpu_part[vco]=$(calc "${cpu_part[vco]} + $(cat "$rdir/cpu.txt")")
done
log "vco: ngspice cpu ${cpu_part[vco]} s, $nt runs"
if [ $mode = model ]; then run_deck filter "$fdir" "$root/benches/model_filter.sp" & pid_filter=$!; fi
vddv=$(sed -n 's/^vdd_v = //p' "${runs[0]}/run.log" | head -n 1)
[ -n "$vddv" ] || fail "no vdd_v in ${runs[0]}/run.log"
for rdir in "${runs[@]}"; do
  [ "$(sed -n 's/^vdd_v = //p' "$rdir/run.log" | head -n 1)" = "$vddv" ] || fail "supply differs in $rdir/run.log"
done
lev=$(calc "$vddv / 2")
csv=$fit/vco.csv
echo "corner,temp_c,band,frac,vctrl_v,freq_hz,irp_a" > "$csv"
while read -r rdir k tc fr b t0 t1; do
  f=$rdir/vco_k$k
  [ -s "$f" ] || fail "no waveform $f"
  at="$tc C, band $b, $fr VDD, $t0..$t1 ns"
  "$meas" freq "$f" 'v(osc_o)' --from "${t0}n" --to "${t1}n" --level "$lev" > "$vdir/p.txt" \
    || fail "meas freq failed ($at)"
  fq=$(fig "$vdir/p.txt" freq_hz); cy=$(fig "$vdir/p.txt" cycles)
  awk -v c="$cy" -v m=$cycles 'BEGIN{exit !(c >= m)}' || fail "only $cy cycles read, $cycles asked ($at)"
  # time steps a cycle in the window: the step limit held
  n=$(awk -v a="${t0}e-9" -v z="${t1}e-9" 'NR > 1 && $1 >= a && $1 <= z {n++} END{print n + 0}' "$f")
  awk -v n="$n" -v c="$cy" -v s=$steps_min 'BEGIN{exit !(n >= s * c)}' \
    || fail "$n time steps over $cy cycles, under $steps_min a cycle ($at)"
  ir=$(awk -v t="$tc" -v r="$fr" '$1 == "IRP" && $2 + 0 == t + 0 && $3 + 0 == r + 0 {print $4}' "$rdir/run.log")
  [ -n "$ir" ] || fail "no IRP at $tc C, $fr VDD in $rdir/run.log"
  awk -v i="$ir" 'BEGIN{exit !(i > 0)}' || fail "IRP not positive at $tc C, $fr VDD"
  echo "$corner,$tc,$b,$fr,$(calc "$fr * $vddv"),$fq,$ir" >> "$csv"
done < "$sched"
rows=$(($(wc -l < "$csv") - 1))
[ "$rows" = $((nf * nt * nb)) ] || fail "vco.csv has $rows rows, $((nf * nt * nb)) expected"
log "vco.csv: bands $bands at $nf levels ($fracs VDD) and $temps C, $cycles cycles each after $settle_start/$settle_band ns (start/band), benches/model_vco.sp"

# ---- 3. pump and PFD: IR from the grid ----
read -r irp_lo irp_hi < <(awk -F, 'NR > 1 {if (lo == "" || $7 < lo) lo = $7; if ($7 > hi) hi = $7} END{print lo, hi}' "$csv")
# the 1:12 lvt mirror gives about 1.17 x I_sum / 12 at tt, 0.96 at ss:
# margins wide enough for every corner (the check below)
i_lo=$(calc "0.75 * 12 * $irp_lo / 1.17"); i_hi=$(calc "1.35 * 12 * $irp_hi / 1.17")
pdir=$top/pump
mkdir -p "$pdir"
# two IR levels, one IR step a code: OUT up at the low level, down at the high
seqv=(0.32 0.5 0.68 0.68 0.5 0.32); seqi=($i_lo $i_lo $i_lo $i_hi $i_hi $i_hi); seqh=($hold_ir $hold $hold $hold_ir $hold $hold)
t=0; vout=""; isum=""; declare -A tl; for b in 0 1 2 3 4; do tl[$b]=""; done
: > "$pdir/schedule.txt"
for c in $(seq 0 31); do
  for k in $(seq 0 5); do
    t1=$(calc "$t + 0.01"); t2=$(calc "$t + ${seqh[$k]}")
    vout+=" ${t1}u {${seqv[$k]}*vdd} ${t2}u {${seqv[$k]}*vdd}"
    isum+=" ${t1}u ${seqi[$k]} ${t2}u ${seqi[$k]}"
    for b in 0 1 2 3 4; do v=$(( (c >> b) & 1 )); tl[$b]+=" ${t1}u {$v*vdd} ${t2}u {$v*vdd}"; done
    echo "$c ${seqv[$k]} $(calc "$t2 - 0.02")" >> "$pdir/schedule.txt"
    t=$t2
  done
done
{
  echo "* model_pump_steps.spice (benches/model.sh): corner $corner, I_sum $i_lo $i_hi A"
  echo "Vout vo 0 pwl(0 {0.32*vdd}$vout)"
  echo "Isum vs 0 pwl(0 $i_lo$isum)"
  for b in 0 1 2 3 4; do echo "Vt$b t$b 0 pwl(0 0${tl[$b]})"; done
  echo ".csparam tstop=${t}e-6"
} > "$pdir/model_pump_steps.spice"
sed "s/^foreach tc -40 125\$/foreach tc $ptemps/" "$root/benches/model_pump.sp" > "$pdir/model_pump.sp"
[ "$(grep -c "^foreach tc $ptemps\$" "$pdir/model_pump.sp")" = 1 ] || fail "no temperature loop in benches/model_pump.sp"
run_deck pump "$pdir" "$pdir/model_pump.sp" &
pid_pump=$!

# PFD and pump at trim 15, IR at Vmid at the corner's temperature
ddir=$top/pfd
mkdir -p "$ddir"
irp_mid=$(awk -F, -v T="$tcorner" 'NR > 1 && $4 == 0.5 && $3 == 16 {t[++n] = $2; i[n] = $7}
  END { for (k = 1; k <= n; k++) if ((T - t[k])^2 < 1e-4) { printf "%.6g", i[k]; exit }
        for (k = 1; k < n; k++) if (T >= t[k] && T <= t[k+1]) { printf "%.6g", i[k] + (i[k+1] - i[k]) * (T - t[k]) / (t[k+1] - t[k]); exit } }' "$csv")
[ -n "$irp_mid" ] || fail "no IRP at Vmid for $tcorner C"
{ echo "* model_pfd_params.spice (benches/model.sh): corner $corner, IRP $irp_mid A at Vmid, $tcorner C"
  echo ".param isum=$(calc "12 * $irp_mid")"; } > "$ddir/model_pfd_params.spice"
bash "$root/benches/irp_feed.sh" > "$ddir/irp_feed.spice" || fail "no IRP stage for the PFD bench"
run_deck pfd "$ddir" "$root/benches/model_pfd.sp" &
pid_pfd=$!

wait $pid_filter || fail "the filter run failed"
book filter "$fdir"
wait $pid_pump || fail "the pump run failed"
book pump "$pdir"
wait $pid_pfd || fail "the PFD run failed"
book pfd "$ddir"

# ---- pump.csv ----
pcsv=$fit/pump.csv
echo "corner,temp_c,code,vfrac,ir_up_a,iup_a,ir_dn_a,idn_a" > "$pcsv"
for tc in $ptemps; do
  f=$pdir/pump_T$tc
  [ -s "$f" ] || fail "no waveform $f"
  # all reads in one pass: the rows at or before each read time
  awk -v tc="$tc" -v c="$corner" -v sched="$pdir/schedule.txt" '
    BEGIN { while ((getline l < sched) > 0) { split(l, x, " "); n++; code[n] = x[1]; fr[n] = x[2]; ts[n] = x[3] * 1e-6 } k = 1 }
    NR == 1 { next }
    { while (k <= n && $1 > ts[k]) { if (!have) exit 1; out(k); k++ } have = 1; for (j = 1; j <= NF; j++) p[j] = $j }
    END { if (k <= n) { print "model.sh: the pump record ends before its point " k > "/dev/stderr"; exit 1 } }
    function out(i) { printf "%s,%s,%d,%s,%.7g,%.7g,%.7g,%.7g\n", c, tc, code[i], fr[i], p[3], -p[4], p[5], p[6] }
  ' "$f" >> "$pcsv" || fail "pump record $f is short"
done
n=$(($(wc -l < "$pcsv") - 1))
np=$(echo $ptemps | wc -w)
[ "$n" = $((192 * np)) ] || fail "pump.csv has $n rows, $((192 * np)) expected"
awk -F, 'NR > 1 && !($5 > 0 && $6 > 0 && $7 > 0 && $8 > 0) {print "model.sh: pump row " NR " not positive: " $0 > "/dev/stderr"; bad = 1} END{exit bad}' "$pcsv" \
  || fail "a pump current is not positive"
read -r ir_lo ir_hi < <(awk -F, 'NR > 1 {r = ($5 + $7) / 2; if (lo == "" || r < lo) lo = r; if (r > hi) hi = r} END{print lo, hi}' "$pcsv")
awk -v a="$ir_lo" -v b="$ir_hi" -v c="$irp_lo" -v d="$irp_hi" 'BEGIN{exit !(a <= c && b >= d)}' \
  || fail "pump IR $ir_lo..$ir_hi A does not span the grid's IRP $irp_lo..$irp_hi A"

# ---- filter.csv, taps, comparators, time constants ----
fcsv=$fit/filter.csv
echo "corner,temp_c,r2_ohm,c1_f,c2_f,r3_ohm,c3_f" > "$fcsv"
for tc in -40 125; do
  awk -v tc="$tc" -v c="$corner" -v x=21e-15 '$1 == "FILTER" && $2 + 0 == tc + 0 { for (i = 3; i < NF; i += 2) v[$i] = $(i + 1) }
    END { n = split("r2 c1 c2 r3 c3", k, " "); for (i = 1; i <= n; i++) if (!(k[i] in v)) exit 1
          printf "%s,%s,%.6g,%.6g,%.6g,%.6g,%.6g\n", c, tc, v["r2"], v["c1"], v["c2"], v["r3"], v["c3"] + x }' \
    "$fdir/run.log" >> "$fcsv" || fail "no filter values at $tc C in $fdir/run.log"
done
val() { "$meas" value "$1" "$2" --at "$3" > "$fdir/v.txt" || fail "meas value $2 at $3 failed on $1"; fig "$fdir/v.txt" value; }
edge() { # FILE SIG LEVEL FROM TO [--fall]: first crossing
  "$meas" edges "$1" "$2" --level "$3" --from "$4" --to "$5" ${6:-} > "$fdir/e.txt" || fail "no $2 crossing of $3 V in $4..$5 ($1)"
  fig "$fdir/e.txt" edge_s
}
pre=$fdir/pre.dat; cmp=$fdir/cmp.dat
vl=$(val "$pre" 'v(vtap)' 1.45u); vmid=$(val "$pre" 'v(vtap)' 2.95u); vh=$(val "$pre" 'v(vtap)' 4.45u)
# precharge: C1's plate from 0.68 VDD down to VL, 10 % and 1 % of the step left
v0=$(calc "0.68 * $vddv")
t10=$(edge "$pre" 'v(xlpf.top1)' "$(calc "$vl + 0.1 * ($v0 - $vl)")" 0 1.4u --fall)
t01=$(edge "$pre" 'v(xlpf.top1)' "$(calc "$vl + 0.01 * ($v0 - $vl)")" 0 1.4u --fall)
tau_pre=$(calc "($t01 - $t10) / log(10)")
# comparators: the reference taps; delay from VCTRL crossing the tap to the output
hhi=$(val "$cmp" 'v(xwc.vhhi)' 0.5u); hlo=$(val "$cmp" 'v(xwc.vhlo)' 0.5u)
llo=$(val "$cmp" 'v(xwc.vllo)' 0.5u); lhi=$(val "$cmp" 'v(xwc.vlhi)' 0.5u)
d1=$(calc "$(edge "$cmp" above "$lev" 1u 4.5u) - $(edge "$cmp" 'v(vcin)' "$hhi" 1u 2.6u)")
d2=$(calc "$(edge "$cmp" above "$lev" 4.5u 8u --fall) - $(edge "$cmp" 'v(vcin)' "$hlo" 4.5u 6.1u --fall)")
d3=$(calc "$(edge "$cmp" below "$lev" 8u 11.5u) - $(edge "$cmp" 'v(vcin)' "$llo" 8u 9.6u --fall)")
d4=$(calc "$(edge "$cmp" below "$lev" 11.5u 14.5u --fall) - $(edge "$cmp" 'v(vcin)' "$lhi" 11.5u 13.1u)")
dmax=$(awk -v a="$d1" -v b="$d2" -v c="$d3" -v d="$d4" 'BEGIN{m = a; if (b > m) m = b; if (c > m) m = c; if (d > m) m = d; printf "%.4g", m}')
awk -v a="$d1" -v b="$d2" -v c="$d3" -v d="$d4" 'BEGIN{exit !(a > 0 && b > 0 && c > 0 && d > 0)}' \
  || fail "a comparator delay is not positive: $d1 $d2 $d3 $d4"
tau_fix=$(val "$fdir/ifix.dat" tau 1000)

# ---- PFD: reset width at 0 ps, offset from the charge against phase ----
: > "$ddir/charge.txt"
for ph in -20 0 20; do
  f=$ddir/pfd_$ph
  [ -s "$f" ] || fail "no waveform $f"
  va=$("$meas" value "$f" 'v(out)' --at 129n | sed -n 's/^value = //p')
  vb=$("$meas" value "$f" 'v(out)' --at 209n | sed -n 's/^value = //p')
  [ -n "$va" ] && [ -n "$vb" ] || fail "no v(out) in $f"
  echo "$ph $(calc "($vb - $va) * 100e-12 / 2 * 1e15")" >> "$ddir/charge.txt"
done
"$meas" fit "$ddir/charge.txt" > "$ddir/fit.txt" || fail "meas fit failed on $ddir/charge.txt"
slope=$(fig "$ddir/fit.txt" slope); off_ps=$(fig "$ddir/fit.txt" zero_x)
awk -v s="$slope" 'BEGIN{exit !(s > 0)}' || fail "charge falls with FB later ($ddir/charge.txt): sign"
f0=$ddir/pfd_0
ed() { "$meas" edges "$f0" "$1" --level "$lev" --from 45n ${2:-} | sed -n 's/^edge_s = //p'; }
rw=$(paste <(ed up) <(ed up --fall) <(ed dn) <(ed dn --fall) |
  awk 'NF == 4 { a = ($1 > $3) ? $1 : $3; b = ($2 < $4) ? $2 : $4; s += b - a; n++ } END { if (n < 2) exit 1; printf "%.4g", s / n }') \
  || fail "no UP and DN overlap in $f0"

# ---- params.txt ----
step_tau=8e-9
{
  echo "# ----------------------------------------------------------------------------"
  echo "# params.txt  Loop model fit at $corner (benches/model.sh)"
  echo "# ----------------------------------------------------------------------------"
  echo "corner $corner"
  echo "vdd_v $vddv"
  echo "temp_c $tcorner"
  echo "fref_hz $FREF"
  echo "# precharge taps, VTAP with PRE high (model_filter.sp)"
  echo "vl_v $vl"
  echo "vmid_v $vmid"
  echo "vh_v $vh"
  echo "# comparator references, the threshold ladder's taps (model_filter.sp)"
  echo "above_rise_v $hhi"
  echo "above_fall_v $hlo"
  echo "below_fall_v $llo"
  echo "below_rise_v $lhi"
  echo "# largest of four, VCTRL at 20 mV/us through the tap"
  echo "comp_delay_s $dmax"
  echo "# UP and DN overlap at 0 ps (model_pfd.sp)"
  echo "pfd_reset_s $rw"
  echo "# zero of the charge per cycle at -20, 0, +20 ps, trim 15"
  echo "pfd_offset_s $(calc "$off_ps * 1e-12")"
  echo "# C1's plate, 10 % to 1 % of a VH to VL step"
  echo "precharge_tau_s $tau_pre"
  echo "# MD, Rf, Cf, MF at the corner, small signal at 1 kHz"
  echo "vco_start_tau_s $tau_fix"
  echo "# stated: band steps at tt settle with 5-8 ns (doc/notes/model-fit.md, section 5)"
  echo "vco_step_tau_s $step_tau"
} > "$fit/params.txt"

# ---- log: where each figure comes from ----
log "vl_v vmid_v vh_v = $vl $vmid $vh  (VTAP at 1.45, 2.95, 4.45 us, $fdir/pre.dat)"
log "above_rise_v above_fall_v below_fall_v below_rise_v = $hhi $hlo $llo $lhi  (ladder taps, $fdir/cmp.dat)"
log "comparator delays above rise/fall, below rise/fall = $d1 $d2 $d3 $d4 s  ($fdir/cmp.dat)"
log "pfd_reset_s = $rw, pfd_offset_s = ${off_ps} ps, charge gain $slope fC/ps  ($ddir, IRP $irp_mid A)"
log "precharge_tau_s = $tau_pre  ($fdir/pre.dat), vco_start_tau_s = $tau_fix  ($fdir/ifix.dat)"
log "vco_step_tau_s = $step_tau  (stated constant, doc/notes/model-fit.md, section 5)"
for k in vco filter pump pfd; do echo "cpu_${k}_s = ${cpu_part[$k]}"; done
cpu_fit=$(calc "${cpu_part[vco]} + ${cpu_part[filter]} + ${cpu_part[pump]} + ${cpu_part[pfd]}")
log "fit directory: $fit"
echo "fit_cpu_s = $cpu_fit"

# ---- the loop model on the fit ----
[ -x "$loopsim" ] || fail "no $loopsim (make -C model): the fit is in $fit, the model did not run"
if [ $mode = model ]; then
  lt=$(mktemp "$top/loopsim.XXXXXX")
  ls_start=$SECONDS
  /usr/bin/time -f "%U %S" -o "$lt" "$loopsim" --fit "$fit" step full stair ramp sweep > "$top/loopsim.txt" 2> "$top/loopsim.err" \
    || { cat "$top/loopsim.err" >&2; fail "loopsim failed on $fit"; }
  # figures under the limits file's names: bench model's own, without the prefix
  sed -n 's/^model\.\([a-z0-9_]* = \)/\1/p' "$top/loopsim.txt" | grep -E '^[a-z0-9_]+ = ' || fail "loopsim printed no figure"
  grep '^case ' "$top/loopsim.txt" | sed 's/^/model.sh: worst /' >&2 || fail "loopsim named no case"
  cpu_ls=$(awk '{printf "%.2f", $1 + $2}' "$lt"); rm -f "$lt"
  log "loopsim: cpu $cpu_ls s, wall $((SECONDS - ls_start)) s"
  # the bring-up routines from cold on the same fit (doc/notes/bringup.md)
  [ -x "$bringup" ] || fail "no $bringup (make -C model bringup)"
  bt=$(mktemp "$top/bringup.XXXXXX")
  bu_start=$SECONDS
  /usr/bin/time -f "%U %S" -o "$bt" "$bringup" --fit "$fit" > "$top/bringup.txt" 2> "$top/bringup.err" \
    || { cat "$top/bringup.err" >&2; fail "bringup failed on $fit"; }
  sed -n 's/^model\.\(bringup_failures = [0-9][0-9]*\)$/\1/p' "$top/bringup.txt" | grep -E '^bringup_failures = ' \
    || fail "bringup printed no bringup_failures ($top/bringup.txt)"
  grep -E '^(bringup|case bringup)' "$top/bringup.txt" | sed 's/^/model.sh: /' >&2
  cpu_bu=$(awk '{printf "%.2f", $1 + $2}' "$bt"); rm -f "$bt"
  log "bringup: cpu $cpu_bu s, wall $((SECONDS - bu_start)) s ($top/bringup.txt)"
  # random jitter by source on the same fit, an estimate from simulated
  # sensitivities and device noise (benches/jitter.sh, doc/notes/jitter.md)
  FIT_DIR=$fit bash "$root/benches/jitter.sh" "$corner" "$top/jitter" > "$top/jitter.txt" \
    || fail "the jitter estimate failed (see $top/jitter)"
  fig "$top/jitter.txt" jitter_ps > /dev/null
  grep '^jitter_ps = ' "$top/jitter.txt"
  cpu_j=$(fig "$top/jitter.txt" cpu_s)
  echo "wall_s = $((SECONDS - t_start))"
  echo "cpu_s = $(calc "$cpu_fit + $cpu_ls + $cpu_bu + $cpu_j")"
  exit 0
fi

# ---- bench loop: the transistor loop, started by the band search on the
# fit, and the model's answer to its phase step (benches/loop.sh) ----
ltop=$top/loop
mkdir -p "$ltop"
FIT_DIR=$fit SIGNOFF_DIR=$ltop bash "$root/benches/loop.sh" "$corner" "$N" > "$ltop/figures.txt" \
  || fail "the transistor loop failed (see $ltop)"
grep -Ev '^(wall_s|cpu_s) = ' "$ltop/figures.txt"
cpu_loop=$(fig "$ltop/figures.txt" cpu_s)
echo "wall_s = $((SECONDS - t_start))"
echo "cpu_s = $(calc "$cpu_fit + $cpu_loop")"
