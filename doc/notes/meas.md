# Notes: measurements (meas/), the VCO tuning bench and loop analysis

## 1. Built

- `meas/`: library `meas.hpp`/`meas.cpp`, command line `main.cpp` ->
  `build/bin/meas` (`make -C meas`), tests `test_meas.cpp`
  (`make -C meas test`). Subcommands edges, freq, duty, phase, lock, spur,
  tuning, mean, count, value, trim, lockpoint, fit, range; equations and
  failure cases in `meas/README.md`.
- `benches/vco.sh`: the VCO tuning bench (section 6).
- `model/loopcalc.hpp`, `loopcalc.cpp`, `loopcalc_main.cpp` ->
  `build/bin/loopcalc` (`make -C model`), tests `test_loopcalc.cpp`
  (`make -C model test`). The equations are in the header's comment.

## 2. Choices

- Input format checked on ngspice 45 (`ngspice -b` on a small deck with
  `set wr_singlescale`, `set wr_vecnames`): a header line with a leading blank
  and names padded to 16 columns, then `%.8e` rows. `wrdata f osc` names the
  column `osc`, `wrdata f v(osc)` names it `v(osc)`; both spellings find either.
- Crossings: a sample is high when `v >= level`, so rising and falling
  crossings alternate. Frequency from the interpolated phase in cycles,
  fractional at both window ends (R9). There is no hysteresis.
