# ----------------------------------------------------------------------------
# post_cts.tcl  Port budgets on the built tree, then repair
# ----------------------------------------------------------------------------
# SDC_FILE is unset by now; the flow passes the path as CLIMB_SDC.
set ::clock_tree_built 1
source $::env(CLIMB_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
