# Notes: control logic (climb_ctrl)

Synthesisable SystemVerilog in rtl/, one module a file, top `climb_ctrl`,
clocked by the 25 MHz reference. Ports, registers and fields are in
doc/registers.md. Every figure here is from RTL simulation (Icarus 13.0),
Verilator 5.046 lint or Yosys 0.69 generic synthesis, and names its
command. The benches around the logic use a behavioural ring
(tests/cases/vco_model.sv), so no figure from them says anything of the
transistor loop's settling. Section 7.1 alone takes figures from the logic
bench around the loop model (doc/notes/logic-bench.md).

## 1. Structure

    above, below -> sync2 -> track --step--> dither --commit--> bandcal (band)
                         +---> window_watch --left--> seq        |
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
| ABOVE or BELOW held in ACQUIRE to SEARCH | sync2, 32 samples, one edge: 35 cycles |
| one-step NDIV write to ACQUIRE | the next rising edge |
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
| ACQUIRE | 1 | 1 | 0 | 00 | to LOCKED on lock. It fails after ACQ_WINDOWS (8) windows of 64 cycles without lock, or when ABOVE or BELOW holds for LEAVE_SAMPLES (32) successive samples. After a one-step write such an exit is a band step instead (section 3.4). The first failure leads to SEARCH, the second raises cal_err and stays in ACQUIRE |
| LOCKED | 1 | 1 | 0 | 00 | to LOST on loss of lock; to GAIN on request; to ACQUIRE on a one-step N |
| LOST | 1 | 1 | 0 | 00 | to SEARCH, one cycle |

enable = 0 leads to OFF from every state. A recalibration, or a new NDIV
that is not a one-step change in LOCKED or ACQUIRE, leads to SEARCH from
SEARCH to LOST. Each restores the budget of one failed ACQUIRE, as do a
one-step change, LOST, every GAIN, and lock.

Power-up in `make -C rtl ctrl`: BIAS 64, VCO_ON 2048, SEARCH 217, GAIN 579
cycles, and ACQUIRE 258 cycles on the behavioural ring.

### 3.1 One-step N change

The rule: a write of N + 1 or N - 1 (within 16..32) while LOCKED, or while
ACQUIRE, keeps the band, the trim and the filter's charge, and enters
ACQUIRE at the next rising edge. Any other accepted change, and a one-step
change in any other state, starts SEARCH as before. regs flags the
one-step write (ndiv_hop) beside ndiv_new, from the written value against
the N it replaces. A loss of lock in the same cycle wins: LOCKED with the
lock detector low goes to SEARCH at the new N.

