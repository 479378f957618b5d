# ----------------------------------------------------------------------------
# vco_nets.sh  VCO devices and nets found by connection
# ----------------------------------------------------------------------------
# sourced by the benches that hold the VCO. The netlist is the schematic
# (circuits/vco.spice, its banks as vco_bank instances) or the extraction
# (flat, devices renumbered, x1/n become x1_n): devices are found by their
# nets, never by their names. Each function fails on a netlist it can't read.

# the vco subcircuit's element lines, continuations joined, lower case
vco_lines() { # NETLIST
  awk 'tolower($1) == ".subckt" && tolower($2) == "vco" { on = 1; next }
    !on { next }
    /^\+/ { held = held " " substr($0, 2); next }
    { if (held != "") print tolower(held); held = "" }
    tolower($1) == ".ends" { done = 1; exit }
    /^[*$]/ || NF == 0 { next }
    { held = $0 }
    END { exit !done }' "$1"
}

# schematic (three vco_bank instances) or extracted (all 93 plate nets)
vco_kind_of() { # NETLIST
  vco_lines "$1" | awk '
    $1 ~ /^x/ { for (i = 2; i <= NF; i++) if ($i !~ /=/) last = $i; if (last == "vco_bank") s++
                for (i = 2; i <= NF; i++) if ($i ~ /^xb[abc]_b([1-9]|[12][0-9]|3[01])$/) p[$i] = 1 }
    END { for (k in p) e++
          if (s == 3 && !e) print "schematic"; else if (!s && e == 93) print "extracted"; else exit 1 }'
}

# an off unit's plate, the net below its MIM: bank a|b|c, unit 1..31
vco_plate() { # KIND BANK UNIT
  case $1 in schematic) echo "xb$2.b$3" ;; extracted) echo "xb$2_b$3" ;; *) return 1 ;; esac
}

# MOS devices by connection: POL n|p, the gate's net and the channel's two
# nets (either order: Magic swaps drain and source); "*" for any net
vco_mos() { # NETLIST POL GATE NET1 NET2
  vco_lines "$1" | awk -v p="$2" -v g="$3" -v a="$4" -v b="$5" '
    function is(n, w) { return w == "*" || n == w }
    $1 ~ /^x/ && $6 ~ ("^sky130_fd_pr__" p "fet_") && $3 == g &&
      ((is($2, a) && is($4, b)) || (is($4, a) && is($2, b))) { print $1, $6, (is($2, a) ? 1 : -1) }'
}

# ngspice's channel current of each such device, summed: an expression
# (id is the channel's, of either orientation: a finger drawn with drain
# and source swapped counts the same)
vco_id_sum() { # NETLIST POL GATE NET1 NET2 PATH
  vco_mos "$1" "$2" "$3" "$4" "$5" | awk -v x="$6" '
    { s = s (n++ ? " + " : "") "@m." x "." $1 ".m" $2 "[id]" }
    END { if (!n) exit 1; print "(" s ")" }'
}

# kit resistors: name, first and second terminal
vco_res() { # NETLIST
  vco_lines "$1" | awk '$1 ~ /^x/ && $5 ~ /^sky130_fd_pr__res_/ { print $1, $2, $3, $5 }'
}
