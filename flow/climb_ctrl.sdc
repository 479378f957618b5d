# ----------------------------------------------------------------------------
# climb_ctrl.sdc  Clocks, ports and crossings of climb_ctrl
# ----------------------------------------------------------------------------
source /opt/signoff/sdc.tcl
if {![info exists ::clock_tree_built]} { set ::clock_tree_built 0 }

# periods
set ref_period 40.0   ;# 25 MHz reference
# Feedback: the VCO's fastest output over every corner, band 0 at the
# comparator's top (VH), ff -40 C, is 1869.8 MHz (Notes: VCO, section 3,
# bench vco, schematic); the smallest N the registers accept is 16 (NDIV
# 16..32, N = 4P + S). 16 / 1869.8 MHz = 8.557 ns, taken down to 8.55.
set fb_period  8.55
# fb is the program counter's registered TC, high for one prescaler cycle:
# four VCO periods at N = 16, 2.14 ns.
set fb_high    2.13

# clocks
create_clock -name refclk -period $ref_period [get_ports refclk]
create_clock -name fb -period $fb_period -waveform [list 0 $fb_high] [get_ports fb]
set_clock_uncertainty -setup 0.20 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]
if {$::clock_tree_built} { set_propagated_clock [all_clocks] }

# derate, both corners
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -late  -net_delay  1.05

# port groups
set bus_inputs   [get_ports {addr[*] wdata[*] we}]
set async_inputs [get_ports {rst_n above below}]
set all_outs     [all_outputs]

# drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.020 $all_outs   ;# band switches' gates and 100 um of wire

# register port, on refclk
set outside [at_mean_arrival refclk]
set_input_delay  {*}$outside -max 8.0 $bus_inputs   ;# a fifth of the period outside
set_input_delay  {*}$outside -min 0.1 $bus_inputs   ;# the sender's least clock-to-output
set_output_delay {*}$outside -max 8.0 $all_outs     ;# a fifth for the analog's own wiring
set_output_delay {*}$outside -min 0.0 $all_outs

# Asynchronous inputs: rst_n asserts at once and is released through
# resetsync, above and below go to two-flop synchronisers. Each is launched
# at refclk's edge only so that its wire to the first flop is timed: it keeps
# a bound of a quarter period and no hold check.
set_input_delay 0.0 -clock refclk $async_inputs
set_max_delay 10.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# Feedback count, fb to refclk: Gray code sampled by two flops on refclk's
# falling edge. Bounding every bit to one fb period keeps the bits' skew
# under one count step, so a sample reads the old or the new count.
set_max_delay $fb_period -ignore_clock_latency -from [get_clocks fb] -to [get_clocks refclk]
set_false_path -hold -from [get_clocks fb] -to [get_clocks refclk]

# Feedback reset, refclk to fb: rstn & run clears the fb domain's resetsync
# at once and is released through its two flops. Bound to one fb period so
# the release reaches both flops within one fb edge.
set_max_delay $fb_period -ignore_clock_latency -from [get_clocks refclk] -to [get_clocks fb]
set_false_path -hold -from [get_clocks refclk] -to [get_clocks fb]
