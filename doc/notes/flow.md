# Notes: control logic through the stock OpenROAD flow

climb_ctrl (rtl/, top `climb_ctrl`) is taken from SystemVerilog to a routed
sky130hd block by the kit's stock OpenROAD-flow-scripts, unchanged, under
one short script. Every figure here is from that flow (Yosys with its slang
front end, OpenROAD, OpenRCX extraction of the routed block) and OpenSTA; no
figure comes from sign-off's own layout checks.

## 1. Flow

`bash flow/run.sh` (or `make flow`, which adds the layout picture) runs the
stock flow's `make` at $FLOW_HOME with `DESIGN_CONFIG=flow/config.mk`,
`WORK_HOME=build/flow` and two threads (`NUM_CORES=2`), from synthesis to
the final report. It empties build/flow first, so nothing carries over
between runs. Then it opens the routed block once for each corner, with
that corner's Liberty alone, parasitics extracted again at that corner's
RC (section 4) and the committed SDC (`flow/report.tcl`), and prints the
figures as `name = number` lines.

| file | holds |
|---|---|
| flow/run.sh | the flow, the two timing sessions, the figures |
| flow/config.mk | design, corners, floorplan and repair settings |
| flow/climb_ctrl.sdc | clocks, ports, crossings, derate |
| flow/post_cts.tcl | port budgets on the built tree, then timing repair |
| flow/report.tcl | one corner: slack, check_setup, antenna, unrouted nets, cells, area |
| flow/layout.tcl | the routed block as a PNG (doc/plots/flow_layout.png) |

The script fails, and prints no figure, when a step of the flow stops, a
result file is missing, a figure is absent from the timing logs, a timing
session warns (a name in the SDC that matches nothing, for one), check_setup
finds an unconstrained endpoint or an input without a delay, a slack is
infinite (nothing timed), or the routing DRC report disagrees with the
router's own last count.

| figure | source |
|---|---|
| violations | route_drc_violations + antenna_violations + unrouted_nets |
| route_drc_violations | entries of the detailed router's report (5_route_drc.rpt), equal to its log's last count |
| antenna_violations | `check_antennas` on the routed block |
| unrouted_nets | signal nets with two pins or more and no wire |
| setup_slack_CORNER_ns, hold_slack_CORNER_ns | OpenSTA's worst slack at that corner alone; setup includes recovery, hold includes removal |
| cells, cell_area_um2 | standard cells less fill, tap and other physical-only cells |
| area_um2 | the die (the block's footprint) |
| wall_s, cpu_s | the whole script, its children's user and system time |

## 2. Constraints

Two clocks enter at ports. Every other port is timed against the reference,
or is asynchronous and bounded.

| clock | period | source of the figure |
|---|---|---|
| refclk | 40 ns | the 25 MHz reference |
| fb | 8.55 ns, high 2.13 ns | the feedback at its highest rate over every corner |

The feedback clock's rate is the VCO's fastest output, band 0 at the top
of the comparator window (VH) at ff and -40 C, 1869.8 MHz (Notes: VCO,
section 3, bench `vco`, schematic), divided by the smallest N that the
registers accept, 16 (NDIV is 16 to 32, N = 4P + S). 16 / 1869.8 MHz is
8.557 ns, taken down to 8.55 ns. fb is the program counter's registered
terminal count, high for one prescaler cycle, which is four VCO periods
(2.14 ns) at N = 16. The counter has margin above that rate too (section 5),
so a ring pushed past VH in a transient is still counted.

| ports | constraint | reason |
|---|---|---|
| addr, wdata, we | input delay 8.0 ns max, 0.1 ns min, on refclk | register port of the tile, a fifth of the period |
| all outputs | output delay 8.0 ns max, 0.0 ns min, on refclk; 20 fF load | analog controls settle within a fifth of the period; band switches' gates and about 100 um of wire |
| all inputs | driven by sky130_fd_sc_hd__buf_4 | clocks too |
| rst_n, above, below | input delay 0 on refclk, max delay 10 ns ignoring clock latency, no hold check | asynchronous; only their wire to the first flip-flop is bounded |

Port delays count from the mean clock arrival at the registers: the SDC
takes `-reference_pin` from sign-off's SDC procedure (`at_mean_arrival`, sourced
from /opt/signoff/sdc.tcl) once the tree is built, and plain `-clock`
before it. After clock tree synthesis the flow sources the SDC again with
`::clock_tree_built` set, then repairs timing and legalises
(`SKIP_CTS_REPAIR_TIMING = 1`, `POST_CTS_TCL = flow/post_cts.tcl`). The
SDC's path reaches the hook as `CLIMB_SDC`, because the flow unsets
`SDC_FILE` by then.

The two crossings are constrained as the RTL builds them. Neither is a
false path.

