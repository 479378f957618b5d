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
self-checking bench closes its loops around it. The VCO with its bank is
drawn in Magic (layout/), passes DRC and LVS, and every sign-off bench that
holds it simulates its extraction; the logic goes through the kit's stock
OpenROAD flow (flow/); C bring-up routines (fw/) drive it through its
registers against the model. The datasheet is doc/datasheet.rst. What is
not met stands on the pending list (signoff/pending): the jitter estimate,
the transistor run's drift at tt on the extraction and the VCO's start
after EN (section 11).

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

The vco, duty, model and loop benches simulate the drawn VCO's extraction
(Magic, capacitance only; circuits/vco.spice as LVS compares it, with no
estimated wire loads) with every other block as its schematic (kit devices
with junction areas and estimated wire loads, ngspice 45); those figures
say "extracted". The logic's figures come from its RTL simulation and the
flow's routed layout; the model's from the event-driven loop model on a fit
of those benches at the corner; the jitter and phase noise are estimates
from simulated sensitivities and device noise. Each names the run that made
it: unless it says otherwise, the sign-off run `.ci/run` on a clean clone
of commit f36e573 (2026-12-23). Corners: tt (1.8 V, 27 C), ss (1.71 V,
125 C, res and cap high), ff (1.89 V, -40 C, res and cap low). The review
findings and the run that shows each absent are in doc/design_review.rst;
the datasheet (doc/datasheet.rst) tables every row with its margin.

### 1. Loop at 800 MHz (N = 32), transistors, two-run form (`bash benches/model.sh loop CORNER`)

The whole transistor loop is shown in the specification's two-run form
(doc/notes/loop.md): a settling run with transistor bias, PFD, pump, filter
and comparators around an oscillator and divider fitted at the corner to
the transistor VCO (benches/loop_settle.sp), then ten reference cycles with
every block on transistors and the VCO extracted, started in lock
(benches/loop.sp, run A), and run B from the same state with REF 1 ns
further ahead (six cycles), against the model from that state. The spur is
read over the last eight reference periods of run A.

