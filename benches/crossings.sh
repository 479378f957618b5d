#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# crossings.sh  Block benches at the process-temperature crossings
# ----------------------------------------------------------------------------
# usage: bash benches/crossings.sh [--judge] [BLOCK ...]   CROSSINGS="ss-cold ..."
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
fail() { echo "crossings: $*" >&2; exit 2; }
unset SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_TEMP SIGNOFF_DIR SIGNOFF_SEED SEED
for tool in build/bin/meas build/bin/loopcalc /usr/bin/time; do
  [ -x "$tool" ] || fail "no $tool (make tools)"
done
command -v ngspice > /dev/null || fail "no ngspice"

judge_only=0
[ "${1:-}" = --judge ] && { judge_only=1; shift; }
all_blocks="bias pfd cp lpf vco presc45 divider wcomp outbuf"
all_crossings="ss-cold ff-hot ss-rc-low ff-rc-high"
blocks=${*:-$all_blocks}
crossings=${CROSSINGS:-$all_crossings}

# devices, temperature, supply, passives
crossing() {
  case $1 in
    ss-cold)    echo "ss -40 1.71 high" ;;
    ff-hot)     echo "ff 125 1.71 low" ;;
    ss-rc-low)  echo "ss 125 1.71 low" ;;
    ff-rc-high) echo "ff -40 1.89 high" ;;
    *) fail "unknown crossing '$1' ($all_crossings)" ;;
  esac
}
for x in $crossings; do crossing "$x" > /dev/null; done
for b in $blocks; do
  case " $all_blocks " in *" $b "*) ;; *) fail "unknown block '$b' ($all_blocks)" ;; esac
done

# duty bench's first guess where the corner's own misses in three runs:
# band, VCTRL/VDD, gain, duty loop voltage
declare -A duty_point=([ff-hot]="12 0.464 2.1 1.03" [ff-rc-high]="2 0.478 2.15 0.99")

# figure NAME from FILE, "name = value" lines, last one
fig() { sed -n "s/^$1 = *\([^ ]*\).*/\1/p" "$2" 2> /dev/null | tail -n 1 || true; }

# one check: LABEL and an awk condition; a missing figure fails it
need() {
  if [[ $2 == *_missing* ]] || ! awk "BEGIN { exit !($2) }" 2> /dev/null; then
    works=0; why+="$1; "
  fi
}
# figures into shell variables, name_missing where absent
load() { # FILE NAME ...
  local f=$1 k v
  shift
  for k in "$@"; do
    v=$(fig "$k" "$f")
    printf -v "$k" '%s' "${v:-${k}_missing}"
    shown+="$k=${v:-none} "
  done
}

# bench with its CPU, user + sys of every child
bench() { # DIR COMMAND ...
  local dir=$1
  shift
  set +e
  /usr/bin/time -f "%U %S" -o "$dir/bench.time" "$@" > "$dir/bench.out" 2> "$dir/bench.err"
  echo $? > "$dir/bench.rc"
  set -e
  cpu=$(awk '$1 ~ /^[0-9.]+$/ { printf "%.0f", $1 + $2 }' "$dir/bench.time")
}

# judges: set shown, works, why
judge_bias() {
  local o=$dir/bench.out
  load "$o" ib_cmp_ua ir_cp_ua ir_vco_ua alpha ota_offset_mv power_uw startup_en_us startup_supply_us
  need "start from EN under 2 us" "$startup_en_us < 2"
  need "start from supply under 2 us" "$startup_supply_us < 2"
  need "V/R tap at VDD/2 within 0.5%" "$alpha > 0.4975 && $alpha < 0.5025"
  need "power under 0.4 mW" "$power_uw < 400"
  need "outputs on" "$ib_cmp_ua > 1 && $ir_cp_ua > 1 && $ir_vco_ua > 1"
}

judge_pfd() {
  local o=$dir/bench.out
  load "$o" reset_width_min_ps reset_width_max_ps gain gain_pm5ps charge_gain_fc_per_ps static_offset_ps charge_sign_wrong
  need "reset pulse 150-400 ps" "$reset_width_min_ps >= 150 && $reset_width_max_ps <= 400"
  need "linear to 5 ps" "$gain_pm5ps > 0.8 && $gain_pm5ps < 1.2"
  need "gain 0.9-1.1" "$gain > 0.9 && $gain < 1.1"
  need "charge slope positive" "$charge_gain_fc_per_ps > 0 && $charge_sign_wrong == 0"
  need "static offset within 50 ps" "$static_offset_ps > -50 && $static_offset_ps < 50"
}

