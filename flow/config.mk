# ----------------------------------------------------------------------------
# config.mk  climb_ctrl on sky130hd, stock ORFS settings
# ----------------------------------------------------------------------------
# FLOW_ROOT: the project's root, set by flow/run.sh

# design
export DESIGN_NAME        = climb_ctrl
export DESIGN_NICKNAME    = climb_ctrl
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(sort $(wildcard $(FLOW_ROOT)/rtl/*.sv))
export SDC_FILE           = $(FLOW_ROOT)/flow/climb_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# ABC's target: the feedback clock, the faster of the two
export ABC_CLOCK_PERIOD_IN_PS = 8550

# corners
# ss 100 C 1.60 V and ff -40 C 1.95 V bracket 1.71-1.89 V, -40..125 C.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export CORE_UTILIZATION  = 55
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 4
export PLACE_DENSITY     = 0.65

# timing repair
# The tree's latency moves the port budgets, so repair after it, with
# the SDC sourced again (flow/post_cts.tcl).
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_ROOT)/flow/post_cts.tcl
export CLIMB_SDC              = $(SDC_FILE)
export SETUP_SLACK_MARGIN     = 0.10
export HOLD_SLACK_MARGIN      = 0.10
export TNS_END_PERCENT        = 100
