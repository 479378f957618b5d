# Notes: event-driven loop model (loopsim)

build/bin/loopsim is the loop as events: the reference's and the feedback's
edges, the PFD's reset, the pump's currents, the filter solved exactly
between events, the ring's phase integrated on the fitted VCO, the divider,
the window comparators, and the logic itself (rtl/, Verilated) ticked on
those edges and reached only through its ports. It reads one corner's fit
directory and nothing else. Sources in model/: fit (the directory),
vcofit (the VCO), pumpfit (the pump), filter, loopsim (the events), ctrl
(the logic), cases (the figures), loopsim_main, test_loopsim.

The figures of section 8 come from the model on hand-made fit directories
and stand for no corner of the design; those of section 9 come from the
fits of the transistor blocks (`bash benches/model.sh CORNER`, schematic).

## 1. Command

    make -C model                      (builds build/bin/loopsim, and the logic
                                        through Verilator into build/obj/model/vlt)
    build/bin/loopsim --fit DIR CASE...     CASE: step | full | stair | ramp | sweep | agree FILE
    make -C model test                 (test_loopcalc, then test_loopsim)

Each case prints its figure lines `name = value`, each followed by a line
`case ...` naming the worst case, and the run ends with `model_cpu_s = N`
(user and system time of the process). A missing file, key, column or grid
point, a garbled line, a loop that never locks from cold, or a figure with
no value ends the run with a message on stderr and status 1.

## 2. The fit directory

As the specification's contract gives it: params.txt, vco.csv, pump.csv,
filter.csv. The loader (model/fit.cpp) requires every key of params.txt
(other keys pass, a line that is not `key value` fails, a key given twice
fails), every column of each table, and a VCO grid by VL, Vmid, VH by -40
and 125 C, and 42.5 C where given. The grid's bands are those in vco.csv: any set that holds
bands 0 and 31 and at least three bands in all, each band at every
temperature and level (grid_bands()). Between grid bands ln f, VCTRL and
IRP are linear in band (the two neighbouring grid bands), and quadratic in
temperature through the three grid temperatures, whatever the bands; with
the two ends alone (bench model at ss and ff, doc/notes/model-fit.md,
section 2.6) they are linear in temperature. The
pump needs two IR levels or more of every code at each OUT level and both
temperature ends, IR levels that span the grid's IRP (within 15%, as
loopcalc's Pump allows), and filter rows at both ends. Rows of another
corner fail. Tests (section 6): a 3-band grid (0, 16, 31) gives every grid
point back and band 8 as the geometric mean of bands 0 and 16; a grid
without band 31 or band 0, a grid of two bands and a band short of one
point fail.

## 3. Equations

### 3.1 Filter (model/filter.cpp)

Nodes x = (v1, vA, vB): v1 on C1, the pump into A, VCTRL at B.

    C1 dv1/dt = (vA - v1) / R2
    C2 dvA/dt = i - (vA - v1) / R2 - (vA - vB) / R3
    C3 dvB/dt = (vA - vB) / R3