A full-range change (400 to 800 MHz, the specification's full_settle)
searches; a 25 MHz step (step_settle) does not, so that it can settle in
the loop's own time and not after the 217-cycle search (8.7 us).

Timing of a one-step write, E0 being the rising edge that takes the write:

| edge | what moves |
|---|---|
| E0 | NDIV register holds the new N; ndiv_new, ndiv_hop set |
| falling edge after E0 | P and S from divprog, together |
| next feedback reload, at about E1 in lock | the divider loads the new P and S; its first cycle at the new N ends at about E2 |
| E1 | state ACQUIRE; the lock detector and the window watch are cleared (their run input is low for the cycle of the change); ACQUIRE's window count starts again |
| E2 | the lock detector takes its snapshot; windows run from here |

P and S still change half a reference period from the locked reload, as
for every write (section 2). The lock detector is cleared so that the old
lock cannot carry into the new N. Its count needs no other care across
the change: the ref-minus-fb count moves only if the feedback edge crosses
the falling-edge sample, half a period (180 deg) from the reference. A
25 MHz step is 1/N of the VCO's frequency; the linear loop's largest
phase error after it is 140 deg at 400 to 800 MHz (section 3.3), so the
windows from E2 read 64 and LOCKED comes at E259, four windows and 258
cycles (10.3 us) after ACQUIRE is entered, at the earliest. LOCKED and
tracking therefore lag the loop's settling. A tracking step whose
transition is under way is abandoned at E1, as on any exit from LOCKED
(section 8.4).

### 3.2 Leaving the window in ACQUIRE

window_watch counts successive samples of the synchronised ABOVE, or of
BELOW, in ACQUIRE. A sample with neither flag, or both, starts the count
again, and so does the other flag. When one flag has held for
LEAVE_SAMPLES (32) samples, ACQUIRE fails at the next edge: SEARCH (trim
kept, the band searched again, the same path as a recalibration) if the
budget allows, else cal_err. From the first reference edge that sees a
flag set to the state SEARCH is 33 edges (1.32 us), 35 from the
comparator's own edge with sync2. The time-out and its cal_err are kept for
a loop that stays inside the window without lock.

A window exit spends the same single retry as a time-out, except in an
ACQUIRE entered by a one-step write, where it is a band step (section 3.4). A dead feedback
path drives VCTRL to the top of the pump's range, so a retry that did not
count would search and leave the window for ever; it now ends in cal_err
after two exits (the directed bench's fb stopped case).

### 3.3 The count of 32

Estimate, not a run of the project's commands: the loop equations of
doc/notes/loop-analysis.md, section 6 (filter with R3-C3, the PFD's
sampling lag), integrated for a 25 MHz step of the VCO's target at each of
the 159 lock points between 400 and 800 MHz in the case table of
`make -C model sweep` (K 290; tt, ss, ff at both temperature ends; trim
from the same and the opposite end). The comparators sit on the filter's
node IN; its level was read at every reference edge.

| figure, over the 159 lock points | value |
|---|---|
| VCTRL step | 28-76 mV |
| IN beyond its final level, largest | 15.7 mV (ss 125 C, 507 MHz) |
| phase error, largest; its time | 140 deg (tt -40 C, 401 MHz); peak at 0.51 us or sooner |
| phase error under half its peak | by 1.39 us |
| frequency within 0.1% of final | 2.2-3.7 us |

The overshoot (15.7 mV) lies under the comparators' least hysteresis
(19.6 mV, doc/notes/lpf-wcomp-outbuf.md, section 2). In the linear loop a
one-step change whose new lock point lies inside the window by the
hysteresis never sets a flag, and one whose lock point lies outside holds
it from its crossing on. The count only has to ride over what the averaged
loop does not show: the pump's pulses on IN, widest while the phase error
is large, and noise near a threshold. 32 samples (1.28 us) reach to where
the phase error has fallen to about half its peak. A longer count delays
the search it calls for: a step that leaves the window reaches its
threshold in about half a microsecond, then 1.3 us of count, 8.7 us of
SEARCH and at most 6.2 us of settling from Vmid (the transistor settling
run at ss, README section 1), about 17 us against the 20 us of
full_settle. 64 samples would leave about 2 us of margin there.

### 3.4 Leaving the window after a one-step write (review G1)

The rule: in an ACQUIRE entered by a one-step write (section 3.1), a window
exit (section 3.2) makes one dithered band step on tracking's path, never
a search: band - 1 when ABOVE held, band + 1 when BELOW held. It spends no
retry. The exit is taken through window_watch's `high` (the flag that
held), seq's `nudge_faster` or `nudge_slower` drives dither's step input
beside track's, and dither runs in ACQUIRE while seq's `nudging` is high.
From the step seq blanks the watch for BLANK_CYCLES (192), as track blanks
itself (section 7.1); the step also restarts ACQUIRE's windows and the
lock detector. A further exit after the blanking in the same ACQUIRE makes
a further band step, and the next one-step write starts the rule again.
Only at band 0 wanting faster, or band 31 wanting slower, does an exit
after a one-step write fail as before (SEARCH, or cal_err after the retry).
A one-step write during the blanking ends it: the transition under way is
abandoned (old band kept) and the write's own exit may step again.

Why: a one-step write locked near the window's edge (the power manager's
staircase) puts the new lock point outside the window about every fifth
step. The search that followed took 217 cycles (8.7 us) with the ring at
the trial bands, about 590 MHz against 550 MHz in the case that showed it.
One band step is about 3.5-4.5% of f, the step of N 1/N (3.1-6.3%), so one
step brings the lock point back unless the write moved it by more than a
band, or it lands inside the comparator's hysteresis, where its flag
holds; the further step covers both.

