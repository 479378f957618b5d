# meas: waveform, calibration and range measurements

`make -C meas` builds `build/bin/meas`; `make -C meas test` builds and runs
the tests (`meas/test_meas.cpp`: library and command line), ending with a
line `N passed, N failed`, exit status 1 on any failure. C++17, g++, no
machine-specific flags. Library: `meas/meas.hpp`, `meas/meas.cpp`; command
line: `meas/main.cpp`.

## 1. Input

An ngspice `wrdata` file written with `set wr_singlescale` and
`set wr_vecnames`. ngspice 45 writes one header line of names (a leading
blank, names padded to 16 columns, e.g. ` time            v(osc)   `), then
one row per time point: the time and one column per vector, `%.8e`. A
vector written as `wrdata f.txt osc` is named `osc` in the header,
`wrdata f.txt v(osc)` names it `v(osc)`. A signal is chosen by its header
name; failing an exact match, `v( )` is dropped on both sides and case is
ignored, so `osc`, `v(osc)` and `V(OSC)` all find either form.

Times must not go back. ngspice prints 8 significant digits by default
(10 fs at 1 us, 0.5 ps at 50 us), so two time steps closer than that, as
met at XSPICE events in a behavioural loop run, print as one time: such a
row replaces the row before it (the later sample stands). More than 1% of
rows repeating a time is not a wrdata record and fails. `set numdgt=12`
before `wrdata` prints 12 digits (checked on ngspice 45) where finer edges
matter.

Every value option takes a SPICE suffix: `--from 2u`, `--fref 25meg`
(`m` is milli, `meg` mega).

Output: `name = number` lines on stdout, printed only once the whole
subcommand has succeeded. On failure: a message on stderr, nothing on
stdout, exit status 1 (2 for a usage error). No figure is ever printed as a
zero, a NaN or an infinity in place of a failure.

## 2. Edges (all subcommands)

- Window `[from, to]`: default the whole record; it must lie inside the
  record and hold at least 2 samples.
- Level `L`: `--level`, else `(max + min) / 2` of the signal's samples in the
  window. A flat signal fails.
- A sample is high when `v >= L`. A rising crossing is a low sample
  followed by a high one, placed by linear interpolation:
  `t = t[i] + (L - v[i]) (t[i+1] - t[i]) / (v[i+1] - v[i])`.
  Rising and falling crossings alternate by construction. There is no
  hysteresis: a glitch through L counts as an edge.
- Phase in cycles (design review R9): `phi(c_k) = k` at the k-th rising
  crossing of the record, linear in time between crossings:
  `phi(t) = k + (t - c_k) / (c_{k+1} - c_k)`. Before the record's first or
  after its last crossing, phi is extrapolated with the outermost whole
  period, at most one period far; further than that fails (the clock has
  stopped or not started there).

## 3. Clocks and tuning

`meas edges FILE SIG [--level V] [--fall] [--from T] [--to T]`
: `edge_s` lines, one per crossing in the window (rising, or falling with
  `--fall`). No crossing fails.

`meas freq FILE SIG [--level V] [--from T] [--to T]`
: `freq_hz = (phi(to) - phi(from)) / (to - from)`: fractional cycles at both
  window ends, so that a window of 25 reference cycles resolves 0.01% (a
  whole-cycle count there steps by 0.125% at 800 MHz). `period_s` = (last -
  first rising crossing in the window) / (crossings - 1); `cycles` =
  phi(to) - phi(from); `edges` = rising crossings in the window. Fails with
  fewer than 2 rising crossings in the window.

`meas duty FILE SIG [--level V] [--from T] [--to T]`
: per whole cycle `r_k .. r_{k+1}` (both rising crossings in the window),
  `duty = 100 (f - r_k) / (r_{k+1} - r_k)` with f the falling crossing
  between. Prints `duty_pct` (mean over cycles), `duty_min_pct`,
  `duty_max_pct`, `cycles`. Fails with no whole cycle.

`meas phase FILE REF FB [--level V] [--from T] [--to T] [--each]`
: for each REF rising edge r in the window, `e = b - r` with b the FB rising
  edge nearest r (a tie goes to the later edge); positive means FB late.
  Prints `phase_err_mean_ps`, `phase_err_min_ps`, `phase_err_max_ps`,
  `phase_err_max_abs_ps`, `phase_err_last_ps`, `ref_edges`, and with
  `--each` one `phase_err_ps` line per REF edge first. Each signal takes its
  own mid level unless `--level` is given. Fails when FB has no edge, or
  when an FB edge nearer than the one found could lie outside the record
  (the record ends closer to r than the found edge).

