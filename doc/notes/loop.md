# Notes: the loop bench and the static phase offset

Bench `benches/loop.sh` (decks `benches/loop.sp`, `benches/loop_settle.sp`,
`benches/loop_behav.sp`), the top level `circuits/pll.spice`, the offset
bench `benches/divider_offset.sh` (deck `benches/divider_offset.sp`) and
`tools/plot_loop.py`. Every figure is from the schematic (kit devices with
junction areas and estimated wire loads, ngspice 45) and names its run.
Corners: tt (1.8 V, 27 C), ss (1.71 V, 125 C, res and cap high), ff
(1.89 V, -40 C, res and cap low).

## 1. The two runs

The whole transistor loop costs about 1.3 s of one thread per nanosecond of
simulated time here (section 5), and settling from Vmid takes about 5 us, so
the loop is shown in the specification's two-run form.

1. Settling run, `benches/loop_settle.sp`: bias, PFD, pump, filter and
   comparators on transistors. The oscillator is an XSPICE `d_osc` through
   the transistor VCO's frequency at VL, Vmid and VH of the chosen band (the
   calibration's points), the divider a `d_fdiv` by N. FB leaves the divider
   model through a 100 ps edge behind 200 Ohm, as REF does; the transistor
   divider's FB edge is now about that (section 3). The pump's reference is
   the VCO's IRP as section 4 builds it. The run starts as ACQUIRE does: the
   filter precharged to Vmid, the first reference edge at 45 ns, and lasts
   12 us. Steps are at most 2 ns between edges (the filter's time constants
   are 33 ns and more), with KLU: 5.2 min against 7.7 min at 500 ps without
   KLU, same lock time to 1 ps (tt, under load).
2. Transistor run, `benches/loop.sp`: every block on transistors
   (`circuits/pll.spice`), the tile clock into 1 pF, ten reference cycles
   started in lock. Steps of at most 25 ps (50 a cycle at 800 MHz), KLU.
   KLU gave the same VCO frequency to 1e-10 and took 30% less CPU on a
   25 ns piece at tt. A 20 ps step reads the ring 0.065% faster than 25 ps;
   this is one reason why the run calibrates its own frequency (section 2).

`benches/loop_behav.sp` is the loop on behavioural blocks that first set the
polarities (UP raises VCTRL, a higher VCTRL runs faster), the divider's count
and the lock criterion. It holds no product circuitry, and its filter, pump
and gain (250 MHz/V) are the first cut's.

## 2. Steps of benches/loop.sh

1. Calibration. The sign-off bench loop is `bash benches/model.sh loop`
   (doc/notes/model-fit.md): it fits the loop model at the corner's own
   temperature (VCO grid of bands 0, 16 and 31 at VL, Vmid and VH, pump,
   filter, comparators, PFD; about 140 CPU-seconds) and then runs
   benches/loop.sh with FIT_DIR set. The band then comes from the logic's
   binary search run on the fit (`build/bin/loopsim --fit DIR cal N TEMP`;
   MSB first, a bit stays set while the band still runs at or above
   N fref at Vmid); without FIT_DIR, loop.sh searches on the transistor VCO
   (`benches/vco.sh points`, five points). Either way the band is then
   measured on the transistor VCO (bias + VCO + tap loads) at VL, Vmid and
   VH, one `vco.sh points` run a level side by side with the summed-current
   run (about 50 s of wall less than one run of three points). N is an argument (16..32, P = N >> 2, S = N & 3); the frequency
   pass reads to 30 VCO cycles after the divider's release, since its
   first edge comes about 25 cycles after it at any N (doc/notes/divider.md). The trim is the design's rule in the logic's
   integers, `build/bin/meas trim`: C_L and C_H = floor(W f / (N fref)) at
   VL and VH with W = 256, q = floor((2K(C_H + C_L) + 64(C_H - C_L)) /
   (128(C_H - C_L))), trim = clamp(q - 1, 0, 31), K = 290 (the logic's
   default, doc/registers.md). The lock
   point and the local gain come from `build/bin/meas lockpoint`. The VCO's
   summed current against VCTRL comes from `benches/vco_irp.sp` (section 4).