Figures from the loop model around this logic on tests/cases/fit-tt
(`build/bin/loopsim --fit tests/cases/fit-tt stair`, N 16 to 32 and back,
one write at a time, tracking on, at -40 and 125 C): 64 writes, 26 of
them crossing a band, none with SEARCH; the worst crossing settles to 0.1%
in 15.52 us (N 24 -> 25 at -40 C, two band steps, band 26 -> 24); one band
step settles in 6.4-6.8 us (the 1.3 us count, then the 2.56 us
transition). The same case with one band step a write and the second exit
searching left 3 SEARCH (N 24 -> 25 at both ends, N 17 -> 16 at -40 C) and
a 56% excursion (doc/failures.md, rtl 13). The logic bench's
staircase_m40 and staircase_125 (doc/notes/logic-bench.md) check that no
write of the staircase is followed by SEARCH or GAIN.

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
starts the dithered transition of section 8 and 192 cycles of blanking
(BLANK_CYCLES), both counted from the step. The blanking does not end while
the transition runs. At band 0 wanting faster, or 31 wanting slower, the
band holds and out_of_range is set, and the blanking starts as for a step.
Tracking keeps VCTRL inside VL..VH. It does not return to the band the
search would pick.

The comparators are counted again from the 193rd cycle after the step, so
steps start 196 cycles (7.84 us) apart at the least: 192 of blanking, then
a run of 4 whose fourth sample decides. With BLANK_CYCLES equal to
RAMP_CYCLES the transition's last cycle added one (64 + 1 + 4 = 69).

### 7.1 The count of 192

After a step the flag that asked for it stays set until the loop has moved
VCTRL back across the comparator's hysteresis and the comparator and sync2
have passed that on. The blanking has to cover the transition (64 cycles),
the loop's settling after it, the comparator's delay and sync2 (2 cycles).
With 64 the logic bench's ramp_cooling_24 failed on the fit of the
transistor blocks at tt: BELOW was still set when the blanking ended, and
every step slower was followed by a second one 70 cycles later (band 5 to 7
at cycles 22490 and 22560, 7 to 9 at 30496 and 30566), the second being
unwanted (section 13).

The table is measured from the step (the edge at which track registers
its decision) in a copy of the logic bench that prints VCTRL and the
comparators each reference cycle, run outside the tree with the logic at
BLANK_CYCLES = 192 (2026-12-21), on tests/cases/fit-tt and on the
hand-made ss directory of doc/notes/model.md, section 8. Every figure is
from the loop model around the Verilated logic, on fits of the schematic.
Settled means within 1 mV of a straight line fitted to VCTRL 300 to 400
cycles after the step, which follows the drift.

| case, fit | steps | VCTRL step | flag seen clear | VCTRL settled to 1 mV |
|---|---|---|---|---|
| ramp_heating_20, tt | 3 faster | -49 to -52 mV | 49 cycles | 106-117 cycles |
| ramp_cooling_24, tt | 3 slower | +24 to +26 mV | 70-72 cycles | 96-103 cycles |
| ramp_heating_20, ss | 2 faster | -59 to -60 mV | 57 cycles | 135-136 cycles |
| ramp_cooling_26, ss | 1 slower | +38 mV | 68 cycles | 104 cycles |

The comparator delay is 0.66 us in the tt fit and 1 us (25 cycles) in the
ss directory. For the count to resume on a settled VCTRL, VCTRL must be
settled 25 + 2 cycles before the blanking ends: 136 + 27 = 163 cycles at
the worst case above. The least closed-loop bandwidth over the window,
0.907 MHz (doc/notes/loop-analysis.md, section 3), lies 5% and 7% under
the model's least on the hand-made tt and ss directories (0.955 and
0.978 MHz, doc/notes/model.md, section 8). Scaled by 1.08, the 72 cycles
after the transition become 78, so 169 cycles. The model's step settling
to 0.1% gives a like bound by another route: 64 + 97 (3.88 us at ss,
doc/notes/model.md, section 8) + 27 = 188. 192 (3 x 64, 7.68 us) covers
both, and its counter keeps 8 bits. 128 also passed the logic bench on
both directories, but its count resumes on a VCTRL still 2-5 mV from its
final level at the ss worst case. 256 would need a ninth bit for no figure
that asks for it.

