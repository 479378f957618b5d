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
| R2 | gain measurement too coarse | the gain count dC (W = 256, benches/loop.sh calibration on the transistor VCO, schematic) is 116.5 (tt), 94.4 (ss), 129.9 (ff): one count is 0.8-1.1%. The model's bandwidth sweep with the RTL's integer trim is not built. | pending (model, logic) |
| R3 | precharge can't set VL and VH | benches/lpf_pre.sp (lpf + wcomp, SEL stepped through VL, Vmid, VH, PRE high) with the loop's filter (C1 132 pF), schematic: worst node-to-VTAP 0.5 us after a step 0.17 mV (tt), 1.29 mV (ss), 0.011 mV (ff), 1.44 mV (ss at -40 C); limit 5 mV | shown |
| R4 | VCO drifts with temperature | `bash benches/vco.sh drift` (band 16, Vmid, tt; schematic, with the V/R bias): 609.7 / 572.6 / 518.0 MHz at -40 / 27 / 125 C, +-8.1% (target +-10%). From the tuning runs: band 31 +-6.9%, band 0 +-10.2% (benches/vco.sh tt -40 and tt 125). The V/R current itself moves 8.3% over the range (benches/bias.sh, the kit's res_high_po temperature coefficient) | shown at band 16 and 31; band 0 missed by 0.2% |
| R5 | band plan short, band-0 step too big | benches/vco.sh at the six corner-temperature points (schematic): thermometer bank of 31 graded units on each ring node; largest step 3.57-3.93% at tt and ff, 4.07% (ss 125 C) and 4.45% (ss -40 C, band 0); reach: band 31 at VL 353.2 MHz worst (ff -40 C, target <= 360), band 0 at VH 893.9 MHz worst (ss 125 C, target >= 880); overlap >= 41.1% | reach shown; step target 3-4% missed at ss (4.45%) |
| R6 | V-to-I dead at the window's low end | benches/vco.sh at six points (schematic): the V-to-I forces VCTRL across Rd with a native-NMOS amplifier; half-window slopes within 9.6% of each band's chord at every point (ss 125 C worst; limit +-15%); Kvco VL/Vmid/VH 525/479/433 MHz/V at ss 125 C, 530/497/465 at ss -40 C | shown |
| R7 | whole transistor loop too slow for CI | timed whole-transistor run at tt (benches/loop.sp, every block on transistors, 0.44 us from lock): 4 min 34 s of one thread, i.e. about 5.2 min for 0.5 us and over 2 hours for the 12 us that settling takes here (benches/loop_settle.sp locks in about 5 us) | shown: the specification's two-run form (benches/loop.sh) |
| R8 | flicker and bias noise break 15 ps | jitter by source (ISF and .noise) is not built | pending (model) |
| R9 | whole-cycle counts can't resolve the rows | `make -C meas test`: exact N x fref at 20 random window offsets reads 0.000000% error, a 0.15% offset reads 0.150000% | shown |
| R10 | lock detector samples on the locked edge | the logic is not built; rule in doc/design.md | pending (logic) |
| R11 | out-of-range N, failed acquisition, divider overspeed | `bash benches/presc45.sh` (schematic): the prescaler counts to 3.6 GHz (tt, ff -40 C), 2.4 GHz (ss 125 C), 2.0 GHz (ss -40 C, the slowest point); the VCO's band 0 at 0.84 VDD, near the pump's top, is 2.32 GHz at ff -40 C (x1.2 = 2.8 GHz, under 3.6); at ss the VCO tops 1.06 GHz at VH (ss -40 C), and its frequency at the pump's top there was not run. The divider counts N = 19 right at 1.4-2.0 GHz at every corner run (benches/divider.sh). The logic's refusal and timeout are not built | prescaler shown at ff and tt; ss at the pump's top not run; pending (logic) |
| R12 | feedback-domain reset never applies | benches/divider.sh (schematic): with RSTB low, FB and MC stay low with the clock stopped low and stopped high; the first FB edge comes 6-7 prescaler periods after release. The logic's reset test is not built | divider shown; pending (logic) |
| S1 | start-up calibration runs before the ring's filtered current settles | the ring's fixed-current filter is 1.2 MOhm, 3.9 pF (34 kHz at tt, 46 kHz at ff -40 C, computed from the kit's sheet values: a 4.7 us time constant, about 30 us to 0.2%); not simulated from EN yet. Rule: the sequencer holds VCO_ON for it (doc/design.md). See also O5 | pending (logic, model) |
| S2 | bandwidth after a temperature change measured with fresh trim | the model is not built; rule in doc/design.md | pending (model) |
| S3 | ACQUIRE timeout equals the shortest lock detection time | the logic is not built; rule (timeout >= 512 cycles, starting phase swept over a whole reference cycle in the logic bench) in doc/design.md | pending (logic) |
| S4 | the divider can reload P and S while the logic changes them | benches/divider.sp part B (schematic, tt, ss, ff and crossings): ten changes 31 <-> 32 landing -18.7 to +18.4 ns from a reload gave 28 periods, every one 31 or 32; P and S sampled through identical gates and flip-flops. benches/divider_window.sp: a change landing in a 15-30 ps window at the reload edge gives one period of 33, 35 or 39 | shown for the plan's timing (P and S launched on the reference's falling edge, at least 10 ns from the reload in lock); the edge window stays listed (doc/design.md) |
| O1 | the K register of 8 bits can't hold K (~900) | doc/design.md: K is 10 bits or held as K/4 | pending (logic) |
| O2 | the filter's closed-loop bandwidth is ~1.9 fc, not 1.33 fc: fc 0.85 MHz puts the bandwidth on the 1.6 MHz ceiling | loopcalc (estimate): fc 0.6 MHz gives 1.10 MHz | shown (estimate) |
| O3 | the VCO's gain is 2.3 times the plan's (Kvco/f 0.68 /V at tt) | benches/vco.sh at tt; the filter and Icp (trim 7) are designed from it; a 265 pF C1 would be needed at trim 15 | shown |
| O4 | IB_CP has no receiver in the plan's port lists | left open in circuits/pll.spice (a mirror output left open draws nothing) | noted |
| O5 | the VCO's switched-off bank plates float: after a start, or a band step, the frequency creeps up for microseconds as their DC level settles through the switch's junction | a 1.5 us run of bias + VCO at band 6 from EN (build/run/drift, schematic, tt): 800.48 MHz at 20-60 ns, 801.31 at 400 ns, 801.80 at 1.4 us (+0.17%), with the filtered current's node flat. The loop bench lets 200 ns pass before the loop closes. Fix to make: hold each off plate near VDD/2 through a high-value resistor (settling R C of tens of ns) | missed (open); on signoff/pending |
| O7 | static phase offset of the transistor loop at the pins: FB crosses VDD/2 before REF in lock | benches/loop.sh (schematic, transistor run): the pump's charge per cycle against the phase error is zero at -29 ps (tt), -56 ps (ss), -20 ps (ff); the settling run, whose FB comes from a behavioural divider, locks within 10 ps. The FB edge from the TSPC counter and the PFD's input threshold are the suspects; not yet traced | open (noted) |
| O6 | the prescaler's input and the output buffer's input differ (about 3 fF and 4.2 fF): the VCO's two taps see unequal loads | benches/vco.sh loads both taps with outbuf's first stages (the heavier) | noted |