2. Settling run: `locked` by the design's criterion (last 25 reference
   cycles, frequency within 0.1%, phase error within +-50 ps), the lock time,
   and the filter's three node voltages at the end. It runs 8 us: lock came
   at 2.0-6.2 us from Vmid (tt 4.3, ss 6.2, ff 2.0 us in the clean-clone
   run on 5c55a0d), and the criterion needs 25 cycles (1 us) after it.
   From -1 ns in place of -4.5 ns of starting phase error, lock came at
   4.5 us (tt) and 5.9-6.0 us (ss) all the same: the frequency from Vmid
   sets it (design runs, build/run/lead-st, schematic). Its last microseconds
   also let the pump's inner nodes settle before their state is saved: with
   lock 1.8 us before the end (ss) the main run's phase error drifted
   further than with 3.8 us (below, section 6).
3. Frequency passes: `loop.sp` with the reference held low. The ring
   starts from the operating point with its node nc held at 0, so every
   run starts it the same way. (Held at na, the ff operating point went
   unsolved after gmin and source stepping; started from the unheld
   operating point, the ring's start time moved with the filter's preset,
   and the first FB edge of the main run missed its prediction by 42 ps at
   tt and 304 ps at ss.) Read in 10 ns windows of the clean-clone run's
   main runs (5c55a0d), it is within 0.01% of its settled frequency from
   40 ns at tt and ff and from 70 ns at ss (800.14 MHz over 60-70 ns). The
   divider is released at 50 ns at tt and at 80 ns at ss and ff (at ff
   released at 50 ns, the correction's fit read r^2 0.883 and 0.900 with
   REF 20 and 40 ps ahead, build/run/lead-v4, against 0.945 from 80 ns;
   failure loop 10), and the
   VCO is read from there to the first FB edge (about 32 ns later), before
   the pump can act; an earlier reading aims the retune wrong (failure
   loop 3). Read from 70 ns over ten cycles only, the start frequency
   scattered by 0.005% and the agreement moved from 67 to 122% at tt
   (build/run/lead-loop, schematic). The first
   pass runs beside the settling run, with the filter at rest at the fitted
   oscillator's lock point; its frequency is carried to the settled control
   voltage by Kvco, where that voltage is VCTRL after it shares its charge
   with C2 through R3 ((C3 VCTRL + C2 IN) / (C2 + C3)), as it does within
   the read (R3 C3 33 ns; failure loop 11). The fitted oscillator and the transistor VCO inside the
   loop differ by a few hundredths of a percent: the three filter nodes
   move together by (800 MHz - f) / Kvco and the first FB edge by the ratio
   of the frequencies. A second pass (secant) checks a retune of 0.1% or
   more; a smaller one is checked by the main run's own start.
4. Main run: started in lock, REF's mid-level crossing 40 ps ahead of the
   first FB edge's (FB late), ten reference cycles. At 20 ps the clean-clone
   run on 4cb04ea read the ff correction's fit at r^2 0.883 and failed
   lock there (failure loop 10). Started with REF and FB
   together, the error at ff stayed within 5 ps, too little spread for the
   correction's fit (r^2 0.80). With the fit from the fourth cycle, as when
   the pump started from its operating point and its first three pulses
   carried start charge, ff read r^2 0.65 over errors of 2-11 ps. With the
   pump's and the filter's cyclic state from the settling run, held to the
   first REF edge (below), the first pulse follows the fitted line too,
   and the runs of section 6.3 read r^2 0.951-0.998. Its stretch before the
   first REF edge repeats the pass and must be within 0.02% of 800 MHz; if it
   isn't after an unchecked retune, one more retune and run (`main_runs`).
   Beside it runs the step run (`step/`): the same deck and state with
   REF a further 1 ns ahead, six reference cycles (section 6).
5. Figures of the main run:
   - `count_min`, `count_max`: VCO cycles between FB edges (N).
   - The correction's sign: the filter's charge q = C1 V(top1) + C2 V(IN) +
     C3 V(VCTRL) (drawn values, read from `circuits/lpf.spice`) 1 ns before
     each REF edge; its change over each cycle against that cycle's phase
     error, fitted by `build/bin/meas fit` from the second cycle on. The slope must be positive (FB
     late charges up) with r^2 >= 0.9. Its zero is `static_offset_ps`.
   - The spur over the last eight reference periods: the log prints the
     stretch (`spur_from_ns`, `spur_to_ns`) and the lock criterion over it
     (largest phase error, mean frequency error); `spur_stretch_locked` = 1
     when both hold, so the log says whether the spur was read in lock.
     Power over the same stretch.
   - `locked` = 1 when the settling run locks, the count is N in every
     period and the correction has the right sign: the specification's
     two-run form.
   - `agreement_pct`, `agreement_worst_ps`, `agreement_step_ps` and
     `drift_ps` from the two runs and the model (section 6).
