# Notes: control logic (climb_ctrl)

Synthesisable SystemVerilog in rtl/, one module a file, top `climb_ctrl`,
clocked by the 25 MHz reference. Ports, registers and fields are in
doc/registers.md. Every figure here is from RTL simulation (Icarus 13.0),
Verilator 5.046 lint or Yosys 0.69 generic synthesis, and names its
command. The benches around the logic use a behavioural ring
(tests/cases/vco_model.sv), so no figure here says anything of the
transistor loop's settling.

## 1. Structure

    above, below -> sync2 -> track --step--> dither --commit--> bandcal (band)
    fb -> fbcount (Gray, fb domain) -> lockdet, bandcal          |
    regs <-> seq (states) -> en, rstb, pre, preb                 v
    bandcal -> trim, sel            band, dither -> thermo -> t flip-flops
    regs (N) -> divprog -> p, s on the falling edge

Every output is a flip-flop output. The reset is asserted at once and
released on the second rising edge (resetsync). Every flip-flop has an
asynchronous reset, and the reset test (section 11) sees no unknown output
bit from the reset's assertion on.

## 2. Clocking and latency

| path | latency |
|---|---|
| ABOVE, BELOW to tracking | two flip-flops (sync2), 2 cycles |
| fb edges to the count | Gray register in the fb domain, two flip-flops on the reference's falling edge, binary register on the rising edge: 2.5 cycles |
| band register to t | one cycle (t is registered) |
| NDIV to P, S | the reference's falling edge, half a period from the locked reload edge |
| register read | rdata one cycle after addr |

The falling-edge sample of the feedback count lies half a reference period
from the locked feedback edge, so a locked window of 64 reads 64, never 63
or 65.

## 3. Sequencer (seq)

| state | en | rstb | pre | sel | leaves |
|---|---|---|---|---|---|
| OFF | 0 | 0 | 0 | 00 | to BIAS when enable is 1; GAIN is then pending |
| BIAS | 1 | 0 | 1 | 00 | after BIAS_CYCLES (64) |
| VCO_ON | 1 | 1 | 1 | 00 | after VCO_CYCLES (2048) |
| SEARCH | 1 | 1 | 1 | 00 | to GAIN if pending, else ACQUIRE |
| GAIN | 1 | 1 | 1 | 01, 10, 00 | to ACQUIRE |
| ACQUIRE | 1 | 1 | 0 | 00 | to LOCKED on lock; after ACQ_WINDOWS (8) windows of 64 cycles without lock, to SEARCH once, and after the second time-out cal_err, staying in ACQUIRE |
| LOCKED | 1 | 1 | 0 | 00 | to LOST on loss of lock; to GAIN on request |
| LOST | 1 | 1 | 0 | 00 | to SEARCH, one cycle |

enable = 0 leads to OFF from every state. A new NDIV or a recalibration
leads to SEARCH from SEARCH to LOST, and restores the budget of one
recalibration, as do LOST, every GAIN, and lock.

Power-up in `make -C rtl ctrl`: BIAS 64, VCO_ON 2048, SEARCH 217, GAIN 579
cycles, and ACQUIRE 258 cycles on the behavioural ring.

## 4. Band search (bandcal)

SEARCH takes 217 reference cycles: precharge at Vmid for SETTLE_GAIN (16)
cycles, then five trials MSB first from band 0. A trial sets the bit, waits
SETTLE_SEARCH (8) cycles and counts feedback edges over 32 cycles. The bit
stays if the count is 32 or more. The band switches at once in a trial: the
precharge holds VCTRL, and no loop is closed.

With the count's 2.5-cycle lag and the thermometer's one cycle, a band
trial settles 4.5 cycles (180 ns) before its first counted edge, a
precharge level 13.5 cycles (540 ns). The precharge reaches 1.44 mV of VTAP
in 0.5 us at ss, -40 C (benches/lpf_pre.sp).

## 5. Gain counts and trim (bandcal, trimcalc)

GAIN takes 579 cycles in `make -C rtl ctrl`: VL for 16 cycles, C_L over
256; VH for 16 cycles, C_H over 256; then the trim (about 18 cycles) and
Vmid for 16 cycles. The rule:

    C_H <= C_L:  cal_err, trim unchanged
    q    = floor((2 K (C_H + C_L) + 64 (C_H - C_L)) / (128 (C_H - C_L)))
    trim = clamp(q - 1, 0, 31)

trimcalc forms the product by shift and add over the ten bits of K, then
quotient bits 5..0 by restoring division, on one 27-bit adder. A q of 32 or
more gives 31 at once. K resets to 290, the loop analysis's choice
(doc/notes/loop-analysis.md, section 5).

## 6. Lock detector (lockdet)