| crossing | constraint | reason |
|---|---|---|
| fb to refclk: the Gray count into two flip-flops on refclk's falling edge | max delay 8.55 ns (one fb period) ignoring clock latency; hold not checked | one Gray bit moves per fb edge; with every bit's delay under one fb period, the bits' skew stays under one count step, so a sample reads the old or the new count |
| refclk to fb: rstn and run clear the fb domain's reset synchroniser | max delay 8.55 ns ignoring clock latency; hold not checked | asserted at once, released through the synchroniser's two flip-flops; the release reaches both within one fb period |

Clock uncertainty is 0.20 ns for setup and 0.05 ns for hold on both
clocks. The flow repairs with 0.10 ns of setup and hold margin
(`SETUP_SLACK_MARGIN`, `HOLD_SLACK_MARGIN`).

## 3. Floorplan

| setting | value | reason |
|---|---|---|
| CORE_UTILIZATION | 55 % | cells fill the core; at 40 % the placer left a quarter of it empty |
| PLACE_DENSITY | 0.65 | a little above the utilisation left after repair and taps |
| CORE_ASPECT_RATIO | 1 | pins on all four sides |
| CORE_MARGIN | 4 um | the power ring's room |
| pins, grid, taps | the platform's defaults | met2 and met3 pins, the platform's grid |

The die is 216.7 um square. The first floorplan, 40 % and 0.60, gave a die
of 252.8 um square with the same slacks and no violation (build/flow of a
run on commit 3578513); the denser one is kept.

![routed climb_ctrl](../plots/flow_layout.png)

The picture is the routed block of the run in section 5, drawn by the
second half of `make flow` (flow/layout.tcl, then 32 colours by
ImageMagick's convert), with the power nets hidden.

## 4. Corners and derate

The flow repairs and times two Liberty corners together (`CORNERS = slow
fast`). The figures come from one corner at a time, each in its own
session, so no clock's latency mixes the corners.

| corner | Liberty | covers |
|---|---|---|
| slow | sky130_fd_sc_hd__ss_100C_1v60 | 1.71 V at 125 C: the kit has no 125 C view, and 1.60 V is slower than 1.71 V by more than 100 to 125 C adds |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 | 1.89 V at -40 C |

`set_timing_derate` is 0.95 early and 1.05 late, on cells and nets, at
both corners. The flow has one set of extraction rules (the platform's
rcx_patterns.rules, nominal). For the figures, each corner's session
extracts the routed block with those rules and scales every resistance and
capacitance by 1.11 at the slow corner and 0.89 at the fast one
(`adjust_rc`), because the kit's RC corners lie about 11 % from nominal.
The net derate comes on top. Against the nominal extraction this moves the
slow corner's setup slack from 2.316 to 2.277 ns and leaves the fast
corner's hold slack at 0.108 ns. Recovery and removal checks are on.

## 5. Results

Run: `signoff sim signoff/climb.toml flow` on commit 2cc7843 (bench
`flow`, figures in build/signoff/climb.sim.flow/spec, flow in build/flow),
extracted routing of the stock flow's layout at each corner's RC,
2026-12-22. The flow itself is deterministic: on commits 928807b and
b66336f, which timed the nominal extraction, it gave the same layout, cells
and area to the last digit, and on 82bc6f5 the same slacks too. Wall and
CPU time vary with the machine's load (332 to 432 s of wall time over
those runs).

| figure | value |
|---|---|
| routing DRC violations | 0 |
| antenna violations | 0 |
| unrouted nets | 0 |
| setup slack, slow | 2.277 ns |
| hold slack, slow | 0.295 ns |
| setup slack, fast | 6.544 ns |
| hold slack, fast | 0.108 ns |
| slew and capacitance violations, both corners | 0 |
| check_setup findings, both corners | 0 |
| cells (428 flip-flops) | 2473 |
| cell area | 26248 um2 |
| die | 216.7 x 216.7 um, 46972 um2 |
| utilisation of the core | 60.9 % |
| wall time | 432 s |
| CPU time | 697 s |

The worst setup path at the slow corner is the feedback domain's 12-bit
binary counter, bin[0] to bin[11] (2.28 ns left of 8.55). At the fast corner
the same counter leaves 6.54 ns, so it would count a feedback clock of about
2 ns, a ring near 8 GHz at N = 16. The reference domain's worst setup path
is the divider program's output p[3], launched on the falling edge (10.1 ns
at the slow corner). The least hold slack at the fast corner (0.108 ns) is
between the Gray count's two sampling flip-flops, and stands at the flow's
own repair margin. The least at the slow corner (0.295 ns) is a removal
check of the fb domain's reset. Both crossings meet their bounds with over
7 ns to spare.

Of the flow's 394 s in that run, global routing took 71 s and detailed
routing 274 s. The CPU time is of two threads.

## 6. Not run, and findings

- The stock flow's GDS, its KLayout DRC and LVS were not run: the figures
  are the router's DRC, OpenROAD's antenna check and its net check.
- The RC corners are the nominal rules scaled (section 4), not the kit's
  own corner rules.
- Synthesis merges gray[11] into bin[11] (the top bits of a binary and a
  Gray count are equal), so the crossing's top bit leaves from bin[11]. It
  is still a flip-flop's output with no logic before the sampling
  flip-flop.
