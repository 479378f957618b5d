# Notes: divider (presc45, pcount, scount and the level above)

All figures here are from the schematic (kit devices with junction areas and
estimated wire loads), each with the run that made it.

## 1. Built

- `circuits/presc45.spice`: TSPC 4/5 prescaler, 41 transistors.
- `circuits/pcount.spice`: TSPC program counter, 3-bit down counter with
  reload mux and a registered TC, 113 transistors (its cells `dffr`, `dffr0`
  are local subcircuits).
- `circuits/scount.spice`: TSPC swallow counter, 2-bit down counter that
  stops at 0, 64 transistors (local cell `dffr0`).
- `circuits/divider.spice`: the level above, the three blocks and the wire
  loads between them (POUT 9 fF, MC 9 fF, TC 6 fF, ~60/60/40 um).
- Benches: `benches/presc45.sp` (+ `presc45.sh`, the figures through
  build/bin/meas), `benches/divider.sp` (+ `divider.sh`), and
  `benches/divider_window.sp` (the change of N swept through the reload
  edge, a design check).

## 2. How it works

N = 4P + S. The prescaler divides by 5 while MC = 1, by 4 while MC = 0.
pcount counts P periods of POUT; scount holds MC high for the first S of
them. So each count of P periods holds S fives and P - S fours: 4P + S.

**presc45.** State Q1 Q2 Q3 in three TSPC flip-flops on one buffered clock:
Q1' = NOR(Q2, Q3), Q2' = Q1, Q3' = Q2 MC. MC = 0 runs 000 100 110 010,
MC = 1 runs 000 100 110 011 001. All eight states reach the cycle within three
clocks for either MC, so there is no reset. The flip-flops hold complements
(a1..a3), so each first stage is one inverting gate: NAND(a2, a3), INV(q1),
NAND(q2, MC); q1 and q2 are inverters.

Each TSPC flip-flop has three stages: stage 1 a p-latch, transparent while
ck = 0; stage 2 precharged high while ck = 0 and evaluating on ck = 1;
stage 3 an n-latch. Its output is stage 1's value at ck's rising edge.