6. `cpu_s`: the CPU time (user + sys) of every simulation step, from
   bash's `times` in a subshell around each; `cpu_cal_s`, `cpu_settle_s`, `cpu_fbcal_s`,
   `cpu_loop_s`, `cpu_step_s` by part; `wall_s`.

The pump's inner nodes (every node of circuits/cp.spice but its ports, and
but the static inverters of EN and the trim bits) start the main run at
the settling run's values 1 ns before its last reference edge, and
switches hold them there until 1 ns before the main run's first REF edge
(benches/loop.sp): left idle for the 110 ns to that edge, the pump gave
1.3-1.9 fC more than its error's charge there (failures, loop 20-21).
From the operating point instead, the pump's first two pulses carried
3.1 and 1.1 fC more than the loop's later ones (tt): its down cascode's
inner node recovers over about 40 ns after each pulse, so the pump's
cyclic state differs from its idle one. That extra charge lifted VCTRL by
0.35 mV for about 100 ns (+0.045%), and the phase error ran from +12.6 to
-62.5 ps in seven cycles, outside the lock criterion (failure loop 6).
The VCO's current chain (vf, ps, ic) starts at the end of the first
frequency pass, with the ring running. The filter is held with the pump:
top1 at the settling run's value at the pump's instant, IN and VCTRL by
their gaps to top1 there (each pulse lifts IN, the pump's tail draws it
below top1 by the next edge: IN 96-163 uV and VCTRL 26-40 uV under
top1). The frequency passes hold all three at top1, VCTRL's mean over a
cycle in lock, as no mean current flows in R2 or R3 (section 6.3).

Before the VCO's off bank plates had a DC path, the transistor run needed a
200 ns pre-run with the divider held and a 1 TOhm shunt at every node (the
ff operating point did not converge). Both are gone.

## 3. Static phase offset

The first transistor runs settled with FB crossing VDD/2 before REF: the
pump's charge per cycle against the phase error crossed zero at -29 ps (tt),
-56 ps (ss), -20 ps (ff), while the settling run, whose FB came from a
behavioural divider, locked within 10 ps.

Bench: `bash benches/divider_offset.sh CORNER` runs the transistor divider
at N = 32 from a clock like the VCO's tap (as `benches/divider.sp`), its FB
into the PFD and the pump with bias, filter and comparators, and the
filter's node held at a fraction of VDD through 10 Ohm. The reference has
100 ps edges behind 200 Ohm; it holds a phase error of +20 ps (FB late) for
four cycles, while the pump's inner nodes settle from the operating point,
then the error falls 15 ps a cycle for six. A current-controlled source
copies the held node's current into 1 pF, so each cycle's net charge is the
simulator's own bookkeeping; `build/bin/meas fit` on the six cycles gives
the zero, the static offset at the pins. `FBPULSE=1` puts a source of
`FBEDGE` edges behind 200 Ohm in place of the divider's FB.

Trace at the old circuits: the pump at the old loop's trims (7, 9, 6) with
its IR from bias, filter node at Vmid, two warm-up cycles (scratch decks of
the same form, build/run/loop-o7):

| FB into the PFD | tt | ss | ff |
|---|---|---|---|
| divider, TC from one N 1 / P 2 inverter | -32 ps | -57 ps | -21.5 ps |
| a source like REF (100 ps edges) | +4 ps | -5.5 ps | |
| a source of 300 ps edges | -28 ps | | |
| divider, TC buffered (below) | +2 ps | -13 ps | +4 ps |

FB's edge at the PFD input (10-90% / 50-66% of VDD, rising): REF 80 / 16 ps
at every corner; the old divider 285 / 49 ps (tt), 358 / 60 ps (ss),
244 / 44 ps (ff); the buffered one 94 / 16 ps (tt), 117 / 19 ps (ss),
77 / 13.5 ps (ff).