| figure | tt | ss | ff | run |
|---|---|---|---|---|
| band (the logic's search on the fit), trim (trim rule, K = 290) | 7, 13 | 0, 15 | 16, 12 | fit; the band on the transistor VCO |
| gain counts C_L, C_H (W = 256) | 174, 337 | 172, 307 | 169, 352 | extracted VCO |
| Kvco at the lock point, MHz/V | 838 | 611 | 862 | same |
| settling run locked; lock time, us; largest phase error over its last 25 cycles, ps | 1; 4.53; 5.9 | 1; 7.61; 5.2 | 1; 3.25; 3.9 | settling run (14 us) |
| VCO cycles between feedback edges | 32-32 | 32-32 | 32-32 | run A |
| phase error, first and last cycle, ps | 37.8, -0.7 | 35.6, 4.3 | 38.6, 5.6 | run A |
| charge per cycle against phase error, fC/ps (r^2); its zero, ps | 0.0164 (0.997); 8.8 | 0.0153 (0.994); 0.9 | 0.0265 (0.951); 11.4 | run A |
| locked (rows lock_typical and lock, >= 1) | 1 | 1 | 1 | both |
| reference spur, dBc (row -33, stretch -40) | -63.3 | -64.9 | -59.8 | run A |
| power at 800 MHz with the 1 pF load, mW (row 28, tt) | 10.03 | 8.50 | 12.40 | run A |
| phase step (run B less run A), ps | 1001.4 | 1001.6 | 1004.8 | runs A and B |
| model against the transistors on the phase step, worst of cycles 2-6, % (row 20); ps | 1.02; 10.2 | 0.61; 6.1 | 0.44; 4.4 | runs A and B, the model from their state |
| drift of run A against its own step response, six cycles, ps (aim 10) | **10.5** | 1.2 | 1.9 | run A |
| CPU seconds of one thread; wall seconds | 839; 605 | 888; 672 | 947; 698 | the script |

At ss the extracted ring locks at band 0 (125 C) with Kvco 611 MHz/V; the
settling run needs 7.6 us there (it is 14 us long, doc/failures.md, loop
17). Runs A and B start in the loop's cyclic state: the bank's off plates
at their running levels (doc/failures.md, loop 18), the pump and the
filter held until 1 ns before the first reference edge at the settling
run's state 1 ns before an edge (loop 20-22). Run A drifts 1.2-1.9 ps
against its own step response over six cycles at ss and ff and 10.5 ps at
tt (aim 10, review G6, open); at N 16, 2.8 / 1.7 / 2.3 ps (by hand,
doc/notes/loop.md, section 6.3). On the
schematic with estimated loads (`.ci/run` on 8eb2e0c): spur -65.4 / -62.9
/ -64.4 dBc, power 10.03 / 8.33 / 12.27 mW, agreement 0.78 / 1.68 / 1.94 %,
drift 8.9 / 6.8 / 13.1 ps.

![lock transient at tt](doc/plots/loop_tt.png)

Lock transient at tt (`bash benches/loop.sh tt`, 2026-12-21, schematic;
tools/plot_loop.py).

### 2. Loop model, every row at every corner (model, `bash benches/model.sh CORNER`)

benches/model.sh fits the loop model at the corner to the blocks' transistor
benches (the VCO extracted): the VCO grid of bands 0, 16 and 31 at 0.32,
0.50, 0.62, 0.68 and 0.70 VDD (VL, Vmid, VH and two levels that follow the
gain near VH) at -40 and 125 C, and 42.5 C at tt, the pump's currents at every
code, the filter, the comparators' taps and delay, the PFD's reset and
offset (doc/notes/model-fit.md). build/bin/loopsim then runs the loop as
events around the Verilated climb_ctrl, reached through its ports and
registers (doc/notes/model.md); build/bin/bringup runs the C routines
(section 9). The same script estimates the random jitter by source
(benches/jitter.sh, doc/notes/jitter.md). Figures from the model on fits of
the extracted VCO; the jitter an estimate from simulated sensitivities and
device noise:

| row (limit) | tt | ss | ff | worst case (its corner) |
|---|---|---|---|---|
| step_settle, 25 MHz step within a band to 0.1 %, us (<= 5) | 3.24 | 3.92 | 2.60 | ss: N 17 to 16, band 19 |
| full_settle, 400 to 800 MHz and back with calibration, us (<= 20) | 11.32 | 11.16 | 12.76 | ff: N 32 to 16 |
| ramp_slips, -40 to 125 C and back, 1 ms each way (0) | 0 | 0 | 0 | |
| ramp_phase, peak PFD error at a band step, deg (< 120) | 44.7 | 48.9 | 31.9 | ss: edge cooling N 24 |
| band steps over the edge ramps | 19 | 11 | 7 | lock point 20 mV past the comparator |
| ramp_freq_error over 1 us, %, outside 10 us after a step (< 0.2) | 0.0077 | 0.0067 | 0.0056 | tt |
| bandwidth_low, MHz (>= 0.8) | 0.923 | 0.933 | 0.951 | tt: N 32, band 12, -40 C, trim 12 from a power-up at 125 C |
| bandwidth_high, MHz (<= 1.6) | 1.363 | 1.432 | 1.376 | ss: N 18, band 5 at 0.3195 VDD, 125 C, trim 16 from a power-up at -40 C |
| phase_margin, deg (>= 45) | 51.1 | 45.8 | 53.4 | ss: the same case |
| bringup_failures (0) | 0 | 0 | 0 | 62 calls a corner |
| jitter, random, 10 kHz to 12.5 MHz at 800 MHz, ps (<= 15, stretch 11); an estimate | **16.20** | **17.91** | 13.98 | ss: the static sources (the VCO's current chain) 14.2 ps, the filter's R2 and R3 8.2, the ring's devices 6.9, the pump 1.8 |
| CPU seconds of one thread (the fit); wall seconds | 306 (170); 220 | 243 (108); 205 | 277 (137); 228 | |

Each row's worst case (N, band, temperature, trim's origin) is named in the
bench's log. The bandwidth sweep takes every lock point between the lower
comparator's fall and the upper's rise, at the least and the greatest trim
that a power-up at -40 C, at 125 C or at the operating temperature leaves
at any N 16..32 with each count reading floor or floor + 1 (a one-step
write keeps the trim). On the VCO as it was before M1's family was widened
(doc/failures.md, vco 36) the same bench read bandwidth_high 1.623 /
1.612 / 1.716 MHz and phase_margin 41.97 deg at ss (signoff sim, bench
model, extracted VCO). The model's comparators watch the pump's node IN, as the
circuit's do. A staircase, N 16 to 32 and back one write at a time at -40
and 125 C (64 writes a corner), makes no band search: a write whose lock
point leaves the window steps the band (figures step_cross_us and
step_excursion_pct). The worst settling of a band-crossing write to 0.1 %
is 15.44 / 15.60 / 15.12 us (tt / ss / ff; ss 125 C, N 27 to 28, two band
steps) and the worst excursion outside the old and new targets over 1 us
0.879 / 0.828 / 0.939 % (ff -40 C, N 16 to 17, no band crossed: the loop's
own overshoot on a 1/N step), against the project's own aims of 5 us and
0.5 %, not met. The jitter's shares by group, ps (tt / ss / ff): the static sources (the VCO's current chain) 13.2 / 14.2 / 11.6, the filter's R2 and R3 7.5 / 8.2 / 6.4, the ring's own devices 5.4 / 6.9 / 4.3 (found by connection, review O17), the pump 1.4 / 1.8 / 1.1, the reference input, PFD and divider 0.13-0.16, the output path and duty loop 0.06-0.08. The free-running VCO (same runs, an estimate): -93.1 / -92.5 / -93.9 dBc/Hz at 1 MHz, flicker corner 231 / 158 / 322 kHz (aims -98 dBc/Hz and 300 kHz). Before M1's family was widened the same bench read 15.77 / 17.50 / 13.60 ps (signoff sim, extracted VCO). On the schematic with estimated loads the estimate read 15.79 / 18.08 / 13.72 ps (8eb2e0c), and before the current chain was redesigned 75.5 / 63.0 / 83.4 ps (doc/notes/jitter.md, section 5). [Phase noise by source at
tt](doc/plots/phase_noise_tt.png) (an estimate; tools/plot_phase_noise.py
on the tt run's jitter/pn.csv, on the schematic of 8eb2e0c).

#### 2.1 Loop analysis over the window (estimate, `make -C model sweep`)

build/bin/loopcalc on the VCO gain table of the schematic with estimated
loads, before the VCO was drawn (model/vco_gain.csv, `bash
benches/vco_gain.sh`), pump table and filter corners, 255 lock points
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

This estimate predates the drawn VCO, M1's present sizes and the sweep's
present lock range and trims; the event-driven model's rows above replace
it as the sign-off figures.

### 3. Output range, transistor VCO bench (`bash benches/vco.sh CORNER TEMP`)

bias + extracted VCO + tap loads (the output buffer's and the divider's
input stages); range ends at band 31 at VL and band 0 at VH (0.32 and 0.68
VDD, the comparator thresholds), after a 40 ns settle; overlap as a lower
bound from bands 10 apart, after 24 ns (doc/notes/vco.md, section 3); KLU
and 40 steps a cycle. Extracted, bench vco; the schematic's columns are the
schematic with estimated loads and the fixed node MIMs the loop was first
designed on (`.ci/run` on 8eb2e0c):

| point | f_low MHz (row <= 400) | f_high MHz (row >= 800) | least overlap % (row >= 3), bound | schematic f_low / f_high MHz |
|---|---|---|---|---|
| tt -40 C | 258.8 | 1359.5 | >= 35.5 | 260.4 / 1488.3 |
| tt 125 C | 226.4 | 1160.7 | >= 42.3 | 227.3 / 1292.3 |
| ss -40 C | 195.9 | 1086.8 | >= 22.4 | 196.4 / 1159.3 |
| ss 125 C | 179.6 | 960.1 | >= 30.9 | 179.7 / 1034.5 |
| ff -40 C | 334.7 | 1664.8 | >= 49.6 | 338.7 / 1869.8 |
| ff 125 C | 290.7 | 1462.5 | >= 55.6 | 292.2 / 1700.6 |

The drawn ring's nodes carry 69-72 fF of wiring where the schematic
estimated 23 fF; the fixed node MIMs (36 fF a node) left the schematic and
the layout, the wiring taking their place (doc/failures.md, vco 35), so
band 0 at VH keeps 20 % over the row at ss 125 C. Earlier design figures
on the schematic with estimated loads (doc/notes/vco.md): drift at band
16, Vmid, over -40..125 C +-7.05 %; a band step settles within 0.011 % in
100 ns; after EN the fixed current settles through its filter, so the
frequency is within 0.02 % of final only 42-53 us after EN, against an aim
of 0.02 % at 100 ns, which stays open; the logic waits 2048 reference
cycles after EN. VCO power 5.86 mW at 800 MHz
(tt, limit 6); the current chain's frequency noise at most 32.0 Hz/rtHz
over 1-12.5 MHz (aim 35; `bash benches/vco_chain_noise.sh`). [Tuning
curves](doc/plots/vco_tuning.png) (tools/plot_vco_tuning.py, schematic).

### 4. Duty at 800 MHz into 1 pF (`bash benches/duty.sh CORNER`)

Extracted VCO + output buffer with its duty loop + 1 pF, untrimmed, bench
duty (each run started from a settled ring's state, benches/duty_ext.sh,
generated; doc/notes/extraction.md): 50.33-50.36 % (tt), 50.24-50.25 %
(ss), 50.38-50.52 % (ff); 20 mismatch samples 49.82-51.38 % (tt) and
49.73-51.30 % (ss); row 45-55 %.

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
tt fit (tests/cases/fit-tt, made by `bash benches/model.sh tt` on the
extracted VCO; generated, its generator named in each file): cold start
to N 16, 24, 32; N changes by one and across the range; tracking through
ramps; a staircase of one-step writes N 16 to 32 and back at -40 and 125 C
with no band search; 16 starting phases at N 16 and 32; a target beyond
every band (cal_err, no hang); NDIV 0, 15, 33, 63, 80, 255 refused; feedback
edges within +-20 ps of the reference with seeded jitter. Bench logic:
0 failed of 58 checks; reset test 0 unknown output bits.

### 6. The drawn VCO (`signoff run signoff/vco.toml`; layout/, doc/notes/layout.md)

layout/vco.tcl (with layout/vco_bank.tcl for the three banks, the gate
drivers and the plate-bias replica) places the kit's own Magic device
generators and wires them by coordinates; layout/bias.tcl draws the bias
block; `make layout` builds build/layout/vco.gds and bias.gds. Figures
from the extracted layouts (Magic, capacitance only), `signoff run -j 2
signoff/vco.toml` in the same CI run, which reads SIGNOFF PASS:

| figure | value |
|---|---|
| DRC (KLayout deck and Magic's full rules) | 0 errors, vco and bias |
| LVS (netgen, against circuits/vco.spice and circuits/bias.spice) | match, both |
| area | vco 61 037 um2 (289.8 x 210.7 um); bias 13 884 um2 (96.3 x 144.2 um) |
| reach_high: band 0 at VH, MHz (row >= 800), tt / ss / ff at -40 and 125 C | 1361.6 / 1162.0, 1088.1 / 961.1, 1667.7 / 1464.0 |
| extraction factor, band 0 at VH: against the bare schematic; against the schematic with estimated loads the loop was first designed on | 0.60-0.65; 0.87-0.94 (doc/notes/layout.md, section 4) |
| ring-node wiring, extracted | 69.0 / 69.3 / 71.6 fF (na / nb / nc), against 23 fF estimated |
| layout fault tests/faults/vco_hold_gate.patch (nb's hold device gated by enb) | caught by LVS |

reach_high is met at all six points with both blocks drawn. The fixed node MIMs (36 fF a node) left the schematic and the layout when
the first drawn cell read 810.0 MHz at ss 125 C; the wiring takes their
place (doc/failures.md, vco 35). ![layout](doc/plots/vco_layout.png)
(tools/plot_layout.py on build/layout/vco.gds).

### 7. The logic through the stock OpenROAD flow (bench `flow`; flow/, doc/notes/flow.md)

flow/run.sh takes climb_ctrl through $FLOW_HOME's stock flow on sky130hd:
SDC with the 25 MHz reference and the feedback clock at 117 MHz (8.55 ns:
band 0 at VH at ff -40 C, 1869.8 MHz on the schematic, over N = 16), slow
(ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) corners with a 5 %
derate, timing repaired after the clock tree; then each corner timed alone
on its own extraction. Same CI run:

| figure | value |
|---|---|
| violations (routing DRC, antenna, unrouted nets) | 0 (0, 0, 0) |
| setup / hold slack, slow, ns | 2.277 / 0.295 |
| setup / hold slack, fast, ns | 6.544 / 0.108 |
| cells (flip-flops); cell area; die | 2473 (428); 26 248 um2; 216.7 x 216.7 um |
| run time, wall; CPU of two threads | 367 s; 600 s |

![routed logic](doc/plots/flow_layout.png) (`make flow`, flow/layout.tcl).

### 8. Bring-up routines (fw/, doc/notes/bringup.md)

C99 routines through the register port alone (reg_read and reg_write):
power-up, band calibration, frequency change, tracking and its monitor,
power-down; each returns a status, and every poll is bounded by a count of
reads. build/bin/bringup links them with the loop model through a
register-bus shim (one reference cycle an access) and runs them from cold
on the corner's fit: every N from 16 to 32 from cold, a sequence of
changes up and down, tracking through temperature ramps, and a calibration
that cannot succeed (a 100 MHz reference at N 32), which returns cal_err.
The model bench prints bringup_failures: 0 / 0 / 0 of 62 calls failed at
tt / ss / ff (same CI run). The routines' tests (test_bringup, 110 checks)
include a wrong NDIV address, the enable on a wrong bit and cal_err read on
a wrong bit, each a patch built into a copy, each of which fails.

### 9. Blocks (each block's bench, schematic; doc/notes/)

| block | figure | run |
|---|---|---|
| bias | IR_VCO 20.01 uA, IB 10.1 uA at tt; IR/VDD flat within 0.2% over 1.71-1.89 V; start-up <= 0.49 us; <= 237 uW | benches/bias.sh |
| vco | IRP = I_sum / 54 within 0.979-0.994 over the window, corners and temperature ends (M1's family of 506de29; 0.981-0.996 and mismatch 3 sigma 2.5% with the earlier 4-unit M1); the copy ratio M1b / 2 M1 0.985-1.029 | benches/vco_irp.sp |
| vco | the current chain's frequency noise at 800 MHz, 1-12.5 MHz: at most 26.7 (tt), 31.3 (ss), 24.3 (ff), 32.0 Hz/rtHz (tt 125 C) at the seven points; 156 Hz/rtHz at 1 MHz before (estimate from .noise; [plot](doc/plots/vco_chain_noise.png), tools/plot_chain_noise.py) | benches/vco_chain_noise.sh |
| cp | Icp / IR = (0.996-0.999)(trim + 1) / 4 at Vmid; up/down mismatch within 1.88% at codes 8-31 over VL..VH (tt, ss, ff) | benches/cp.sh |
| pfd + pump | reset pulse 203-332 ps, gain 1.035-1.038 over the corners and crossings; pump fed from an IRP copy at trim 15: static offset +3.5 ps (tt), +4.0 ps (ss), +0.3 ps (ff), +9.1 ps (ss -40 C), +18.6 ps (ff 125 C, 1.71 V) | benches/pfd.sh |
| lpf + wcomp | precharge within 1.44 mV of VTAP 0.5 us after each SEL step (worst ss -40 C) | benches/lpf_pre.sp |
| wcomp | thresholds within 0.45 mV of 0.32/0.68 VDD, hysteresis 19.6-26 mV, offset 3 sigma 8.0/9.5 mV (60 samples), <= 73 uW | benches/wcomp.sp |
| presc45 | counts to 2.0 GHz at ss -40 C (slowest point), 3.6 GHz at tt and ff | benches/presc45.sh |
| divider | N = 16, 23, 32 exact at 400 and 800 MHz; 31 <-> 32 changes all 31 or 32; 0.147 mW at 800 MHz | benches/divider.sh |
| divider + PFD + pump | static phase offset at the pins +7.0 ps (tt), -4.5 ps (ss), +6.5 ps (ff), trim 15 on the IRP feed | benches/divider_offset.sh |

### 10. Faults planted for the sign-off (each a patch applied to a copy)

| fault | slip | check that catches it | sign-off run, tt / ss / ff |
|---|---|---|---|
| tests/faults/reset_x.patch | the trim register without reset | logic_reset | 5 unknown bits (tt) |
| tests/faults/band_search_keep.patch | the band search keeps a bit on a count over the window only | logic_bench | 6 failed checks (tt) |
| tests/faults/duty_ref.patch | the duty reference's lower resistor 80 um long, not 106.4 um | duty_low | caught at tt and ss: 43.43-46.32 % (46.32 at ff) |
| tests/faults/cp_seg3.patch | the pump's segment 3 with segment 2's four units | bandwidth_low | 0.620 / 0.663 / 0.628 MHz, every corner |
| tests/faults/vco_hold_gate.patch (signoff/vco.toml) | ring node nb's hold device gated by enb, not EN, in the layout script | lvs | caught |

### 11. Not met

- The jitter estimate: 16.20 / 17.91 / 13.98 ps at tt / ss / ff
  against 15 (the VCO's current chain, the filter's R2 and R3 and the
  ring's devices; attempts in doc/failures.md, vco 19-34 and jitter 4-5;
  M1's wider family, vco 36, costs 0.2-0.4 ps of it).
- The transistor run's drift on the extraction (section 1, review G6):
  10.5 ps at tt, N 32, against the aim of 10 (1.2-2.8 ps at ss and ff and
  at N 16).
- The VCO's start after EN (review F10): the fixed current settles through its filter, so the frequency is within 0.02 % of final only 42-53 us after EN (bias and fixed-current path, schematic, doc/notes/vco.md, section 7), against an aim of 0.02 % at 100 ns; the logic waits 2048 reference cycles.
- The staircase's aims of 5 us and 0.5 % (section 2) are the project's own
  and not met.

## Commands

Two commands do all the set-up on a fresh Debian machine of this kind (as
root; the kit under $PDK_ROOT, ngspice, Icarus, Verilator, Yosys and the
`signoff` command are the machine's own):

    apt-get update && apt-get install -y g++ make python3 patch util-linux && make loop
        # the main job: builds meas/ and model/, then the model's fit and the
        # transistor loop at tt, N 32 (benches/model.sh loop), printing its
        # figures; on the schematic (circuits/), as a bench run by hand
    apt-get update && apt-get install -y g++ make python3 patch util-linux && make test
        # the tests: unit tests of meas/, model/ and rtl/, `make layout`,
        # then `signoff run signoff/vco.toml` (the drawn VCO) and
        # `signoff run -j 6 signoff/climb.toml` (nproc - 2; every row, the VCO
        # extracted): 24 min 6 s on 8 cores and 86.6 CPU-minutes of
        # simulation with the faults' reruns, and the flow's
        # 10.0 CPU-minutes apart (`.ci/run` on a clean clone of
        # commit f36e573, 2026-12-23: green; climb.toml SIGNOFF OPEN, every row met but the jitter (open), faults 4 of 4; vco.toml SIGNOFF PASS, the layout fault caught)

The test command is `make test`.

`.ci/run` installs what it uses (g++, make, python3, patch and util-linux's
flock from Debian), checks for the machine's tools (ngspice, Icarus,
Verilator, Yosys, OpenROAD and the stock flow, Magic, netgen, KLayout,
signoff), builds everything from source, runs
`make test`, prints each sign-off bench's wall and CPU time with their sum
(the budget is 150 CPU-minutes of one thread and 30 minutes on 8 cores;
the flow's place and route apart), and prints signoff/pending. Every
ngspice run holds one of the machine's cores while it runs (benches/run;
BENCH_SLOTS sets another count), so the benches and faults of both
configurations share the cores without one run slowing another
(doc/notes/extraction.md, section 9.1).

Other targets: `make model C=ss` (the model's fit and every model row at a
corner), `make loop C=ff N=16` (the loop at another N), `make crossings`
(each block's short bench at the crossings, outside CI;
doc/notes/crossings.md), `make bench B=cp C=ss` (one block bench, benches/cp.sp, at
one corner), `make vco C=ff T=125` (the VCO's tuning bench at a corner and
temperature), `make duty C=ss`, `make logic`, `make layout` (the drawn
VCO into build/layout/), `make flow` (the logic's flow and its picture),
`make -C model bringup` (the C routines on the model), `make corners` (the VCO at
all six corner-temperature points), `make -C model sweep` (the loop
analysis over the gain table), `make -C rtl all` (lint, synthesis, unit,
directed and reset tests).

## Sign-off

The project needs the machine's sign-off command, `signoff` (`signoff help`):
`make test` runs `signoff run signoff/vco.toml` (the drawn VCO: DRC, LVS,
extraction, reach, its layout fault; signoff/vco.limits.toml) and `signoff
run signoff/climb.toml` over every row of the specification's locked limits
(signoff/climb.limits.toml); both limits files are copies that are never
edited. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed stands on signoff/pending, with its reason; that
is where the project stands now.

The release check, where nothing may be open: `signoff run --release -j 2
signoff/vco.toml` on 2b69fc3 (the VCO and bias of 506de29; by hand,
2026-12-23) read SIGNOFF PASS (lock, DRC, LVS, pex, reach_high 961.1 MHz
at ss 125 C, the layout fault caught). `signoff run --release
signoff/climb.toml` was not run on this commit; its sign-off run reads
SIGNOFF OPEN with the jitter row missed (17.91 ps at ss against 15), which
a release cannot pass (on 3beb948 it read SIGNOFF FAIL for that row alone,
faults 4 of 4 caught).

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
- layout/: vco.tcl and vco_bank.tcl, the Magic script of the drawn VCO
  (`make layout`); tools/plot_layout.py draws its picture.
- flow/: run.sh, config.mk, the SDC and hooks that take climb_ctrl
  through the stock OpenROAD flow (bench flow).
- fw/: the C bring-up routines, their register map and HAL; the shim and
  cases that run them on the model are model/bringup*.
- signoff/: climb.toml, vco.toml, the locked limits' copies, pending.
- doc/: datasheet.rst, design.md (the design), design_review.rst (the review table),
  registers.md, blocks.md, failures.md (design failures, cause and fix),
  notes/ (each block's design notes with its measured figures), plots/.