judge_cp() {
  local o=$dir/bench.out
  load "$o" cp_mismatch_worst_pct cp_unit_ratio_min cp_unit_ratio_max compliance_margin_vh_mv compliance_margin_vl_mv settle_up_ns settle_dn_ns power_idle_uw_code31
  need "mismatch within 5% over VL..VH" "$cp_mismatch_worst_pct > -5 && $cp_mismatch_worst_pct < 5"
  need "Icp/IR within 2% of (code+1)/4" "$cp_unit_ratio_min > 0.98 && $cp_unit_ratio_max < 1.02"
  need "compliance beyond VH and VL" "$compliance_margin_vh_mv > 0 && $compliance_margin_vl_mv > 0"
}

judge_lpf() {
  local v=$dir/values/run.log p=$dir/precharge/run.log
  load "$v" r2_kohm c1_pf c2_pf r3_kohm c3_pf c1_c2 leak_in_vh_na leak_vc_vh_na leak_in_vl_na
  load "$p" err_max_mv tap_err_max_mv settle_max_ns drift_top1_h_na drift_top1_l_na
  need "every node within 5 mV of VTAP 0.5 us after a step" "$err_max_mv < 5"
  need "C1/C2 about 25" "$c1_c2 > 23 && $c1_c2 < 27"
  need "off-gate leakage under 10 nA" "$leak_in_vh_na < 10 && $leak_in_vh_na > -10 && $leak_in_vl_na < 10 && $leak_in_vl_na > -10"
}

judge_vco() {
  local o=$dir/bench.out
  load "$o" f_low_mhz f_high_mhz overlap_min_pct overlap_bound
  need "band 31 at VL at most 400 MHz" "$f_low_mhz <= 400"
  need "band 0 at VH at least 800 MHz" "$f_high_mhz >= 800"
  need "band overlap at least 3%" "$overlap_min_pct >= 3"
}

# need of the divider: 1.2 x band 0 at VH from this crossing's VCO run
vco_top() { fig f_high_mhz "build/run/xing-vco-$x/bench.out"; }

judge_presc45() {
  local o=$dir/bench.out top
  load "$o" fmax_mc0_ghz fmax_mc1_ghz
  top=$(vco_top)
  need_ghz=$(awk -v t="${top:-0}" 'BEGIN { if (t > 0) printf "%.3f", 1.2 * t / 1000 }')
  shown+="need_ghz=${need_ghz:-none} "
  need "VCO run at this crossing" "${need_ghz:-need_ghz_missing} > 0"
  need "counts to 1.2 x band 0 at VH" "$fmax_mc0_ghz >= ${need_ghz:-9} && $fmax_mc1_ghz >= ${need_ghz:-9}"
}

judge_divider() {
  local o=$dir/bench.out n bad over top
  divider_ok=$(fig divider_ok "$o")
  n=$(grep -c 'counts_ok = ' "$o" || true)
  bad=$(grep -c 'counts_ok = 0' "$o" || true)
  over=$(grep '^overspeed' "$o" | sed -n 's/.*f_mhz = \([0-9]*\).*overspeed_ok = \([01]\).*/\1:\2/p' | paste -sd ',')
  top=$(vco_top)
  shown+="divider_ok=${divider_ok:-none} cases=$n wrong=$bad overspeed_mhz_ok=${over:-none} "
  shown+="need_mhz=$(awk -v t="${top:-0}" 'BEGIN { if (t > 0) printf "%.0f", 1.2 * t; else print "none" }') "
  need "every count right, 31 <-> 32 clean" "${divider_ok:-divider_ok_missing} == 1 && $n == 6"
  need "N = 19 right at 1.4, 1.6 and 2.0 GHz" "$(grep -c 'overspeed_ok = 1' "$o" || true) == 3"
}

judge_wcomp() {
  local l=$dir/run.log
  load "$l" vh_up_v vh_dn_v vl_dn_v vl_up_v hyst_h_mv hyst_l_mv err_h_mv err_l_mv off_h_mv off_l_mv p_on_uw i_off_na
  need "hysteresis 10-30 mV" "$hyst_h_mv >= 10 && $hyst_h_mv <= 30 && $hyst_l_mv >= 10 && $hyst_l_mv <= 30"
  need "thresholds within 5 mV of 0.32 and 0.68 VDD" "$err_h_mv > -5 && $err_h_mv < 5 && $err_l_mv > -5 && $err_l_mv < 5"
}

