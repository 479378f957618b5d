#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# irp_feed.sh  The VCO's IRP stage as a bench subcircuit
# ----------------------------------------------------------------------------
# usage: bash benches/irp_feed.sh [NETLIST] > DIR/irp_feed.spice
# Benches that feed the pump without the ring sink the replica's current at PS;
# the diode and its one-unit copy are read from the VCO itself.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
netlist=${1:-${SIGNOFF_NETLIST:-$root/circuits/vco.spice}}
[ -f "$netlist" ] || { echo "irp_feed.sh: no $netlist" >&2; exit 1; }
lines=$(awk 'tolower($1) == ".subckt" && tolower($2) == "vco" { on = 1; next }
  on && tolower($1) == ".ends" { exit }
  on && (toupper($1) == "XMPL" || toupper($1) == "XMIRP") { print }' "$netlist")
[ "$(printf '%s\n' "$lines" | grep -c .)" = 2 ] \
  || { echo "irp_feed.sh: no XMPL and XMIRP in the vco of $netlist" >&2; exit 1; }
echo "* irp_feed.spice (benches/irp_feed.sh from $netlist): the VCO's IRP stage"
echo ".subckt irp_feed VDD ps IRP"
printf '%s\n' "$lines"
echo ".ends"