The cost is the fastest tracking rate: one band in 7.84 us, against about
one band in 200 us that the temperature ramp needs (a drift of about 17%
over 1 ms, steps of about 3.7%).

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
  and track treats the transition as blanking too. At 192 against 64 the
  blanking outlasts the transition by 128 cycles (5.1 us), the loop's
  settling on the new band (section 7.1).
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
6. R = 64. It gives 2.1 times the 1.22 us ramp that the analysis asks
   for. R = 32 (1.28 us) would leave under 5% of margin on the ramp time
   before the dither's ripple is counted.
7. An abandoned transition keeps the old band (section 8.4).
8. K resets to 290 (section 5).
9. A one-step N change goes to ACQUIRE from LOCKED and from ACQUIRE only.
   In SEARCH, GAIN or LOST the band is not yet known good, so it searches.
10. The lock detector is restarted by holding its run input low for the
    cycle of the change, not by a port of its own: lockdet is unchanged.
11. LEAVE_SAMPLES = 32 (section 3.3). A window exit spends the single
    retry of a time-out, so that a railed loop ends in cal_err.
12. One counter for both flags with the flag remembered, not one counter
    each: a run of ABOVE and a run of BELOW cannot overlap.
13. BLANK_CYCLES = 192, from the transition, the loop's settling and the
    comparator's delay (section 7.1), not equal to R as before.

## 11. Checks run

| check | command | result |
|---|---|---|
| lint | `make -C rtl lint` (Verilator 5.046, -Wall) | no warning |
| synthesis | `make -C rtl synth` (Yosys 0.69, read_slang, `synth -top climb_ctrl`) | 2230 generic cells, 428 flip-flops, no latch (2175 and 419 before the band step after a one-step write; 2178 and 418 with the blanking of 64; 2098 and 410 before the one-step change and the window exit, 1984 and 396 before the dither) |
| unit | `make -C rtl unit` (tests/cases/unit_tb.sv) | 3140 checks, 0 failed (3132 before the band step after a one-step write, 3122 before the tracking checks, 1949 before the one-step change) |
| directed | `make -C rtl ctrl` (tests/cases/ctrl_tb.sv around tests/cases/vco_model.sv) | 92 checks, 0 failed (85 before the band step after a one-step write, 63 before that) |
| reset test | `bash benches/logic.sh` (also `make -C rtl reset-test`) | reset_unknown_outputs = 0 |
| logic bench | `bash benches/logic.sh` (doc/notes/logic-bench.md, on tests/cases/fit-tt) | failures = 0, checks = 58 (56 before the staircase cases) (1 failure, ramp_cooling_24, with the blanking of 64) |
| planted fault | `make -C rtl test-reset-x` (tests/faults/reset_x.patch: trim register without reset) | reset_unknown_outputs = 5, the target passes |

CPU time of one thread (user, /usr/bin/time), one run each under a shared
load: lint 0.2 s, synth 3.1 s, unit 1.8 s, ctrl 30 s, reset test 9.3 s,
planted fault 9.5 s; `make -C rtl all` 83 s; `bash benches/logic.sh` with
the bench 11.3 s (the bench alone 3.5 s).

The unit bench checks the trim rule (18 known answers worked by hand, and
894 vectors against the rule in 64-bit integers: both sides of every
half-integer of K (C_H + C_L) / (64 (C_H - C_L)) for eight count pairs, 400
seeded random), the thermometer for every band, the feedback count within
one edge at 3.1, 24.9, 25, 110 and 145 MHz, the dither, the window watch,
the tracking, the NDIV decode and the sequencer's new paths. For the dither
it runs R = 64, 48 and 16 side by side, four steps (faster and slower, at
bands 10, 31 and 0), and checks the band shown bit for bit against the
sigma-delta in integers, the cycles at the new band (R / 2 exactly: 32, 24,
8), the quarters at R = 64 (2, 6, 10, 14, first at c = 8), busy for exactly
R cycles with one commit of the right sign at the last, an abandoned
transition (run low at c = 30: no commit, old band), a request during a
transition and a request with run low (both ignored).