dx/dt = -C^-1 L x + b i, L the conductance matrix. With y = C^1/2 x,
S = C^-1/2 L C^-1/2 is symmetric with eigenvalues mu_0 = 0 (the charge
C1 v1 + C2 vA + C3 vB moves only with i) and mu_1, mu_2 > 0 (Jacobi
rotations; the zero mode's vector is set exactly to C^1/2 1 / |C^1/2 1|).
At constant i over t:

    y(t) = sum_k u_k [ (u_k . y0) e^(-mu_k t) + (u_k . C^1/2 b) i phi_k(t) ]
    phi_k(t) = (1 - e^(-mu_k t)) / mu_k,   phi_0(t) = t

so VCTRL over an interval is a0 + a1 s + c1 e^(-mu_1 s) + c2 e^(-mu_2 s),
which the ring's quadrature reads directly. R2, C1, C2, R3, C3 are linear in
temperature between filter.csv's rows, rebuilt when the temperature moves by
0.05 C. While PRE is high every node goes to VTAP (SEL: 00 Vmid, 01 VL,
10 VH, 11 fails) as e^(-t / precharge_tau_s) and the pump's current is
ignored. Nodes are held inside 0..VDD at each event.

### 3.2 Pump (model/pumpfit.cpp)

    I = (UP ? I_up : 0) - (DN ? I_dn : 0)
    I_up = IRP r_up(trim, IR, OUT/VDD, T),  I_dn = IRP r_dn(...)

r = I / IR from pump.csv, up and down apart, linear in IR between the
measured levels and held beyond, linear in OUT / VDD and held beyond, linear
in temperature between the ends. IRP is the VCO grid's at the present VCTRL
and temperature, OUT is node A. (r_up + r_dn) / 2 is loopcalc::Pump's ratio
(test_loopsim checks it on model/cp_pump.csv to 1e-9). The current is held
over each interval between events.

### 3.3 PFD

Tri-state: REF's rising edge sets UP, FB's sets DN; with both set, both
clear pfd_reset_s later, and an edge that arrives inside the reset is lost
(as the flip-flops held in reset lose it). The PFD's REF input lags the
logic's reference by d, chosen so that the loop at lock puts REF ahead of FB
by pfd_offset_s at the point where that offset was measured (trim 15, Vmid,
the corner's temperature):

    d = pfd_offset_s - e_mismatch,
    e_mismatch = -t_reset (I_up - I_dn) / I_dn   (I_up > I_dn)
               = +t_reset (I_dn - I_up) / I_up   (otherwise)

Elsewhere the pump's own mismatch moves the offset by its e_mismatch. The
error of each PFD cycle is e = t_FB - t_REF at the pins, REF ahead of FB
positive.

### 3.4 Ring (model/vcofit.cpp)

For one band at one temperature, the grid's levels (0.32, 0.50, 0.62, 0.68
and 0.70 VDD from benches/model.sh; any three or more with VL, Vmid and VH):

    inside the levels:  f(v), IRP(v) = monotone piecewise cubics (PCHIP)
    outside:            f(v) = f_e (I(v) / I_e)^gamma_e
    I(v) = I_e + (v - v_e) / Rd,  I_e = 12 IRP(v_e), v_e the nearer end
    1 / Rd = the chord's slope of 12 IRP over VL..VH
    gamma_e = f'(v_e) I_e Rd / f_e

so f and df/dv are continuous at the levels' ends and f follows the summed
current's power law outside (I is floored at 2% of I(VL)). Five levels
follow the gain's rise near VH (doc/notes/model-fit.md, section 2.7). ln f is linear in
band between grid bands; each level's ln f, v and IRP are the Lagrange
parabola through the three grid temperatures. The ring's phase in cycles:

    phi(t) = phi(t0) + integral from t0 of
             f(vB(s) - Rd I_fix e^(-(s - t_EN) / vco_start_tau_s), band, T)
             x exp(delta e^(-(s - t_step) / vco_step_tau_s)) ds

The first term is the ring's fixed current rising after EN (a VCTRL offset
of -Rd I_fix, fading). At a change of the band shown (popcount of t[31:1],
which checks that t is a thermometer code), delta takes the old band's
ln f less the new band's at the present VCTRL, plus what is left of the
last step's, so the frequency moves to the new band's with
vco_step_tau_s. The integral is 8-point Gauss-Legendre over each interval
(at most half a reference period, 20 ns). The temperature is read at each
reference rising edge and held over the period.

### 3.5 Divider

N = 4P + S from the logic's p and s, loaded at each feedback edge (the
reload) and when rstb rises; no edge while rstb is low or EN is low. The
feedback edge falls where the divider's phase reaches N cycles: Newton on
phi(t) = N inside a bracket, with bisection when Newton leaves it, to 1e-12
cycle. The fb pulse the logic sees is one rising and one falling edge at
that instant; the logic counts only rising edges.

### 3.6 Comparators

The comparators watch IN, the filter's node A (the pump's node with C2),
as the circuit's wcomp does (review G4). ABOVE rises when IN crosses
above_rise_v upwards and falls when it crosses above_fall_v downwards;
BELOW rises through below_fall_v downwards and falls through below_rise_v
upwards. A crossing is timed by linear
interpolation inside its interval and shows comp_delay_s later (the
comparator's own delay at its pin, fitted by benches/model_filter.sp on a
20 mV/us ramp; the node it watches does not enter it). EN low
clears both.

### 3.7 Logic (model/ctrl.cpp)

