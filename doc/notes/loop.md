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
   carried start charge, ff read r^2 0.65 over errors of 2-11 ps; with the
   pump's state from the settling run only the first pulse does (0.8 fC
   over the fitted line at ff), and from the second cycle the same runs
   read r^2 0.997 / 0.980 / 0.914 (tt / ss / ff). Its stretch before the
   first REF edge repeats the pass and must be within 0.02% of 800 MHz; if it
   isn't after an unchecked retune, one more retune and run (`main_runs`).
5. Figures of the main run:
   - `count_min`, `count_max`: VCO cycles between FB edges (N).
   - The correction's sign: the filter's charge q = C1 V(top1) + C2 V(IN) +
     C3 V(VCTRL) (drawn values, read from `circuits/lpf.spice`) 1 ns before
     each REF edge; its change over each cycle against that cycle's phase
     error, fitted by `build/bin/meas fit` from the second cycle on (the
     first still carries about 0.8 fC of the start, below). The slope must be positive (FB
     late charges up) with r^2 >= 0.9. Its zero is `static_offset_ps`.
   - The spur over the last eight reference periods: the log prints the
     stretch (`spur_from_ns`, `spur_to_ns`) and the lock criterion over it
     (largest phase error, mean frequency error); `spur_stretch_locked` = 1
     when both hold, so the log says whether the spur was read in lock.
     Power over the same stretch.
   - `locked` = 1 when the settling run locks, the count is N in every
     period and the correction has the right sign: the specification's
     two-run form.
6. `cpu_s`: the CPU time (user + sys) of every simulation step, from
   bash's `times` in a subshell around each; `cpu_cal_s`, `cpu_settle_s`, `cpu_fbcal_s`,
   `cpu_loop_s` by part; `wall_s`.

The pump's inner nodes (every node of circuits/cp.spice but its ports) start
the main run at the settling run's values 1 ns before its last reference
edge. From the operating point instead, the pump's first two pulses carried
3.1 and 1.1 fC more than the loop's later ones (tt): its down cascode's
inner node recovers over about 40 ns after each pulse, so the pump's
cyclic state differs from its idle one. That extra charge lifted VCTRL by
0.35 mV for about 100 ns (+0.045%), and the phase error ran from +12.6 to
-62.5 ps in seven cycles, outside the lock criterion (failure loop 6).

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

## 6. Agreement with the model (row model_agreement, open)

The loop bench ends with the model run from the transistor run's state
(`build/bin/loopsim --fit FIT agree agree.txt`, doc/notes/model.md): N, band
and trim; the filter's three nodes 1 ns before the first reference edge;
the ring's frequency measured before that edge (the fit scaled to it); and
the first phase error e(1). The model then predicts e(2..10), and
loop.agreement_pct = 100 max |e_model(K) - e_run(K)| / |e(1)|.

tt, N 32 (`bash benches/model.sh loop tt`, 2026-12-21; errors in ps):

| K | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| transistors | 18.5 | 15.9 | 9.8 | 3.8 | -2.2 | -6.0 | -9.3 | -11.5 | -13.5 | -13.3 |
| model | 18.5 | 18.6 | 17.0 | 14.1 | 10.6 | 7.0 | 3.4 | 0.2 | -2.7 | -5.2 |

70.3 % against 20 %: the transistors' correction runs two to three cycles
ahead of the model's. The sign-off run (`.ci/run`, bench loop, 2026-12-21)
reads 66.7 / 114.6 / 36.4 % at tt / ss / ff; at ss the transistors fall
from +20.6 to -32.4 ps where the model reaches -8.1 ps, at ff they settle
from +21.2 to +1.3 ps where the model reaches -0.3 ps. Attempts, each recorded:

1. The model's ring at the fit's frequency started 0.4 % off the
   transistors' and drifted by about 900 ps a cycle. Fix: the fit is scaled
   to the run's measured start frequency (f_start_hz).
2. The ring's creep after its held start (about 0.01 % over 100 ns) was the
   suspect. Traced (doc/notes/vco.md, section 6.1): from a saved state the
   ring is flat within 2 ppm, and integrating the ring's own f(VCTRL) over
   the run's VCTRL puts the feedback edges within -1.5 to +5.7 ps of the
   transistors'. The ring is not the cause; the run's VCTRL is.
3. The model lost the first reference edge when the PFD's REF delay came
   out negative, and paired the first feedback edge with the next
   reference: a period off. Fix: the model starts 1 ns early (70.3 % from
   212922 %).

Left: VCTRL in the transistor run moves with no pump pulse at all (70 uV
over 350 ns with the reference held, tt), about 28 nA into the filter, and
the top-to-IN gap decays in 150-230 ns against 60 ns from the drawn values:
the pump's inner nodes relaxing from the settling run's state, which the
model's pump (currents only) does not hold.

Measured and not adopted: the band from the guide of benches/vco.sh and
the loop's fit at that band alone (doc/notes/model-fit.md, section 2.5),
with the first pass run before the settling run and scaling its
oscillator (`bash benches/model.sh loop tt|ss|ff` on a copy,
build/run/lead-v2, schematic, settling run 8 us). It cut about 200 CPU-s
a corner, but the guide picked band 6 at tt (the logic 7) and 13 at ff
(the logic 16); the transistor runs drifted from +11.5 to -38.8 ps (tt)
and +13.9 to -49.3 ps (ss), the agreement read 222 / 198 / 93 %, and at
ff the correction's fit read r^2 0.849, under 0.9: locked 0. The bench
keeps the logic's search on the three-band fit and the transistor gain
run (failures, loop 9).

## 7. Open

- The settling run's oscillator is piecewise linear through the band's
  VL, Vmid and VH points.