MC is read only once a prescaler cycle: on the edge that leaves 01x (Q3 then
takes MC, and Q3 = 1 adds state 001). The read two edges before only sets Q3
in 01x, where F1's NAND ignores it (a2 = 0). POUT = Q1 rises on the edge
that enters 100, three clock periods before that read. So MC, set by scount
after POUT's edge k, acts on the prescaler cycle that starts at edge k. That
choice matters: with POUT taken at the reading edge (Q2's fall), MC would act
one POUT period late, and for S = 3, P = 4 (N = 19) the third five would fall
into the next count; worked through by hand before the netlist, a change
19 -> 20 would then give one period of 21. With POUT = Q1, the fives of a
count are POUT periods 0..S-1 after the reload, and S <= 3 < P always fits.
So scount has three VCO periods from POUT's edge to settle MC.

**pcount.** C counts P, P-1, ..., 1 and reloads P on the edge that ends
state 1. Next state: c0' = TC ? P0 : nc0; c1' = TC ? P1 : XNOR(c1, c0);
c2' = TC ? P2 : c2 XOR NOR(c0, c1); TC' = (C == 2) = c1 nc0 nc2. TC is
registered, so FB = TC rises from a flip-flop once per count (no decode
glitch) and is high for one POUT period. P = 8 loads 000, which the modulo-8
counter steps to 7: eight states. So **P3 is not used** (it is a port of the
interface with no device on it). P enters the counter only through the reload
mux (select TC): a change of P between reloads never touches the count in
progress (the design's rule, doc/design.md, section 3).

**scount.** K' = TC ? S : (K == 0 ? 0 : K - 1); MC = (K != 0). K reloads on
the same edge as C. MC changes a flip-flop, an inverter and a NAND after
POUT's edge; presc45 reads it three VCO periods after that edge (1.5 ns at
2 GHz, where N = 19 counts right, section 4.2).

**Reset.** RSTB low acts on the flip-flops' stage 2 and output statically,
whatever the clock does: `dffr` (pcount's TC) pulls y low and cuts its
precharge, so QN is held high by its PMOS; `dffr0` (the state bits of both
counters) holds y high and cuts its evaluate path, and an NMOS holds QN low.
In reset C = 000, K = 00, TC = 0: FB and MC low. After RSTB rises C steps
0 -> 7 -> ... and the first FB edge comes 7 POUT edges later, or 6 when RSTB
rises while the counters' clock is high (the state flip-flops then evaluate
at once): 24.7 CLK periods after the release in divider.sp at tt. The
prescaler has no reset and runs free.

## 3. Sizes (reasons in the netlists' comments)

- Minimum length everywhere; logic mostly N 0.42-0.64 / P 0.64-0.84 um.
  The prescaler at those sizes counts to 2.0 GHz at its slow end, ss at
  -40 C (1.4 needed at ss), so nothing is wider for power's sake.
- TSPC: stage-2 NMOS 0.64 (two in series) against stage-3 NMOS 0.42: y falls
  before stage 3 can pull a stored 1 down, which keeps the known TSPC output
  dip of a re-evaluated 1 small (~0.15-0.2 V seen on a1..a3 at tt and ss).
- Clock input: a small first inverter (N 0.42 / P 0.84, about 3 fF with
  Miller, an estimate from gate area, not simulated) so that the VCO's tap
  sees little load; a second inverter at fanout ~4 into the 12 clock gates.
- Each counter has its own two-inverter clock buffer, so POUT drives two small
  inverters and 9 fF of route. pcount's buffer is twice scount's, for twice
  the load: the same delay, so P and S are sampled at the same instant.
- The reload mux is one AOI22 in both counters, P (S) on the same input, into
  the same `dffr0` cell (see failure 1).
- pcount's slowest path (ck -> c -> XNOR -> mux -> setup) is about 6 gate
  delays against one POUT period (4 VCO periods, 2 ns at 2 GHz). Its state
  flip-flops are `dffr0` (reset to C = 000), the TC flip-flop a `dffr` that
  holds TCB (reset to TCB = 1); each TSPC cell's QN is the complement of D
  at the rising edge.
- pcount's TC goes out through three inverters: N 0.64 / P 1.26 (node tci,
  which also feeds pcount's three muxes), N 0.64 / P 1.26, then N 3 / P 6 on
  FB: the PFD input, 15 fF of route to it, scount and the logic's counter,
  about 45 fF. FB then rises in 76-116 ps (10-90%) over the corners, about
  the reference's 80 ps; the single N 1 / P 2 inverter that drove FB from
  the TSPC stage before took 285 ps and set the loop's static phase offset
  (failure 5).

## 4. Figures (schematic)

### 4.1 presc45: division and maximum toggle frequency

`bash benches/presc45.sh CORNER [TEMP] [VDD]` (benches/presc45.sp, ratio from
build/bin/meas freq over CLK periods 20..80, POUT edges counted equal at 10,
50 and 90% of VDD). CLK at 10-90%: 70/47 ps (rise/fall) at tt, 83/67 ps at ss, 61/37 ps at
ff (the deck's own measure at 2 GHz). fmax is the highest point of the sweep
(0.1, 0.4, 0.8, 1.2 ... 2.0, 2.4, 2.8, 3.2, 3.6, 4.0 GHz) with every lower
point right; every point from 0.1 GHz up to fmax divides exactly by 4 and 5.

Set-up (benches/presc45.sp): CLK from a pulse with 40 ps edges behind
200 Ohm into two kit inverters (the second N 1 / P 2 um) and 8 fF of route,
a full-swing edge of about 50-80 ps at CLK at any frequency. The driver and
the counters have their own supply, so i(vdd) is the prescaler's alone.
POUT drives its next stage, the clock inputs of pcount and scount (held in
reset), and 9 fF of route; MC comes from a DC source behind 1 kOhm. One
transient a point, 80 CLK periods at 50 steps a period, trap. The deck's
own figures: ratio over POUT's rising edges 4 to 12, swing_ok (POUT below
10% and above 90% of VDD there), fmax_mc0_ghz and fmax_mc1_ghz,
tr_clk_ps and tf_clk_ps (10-90% at 2 GHz), p_uw_800; a failure at the
lowest point fails the bench.

| run | needed (R11) | fmax MC=0 | fmax MC=1 |
|---|---|---|---|
| presc45.sh tt | 1.6 GHz | 3.6 | 3.6 |
| presc45.sh tt -40 | 1.6 | 2.8 | 2.8 |
| presc45.sh tt 125 | 1.6 | 3.6 | 3.6 |
| presc45.sh ss (125 C, 1.71 V) | 1.4 | 2.4 | 2.4 |
| presc45.sh ss -40 | 1.4 | **2.0** | **2.0** |
| presc45.sh ff (-40 C, 1.89 V) | 2.0 (1.8) | 3.6 | 3.6 |
| presc45.sh ff 125 | 2.0 | >= 4.0 (top of sweep) | >= 4.0 |
| presc45.sh ff 125 1.71 | 2.0 | >= 4.0 | >= 4.0 |

Cold is the prescaler's slow end (ss -40 C at 1.71 V: 2.0 GHz, 1.43 x the
1.4 GHz asked at ss; at 2.4 GHz there one POUT pulse misses 90% of VDD, at
2.8 GHz it miscounts). The needed figures are round values of design
review R11's 1.2 x the VCO's top, set before the VCO was measured; they
should be replaced by 1.2 x the VCO bench's band-0, top-of-pump frequency
at each of the six points, ss -40 C first. The 0.1 GHz
point (POUT period 40-50 ns) shows the dynamic nodes hold at 125 C.
Prescaler power at 0.8 GHz, MC = 0 (its own supply, POUT load included, the
deck's p_uw_800): 95 uW at tt, 87 uW at ss, 103 uW at ff.

#### 4.1.1 At the pump's top, ss (design review R11)

The highest frequency the loop can drive at ss is band 0 with VCTRL at the
pump's compliance, 1.31 V (the OUT level to which the up current stays
within 2% of its value at Vmid, doc/notes/bias-cp-pfd.md). The VCO bench
at that point, exact (4 cycles after a 40 ns settle, 55 steps a cycle),
schematic, 2026-12-21:

    bash benches/vco.sh points build/run/r11-vco-ss-T-40 ss "0:0.7661 0:0.5" -40
    bash benches/vco.sh points build/run/r11-vco-ss-T125 ss "0:0.7661 0:0.5" 125