climb_ctrl from rtl/ (whatever it holds at build time) through Verilator
5.046, built with -O2 by model/Makefile. It is evaluated at the reference's
rising and falling edges (divprog and fbcount use the falling edge) and at
every feedback edge. rst_n is low for the first two reference cycles and is
released between edges. Firmware acts only through addr, wdata, we and
rdata: one queued write per rising edge, and STATUS read back on every other
edge (polling). The controls it drives (en, rstb, pre, sel, trim, p, s, t)
act from the edge that launched them.

## 4. Events

| event | time | what happens |
|---|---|---|
| reference rising edge (logic) | k Tref | temperature read; comparator outputs due are shown; logic ticked; its outputs applied |
| reference falling edge | (k + 1/2) Tref | logic ticked (p, s) |
| PFD REF edge | k Tref + d | UP set, or lost in a reset |
| feedback edge | divider phase reaches N | N reloaded, DN set, logic ticked on fb |
| PFD reset end | both set + pfd_reset_s | UP and DN clear |

Between two events the pump's current, the band and the temperature are
constant, the filter moves exactly (3.1) and the ring's phase is integrated
(3.4). A case's observers see each rising edge with the ring's total cycles,
each feedback edge and each PFD cycle's error.

## 5. Cases and what they print

| case | runs | figure |
|---|---|---|
| step | cold start and lock at N 16, 24, 32 at the corner's temperature; then, from LOCKED, NDIV writes N0 -> N0 +- 1 -> N0 (16 -> 17 -> 16; 24 -> 25 -> 24 -> 23 -> 24; 32 -> 31 -> 32), each followed to LOCKED, at least 40 us after the write, and 20 us more | model.step_settle_us: from the write's edge to the end of the last reference period whose frequency (ring cycles over the period over Tref) lies outside 0.1% of N fref, worst of the eight |
| full | cold start at N 16, lock; NDIV 32, then 16, each followed as above | model.full_settle_us, worst of the two |
| stair | at -40 and at 125 C: cold start at N 16 with tracking on, lock; then NDIV 17, 18 ... 32, 31 ... 16, one write at a time, each followed to LOCKED, at least 30 us after the write, and 10 us more | model.step_cross_us: the settling to 0.1% (as step) of the worst write whose band at its end differs from its band at the write; model.step_excursion_pct: the worst frequency, over every window of 25 reference periods (1 us) from the write to the step's end, outside the old and new targets (N0 fref .. N1 fref), in % of the nearer target. Both case lines name the write, the bands, the corner and temperature, and count the writes, the crossings and the SEARCHes of the whole case; a case with no crossing fails. Aims 5 us and 0.5%, the project's own, with no locked row |
| ramp | ten fixed ramps: N 16, 20, 24, 28 and 32, each calibrated cold at -40 C and ramped -40 -> 125 -> -40 C (1 ms each way), and calibrated at 125 C and ramped 125 -> -40 -> 125 C; tracking on; the ramp starts 10 us after LOCKED. Ten edge ramps besides, heating and cooling at N 16, 20, 24, 28 and 32, each with its lock point near the edge the drift pushes it through (section 5.1) | model.ramp_slips (the ref-minus-fb edge count over the ramp, counted each time it moves two or more from its base, the base then moving one), model.ramp_phase_deg (each band step's window is the 10 us from the first change of the band shown; peak of abs(e - e0) there, e0 the mean of the 32 cycles before, 360 fref e in degrees), model.ramp_freq_error_pct (1 us windows of 25 reference periods from the ramp's start, against the ramp's own N fref, leaving out each that overlaps the 10 us from 8 periods before the first change, which is where the dither's transition starts); each the worst over every ramp run, its case line naming the ramp. model.ramp_band_steps sums the steps of every ramp run; its case line gives the steps of each edge ramp and the reason for each one skipped |
| sweep | every N 16..32, T 42.5, -40 and 125 C, every band whose lock point for N fref lies between the lower comparator's fall and the upper's rise; the least and the greatest trim of the logic's power-ups at -40 C, 125 C and T, at every N 16..32, each count (search and gain) reading floor or floor + 1: band search MSB first at Vmid, count >= 32 keeps a bit, C_L and C_H over 256 cycles at VL and VH, loopcalc::trim_rule with K 290 | model.bw_min_mhz, model.bw_max_mhz, model.pm_min_deg from loopcalc::analyse (Kvco the fit's slope at the lock point, Icp the pump's mean there, the filter at T; with the sampling lag) |
| agree FILE | the loop with fixed controls (N, band, trim, no logic), the ring settled at f_start_hz, the filter at v_c1, v_a, v_ctrl; run twice, the first feedback edge forced at err 1 and at step_err 1 after the first reference edge (the run starts at that edge when the error is negative) | the step response d(K) = e_B(K) - e_A(K) of the model's two runs against the file's: loop.agreement_pct = 100 max over K = 2..M of abs(d_model(K) - d_file(K)) / abs(d_file(1)); loop.agreement_worst_ps (that numerator), loop.agreement_step_ps (d_file(1)); loop.drift_ps = max over K = 1..M of abs(e_A(K) - o - (e_A(1) - o) d_file(K) / d_file(1)), o = offset_s (no model in it); lines `agree step K model ... ps, runs ... ps (A ..., B ...)` |

