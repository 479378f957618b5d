# climb-tile

A per-tile clock PLL IP for a many-core accelerator on SKY130 (sky130A), 1.8 V
(1.71 to 1.89 V), -40 to 125 C. The tile's power manager steps its clock from
400 to 800 MHz in 25 MHz steps off a 25 MHz reference (integer N = 16..32),
and the loop stays locked while the die heats and cools under it. A
current-starved three-stage ring VCO with a 31-unit thermometer capacitor bank
is retuned band by band for process and temperature; a TSPC pulse-swallow
divider, a tri-state PFD, a switched-source charge pump with a 5-bit trim, a
third-order passive filter, a window comparator on the control voltage and a
tapered output buffer with a duty-cycle loop complete the loop. What sets it
apart is a ratio-set loop gain: the pump's reference is a copy of the ring's
own summed starving current (IRP = I_sum / 54), and a gain count taken at
power-up sets the pump's trim, so the loop gain is the reference frequency
times a resistor ratio times a count (doc/design.md, section 1).

Every analog block is a hand-written SPICE subcircuit of the kit's devices
(circuits/), each with its own ngspice bench (benches/). The control logic,
climb_ctrl, is synthesisable SystemVerilog (rtl/) with its tests. An
event-driven C++ loop model (model/) wraps the Verilated logic and is
fitted at each corner to the blocks' transistor benches; the logic's
self-checking bench closes its loops around it. The drawn VCO, the logic's
flow and the C bring-up routines are not built yet, and the jitter
estimate misses its row: they stand on the pending list (signoff/pending).

```
 ref 25M ->+-----+ up/dn +----+  +-------------+ vctrl +-----------------+ osc_o  +--------+
           | pfd |------>| cp |->| lpf R2 C1 C2 |------>| vco: 3-stage    |------->| outbuf |-> clk 400-800M
 fb ------>+-----+       +----+  |  R3 C3, pre  |      | starved ring,   |        +--------+    into 1 pF
  ^              trim[4:0]^  ^ irp+------^------+       | graded bank     |
  |                       |  |           | vtap         +-----------------+ osc_d
  |  +--------+ +-------+ |  +--- irp = I_sum/54 (vco) ;  bias: V/R ref, beta ---+
  +--| pcount |<|presc45|<+--------------------------------------------------------+
     | scount |>| (MC)  |       wcomp: ABOVE/BELOW on the filter, precharge tap VTAP (SEL)
     +--------+ +-------+       --> climb_ctrl (SystemVerilog, rtl/, 25 MHz)
         ^ P[3:0], S[1:0]
```

## Results

Every figure is from the schematic (kit devices with junction areas and
estimated wire loads, ngspice 45), from the logic's RTL simulation, or an
estimate (small-signal analysis of schematic data; the jitter and phase
noise from simulated sensitivities and device noise), as it says; nothing is
drawn yet, so no figure is from an extracted layout. Each names the run
that made it. Corners: tt (1.8 V, 27 C), ss (1.71 V, 125 C, res and cap
high), ff (1.89 V, -40 C, res and cap low). The review findings and the run
that shows each absent are in doc/design_review.rst.

### 1. Loop at 800 MHz (N = 32), transistors, two-run form (`bash benches/model.sh loop CORNER`)

The whole transistor loop costs about 1.3 s of one thread per nanosecond
here, and settling takes microseconds, so the loop is shown in the
specification's two-run form (doc/notes/loop.md): a settling run with
transistor bias, PFD, pump, filter and comparators around an oscillator and
divider fitted at the corner to the transistor VCO (benches/loop_settle.sp),
then ten reference cycles with every block on transistors, started in lock
(benches/loop.sp). The spur is read over the last eight reference periods,
where the loop holds lock; the log names that stretch and the lock
criterion over it.

The table is the sign-off run's (`.ci/run` on a clean clone of commit
8eb2e0c, bench `loop`, `bash benches/model.sh loop`, 2026-12-22). Each
figure's run is named in its row: the band search on the model's fit at
the corner's temperature, the band on the transistor VCO (one run a level),
the settling run (8 us) with the fitted oscillator and divider, the
transistor run A (REF 40 ps ahead of the first FB edge, ten cycles), the
transistor run B from the same state with REF 1 ns further ahead (six
cycles), and the model from the same state. The transistor runs start with
the filter at rest and the slow bias lines at their running values
(doc/notes/loop.md, section 6).