The tracking runs at BLANK 192 and 40 side by side, with known answers by
sample: ABOVE held for 600 samples steps faster at 4, 200, 396 and 592
(every 44 at 40), BELOW held steps slower at the same samples and never
faster; BELOW for 199 samples steps once and for 200 twice; busy held to
sample 254 puts the second step at 258 at either length; runs of 3 broken
by the other flag or by run low make no step; band 0 with ABOVE and band
31 with BELOW give out_of_range at 4 and 200 and no step. Three mutants of
track.sv were run by hand against it: the blanking halved (9 failures),
the step's sign swapped (3), the transition not holding the blanking (1).

The window watch runs at HOLD 32 and 5 side by side: a run of 31 samples
never leaves at 32 and leaves at 5 on its 5th; a run of 32 leaves on its
32nd sample, for ABOVE and for BELOW; ABOVE 20 then BELOW 20 starts again;
both flags never count; run low for one sample, or one sample inside,
starts the count again (a run of 32 after it leaves at sample 53); and 60
seeded runs match a reference in plain integers, sample by sample. The
NDIV decode writes every N of 16..32 against every value of 0..63 and
three with bits 7:6 set (1143 writes): new and one-step flags and the N
kept, with known answers 32 to 31 (one step), 32 to 33 and 16 to 15
(refused, no step), 20 to 22 (new, no step). The sequencer, with short
waits, is checked cycle by cycle: a one-step change in LOCKED gives
ACQUIRE at the next edge with no SEARCH, no GAIN and precharge off; one in
ACQUIRE restarts the window count (the time-out comes two windows after
it); a window exit gives SEARCH at the next edge, a second one cal_err
and no third SEARCH; after cal_err neither the window nor the time-out
acts; any other new N searches; a one-step change in SEARCH searches
again; with the lock lost in the same cycle the loss wins.

The directed bench follows every tracking step from its start: the moving
line is t[b] for a step faster and t[b + 1] for one slower, no other line
moves, the line's high cycles per quarter fall (faster) or rise (slower)
strictly and the new band's share of each quarter lies within one count of
the ideal ramp, the band register holds b until the commit and the new band
after, and t holds the new code after the transition. In the run: 35 ramps
for 35 band steps, 0 bad. They include 2 faster when warming, 4 slower when
cooling, both ends of the range, three back to back with ABOVE held (starts
196 cycles apart), one abandoned by track = 0 at its 32nd cycle (band 8
kept), and one abandoned at its 39th by the loss of lock when fb stops and
VCTRL rises.

The directed bench's N changes (section 3.1 and 3.2), on the behavioural
ring, which takes up its frequency again after every change of N (a
pessimism: the real loop keeps its phase): 23 to 22 and back, each ACQUIRE
at the edge after the write, no SEARCH, no GAIN, no cycle of precharge,
band, trim and t unchanged, P and S on the falling edge after the write,
LOCKED after 322 and 386 cycles at the new frequency; 23 to 25 and back
search; 24 then 25 within one ACQUIRE, no SEARCH, LOCKED 259 cycles or
more after the second; ABOVE forced for 31 cycles after a step, no SEARCH
and no band step, for 32 one band step faster and no SEARCH, and for
2 x 32 + 192 + 16 two band steps and no SEARCH; from VCTRL at 0.665 VDD
steps up to N 25 and then 26 (lock level past VH each time) and from
0.335 VDD steps down to 25 and then 24 (past VL): ACQUIRE, one dithered
band step (faster for ABOVE, slower for BELOW) 32 cycles after the first
flag sample, no SEARCH, no GAIN, trim kept, then LOCKED inside the window;
every such band step is checked as a ramp like tracking's; a ring that slips one edge in 40 (lock never declared, VCTRL
inside): two time-outs after 514 and 516 cycles, cal_err, LOCKED once the
slips stop; fb stopped (VCTRL to the top): two window exits after 48 and
51 cycles, cal_err, and GAIN's cal_err as before.

The reset test holds fb low through reset, releases reset between edges, and
checks all 56 output bits at both edges of every reference cycle from the
reset's assertion. Case run walks OFF, BIAS, VCO_ON, SEARCH, GAIN, ACQUIRE,
LOCKED, a new N, a refused N, tracking under a drift of 25% (three dithered
steps, the case fails without one), a gain request, a loss of lock, and off
and on again. Case stopped holds fb low throughout: C_L = C_H = 0 gives
cal_err, then two failed ACQUIREs (the ring model drives VCTRL to the top,
so both end by the window exit) and cal_err again. Either case stopping
past its cycle limit, or a compile error, fails the script. It prints
reset_unknown_outputs (bits unknown in either case, each once), wall_s and
cpu_s.