Cause. pcount's TC, which is FB, came from a single N 1 / P 2 inverter whose
input, tcb, is the output of a TSPC stage 3 (two 0.42 um NMOS in series)
that also drives the three reload muxes. tcb fell slowly and FB rose with a
long top. The PFD's flip-flop pulls its state node through an NMOS stack
against a keeper, and on a slow input it fires about 0.66 VDD up the edge,
not at VDD/2: the loop therefore balances when FB's mid-level crossing comes
early, by about 0.16 ps for each ps that FB's edge (0 to 100%) is slower
than REF's (the 300 ps source moved the zero by -32 ps against the 100 ps
one). The filter's and the pump's DC leakage at the held node are 0.06 nA
(tt) to 0.7 nA (ss, Vmid), under 2 ps; the comparators take no DC current.

Fix (circuits/pcount.spice): TC leaves through three inverters, N 0.64 /
P 1.26 (tci, which also feeds pcount's muxes), N 0.64 / P 1.26, and N 3 /
P 6 on FB (about 45 fF of PFD input, route, scount and the logic's counter).
`benches/divider.sh tt` after the change: every count right, 0.147 mW at
800 MHz (0.145 before).

With the pump fed from the VCO's IRP (section 4), trim 15, filter node at
Vmid, `benches/divider_offset.sh` (fitted over six cycles, r^2 >= 0.998):

| run | tt | ss | ff |
|---|---|---|---|
| divider's FB (buffered) | -10.2 ps | -31.8 ps | -5.1 ps |
| the same, pump's up clamps 1.2 um (the pump's fix) | +7.0 ps | -4.5 ps | +6.5 ps |
| FBPULSE=1, a source like REF | -7.7 ps | -22.5 ps | not run |
| charge gain, divider's FB | 0.0209 fC/ps | 0.0164 fC/ps | 0.0266 fC/ps |

So the divider's edge cost 2.5 ps at tt and 9.3 ps at ss (its edge is 37
ps slower than REF's there), and the larger part was the pump's own
balance: up outlasted down in every reset, since the up switch takes UPB
and its clamp UP, UPB leads UP by 16-63 ps, and a 0.5 um clamp let the
source node keep the up devices on. With the up clamps at 1.2 um the
offset at the pins is +7.0 / -4.5 / +6.5 ps (tt / ss / ff; the pump's
traces and its other figures are in doc/notes/bias-cp-pfd.md).

## 4. The pump's reference (IRP)

Wiring of `circuits/pll.spice`: the pump's IR is the VCO's last port IRP,
I_sum / 54 from the ring's summed starving current, with 23 fF of route
(150 um); bias's IR_CP and IB_CP are spares, left open. The comparators watch
the filter's IN node (C2), which sits at VCTRL's DC level: their input pairs
load a node by 30-90 fF near and past VL and VH (`benches/wcomp.sp`), 0.6%
of C2, where on VCTRL they would move the R3-C3 pole.

The settling run has no transistor VCO, so its IRP is built the way the
VCO builds it, from a sum fitted at the corner: `benches/vco_irp.sp` gives
the VCO's summed current at five control voltages (0.32-0.68 VDD); a
B-source sinks half of it, piecewise linear in VCTRL, from a copy of the
VCO's IRP diode (lvt PMOS 6 x 6.67/12), and one unit of that diode feeds the
pump. The pump current then follows VCTRL through the settling as it does
in the loop, and the mirror's output and compliance are the kit's devices.
The B-source belongs to the run's behavioural oscillator and is fitted like
its frequency; the diode's sizes are copied from `circuits/vco.spice` and
must follow it. `benches/divider_offset.sp` feeds its pump the same way
from a fixed sum, the VCO's at the held level.

## 5. Run time

CPU seconds of one thread by part (`bash benches/loop.sh CORNER`, three
corners side by side with other work on an 8-core machine, 2026-12-21,
schematic):

| part | tt | ss | ff |
|---|---|---|---|
| calibration (band search, gain points, summed current) | 201 | 178 | 213 |
| settling run (10 us) | 271 | 294 | 256 |
| frequency pass (80-111 ns) | 172 | 159 | 200 |
| transistor run (ten cycles, about 510 ns) | 601 | 566 | 721 |
| whole, CPU | 1245 | 1198 | 1389 |
| whole, wall | 1083 | 1049 | 1199 |

The sign-off run of bench loop (`.ci/run` on a clean clone of 246d94a,
twelve runs at once on 8 cores, 2026-12-21, schematic; the fit of
`benches/model.sh loop` is the rest):

| part | tt | ss | ff |
|---|---|---|---|
| calibration (gain points side by side, summed current) | 113 | 111 | 130 |
| settling run (8 us) | 216 | 224 | 191 |
| frequency passes (divider at 50 ns tt, 80 ns ss and ff) | 111 (one) | 258 (two) | 163 (one) |
| transistor run (ten cycles) | 620 | 609 | 789 |
| the fit | 141 | 120 | 152 |
| whole, CPU | 1202 | 1321 | 1424 |
| whole, wall | 1227 | 1343 | 1392 |

The first frequency pass runs beside the settling run. The transistor run
is about 1.2-1.6 s of one thread per simulated nanosecond, the most at ff.

With the VCO's new current chain and the phase step's run B (`.ci/run` on
a clean clone of 8eb2e0c, twelve runs at once on 8 cores, 2026-12-22,
schematic), on a machine that ran every part about three times faster:

| part | tt | ss | ff |
|---|---|---|---|
| calibration | 34 | 33 | 40 |
| settling run (8 us) | 86 | 74 | 95 |
| frequency pass | 55 | 62 | 77 |
| run A (ten cycles) | 192 | 208 | 240 |
| run B (the 1 ns step, six cycles, beside run A) | 147 | 139 | 180 |
| the fit | 41 | 37 | 45 |
| whole, CPU | 555 | 553 | 677 |
| whole, wall | 449 | 450 | 511 |

## 6. Agreement with the model (row model_agreement) and the run's drift

### 6.1 The measure: a 1 ns phase step, two runs from one state

Run A is the main run (REF 40 ps ahead of the first FB edge, ten cycles,
`loop/`). Run B (`step/`) runs beside it on the same deck from the same
state (pump, filter, VCO chain, ring start, divider release) with REF a
further 1 ns ahead, for six cycles. The difference d(K) = e_B(K) - e_A(K)
of their PFD phase errors is the loop's response to a 1 ns phase step;
whatever the start carries that is not at rest drifts both runs alike and
cancels.

The model (`build/bin/loopsim --fit FIT agree agree.txt`, the loop model's
notes, section 5) starts twice from the same state: N, band and trim, the
filter's three nodes 1 ns before run A's first REF edge, the ring scaled
to the run's measured start frequency, and the first feedback edge forced
at e_A(1) and at e_B(1). Then

    loop.agreement_pct      = 100 max_{K = 2..6} |d_model(K) - d_run(K)| / |d_run(1)|
    loop.agreement_worst_ps = max_{K = 2..6} |d_model(K) - d_run(K)|
    loop.agreement_step_ps  = d_run(1)

The step: 1 ns is 4 % of the 25 MHz period, inside the PFD's linear range
(+-40 ns) and the pump's (a 1 ns pulse, 16-21 fC at trim 15, moves IN by
3-4 mV); it is many times the run's drift below, and the bench prints the
step it read. Six cycles: the response falls to 45-60 % of the step by
K = 6 and the difference is largest there; the step run costs 125-165
CPU-s a corner.