then the prescaler at 1.71 V at both ends:

    RUN_DIR=build/run/r11-presc45-ss-T-40 bash benches/presc45.sh ss -40
    RUN_DIR=build/run/r11-presc45-ss-T125 bash benches/presc45.sh ss 125

| ss, 1.71 V | band 0 at Vmid (0.855 V) | band 0 at 1.31 V | 1.2 x that | presc45 at the sweep points above it | fmax MC=0 / MC=1 | margin over band 0 at 1.31 V |
|---|---|---|---|---|---|---|
| -40 C | 942.6 MHz | 1311.2 MHz | 1573 MHz | 1.6, 1.8, 2.0 GHz: ratio 4.0000 and 5.0000, POUT edges equal at 10, 50, 90% | 2.0 / 2.0 GHz | 1.53 x |
| 125 C | 833.1 MHz | 1219.2 MHz | 1463 MHz | 1.6 ... 2.4 GHz: ratio 4.0000 and 5.0000, edges equal | 2.4 / 2.4 GHz | 1.97 x |

The prescaler counts at 1.2 x the loop's highest drivable frequency at
both ss points, with every sweep point from 0.1 GHz up to fmax right. The
bench's sweep has no point at exactly 1.573 or 1.463 GHz; 1.4 and 1.6 GHz
bracket both, and every point up to 2.0 GHz counts. The compliance is the
pump's at ss (its bench's temperature); its value at -40 C was not
measured. tt and ff at their pump tops were not run here; at the round
figures of the table above they count to 2.8 GHz or more.

### 4.2 divider: counts, reset, power