judge_outbuf() {
  local o=$dir/bench.out
  load "$o" duty_min_pct duty_max_pct duty_pct tap_duty_pct f_mhz runs
  need "800 MHz reached" "$f_mhz > 792 && $f_mhz < 808"
  need "duty 45-55%" "$duty_min_pct >= 45 && $duty_max_pct <= 55"
}

# the block's bench into $dir
run_bench() { # BLOCK CORNER TEMP VDD PASSIVES
  local b=$1 corner=$2 temp=$3 vdd=$4
  export RC=$5
  case $b in
    bias)    bench "$dir" env RUN_DIR="$dir" bash benches/bias.sh "$corner" "$temp" "$vdd" ;;
    pfd)     bench "$dir" env RUN_DIR="$dir" bash benches/pfd.sh "$corner" "$temp" "$vdd" ;;
    cp)      bench "$dir" env RUN_DIR="$dir" bash benches/cp.sh "$corner" "$temp" "$vdd" ;;
    lpf)     mkdir -p "$dir/values" "$dir/precharge"
             bench "$dir" bash -c 'RUN_DIR=$1/values benches/run benches/lpf.sp "${@:2}" &&
               RUN_DIR=$1/precharge benches/run benches/lpf_pre.sp "${@:2}"' lpf "$dir" "$corner" "$temp" "$vdd" ;;
    vco)     bench "$dir" env SIGNOFF_DIR="$dir" bash benches/vco.sh "$corner" "$temp" "$vdd" ;;
    presc45) bench "$dir" env RUN_DIR="$dir" bash benches/presc45.sh "$corner" "$temp" "$vdd" ;;
    divider) bench "$dir" env RUN_DIR="$dir" bash benches/divider.sh "$corner" "$temp" "$vdd" ;;
    wcomp)   bench "$dir" env RUN_DIR="$dir" benches/run benches/wcomp.sp "$corner" "$temp" "$vdd" ;;
    outbuf)  bench "$dir" env SIGNOFF_DIR="$dir" ${duty_point[$x]:+DUTY_POINT="${duty_point[$x]}"} \
               bash benches/duty.sh "$corner" "$temp" "$vdd" ;;
  esac
  unset RC
}

# one block at one crossing
run_block() { # BLOCK CROSSING
  local b=$1 corner temp vdd passives status
  x=$2
  read -r corner temp vdd passives <<< "$(crossing "$x")"
  dir=$root/build/run/xing-$b-$x
  if [ "$judge_only" = 1 ]; then
    # figures of a finished run, read again
    [ -f "$dir/bench.rc" ] || fail "no finished run in $dir"
    cpu=$(awk '$1 ~ /^[0-9.]+$/ { printf "%.0f", $1 + $2 }' "$dir/bench.time")
  else
    rm -rf "$dir"
    mkdir -p "$dir"
    run_bench "$b" "$corner" "$temp" "$vdd" "$passives"
  fi
  shown=""; works=1; why=""
  "judge_$b"
  status=$(cat "$dir/bench.rc")
  # a bench that stopped short fails, whatever it printed
  if [ "$status" != 0 ]; then
    works=0
    why+="bench exit $status ($(tail -n 1 "$dir/bench.err" | cut -c1-120)); "
  fi
  {
    echo "block = $b"
    echo "crossing = $x"
    echo "devices = $corner"
    echo "temp_c = $temp"
    echo "vdd_v = $vdd"
    echo "passives = $passives"
    echo "figures = $shown"
    echo "works = $works"
    echo "why = $why"
    echo "cpu_s = $cpu"
    echo "exit = $status"
  } > "$dir/result.txt"
  printf '%-8s %-11s works=%s cpu_s=%-6s %s%s\n' "$b" "$x" "$works" "$cpu" "$shown" "${why:+ FAILS: $why}"
}

echo "crossings: $crossings; blocks: $blocks"
for x0 in $crossings; do
  for b in $blocks; do
    run_block "$b" "$x0"
  done
done

# summary of this call
bad=0; total=0
for x0 in $crossings; do
  for b in $blocks; do
    r=build/run/xing-$b-$x0/result.txt
    [ -f "$r" ] || { echo "crossings: no result for $b at $x0" >&2; bad=$((bad + 1)); continue; }
    total=$(awk -v a="$total" -v c="$(fig cpu_s "$r")" 'BEGIN { print a + c }')
    [ "$(fig works "$r")" = 1 ] || bad=$((bad + 1))
  done
done
echo "crossings: cpu_s = $total, not working: $bad"
[ "$bad" = 0 ]