### 6.2 The drift (loop.drift_ps)

The drift is how far run A's error moves from where the loop's own step
response takes it: with o the static offset (the charge fit's zero,
section 2) and h(K) = d_run(K) / d_run(1) from the two runs,

    loop.drift_ps = max_{K = 1..6} |e_A(K) - o - (e_A(1) - o) h(K)|

No model enters it. A run started at rest in lock reads 0; a start that is
not at rest moves run A by its own relaxation on top of the loop's
correction. It covers the six cycles of the step run.

### 6.3 Runs

`bash benches/model.sh loop CORNER` (N 32) and, by hand, `bash
benches/model.sh loop CORNER 16`, each in its own folder (schematic,
ngspice 45, 2026-12-21; at most three ngspice runs at once, so wall times
are stretched; CPU is the whole bench with the fit). The bench as it
stands is attempts 3 and 4 below; a row from build/run/a3-... is one whose
carried frequency was within 0.002 %, so attempt 4 would retune nothing
there, but for ss N 16 (0.0021 % fast; not repeated):

| corner, N | run | agreement | worst difference | step | drift | e_A(1) -> e_A(10) | offset | fit r^2 | locked | spur | power | CPU |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, 32 | build/run/a4-loop-tt | 0.78 % | 7.8 ps (K = 6) | 998.0 ps | 8.9 ps (K = 5) | 39.4 -> 7.6 ps | 9.6 ps | 0.989 | 1 | -65.4 dBc | 10.03 mW | 455 s |
| ss, 32 | build/run/a3-loop-ss | 1.68 % | 16.8 ps (K = 6) | 999.6 ps | 6.8 ps (K = 6) | 53.6 -> 7.6 ps | 3.7 ps | 0.963 | 1 | -62.9 dBc | 8.33 mW | 440 s |
| ff, 32 | build/run/a4-loop-ff | 1.94 % | 19.5 ps (K = 5) | 1001.7 ps | 13.1 ps (K = 5) | 33.9 -> 1.8 ps | 6.3 ps | 0.994 | 1 | -64.4 dBc | 12.27 mW | 569 s |
| tt, 16 | build/run/a3-loop-tt-n16 | 1.25 % | 12.5 ps (K = 6) | 999.8 ps | 17.7 ps (K = 6) | 35.8 -> -7.3 ps | 8.1 ps | 0.986 | 1 | -67.9 dBc | 7.64 mW | 537 s |
| ss, 16 | build/run/a3-loop-ss-n16 | 1.78 % | 17.8 ps (K = 6) | 1000.2 ps | 36.2 ps (K = 6) | 35.7 -> -40.9 ps | -5.5 ps | 0.979 | 1 | -71.4 dBc | 6.18 mW | 487 s |
| ff, 16 | build/run/a4-loop-ff-n16 | 1.75 % | 17.5 ps (K = 6) | 1003.9 ps | 17.9 ps (K = 5) | 34.4 -> -11.5 ps | 6.1 ps | 0.936 | 1 | -67.6 dBc | 8.60 mW | 609 s |

