#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# vco_irp_probes.sh  Drain-current probes of vco_irp.sp, by nets
# ----------------------------------------------------------------------------
# usage: bash benches/vco_irp_probes.sh [NETLIST] > RUNDIR/vco_irp_probes.spice
# The devices of benches/vco_irp.sp's currents, found by their nets on the
# schematic or the extraction (its fingers summed): the N diode on vbn, the
# P diode on vbp, M1 (oa onto x), M1b (oa onto vbn), MNc3 (ic onto nc3).
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
netlist=${1:-${SIGNOFF_NETLIST:-$root/circuits/vco.spice}}
[ -f "$netlist" ] || { echo "vco_irp_probes.sh: no $netlist" >&2; exit 1; }
# shellcheck source=benches/vco_nets.sh
. "$root/benches/vco_nets.sh"
probe() { # VAR POL GATE NET1 NET2
  local e
  e=$(vco_id_sum "$netlist" "$2" "$3" "$4" "$5" xvco) \
    || { echo "vco_irp_probes.sh: no ${2}MOS gated by $3 on $4 and $5 in the vco of $netlist" >&2; exit 1; }
  echo "set $1 = \"$e\""
}
echo "* vco_irp_probes.spice (benches/vco_irp_probes.sh from $netlist)"
echo ".control"
probe i_mns n vbn vbn vss
probe i_mps p vbp vbp vdd
probe i_m1 p oa x '*'
probe i_m1b p oa vbn '*'
probe i_mnc3 n ic nc3 vss
echo ".endc"
