#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# duty.sh  Output duty cycle at 800 MHz into 1 pF
# ----------------------------------------------------------------------------
# usage: bash benches/duty.sh [tt|ss|ff [TEMP [VDD]]], from the project's root; SEED=n
#        bash benches/duty.sh tables CORNER RUNDIR   (the extraction's tables)
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
# shellcheck source=benches/vco_nets.sh
. "$root/benches/vco_nets.sh"
t_start=$(date +%s.%N)
mode=run
if [ "${1:-}" = tables ]; then mode=tables; shift; fi
corner=${SIGNOFF_CORNER:-${1:-tt}}
temp=${2:-}; vdd_set=${3:-}
[ $mode = run ] || { temp=""; vdd_set=""; }
meas=$root/build/bin/meas
fail() { echo "duty: $*" >&2; exit 1; }
[ -x "$meas" ] || fail "no $meas (make -C meas)"
netlist=${SIGNOFF_NETLIST:-}
if [ -z "$netlist" ]; then
  for c in bias vco outbuf; do [ -f "circuits/$c.spice" ] || fail "no circuits/$c.spice"; done
  netlist=circuits/vco.spice
fi
# schematic or extraction: plates by net, resistors by connection
vco_kind=$(vco_kind_of "$netlist") || fail "the vco in $netlist is neither the schematic nor an extraction"

# first guess per corner: band, VCTRL/VDD, d ln f / d (VCTRL/VDD), and
# the duty loop's settled control voltage
point_tt="9 0.496 1.93 1.024"
point_ss="1 0.499 1.66 1.066"
point_ff="18 0.500 2.13 0.947"
# settled ring at a minimum of na: VCO nodes, taps, buffer chain, sense,
# the off units' plates by bank (na, nb, nc) at units 1, 8 and 31
state_tt="na=0.0878 nb=1.1600 nc=1.2168 pa=1.7684 pb=1.3080 pc=1.7430 qa=0.0658 qb=-0.0007 qc=0.3575
  ta=1.7975 tb=0.9777 tc=-0.0037 td=1.8003 osc_o=0.0035 osc_d=-0.0037 clk=1.7979 n1=1.3149 n2=1.4092
  n3=-0.0109 s1=-0.0002 sa=1.0025 sb=0.8760
  plate_a=-0.108:-0.108:-0.118 plate_b=0.876:0.876:0.869 plate_c=0.935:0.935:0.920"
state_ss="na=0.1284 nb=1.1285 nc=1.1377 pa=1.6677 pb=1.2812 pc=1.6499 qa=0.0916 qb=-0.0008 qc=0.3031
  ta=1.7010 tb=1.1273 tc=-0.0013 td=1.7105 osc_o=0.0050 osc_d=-0.0106 clk=1.7079 n1=0.9174 n2=1.7222
  n3=-0.0008 s1=-0.0001 sa=0.8856 sb=0.8199
  plate_a=-0.114:-0.113:-0.126 plate_b=0.599:0.808:0.796 plate_c=0.596:0.819:0.802"
state_ff="na=0.0671 nb=1.2190 nc=1.2682 pa=1.8525 pb=1.3572 pc=1.8271 qa=0.0505 qb=0.0001 qc=0.4541
  ta=1.8896 tb=0.6270 tc=-0.0023 td=1.8903 osc_o=0.0015 osc_d=0.2070 clk=1.9026 n1=1.6737 n2=0.3190
  n3=0.2628 s1=-0.0005 sa=1.1571 sb=0.9736
  plate_a=-0.112:-0.112:-0.111 plate_b=0.947:0.947:0.948 plate_c=0.987:0.987:0.987"