The FILE of agree holds lines `key value` (n, band, trim, temp_c, v_c1,
v_a, v_ctrl, f_start_hz, offset_s; each required), `err K SECONDS` for
K = 1..10 (run A) and `step_err K SECONDS` for K = 1..M, 4 <= M <= 10, in a
row (run B, from the same state with the reference further ahead); a step
under 100 ps fails.

### 5.1 Edge ramps

At the window's middle a lock point stays inside the comparators over the
whole range: the ring's drift at a fixed code (about 17 % at tt) moves it
less than the window holds. An edge ramp starts it near the edge instead,
as firmware would reach it by one-step NDIV writes, which keep the band.
For a ramp at N from t0 to t1:

1. Drift's way. Band b = the band search's at N and t0, as the sweep
   takes it. f_b(Vmid) lower at t1 than at t0 moves the
   lock point up (towards ABOVE), so N0 <= N; higher moves it down
   (towards BELOW), N0 >= N. Equal within 1e-4: skipped, the ring does
   not drift.
2. N0. From the far end (16 going up, or 32 going down) the first N0
   whose searched band puts N's lock point 30 mV inside the window
   (over below_rise_v + 30 mV, under above_fall_v - 30 mV). That is the
   band that puts it nearest the edge; none: skipped.
3. Due. The band at t1, 20 mV past the threshold the drift must cross
   (above_rise_v + 20 mV, or below_fall_v - 20 mV), must run under N fref
   going up (over it going down). If not, the drift cannot trip the
   comparator: skipped, with both frequencies in the case line.