The agreement row holds at every corner with a margin of ten: the model
follows the transistors' step response within 8-20 ps of a 1 ns step,
the transistors' response a little slower (the model's d(K) 1-3 % under
the runs' at K = 5 and 6).

The drift is under 10 ps at tt and ss N 32 only: tt N 16 (17.7 ps),
ss N 16 (36.2 ps, the error from +35.7 to -40.9 ps against an offset of
-5.5 ps), ff N 32 (13.1 ps) and ff N 16 (17.9 ps) are left. In the
ss N 16 run the filter's charge fell 1.7 fC over the first three cycles while FB was late, and the VCO chain's ps rose 0.5 mV
in 60 ns from its value at the end of the frequency pass (band 19 there,
the pass's second run); the pump's cyclic state from the settling run,
whose IRP is a fitted replica, is one suspect, not traced. The other is
attempt 1 itself: the chain's nodes are taken at pass 1's control
voltage, while the main run starts at the settled one (0.85 mV higher at
ss N 32, more after a second pass), and the operating point would have
given the chain's running values for that voltage directly. A copy of the
bench with the chain from the operating point (ss N 16, a scratch tree,
schematic) read drift 32.7 ps, the error from +35.4 to -35.7 ps,
agreement 1.73 %: the chain is not the main cause.

On the extracted VCO (failures, loop 17 to 19) the largest part at ss
was the bank: at band 0 every unit is off, and from the held start the
plates on the held-low nodes nb and nc sit at 0 V, ride up with their
node and come down only by the switch's leakage (tau about 60 ns at
125 C), so run A's ring ran 0.1 % fast through its first cycles. Pass 1
now writes the 93 plates with the ring nodes; every later run starts each
plate on the line that its unit's plate on na follows over the pass's
last 5 ns, at its own node's held value, and a second pass always reads
the frequency from that start. The ring's frequency is then flat from
40 ns.

The rest was the start of the pump and the filter (failures, loop 20 to
22): both are held until 1 ns before the first REF edge at the settling
run's state 1 ns before an edge, the filter by its gaps to top1 (above).
By hand (`signoff sim signoff/climb.toml loop --corner C --out
build/g6d-C`, and with LOOP_N=16 into build/g6n16-C; extracted VCO,
2026-12-23; four benches at once):

