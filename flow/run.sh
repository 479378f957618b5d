#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh  climb_ctrl through the stock OpenROAD flow
# ----------------------------------------------------------------------------
# usage: bash flow/run.sh, from the project's root
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
work=$root/build/flow
log=${SIGNOFF_DIR:-$work}/flow.log
fail() { echo "flow: $*" >&2; exit 1; }

# tools and inputs
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME names no ORFS flow"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
for tool in make openroad yosys; do
  command -v "$tool" >/dev/null || fail "$tool is missing"
done
libs=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
slow_lib=$libs/sky130_fd_sc_hd__ss_100C_1v60.lib
fast_lib=$libs/sky130_fd_sc_hd__ff_n40C_1v95.lib
rules=$FLOW_HOME/platforms/sky130hd/rcx_patterns.rules
for f in "$slow_lib" "$fast_lib" "$rules" flow/config.mk flow/climb_ctrl.sdc; do
  [ -f "$f" ] || fail "no $f"
done

# fresh work folder, no cache
rm -rf "$work"
mkdir -p "$work" "$(dirname "$log")"
t0=$(date +%s.%N)

# synthesis to the final report, two threads
stage=$work/logs/sky130hd/climb_ctrl/base
results=$work/results/sky130hd/climb_ctrl/base
reports=$work/reports/sky130hd/climb_ctrl/base
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" FLOW_ROOT="$root" \
  WORK_HOME="$work" NUM_CORES=2 "$stage/6_report.log" >"$work/make.log" 2>&1 \
  || { tail -n 40 "$work/make.log" >&2; fail "the flow stopped (build/flow/make.log)"; }
for f in "$results/6_final.odb" "$results/6_final.spef" "$reports/5_route_drc.rpt"; do
  [ -f "$f" ] || fail "the flow left no $f"
done

# each corner alone, with its own Liberty and RC
for corner in slow fast; do
  lib=$slow_lib rc=1.11
  [ "$corner" = fast ] && lib=$fast_lib rc=0.89
  CLIMB_ODB=$results/6_final.odb CLIMB_RULES=$rules CLIMB_RC=$rc CLIMB_LIB=$lib \
  CLIMB_SDC=$root/flow/climb_ctrl.sdc CLIMB_CORNER=$corner CLIMB_OUT=$work \
    openroad -no_init -no_splash -exit -threads 1 flow/report.tcl >"$work/sta-$corner.log" 2>&1 \
    || { tail -n 20 "$work/sta-$corner.log" >&2; fail "timing at $corner stopped"; }
done
# A warning while reading the design or the SDC (a name that matches
# nothing, a missing arc) makes the figures doubtful.
if grep -n -i '^\[warning\|^\[error\|^warning:\|^error:' "$work/sta-slow.log" "$work/sta-fast.log" >&2; then
  fail "the timing sessions warned (build/flow/sta-*.log)"
fi
figures=$(cat "$work/sta-slow.log" "$work/sta-fast.log" | grep -E '^[a-z_0-9]+ = -?[0-9.]+$' || true)
value() {
  local v
  v=$(sed -n "s/^$1 = \(-\{0,1\}[0-9.][0-9.]*\)\$/\1/p" <<<"$figures" | head -n 1)
  [ -n "$v" ] || fail "no figure $1 in the timing logs"
  echo "$v"
}

# constraints complete at each corner (check_setup)
for corner in slow fast; do
  [ "$(value setup_check_findings_$corner)" = 0 ] \
    || fail "check_setup finds unconstrained or unclocked paths at $corner (build/flow/$corner-setup.rpt)"
done

# routing DRC: one 'violation type' entry each
# The router's last count in its log must agree with the report.
drc=$(grep -c '^ *violation type:' "$reports/5_route_drc.rpt" || true)
if [ "$drc" = 0 ] && grep -q '[^[:space:]]' "$reports/5_route_drc.rpt"; then
  fail "unparsed routing DRC report $reports/5_route_drc.rpt"
fi
grep -q 'DRT-0198' "$stage/5_2_route.log" || fail "the detailed route log shows no completed routing"
drc_log=$(sed -n 's/^.*DRT-0199\] *Number of violations = \([0-9][0-9]*\)\.$/\1/p' "$stage/5_2_route.log" | tail -n 1)
[ -n "$drc_log" ] || fail "no violation count in the detailed route log"
[ "$drc_log" = "$drc" ] || fail "routing DRC: the report lists $drc, the router's log $drc_log"
antenna=$(value antenna_violations)
unrouted=$(value unrouted_nets)
violations=$((drc + antenna + unrouted))

# CPU of the flow's and this script's children, user + sys
times >"$work/times.txt"
cpu=$(awk 'NR == 2 {
  split($1, u, /[ms]/); split($2, s, /[ms]/);
  printf "%.1f", u[1] * 60 + u[2] + s[1] * 60 + s[2] }' "$work/times.txt")
wall=$(awk -v a="$t0" -v b="$(date +%s.%N)" 'BEGIN { printf "%.1f", b - a }')

# figures, each read before any is printed
lines="route_drc_violations = $drc
antenna_violations = $antenna
unrouted_nets = $unrouted
violations = $violations"
for name in setup_slack_slow_ns hold_slack_slow_ns setup_slack_fast_ns hold_slack_fast_ns \
            setup_check_findings_slow setup_check_findings_fast \
            slew_violations_slow cap_violations_slow slew_violations_fast cap_violations_fast \
            cells cell_area_um2 core_area_um2 area_um2 die_x_um die_y_um utilisation_pct; do
  v=$(value "$name")
  lines+=$'\n'"$name = $v"
done
lines+=$'\n'"wall_s = $wall"$'\n'"cpu_s = $cpu"
echo "$lines" >"$work/figures.txt"
cp "$work/figures.txt" "$log"
echo "$lines"
