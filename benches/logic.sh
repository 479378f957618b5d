#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# logic.sh  Reset test and self-checking bench of the logic
# ----------------------------------------------------------------------------
# usage: bash benches/logic.sh [RTL_DIR [WORK_DIR]], from the project's root
# The bench builds from rtl/ only; another RTL_DIR runs the reset test alone.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
rtl=${1:-rtl}
work=${2:-${SIGNOFF_DIR:-build/run/rtl-logic}}
fail() { echo "logic: $*" >&2; exit 1; }

# tools and sources
for tool in iverilog vvp; do
  command -v "$tool" >/dev/null || fail "$tool is missing"
done
sources=($(ls "$rtl"/*.sv 2>/dev/null || true))
[ "${#sources[@]}" -gt 0 ] || fail "no sources in $rtl"
for f in tests/cases/reset_tb.sv tests/cases/vco_model.sv tests/cases/regbus.svh; do
  [ -f "$f" ] || fail "no $f"
done
mkdir -p "$work"
t0=$(date +%s.%N)

# compile
iverilog -g2012 -Wall -Wno-timescale -I tests/cases -o "$work/reset.vvp" -s reset_tb \
  tests/cases/vco_model.sv tests/cases/reset_tb.sv "${sources[@]}" >"$work/compile.log" 2>&1 \
  || { cat "$work/compile.log" >&2; fail "compile failed"; }

# two cases: fb running, fb stopped
# The bench stops itself past a cycle count ($fatal), which fails here.
: >"$work/unknown.txt"
for case in run stopped; do
  log=$work/reset-$case.log
  vvp -n "$work/reset.vvp" +case=$case >"$log" 2>&1 \
    || { tail -n 20 "$log" >&2; fail "case $case did not complete"; }
  n=$(sed -n 's/^reset_unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$log")
  [ -n "$n" ] || fail "case $case printed no count"
  grep -E '^(case|unknown output) ' "$log" || true
  names=$(awk '/^unknown output / { n++ } END { print n + 0 }' "$log")
  [ "$names" = "$n" ] || fail "case $case: count $n but $names bits named"
  awk '/^unknown output / { print $3 }' "$log" >>"$work/unknown.txt"
done
# output bits unknown in either case, each once
total=$(sort -u "$work/unknown.txt" | awk 'END { print NR }')

# the bench around the loop model, built from rtl/ as it stands
bench_failures=""
bench_checks=""
if [ "$rtl" = rtl ]; then
  fit=tests/cases/fit-tt
  [ -f "$fit/params.txt" ] || fail "no fit directory $fit"
  make -C model logic-bench >"$work/bench-make.log" 2>&1 \
    || { tail -n 30 "$work/bench-make.log" >&2; fail "the bench did not build"; }
  [ -x build/bin/logic_bench ] || fail "no build/bin/logic_bench"
  log=$work/bench.log
  build/bin/logic_bench --fit "$fit" >"$log" 2>&1 \
    || { tail -n 20 "$log" >&2; fail "the bench stopped"; }
  # every line a check or a total
  bad=$(grep -Ev '^check [a-z0-9_]+ (pass|fail): |^(failures|checks) = [0-9]+$|^bench_cpu_s = [0-9.]+$' "$log" | head -n 3 || true)
  [ -z "$bad" ] || fail "unparsed bench line: $bad"
  bench_failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$log")
  bench_checks=$(sed -n 's/^checks = \([0-9][0-9]*\)$/\1/p' "$log")
  [ -n "$bench_failures" ] && [ -n "$bench_checks" ] || fail "the bench printed no totals"
  listed=$(grep -c '^check ' "$log" || true)
  failed=$(grep -c '^check [a-z0-9_]* fail: ' "$log" || true)
  [ "$listed" = "$bench_checks" ] || fail "checks = $bench_checks but $listed listed"
  [ "$failed" = "$bench_failures" ] || fail "failures = $bench_failures but $failed listed"
  [ "$bench_checks" -gt 0 ] || fail "the bench made no check"
  grep '^check [a-z0-9_]* fail: ' "$log" || true
else
  echo "logic: the bench builds from rtl/, not $rtl; reset test only" >&2
fi

# CPU time of this script's children, user + sys
times >"$work/times.txt"
cpu=$(awk 'NR == 2 {
  split($1, u, /[ms]/); split($2, s, /[ms]/);
  printf "%.2f", u[1] * 60 + u[2] + s[1] * 60 + s[2] }' "$work/times.txt")
wall=$(awk -v a="$t0" -v b="$(date +%s.%N)" 'BEGIN { printf "%.2f", b - a }')

echo "reset_unknown_outputs = $total"
if [ -n "$bench_checks" ]; then
  echo "failures = $bench_failures"
  echo "checks = $bench_checks"
fi
echo "wall_s = $wall"
echo "cpu_s = $cpu"