Runs in ACQUIRE and LOCKED, its windows of 64 reference cycles aligned to
their entry. The change of the ref-minus-fb count over a window is 64 minus
the feedback edges counted in it. Locked after 4 windows in a row with no
change; lost when the count has moved by 2 or more since lock (a single
window's change of 2, or two single slips at any distance).

## 7. Tracking (track)

In LOCKED with track = 1, ABOVE for 4 consecutive reference cycles asks for
one band faster (band - 1), BELOW for 4 one band slower (band + 1). A step
starts the dithered transition of section 8 and 64 cycles of blanking
(BLANK_CYCLES), both counted from the step. The blanking does not end while
the transition runs. At band 0 wanting faster, or 31 wanting slower, the
band holds and out_of_range is set. Tracking keeps VCTRL inside VL..VH. It
does not return to the band the search would pick.

With RAMP_CYCLES = BLANK_CYCLES = 64 the comparators are counted again from
the 65th cycle after the step, so steps start 69 cycles apart at the least
(64, then a run of 4, then the registered decision).

## 8. Dithered band step (review F2)

### 8.1 Why

A band step changes the VCO's frequency by up to 4.5% at once. The loop
analysis gives a peak PFD error of 119.3 deg for that step at the least
closed-loop bandwidth (0.923 MHz, ss 125 C, band 7 at VH), against the
row's 120 deg and the target of 96 deg. A linear frequency ramp of 1.22 us
or longer brings the peak under 96 deg (doc/notes/loop-analysis.md,
section 6). The bank's units switch only fully on or off, so the logic makes
the ramp in time: it dithers the one line that differs between the two
bands.

### 8.2 How

A tracking step from band b to b - 1 (faster) moves line t[b] from 1 to 0,
and from b to b + 1 (slower) it moves t[b + 1] from 0 to 1. Over a transition of
R = RAMP_CYCLES (64) reference cycles, c = 0..R-1, a first-order
sigma-delta sets that line:

    acc(0) = R / 2
    s      = acc(c) + c                   (duty c / R)
    line   = new band's value if s >= R, old band's value otherwise
    acc(c + 1) = s - R if s >= R, s otherwise

dither.sv does this as a band multiplexer: the band shown to the thermometer
decoder is the new band on an overflow and the band register otherwise.
The two codes differ in that one line, so no other line can move, and t
stays a thermometer code of b or its neighbour in every cycle. t is
registered, so no line glitches within a cycle. In the last cycle of the
transition dither commits the step. The band register moves at the edge
that ends that cycle, the same edge at which t takes the last dithered
value, and t holds the new band's code from the following edge.

Everything else sees the new band only at the commit: the BAND register,
the out-of-range test, and the next tracking decision. Calibration does not
use the dither: a SEARCH trial or GAIN switches the band at once, while the
precharge holds VCTRL.

### 8.3 Figures (R = 64, `make -C rtl unit` and `make -C rtl ctrl`)

| figure | value |
|---|---|
| transition | 64 cycles, 2.56 us (the analysis asks for 1.22 us) |
| cycles at the new band | 32 of 64; the ramp c / 64 sums to 31.5, and the half-LSB start rounds it |
| per 16-cycle quarter, new band | 2, 6, 10, 14 (ideal 1.875, 5.875, 9.875, 13.875) |
| first cycle at the new band | c = 8 |
| one toggle at the PFD | 4.5% of f for 40 ns, 0.045 reference cycle: 16.2 deg at any N |
| band register | moves at the edge ending c = 63; t shows the steady new code one cycle later |
| from the step to the commit | 64 cycles; from ABOVE or BELOW to the step about 7 (2 synchroniser, 4 run, 1 registered) |

Line t[b] during a step faster reads 14, 10, 6, 2 cycles high per quarter,
and t[b + 1] during a step slower 2, 6, 10, 14.

### 8.4 Interactions

- Blanking counts from the step as before. It may not end before the
  transition does: RAMP_CYCLES <= BLANK_CYCLES is checked at elaboration,
  and track treats the transition as blanking too.
- Leaving LOCKED, or track = 0, during a transition abandons it: the band
  register keeps the old band, t returns to its code on the next cycle, and
  no commit is made. The loop was locked on the old band, so this kicks
  nothing. Completing the step at once would give the full kick that the
  transition avoids.
- A step request during a transition is ignored. Track makes none then.

## 9. Reset values

| output | reset |
|---|---|
| en, rstb, pre, sel | 0, 0, 0, 00 |
| preb | 1 |
| p, s | 8, 0 (N 32) |
| trim | 15 |
| t | band 16's code (t[1..16] set) |
| rdata | 0 |

## 10. Choices made

1. The reference port is `refclk`: `ref` is a SystemVerilog keyword.
2. The feedback count crosses clocks as Gray code, sampled on the
   reference's falling edge: one bit moves per fb edge, and the locked fb
   edge lies half a period away.
3. One adder in trimcalc for the product and the division, the comparison
   from its carry (721 cells against 788 for separate ones).
4. The band step is dithered in the band code before the decoder, not by a
   per-line override: the two codes differ in one line, so the multiplexer
   of five bits is both smaller and right by construction.
5. The accumulator starts at R / 2, so the new band's share is the rounded
   sum of the ramp (32 of 64) and each quarter lies within 1/8 count of its
   ideal.
6. R = 64 equals the blanking. It gives 2.1 times the 1.22 us ramp that the
   analysis asks for and keeps the steps' spacing at 69 cycles. R = 32
   (1.28 us) would leave under 5% of margin on the ramp time before the
   dither's ripple is counted.
7. An abandoned transition keeps the old band (section 8.4).
8. K resets to 290 (section 5).

## 11. Checks run

| check | command | result |
|---|---|---|
| lint | `make -C rtl lint` (Verilator 5.046, -Wall) | no warning |
| synthesis | `make -C rtl synth` (Yosys 0.69, read_slang, `synth -top climb_ctrl`) | 2098 generic cells, 410 flip-flops, no latch (1984 and 396 before the dither) |
| unit | `make -C rtl unit` (tests/cases/unit_tb.sv) | 1949 checks, 0 failed |
| directed | `make -C rtl ctrl` (tests/cases/ctrl_tb.sv around tests/cases/vco_model.sv) | 63 checks, 0 failed |
| reset test | `bash benches/logic.sh` (also `make -C rtl reset-test`) | reset_unknown_outputs = 0 |
| planted fault | `make -C rtl test-reset-x` (tests/faults/reset_x.patch: trim register without reset) | reset_unknown_outputs = 5, the target passes |

CPU time of one thread (user), one run each under a shared load: lint
0.3 s, synth 2.9 s, unit 1.2 s, ctrl 33 s, reset test 8.4 s, planted
fault 11.8 s.

The unit bench checks the trim rule (18 known answers worked by hand, and
894 vectors against the rule in 64-bit integers: both sides of every
half-integer of K (C_H + C_L) / (64 (C_H - C_L)) for eight count pairs, 400
seeded random), the thermometer for every band, the feedback count within
one edge at 3.1, 24.9, 25, 110 and 145 MHz, and the dither. For the dither
it runs R = 64, 48 and 16 side by side, four steps (faster and slower, at
bands 10, 31 and 0), and checks the band shown bit for bit against the
sigma-delta in integers, the cycles at the new band (R / 2 exactly: 32, 24,
8), the quarters at R = 64 (2, 6, 10, 14, first at c = 8), busy for exactly
R cycles with one commit of the right sign at the last, an abandoned
transition (run low at c = 30: no commit, old band), a request during a
transition and a request with run low (both ignored).

The directed bench follows every tracking step from its start: the moving
line is t[b] for a step faster and t[b + 1] for one slower, no other line
moves, the line's high cycles per quarter fall (faster) or rise (slower)
strictly and the new band's share of each quarter lies within one count of
the ideal ramp, the band register holds b until the commit and the new band
after, and t holds the new code after the transition. In the run: 36 ramps
for 36 band steps, 0 bad. They include 3 faster when warming, 4 slower when
cooling, both ends of the range, three back to back with ABOVE held (starts
69 cycles apart), and one abandoned by track = 0 at its 32nd cycle (band 8
kept).

The reset test holds fb low through reset, releases reset between edges, and
checks all 56 output bits at both edges of every reference cycle from the
reset's assertion. Case run walks OFF, BIAS, VCO_ON, SEARCH, GAIN, ACQUIRE,
LOCKED, a new N, a refused N, tracking under a drift of 25% (three dithered
steps, the case fails without one), a gain request, a loss of lock, and off
and on again. Case stopped holds fb low throughout: C_L = C_H = 0 gives
cal_err, then two ACQUIRE time-outs and cal_err again. Either case stopping
past its cycle limit, or a compile error, fails the script. It prints
reset_unknown_outputs (bits unknown in either case, each once), wall_s and
cpu_s.

Seven mutants of dither.sv, track.sv and climb_ctrl.sv were run by hand
against both benches (accumulator started at 0, step direction swapped, t
from the band register, commit a cycle early, track's guard removed, duty
falling, no abandon). Each fails at least one of them. The accumulator
started at 0 (31 cycles at the new band, quarters 1, 6, 10, 14) fails the
unit bench only, since it stays within the directed bench's one count.

## 12. Open

- The loop model's kick is computed for a linear ramp. The PFD error with
  the dithered sequence itself (a ramp of 2.56 us with one-period toggles
  of 16.2 deg) is not yet a figure of the model.
- The behavioural ring of the benches takes the band of each cycle and has
  no phase, so the benches check the sequence on t, not the PFD error.
- A bank unit settles within 0.006% of its final frequency 100 ns after it
  switches (doc/notes/vco.md, section 6). How much of a 40 ns toggle's step
  it delivers is not measured. A slower unit smooths the toggles, which
  lowers the ripple. Unequal on and off settling would bend the average
  ramp.