# operating-point guess: the kit resistors' inner nodes, without which
# Newton fails and gmin stepping costs 6 s of a run. The bias's and the
# buffer's by name (schematics); the VCO's by connection (guess_vco_C):
# the rb node of a resistor whose first terminal is NET (else its second;
# a chain's inner nets take their neighbour's), as rb sits by its first
# terminal, a head resistance away
guess_tt="xb.xrl1.rb=1.7935 xb.xrl2.rb=1.6440 xb.xrl3.rb=1.4946 xb.xrl4.rb=1.3451 xb.xrl5.rb=1.1956
  xb.xrl6.rb=1.0462 xb.xrl7.rb=0.8967 xb.xrl8.rb=0.7472 xb.xrl9.rb=0.5978 xb.xrl10.rb=0.4483
  xb.xrl11.rb=0.2988 xb.xrl12.rb=0.1494 xb.xrr1.rb=0.8958 xb.xrr2.rb=0.7959 xb.xrr3.rb=0.6960
  xb.xrr4.rb=0.5962 xb.xrr5.rb=0.4963 xb.xrr6.rb=0.3965 xb.xrr7.rb=0.2966 xb.xrr8.rb=0.1967
  xb.xrr9.rb=0.0969 xb.xrs1.rb=0.0835 xb.xrs2.rb=0.0402 xb.xrz.rb=0.8988 xob.xrb.rb=1.7884
  xob.xrr1.rb=1.7939 xob.xrr2.rb=0.8904 xob.xrs1.rb=1.7625 xob.xrs2.rb=1.0041"
guess_vco_tt="x=0.8406 cz=0.8928 vdd=1.7853 s1=1.7853 s2=1.7853 s3=1.7853 ir=1.0573 vf=1.0573"
guess_ss="xb.xrl1.rb=1.7040 xb.xrl2.rb=1.5620 xb.xrl3.rb=1.4201 xb.xrl4.rb=1.2781 xb.xrl5.rb=1.1362
  xb.xrl6.rb=0.9942 xb.xrl7.rb=0.8523 xb.xrl8.rb=0.7104 xb.xrl9.rb=0.5684 xb.xrl10.rb=0.4265
  xb.xrl11.rb=0.2845 xb.xrl12.rb=0.1426 xb.xrr1.rb=0.8516 xb.xrr2.rb=0.7567 xb.xrr3.rb=0.6617
  xb.xrr4.rb=0.5668 xb.xrr5.rb=0.4719 xb.xrr6.rb=0.3770 xb.xrr7.rb=0.2821 xb.xrr8.rb=0.1872
  xb.xrr9.rb=0.0923 xb.xrs1.rb=0.1039 xb.xrs2.rb=0.0502 xb.xrz.rb=0.8542 xob.xrb.rb=1.6999
  xob.xrr1.rb=1.7046 xob.xrr2.rb=0.8462 xob.xrs1.rb=1.6734 xob.xrs2.rb=0.8884"
guess_vco_ss="x=0.8066 cz=0.8533 vdd=1.6969 s1=1.6969 s2=1.6969 s3=1.6969 ir=1.0642 vf=1.0642"
guess_ff="xb.xrl1.rb=1.8831 xb.xrl2.rb=1.7261 xb.xrl3.rb=1.5691 xb.xrl4.rb=1.4122 xb.xrl5.rb=1.2552
  xb.xrl6.rb=1.0982 xb.xrl7.rb=0.9412 xb.xrl8.rb=0.7843 xb.xrl9.rb=0.6273 xb.xrl10.rb=0.4703
  xb.xrl11.rb=0.3133 xb.xrl12.rb=0.1564 xb.xrr1.rb=0.9401 xb.xrr2.rb=0.8353 xb.xrr3.rb=0.7305
  xb.xrr4.rb=0.6256 xb.xrr5.rb=0.5208 xb.xrr6.rb=0.4160 xb.xrr7.rb=0.3112 xb.xrr8.rb=0.2063
  xb.xrr9.rb=0.1015 xb.xrs1.rb=0.0713 xb.xrs2.rb=0.0343 xb.xrz.rb=0.9434 xob.xrb.rb=1.8769
  xob.xrr1.rb=1.8834 xob.xrr2.rb=0.9384 xob.xrs1.rb=1.8636 xob.xrs2.rb=1.1392"