| corner, N | run | agreement | drift | e_A(1) -> e_A(10) | offset | fit r^2 | locked | spur | power | IN / VCTRL gap |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, 32 | build/g6d-tt | 1.02 % | 10.5 ps | 37.8 -> -0.7 ps | 8.8 ps | 0.997 | 1 | -63.3 dBc | 10.03 mW | -125 / -34 uV |
| ss, 32 | build/g6d-ss | 0.61 % | 1.2 ps | 35.6 -> 4.3 ps | 0.9 ps | 0.994 | 1 | -64.9 dBc | 8.50 mW | -163 / -26 uV |
| ff, 32 | build/g6d-ff | 0.44 % | 1.9 ps | 38.6 -> 5.6 ps | 11.4 ps | 0.951 | 1 | -59.8 dBc | 12.40 mW | -101 / -40 uV |
| tt, 16 | build/g6n16-tt | 0.86 % | 2.8 ps | 38.7 -> 8.6 ps | 10.3 ps | 0.998 | 1 | -66.5 dBc | 7.69 mW | -124 / -33 uV |
| ss, 16 | build/g6n16-ss | 0.72 % | 1.7 ps | 39.6 -> -1.0 ps | -1.5 ps | 0.996 | 1 | -68.7 dBc | 6.22 mW | -152 / -28 uV |
| ff, 16 | build/g6n16-ff | 1.17 % | 2.3 ps | 43.4 -> 7.6 ps | 5.5 ps | 0.945 | 1 | -62.6 dBc | 8.69 mW | -96 / -37 uV |

The drift is under 10 ps at every corner and N but tt N 32, 0.5 ps over:
there run A's error falls about 2.5 ps a cycle faster than its step
response over the first five cycles, while the cycle's mean VCTRL
accounts for about a third of it; the divider released at 80 ns in place
of 50 ns read 10.6 ps, so it is not the ring's start. Not traced further.

Attempts (failures, loop 12 to 16):

1. The VCO's current chain (vf, ps, ic) started from the end of the first
   frequency pass, the rest as before (build/run/fit-loop-CORNER, N 32):
   agreement 0.94 / 1.47 / 1.72 % (tt / ss / ff), worst 9.4 / 14.7 /
   17.2 ps at K = 6 / 6 / 5; drift 24.2 / 19.8 / 18.2 ps. ps and ic do
   not move over the pass: at the operating point the held ring draws the
   same summed current (VCTRL / Rd). Kept; not the cause.
2. The pump's bias lines vbn, vbp and vcn also from the pass
   (build/run/a2-loop-ss and -ff): drift 20.6 / 19.7 ps (ss / ff),
   agreement 1.66 / 2.04 %. vbn walked from the pass's 0.7118 V to
   0.7132 V, the settling run's value: its cyclic state, not its idle one,
   is the running one. Not adopted.
3. The filter at rest: the settling run ends with IN 0.09-0.21 mV under
   top1 (VCTRL 0.02-0.10 mV under), and IN's relaxation into C1 through R2
   lifted VCTRL by about 0.12 mV over 200 ns (+0.012 % of the ring at ss),
   which ran FB about 20 ps early in six cycles. Fix: the three nodes start
   at their charge-weighted level (C1 top1 + C2 IN + C3 VCTRL) / (C1 + C2 +
   C3), the pass's frequency carried to it. ss N 32 drift 6.8 ps; but tt
   started 0.018 % slow, inside the 0.02 % that needed no retune, its
   error stayed at 39-33 ps and the charge fit read r^2 0.863: locked 0.
4. A carried frequency 0.002 % or more off 800 MHz is retuned (no new
   pass; the main run's own start is still held to 0.02 %). tt N 32: the
   start 0.0057 % slow, the error from 39.4 to 7.6 ps against an offset of
   9.6 ps, drift 8.9 ps, locked; ff N 32 (carried 0.0043 % fast): drift
   13.1 ps (20.7 before), locked; ff N 16 (carried 0.0064 % slow): drift
   17.9 ps, charge fit r^2 0.936 (0.849 before), locked.

History: the old measure divided the worst difference of the errors
themselves over ten cycles by e(1), the 18-47 ps that the run starts
with, while the run's own start drifted by as much; it read 66.7 / 114.6 /
36.4 % in a sign-off run and 70.3 % at tt in the last design run, with the
model right on a larger step. Its three attempts (the model's ring scaled
to the run's start frequency, the ring's creep traced and cleared, the
model started 1 ns early so that it keeps the first reference edge) stay
in the model.

Measured and not adopted: the band from the guide of benches/vco.sh and
the loop's fit at that band alone (about 200 CPU-s a corner less): the
guide picked other bands than the logic, the runs drifted further and at
ff the correction's fit read r^2 0.849 (failures, loop 9).

## 7. Open

- The settling run's oscillator is piecewise linear through the band's
  VL, Vmid and VH points.