Set-up (benches/divider.sp): the divider on its own supply. CLK as in the
prescaler's bench (pulse, 200 Ohm, two kit inverters, 8 fF), held low for
the first 10 ns. FB drives its next stage, the PFD's FB input (REF held
low), and 15 fF of route (as pll's Cw_fb); driver and PFD have their own
supply, so i(vdd) is the divider's alone. RSTB is low while the clock is
stopped and then running, and rises at 20 ns through 1 kOhm with a 100 ps
edge, unrelated to POUT. P3..P0 and S1 S0 each come from their own source
behind 1 kOhm with 80 ps edges. Part A runs N = 16, 23, 32 at 800 MHz, then
at 400 MHz, one transient each at 50 steps a CLK period, trap; n_ok = 1
when every FB period reads N within 0.01 CLK periods (the source's period
is exact), at least three periods were seen, and FB and MC stayed low in
reset. p_mw_800_n32 is the divider's supply power at 800 MHz, N = 32, over
whole FB periods. Part A2 (overspeed) runs N = 19 at 1.4, 1.6 and 2.0 GHz
and prints overspeed_ok, outside counts_all_ok. Part B (design review S4)
starts at N = 31 and switches P and S together between 31 (P 0111, S 11)
and 32 (P 1000, S 00) every 97.3 ns, ten changes, so that they land at
spread phases of the reload; chg_bad counts periods that read neither 31
nor 32.

`bash benches/divider.sh CORNER` (benches/divider.sp; counts of CLK rising
edges between FB rising edges through build/bin/meas edges). Every case also
checks FB and MC below 10% of VDD while RSTB is low (clock stopped low at
800 MHz, stopped high at 400 MHz).

| run | N = 16, 23, 32 at 800 and 400 MHz | N = 19 at 1.4 / 1.6 / 2.0 GHz | 31 <-> 32, ten changes | power 800 MHz, N = 32 |
|---|---|---|---|---|
| divider.sh tt | every period right | 19 at all three | 28 periods, all 31 or 32 | 0.145 mW |
| divider.sh ss | every period right | 19 at all three | 28 periods, all 31 or 32 | 0.134 mW |
| divider.sh ff | every period right | 19 at all three | 28 periods, all 31 or 32 | 0.158 mW |
| divider.sh ss -40 | every period right | 19 at all three | 28 periods, all 31 or 32 | 0.125 mW |
| divider.sh ff 125 1.71 | every period right | 19 at all three | 28 periods, all 31 or 32 | 0.142 mW |

N = 19 (P = 4, S = 3) leaves MC the least time; the overspeed case is 1.2 x
the VCO's top at ss, tt and ff (R11), each run at all three. FB and MC stayed
below 10% of VDD in reset in every case (clock stopped low and stopped high).
The first FB edge came 24.7 CLK periods after RSTB's release at tt, 800 MHz.

The changes land from -18.7 to +18.4 ns of the nearest reload edge (tt,
printed by divider.sh), the nearest 1.35 ns away; the reload window itself is
swept by divider_window below.

Power at 800 MHz, N = 32, tt (divider.sp's p_mw_800_n32, the divider's own
supply over whole FB periods, FB's load included): **0.145 mW** (budget 3 mW
for presc45 + pcount + scount; the prescaler alone ~0.095 mW of it).

The table above predates TC's three-inverter output (failure 5). After it,
`bash benches/divider.sh tt` gave every count right in every case (N = 16,
23, 32 at 800 and 400 MHz, N = 19 at 1.4, 1.6, 2.0 GHz, 28 periods of 31 or
32), the first FB edge 30.9 ns after release, and 0.147 mW; ss, ff and the
crossings were not run again.

Earlier design sweeps (scratch decks, not in the project, same circuits
before failure 1's fix): every N from 16 to 32 at 800 MHz tt counted right;
N = 16, 19, 32 right at 1.4 GHz ss, 1.6 GHz tt, 2.0 GHz ff (1.2 x the VCO's
top, so the counters keep up with the prescaler there) and at 400 MHz ss and
ff.

### 4.3 The change of N and the reload window

`benches/run benches/divider_window.sp CORNER`: N = 31 -> 32 with the change
swept in 5 ps steps through the reload edge (offset from POUT's rising edge).
A first transient at N = 31 finds the second reload edge, the rising edge of
POUT that ends FB's second pulse. Then 25 transients change P and S
together, the change's mid point at that edge plus an offset from -20 to
+100 ps (the counters' own clock follows POUT by about 0.1 ns). Each prints
the period in which the reload falls (per_a, 31 or 32 expected) and the
next (per_b, 32 expected); wild_runs, wild_from_ps and wild_to_ps close the
run (-1 if none).

| run | offsets that read neither 31 nor 32 |
|---|---|
| divider_window tt | +35, +40, +45 ps (35, 39, 39) |
| divider_window ss | +65 ... +85 ps (33, 35, 39, 39, 39) |
| divider_window ff | +10, +15, +20 ps (35, 35, 39) |

Every other offset read 31 or 32, and the period after a wild one read 32 in
every run. So the window spans 3 to 5 points of the 5 ps grid (about 15 to
30 ps), 10-85 ps after POUT's edge (the
counters' own clock buffers follow POUT). 33 and 35: some bits new, some old;
39: a TSPC stage left at a mid level (failure 3).

## 5. Design failures met

1. **Half-changed N caught at the reload (wild count 35).** First scount: S
   went through an inverter and an OAI gate before its flip-flop, P through
   one AOI22, and scount's clock buffer was lighter. S was sampled ~110 ps
   before P at the same edge: a change 31 -> 32 landing in that ~140 ps read
   P new and S old, one period of 35 (scratch sweep at tt, 20 ps steps, then
   10 ps). Fix: S enters the same AOI22 as P, into the same `dffr0` cell (so
   pcount's state bits moved from `dffr` to `dffr0`, reset to C = 000), with
   clock buffers of equal delay. The window shrank from ~140 ps to 15-30 ps
   (divider_window); what is left is failure 3 and the open problem below.
2. **Bench failed on its own measurements.** `meas ... rise=k` past the last
   edge prints an `Error:` line (and keeps the old value), which benches/run
   takes for a failed simulation. Fix: the decks count rising crossings from
   the vectors first and measure only edges that exist.
3. **Open: TSPC holds a mid level.** A change inside the window leaves a TSPC
   stage partly discharged; with no regeneration its output sits at a mid
   level (0.5-0.9 V seen on c0, 0.25-0.4 V on k0, scratch run at tt) for
   the whole POUT period and the gates that read it disagree: periods of 39
   in divider_window at every corner; the next period is right (32). See
   open problems.
4. **Bench counted one edge short.** The decks count crossings as
   mean x length of a 0/1 vector, which can come out as 3.9999: the last FB
   edge was then not measured (in-deck counts only; the figures come from
   build/bin/meas on the records) and divider_window marked five right runs
   at ss as wild (per_a = 0). Fix: rounded to the nearest integer; the ss
   window run was made again. The presc45 records and the tt and ff window
   runs predate the fix (none of them shows the symptom).

5. **FB's slow edge set the loop's static phase offset (-29 ps tt, -56 ps
   ss, -20 ps ff at the pins).** Cause: TC's only driver was an N 1 / P 2
   inverter whose input, tcb, is the TSPC stage 3 output (two 0.42 um NMOS in
   series) loaded by that inverter and the three muxes; FB rose in 285 ps
   (10-90%) at tt with a long top, and the PFD's flip-flop fires about
   0.66 VDD up its input, so it saw FB ~33 ps late against the reference's
   80 ps edge. Fix: three inverters out of tcb (sizes above). Figures and
   bench in doc/notes/loop.md, section 3.

## 6. Open problems

- **Reload window (design review S4): not fixed inside the divider.** P and
  S are each sampled by their own flip-flops on the reload edge. A change of
  N landing in a 15-30 ps window there (divider_window, all three corners)
  is caught half-changed: one wild period (33, 35, 39 seen), right again from
  the next. A change anywhere else in the period reads 31 or 32. No per-bit
  or per-block circuit removes this: with P in pcount and S in scount, every
  sampling flip-flop has its own aperture, and only a decision over all six
  bits together is safe.
  Under the design's rule (doc/design.md, section 6.6) it cannot happen: the
  control logic launches P and S together on the reference's falling edge
  (rtl/divprog.sv); locked, FB's rising edge is at the reference's
  rising edge and the reload comes 4 CLK periods after the POUT edge that
  raised FB (about 4.6 ns after FB at 800 MHz, 9.6 ns at 400 MHz), so the
  change is at least 10 ns from the window (about 3 ns at 400 MHz with the
  120 deg detector error allowed at a band step).
  Out of lock (a change before calibration), one wild period is possible:
  the logic should let two FB periods pass after writing NDIV before it
  counts FB edges.
  A full fix belongs to the control logic, which already launches P and S
  together on the reference's falling edge (rtl/divprog.sv). Two ways past
  the out-of-lock case: (a) in the logic, with no change of the divider's
  ports: launch P and S from a register clocked by
  FB's rising edge (the fb domain of R12), loaded from NDIV through a
  synchronised request. FB rises about 0.45 ns after the POUT edge that comes
  4 CLK periods before the reload (so about 1.5 ns before it at 2 GHz, 4.6 ns
  at 800 MHz); with the logic's FB-to-P delay under that, the change always
  lands between FB's edge and the reload, far from any window. Or (b) an
  interface change: one block samples all six bits on three POUT edges
  running and loads the middle sample when it equals the oldest, else the
  newest (a single change can then never load a mixed word); it needs S0, S1
  in pcount and a loaded S from pcount to scount.
- P3 is unused (see pcount). A P outside 4..8 is not guarded (NDIV outside
  16..32 is refused by the logic, R11).
- FB's edge comes ~0.7 ns after the CLK edge that causes it (scratch run at
  tt: POUT 0.29 ns after CLK, FB 0.44 ns after POUT; prescaler,
  counter clock buffer, flip-flop, output inverter). Its jitter, from those
  gates' noise, is not estimated here; a retiming flip-flop on CLK would cut
  it to one flip-flop's if the budget (3 ps, divider/PFD/reference) needs it.
- The prescaler and divider benches drive CLK through a second inverter of
  N 1 / P 2 um, the VCO's tap when they were written; the drawn tap's
  second inverter is now N 3 / P 6 um with 15 fF of route
  (circuits/vco.spice). The benches' CLK edge is therefore slower than the
  loop's, likely on the safe side for the counts; not run again.
- No PNG plots: no plotting package (matplotlib, gnuplot) on this machine;
  the records (wrdata) are in each run folder.