| figure | tt | ss | ff | run |
|---|---|---|---|---|
| band (the logic's search on the fit), trim (trim rule, K = 290) | 9, 13 | 1, 15 | 17, 12 | fit; the band on the transistor VCO |
| gain counts C_L, C_H (W = 256) | 173, 334 | 180, 320 | 171, 355 | transistor VCO |
| Kvco at the lock point, MHz/V | 818 | 771 | 855 | same |
| settling run locked; lock time from Vmid, us | 1; 3.33 | 1; 1.25 | 1; 3.37 | settling run |
| largest phase error over its last 25 cycles, ps | 5.4 | 3.3 | 3.7 | settling run |
| frequency passes; retune of the filter, mV | 1; 0.12 | 1; 0.86 | 1; -0.04 | transistor passes |
| VCO cycles between feedback edges | 32-32 | 32-32 | 32-32 | run A |
| phase error, first and last cycle, ps | 39.4, 7.6 | 53.6, 7.6 | 33.9, 1.8 | run A |
| charge per cycle against phase error, fC/ps (r^2); its zero, ps | 0.0175 (0.989); 9.6 | 0.0175 (0.963); 3.7 | 0.0208 (0.994); 6.3 | run A |
| locked (the two-run form: settled, count N, correction's sign) | 1 | 1 | 1 | both |
| spur stretch, ns; largest phase error there, ps; in lock | 163-483; 24.4; 1 | 193-513; 41.3; 1 | 190-510; 17.3; 1 | run A |
| reference spur, dBc (row -33, stretch -40) | -65.4 | -62.9 | -64.4 | run A |
| power at 800 MHz with the 1 pF load, mW (row 28, tt) | 10.03 | 8.33 | 12.27 | run A |
| phase step (run B less run A at the first edge), ps | 998.0 | 999.6 | 1001.7 | runs A and B |
| model against the transistors on the phase step, worst of cycles 2-6, % (row 20); ps; cycle | 0.78; 7.8; 6 | 1.68; 16.8; 6 | 1.94; 19.5; 5 | runs A and B, the model from their state |
| drift of run A against its own step response, six cycles, ps (aim 10) | 8.9 | 6.8 | 13.1 | run A |
| CPU seconds of one thread (the fit; run B); wall seconds | 555 (41; 147); 449 | 553 (37; 139); 450 | 677 (45; 180); 511 | the script |

![lock transient at tt](doc/plots/loop_tt.png)

Lock transient at tt (`bash benches/loop.sh tt`, 2026-12-21; tools/plot_loop.py).

### 2. Loop model, every row at every corner (model, `bash benches/model.sh CORNER`)

benches/model.sh fits the loop model at the corner to the blocks' transistor
benches (schematic): the VCO grid of bands 0, 16 and 31 at VL, Vmid and VH
at -40 and 125 C, and 42.5 C at tt (whose own temperature lies between the
ends; ss and ff sit at an end), the pump's currents at every code, the
filter, the comparators' taps and delay, the PFD's reset and offset
(doc/notes/model-fit.md). build/bin/loopsim then runs the loop as events
around the Verilated climb_ctrl, reached through its ports and registers
(doc/notes/model.md). The same script estimates the random jitter by
source (benches/jitter.sh, doc/notes/jitter.md). The sign-off run (`.ci/run`
on a clean clone of commit 8eb2e0c, bench model, 2026-12-22); figures from
the model on schematic fits, the jitter an estimate from simulated
sensitivities and device noise:

| row (limit) | tt | ss | ff | worst case (its corner) |
|---|---|---|---|---|
| step_settle, 25 MHz step within a band to 0.1 %, us (<= 5) | 3.24 | 3.88 | 2.60 | ss |
| full_settle, 400 to 800 MHz and back with calibration, us (<= 20) | 11.92 | 10.00 | 12.80 | ff |
| ramp_slips, -40 to 125 C and back, 1 ms each way (0) | 0 | 0 | 0 | |
| ramp_phase, peak PFD error at a band step, deg (< 120) | 46.5 | 55.8 | 34.7 | ss |
| band steps over the ramps | 12 | 7 | 3 | the edge ramps, lock point 30 mV inside the edge |
| ramp_freq_error over 1 us, %, outside 10 us after a step (< 0.2) | 0.0067 | 0.0061 | 0.0058 | tt |
| bandwidth_low, MHz (>= 0.8) | 0.939 | 0.991 | 0.977 | tt |
| bandwidth_high, MHz (<= 1.6) | 1.308 | 1.272 | 1.299 | tt |
| phase_margin, deg (>= 45) | 51.8 | 48.8 | 54.0 | ss |
| jitter, random, 10 kHz to 12.5 MHz at 800 MHz, ps (<= 15, stretch 11); an estimate | 15.79 | 18.08 | 13.72 | ss: the VCO's current chain 13.8 ps, the filter's R2 and R3 8.6, the ring's devices 7.6, the pump 1.9 |
| CPU seconds of one thread (the fit); wall seconds | 201 (92); 253 | 178 (61); 264 | 191 (76); 266 | |

Each row's worst case (N, band, temperature, trim's origin) is named in the
bench's log. The model's comparators watch the pump's node IN, as the
circuit's do. A staircase, N 16 to 32 and back one write at a time at -40
and 125 C (64 writes a corner, the power manager's 25 MHz steps), makes no
band search: a write whose lock point leaves the window steps the band
(the same sign-off run, bench model, figures step_cross_us and
step_excursion_pct). The
worst settling of a band-crossing write to 0.1 % is 15.52 / 15.68 / 6.40 us
(tt / ss / ff; ss -40 C, N 17 to 16, two band steps) and the worst
excursion outside the old and new targets over 1 us 0.880 / 0.828 / 0.945 %
(ff -40 C, N 16 to 17, no band crossed: the loop's own overshoot on a 1/N
step), against the project's own aims of 5 us and 0.5 %, not met. The jitter's shares by group, ps (tt / ss / ff): the VCO's
current chain 12.7 / 13.8 / 11.3, the filter's R2 and R3 7.5 / 8.6 / 6.4
(R3 6.7 / 7.7 / 5.7), the ring's own devices 5.5 / 7.6 / 4.2, the pump
1.4 / 1.9 / 1.1, the reference input, PFD and divider 0.13-0.17, the output
path and duty loop 0.06-0.08. The free-running VCO (same runs, an
estimate): -93.4 / -92.2 / -94.2 dBc/Hz at 1 MHz, flicker corner 246 / 153 /
348 kHz (aims -98 dBc/Hz and 300 kHz). Before the current chain was
redesigned the estimate read 75.5 / 63.0 / 83.4 ps, 96-98 % of it the chain
(doc/notes/jitter.md, section 5). [Phase noise by source at
tt](doc/plots/phase_noise_tt.png) (an estimate; tools/plot_phase_noise.py
on the tt run's jitter/pn.csv).

#### 2.1 Loop analysis over the window (estimate, `make -C model sweep`)

build/bin/loopcalc on the schematic's VCO gain table (model/vco_gain.csv,
`bash benches/vco_gain.sh`), pump table and filter corners, 255 lock points
over tt, ss and ff at -40 and 125 C (and tt 27 C), the bands nearest 400,
600 and 800 MHz, five points across the comparator window, trim from the
same and from the opposite temperature end, K = 290
(doc/notes/loop-analysis.md):

| figure | value | row |
|---|---|---|
| closed-loop bandwidth | 0.917-1.421 MHz | 0.8-1.6 MHz |
| phase margin, least | 48.3 deg (ss 125 C, band 1 at VL) | >= 45 deg |
| trim | 11-16 | 0-31 |
| band-step kick, whole unit at once | 114.0 deg | 120 deg, aim 96 |
| band-step kick, dithered over 64 reference cycles (as the logic does) | 68.4 deg | 120 deg, aim 96 |

The event-driven model's rows above replace these as the sign-off figures.

### 3. Output range, transistor VCO bench (`bash benches/vco.sh CORNER TEMP`)

bias + VCO + tap loads (the output buffer's and the divider's input
stages); range ends at band 31 at VL and band 0 at VH (0.32 and 0.68 VDD,
the comparator thresholds), after a 40 ns settle; overlap as a lower bound
from bands 10 apart, after 24 ns (doc/notes/vco.md, section 3); KLU and 40
steps a cycle. The six corner-temperature points are the sign-off run's
(`.ci/run` on a clean clone of commit 8eb2e0c, bench `vco`, 2026-12-22),
tt 27 C by hand (`bash benches/vco.sh tt 27`, build/run/vco-tt-T27 of the
VCO's design runs); all schematic. Largest step from Vmid sweeps of the
bands (section 4 of the VCO notes) and Kvco from `bash benches/vco_gain.sh`
(section 8).

| point | f_low MHz (row <= 400) | f_high MHz (row >= 800) | least overlap % (row >= 3), bound | largest step % | Kvco at Vmid near 800 MHz, MHz/V |
|---|---|---|---|---|---|
| tt 27 C | 248.6 | 1399.6 | >= 35.2 | 3.73 | 768 |
| tt -40 C | 260.4 | 1488.3 | >= 29.6 | | 741 |
| tt 125 C | 227.3 | 1292.3 | >= 41.0 | | 810 |
| ss -40 C | 196.4 | 1159.3 | >= 16.1 | 4.09 | 674 |
| ss 125 C | 179.7 | 1034.5 | >= 23.6 | 3.97 | 685 |
| ff -40 C | 338.7 | 1869.8 | >= 46.2 | 3.56 | 812 |
| ff 125 C | 292.2 | 1700.6 | >= 55.1 | | 878 |

Headroom for extraction (the bench's `band0_vh_mhz` and `band31_vl_mhz`):
band 0 at VH 1034.5 MHz at ss 125 C (aim >= 1025), band 31 at VL
338.7 MHz at ff -40 C (aim <= 385). Drift at band 16, Vmid, over -40..125 C
+-7.05 % (`bash benches/vco.sh drift`; +-5.0 to +-10.9 % over the range
ends). A band step settles within 0.011% of final in 100 ns at tt, ss and
ff (`bash benches/vco_step.sh`); after EN the ring starts 70-110 ns late and
is 0.6-1.1% from final at 300 ns (the V-to-I's slew and its input's kick on
VCTRL), against an aim of 0.02% at 100 ns, which stays open; the logic
waits 2048 reference cycles after EN (`bash benches/vco_start.sh`: the
filtered current settles in 42-53 us). VCO power 5.86 mW at 800 MHz (tt,
limit 6). The current chain's frequency noise at 800 MHz is at most
32.0 Hz/rtHz over 1-12.5 MHz at the seven points (aim 35; estimate from
.noise, `bash benches/vco_chain_noise.sh`). [Tuning curves](doc/plots/vco_tuning.png)
(tools/plot_vco_tuning.py).

### 4. Duty at 800 MHz into 1 pF (`bash benches/duty.sh CORNER`)

VCO + output buffer with its duty loop + 1 pF, untrimmed, the sign-off run
(`.ci/run` on a clean clone of commit 8eb2e0c, bench `duty`, 2026-12-22;
each run started from a settled ring's state, doc/notes/lpf-wcomp-outbuf.md,
section 5; schematic): 50.34-50.36% (tt), 50.30-50.38% (ss), 50.42-50.50%
(ff); 20 mismatch samples 49.76-50.95% (tt) and 49.61-50.91% (ss); row
45-55%.

### 5. Control logic (rtl/, `make -C rtl all`)

climb_ctrl: sequencer (an NDIV write of N +- 1 keeps the band, and a
window exit after it steps the band on tracking's path, never searching),
band search, gain count and trim, tracking with a dithered band step and
192 cycles of blanking, lock detector, divider program, registers
(doc/registers.md, doc/notes/logic.md). `make -C rtl all`: Verilator -Wall
lint clean; Yosys synthesis 2230 generic cells, 428 flip-flops, no latch;
unit bench 3140 checks and directed bench 92 checks, 0 failed; reset test
(`bash benches/logic.sh`, sign-off row logic_reset) 0 unknown output bits,
and 5 with the planted fault tests/faults/reset_x.patch.

The logic's self-checking bench (build/bin/logic_bench, row logic_bench;
doc/notes/logic-bench.md) closes the logic's loops around the model on the
tt fit (tests/cases/fit-tt, made by `bash benches/model.sh tt`): cold start
to N 16, 24, 32; N changes by one and across the range; tracking through
ramps; a staircase of one-step writes N 16 to 32 and back at -40 and 125 C
with no band search; 16 starting phases at N 16 and 32; a target beyond
every band (cal_err, no hang); NDIV 0, 15, 33, 63, 80, 255 refused; feedback
edges within +-20 ps of the reference with seeded jitter. `bash
benches/logic.sh`, 2026-12-21: 0 failed of 58 checks.

### 6. Blocks (each block's bench; doc/notes/)

| block | figure | run |
|---|---|---|
| bias | IR_VCO 20.01 uA, IB 10.1 uA at tt; IR/VDD flat within 0.2% over 1.71-1.89 V; start-up <= 0.49 us; <= 237 uW | benches/bias.sh |
| vco | IRP = I_sum / 54 within 0.981-0.996 over the window, corners and temperature ends, mismatch 3 sigma 2.5%; IRP at Vmid within 0.7% of the earlier chain's | benches/vco_irp.sp |
| vco | the current chain's frequency noise at 800 MHz, 1-12.5 MHz: at most 26.7 (tt), 31.3 (ss), 24.3 (ff), 32.0 Hz/rtHz (tt 125 C) at the seven points; 156 Hz/rtHz at 1 MHz before (estimate from .noise; [plot](doc/plots/vco_chain_noise.png), tools/plot_chain_noise.py) | benches/vco_chain_noise.sh |
| cp | Icp / IR = (0.996-0.999)(trim + 1) / 4 at Vmid; up/down mismatch within 1.88% at codes 8-31 over VL..VH (tt, ss, ff) | benches/cp.sh |
| pfd + pump | reset pulse 203-332 ps, gain 1.035-1.038 over the corners and crossings; pump fed from an IRP copy at trim 15: static offset +3.5 ps (tt), +4.0 ps (ss), +0.3 ps (ff), +9.1 ps (ss -40 C), +18.6 ps (ff 125 C, 1.71 V) | benches/pfd.sh |
| lpf + wcomp | precharge within 1.44 mV of VTAP 0.5 us after each SEL step (worst ss -40 C) | benches/lpf_pre.sp |
| wcomp | thresholds within 0.45 mV of 0.32/0.68 VDD, hysteresis 19.6-26 mV, offset 3 sigma 8.0/9.5 mV (60 samples), <= 73 uW | benches/wcomp.sp |
| presc45 | counts to 2.0 GHz at ss -40 C (slowest point), 3.6 GHz at tt and ff | benches/presc45.sh |
| divider | N = 16, 23, 32 exact at 400 and 800 MHz; 31 <-> 32 changes all 31 or 32; 0.147 mW at 800 MHz | benches/divider.sh |
| divider + PFD + pump | static phase offset at the pins +7.0 ps (tt), -4.5 ps (ss), +6.5 ps (ff), trim 15 on the IRP feed | benches/divider_offset.sh |

### 7. Faults planted for the sign-off (each a patch applied to a copy)

| fault | slip | row that catches it | sign-off run (8eb2e0c), tt / ss / ff |
|---|---|---|---|
| tests/faults/reset_x.patch | the trim register without reset | logic_reset | 5 unknown bits (tt) |
| tests/faults/band_search_keep.patch | the band search keeps a bit on a count over the window only | logic_bench | 5 failed checks (tt) |
| tests/faults/duty_ref.patch | the duty reference's lower resistor 80 um long, not 106.4 um | duty_low | duty 43.45 / 43.49 / 45.83 % |
| tests/faults/cp_seg3.patch | the pump's segment 3 with segment 2's four units | bandwidth_low | 0.630 / 0.721 / 0.643 MHz |

### 8. Not met or not built yet

The jitter (15.8 / 18.1 / 13.7 ps at tt / ss / ff against 15, an estimate;
the VCO's current chain, the filter's R3 and the ring's devices, with the
attempts in doc/failures.md), the logic's flow, the drawn VCO and the
bring-up routines stand on signoff/pending, with the review items still
open: the transistor run's drift over 10 ps at ff and at N 16 (G6), the
VCO's start after EN (F10), the drawn ring (F3). The staircase's aims of
5 us and 0.5 % (section 2) are the project's own and not met.

## Commands

Two commands do all the set-up on a fresh Debian machine of this kind (as
root; the kit under $PDK_ROOT, ngspice, Icarus, Verilator, Yosys and the
`signoff` command are the machine's own):

    apt-get update && apt-get install -y g++ make python3 patch && make loop
        # the main job: builds meas/ and model/, then the model's fit and the
        # transistor loop at tt, N 32 (benches/model.sh loop), printing its
        # figures (about 7 minutes, 7 CPU-minutes)
    apt-get update && apt-get install -y g++ make python3 patch && make test
        # the tests: unit tests of meas/, model/ and rtl/, then
        # `signoff run -j 12 signoff/climb.toml`, whole: 12 min 43 s on 8
        # cores and 63.5 CPU-minutes of simulation with the faults' reruns
        # (`.ci/run` on a clean clone of commit 8eb2e0c, 2026-12-22; green,
        # SIGNOFF OPEN, 22 of 29 rows, faults 4 of 4; budget 150
        # CPU-minutes and 30 minutes)

The test command is `make test`.

`.ci/run` installs what it uses (g++, make, python3, patch from Debian),
checks for the machine's tools, builds everything from source, runs
`make test`, prints each sign-off bench's wall and CPU time with their sum
(the budget is 150 CPU-minutes of one thread), and prints signoff/pending.

Other targets: `make model C=ss` (the model's fit and every model row at a
corner), `make loop C=ff N=16` (the loop at another N), `make crossings`
(each block's short bench at the crossings, outside CI;
doc/notes/crossings.md), `make bench B=cp C=ss` (one block bench, benches/cp.sp, at
one corner), `make vco C=ff T=125` (the VCO's tuning bench at a corner and
temperature), `make duty C=ss`, `make logic`, `make corners` (the VCO at
all six corner-temperature points), `make -C model sweep` (the loop
analysis over the gain table), `make -C rtl all` (lint, synthesis, unit,
directed and reset tests).

## Sign-off

The project needs the machine's sign-off command, `signoff` (`signoff help`):
`make test` runs `signoff run signoff/climb.toml` over every row of the
specification's locked limits (signoff/climb.limits.toml, a copy that is never
edited). Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed stands on signoff/pending, with its reason; that
is where the project stands now.

## Layout of the repository

- circuits/: one leaf block a file (bias, pfd, cp, lpf, vco, presc45,
  pcount, scount, wcomp, outbuf) and the levels above (divider.spice,
  pll.spice). doc/blocks.md: the ports, currents and codes between them.
- benches/: plain ngspice decks, run by `benches/run DECK CORNER [TEMP]
  [VDD]` (benches/header writes a corner's model lines); the sign-off
  benches vco.sh, duty.sh, model.sh (benches model and loop; loop.sh is its
  transistor loop) and logic.sh.
- rtl/: climb_ctrl, the control logic, one module a file; its benches in
  tests/cases/ (with the logic bench's tt fit, fit-tt/), the planted faults in tests/faults/.
- meas/: the C++ measurements (edges, fractional-cycle frequency, duty, PFD
  phase error, lock, spur, tuning figures, trim, lock point, fit, mean,
  count) with their tests.
- model/: loopsim, the event-driven loop model around the Verilated
  climb_ctrl, with its cases (settling, ramps, sweep, agreement,
  calibration); logic_bench, the logic's self-checking bench; loopcalc, the
  small-signal analysis; their tests.
- signoff/: climb.toml, the locked limits' copies, pending.
- doc/: design.md (the design), design_review.rst (the review table),
  registers.md, blocks.md, failures.md (design failures, cause and fix),
  notes/ (each block's design notes with its measured figures), plots/.