guess_vco_ff="x=0.8869 cz=0.9451 vdd=1.8736 s1=1.8736 s2=1.8736 s3=1.8736 ir=1.0473 vf=1.0473"
case $corner in
  tt) point=$point_tt; state=$state_tt; guess=$guess_tt; guess_vco=$guess_vco_tt ;;
  ss) point=$point_ss; state=$state_ss; guess=$guess_ss; guess_vco=$guess_vco_ss ;;
  ff) point=$point_ff; state=$state_ff; guess=$guess_ff; guess_vco=$guess_vco_ff ;;
  *) fail "unknown corner '$corner'" ;;
esac
# the extraction's own point and state where measured (benches/duty_ext.sh),
# else the schematic's, which a probe run corrects
own=1
if [ "$vco_kind" = extracted ] && [ $mode = run ]; then
  # shellcheck source=benches/duty_ext.sh
  . "$root/benches/duty_ext.sh"
  p_ext=point_${corner}_ext; s_ext=state_${corner}_ext
  if [ -n "${!p_ext:-}" ] && [ -n "${!s_ext:-}" ]; then point=${!p_ext}; state=${!s_ext}
  else
    # the band from the extraction's guide (benches/vco_guide.sh): the
    # highest whose guide at 0.5 VDD reaches 800 MHz, else band 0
    own=0
    # shellcheck source=benches/vco_guide.sh
    . "$root/benches/vco_guide.sh"
    gt=${SIGNOFF_TEMP:-${temp:-$("$root/benches/header" "$corner" | sed -n 's/^\.temp //p')}}
    read -r gb gf < <(for b in $(seq 31 -1 0); do echo "$b $(guide "$b" 0.5 "$corner" "$gt")"; done |
      awk '$2 >= 800e6 { print; f = 1; exit } { last = $0 } END { if (!f) print last }')
    [ -n "${gf:-}" ] || fail "no guide for the extraction at $corner"
    read -r _ _ g0 v0 <<< "$point"
    point="$gb $(awk -v f="$gf" -v g="$g0" 'BEGIN { x = 0.5 + log(800e6 / f) / g; if (x < 0.36) x = 0.36; if (x > 0.64) x = 0.64; printf "%.3f", x }') $g0 $v0"
    echo "duty: no extraction tables at $corner in benches/duty_ext.sh: the schematic's state, band and level from the guide ($point), with a probe" >&2
  fi