Seven mutants of dither.sv, track.sv and climb_ctrl.sv were run by hand
against both benches (accumulator started at 0, step direction swapped, t
from the band register, commit a cycle early, track's guard removed, duty
falling, no abandon). Each fails at least one of them. The accumulator
started at 0 (31 cycles at the new band, quarters 1, 6, 10, 14) fails the
unit bench only, since it stays within the directed bench's one count.

Seven mutants of the new paths were run the same way (a scratch script
under build/run, not a make target): the window exit a sample early (unit
8 failures, directed 4), the one-step flag without the range check (unit
57, directed none), no one-step override in seq (unit 7, directed 10),
the lock detector not restarted (unit none, directed 3), a window exit
that does not spend the retry (unit 3, directed 1), the watch not started
again on the other flag (unit 3, directed none), and a one-step change
sent to SEARCH (unit 7, directed 7). Each fails at least one bench.

## 12. Open

- The blanking of 192 rests on the tt fit of the transistor blocks and the
  hand-made ss directory (section 7.1). No ff fit, no crossing and no
  transistor loop was run across a tracking step; the comparator's delay
  there is the fits' (0.66 and 1 us).
- The loop analysis integrates the dithered sequence (68.3 deg,
  doc/notes/loop-analysis.md, section 6); the event-driven loop model is
  to confirm it with the logic in the loop.
- The one-step change's settling (2.2-3.7 us to 0.1%) and the figures
  behind the count of 32 (section 3.3) are estimates from the linear loop,
  made outside the project's commands. The event-driven loop model, which
  drives the logic through its ports, is to give step_settle and
  full_settle, and to show whether the pump's pulses on IN set a flag
  after a step. The margin of the comparators' hysteresis over the
  overshoot is 3.9 mV in that estimate.
- A lock point within the hysteresis of VH or VL holds its flag once set;
  after a one-step write it now costs a further band step (section 3.4),
  not a search.
- The band step after a one-step write settles in 6.4-6.8 us on the tt
  fit, and two steps in 15.5 us (section 3.4), against the project's own
  aim of 5 us for a step that crosses a band. A shorter count before the
  step, or a shorter transition, would shorten it; neither is made, since
  both counts rest on figures of their own (sections 3.3 and 8.1).
- The benches' ring model has no hysteresis and no overshoot; the window
  exit is checked on its first-order VCTRL and on forced flags.
- The behavioural ring of the benches takes the band of each cycle and has
  no phase, so the benches check the sequence on t, not the PFD error.
- A bank unit settles within 0.006% of its final frequency 100 ns after it
  switches (doc/notes/vco.md, section 6). How much of a 40 ns toggle's step
  it delivers is not measured. A slower unit smooths the toggles, which
  lowers the ripple. Unequal on and off settling would bend the average
  ramp.

## 13. Design failures met

1. Blanking of 64 cycles, equal to the transition. VCTRL crossed BELOW's
   rising threshold about 54 cycles after the step, and the comparator's
   delay (0.66 us in the tt fit) and sync2 kept BELOW in view until about
   cycle 72, past the blanking's end at 65. The logic bench's
   ramp_cooling_24 hunted on the tt fit of the transistor blocks: every
   step slower was followed by a second 70 cycles later, one of them
   counted the wrong way after the turn (1 failure of 56). Fix:
   BLANK_CYCLES = 192 from the measured settling and the comparator's
   delay (section 7.1). The bench then passes, 0 of 56.
2. One band step a one-step write, a second exit in the same ACQUIRE
   searching. In the loop model's staircase on the tt fit (N 16 to 32 and
   back, -40 and 125 C) N 24 -> 25 at both ends and N 17 -> 16 at -40 C
   still searched: after the one band step the lock point stayed outside
   the window or inside the hysteresis, and its flag held past the
   blanking. The search took the ring to the trial bands (56% outside the
   targets over 1 us, band 18 -> 30). Fix: every exit in an ACQUIRE
   entered by a one-step write makes a band step, until band 0 or 31
   (section 3.4); the staircase then has no SEARCH.