`meas lock FILE OUT REF FB --n N --fref F [--cycles 25] [--ferr 0.001] [--perr 50e-12] [--level V]`
: the design's lock criterion (doc/notes/loop.md, section 2). With REF
  rising edges `r_0 .. r_m` over the whole record, the window j covers
  `r_{j-C} .. r_j` (C = `--cycles`) and holds when
  1. `| (phi_OUT(r_j) - phi_OUT(r_{j-C})) / (r_j - r_{j-C}) / (N fref) - 1 | <= ferr`
     (fractional cycles of OUT), and
  2. `|e_i| <= perr` for the C reference edges `i = j-C+1 .. j`, e_i the
     FB-minus-REF error as in `phase`.
  REF edges at the end of the record whose nearest FB edge could lie beyond
  it are not judged (the last window ends before them). Prints
  `locked = 1|0` (the last window), `freq_err_pct` (signed) and
  `phase_err_max_ps` (largest magnitude) of the last window, `windows`
  judged, and only when locked `lock_time_us`: the start `r_{j0-C}` of the
  first window j0 such that every window from j0 to the last holds, i.e. the
  earliest reference edge after which every window of C cycles holds. Not
  locked is a result (exit 0, no `lock_time_us`); fewer than C+1 judged REF
  edges, or an OUT that can't be counted over the last window, fails.

`meas spur FILE OUT --fref F [--level V] [--from T] [--to T]`
: the reference spur. K = floor((to - from) fref) whole reference periods,
  taken at the window's end `[to - K/fref, to]`; K < 8 fails.
  `fout` = (rising crossings in it - 1) / (last - first crossing). OUT is
  resampled uniformly at 256 points per OUT cycle (linear between samples),
  its mean removed, and weighted by a 4-term Blackman-Harris window
  (sidelobes -92 dB, main lobe +-4 bins; the sidebands lie K >= 8 bins from
  the carrier). `|X(f)| = |sum_n x_n w_n exp(-j 2 pi f n dt)|` is evaluated
  directly, its peak taken within half a bin (1/16-bin steps) of fout,
  fout + fref and fout - fref. Prints
  `spur_upper_dbc = 20 log10(|X(fout+fref)| / |X(fout)|)`,
  `spur_lower_dbc` likewise, `spur_dbc` the larger, `fout_hz`,
  `ref_periods`. The test reads a phase-modulated clock of index beta at
  `20 log10(J1(beta)/J0(beta))` within 0.1 dB (about `20 log10(beta/2)`);
  an unmodulated clock on a randomly stepped grid reads below -80 dBc.

`meas tuning CSV [--bands 32] [--target 800e6]`
: rows `band,vctrl,freq_hz` (an optional header line of exactly those
  names; `#` comments). Exactly three control voltages (equal within 1 uV),
  VL < Vmid < VH, and every band 0..bands-1 at each of them exactly once;
  band 0 fastest. Fails, naming the band and voltage, on a missing or
  duplicated row, another voltage, a band out of range, a frequency that
  doesn't rise with vctrl, or a band k+1 not slower than band k at some
  voltage (non-monotonic in band order). With `f_k(V)`:
  - `f_low_mhz` = min of all frequencies, `f_high_mhz` = max of all;
  - `overlap_min_pct` = min over k of `100 (f_{k+1}(VH) - f_k(VL)) / f_k(VL)`,
    the overlap of band k+1's range with band k's; `overlap_min_band` = k;
  - `step_max_pct` = max over k of `100 (f_k(Vmid) / f_{k+1}(Vmid) - 1)`;
    `step_max_band` = k;
  - `span_min_pct` = min over bands of `100 (f(VH) / f(VL) - 1)`;
    `span_min_band`;
  - `band_800`: the band whose `f(Vmid)` is nearest `--target` (800 MHz; a
    tie goes to the lower band); for it `kvco_vl_mhz_per_v` = slope VL..Vmid,
    `kvco_vh_mhz_per_v` = slope Vmid..VH, `kvco_vmid_mhz_per_v` = chord
    VL..VH;
  - `kvco_window_dev_pct`: the worst band's largest deviation of its two
    half-window slopes from its chord, `100 max |s_half / s_chord - 1|`
    (doc/design_review.rst, R6: Kvco within +-15% of its window mean);
    `kvco_window_dev_band`;
  - `kvco_spread_pct`: with `g_k = chord_k / f_k(Vmid)` (Kvco/f, 1/V),
    `100 max_k |g_k / mean(g) - 1|` (doc/design_review.rst, R2:
    Kvco/f independent of band);
  - `bands`, `vl_v`, `vmid_v`, `vh_v`.

