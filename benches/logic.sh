#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# logic.sh  Icarus reset test of the control logic
# ----------------------------------------------------------------------------
# usage: bash benches/logic.sh [RTL_DIR [WORK_DIR]], from the project's root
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

# CPU time of this script's children, user + sys
times >"$work/times.txt"
cpu=$(awk 'NR == 2 {
  split($1, u, /[ms]/); split($2, s, /[ms]/);
  printf "%.2f", u[1] * 60 + u[2] + s[1] * 60 + s[2] }' "$work/times.txt")
wall=$(awk -v a="$t0" -v b="$(date +%s.%N)" 'BEGIN { printf "%.2f", b - a }')

echo "reset_unknown_outputs = $total"
echo "wall_s = $wall"
echo "cpu_s = $cpu"
