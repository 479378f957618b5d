# Notes: measurements (meas/) and loop analysis (model/loopcalc)

## Built

- `meas/`: library `meas.hpp`/`meas.cpp`, command line `main.cpp` ->
  `build/bin/meas` (`make -C meas`), tests `test_meas.cpp`
  (`make -C meas test`). Subcommands edges, freq, duty, phase, lock, spur,
  tuning, mean, count, value; equations and failure cases in `meas/README.md`.
- `model/loopcalc.hpp`, `loopcalc.cpp`, `loopcalc_main.cpp` ->
  `build/bin/loopcalc` (`make -C model`), tests `test_loopcalc.cpp`
  (`make -C model test`). The equations are in the header's comment.

## Choices

- Input format checked on ngspice 45 (`ngspice -b` on a small deck with
  `set wr_singlescale`, `set wr_vecnames`): a header line with a leading blank
  and names padded to 16 columns, then `%.8e` rows. `wrdata f osc` names the
  column `osc`, `wrdata f v(osc)` names it `v(osc)`; both spellings find either.
- Crossings: a sample is high when `v >= level`, so rising and falling
  crossings alternate. Frequency from the interpolated phase in cycles,
  fractional at both window ends (R9). There is no hysteresis.
- Lock (the architecture's criterion): `lock_time_us` is the start of the
  first window of C cycles after which every window holds, i.e. the earliest
  reference edge after which the criterion always holds. A detector that
  declares lock at the end of that window would read C reference periods
  (1 us) later.
- Spur: a 4-term Blackman-Harris window over the last whole K >= 8 reference
  periods, resampled at 256 points per output cycle, with the peak taken within
  half a bin of fout and fout +- fref.
- Tuning: `kvco_window_dev_pct` is the worst band's half-window slope against
  its chord (the architecture's Kvco within +-15%); `kvco_spread_pct` is the
  spread of chord/f(Vmid) over the bands (Kvco/f independent of band).
- Loop: the sampling lag is taken as exp(-s Tref/2). That is the exact phase
  of a sample-and-hold, and its gain is within 0.2% of 1 at fc ~ fref/30. R3-C3
  loads node A (it is not treated as a buffered pole). The phase is
  -90 - arg Y - atan(w R3 C3) - w Tref/2, with arg Y in (0, 90], so it never
  wraps. `--design` puts the phase peak at fc: with the ratios fixed, the
  phase at fc depends only on R2C1, and C2 sets |G| = 1.

## Figures (runs named)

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
  atan(1/sqrt(1+b)) = 67.8 deg at b = 25 (the architecture's 68). The
  transimpedance matches a nodal solve.
- A real record, read and not simulated here: `meas lock` on
  build/run/loop_behav-tt/loop_behav.dat (the behavioural loop at tt, not
  transistors) gives locked = 1, lock_time_us = 1.61, freq_err_pct = 0.0013
  and phase_err_max_ps = 29.7. In lock, FB runs 15-30 ps late, with a slow
  ramp from 16 to 30 ps from about 4.2 to 7.7 us.

## mean, count, value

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

## Loop analysis of the first cut (loopcalc; small-signal analysis, no transistors)

Kvco is taken as 228 MHz/V, the value that gives fc ~ 0.8 MHz with the
architecture's values; it has not been measured.
- Architecture first cut (Icp 50 uA, N 32, R2 15k, C1 65p, C2 2.6p, R3 50k,
  C3 0.45p): fc 0.80 MHz, pm 53.9 deg (59.7 without the lag), bw 1.50 MHz,
  peaking 1.6 dB. At Icp +-20%: pm 55.9 / 51.4 deg, bw 1.16 / 1.82 MHz.
- `--design` at fc 0.85 MHz, C1/C2 25, R3C3 pole 8 fc, C3/C2 0.2: pm 52.7 deg.
  R1 says about 55. bw 1.60 MHz.
- For this filter the closed-loop -3 dB bandwidth is about 1.9 fc, not the
  1.33 fc of "fc 0.85, bandwidth 1.13 MHz" in the architecture's Loop
  section. At fc 0.85 MHz the bandwidth sits at the row's 1.6 MHz ceiling,
  and +20% gain takes it past the row. At fc 0.6 MHz the design gives bw
  1.10 MHz (0.86-1.33 over Icp +-20%) and pm 54.5 deg (56.2 / 52.3). C1 goes
  as Icp Kvco / (N fc^2): 111 pF at 50 uA, or about 55 pF at Icp ~25 uA.
  This is for the model's and the lead's loop choice; it has not been
  applied anywhere.

## Design failures met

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

## Open

- `meas edges` prints `edge_s = T` lines (the "name = number" form), not
  bare numbers.
- No hysteresis on crossings: a glitch through the level counts as an edge.
- There are no plots: none were needed for these parts.
