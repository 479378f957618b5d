# ----------------------------------------------------------------------------
# report.tcl  Routed climb_ctrl at one corner: slack, violations, cells
# ----------------------------------------------------------------------------
# env: CLIMB_ODB, CLIMB_RULES, CLIMB_RC, CLIMB_LIB, CLIMB_SDC, CLIMB_CORNER, CLIMB_OUT
proc fail {message} {
    puts stderr "report: $message"
    exit 1
}
foreach name {CLIMB_ODB CLIMB_RULES CLIMB_RC CLIMB_LIB CLIMB_SDC CLIMB_CORNER CLIMB_OUT} {
    if {![info exists ::env($name)]} { fail "$name is not set" }
}
foreach name {CLIMB_ODB CLIMB_RULES CLIMB_LIB CLIMB_SDC} {
    if {![file readable $::env($name)]} { fail "no file $::env($name)" }
}
set corner $::env(CLIMB_CORNER)
set out    $::env(CLIMB_OUT)

# one corner alone
read_liberty $::env(CLIMB_LIB)
read_db $::env(CLIMB_ODB)

# The flow's one set of rules, scaled 11 % up (slow) or down (fast): the
# kit's RC corners lie about that far from nominal.
set rc $::env(CLIMB_RC)
if {![string is double -strict $rc] || $rc < 0.8 || $rc > 1.2} { fail "RC factor $rc" }
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(CLIMB_RULES)
adjust_rc -res_factor $rc -cc_factor $rc -gndc_factor $rc
write_spef $out/$corner.spef
read_spef $out/$corner.spef
set sta_recovery_removal_checks_enabled 1
set ::clock_tree_built 1
source $::env(CLIMB_SDC)

# constraints as read
sta::redirect_file_begin $out/$corner-setup.rpt
check_setup -verbose
sta::redirect_file_end
sta::redirect_file_begin $out/$corner-paths.rpt
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -digits 3
report_checks -path_delay max -from [get_clocks fb] -to [get_clocks refclk] -digits 3
report_checks -path_delay max -from [get_clocks refclk] -to [get_clocks fb] -digits 3
report_checks -path_delay max -from [get_ports {rst_n above below}] -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
sta::redirect_file_end

# check_setup's findings, one line each
set findings 0
set file [open $out/$corner-setup.rpt]
foreach line [split [read $file] "\n"] {
    if {[regexp {^Warning|^Error|unconstrained|no clock|combinational loop} $line]} { incr findings }
}
close $file
puts "setup_check_findings_$corner = $findings"

# worst slack, ns
# An infinite slack means nothing was timed: that is a failure.
foreach {side name} {max setup min hold} {
    set slack [sta::time_sta_ui [sta::worst_slack_cmd $side]]
    if {![string is double -strict $slack] || abs($slack) > 1e6} {
        fail "$corner $name slack is not a number: $slack"
    }
    puts [format "%s_slack_%s_ns = %.4f" $name $corner $slack]
}

# electrical limits
set slew_count [sta::max_slew_violation_count]
set cap_count  [sta::max_capacitance_violation_count]
puts "slew_violations_$corner = $slew_count"
puts "cap_violations_$corner = $cap_count"

# layout figures, once
if {$corner ne "slow"} { exit 0 }
set block [ord::get_db_block]

# unrouted signal nets: two pins or more and no wire
set unrouted 0
foreach net [$block getNets] {
    if {[$net isSpecial]} continue
    if {[$net getSigType] in {POWER GROUND}} continue
    set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$pins < 2} continue
    if {[$net getWire] eq "NULL"} {
        incr unrouted
        puts stderr "unrouted: [$net getName]"
    }
}
puts "unrouted_nets = $unrouted"

# antenna
set antenna [check_antennas -report_file $out/antenna.rpt]
if {![string is integer -strict $antenna]} { fail "check_antennas gave $antenna" }
puts "antenna_violations = $antenna"

# cells and area, physical-only cells aside
set cells 0
set cell_area 0.0
set dbu [$block getDbUnitsPerMicron]
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master getType] ne "CORE"} continue
    incr cells
    set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
}
set die [$block getDieArea]
set die_area [expr {double([$die dx]) * [$die dy] / $dbu / $dbu}]
set core [$block getCoreArea]
set core_area [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]
puts "cells = $cells"
puts [format "cell_area_um2 = %.1f" $cell_area]
puts [format "core_area_um2 = %.1f" $core_area]
puts [format "area_um2 = %.1f" $die_area]
puts [format "die_x_um = %.2f" [expr {double([$die dx]) / $dbu}]]
puts [format "die_y_um = %.2f" [expr {double([$die dy]) / $dbu}]]
puts [format "utilisation_pct = %.1f" [expr {100.0 * $cell_area / $core_area}]]