## 4. Levels: mean, value, count

These read the signal as straight lines between samples (as the edges do).
`mean` and `count` take the window `[from, to]` as above (inside the record,
at least 2 samples); `value` takes no window.

`meas value FILE SIG [--at T]`
: `value` = v(T), linear between the samples around T:
  `v(T) = v[i] + (T - t[i]) (v[i+1] - v[i]) / (t[i+1] - t[i])`, `t[i] <= T <= t[i+1]`,
  exactly the sample at a sample time. Default T: the last sample. T outside
  the record fails.

`meas mean FILE SIG [--from T] [--to T]`
: the time average over the window, trapezoidal between samples, with
  v(from) and v(to) interpolated as in `value`. With the points
  `u_0 = from < u_1 < ... < u_m = to` (the ends and the samples strictly
  between them):
  `mean = sum_j (u_{j+1} - u_j) (v(u_j) + v(u_{j+1})) / 2 / (to - from)`.
  `min` and `max` are over the same points, i.e. the extremes of the
  piecewise-linear signal in the window (an interpolated end can be one).
  Supply power: `mean` of the supply's branch current times VDD (ngspice
  names it e.g. `vdd#branch`, positive into the source's + node, so a
  supply delivering current reads negative).

`meas count FILE CLK FB [--level V] [--from T] [--to T] [--each]`
: a divider's count. With FB rising edges `fb_0 < ... < fb_P` in the
  window, `count_k` = the number of CLK rising crossings c with
  `fb_k < c <= fb_{k+1}`. Prints `periods` = P, `count_min`, `count_max`,
  and with `--each` one `count` line per period first, in order. Each signal
  takes its own mid level unless `--level` is given. A divider's FB edge
  follows the CLK edge that makes it, so that edge falls in the period it
  closes. Fails with fewer than 2 FB edges in the window, or with no CLK
  edge at all between `fb_0` and `fb_P` (a wrong level or signal, not a
  count of 0). CLK and FB swapped read counts of 0 or 1, not N.

## 5. Calibration and range: trim, lockpoint, fit, range

These read small text tables, not waveforms. Values of `trim` and
`lockpoint` options take SPICE suffixes; table fields are plain numbers.

`meas trim --k K (--cl CL --ch CH | --fl HZ --fh HZ --n N --fref HZ --w W)`
: the trim rule of the design's calibration, in the logic's integers. K is
  the 10-bit register (0..1023). The gain counts are given, or made from
  frequencies as the logic would count them over W reference cycles:
  `C = floor(W f / (N fref))` (exact for whole-Hz f and fref). Then
  `q = floor((2 K (C_H + C_L) + 64 (C_H - C_L)) / (128 (C_H - C_L)))`, i.e.
  `K (C_H + C_L) / (64 (C_H - C_L))` rounded half up, and
  `trim = clamp(q - 1, 0, 31)`. Prints `count_low`, `count_high`, `trim`.
  `C_H <= C_L` is the logic's calibration error: a message, exit 1, no
  figure. Both forms at once, or a missing value, is a usage error.
  Tested: 230, 200, 300 gives trim 17; K 160 against 159 on the half
  (12.5 rounds up to trim 12, 12.42 gives 11); the clamps at q 1, 2, 31, 32;
  W f / (N fref) exactly 257 and 1 Hz under it.

`meas lockpoint CSV --target HZ`
: one band's tuning curve: rows `vctrl,freq_hz`, or `band,vctrl,freq_hz`
  with one band in every row (the form `benches/vco.sh points` writes), an
  optional header line of those names, `#` comments, rows in any order.
  Sorted by vctrl, vctrl and frequency must both rise strictly. The first
  segment `i..i+1` with `f_i <= target <= f_{i+1}` gives
  `vlock_v = v_i + (target - f_i) (v_{i+1} - v_i) / (f_{i+1} - f_i)` and
  `kvco_hz_per_v` = that segment's slope (the lower segment when the target
  is a point's own frequency). Fails with fewer than 2 rows, a repeated
  vctrl, a frequency that doesn't rise, two bands, or a target outside the
  curve.

`meas fit FILE`
: rows of two numbers `x y`, separated by blanks or one comma; `#` comments
  and blank lines are skipped; any other line fails, naming it. Least
  squares `y = slope x + intercept` over the n rows, with means `mx`, `my`
  and `Sxx = sum (x - mx)^2`, `Sxy`, `Syy` likewise:
  `slope = Sxy / Sxx`, `intercept = my - slope mx`,
  `r2 = Sxy^2 / (Sxx Syy)`, `zero_x = -intercept / slope`; also `rows`.
  Fails with fewer than 3 rows, no spread in x, or a zero slope (no zero to
  print).