- Lock (the design's criterion): `lock_time_us` is the start of the
  first window of C cycles after which every window holds, i.e. the earliest
  reference edge after which the criterion always holds. A detector that
  declares lock at the end of that window would read C reference periods
  (1 us) later.
- Spur: a 4-term Blackman-Harris window over the last whole K >= 8 reference
  periods, resampled at 256 points per output cycle, with the peak taken within
  half a bin of fout and fout +- fref.
- Tuning: `kvco_window_dev_pct` is the worst band's half-window slope against
  its chord (the design's Kvco within +-15%); `kvco_spread_pct` is the
  spread of chord/f(Vmid) over the bands (Kvco/f independent of band).
- Loop: the sampling lag is taken as exp(-s Tref/2). That is the exact phase
  of a sample-and-hold, and its gain is within 0.2% of 1 at fc ~ fref/30. R3-C3
  loads node A (it is not treated as a buffered pole). The phase is
  -90 - arg Y - atan(w R3 C3) - w Tref/2, with arg Y in (0, 90], so it never
  wraps. `--design` puts the phase peak at fc: with the ratios fixed, the
  phase at fc depends only on R2C1, and C2 sets |G| = 1.

## 3. Figures (runs named)

- `make -C meas test`, before mean/count/value: 191 passed, 0 failed. R9: an exact N x fref at 20
  random window offsets (seed 20240917), N = 16 and 32, 1 us windows, reads
  0.000000% error; a 0.15% offset reads 0.150000%. A whole-cycle count over
  the same windows is off by 0.125-0.4%, which the test also checks. Spur:
  a phase-modulated clock reads 20 log10(J1/J0) within 0.007 dB at
  beta 0.02 and 0.0447. An unmodulated trapezoid on a random grid reads
  -85 dBc (the floor).
- Mutation check, run by hand on a scratch copy and not kept: 15 planted bugs
  (swapped edge, whole cycles, x2 frequency, inverted duty, min taken from the
  first cycle, phase sign, lock time at the window's end, no frequency
  criterion, upper sideband only, sidebands at 2 fref, worst pair fixed first
  or last, swapped Kvco slopes, no time or duplicate checks). Each one failed
  1-20 tests.
- `make -C model test`: 64 passed, 0 failed. fc, pm, -3 dB bandwidth and
  peaking of the second-order loop match their closed forms within 1e-6.
  The C2 loop's pm at the zero-pole mean is atan(sqrt(1+b)) -
  atan(1/sqrt(1+b)) = 67.8 deg at b = 25 (the design's 68). The
  transimpedance matches a nodal solve.
- A real record, read and not simulated here: `meas lock` on
  build/run/loop_behav-tt/loop_behav.dat (the behavioural loop at tt, not
  transistors) gives locked = 1, lock_time_us = 1.61, freq_err_pct = 0.0013
  and phase_err_max_ps = 29.7. In lock, FB runs 15-30 ps late, with a slow
  ramp from 16 to 30 ps from about 4.2 to 7.7 us.

## 4. mean, count, value

`meas mean` averages a signal with the trapezoidal rule, interpolating it at
the window's ends (for supply power, the mean of `vdd#branch` times VDD;
ngspice's sign makes a supply that delivers current read negative). It also
prints the min and max over the window. `meas count` gives a divider's count:
the CLK rising edges in each (fb_k, fb_k+1], with their min and max. `meas
value` is a signal at one time, linear between samples. Tests (known
answers): a hand-sized record, a ramp on an uneven grid with the window ends
inside steps, and a 25% square whose ramp corners are samples, read to 1e-9.
Also divide by 32, 31/32 alternating, and a 31 or 33 period first or last.
CLK and FB swapped read 0 or 1 and not 32. `make -C meas test`: 277 passed,
0 failed. A mutation check on a scratch copy, not kept, planted 16 bugs: x2
or /2 mean, left rectangles, no end interpolation, inner samples only, end
held, min/max without the window start, count min/max from the first or
last period, count off by one, no interpolation or a wrong last sample in
`value`, no outside check, CLK/FB swapped or the wrong default time on the
command line, `--each` dropping a period. Each one failed 1-25 tests.

## 5. trim, lockpoint, fit, range

Equations in meas/README.md, section 5. These replace arithmetic that the
loop bench did in awk: the trim rule of the design's calibration (decision
2, in the logic's integers, counts floor(W f / (N fref)) when frequencies
are given), the control voltage of 800 MHz on one band's curve, and the
least-squares line of the pump's charge against the phase error. `range`
reads the sign-off VCO bench's subset of bands (section 6).

Tests (known answers): trim 17 for K 230, C_L 200, C_H 300 (a factor of 2
in K gives 31 or 9, the earlier rule round(K / dC) - 1 gives 1); K 160
against 159 on the rounding half (12.5 rounds up to trim 12, 12.42 gives
11); the clamps at q 1, 2, 31, 32 and K 1023; C_H below or equal to C_L
fails; a count of exactly 257 against 1 Hz under it. The lock point of a
five-point curve given out of order, at 700 and 800 MHz (two segments), at
an inner point and at both ends, and outside. A falling exact line (zero at
4), a hand-computed noisy fit (slope 1.1, zero -1, r2 30.25/43.75), rows
reversed, and the loop's form (0.026 fC/ps through -30 ps). Range: every
band (exact overlap, bound 0), every other band (the bound
100 (0.965^2 A - 1) under the exact figure), a worst pair near the first
and near the last band both adjacent and inside a gap, an adjacent least
pair (30, 31) among gaps; missing, repeated and non-monotonic rows. Each
garbled or missing input fails through the command line too.

`make -C meas test`: 421 passed, 0 failed. A mutation check on a scratch
copy, not kept, planted 18 bugs in the new code (no half in the rounding,
63 for 64, K not doubled, trim not less one, clamp at 32, equal counts
accepted, round for floor, the interpolation's sign, the segment on a tie,
half the slope, no lower bound on the target, the intercept's and the
zero's sign, 2 rows accepted, the overlap over f_b, the least pair never
updated, the bound always set, band 0 not required). Each failed 1-24
tests (equal counts crashed the test by a division by zero).

## 6. VCO tuning bench (benches/vco.sh)

### 6.1 Deck

One ngspice run a call. bias (EN high) feeds the VCO's IR and IB; bias's
other outputs go into diodes like their receivers'. The VCO's EN comes
through two kit inverters. VCTRL comes from a DC source through the
filter's R3 and C3 (50 kOhm, 0.4 pF); the band code T1..T31 from DC
sources through 1 kOhm. Each tap drives outbuf's first two stages as kit
inverters (N 1 / P 2.4, then N 3.4 / P 8.2; outbuf's real input, the larger
of the two receivers; presc45's clock input is about 2.5 fF). With the
pump reference port IRP (a 40-port vco), IRP goes into an NMOS diode like
the pump's IR input (W 0.42 / L 1, four); the port count is read from the
netlist. A .control loop sets the band sources and VCTRL by alter between
transients. Each transient starts from the operating point with ring node
na held at 0 by .ic (as EN releases the ring), trap, and writes v(osc_o).
`meas freq` reads each record from the end of its settle to its end, at
VDD/2, with fractional cycles.

### 6.2 Modes and figures

- `bash benches/vco.sh [CORNER [TEMP [VDD]]]` (sign-off bench `vco`): 10
  points, bands 0, 10, 20, 30 and 31 at VL and VH (0.32 and 0.68 VDD),
  into `meas range`. Prints f_low_mhz (band 31 at VL), f_high_mhz (band 0
  at VH), overlap_min_pct, overlap_bound, overlap_min_band,
  overlap_min_band_to, bands_given, wall_s, cpu_s. The log says when the
  overlap is a bound.
- `bash benches/vco.sh full [CORNER [TEMP [VDD]]]`: the design sweep, all
  32 bands at VL, Vmid and VH into `meas tuning` (steps, Kvco, spans);
  prints tuning's figures, wall_s, cpu_s. Not a sign-off bench.
- `bash benches/vco.sh drift`: band 16 at Vmid, tt, at -40, 27 and 125 C,
  one run each in turn: f16_m40_mhz, f16_27_mhz, f16_125_mhz, drift_pct
  (half the spread over the centre), wall_s, cpu_s.
- `bash benches/vco.sh points DIR CORNER "band:frac ..."` (the loop's
  calibration): the given points in the given order into DIR/tuning.csv
  (band,vctrl,freq_hz); DIR/cpu.txt holds wall_s and cpu_s; nothing on
  stdout.
- cpu_s is the user and system time of the ngspice runs (with their
  benches/run wrapper, which adds well under a second), from bash's time.

### 6.3 Run lengths (measured)

Two classes of point. Exact points (the range ends, the loop's calibration,
drift, full): a settle of 40 ns, then 4 cycles. Bound points (the overlap's
other 8): 30 ns, then 2 cycles. Steps of at most 1 / (55 x 1.08 f) on the
scaled guide (below), and a run length of (cycles + 1) periods at 0.85 of
it. A record with fewer cycles after its settle than asked, or under 45
time steps a cycle there, fails.

With the VCO's biased bank plates the start settles more slowly than the
figures below (taken on the earlier VCO, whose plates floated): an off
plate comes down to its level over 30-40 ns once the ring runs. Against a
60 ns settle (ff 125 C, all 18 points of bands 4 apart, scratch copies of
this bench), an 8 ns settle read VL 7-18 % high and VH 3-5.6 % high, a
30 ns settle VL 0.5-0.7 % high and VH 0.10-0.16 % high. At 30 ns a bound
point's VL reads higher than any VH, so the bound errs low. The range ends
get 40 ns: f_low reading high is the safe side of its row, and f_high at
40 ns is within 0.1 %. The bound from bands 10 apart is at least 12.6 %
(ss -40 C), four times the 3 % row; the bench costs 150-280 s of one
thread a point (20 CPU-minutes for the six).

On the earlier VCO (floating plates), the ring started at 10-15 % above its final frequency and comes
down as the starving lines vbp and vbn settle (their averages move 15-20 mV
once the ring runs), exponentially, with tau about 4 ns at VH and 5-6 ns
at VL at tt, and 8-9 ns at ss 125 C. The number of cycles matters little
(the frequency comes from interpolated edges with fractional cycles; a
slow ring's period wanders by +-0.15 % cycle to cycle from the time steps,
so a few cycles average it). Error of one window [s, s + W cycles] against
the same record's late window (35 ns to 35 ns + 10 cycles), tt 27 C, %
(run: `benches/vco.sh points` with a 40 ns settle and 10 cycles, all 34
points of every other band, about 60 steps a cycle):

| point | s 8, W 2 | s 12, W 4 | s 15, W 4 | s 20, W 4 | s 25, W 4 | present bench against late |
|---|---|---|---|---|---|---|
| band 0, VL | +2.82 | +1.11 | +0.64 | +0.25 | +0.09 | +0.25 |
| band 0, VH | +1.00 | +0.30 | +0.13 | +0.02 | -0.01 | +0.05 |
| band 16, VL | +2.19 | +0.77 | +0.45 | +0.19 | +0.07 | +0.12 |
| band 16, VH | +0.91 | +0.28 | +0.13 | +0.04 | -0.01 | +0.04 |
| band 31, VL | +1.65 | +0.54 | +0.33 | +0.15 | +0.11 | +0.06 |
| band 31, VH | +0.72 | +0.20 | +0.09 | +0.04 | +0.03 | +0.01 |

The bench before this one (12 ns settle, then 22.5 to 25 cycles) read the
fast VL points 0.25 % high for the same reason. At ss 125 C the settle is
slower: band 0 at Vmid reads +0.39 % at 20 ns and +0.03 % at 30 ns, band 31
at VL +0.9 % at 20 ns and +0.02 % at 40 ns (per-cycle periods of the
present bench's records); hence the longer settle at low VCTRL.

The time step: band 0 at VL, tt, 40 ns runs with the step limited to a
20th, 30th, 55th, 100th and 200th of the period read 788.61, 789.59,
791.89, 792.97 and 793.25 MHz over 30-40 ns (trap; CPU 10.1, 9.4, 11.3,
17.9, 31.4 s). At 55 steps a cycle the frequency reads 0.17 % low, at 100
0.03 % low; under 55 the CPU hardly falls, because the truncation error then
sets the step. The bench keeps about 59 steps a cycle, as before.

Both errors are of the present schematic: the bank's switched-off plates
still floated (doc/design_review.rst, O5), so a start other than the .ic kick reads another
frequency (a 1 fC kick from the metastable operating point read 776.6 MHz at
40 ns and still rising, against 791.7), and after 45 ns the frequency
creeps up about 0.04 % in 35 ns.

Run lengths and steps come from a guide (f at band 0 and 31 at Vmid per
corner and temperature, VL and VH ratios, from the tuning runs of
doc/notes/vco.md, straight lines in VCTRL between them), scaled in the run
by the point before: after each transient a `meas` in ngspice reads one
period after the settle, and the next point's guide is multiplied by
measured over guided. The first point runs with wide margins (cycles for
0.7 x its guide, steps for 1.15 x), so the guide may be 40 % high or 30 %
low without a failure; the later points take 0.92 and 1.08. The points run
VL up the bands, then VH down them, so each neighbour is close. A wrong
guide fails on the cycle or step check, never silently.

### 6.4 The overlap is a lower bound

With bands 0, 4, ..., 28, 31, `meas range` gives
min 100 (f_b(VH) - f_a(VL)) / f_a(VL) over consecutive measured bands a < b.
For bands that slow monotonically (each unit adds capacitance; checked among
the measured bands only), every adjacent overlap from a to b is at least
that, so the printed overlap_min_pct is a lower bound on the least adjacent
overlap (overlap_bound = 1). The bound points' short settle reads VL
1.7-2.8 % high and VH 0.7-1.0 % high at tt (2.2-3.1 % and 0.7-1.2 % at
ss 125 C, against the bench before): VL always more, so the bound reads
lower still (conservative). At tt 27 C: 33.0 % (the full sweep's least
overlap is 50.0 %; the same gap of 4 on the full sweep's records gives
34.9 %). At ss 125 C: 26.0 % (43.7 %; 28.2 %). Row: at least 3 %.

Every other band (34 points, the bound about 42.8 % at tt) took 16.9-17.6
thousand time steps and 85-117 s of CPU at tt in two runs under load, over
the bench's CI share of about 90 s a point, and would take about 1.36 times
that at ff -40 C. A gap of 4 takes about 9.9 thousand steps at tt.

### 6.5 Figures against the bench before (schematic)

Runs: `bash benches/vco.sh CORNER` (this bench) and the bench before at the
same corner, on the same schematic (circuits of this date, vco with 39
ports), one ngspice process at a time on a shared machine.

| point | f_low MHz, new / before | f_high MHz, new / before | overlap % | cpu_s new / before | time steps |
|---|---|---|---|---|---|
| tt 27 C | 251.39 / 251.50 (-0.04 %) | 1233.06 / 1233.42 (-0.03 %) | 33.0 (bound) / 50.0 | 42.8 / 1132 | 9939 |
| ss 125 C | 177.70 / 177.84 (-0.08 %) | 893.82 / 893.93 (-0.01 %) | 26.0 (bound) / 43.7 | 36.7 / 928 | 8029 |

CPU per time step varied from 4.3 to 6.9 ms between runs of the same deck
as the machine's load changed, so cpu_s is good to about +-30 %; the
number of time steps is exact.

All six sign-off points, `bash benches/vco.sh CORNER TEMP` by hand in turn
(figures before from doc/notes/vco.md):

| point | f_low MHz (before) | f_high MHz (before) | overlap bound % (exact before) | time steps | cpu_s |
|---|---|---|---|---|---|
| tt -40 C | 264.59 (264.7) | 1339.14 (1339.2) | 31.4 (48.1) | 10427 | 67.1 |
| tt 125 C | 229.56 (229.9) | 1098.42 (1099.0) | 34.4 (52.4) | 9293 | 50.7 |
| ss -40 C | 196.45 (196.5) | 1055.39 (1055.4) | 23.8 (41.1) | 8777 | 60.6 |
| ss 125 C | 177.70 (177.8) | 893.82 (893.9) | 26.0 (43.7) | 8029 | 47.1 |
| ff -40 C | 353.47 (353.2) | 1671.17 (1671.3) | 42.1 (59.3) | 12605 | 79.4 |
| ff 125 C | 302.70 (303.2) | 1395.61 (1397.5) | 40.6 (58.7) | 11079 | 59.6 |

Sum 364.5 s, 6.1 CPU-minutes for the six (the bench before: 394-683 s of
ngspice each, 928-1132 s of CPU when the machine was loaded). Rows met at all
six: f_low <= 400, f_high >= 800, overlap >= 3 %.

Other modes, tt: `drift` 609.67 / 572.50 / 517.62 MHz, drift_pct 8.17
(before 8.13), cpu_s 30; `points` band 7 at 0.25, 0.32, 0.5, 0.68, 0.75 VDD:
528.79, 608.92, 796.57, 962.14, 1037.72 MHz, 8153 time steps (the bench
before took about 9500 for five such points and read VL 610.3, Vmid 797.4,
VH 962.3, its VL 0.23 % high from the short settle), cpu_s 45.5. A single
point costs about what it did (about 1800 steps at 800 MHz): the settle is
longer and the cycles fewer.

## 7. Loop analysis of the first cut (loopcalc; small-signal analysis, no transistors)

Kvco is taken as 228 MHz/V, the value that gives fc ~ 0.8 MHz with the
design's first values; it has not been measured.
- First cut (Icp 50 uA, N 32, R2 15k, C1 65p, C2 2.6p, R3 50k,
  C3 0.45p): fc 0.80 MHz, pm 53.9 deg (59.7 without the lag), bw 1.50 MHz,
  peaking 1.6 dB. At Icp +-20%: pm 55.9 / 51.4 deg, bw 1.16 / 1.82 MHz.
- `--design` at fc 0.85 MHz, C1/C2 25, R3C3 pole 8 fc, C3/C2 0.2: pm 52.7 deg.
  R1 says about 55. bw 1.60 MHz.
- For this filter the closed-loop -3 dB bandwidth is about 1.9 fc, not the
  1.33 fc of "fc 0.85, bandwidth 1.13 MHz" first assumed. At fc 0.85 MHz the bandwidth sits at the row's 1.6 MHz ceiling,
  and +20% gain takes it past the row. At fc 0.6 MHz the design gives bw
  1.10 MHz (0.86-1.33 over Icp +-20%) and pm 54.5 deg (56.2 / 52.3). C1 goes
  as Icp Kvco / (N fc^2): 111 pF at 50 uA, or about 55 pF at Icp ~25 uA.
  This is for the model's and the loop's choice; it has not been
  applied anywhere.

## 8. Design failures met

1. Spur's fout came from the fractional-cycle phase over the window. It failed
   on a record whose first sample sits on the level, because the phase can't
   be extrapolated to the window start. Fix: fout from the rising crossings
   inside the K periods (no extrapolation).
2. Real ngspice data was refused. loop_behav.dat has 4 of 441607 rows whose
   printed time equals the previous row's: steps under 10 fs at XSPICE events,
   with times printed at 8 digits. Fix: a repeated printed time replaces the
   row before it. A time going back still fails, and so do over 1% repeats.
   Tested both ways.
3. Test bug: `std::cyl_bessel_j` refuses negative arguments (the sideband test
   with beta < 0). Fix: J0 and J2 even, J1 odd.
4. The reader took 5 s for a 259 MB record (3.2 M rows). Fix: strtod walks
   the line; now 2.6 s, about 180 MB of memory for freq and 280 MB for lock.
5. VCO bench: a bound point's in-run period `meas` (two periods after the
   settle) fell outside a record of 2.2 cycles ("trig(TARG): out of
   interval") and the run failed. Fix: one period, which fits any record
   the cycle check passes.
6. VCO bench: every other band (the first choice) took 85-117 s of CPU at
   tt and would take about 1.36 times that at ff -40 C, over the 90 s a
   point. Fix: bands 4 apart; the bound stays 21-39 points over the row.
7. VCO bench: a short settle read the range ends high (ss 125 C, band 31
   at VL: +0.27 % at 20 ns). Fix: the settle grows as VCTRL falls
   (section 6.3).

## 9. Open

- `meas edges` prints `edge_s = T` lines (the "name = number" form), not
  bare numbers.
- No hysteresis on crossings: a glitch through the level counts as an edge.
- There are no plots: none were needed for these parts.
- VCO bench on the revised VCO (bank plates with a DC path, port IRP): the
  run lengths and the bound's conservative sign were measured on the
  present schematic (39 ports, floating plates). The settle comes from the
  starving lines, which the revision keeps, but a plate path with a time
  constant of tens of ns would add its own settle: rerun the error table of
  section 6.3 on it.
- The overlap's bound assumes the unmeasured bands slow monotonically
  between the measured ones (a bank defect in bands 1-3 would pass unseen).
  `vco.sh full` measures every band.
- cpu_s moves by about +-30 % with the machine's load; the time steps are
  the reproducible cost.

## 10. noise

`meas noise` reads an ngspice ASCII raw noise plot (meas: waveform,
calibration and range measurements, section 7): densities at grid
frequencies, the largest over a band, and each instance's share of the
power with its 1/f part. `benches/vco_chain_noise.sh` is its user (VCO:
design notes, section 13). A raw file of a kit device was read first to fix
the names: ngspice 45 writes `onoise.m.X.msky130_...` with parts `.1overf`,
`.id`, `.igb`, ... `.rs` for a MOSFET and `onoise_r.X.rbody` with
`_1overf`, `_thermal` for the kit resistor's body (its head likewise); the
parts' powers add up to the source's, and the sources' to `onoise_spectrum`
(checked on the bias + VCO run: within 1e-15).

Tests (known answers): two MOSFETs and a resistor's head and body with set
densities at 1 kHz, 1 MHz and 10 MHz, so that the order of the shares turns
round between 1 kHz and 1 MHz; exact shares, the 1/f share, a resistor's
head and body as one instance; the band's largest at an interior point, at
a log-log end (an exact power law) and at the high end of a rising
spectrum; off-grid frequencies, a band past the sweep; totals 20 % over and
under the parts; a complex plot, a cut file, numbers left over, a wrong
point count, a garbled number, variables out of order, a time sweep, a
negative, NaN or falling value; the command line's scaled and unscaled
figures and its usage errors. `make -C meas test`: 474 passed, 0 failed.
Mutation check on a scratch copy, not kept: shares sorted the wrong way,
densities taken as power, a resistor's head and body apart, linear in place
of log-log interpolation, the band's high end left out, the scale left off
the density; each failed 1-9 tests.