fi
# the VCO's resistors' rb guesses from their connections
vco_guess=$(vco_res "$netlist" | awk -v g="$guess_vco" '
  BEGIN { n = split(g, kv, " "); for (i = 1; i <= n; i++) { split(kv[i], p, "="); v[p[1]] = p[2] } }
  { m++; nm[m] = $1; a[m] = $2; b[m] = $3; md[m] = $4 }
  END {
    for (pass = 0; pass < m; pass++) for (i = 1; i <= m; i++) {
      if ((a[i] in v) && !(b[i] in v)) v[b[i]] = v[a[i]]
      if ((b[i] in v) && !(a[i] in v)) v[a[i]] = v[b[i]] }
    for (i = 1; i <= m; i++) {
      if (!(a[i] in v)) { print "duty: no guess for the resistor " nm[i] " on " a[i] " and " b[i] > "/dev/stderr"; exit 1 }
      printf "xvco.%s%s.rb=%s ", nm[i], (md[i] == "sky130_fd_pr__res_high_po") ? "" : ".x0", v[a[i]] }
    if (!m) exit 1 }') || fail "no guess for the VCO's resistors in $netlist"
guess+=" $vco_guess"
point=${DUTY_POINT:-$point}
read -r band frac gain vc0 <<< "$point"
[ -n "${vc0:-}" ] || fail "operating point '$point' needs band, VCTRL/VDD, gain and loop voltage"

target=800e6
tol=0.01          # frequency tolerance, fraction
step_band=1.0375  # frequency ratio of one band step
win_lo=0.34       # VCTRL/VDD kept inside the comparator window
win_hi=0.66
probe=1e-9        # frequency probe: 1-5 ns, three cycles
probe_span=4e-9
tol_probe=0.0025  # probe's error kept without a correction
settling=8e-9     # before the read window
span=10e-9        # read window: seven cycles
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

# the ring's state: VCO nodes, taps, buffer chain and loop, off plates
ring_nodes="na nb nc pa pb pc qa qb qc ta tb tc td"
buffer_nodes="n1 n2 n3 s1 sa sb vc da tail ref"
state_vectors() {
  local b=$1 k n out=""
  for n in $ring_nodes; do out+=" v(xvco.$n)"; done
  out+=" v(osc_o) v(osc_d) v(clk)"
  for n in $buffer_nodes; do out+=" v(xob.$n)"; done
  for n in a b c; do for k in $(seq $((b + 1)) 31); do out+=" v(xvco.$(vco_plate "$vco_kind" $n $k))"; done; done
  echo "$out"
}
# .ic lines from a state, off plates above band $2
ic_of() {
  local b=$2 kv k v u line=".ic"
  for kv in $1; do
    k=${kv%%=*}; v=${kv#*=}
    case $k in
      plate_a|plate_b|plate_c)
        # units 1-7 wide switches, 8-31 graded
        for u in $(seq $((b + 1)) 31); do
          line+=" v(xvco.$(vco_plate "$vco_kind" "${k#plate_}" "$u"))=$(awk -v r="$v" -v u="$u" 'BEGIN { split(r, p, ":")
            printf "%.4f", (u <= 8) ? p[1] + (p[2] - p[1]) * (u - 1) / 7 : p[2] + (p[3] - p[2]) * (u - 8) / 23 }')"
        done ;;
      xb[abc].b*|xb[abc]_b*) u=${k##*b}; [ "$u" -gt "$b" ] && line+=" v(xvco.$k)=$v" ;;
      osc_o|osc_d|clk) line+=" v($k)=$v" ;;
      n1|n2|n3|s1|sa|sb|vc|da|tail|ref) line+=" v(xob.$k)=$v" ;;
      *) line+=" v(xvco.$k)=$v" ;;
    esac
  done
  echo "$line" | fold -s -w 200 | sed '2,$s/^/+ /'
}
# state at the last minimum of na in a run's state.dat
state_from() {
  awk -v lo="$2" 'NR == 1 { for (i = 1; i <= NF; i++) name[i] = $i; next }
    { for (i = 1; i <= NF; i++) row[NR, i] = $i; n = NR }
    END {
      for (r = n - 1; r > 2; r--) if (row[r, 2] < lo && row[r, 2] <= row[r - 1, 2] && row[r, 2] <= row[r + 1, 2]) break
      if (r <= 2) exit 1
      for (i = 2; i <= NF; i++) {
        k = name[i]; gsub(/^v\(|\)$/, "", k)
        sub(/^(xvco|xob)\./, "", k); printf "%s=%.5f ", k, row[r, i]
      }
      print "" }' "$1"
}

