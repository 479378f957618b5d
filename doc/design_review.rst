==========================
climb-tile: design review
==========================

1. Scope
========

This table keeps every finding of the design reviews of climb-tile, each
with its failing case, severity, the fix or the reason for none, the test or
run that shows it absent, and its status. R1 to R12 came from the review of
the design before any circuit existed, S1 to S4 from a further reading of the
same design, F1 to F12 from the review of the first loop as built, G1 to G7
from the review of the loop model as built, and O1 to
O20 are the project's own. Severity is high (a row of the specification
fails), medium (a row's margin or its evidence is at stake) or low.
Status is shown (the named run shows the fault absent), open (on
signoff/pending, with its reason) or noted (no fix needed).

Every figure names its run and says where it comes from: schematic (kit
devices with junction areas and estimated wire loads, ngspice 45), estimate
(small-signal analysis of measured schematic data), model (the event-driven
loop model on a fit of the schematic's blocks at the corner) or logic (RTL
simulation).
Since the VCO was drawn, the vco, duty, model and loop benches simulate
its extraction (extracted: Magic, capacitance only, with every other block
as its schematic), and the rows below say so where a figure comes from it.

Kind models of the sign-off command does not check that the corners are
there or that blocks are transistors. The netlists were read for this: every
leaf block in circuits/ instantiates only kit devices (nfet_01v8, pfet_01v8
and their lvt forms, nfet_03v3_nvt in the VCO's V-to-I, res_high_po,
cap_mim_m3_1) and, outside the VCO, capacitors named Cw* for estimated wire
loads; the VCO's extraction holds the kit's devices and its wiring
capacitors; the benches
drive them through resistors or kit inverters. The sign-off corners are tt
(1.8 V, 27 C), ss (1.71 V, 125 C, res and cap high) and ff (1.89 V, -40 C,
res and cap low); the vco bench runs each at -40 and 125 C.

2. Findings
===========

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 22 30 8

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
     - status
   * - R1
     - Phase margin under 45 deg with the first-cut filter (tt, any N).
     - high
     - Filter designed from the measured Kvco (C1/C2 ~ 25, R3C3 well above fc, C3 under C2/5); pump reference from the ring's summed current (F1).
     - ``bash benches/model.sh tt|ss|ff`` (model on schematic fits, 2026-12-21): least phase margin 51.5 / 49.1 / 52.7 deg (tt / ss / ff) over every N 16..32, every band whose window holds N fref, the lock point, at -40, 42.5 and 125 C, trim from the same and the opposite end (1521-2323 lock points a corner); worst N 16, band 9, ss 125 C, trim from -40 C. ``make -C model sweep`` (estimate): 47.3 deg. ``.ci/run`` on 3c0a212 (the VCO's new current chain): 51.8 / 48.8 / 54.0 deg.
     - shown
   * - R2
     - Gain count too coarse: 11-17 counts in 64 cycles, loop gain spread 2.4:1.
     - high
     - W = 256 window (C_H - C_L about 95-130 counts), 5-bit trim from the integer rule of doc/design.md, K = 290 in a 10-bit register.
     - ``make -C rtl unit``: 894 vectors of the trim rule against 64-bit integers, 0 failed (logic). ``bash benches/model.sh tt|ss|ff`` (model on schematic fits, 2026-12-21): bandwidth 0.947-1.468 MHz over every N, band and lock point with the logic's integer trim (rows 0.8-1.6). ``.ci/run`` on 3c0a212: 0.939-1.308 / 0.991-1.272 / 0.977-1.299 MHz.
     - shown
   * - R3
     - Precharge can't set VL and VH (one tap, no level select).
     - medium
     - wcomp's SEL picks VL, Vmid or VH onto VTAP; PRE ties VCTRL, C2's node and C1's top plate to VTAP.
     - ``benches/lpf_pre.sp`` (schematic): worst node-to-VTAP 0.5 us after a step 0.17 mV (tt), 1.29 mV (ss), 0.011 mV (ff), 1.44 mV (ss -40 C); limit 5 mV.
     - shown
   * - R4
     - VCO drifts with temperature (beta-multiplier current, 1.9x).
     - high
     - The ring's fixed current from the flat V/R reference, RC filtered.
     - ``bash benches/vco.sh drift`` (schematic, the current chain): band 16 at Vmid +-7.05% over -40..125 C, limit +-10%; the range ends +-5.0 to +-10.9% (band 0 at VL; VCO notes, section 4).
     - shown
   * - R5
     - Band table short, band-0 step too big (binary bank 6.5%).
     - high
     - 31 graded thermometer units, reach headroom (F3).
     - ``benches/vco.sh`` points at six corner-temperature points (schematic, the current chain, by hand): reach shown (F3); largest step 4.09% (ss -40 C, Vmid sweep of every band) against the 3-4% aim, the kick it makes handled by F2's dither.
     - reach shown; step aim missed by 0.09% (noted)
   * - R6
     - V-to-I dead at the window's low end (ss, -40 C, 1.71 V).
     - high
     - Window 0.32-0.68 VDD; V-to-I with a native-NMOS input pair in a folded cascode.
     - VCO notes, section 4 (schematic, seven points, the current chain): half-window slopes within 8.9% of each band's chord (ss 125 C, band 1), limit +-15%.
     - shown
   * - R7
     - Whole transistor loop too slow for CI.
     - medium
     - Timed; the specification's two-run form (settling run with the fitted oscillator, then a transistor run from lock).
     - ``bash benches/loop.sh`` prints cpu_s by part (doc/notes/loop.md, section 5): 1003-1203 CPU-seconds a corner in ``.ci/run``, 2026-12-21. 349-437 CPU-seconds a corner in ``.ci/run`` on 3c0a212.
     - shown
   * - R8
     - Flicker and bias noise break 15 ps of jitter.
     - high
     - Jitter by source built (benches/jitter.sh, build/bin/jitter; doc/notes/jitter.md): ISF from 56 charge kicks in one transient, the ring's devices from .noise at 16 frozen instants, the static sources through the gate lines' measured gain, the pump, R2, R3, the edges and the duty loop, each shaped by the corner's fitted loop. It found the VCO's current chain at 96-98 % (G3); the chain was redesigned, then sized against the estimate (doc/failures.md, vco 19-34). What is left: a lower Kvco with a filtered fixed current outside the chain, and less resistance in the filter.
     - ``.ci/run`` on a clean clone of de85d5d, bench model (an estimate from simulated sensitivities and device noise on the extracted VCO): 16.01 / 17.72 / 13.77 ps (tt / ss / ff) against 15; the static sources (the current chain) 12.6 / 13.4 / 11.1 ps, R2 and R3 7.5 / 8.4 / 6.4, the ring's devices 6.2 / 7.8 / 4.9 (a bound, O17). On the schematic with estimated loads (3c0a212, 8eb2e0c): 15.8 / 18.1 / 13.7 ps; with the first chain 75.5 / 63.0 / 83.4 ps (fce10cd). The free-running VCO -93.3 / -92.7 / -94.2 dBc/Hz at 1 MHz (aim -98), flicker corner 286 / 205 / 389 kHz (aim 300).
     - open (signoff/pending: jitter, review-R8)
   * - R9
     - Whole-cycle counts can't resolve the frequency rows.
     - medium
     - Fractional cycles from interpolated edges (meas/).
     - ``make -C meas test``: exact N x fref at 20 window offsets reads 0.000000%, a 0.15% offset 0.150000%.
     - shown
   * - R10
     - Lock detector samples the fb count on the locked edge: lock flickers.
     - medium
     - fb Gray counter sampled on the reference's falling edge; lock after 4 equal windows, lost on a change of 2 (rtl/).
     - ``bash benches/logic.sh`` (logic bench around the model, tt fit): feedback edges within +-20 ps of the reference, uniform (seed 20261221), gaussian 8 ps (seed 1013) and exact: LOCKED after 322 cycles, no loss over 100 windows. A hand mutant sampling on the rising edge fails 12 checks (doc/notes/logic-bench.md).
     - shown
   * - R11
     - Out-of-range N or a failed acquisition hangs; divider overspeed.
     - high
     - NDIV outside 16..32 refused with cal_err; ACQUIRE times out, recalibrates once, then cal_err; the prescaler counts past 1.2 x the fastest band.
     - ``bash benches/logic.sh`` (logic bench): NDIV 0, 15, 33, 63, 80, 255 refused with cal_err, N kept, LOCKED kept; a target beyond every band gives cal_err after two searches, no hang. ``bash benches/presc45.sh`` (schematic): counts to 3.6 GHz (tt, ff -40 C), 2.0 GHz (ss -40 C). The prescaler at the pump's top at ss was not run. At the pump's top at ss (band 0, VCTRL 1.31 V, the pump's compliance; schematic, by hand, folders build/run/r11-*): 1311.2 MHz at -40 C and 1219.2 MHz at 125 C (`bash benches/vco.sh points`); presc45 counts to 2.0 and 2.4 GHz there (`bash benches/presc45.sh ss -40|125`), 1.53 and 1.97 times the VCO's top against the aim of 1.2. tt and ff at the pump's top not run.
     - shown at ss; tt and ff at the pump's top not run (presc45 counts to 3.6 GHz there, ``bash benches/presc45.sh``)
   * - R12
     - Feedback-domain reset never applies with the VCO off.
     - high
     - Asynchronous assert, release in step with fb; the divider's RSTB held until the VCO runs.
     - ``bash benches/logic.sh`` (sign-off bench logic, row logic_reset): 0 unknown output bits with fb held low through reset and running; the planted fault tests/faults/reset_x.patch gives 5. ``benches/divider.sh``: FB and MC stay low under RSTB with the clock stopped either way (schematic).
     - shown
   * - S1
     - Start-up calibration runs before the ring's filtered current settles.
     - medium
     - VCO_ON holds 2048 reference cycles (82 us).
     - ``bash benches/vco_start.sh`` (schematic): the filtered current settles in 39 us (tt), 46 us (ss), 51 us (ff); rtl/regs.sv default 2048 cycles.
     - shown
   * - S2
     - Bandwidth after a temperature change judged with fresh trim.
     - high
     - Sweep with trim from the same and from the opposite temperature end.
     - ``bash benches/model.sh tt|ss|ff`` (model on schematic fits, 2026-12-21): the sweep calibrates the trim at the same and at the opposite temperature end; the extremes (0.947 and 1.468 MHz, ff) both come from trim taken at the opposite end.
     - shown
   * - S3
     - ACQUIRE time-out equals the shortest lock detection time.
     - medium
     - Time-out after 8 windows of 64 reference cycles (512), then one recalibration, then cal_err.
     - ``bash benches/logic.sh`` (logic bench): 16 starting phases over a reference cycle at N 16 and 32 each LOCKED 322 / 258 cycles after ACQUIRE, against the 512-cycle time-out; the reset test's fb-stopped case: two window exits, then cal_err.
     - shown
   * - S4
     - The divider can reload P and S while the logic changes them.
     - medium
     - P and S launched together on the reference's falling edge (rtl/), sampled through identical cells in the divider.
     - ``benches/divider.sp`` part B (schematic, tt, ss, ff and crossings): ten changes 31 <-> 32 from -18.7 to +18.4 ns of a reload, every period 31 or 32. ``benches/divider_window.sp``: a change within 15-30 ps of the reload gives one wrong period, a timing the logic never makes.
     - shown
   * - O1
     - The K register of 8 bits can't hold K.
     - medium
     - K register of 10 bits, default 290.
     - ``make -C rtl unit`` and doc/registers.md.
     - shown
   * - O2
     - The closed-loop bandwidth is about 1.9 fc, not 1.33 fc.
     - low
     - fc chosen from the computed bandwidth.
     - ``make -C model sweep`` (estimate): crossover 0.516-0.752 MHz for bandwidth 0.907-1.429 MHz.
     - shown (estimate)
   * - O3
     - The VCO's gain is 2.3 times the first estimate.
     - medium
     - Filter and pump sized from the measured gain table (model/vco_gain.csv).
     - ``bash benches/vco_gain.sh`` (schematic): Kvco 766 MHz/V at tt near 800 MHz.
     - shown
   * - O4
     - Bias's IB_CP and IR_CP have no receiver.
     - low
     - Spares, left open (a mirror output left open draws nothing).
     - circuits/pll.spice
     - noted
   * - O5
     - The VCO's switched-off bank plates float: 0.17% creep over 1.4 us.
     - high
     - See F10.
     - See F10.
     - see F10
   * - O6
     - The two VCO taps see unequal loads.
     - low
     - The VCO benches load each tap with its real receiver.
     - ``benches/vco.sh`` deck (schematic).
     - noted
   * - O7
     - Static phase offset of the transistor loop: FB crosses VDD/2 20-56 ps before REF.
     - medium
     - Traced: FB came from one small inverter on a TSPC output (285 ps edge at tt), and the PFD fires about 0.66 VDD up a slow edge; FB now leaves through three inverters (76-116 ps edges). The rest was the pump's balance (O8).
     - ``bash benches/divider_offset.sh`` (schematic, trim 15, IRP feed): -10.2 / -31.8 / -5.1 ps (tt / ss / ff) after the divider's fix, +7.0 / -4.5 / +6.5 ps after the pump's (O8).; in the loop bench's transistor run the charge-against-error fit crosses zero at +7.4 / -6.0 / +8.4 ps (``.ci/run``, bench loop, 2026-12-21).
     - shown
   * - O8
     - The pump nets charge at zero phase error: static offset -14 / -24 / -12 ps (tt / ss / ff, trim 15, IRP feed), -51 ps at ss with code 8.
     - medium
     - Traced: up outlasted down in every reset (the up switch takes UPB, its clamp UP, UPB leads by 16-63 ps, and a 0.5 um clamp let the source node keep the up devices on). Fix: up clamps 1.2 um.
     - ``bash benches/pfd.sh`` (schematic, trim 15): +3.5 / +4.0 / +0.3 ps (tt / ss / ff), +9.1 ps (ss -40 C), +18.6 ps (ff 125 C, 1.71 V); -6.5 ps at ss with code 8, IR 2.5 uA. ``bash benches/cp.sh``: mismatch within 1.88%, Icp/IR within 0.4% of (trim + 1)/4.
     - shown at the corners; spread of -24 to +16 ps over codes 8-31 at ss noted
   * - O9
     - The VCO's frequency after EN: the fixed current settles through its RC filter, within 0.02% of final only 42-53 us after EN, against 0.02% at 100 ns.
     - low
     - None: the filter (1.2 MOhm, 3.9 pF) keeps the fixed current quiet; the attempts at a faster start (doc/failures.md, VCO) were on the V-to-I. The sequencer waits 2048 cycles (81.9 us) in VCO_ON before the first count, so no loop figure sees it.
     - ``bash benches/vco_start.sh`` and ``benches/vco_step.sh`` (schematic).
     - missed (signoff/pending: review-F10)
   * - O10
     - The V-to-I copy ratio (M1b/M1) mismatch, 3 sigma 4.2%, is not tracked by IRP.
     - low
     - None yet: it moves the loop gain by up to 4.2% at 3 sigma, inside the bandwidth margins (13% and 11%).
     - ``benches/vco_irp.sp`` with mismatch (schematic).
     - noted
   * - O11
     - The ten-cycle transistor run swings further than a linear loop at its fitted offset: at ss from +20.7 to -32.0 ps against an offset of -6.0 ps.
     - medium
     - Traced: the ring is not the cause (benches/vco_creep.sp: from a saved state the ring is flat within 2 ppm, and the ring's own f(VCTRL) over the run's VCTRL puts the feedback edges within -1.5 to +5.7 ps of the transistors'), so the difference lies in the filter and pump's motion; with no pump pulses VCTRL moves 70 uV over 350 ns.
     - ``bash benches/model.sh loop tt`` and doc/notes/vco.md, section 6.1 (schematic).
     - open (signoff/pending: model_agreement)
   * - O12
     - A tracking step is followed 70 cycles later by a second: the band hunts (logic bench on the tt fit, ramp_cooling_24).
     - medium
     - Blanking after a step 192 reference cycles (7.68 us), from the loop's settling after the dithered ramp plus the comparator's delay (doc/notes/logic.md, section 7.1).
     - ``bash benches/logic.sh``: 0 of 56 failed; ``make -C rtl unit``: steps 196 cycles apart at the least.
     - shown
   * - O13
     - The loop bench's frequency pass after the divider's release held no feedback edge at N 16 (400 MHz).
     - medium
     - The window follows N: 30 VCO cycles after the release (the first edge comes about 25 cycles after it at any N).
     - ``bash benches/loop.sh tt 16`` (schematic): locked, count 16 in every period, spur -78.2 dBc.
     - shown
   * - O14
     - After a second failed ACQUIRE the lock detector keeps running: a loop that locks with VCTRL above VH reads LOCKED with cal_err set, so firmware that polls for LOCKED alone would report success.
     - medium
     - No change to the logic: the bring-up routines (fw/) test cal_err before the state in every poll, and the unreachable case (a 100 MHz reference at N 32, 3.2 GHz) checks it.
     - ``bash benches/model.sh CORNER`` (model, bring-up on the corner's fit): 0 of 62 calls failed at tt, ss and ff; the unreachable case returns cal_err in ACQUIRE after about 3600 accesses (doc/notes/bringup.md).
     - shown in the routines; the logic's behaviour noted
   * - O15
     - The flow's first SDC gave rst_n, above and below no input delay, so their paths to the first flip-flops were never timed while every slack passed.
     - medium
     - Each has an input delay bounded as an asynchronous input, and any check_setup finding or timing warning fails flow/run.sh (doc/failures.md, flow 1).
     - ``signoff sim signoff/climb.toml flow``: 0 violations; setup / hold slack 2.277 / 0.295 ns (slow), 6.544 / 0.108 ns (fast), 2473 cells (doc/notes/flow.md).
     - shown
   * - O16
     - Every drawn finger is its own instance in the extraction (793), and ngspice's CPU grows with the count; the plate-bias replica alone was 120 devices of w 1.
     - low
     - The replica is 30 devices of w 4 (switches are 0.88-5.5 um wide), in the schematic and the layout: 703 devices; vk about 22 mV lower, band 0 at VH within 0.1 %.
     - ``signoff run signoff/vco.toml --only drc,lvs`` (DRC 0, LVS match); ``signoff sim signoff/vco.toml reach --corner ss``: 967.6 / 1087.3 MHz at 125 / -40 C (968.3 / 1088.6 before).
     - shown
   * - O17
     - The jitter estimate (model/jitter.cpp) knew the ring's twelve devices by their schematic names; the extraction renumbers them, so on the extracted VCO none got its signed ISF and each fell into the bound <|h_d| sqrt(F_d)>^2 of the other devices on the ring's nodes.
     - medium
     - benches/jitter.sh's bench copies of the VCO sort each device into stage and role by its nets and write ring.map; build/bin/jitter weights each mapped device by its role's ISF (h_p, h_n - h_p, h_n - h_q, h_q) and fails on a missing role, a device listed twice or a garbled map (``make -C model test``: test_jitter 125 checks).
     - ``signoff sim signoff/climb.toml model --corner tt`` (an estimate from simulated sensitivities and device noise on the extracted VCO, doc/notes/jitter.md, section 5.4): 15.73 ps against 16.00 with the bound; the ring's signed share 5.39 ps (the schematic's 5.52); the bench on the schematic gives the same figure with the old and the new binary (26.389 ps, a mapping check).
     - shown
   * - O18
     - Magic writes every gate finger as a device; the extracted VCO's 703 instances cost two to three times the schematic's CPU a time point, and CI ran up to 14 simulations on 8 cores, which read up to 1.8 times their CPU.
     - medium
     - tools/merge_fingers.py merges parallel fingers into one instance with m = fingers (and MIM units alike), every wiring capacitor kept; signoff simulates it as the project's extraction (``make extract``); ``make signoff`` runs no more simulations than cores (tests/merge_fingers.sh).
     - ``signoff sim signoff/vco.toml reach --corner tt``: 1360.218 / 1172.833 MHz on Magic's netlist and 1360.219 / 1172.832 on the merged one, in half the CPU; ``signoff sim signoff/climb.toml loop --corner ss``: the same figures as the de85d5d sign-off run (drift 117.05 ps) in 902 against 1433 CPU-s (doc/notes/extraction.md, section 9).
     - shown
   * - O19
     - The bias block's Rs, R_R and Rz and the filter's R2 were res_high_po at w 1 um, not one of the kit's drawn widths; the first bias layout drew them from a copy of the 1.41 generator at w 1, which no DRC deck flags.
     - medium
     - All at w 1.41 um with lengths for the same resistance at tt 27 C, drawn by the kit's generator; R2 now matches Rd's width, so R2/Rd cancels the poly's width bias.
     - ``bash benches/bias.sh C T`` at six points (schematic): currents within 0.72 % of before; ``signoff run signoff/vco.toml``: DRC 0, LVS match for bias and vco (doc/failures.md, layout, bias 3).
     - shown
   * - O20
     - Bandwidth 1.64-1.78 MHz at ff 125 C with the lock at VH: M1 in triode near VH raised Kvco and IRP together; the model's three-level fit hid it.
     - high
     - M1's family twice as wide on half-length bars; the model fits five levels and sweeps to the comparators' thresholds over every power-up's trim (doc/failures.md, vco 36).
     - ``.ci/run`` on 506de29, bench model (extracted VCO): bandwidth 0.923-1.363 / 0.933-1.432 / 0.951-1.376 MHz, phase margin 51.1 / 45.8 / 53.4 deg; before the fix 1.623 / 1.612 / 1.716 MHz and 41.97 deg at ss.
     - shown
   * - F1
     - Loop gain varies 2:1 across the window: bandwidth 0.72-1.66 MHz, phase margin 41-43 deg at ss.
     - high
     - Pump reference IRP = I_sum / 54 from the ring's summed current (I_sum / 12 before the current chain's change); Icp = (IRP/4)(trim + 1); trim from the two gain counts by the integer rule.
     - ``bash benches/model.sh tt|ss|ff`` (model on schematic fits, 2026-12-21): bandwidth 0.947-1.468 MHz (rows 0.8-1.6), phase margin >= 49.1 deg (row 45) over every N, band and lock point across the window. ``.ci/run`` on 3c0a212: bandwidth 0.939-1.308 MHz, phase margin >= 48.8 deg.
     - shown
   * - F2
     - Band-step kick 120-125 deg at ss -40 C (row 120, aim 96).
     - high
     - The logic dithers a band step over 64 reference cycles (first-order sigma-delta, rtl/dither.sv); plates biased (F10).
     - ``bash benches/model.sh tt|ss|ff`` (model on schematic fits, 2026-12-21): ramps -40 to 125 C and back, 1 ms each way; ten edge ramps whose lock point starts 30 mV inside the edge the drift pushes through make 20 / 15 / 13 band steps, peak PFD error 48.3 / 54.1 / 36.2 deg (row 120), no slip (the ten fixed ramps at the calibrated lock point make none: the drift stays in the window). ``make -C rtl unit`` and ``ctrl`` check the dither's sequence (logic). ``.ci/run`` on 3c0a212: ramp_phase 46.5 / 55.8 / 34.7 deg, no slip.
     - shown
   * - F3
     - The drawn VCO may not reach 800 MHz at ss 125 C.
     - high
     - Starvers 1.5x wider, fixed current 11% of the sum, bank regraded, the current chain's 12.8% more ring current at a given VCTRL (schematic: band 0 at VH 1034.5 MHz at ss 125 C). Drawn, the ring's nodes carry 69-72 fF of wiring against 23 fF estimated, and the first drawn cell read 810.0 MHz there; the fixed node MIMs (36 fF a node) then left the schematic and the layout, the wiring taking their place (doc/failures.md, vco 35).
     - ``signoff run signoff/vco.toml`` (extracted layout, bias schematic, 2026-12-22): band 0 at VH 967.6 MHz at ss 125 C, 1087.3 at ss -40 C, 1173.1-1667.7 MHz at tt and ff; DRC 0, LVS match; the extraction at 0.60-0.65 of the bare schematic and 0.87-0.94 of the schematic the loop was designed on (doc/notes/layout.md, section 4).
     - shown on the extraction; reach_high open only for the bias block's want of a layout (signoff/pending: vco:spec:reach_high)
   * - F4
     - The ten-cycle transistor run can't agree with a fitted model within 20%.
     - high
     - Plates biased (F10), pre-run removed, offset traced (O7), start frequency checked on the stretch before the first reference edge. The model starts from the transistor run's state: its filter nodes at the first reference edge, its measured start frequency, and e(1).
     - ``bash benches/model.sh loop tt`` (transistor run against the model on the tt fit, by hand): 70.3 % against 20 %; ``.ci/run`` on 5c55a0d, bench loop: 66.7 / 114.6 / 36.4 % (tt / ss / ff); on 246d94a, with REF 40 ps ahead in place of 20: 42.5 / 76.3 / 17.6 %; the transistors' correction runs two to three cycles ahead of the model (doc/notes/loop.md, section 6). ``.ci/run`` on 3c0a212: 38.9 / 50.6 / 27.8 % (G5). On 8eb2e0c, on the 1 ns phase step (G5): 0.78 / 1.68 / 1.94 %.
     - shown (G5)
   * - F5
     - CI runs 40-62 minutes.
     - high
     - Budget in CPU time: every bench prints wall_s and cpu_s, CI sums them with the faults' reruns. Cuts: the duty bench starts each run from a settled ring's state (18 ns runs); the vco range run with KLU, 40 steps a cycle and 24 ns before the bound points; the model grid one ngspice run a temperature side by side, 25 steps a cycle and 24/10 ns settles (rows within 2 %), the two temperature ends alone at ss and ff; the loop's divider released at 50 ns at tt, its settling run 8 us, the gain run's levels side by side; ``signoff run -j 12``, so that the loop bench's corners start first. Tried and not adopted: a 50 ps step limit in the loop (the ring 0.2 % off, a second pass each time), bypass (the ring 0.58 % off), the loop's fit at one guide band (ff locked 0; failures, loop 9), 20 steps a cycle in the grid (bandwidth_low -2.8 %), a 40 ps step in the duty bench (no saving).
     - ``.ci/run`` on clean clones (8 cores, 2026-12-21): 5c55a0d 41 min 11 s and 44 min 5 s, 146.7 and 191.4 CPU-minutes; 4cb04ea 29 min 53 s, 115.8 CPU-minutes (red: lock at ff, failures loop 10); 246d94a 28 min 48 s, 121.2 CPU-minutes (loop 65.8, model 13.6, the pump-segment fault's reruns 11.9, vco 14.6, duty 12.7, the rest 2.6). 09fc1e1 (comments and the gain loop's form only) 29 min 27 s, 128.0 CPU-minutes with every figure the same: the same work's CPU moves by 6 % between runs. The same benches' CPU moves 5-15 % with the machine's load; twelve runs at once raised the model and vco benches' CPU by about 15 % against eight.
     - shown: the budget is now 150 CPU-minutes summed and 30 minutes on 8 cores (G7); ``.ci/run`` on a clean clone of 3c0a212 (8 cores, 2026-12-21): 11 min 22 s, 50.8 CPU-minutes (loop 19.3, model 9.5, the pump-segment fault's reruns 8.9, duty 7.8, vco 4.1, the rest 1.2).
   * - F6
     - Project files speak of outside documents and people.
     - medium
     - The design document doc/design.md states the architecture.
     - A read of every file and a search for the words (grep) after the change.
     - shown
   * - F7
     - The review table lacked severity and failing case.
     - low
     - This table.
     - A read.
     - shown
   * - F8
     - Trim rule, lock point and fit computed in untested awk.
     - medium
     - ``meas trim``, ``meas lockpoint``, ``meas fit`` in meas/ with tests.
     - ``make -C meas test``: known answers, unequal values in both orders, garbled inputs fail (421 checks).
     - shown
   * - F9
     - Source files open with paragraphs and carry no ruled banner.
     - low
     - One ruled banner; reasons beside devices; explanations in doc/notes/.
     - A read of every source file.
     - shown
   * - F10
     - Switched-off bank plates float: 0.17% creep; bench pre-run and shunt.
     - high
     - The off switch's gate rests at a replica bias vk, so the switch holds the plate (settling about 10 ns); pre-run and rshunt removed from the loop bench.
     - ``bash benches/vco_step.sh`` (schematic): within 0.0059% of final 100 ns after a band step at tt, ss and ff; after EN within 0.02% only 42-53 us later (``bash benches/vco_start.sh``, schematic), see O9.
     - band step shown; EN start missed (O9)
   * - F11
     - Duty under mismatch at ss 44.2-47.4%.
     - high
     - Duty-correcting loop in the output buffer.
     - ``.ci/run``, bench duty (schematic, 2026-12-21): 20 samples 49.75-51.04% (tt) and 49.73-51.14% (ss); nominal 50.23-50.39% at tt, ss and ff. ff 20 samples by hand (``signoff sim signoff/climb.toml duty --corner ff --samples 20``, 2026-12-21): 49.84-51.17%. ``.ci/run`` on 3c0a212: 20 samples 49.76-50.95 % (tt) and 49.61-50.91 % (ss); nominal 50.30-50.50 %.
     - shown
   * - F12
     - Spur read from the loop's transient.
     - low
     - The spur is read over the last eight reference periods of the transistor run; the log prints the stretch and the lock criterion over it.
     - ``.ci/run``, bench loop (schematic): stretches 189-512 ns, largest phase error there 15.8 / 32.1 / 11.4 ps (tt / ss / ff, criterion 50), all in lock; spur -64.4 / -75.8 / -70.1 dBc.
     - shown
   * - G1
     - A one-step NDIV write whose lock point leaves the window starts a full band search (tt, N 16 on band 26 stepped up one write at a time: at N 22 the search runs 12.5-16.7 us with the clock at trial bands near 590 MHz against 550).
     - medium
     - After a one-step NDIV write, a window exit makes a dithered band step on tracking's path (band - 1 for ABOVE, + 1 for BELOW), again on each further exit until lock, never a search; SEARCH only at band 0 or 31 (rtl/seq.sv, rtl/window_watch.sv; doc/notes/logic.md, section 3.4).
     - ``make -C rtl all`` (logic): unit 3140 and directed 92 checks, 0 failed, lint clean, 2230 cells, 428 flip-flops, no latch. ``bash benches/logic.sh`` on the tt fit: staircase cases at -40 and 125 C, 58 checks, 0 failed. ``bash benches/model.sh tt|ss|ff`` (model on schematic fits, by hand): the staircase N 16 to 32 and back at -40 and 125 C, 64 writes a corner, no SEARCH; a band-crossing write settles in 15.52 / 15.68 / 6.40 us (tt / ss / ff; two band steps at worst), excursion 0.880 / 0.828 / 0.945 % (the loop's own overshoot on a 1/N step at N 16), against the project's aims of 5 us and 0.5 %, which stay unmet.
     - shown (no search); the staircase aims not met
   * - G2
     - Reach headroom for extraction too small: band 0 at VH 978.1 MHz at ss 125 C on the schematic; an extracted ring at 0.80 of it misses 800 MHz.
     - high
     - More ring current at a given VCTRL from the new current chain (Rd 3.77 k, I_fix = 1.5 IR); the bench prints band0_vh_mhz and band31_vl_mhz.
     - ``.ci/run`` on 3c0a212, bench vco (schematic): band 0 at VH 1034.5 MHz at ss 125 C (aim >= 1025), band 31 at VL 338.7 MHz at ff -40 C (aim <= 385), overlap >= 16.1 %; largest step 4.09 % (ss -40 C, design runs; doc/notes/vco.md, section 4).
     - shown (the drawn ring's ratio waits for the layout: review-F3)
   * - G3
     - The VCO's current chain alone breaks the jitter row: 136 nV/rtHz referred to VCTRL at 1 MHz on the vbp line; weighted by the ring's gain on both gate lines, 156 Hz/rtHz of frequency noise at 1 MHz, the N sum diode 55 % of it.
     - high
     - M1 carries the whole sum (MF sinks I_fix at its source node), M1b feeds the N diode MNS at twice the sum, MNP feeds the P diode; copies of 1:2.5 and 1:5 into the starvers in place of 1:20 behind seven devices; lvt N diodes and starvers; degenerated M1 units (doc/notes/vco.md, section 2).
     - ``bash benches/vco_chain_noise.sh`` at seven corner-temperature points (an estimate from .noise, schematic): at most 32.0 Hz/rtHz over 1-12.5 MHz (aim 35). The jitter estimate still gives the chain 12.7 / 13.8 / 11.3 ps (R8).
     - shown for the chain's aim; the jitter row stays open (R8)
   * - G4
     - The model's comparators watch VCTRL, the circuit's watch the pump's node: a one-step write's pump pulse trips ABOVE in the circuit and not in the model.
     - medium
     - The model moved to the circuit's node: loopsim's comparators watch IN (node A), as wcomp does; the logic already ignores the pump's 50 ns pulses there (4 samples in tracking, 32 in ACQUIRE). The fitted delay is at the comparator's pin: 0.664 / 0.526 / 0.701 us (tt / ss / ff).
     - ``bash benches/model.sh tt|ss|ff`` (model on schematic fits, by hand): step, full, ramp, bandwidth and margin rows as with the comparators on VCTRL, ramp_phase within 0.012 deg.
     - shown
   * - G5
     - The agreement row divides by the transistor run's starting error, which drifts as much in ten cycles.
     - high
     - The response to a 1 ns phase step as the difference of two transistor runs from one state (run A, REF 40 ps ahead, ten cycles; run B, REF a further 1 ns ahead, six cycles), which cancels the start's drift, against the model run twice from the same state; agreement = worst over cycles 2-6 of the difference over the step. Tests: the pump times 2 (42.0 %), times 0.5 (26.2 %) and its sign swapped (128 %) fail the row; a missing or garbled agree file fails (``make -C model test``: test_loopsim 432 checks).
     - ``.ci/run`` on a clean clone of de85d5d, bench loop (transistors, extracted VCO, the model from the same state): 1.44 / 2.33 / 1.52 % (tt / ss / ff), worst 14.4 / 23.3 / 15.1 ps, steps 1001.4 / 999.6 / 999.1 ps. On the schematic (8eb2e0c): 0.78 / 1.68 / 1.94 %; by hand at N 16: 1.25 / 1.78 / 1.75 %. The old measure on 3c0a212: 38.9 / 50.6 / 27.8 %.
     - shown
   * - G6
     - The transistor run starts its slow bias nodes from the DC point, so its phase error walks (ss, N 16: +35.6 to -60.4 ps in ten cycles).
     - medium
     - The runs start in the loop's cyclic state: the VCO's slow nodes from the frequency pass, the bank's off plates at their running levels (doc/failures.md, loop 18), the pump's inner nodes and the filter held by switches until 1 ns before the first REF edge at the settling run's state 1 ns before an edge, the filter by its gaps to top1 there; the frequency passes hold the filter at top1, VCTRL's mean over a cycle (loop 20-22). loop.drift_ps printed (run A against its own step response over six cycles).
     - ``.ci/run`` on a clean clone of f36e573, bench loop (extracted VCO), N 32: 10.5 / 1.2 / 1.9 ps (tt / ss / ff), every run locked; N 16 by hand (``LOOP_N=16 signoff sim signoff/climb.toml loop --corner C``): 2.8 / 1.7 / 2.3 ps, locked. 23.2 / 27.2 / 20.0 ps at N 32 on 506de29, before the pump and filter were held.
     - open: tt N 32 0.5 ps over (signoff/pending: review-G6)
   * - G7
     - The CI budget after the agreement run, the jitter estimate, the extraction and the flow.
     - medium
     - 150 CPU-minutes summed over the simulations and 30 minutes on 8 cores; each bench prints its time. Every ngspice run holds one of the machine's cores while it runs (benches/run's slots, shared by the benches and faults of both configurations): up to twenty runs on eight cores had read up to three times their CPU (doc/failures.md, extraction 7). The jitter estimate's ISF run is cut to about half its CPU and the duty bench runs on KLU; the flow's place and route is shown apart.
     - ``.ci/run`` on a clean clone of f36e573 (8 cores): 24 min 6 s and 86.6 CPU-minutes of simulation, green; 86e0a0b, the slots on the design of 506de29: 22 min 21 s and 75.2 CPU-minutes (506de29 without them: 47 min 25 s, 200.7).
     - shown

3. Severity and status
======================

High: a row of the specification fails if the fault is present. Medium: a
row's margin or its evidence is at stake. Low: neither.

Every open item stands in signoff/pending with its reason, and CI prints
that list.