`meas range CSV [--bands 32]`
: the output range from a subset of bands at exactly two control voltages
  VL < VH (equal within 1 uV): rows `band,vctrl,freq_hz` as for `tuning`.
  Every given band at both voltages, bands 0 and `bands - 1` among them;
  frequency rising with vctrl; and among the given bands, taken in band
  order, each later band slower at both voltages. Prints
  - `f_low_mhz` = min of all rows, `f_high_mhz` = max (band `bands - 1` at
    VL and band 0 at VH for a bank that slows band by band);
  - `overlap_min_pct` = min over consecutive given bands a < b of
    `o(a, b) = 100 (f_b(VH) - f_a(VL)) / f_a(VL)`, with
    `overlap_min_band` = a and `overlap_min_band_to` = b;
  - `overlap_bound` = 0 when that least pair is adjacent (b = a + 1: the
    overlap itself), 1 when it spans a gap. **With a gap the figure is a
    lower bound, not the overlap**: if every band in between also slows
    monotonically (not measured, only assumed), then for a <= k < b,
    `f_{k+1}(VH) >= f_b(VH)` and `f_k(VL) <= f_a(VL)`, so each adjacent
    overlap from a to b is at least `o(a, b)`. The least of the overlaps is
    then at least `overlap_min_pct`, and equals it when `overlap_bound` is 0;
  - `span_min_pct` = min over given bands of `100 (f(VH) / f(VL) - 1)`,
    `span_min_band`; `bands_given`, `vl_v`, `vh_v`.
  Fails, naming band and voltage, on a missing or repeated row, a third
  voltage, a band out of range, a missing band 0 or `bands - 1`, a
  frequency that doesn't rise with vctrl, or a given band not slower than
  the given band before it.

## 6. Failures (each tested)

No header line; a header with no vector; a non-numeric, NaN or missing
field; extra fields; a time that goes back, or over 1% of rows repeating a
time; an empty file or one row;
a missing file; an unknown or ambiguous signal; an empty, reversed or
outside window; a flat signal; fewer edges than a figure needs; a clock
stopped more than a period before a window end; a duty window with no whole
cycle; FB with no edge; lock on fewer than C+1 reference edges or N = 0; a
spur window under 8 reference periods; the tuning failures above; a
`value` time or a `mean` window outside the record; a `count` window with
fewer than 2 FB edges, or no CLK edge between its first and last FB edges;
the trim, lockpoint, fit and range failures above;
an unknown option or subcommand, or a missing argument.

## 7. Noise: an ngspice noise plot

`meas noise RAW [--at F,F,...] [--band LO:HI] [--scale S] [--shares N]`
: RAW is an ngspice ASCII raw file of a `.noise` analysis run with
  `ptspersum` 1 (`setplot noise1`, `set filetype=ascii`, `write RAW`): one
  `frequency` vector, `onoise_spectrum`, optionally `inoise_spectrum`, and
  one density vector a noise source with its parts (`.1overf`, `.id`, ...
  for a MOSFET, `_1overf`, `_thermal` for a resistor).
  - For each `--at` frequency (a grid point within 1e-6): `density_TAG` =
    `onoise_spectrum` x S (S = `--scale`, default 1), `input_TAG` =
    `inoise_spectrum` (not scaled), `flicker_TAG_pct` = every 1/f part's
    power over the output power, and for the N largest instances
    `share_TAG_NAME_pct` and `share_TAG_NAME_flicker_pct`. TAG is the
    frequency as `10k`, `1meg`, `12.5meg`.
  - Sources are the `onoise` vectors that are not a part of another (a
    vector is a part when another's name followed by `.` or `_` begins it).
    An instance's name drops the element letter and a kit device's own inner
    element (`onoise.m.xvco.xm1.msky130_fd_pr__pfet_01v8_lvt` is
    `xvco.xm1`; a kit resistor's `rhead` and `rbody` add up as one).
  - `band_max`, `band_max_hz`: the largest `onoise_spectrum` x S over
    [LO, HI], from the grid points inside and the two ends, log-log between
    grid points.
  Fails on: no `Variables:`, `Values:` or counts; flags other than `real`; a
  first vector that is not `frequency`; a variable out of order; a number
  count that doesn't match the points; a garbled, NaN, negative or infinite
  value; a frequency that doesn't rise; an `--at` off the grid or named
  twice; a band outside the sweep or reversed; no `onoise_spectrum` or no
  source; sources whose powers add up to more than 1 % off the output
  power.