# the extraction's tables from a finished run (its last runN folder):
# point (band, VCTRL/VDD, the corner's gain, the loop's vc), state at the
# last minimum of na, plates by bank at units 1, 8 and 31 (an on unit takes
# the nearest off unit above it); written into benches/duty_ext.sh
if [ $mode = tables ]; then
  src=${2:?usage: bash benches/duty.sh tables CORNER RUNDIR}
  [ "$vco_kind" = extracted ] || fail "tables: the vco in $netlist is not an extraction"
  last=$(ls -d "$src"/run[0-9]* 2>/dev/null | sort -V | tail -n 1)
  [ -n "$last" ] && [ -s "$last/state.dat" ] && [ -s "$last/duty.dat" ] || fail "tables: no finished run in $src"
  read -r tb tfr < <(sed -n '1s/.*(band \([0-9]*\), VCTRL \([0-9.]*\) VDD).*/\1 \2/p' "$last/duty.sp")
  [ -n "${tfr:-}" ] || fail "tables: no band and VCTRL in $last/duty.sp"
  vdd_v=$("$meas" value "$last/duty.dat" 'v(vdd)' --at 1n | sed -n 's/^value = //p')
  vc=$("$meas" mean "$last/duty.dat" 'v(xob.vc)' --from "$settling" | sed -n 's/^mean = //p')
  [ -n "$vdd_v" ] && [ -n "$vc" ] || fail "tables: no supply or loop level in $last/duty.dat"
  st=$(state_from "$last/state.dat" "$(awk -v v="$vdd_v" 'BEGIN { print 0.3 * v }')") || fail "tables: no minimum of na in $last/state.dat"
  read -r _ _ tgain _ <<< "$point"
  pl=""
  for n in a b c; do
    pv=""
    for u in 1 8 31; do
      w=$u; [ "$w" -gt "$tb" ] || w=$((tb + 1))
      [ "$w" -le 31 ] || fail "tables: band $tb leaves no unit off"
      x=$(printf '%s\n' $st | sed -n "s/^$(vco_plate "$vco_kind" $n $w)=//p")
      [ -n "$x" ] || fail "tables: no plate of unit $w in bank $n in $last/state.dat"
      pv+="${pv:+:}$(awk -v x="$x" 'BEGIN { printf "%.3f", x }')"
    done
    pl+=" plate_$n=$pv"
  done
  nodes=$(printf '%s\n' $st | awk -F= '$1 !~ /^xb[abc][._]b[0-9]+$/ && $1 != "vc" { printf "%s=%.4f ", $1, $2 }')
  f=$(sed -n 's/^freq_hz = //p' "$last/freq.txt")
  pt="$tb $tfr $tgain $(awk -v v="$vc" 'BEGIN { printf "%.3f", v }')"
  ext=$root/benches/duty_ext.sh
  # the other corners' tables kept, each as the file held it
  old=$([ -f "$ext" ] && . "$ext"; for c in tt ss ff; do
    [ "$c" != "$corner" ] || continue
    p=point_${c}_ext; q=state_${c}_ext; n=note_${c}_ext
    [ -n "${!p:-}" ] || continue
    echo "$p=\"${!p}\""
    echo "$n=\"${!n:-}\""
    echo "$q=\"$(echo ${!q} | fold -s -w 100 | sed '2,$s/^/  /')\""
  done)
  {
    echo "# ----------------------------------------------------------------------------"
    echo "# duty_ext.sh  Duty bench's start on the extracted VCO"
    echo "# ----------------------------------------------------------------------------"
    echo "# Generated by bash benches/duty.sh tables CORNER RUNDIR, a corner a call,"
    echo "# from a duty run on the extraction; do not edit. point: band, VCTRL/VDD,"
    echo "# gain d ln f / d (VCTRL/VDD) (the schematic's), the loop's vc; state at a"
    echo "# minimum of na, plates by bank at units 1, 8 and 31; note: the run read."
    [ -z "$old" ] || printf '%s\n' "$old"
    echo "point_${corner}_ext=\"$pt\""
    echo "note_${corner}_ext=\"$src, $(basename "$last"), $f Hz\""
    echo "state_${corner}_ext=\"$(echo $nodes$pl | fold -s -w 100 | sed '2,$s/^/  /')\""
  } > "$ext.new"
  mv "$ext.new" "$ext"
  cat "$ext"
  exit 0
fi

