#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# merge_fingers.sh  Tests of tools/merge_fingers.py
# ----------------------------------------------------------------------------
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
tmp=$(mktemp -d); trap 'rm -rf "$tmp"' EXIT
fail() { echo "merge_fingers test: $*" >&2; exit 1; }
python3 "$root/tools/merge_fingers.py" "$root/tests/cases/merge_fingers.spice" "$tmp/out.spice" >/dev/null
out=$tmp/out.spice
# two fingers, drain and source swapped: one device (diffusions in name
# order, VSS before a), each finger's areas with its own diffusion, averaged
grep -q '^XM1 VSS g a VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=5 as=0.2 ps=2 w=1 l=0.15 mult=2 m=2$' "$out" \
  || fail "the two w=1 fingers are not one m=2 device with ad 0.5, as 0.2"
# other width, continuation line: alone, no m
grep -q '^XM2 VSS g a VSS sky130_fd_pr__nfet_01v8 ad=0.4 pd=4 as=0.2 ps=2 w=2 l=0.15$' "$out" || fail "the w=2 device is not kept alone"
grep -q '^XM3 VDD a b VDD sky130_fd_pr__pfet_01v8 .* w=1 l=0.15$' "$out" || fail "the continued PMOS line is lost"
# MIMs: m, no mult; resistor and capacitor kept
grep -q '^XC4 a b sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2$' "$out" || fail "the MIM pair is not one m=2 unit"
grep -q '^X6 a b VSS sky130_fd_pr__res_high_po_0p35 l=3.5$' "$out" || fail "the resistor is not kept"
grep -q '^C0 a VSS 1.5e-15$' "$out" || fail "the capacitor is not kept"
[ "$(grep -c '^X' "$out")" = 5 ] || fail "$(grep -c '^X' "$out") instances, 5 expected"
# a garbled parameter, a missing file: fail
sed 's/w=2 l=0.15/w=2 l 0.15/' "$root/tests/cases/merge_fingers.spice" > "$tmp/bad.spice"
! python3 "$root/tools/merge_fingers.py" "$tmp/bad.spice" "$tmp/o2.spice" 2>/dev/null || fail "a garbled parameter passed"
! python3 "$root/tools/merge_fingers.py" "$tmp/none.spice" "$tmp/o3.spice" 2>/dev/null || fail "a missing file passed"
echo "merge_fingers test: 9 checks passed"
