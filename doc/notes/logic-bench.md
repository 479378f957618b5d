# Notes: the logic's self-checking bench (logic_bench)

build/bin/logic_bench closes the logic's loops around the event-driven loop
model (doc/notes/model.md): climb_ctrl from rtl/, Verilated, ticked on the
model's reference and feedback edges and reached only through its pins and
its registers, as firmware reaches it. Each case states what it expects and
ends in checks that pass or fail. It is the bench `logic` of the sign-off
(row logic_bench, figure logic.failures, at most 0), after the Icarus reset
test (row logic_reset).

Every figure in this note comes from the bench on a tt fit (the hand-made one first; the ramp rows of section 5 from the fit of `bash benches/model.sh tt`, now in tests/cases/fit-tt)
directory (section 3), with the logic as rtl/ holds it on 2026-12-21.

## 1. Command

    make -C model logic-bench              (builds build/bin/logic_bench)
    build/bin/logic_bench --fit DIR        (one fit directory, any corner)
    bash benches/logic.sh                  (the reset test, then the bench on tests/cases/fit-tt)
    make -C model test-logic-bench         (the bench's own tests, section 7)

The bench prints one line a check, `check NAME pass|fail: expected ...; seen
...`, then `failures = N`, `checks = M` and `bench_cpu_s`. A missing or
garbled fit directory ends it with status 1 and no totals. A case that
throws (the model's own checks, a bus operation not done) is one failed
check, `NAME_ran`, and the other cases still run.

benches/logic.sh builds the bench from rtl/ with make (a no-op when it is up
to date), runs it, and fails on a build error, a crash, a line that is
neither a check nor a total, totals that disagree with the lines listed, or
no check at all. It prints the failing check lines, then
`reset_unknown_outputs`, `failures`, `checks`, `wall_s` and `cpu_s`. Given
another RTL directory (as rtl/Makefile's reset targets do) it runs the reset
test alone and prints no bench totals, so the sign-off row could not pass on
it.

## 2. How the bench reaches the logic

| part | what it does |
|---|---|
| Port | the Verilated climb_ctrl on the model's edges (model/logic_bench.cpp). Reset as in model/ctrl.cpp: rst_n high then low before time zero, released between edges after two cycles |
| bus | one operation a rising edge: a write (addr, wdata, we) or a read (addr, then rdata after the edge). With none queued, STATUS is polled every cycle; during a ramp STATUS and BAND in turn |
| Rig | one loop: the model (LoopSim) around the Port, a temperature against time, the STATUS and BAND values polled, with each change of state and band and the cycle it was seen |
| bounds | every wait is a count of reference cycles (section 4); one step of the rig is one rising edge, at most eight half periods of the model |

The bench reads the BAND, TRIM, NDIV, C_L, C_H and LOLCNT registers and
STATUS; it does not read the logic's t, trim or p, s ports. Two cases set
the analog side's state through the model, never the logic's: the phase
sweep places one feedback edge (the divider's phase at the start of
ACQUIRE, LoopSim::force_fb), and the R10 case places every feedback edge.

## 3. Fit directory

tests/cases/fit-tt is the fit of the transistor blocks at tt made by
`bash benches/model.sh tt` (schematic, 2026-12-21), each file with a banner
and a line naming that command; it replaced the hand-made directory of
doc/notes/model.md, section 8. The bench takes the directory as its
argument and derives every expectation from it; on this fit it reads 0
failed of 56 checks (`bash benches/logic.sh`). The same bench passes on the hand-made ss
directory too (56 checks, 0 failed, 3.5 s, by hand).

## 4. Cases and what each expects

Expectations from the fit use the logic's own integers. A search trial at
Vmid counts the feedback over 32 cycles, which reads the floor or the ceiling
of 32 f / (N fref): a trial is kept for certain when the ring runs at or
over N fref, dropped for certain at or under 31/32 of it, and either way in
between. The bench walks every branch and accepts any band so reached (the
set), and prints the nominal one (the floor, as loopsim::calibrate).

| check | run | expected |
|---|---|---|
| search_minus_40_c, search_27_c, search_125_c | enable at every N 16..32, at the fit's temperature and both ends, to the end of SEARCH (GAIN shown) | search done within 4000 cycles, band in the set of that N and temperature (17 searches a check) |
| cold_start_16, _24, _32 | NDIV, then CTRL enable, at 27 C | LOCKED within 10000 cycles; band in the set; C_L and C_H within 1.5 counts of 256 f(VL) / (N fref) and 256 f(VH) / (N fref) on that band; TRIM equal to the trim rule from those counts at K 290; after 250 cycles, the ring's mean over 250 cycles within 0.1% of N fref; no cal_err, out_of_range or lost, polled or read |
| ndiv_step_up_24_25, ndiv_step_down_25_24 | from LOCKED at N 24 (band 16) | the new lock point lies 20 mV inside the comparators' window on the band (0.926 and 0.882 V), so: ACQUIRE with no SEARCH or GAIN, band and trim kept, LOCKED within 2000 cycles, frequency within 0.1%, no flag. Where the fit put the lock point outside, the check would expect ACQUIRE with no SEARCH or GAIN and the band moved one or more steps the right way (faster for a step up), trim kept |
| staircase_m40, staircase_125 | at -40 and at 125 C: cold start at N 16 with tracking on, then NDIV 17 ... 32 ... 16, one write at a time, each followed to LOCKED and 250 cycles more | no SEARCH or GAIN after any of the 32 writes (doc/notes/logic.md, section 3.4); LOCKED after each within 10000 cycles; at the end frequency within 0.1% of 400 MHz, no flag. The writes that crossed a band and the band steps are printed |
| ndiv_change_24_16, ndiv_change_16_32 | from LOCKED | SEARCH and no GAIN, band in the new N's set, trim kept, LOCKED within 10000 cycles, frequency within 0.1%, no flag |
| ramp_heating_N | N 16 calibrated cold at -40 C, one-step changes of N up while the lock point stays 30 mV inside the window (to N 20), tracking on, -40 -> 125 -> -40 C at 1 ms each way | LOCKED at every poll, LOLCNT 0, no lost; no slip (ref-minus-fb count moving two from its base, as the model's ramp counts them); at least one band step faster while heating and none the wrong way; no cal_err or out_of_range. Steps must be due: at 125 C band 28, 20 mV past ABOVE's rising threshold, runs under the target (483.9 against 500 MHz) |
| ramp_cooling_N | N 32 calibrated at 125 C, one-step changes down (to N 24), 125 -> -40 -> 125 C | as above, steps slower while cooling; at -40 C band 6, 20 mV under BELOW's falling threshold, runs over the target (627.0 against 600 MHz) |
| start_phase_N_K | cold start at N 16 and 32; when STATUS shows ACQUIRE, the next feedback edge placed K/16 of a period after the next reference edge (K = 0..15) | LOCKED within 512 cycles of ACQUIRE (8 windows, the time-out), no second SEARCH, no cal_err; the placed edge's PFD error printed |
| unreachable_slow_32 | VCO scaled so that band 0 at VH runs 20% under 800 MHz (x0.480) | cal_err within 10000 cycles; band 0; two SEARCHes, cal_err in ACQUIRE; 2000 cycles more with no SEARCH or GAIN; CTRL 0 gives OFF within 8 cycles |
| unreachable_fast_16 | VCO scaled so that band 31 at VL runs 25% over 400 MHz (x2.162) | as above, band 31 |
| unreachable_rails_32 | VCO scaled so that band 0 at VDD runs 20% under 800 MHz (x0.371) | as above, and no change of state at all over the 2000 cycles (no LOCKED) |
| ndiv_refused_V | from LOCKED at N 24, NDIV writes of 0, 15, 33, 63, 255 and 80 (0x50, bits 5:0 = 16) | NDIV reads 24, cal_err set, LOCKED kept with no SEARCH, band kept; writing one clears cal_err |
| edge_jitter_uniform, _gaussian, _none | from ACQUIRE at N 24, every feedback edge placed on the next reference edge plus an offset: uniform over +-20 ps (seed 20261221), gaussian 8 ps clipped at +-20 ps (seed 1013), or 0 | LOCKED within 384 cycles (6 windows); over 100 windows no change of state, LOLCNT 0, no lost; every offset within +-20 ps |

The offsets come from std::mt19937_64, whose sequence the standard fixes,
through transforms written in the bench (53 bits to [0, 1), Box-Muller), so
a seed gives the same edges with any library.

## 5. Results

`bash benches/logic.sh` by hand (work folder build/run/lgb-logic, 2026-12-21)
and `signoff sim signoff/climb.toml logic --out build/signoff-lgb` (the same
day) both give:

    reset_unknown_outputs = 0
    failures = 0
    checks = 56

With the staircase cases (`bash benches/logic.sh` by hand, work folder
build/run/rtl-logic, 2026-12-21, on the logic of doc/notes/logic.md,
section 3.4): failures = 0, checks = 58. staircase_m40: 0 of 32 writes
with SEARCH or GAIN, 14 writes crossed a band, 16 band steps;
staircase_125: 0, 12 writes, 13 band steps; each back at N 16 within
0.1% with no flag.

| check | seen |
|---|---|
| search, -40 / 27 / 125 C | 17 of 17 in the set at each |
| cold_start_16 | LOCKED after 3232 cycles, band 27 (set {27}), C_L 176, C_H 335 (175.45, 335.28), trim 14, -0.0000% |
| cold_start_24 | LOCKED after 3232, band 16 (set {16 17}), C_L 178, C_H 335 (178.34, 334.69), trim 14, -0.0000% |
| cold_start_32 | LOCKED after 3168, band 8 (set {8 9}), C_L 181, C_H 333 (180.51, 333.10), trim 14, -0.0000% |
| N 24 -> 25 -> 24 | ACQUIRE, LOCKED after 260 cycles each, band 16 and trim 14 kept |
| N 24 -> 16, 16 -> 32 | SEARCH, ACQUIRE, LOCKED after 477 cycles each; band 27, then 9 (set {8 9}); trim 14 kept |
| ramp_heating_20 | LOCKED throughout, 0 slips, 3 steps faster heating (band 28 to 25), none back (tt fit of benches/model.sh, 2026-12-21) |
| ramp_cooling_24 | LOCKED throughout, 0 slips, 3 steps slower cooling (band 5 to 8), none the wrong way, with the blanking at 192 cycles (with 64 it stepped twice 70 cycles apart and failed) |
| start_phase_16_00..15 | each LOCKED 322 cycles after ACQUIRE; placed errors 0 to 0.9375 of a period |
| start_phase_32_00..15 | each LOCKED 258 cycles after ACQUIRE |
| unreachable_slow_32 | cal_err after 3332 cycles, band 0, 2 SEARCHes; LOCKED followed (section 9) |
| unreachable_fast_16 | cal_err after 3456, band 31, 2 SEARCHes; LOCKED followed |
| unreachable_rails_32 | cal_err after 3315, band 0, 2 SEARCHes, then ACQUIRE with no change |
| ndiv_refused_0, 15, 33, 63, 255, 80 | NDIV 24, STATUS 0x1e, LOCKED and band 16 kept, cleared to 0x0e |
| edge_jitter_uniform, _gaussian, _none | LOCKED after 322 cycles, no loss over 100 windows, 6726 placed edges each |

The lock times do not move with the starting phase: the lock detector's
first window holds the acquisition at either N, and the next four are clean.
The time-out leaves 190 cycles (N 16) and 254 (N 32) of margin.

Run time, CPU of one thread: the bench alone 3.5 s (bench_cpu_s; about
400 000 reference cycles of the loop, estimated from the cases' lengths); benches/logic.sh whole 12.2-12.5 s
(user and system, bash `times` and /usr/bin/time), of which the reset test
about 9 s; signoff sim 14.7 s. Building the bench once the model's objects
exist takes about 10 s; a change in rtl/ rebuilds the Verilated logic first
(about 45 s).

## 6. The planted fault and hand mutants

tests/faults/band_search_keep.patch (sign-off [[fault]], fails
spec:logic_bench, build `make -C model logic-bench`) keeps a search bit only
when the count exceeds the window (`>` for `>=` in rtl/bandcal.sv). Applied
by hand to a copy of the project under build/run/lgb-fault (patch -p1), and
`bash benches/logic.sh` run there: reset_unknown_outputs = 0, failures = 6,
checks = 56. The searches went wrong at 6, 9 and 10 of 17 N (-40, 27, 125 C),
each one band faster than the fastest of its set, and cold_start_16, cold_start_32 and
ndiv_change_24_16 took band 26 for {27} or 7 for {8 9}. 58.6 s of CPU
with the rebuild of the logic.

A first choice of fault, the comparison turned round (`<`), made every
search end at band 0 or 31; the reset test's walk then never locked and
benches/logic.sh stopped on it, which a sign-off fault does not count as a
catch (section 8).

One hand mutant of the R10 design (rtl/fbcount.sv sampling the Gray count
on the reference's rising edge, in a copy under build/run/lgb-mutant):
failures = 12, edge_jitter_uniform and _gaussian (no lock in 6 windows) and
ten of the phase sweep's starts (no lock by the time-out). edge_jitter_none
passes under it: with every edge exactly on the reference's, the order of
the two is fixed.

A hand mutant of the band step after a one-step write (rtl/seq.sv never
setting its one-step mark, so every window exit searches as before; made
in the tree, rebuilt, run, restored, 2026-12-21): failures = 2,
staircase_m40 (3 writes with SEARCH, the first N 20 -> 21) and
staircase_125 (3, the first N 21 -> 22).

## 7. Tests (model/test_logic_bench.cpp, `make -C model test-logic-bench`)

53 checks, 0 failed, part of `make -C model test`.

| test | known answer |
|---|---|
| report | one failure of three, in either place; the failing line's text; totals last; an empty report |
| count | 800 MHz at N 32 over 256 cycles is 256, 400 MHz 128, 600 MHz at N 24 over 32 is 32; 0 Hz and N 0 fail |
| search set | on bands f = 1100 MHz 0.96^b (1 + (v - 0.9)): N 29 band 10 alone (band 11 at 0.9684, under 31/32); N 24 bands 14 and 15; N 16 bands 24 and 25; N 32 nominal 7; the ring at half gives band 0, at four times band 31 |
| scaled VCO | frequencies halved, IRP kept, factor 0 fails |
| offsets | a seed repeats, another differs; uniform reaches within 1% of +-20 ps and its mean is within 1 ps of 0; gaussian 8 ps has its deviation within 0.9-1.02 of 8 ps and stays inside +-20 ps; sigma 0 is 0; a negative count fails |
| slips | within one: 0; one up, one down: 1; three up, three down: 2; up two and back: 1 |
| bus | on the synthetic loop: NDIV 32, TRIM 15, BAND 16, K 290 at reset; NDIV 20 written, 33 refused with cal_err, cal_err cleared; a cold start at N 24 locks, band 14 or 15, 600 MHz within 0.1%, states OFF to LOCKED polled in order |
| command | no arguments: status 2; a missing, a garbled, a short-table fit directory: status 1 |

## 8. Design failures met

1. The first ramp made no band step: its lock point was chosen 60 mV inside
   the window and the prediction tested VH, not ABOVE's threshold (1.2357 V
   against 1.224 V), so the hot lock point sat under the comparator. Fix:
   one-step changes until 30 mV inside, and a prediction 20 mV past the
   tripping threshold; the check fails when no step is due.
2. The first target beyond every band scaled the ring by 0.5 and 2. The
   model's ring reaches past VL..VH towards the rails, so the loop locked
   there after cal_err, and the check's "no LOCKED" failed. Fix: the window
   cases accept a lock after cal_err (section 9) and check that calibration
   stops; a third case scales band 0 at VDD under the target and keeps the
   strict check. Scaling band 31 at 0 V over 400 MHz was tried and dropped:
   it needs a factor of 17, whose gain counts overflow 12 bits.
3. The phase sweep first printed the same PFD error for every phase: it read
   the first PFD pair after the placement, which paired a REF edge with the
   feedback edge before it. Fix: the pair whose feedback edge is the placed
   one.
4. The first planted fault (the comparison turned round) stopped the reset
   test (section 6). Fix: the off-by-one in the comparison, which the reset
   test survives, and a search check at every N and both temperature ends
   so that the bench sees it whatever the fit.

## 9. Findings and open

- After two window exits set cal_err, the lock detector still runs. In the
  model the loop then locks with VCTRL past the window (above VH for the
  slow ring, below VL for the fast one) and STATUS shows LOCKED with cal_err
  within 2000 cycles (unreachable_slow_32, unreachable_fast_16). The logic's
  notes say only that neither the window nor the time-out acts after
  cal_err. The bench accepts it and prints it; whether a lock outside the
  window is wanted, and whether the model's ring and pump hold there, is
  open.
- The R10 case places the feedback edges on the model's exact reference
  edges; it shows that the count is sampled away from the locked edge, not
  how a flip-flop resolves an edge within its aperture.