4. Run. Cold start at N0 and t0, tracking on. On the band the logic
   found, NDIV writes of one step towards N while the next lock point
   stays 30 mV inside, each followed to LOCKED (400 us bound, else the
   run fails). 20 us later the ramp starts and is read as the fixed
   ones at the N reached, which the case line names with N0, the band
   and the lock point. The logic's band may differ from the search's
   nominal by one (the count's rounding), so the N reached may fall
   short of N by a step or two.

## 6. Tests (model/test_loopsim.cpp, `make -C model test`)

On a synthetic corner made in the test (f = f0 r^band (1 + (v - 0.9)),
optionally drifting as exp(-d (T - 42.5)); pump r = (code + 1) / 4 times an
up and a down scale; the drawn filter at tt):

| test | known answer |
|---|---|
| filter | 300 ns at 20 uA from unequal nodes against RK4 at 10 fs: within 1 nV; charge gained i t to 1e-9; the trace equals the step; precharge e^-1 after tau |
| vcofit | every grid point returned to 1e-12 (one Vmid point bent 1% so the cubic is used); the monotone cubic through synthetic points, three- and five-level fits; band 20 the geometric mean of 16 and 24; 0 C exact for ln f linear in T; f and slope continuous at both ends; Rd and I_fix from the IRP chord; bands and temperatures outside fail |
| pump | up and down apart (1.02, 0.98); the mean against loopcalc::Pump on model/cp_pump.csv at 48 points to 1e-9 |
| quadrature | 8 points over 20 ns from unequal nodes against 256 x 8: within 1e-8 cycle (they agree to 1e-15 here) |
| free run | pump off: feedback edges N / f apart within 1e-6 cycle (not N +- 1), the ring at its own band from the start |
| linear kick | a 0.2% band step at N 24: peak error against loopcalc::kick without the lag within 2%, positive (REF ahead for a slower ring), and under the lagged kick by less than 15% |
| static offset | pfd_offset_s at lock at trims 15 and 7 with a 4% mismatch everywhere; with the pump matched at trim 15 and mismatched at 7, 3.5 - 10.204 ps; -2 ps with a matched pump |
| logic loop | the Verilated logic locks from cold at N 24 after VCO_ON and within 250 us; with the pump's sign swapped (a test part wrapping the pump) it never shows LOCKED in 600 us |
| calibrate | the search's band is the slowest at or over N fref at Vmid (by a scan) at N 16, 23, 32; C_L and the trim by the rule |
| ramp steps | the ten fixed ramps on a drift of 34% over the range: band steps made, no slip, phase under 120 deg, frequency error under 0.2% |
| ramp edge | the edge ramps alone on a drift of +20% and of -20% over the range (d = +-0.0011 /C): ten planned; each one run makes a band step, no slip, phase 5..120 deg, frequency error under 0.2%, its lock point over Vmid + 0.1 V and 30 mV inside ABOVE when the drift pushes it up (heating a ring that slows when hot, cooling one that speeds up), under Vmid - 0.1 V and 30 mV inside BELOW otherwise; two or more run each way; each skip stated in the band steps' case line. With no drift all ten are skipped as "does not drift", the band steps figure has no value and its case line says why |
| agree | e(1) and the 1 ns step reproduced; runs written from the model read 0% and no drift; a drift of 5 ps a cycle shared by both runs still reads 0% and a drift of 25 ps at K = 6; run B moved by a fifth of the step either way reads 20%, run A moved at K = 3 names K = 3; runs from the pump times 2, times 0.5 and with its sign swapped each read over 20%; a missing file, each missing key or line (err 2, step_err 1, trim, f_start_hz, offset_s), a step run of three cycles, no step, step_err not in a row, a garbled line or number and an empty file each fail |
| stair | the excursion on known records: a 1 us burst 1% over the higher target reads 1.000% with the targets in either order, a burst 2% under the lower reads 2.000% either way, a ring between the targets 0, a burst outside the span asked for 0; unequal records, no record, a zero target and a span shorter than a window fail. The whole case on the synthetic corner: two figures, 64 writes listed, no SEARCH, a crossing settling in 2..40 us, excursion under 5%; a fit without its 125 C filter rows fails |
| fit dir | a whole directory reads; a missing key, a garbled line, a non-number, a repeated key, a missing column, a missing grid point, a garbled or short row, a missing filter temperature, pump IR levels short of the grid's IRP, a missing file each fail |

432 checks, 0 failed (a grid of the two temperature ends takes the
range's cases and gives 42.5 C midway in ln f); 10.5 s of CPU, 8 s of it the edge ramps. Mutants
tried by hand on loopsim.cpp, each failing tests: the pump's sign swapped
(linear kick, logic loop, ramp), N + 1 at the reload (free run, kick,
ramp), the reset pulse doubled (static offset), the error's sign swapped
(linear kick, agree). On cases.cpp: the drift's way swapped (ramp edge, 6
failures: every ramp skipped), every edge ramp run whether due or not
(ramp edge, 16: ramps with no band step), band steps never recorded (ramp
steps and ramp edge, 50).

## 7. Run times

CPU of one thread (`/usr/bin/time`, -O2, machine shared), all four cases
in one run (model_cpu_s): 9.9 s on the tt fit, 9.6 s on ss, 9.5 s on ff
(section 9). ramp alone takes 6.5 to 7.1 s on tt (two runs), 6.6 s on
ss and 6.0 s on ff: the ten fixed ramps about 3.5 s, the edge ramps run (seven, seven and five) 2.0 to 2.9 s with
their cold starts and one-step writes; a skipped edge ramp costs only its
plan. Step about 0.2 s, full 0.1 s, sweep about 3 s (1500-2000 analyses
by loopcalc). agree takes 0.01 s. Building the logic through Verilator
takes about 25 s of CPU once.

## 8. Figures on hand-made fit directories

No fit run exists yet, so two directories were made by hand in
build/run/mdl-fit-tt and build/run/mdl-fit-ss:

- vco.csv: f at VL and VH of bands 0, 8, 16, 24, 31 from the range bench's
  tuning records (build/run/vco-CORNER-TTEMP/tuning.csv, `bash
  benches/vco.sh`, schematic); f at Vmid from those with the shape of the
  nearest band of model/vco_gain.csv (its (ln f(Vmid) - ln f(VL)) /
  (ln f(VH) - ln f(VL))); IRP from model/vco_gain.csv (the same at every
  band). model/vco_gain.csv alone has three bands a temperature, none of
  them the grid's; picking the nearest would have put band 5 or 9 data at
  band 0 and two grid bands on one measured band. 42.5 C is interpolated in
  ln f between 27 and 125 C (tt) or -40 and 125 C (ss).
- pump.csv: the corner's rows of model/cp_pump.csv (tt 27 C, ss 125 C),
  the same rows standing for -40 and 125 C.
- filter.csv: model/lpf_corners.csv at -40 and 125 C.
- params.txt: taps 0.32 / 0.50 / 0.68 VDD; comparator thresholds from the
  wcomp bench (doc/notes/lpf-wcomp-outbuf.md, section 2: tt 1.2357 /
  1.2127 and 0.5641 / 0.5884 V; ss 1.1740 / 1.1521 and 0.5367 / 0.5585 V);
  comp_delay_s 1 us (the delay read on that bench's slow ramp);
  pfd_reset_s 250 ps; pfd_offset_s +3.5 ps (tt), +4.0 ps (ss);
  precharge_tau_s 0.1 us; vco_step_tau_s 20 ns; vco_start_tau_s 8 us (tt)
  and 10 us (ss). The start's time constant is not the 45 us first
  suggested: the VCO's start bench (doc/notes/vco.md, section 7) reads
  -8.3 / -1.2 / -0.17 / -0.025% at 20 / 30 / 40 / 50 us at tt, a
  decay of about 5.2 us after a delay. One exponential of 8 us (10 us at
  ss) lies at or above each of those from 20 us on; 45 us would leave 16%
  of I_fix missing at the end of VCO_ON.

| figure (from the model, hand-made directory) | tt | ss | specification |
|---|---|---|---|
| model.step_settle_us | 3.20 (N 17 -> 16) | 3.88 (N 17 -> 16) | <= 5 |
| model.full_settle_us | 9.96 (N 32 -> 16) | 12.44 (N 16 -> 32) | <= 20 |
| model.ramp_slips | 0 | 0 | 0 |
| model.ramp_phase_deg | 0 (no band step) | 0 (no band step) | <= 120 |
| model.ramp_freq_error_pct | 0.0062 | 0.0049 | <= 0.2 |
| model.bw_min_mhz | 0.955 | 0.978 | >= 0.8 |
| model.bw_max_mhz | 1.304 | 1.226 | <= 1.6 |
| model.pm_min_deg | 51.8 | 49.6 | >= 45 |
| model_cpu_s | 4.85 | 4.19 | |

`build/bin/loopsim --fit build/run/mdl-fit-CORNER step full ramp sweep`,
with the logic as rtl/ held it then and the sweep of then (three levels,
lock points inside VL..VH, the trim at the operating N; section 5 gives
today's sweep) (its one-step NDIV write goes to
ACQUIRE and keeps the band). The N +- 1 steps settle in 2-4 us by the
loop's own slew; an N 16 <-> 32 change runs the band search (about 8.7 us)
and ACQUIRE. The ramps made no band step on these directories: the drift
at a fixed code (about 16% over the range) fits inside the window's
f(VL)..f(VH) around a lock point near Vmid, so the dithered step was
exercised only by the test with 34% drift (about 51 deg there). The edge
ramps (section 5.1) step it on every fit (section 9).

## 9. Ramps on the transistor fits

`build/bin/loopsim --fit DIR ramp` (and with step full sweep for the CPU
of section 7), 2026-12-21, on tests/cases/fit-tt and on the ss and ff fit
directories of `bash benches/model.sh ss` and `ff` of the same day. Each
fit is from the schematic. The ring's drift at Vmid over -40..125 C on
the grid's bands 0, 16 and 31: tt 19.6, 17.3, 14.3 %; ss 15.3, 12.0,
9.4 %; ff 12.9, 16.7, 15.3 %.

| figure (model on the fit) | tt | ss | ff | specification |
|---|---|---|---|---|
| model.ramp_slips | 0 | 0 | 0 | 0 |
| model.ramp_phase_deg | 47.25 | 54.05 | 36.17 | <= 120 |
| model.ramp_freq_error_pct | 0.0084 | 0.0065 | 0.0079 | <= 0.2 |
| model.ramp_band_steps | 20 | 15 | 13 | |
| fixed ramps with a band step | 0 of 10 | 0 of 10 | 0 of 10 | |
| edge ramps run, skipped | 7, 3 | 7, 3 | 5, 5 | |

Worst cases, as the case lines give them:

- phase, tt: edge cooling N 24 (from N 32 at 125 C, band 5, lock point
  0.661 V), 47.25 deg in the step at 997.0 us into the ramp, 3 band steps,
  band 8 at the end.
- phase, ss: edge cooling N 20 (from N 26 at 125 C, band 5, lock point
  0.605 V), 54.05 deg at 733.2 us, 2 band steps, band 7 at the end.
- phase, ff: edge cooling N 16 (from N 23 at 125 C, band 21, lock point
  0.654 V), 36.17 deg at 900.8 us, 3 band steps, band 24 at the end.
- frequency: a fixed ramp each time, at the turn (1000 us), never a
  ramp's step: tt N 32 calibrated at 125 C 0.0084 %, ss N 32 at -40 C
  0.0065 %, ff N 32 at 125 C 0.0079 %.

Edge ramps and their steps (the N reached; steps over the whole ramp):

| corner | heating | cooling |
|---|---|---|
| tt | N 20 from 16: 3; 24 from 19: 3; 27 from 22: 3; 32 from 26: 3 (peaks 40.1-42.0 deg) | N 16 from 22: 3; 20 from 27: 2; 24 from 32: 3 (43.9-47.3 deg) |
| ss | N 19 from 16: 2; 24 from 20: 2; 27 from 23: 2; 32 from 26: 3 (49.7-52.9 deg) | N 16 from 21: 1; 20 from 26: 2; 24 from 32: 3 (50.3-54.1 deg) |
| ff | N 24 from 16: 2; 28 from 22: 3; 32 from 25: 2 (34.4-34.6 deg) | N 16 from 23: 3; 20 from 29: 3 (35.0-36.2 deg) |

Every step went the drift's way (faster heating, slower cooling) and none
back: each ramp's band at the end lies its count of steps from its start.
Skipped, each because the drift cannot carry N's lock point 20 mV past the
comparator by t1 (section 5.1, step 3): heating at
N 16 (every corner; from N0 16 the lock point sits near Vmid and no N0
below 16 exists), cooling at N 28 and 32 (every corner; likewise above
32), and at ff heating at N 20 (band 31, the slowest, locks at 0.996 V)
and cooling at N 24. Those lock points need no band step over the range.
The heating N 27 at tt and ss and N 19 at ss fall a step short of 28 and
20: the logic's search kept a band one slower than the nominal (tt N 22 at
-40 C: 20 against 19; ss N 23: 12 against 11; ss N 16: 21 against 20, by
`loopsim cal`), which puts the lock point one step higher.

### 9.1 Staircase and the comparators' node (review G1, G4)

`bash benches/model.sh tt`, `ss` and `ff` (2026-12-21, folders
build/run/fit-model-CORNER, the fit from the schematic; the loopsim case
`stair` in its model path), with the logic of doc/notes/logic.md,
section 3.4, and the comparators on IN (section 3.6). Each corner's
staircase runs N 16 to 32 and back, 64 writes at -40 and 125 C.

| figure (model on the fit) | tt | ss | ff | aim (the project's own) |
|---|---|---|---|---|
| model.step_cross_us | 15.52 (N 17 -> 16, band 18 -> 20, -40 C) | **15.68** (N 17 -> 16, band 12 -> 14, -40 C) | 6.40 (N 17 -> 16, band 26 -> 27, -40 C) | 5 |
| model.step_excursion_pct | 0.880 (N 16 -> 17, band 30, -40 C) | 0.828 (N 16 -> 17, band 19, 125 C) | **0.945** (N 16 -> 17, band 31, -40 C) | 0.5 |
| writes crossing a band, of 64 | 26 (3 with two band steps) | 31 (3) | 14 (0) | |
| settling with one band step | 6.36-6.80 us | 6.52-6.96 us | 6.12-6.40 us | |
| settling with none, worst | 3.24 us | 3.76 us | 2.72 us | |
| worst excursion of a crossing write | 0.871% | 0.813% | 0.921% | |
| SEARCH after a write | 0 | 0 | 0 | |

Neither aim is met. A crossing waits for the window exit (about 0.5 us to
the threshold and the count of 1.28 us), then the 2.56 us transition and
the loop's settling: 6.1-7.0 us for one band step, and 15.5 us where the
lock point still lies outside (or inside the hysteresis) after the
192-cycle blanking and a second step follows. The excursion's worst is a
write with no band crossed: the loop's own overshoot on a 1/N step at
N 16 (6.25%), 13-15% of the step at phase margins of 49-54 deg. It is not
the band step's: the worst crossing writes read 0.81-0.92%, under each
corner's worst plain write.

The comparators' delay, as model.sh fits it at each corner
(benches/model_filter.sp, the comparator's own pin on a 20 mV/us ramp):
tt 0.664, ss 0.526, ff 0.701 us; the node watched does not enter it.
The comparators' node: the same runs with the comparators on VCTRL and the
logic before section 3.4 (built from the tree before this change, on the
same fit directories, outside the project's commands) give the same
model.step_settle_us (3.24, 3.88, 2.60 us), full_settle_us (11.92, 10.0,
12.8 us), ramp_slips (0), ramp_freq_error_pct, ramp_band_steps (12, 7, 3),
bw_min_mhz, bw_max_mhz and pm_min_deg to the last digit printed, and
ramp_phase_deg within 0.012 deg (46.539 / 55.763 / 34.722 on VCTRL,
46.535 / 55.751 / 34.721 on IN). The rows after the change, at tt, ss,
ff: step_settle 3.24 / 3.88 / 2.60 us (<= 5), full_settle 11.92 / 10.0 /
12.8 us (<= 20), ramp_slips 0, ramp_phase 46.5 / 55.8 / 34.7 deg,
ramp_freq_error 0.0067 / 0.0061 / 0.0058 %, bandwidth 0.939-1.308 /
0.991-1.272 / 0.977-1.299 MHz, phase margin 51.8 / 48.8 / 54.0 deg.

## 10. Approximate, and why

- The pump's current is held between events; it depends on VCTRL and node
  A, which move by well under a millivolt during a pulse.
- The temperature is held over each reference period (0.0066 C a period
  in the ramps, about 1e-5 of the frequency at most).
- The precharge replaces the network by one time constant per node and
  ignores the pump while it holds.
- Nodes are clamped to the rails at events; the pump's compliance near the
  rails is not modelled (only a loop far from lock gets there).
- The ring's start after EN is one exponential (section 8); IRP does not
  follow the fixed current's rise.
- The band step's approach is one time constant on ln f; a dithered line
  toggling each period is modelled as successive steps.
- The comparators have one delay whatever the overdrive.
- The sweep is the small-signal analysis at lock points; loopcalc's Tref/2
  lag reads about 5% above the event loop's kick (test linear kick): the
  pump's charge lands as an impulse at each edge, whose mean has no lag.
- agree starts the ring on the fit's frequency at v_ctrl; a fit error of
  0.01% is 4 ps a reference period at the ring, which sets how well any
  short run can agree.

## 11. Design failures met

1. A band change applied together with EN (agree's start) set a band-step
   decay from the reset band 16, so the ring began at band 16's frequency.
   Cause: the step's decay was taken whenever the band changed with the
   ring on after the change. Fix: a step only when EN was already high; the
   free-run test checks the ring's first frequency.
2. The Verilated logic's outputs read 0 (P 0) before the first edges. Cause:
   rst_n low from the first evaluation gives no falling edge, so the
   asynchronous resets never acted. Fix: rst_n high, then low, and one
   clock cycle in reset before time zero.
3. The first linear-kick test read 56% of the kick. Cause: the test looked
   for the peak from 1 us after the band step, past it. Fix: from the step.

## 12. Open

- The ramp figures of section 9 are on the schematic's fits; none is from
  an extracted ring, which runs slower and may drift otherwise.
- The edge ramps cover the crossings' corners (ss at -40 C, ff at 125 C
  and 1.71 V) only through the ss and ff fits' temperature grids; no fit
  of a crossing exists.
- agree has not met a transistor run's file.
