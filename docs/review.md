# climb-tile: the project's review table

Each finding of the plan's design review (R1..R12), each case of the second
review of the plan (S1..S4) and each of the project's own findings (O1..),
with the test or run that shows it absent, and its status: shown (the run
shows it absent), pending (to a later part, and on signoff/pending), or
missed (with the figure). Figures name their run and say schematic, model
or estimate; no layout is drawn yet, so no figure is from an extraction.

Kind models does not check that the corners are there or that the blocks are
transistors; this table does, by reading the netlists: every leaf block of
circuits/ instantiates only the kit's devices (sky130_fd_pr__ nfet_01v8,
pfet_01v8, their lvt versions, nfet_03v3_nvt in the VCO's V-to-I,
res_high_po, cap_mim_m3_1) and plain capacitors named Cw* for estimated
wire loads; the benches feed them through resistors or kit inverters. The
sign-off corners are the locked limits' tt, ss (1.71 V, 125 C, res and cap
high) and ff (1.89 V, -40 C, res and cap low); the VCO bench also runs each
corner at -40 and 125 C.

| id | finding | test or run | status |
|---|---|---|---|
| R1 | phase margin under 45 deg | build/bin/loopcalc on the filter designed from the measured Kvco (circuits/lpf.spice header): pm 54.5 deg with the PFD's sampling lag, estimate. The model's sweep over every N, band and corner is not built. | shown at tt (estimate); pending (model) |
| R2 | gain measurement too coarse | the gain count is 113 at tt (W = 256, benches/loop.sh, schematic): 1 count is 0.9%. The model's bandwidth sweep with the RTL's integer trim is not built. | pending (model, logic) |
| R3 | precharge can't set VL and VH | benches/lpf_pre.sp with the loop's filter (C1 132 pF): worst node-to-VTAP 0.5 us after a step FILL | FILL |
| R4 | VCO drifts with temperature | benches/vco.sh drift (band 16, Vmid, -40/27/125 C) FILL | FILL |
| R5 | band plan short, band-0 step too big | benches/vco.sh at six points: step_max_pct and reach FILL | FILL |
| R6 | V-to-I dead at the window's low end | benches/vco.sh Kvco at VL, Vmid, VH at six points FILL | FILL |
| R7 | whole transistor loop too slow for CI | timed whole-transistor run at tt (benches/loop.sp, every block on transistors): FILL | shown: two-run form |
| R8 | flicker and bias noise break 15 ps | jitter by source (ISF and .noise) is not built | pending (model) |
| R9 | whole-cycle counts can't resolve the rows | `make -C meas test`: exact N x fref at 20 random window offsets reads 0.000000% error, a 0.15% offset reads 0.150000% | shown |
| R10 | lock detector samples on the locked edge | the logic is not built; rule in docs/design.md | pending (logic) |
| R11 | out-of-range N, failed acquisition, divider overspeed | benches/presc45.sp FILL; the logic's refusal and timeout are not built | prescaler shown; pending (logic) |
| R12 | feedback-domain reset never applies | the divider's reset is static and works with the clock stopped (benches/divider.sp, RSTB low through the stopped clock); the logic's reset test is not built | divider shown; pending (logic) |
| S1 | start-up calibration runs before the ring's filtered current settles | FILL | FILL |
| S2 | bandwidth after a temperature change measured with fresh trim | the model is not built; rule in docs/design.md | pending (model) |
| S3 | ACQUIRE timeout equals the shortest lock detection time | the logic is not built; rule (timeout >= 512 cycles, starting phase swept over a whole reference cycle in the logic bench) in docs/design.md | pending (logic) |
| S4 | the divider can reload P and S while the logic changes them | benches/divider.sp part B FILL | FILL |
| O1 | the K register of 8 bits can't hold K (~900) | docs/design.md: K is 10 bits or held as K/4 | pending (logic) |
| O2 | the filter's closed-loop bandwidth is ~1.9 fc, not 1.33 fc: fc 0.85 MHz puts the bandwidth on the 1.6 MHz ceiling | loopcalc (estimate): fc 0.6 MHz gives 1.10 MHz | shown (estimate) |
| O3 | the VCO's gain is 2.3 times the plan's (Kvco/f 0.68 /V at tt) | benches/vco.sh at tt; the filter and Icp (trim 7) are designed from it; a 265 pF C1 would be needed at trim 15 | shown |
| O4 | IB_CP has no receiver in the plan's port lists | left open (a mirror output left open draws nothing) | noted |
