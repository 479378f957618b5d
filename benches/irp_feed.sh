#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# irp_feed.sh  The VCO's IRP stage as a bench subcircuit
# ----------------------------------------------------------------------------
# usage: bash benches/irp_feed.sh [NETLIST] > DIR/irp_feed.spice
# Benches that feed the pump without the ring sink the replica's current at PS;
# the diode and its one-unit copy are read from the VCO itself (its
# devices; an extraction's wiring capacitance is left out).
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
netlist=${1:-${SIGNOFF_NETLIST:-$root/circuits/vco.spice}}
[ -f "$netlist" ] || { echo "irp_feed.sh: no $netlist" >&2; exit 1; }
# the PMOS gated by ps from VDD: its diode (drain ps) and copy (drain IRP),
# found by their nets on the schematic or the extraction
lines=$(awk 'tolower($1) == ".subckt" && tolower($2) == "vco" { on = 1; next }
  on && tolower($1) == ".ends" { exit }
  on && tolower($6) ~ /^sky130_fd_pr__pfet_/ && tolower($3) == "ps" {
    d = tolower($2); s = tolower($4)
    if ((d == "vdd" && (s == "ps" || s == "irp")) || (s == "vdd" && (d == "ps" || d == "irp"))) print }' "$netlist")
nd=$(printf '%s\n' "$lines" | awk 'tolower($2) == "ps" || tolower($4) == "ps"' | grep -c . || true)
no=$(printf '%s\n' "$lines" | awk 'tolower($2) == "irp" || tolower($4) == "irp"' | grep -c . || true)
[ "$nd" -ge 1 ] && [ "$no" -ge 1 ] \
  || { echo "irp_feed.sh: no PMOS diode on ps and copy to IRP from VDD in the vco of $netlist" >&2; exit 1; }
echo "* irp_feed.spice (benches/irp_feed.sh from $netlist): the VCO's IRP stage"
echo ".subckt irp_feed VDD ps IRP"
# the copy's drain on irp_s, sensed by Virp into IRP: i(v.X.virp)
printf '%s\n' "$lines" | awk '{ for (i = 2; i <= 4; i += 2) if (tolower($i) == "irp") $i = "irp_s"; print }'
echo "Virp irp_s IRP 0"
echo ".ends"