deck() {
  local dir=$1 b=$2 fr=$3 st=$4 tstop=$5 k tline=""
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
* ring started mid-cycle; bias and control from the operating point
$(ic_of "$st" "$b")
$(echo ".nodeset" $(for kv in $guess; do echo "v(${kv%%=*})=${kv#*=}"; done) | fold -s -w 200 | sed '2,$s/^/+ /')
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
.option method=trap klu
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(clk) v(osc_o) v(vdd) v(xob.vc) $(state_vectors "$b")
tran $tstep $tstop 0 $tstep
wrdata duty.dat v(clk) v(osc_o) v(vdd) v(xob.vc)
wrdata state.dat $(state_vectors "$b")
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
# one run: sets f (Hz), vdd_v, vc0 and the next run's state; folder $1,
# band $2, VCTRL/VDD $3, started from $state, window from $4 for $5
run_at() {
  local dir=$1
  mkdir -p "$dir"
  from=$4
  half=$(awk -v a="$from" -v w="$5" 'BEGIN { printf "%.4g", a + w / 2 }')
  deck "$dir" "$2" "$3" "$state" "$(awk -v a="$from" -v w="$5" 'BEGIN { printf "%.4g", a + w }')"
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
  vc0=$("$meas" mean "$dir/duty.dat" 'v(xob.vc)' --from "$from" | sed -n 's/^mean = //p')
  [ -n "$vc0" ] || fail "no loop voltage in $dir"
  # the next run goes on from this one's last cycle
  state=$(state_from "$dir/state.dat" "$(awk -v v="$vdd_v" 'BEGIN { print 0.3 * v }')") \
    || fail "no minimum of na in $dir/state.dat"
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

# next point after a run at band $1, VCTRL/VDD $2, f $3: the secant of
# two runs in one band, else the table's gain
correct() {
  local g=$gain
  if [ "$runs" -ge 2 ] && [ "$prev_b" = "$1" ]; then
    g=$(awk -v a="$prev_x" -v b="$2" -v fa="$prev_f" -v fb="$3" \
      'BEGIN { if (a == b || fa <= 0 || fb <= 0 || fa == fb) print ""; else printf "%.4f", log(fb / fa) / (b - a) }')
    awk -v g="${g:-0}" 'BEGIN { exit !(g > 0.2 && g < 5) }' || g=$gain
  fi
  np=$(next_point "$1" "$2" "$3" "$g") || fail "no band reaches 800 MHz (f = $3 Hz at band $1)"
  prev_b=$1; prev_x=$2; prev_f=$3
  read -r band frac <<< "$np"
}

inwin "$frac" || fail "VCTRL/VDD $frac outside $win_lo..$win_hi"
state=${DUTY_STATE:-$state}" vc=$vc0"
prev_b=""; prev_x=""; prev_f=""
# frequency probe from the settled ring where the table's point is not
# the corner's own (mismatch, crossings), then full runs on from it
if [ "$own" = 0 ] || [ -n "${SEED:-}${SIGNOFF_SEED:-}$temp$vdd_set${DUTY_POINT:-}${RC:-}" ]; then
  run_at "$top/run1" "$band" "$frac" "$probe" "$probe_span"
  tol_run=$tol; tol=$tol_probe
  near "$f" || correct "$band" "$frac" "$f"
  tol=$tol_run
fi
while :; do
  dir=$top/run$((runs + 1))
  run_at "$dir" "$band" "$frac" "$settling" "$span"
  near "$f" && break
  [ "$runs" -lt 4 ] || fail "800 MHz not reached within 1% in 4 runs (last $f Hz)"
  correct "$band" "$frac" "$f"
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
# a duty loop still on its way: on at the same point from the last
# cycle, up to four runs more
more=0
while ! settled; do
  [ "$more" -lt 4 ] || fail "duty still moving after four runs more: $da% then $db% over the window's halves"
  more=$((more + 1))
  echo "duty: still moving, $da% then $db% over the window's halves: on from the last cycle" >&2
  dir=$top/run$((runs + 1))
  run_at "$dir" "$band" "$frac" "$settling" "$span"
  near "$f" || fail "the run again at band $band, VCTRL/VDD $frac left 800 MHz by over 1% ($f Hz)"
  read_duty
done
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
