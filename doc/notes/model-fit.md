# Loop model fit: design notes

`bash benches/model.sh [tt|ss|ff]` runs, at one corner, the block benches
that the loop model is fitted to and writes the fit directory
(`${SIGNOFF_DIR:-build/run/fit-model-CORNER}/fit/`: vco.csv, pump.csv,
filter.csv, params.txt), then `build/bin/loopsim --fit DIR step full stair
ramp sweep`. Under signoff it is the command bench `model`. Figures are
from the schematic (kit devices, junction areas, estimated wire loads)
unless they name the extracted VCO (section 2.7). Each part's ngspice CPU time is printed (`cpu_vco_s`, `cpu_filter_s`,
`cpu_pump_s`, `cpu_pfd_s`, `fit_cpu_s`); the log on stderr says where every
parameter comes from.
Bench model then runs the jitter estimate on the same fit
(benches/jitter.sh, doc/notes/jitter.md): `jitter_ps`, its CPU in `cpu_s`.

## 1. Runs

| part | deck | what it holds | runs after |
|---|---|---|---|
| VCO grid | benches/model_vco.sp | bias, VCO, vco.sh's tap loads, a copy of the pump's IR input on IRP | start |
| filter | benches/model_filter.sp | filter from its pins; bias, wcomp and lpf for precharge; bias and wcomp for the comparators; the VCO's MD, Rf, Cf, MF | the grid (bench model); start (bench loop) |
| pump | benches/model_pump.sp | an up leg and a down leg, each fed by a 1:12 lvt mirror | the grid (IR levels) |
| PFD | benches/model_pfd.sp | PFD into the pump at trim 15, IRP stage of the VCO (benches/irp_feed.sh) | the grid (IRP at Vmid) |

At most three ngspice runs at once: bench model runs the grid's
temperatures side by side (three at tt, two at ss and ff), then filter,
pump and PFD; bench loop runs its one grid run beside the filter, then
pump and PFD.

## 2. VCO grid (vco.csv)

Bench model: bands 31, 16, 0 at 0.32, 0.50, 0.62, 0.68 and 0.70 VDD
(section 2.7); -40 and 125 C, and 42.5 C where the corner's own
temperature lies between them (tt): 45 points at tt, 30 at ss (125 C) and
ff (-40 C), whose own temperature is an end (section 2.6). The loader takes
any set of grid bands with 0 and 31 and at least three (doc/notes/model.md,
section 2), and any set of levels with VL, Vmid and VH, each level at every
band and temperature; between the bands ln f is linear in band, and with
two temperatures ln f is a straight line in temperature. One ngspice run a
temperature, side by side, five transients each (`.option klu`, section
2.4): one a level, each from an
operating point at band 31, VCTRL held from a stiff
source (500 Ohm, 0.4 pF). Units 17-31 switch off at t1 (band 16) and
units 1-16 at t2 (band 0), each group line through 1 kOhm; the deck sets
the two PWLs with `alter @vghi[pwl]` per transient. Settles: 24 ns after
the start, 10 ns after a band step; 2 cycles read with `build/bin/meas
freq`, each window ending 1.3 cycles before the next step. Time step at
most 1 / (25 x 1.1 f0), f0 the guide frequency of that transient's band
0; every window is checked for at least 22 steps a cycle (section 2.6). IRP is read
at each transient's own operating point (its first point), and the
supply from its source's value: no separate operating point is run
(section 2.3). Only OSC_O and IRP are saved.

### 2.1 What was measured (design runs, build/run/fitg-exp, tt, schematic)

| run | finding |
|---|---|
| band 0, VH, -40 C, 52 ns, step limit 1 / (n f): n = 6, 15, 20, 30, 50 | 1410.8, ~1409, 1413.1, 1422.5, 1425.6 MHz over 30-52 ns; n = 20 and under scatter +-0.3 % a cycle, n = 30 is smooth; about 32 time points a cycle at n = 30, 24 without a limit |
| the same, reltol 3e-3 | -0.29 % and a wobble, no CPU saved: dropped |
| the same, `.option bypass=1` | 1499 MHz (+5.4 %), no CPU saved: dropped |
| the same, no klu | the same waveform; 40.8 s against 24.1 s with klu |
| the same from its operating point | +1.4 % at 10 ns, +0.2 % at 20 ns, +0.1 % at 24 ns, +0.04 % at 30 ns; vbn settles from 0.922 to 0.901 V, vbp from 0.784 to 0.793 V, vk from 0.621 to 0.590 V |
| the 45-point run's waveforms (build/run/fit-model-tt) | band 31 start: +0.36 % at 24.6 ns, +0.1 % at 32.8 ns; units off, one group: +0.1-0.2 % after 12 ns; after a VCTRL step the frequency still moves 0.1 % a ns at 35 ns |
| start at band 0, units on (build/run/fitg-model-tt, first form) | band 0 read up to 3.3 % high at 125 C (plates leak down from above); units on, 16 at once: still rising 0.35 % over 8 ns: failures 6 |
| start at band 31, units off at 8 ns (first form, -40 C VL) | band 16 within 0.2 %; band 0 after 16 units off +0.7 % at 8 ns: failures 7 |

A point's cost is set by its transient's band 0: the step limit binds
there, at about 11.6 ms of CPU a time point (klu, this machine under
load). The form with 24 / 6 ns settles cost 283.6 s of CPU (21549 time
points) at tt; the form above has longer settles and was not run.

### 2.2 Accuracy against the 45-point run (tt)

The 45-point run is itself off by 0.1-0.5 % (failures 5: band 16 reads
+0.5 % at VL; the sign-off run of benches/vco.sh differs by -0.45 % to
+0.49 %), and 30 steps a cycle read band 0 at VH 0.34 % under the value
extrapolated from 30 and 50 steps. Interpolating that run's own values
from bands 0, 16 and 31 to bands 8 and 24 (ln f linear) errs by up to
1.1 % (band 8 at VL, 125 C) and 0.8 % (band 24 at VL, 42.5 C); a
parabola through the three bands errs by up to 1.0 %. Part of this is the
reference's own error; the grid's interpolation against a clean
reference at bands 8 and 24 (benches/vco.sh points at -40 C) is not run.

### 2.3 Cost of the grid (design runs, build/run/gridx-*, 2026-12-21, schematic)

The present form (30 / 12 ns, 9 transients) at tt, one thread, machine
under load: 298.97 s of CPU, 26587 time points, 104491 transient Newton
iterations (3.9 a point) and 22030 in its 19 operating points, each by
dynamic gmin stepping (about 1160 iterations, 1.9 s). The step limit
binds nearly everywhere: the nine stops over their limits give 24002
points of the 24962 accepted. Matrix load is 74 % of the CPU.

Tried on the transient at -40 C, VL (tt) unless the row says:

| change | CPU, one thread | grid against the present | kept |
|---|---|---|---|
| IRP from the transient's first point, VDD from its source (no `op`) | 38.4 to 35.4 s | identical; IRP identical | yes |
| `save v(osc_o) i(virp)`, on the source-stepping deck | 32.4 to 29.4 s; at ff the nine transients 278.0 s against 278.6 s, within the machine's scatter | identical | yes |
| `gminsteps=0` (source stepping) | 986 Newton iterations an operating point against 1514 | within 0.005 % | no: failures 9 |
| `abstol=1e-10` | none (3.9 iterations a point) | -0.02 to +0.06 % | no |
| `rshunt=1e10` | none | -0.12 to -0.16 % | no |
| VL at VH's step limit, as one transient over three levels needs | 2787 to 3829 time points | band 16 +0.09 %, band 0 +0.29 % | no |
| 42.5 C from -40 and 125 C, linear in f / in ln f | a third of the grid | band 0 off by 1.0-1.6 % / 0.7-0.9 % (bound 0.1 %) | no |
| 27 C, three levels (bench loop's case), the source-stepping deck | 114.5 to 94.1 s | within 0.013 %; IRP within 1e-5 | |

Every read sits on a settling tail (per-cycle frequency, build/run/
gridx-base-tt): band 31 at VL, -40 C still falls from 245.82 to 245.63 MHz
over 32-45 ns; band 16 falls about 0.05 % a cycle at its read; band 0
falls 0.1-0.2 % a cycle at VL, -40 C and 0.05 % a cycle at VH, 125 C. A
read moved by one cycle, a shorter start or a shorter plate settle
therefore moves the grid by more than 0.05 %. ngspice holds one step
limit a transient (tmax is set when it starts, and `resume` keeps it),
so band 0's limit also paces the start and band 31 (about 118 points a
band-31 cycle against 36-40 at band 0). Three levels in one transient
would need VH's limit throughout and cost more points than three
transients, even with the start paid once; the levels were therefore
not joined.

Whole fits before and after (`SIGNOFF_DIR=build/run/gridx-base-CORNER`
and `gridx-new-CORNER`, `bash benches/model.sh CORNER`; ss after in
gridx-new2-ss), one at a time on a shared machine:

| corner | cpu_vco_s before, after | operating-point iterations | operating points' CPU | time points, transient iterations |
|---|---|---|---|---|
| tt | 298.97, 326.25 | 22030, 10217 | 35.5, 27.8 s | 26587, 104491 both |
| ss | 273.82, 252.79 | 21953, 12192 | 39.1, 24.2 s | 23881, 92602 both |
| ff | 311.93, 294.06 | 20090, 7919 | 33.1, 15.9 s | 29747, 119004 both |

The transients are the same work before and after, so the change in
cpu_vco_s beyond the operating points is the machine's load: at tt the
same nine transients took 302.2 s after against 262.1 s before. The grid
(27 points) is identical at tt, ss and ff, IRP within 4e-6, and every
model row is unchanged. The saving is the operating points' share,
about 6 % of the grid.

### 2.4 Three runs side by side (bench model)

The transients share nothing: each starts from its own operating point,
and the deck's loop destroys every vector after each. benches/model.sh
therefore writes one deck a temperature (vco/T-40, vco/T42.5, vco/T125,
each with its own model_vco_steps.spice and the loop over its transients,
1 to 5, one a level) and runs them at once; every window is checked as
before, and `cpu_vco_s` is the sum of the three runs. The filter run waits
for the grid, beside pump and PFD, so that no more than three ngspice runs
are out at once.

Run: `SIGNOFF_DIR=build/run/lfit-model-tt bash benches/model.sh tt`
(2026-12-21, schematic, machine shared with other runs) against the one-run
fit on the same deck (build/run/gridx-new-tt, section 2.3):

| figure | one run | three side by side |
|---|---|---|
| vco.csv, 27 points | | identical, every digit (IRP too) |
| params.txt, pump.csv, filter.csv | | identical |
| step, full, us | 3.24, 10.76 | 3.24, 10.76 |
| bandwidth, MHz; phase margin, deg; ramp phase, deg | 0.9837-1.3360; 51.45; 48.29 | 0.9837-1.3360; 51.45; 48.29 |
| cpu_vco_s | 326.25 | 291.38 (109.44 at -40 C, 94.79 at 42.5 C, 87.15 at 125 C) |
| fit_cpu_s; cpu_s | 385.74; 396.68 | 339.00; 349.05 |
| wall, whole script, s | 374 | 144 (the grid about 110) |

The CPU is the same work; its difference is the machine's load. The wall
on the grid falls to that of its slowest temperature, -40 C, where the
ring is fastest.

### 2.5 Bench loop's grid at one band (measured, not adopted)

Bench loop needs the ring at one band only, the band its transistor run
locks in, and measures it twice: the grid of three bands at the corner's
temperature (about 110-140 s of CPU) and then the gain run of benches/
loop.sh (`vco.sh points` at that band, about 80-95 s). Tried on a copy:
benches/model.sh in loop mode picked the band first and measured that
band alone, at vco.sh's exact points' settings, and benches/loop.sh took
its band and three points from the fit's vco.csv in place of `loopsim cal`
and the gain run. It was not adopted: the transistor runs drifted further,
and at ff the correction's fit fell under r^2 0.9 (locked 0;
doc/notes/loop.md, section 6; failures, loop 9). What follows is the
record of that attempt.

The band: the logic's search at Vmid, MSB first (a bit stays set while the
band still runs at or above N fref), run on model.sh's guide (the straight
lines of benches/vco.sh) at Vmid and the corner's temperature, since no
measured ring exists before the grid. The guide is a fit of the sign-off
runs' range ends, not of every band, so the band may differ from the one
the logic would find on the transistor ring. benches/loop.sh therefore
checks that N fref locks inside VL..VH with at least a tenth of the window
to spare at each end, and fails plainly otherwise. Cases: tt 27 C, N 32,
the guide gives band 6 (826.9 MHz at Vmid), where the logic's search on
the earlier three-band fit (build/run/fit-loop-tt) gave band 7; at ff -40 C
the guide gives band 13 against the logic's 16 on its fit
(build/run/fit-loop-ff; band 16 at Vmid 801.8 MHz there, the guide 740.6
MHz, 7.6 % low), a difference of three bands; ss 125 C gives band 0 on
both. ff is not run in this form.

The grid: the band's unit lines tied high or low for the whole transient
(model.sh rewrites the deck's 31 unit lines to gs1 or ground; no group
step), one transient a level, read from 40 ns to the stop, at least 4
cycles, at most 1 / (55 x 1.15 f_guide) a step and at least 45 steps a
cycle in the window, the window's end at 40 ns + 5 / (0.85 f_guide) and
the stop 0.1 ns after it (failures, model fit 12; the tt run below stopped
at the window's end); IRP as in bench model, at the transient's first
point. vco.csv then holds three rows.
The loader takes a grid of one band for the cases that stay in it (agree)
and refuses any other band (doc/notes/model.md, section 2).

Runs (2026-12-21, schematic, machine shared with other runs):
`SIGNOFF_DIR=build/run/lfit-loop-tt bash benches/model.sh loop tt`
against bench loop by hand before this change (the band search on a
three-band fit at 27 C, then the gain run; build/run/lead-loop, loop-tt2),
both with the transistor run's release at 50 ns and an 8 us settling run.
The run after was made with the fit directory's check and LoopSim taking a
grid of one band (doc/notes/model.md, section 12).

| figure, tt, N 32 | before | after |
|---|---|---|
| band; trim; C_L, C_H | 7; 13; 175, 335 | 6; 14; 182, 346 |
| band's points at VL, Vmid, VH, MHz | 548.52, 813.58, 1047.98 (gain run, band 7) | 569.01, 843.71, 1084.23 (grid, band 6) |
| Kvco, MHz/V; lock point, V (window 0.576-1.224) | 818.3; 0.8834 | 847.8; 0.8484 |
| settling run: locked; lock time, us; largest error, ps | 1; 4.29; 4.8 | 1; 5.57; 8.0 |
| frequency passes; retune of the settled VCTRL, mV; first pass, MHz | 1; -0.65; 800.55 | 2; -1.98; 801.70 |
| count; phase error first, last, ps | 32-32; 16.4, -12.1 | 32-32; 15.7, -42.6 |
| charge gain, fC/ps (r^2); its zero, ps | 0.0174 (0.997); 7.8 | 0.0190 (0.998); 5.3 |
| spur stretch: largest error, ps; in lock | 12.1; 1 | 42.6; 1 |
| spur, dBc; power, mW; locked | -68.8; 8.073; 1 | -65.1; 7.988; 1 |
| agreement, % | 83.8 | 195.3 |
| CPU s: grid; filter, pump, PFD; fit | about 187 (fit) | 73.33; 11.04, 10.35, 13.41; 108.13 |
| CPU s: calibration (gain run + IRP); settling; passes; transistor run | 111.61; 294.95; 148.35; 700.76 | 8.17; 242.22; 238.16; 602.78 |
| CPU s, whole; wall s | 1255.67 + the fit's; 1119 + the fit's | 1199.46; 1072 |

The grid's three points against vco.sh's gain run at band 6 on the same
machine (`bash benches/vco.sh points build/run/lfit-gain6-tt tt
"6:0.32 6:0.5 6:0.68"`, 80.2 s of CPU: 568.94, 843.13, 1083.92 MHz): +0.014,
+0.069 and +0.029 %. The two decks differ in VCTRL's source (500 Ohm
against 50 kOhm) and IRP's load (the pump's IR input against one diode).

The saving is the gain run (95 s) and the grid's two other bands (the
grid 73 s against 110-140 s); the second frequency pass (about 90 s)
gave part of it back at tt. The first pass read the transistor ring in
the loop 0.21 % above the fitted points' lock point, against 0.07 % at
band 7: band 6 locks 52 mV under Vmid, against 17 mV for band 7, where the
three-point curve interpolates further (likely, not traced). The phase
error then ran to -42.6 ps over ten cycles, still in lock, and the
agreement fell to 195 %; the larger retune of the filter's nodes against
the pump's state from the settling run is a suspect, not traced (failures,
model fit 13).

`SIGNOFF_DIR=build/run/lfit-loop-ss bash benches/model.sh loop ss`, with
the stop 0.1 ns past the window, against the earlier bench loop run at ss
(build/run/fit-loop-ss, the gain run at band 0; its transistor release at
80 ns, then as now):

| figure, ss 125 C, N 32 | before | after |
|---|---|---|
| band; trim; C_L, C_H | 0; 16; 179, 313 | 0; 16; 179, 313 |
| band 0 at VL, Vmid, VH, MHz | 560.19, 790.43, 978.85 (gain run) | 560.40, 791.59, 979.31 (grid: +0.037, +0.147, +0.047 %) |
| Kvco, MHz/V; lock point, V (window 0.547-1.163) | 612.2; 0.8706 | 609.9; 0.8688 |
| frequency passes; retune, mV; first pass, MHz | 1; +1.12; 799.33 | 2; +3.07; 798.13 |
| settling run: locked; lock time, us; largest error, ps | 1; 6.17; 6.5 | 1; 6.01; 26.0 |
| phase error last, ps; spur stretch largest error, ps; in lock | -32.0; 32.1; 1 | -50.06; 50.02; 0 |
| spur, dBc; power, mW; locked (two-run form) | -75.8; 6.876; 1 | -79.0; 6.876; 1 |
| agreement, % | 109.6 | 190.1 |
| CPU s: grid; fit | | 53.19; 89.87 |
| CPU s: calibration; settling; passes; transistor run | | 8.02; 186.61; 264.00; 556.97 |
| CPU s, whole; wall s | | 1195.34; 957 |

At ss the grid's Vmid reads 0.15 % over the gain run's, so the fitted lock
point sits low and the first pass reads the ring 0.23 % slow: a second
pass, and a retune of 3.1 mV. At both corners the phase error then ran
further than before (tt -42.6, ss -50.1 ps in ten cycles), and at ss the
spur's stretch left the lock criterion by 0.02 ps; `locked` (settled,
count N, correction's sign) still reads 1. Open (failures, model fit 13):
the grid's deck against the gain run's (VCTRL behind 500 Ohm against
50 kOhm, IRP's load), and whether the larger retune against the pump's
saved state drives the drift.

### 2.6 Shorter settles, a coarser step and two temperatures at ss and ff

For the CI's budget (120 CPU-minutes; the grid runs in bench model and in
the planted fault cp_seg3 at every corner). The model's rows, not the
grid's last 0.05 %, judge it: with 30 steps a cycle and 30/12 ns settles
against 25 steps and 24/10 ns (`bash benches/model.sh tt` on a copy,
build/run/lead-g25, schematic, the grid's deck before section 2.4):

| row | 30 steps, 30/12 ns | 25 steps, 24/10 ns | 20 steps, 30/12 ns |
|---|---|---|---|
| step_settle, us | 3.24 | 3.24 | 3.24 |
| full_settle, us | 10.76 | 10.96 | 11.00 |
| ramp_phase, deg | 48.29 | 48.40 | 50.05 |
| bw_min, MHz | 0.9837 | 0.9806 | 0.9560 |
| bw_max, MHz | 1.3360 | 1.3195 | 1.3336 |
| pm_min, deg | 51.45 | 51.65 | 51.48 |
| cpu_vco_s (loaded machine) | 299-326 | 193.8 | 231.9 |

20 steps a cycle moved bw_min by -2.8 % and was not taken. At ss and ff
the corner's own temperature is a grid end, and the middle temperature
serves only the ramps between the ends: there the grid keeps -40 and 125 C
and ln f runs straight between them. Interpolated so, 42.5 C misses the
measured point by 0.7-1.6 % at band 0 (section 2.3), about the band
interpolation's own error (section 2.2).

### 2.7 Levels near VH: 0.62 and 0.70 VDD

On the extracted VCO at ff, 1.89 V, 125 C the ring's gain rises near VH:
band 24 reads 694.5 / 718.6 / 744.5 / 773.7 / 808.8 MHz at 0.62 / 0.64 /
0.66 / 0.68 / 0.70 VDD, 638 MHz/V over 1.172-1.210 V and 850 MHz/V over
1.247-1.323 V (`bash benches/vco.sh points` on the extraction with the
sign-off header at 125 C, build/run/vh-band24-ff/points, 91.5 s of CPU).
The loop holds without a band step up to the upper comparator's rise
(above_rise_v, 0.686 VDD in the fits), where the gain is higher still.
The grid therefore reads 0.62 VDD (the last segment's slope below VH) and
0.70 VDD (past the rise, so that the rise is interpolated, not
extrapolated), at bands 31, 16 and 0 as the other levels: five
transients a temperature.

The fit (model/vcofit.hpp): through every level that the table holds at
every band and temperature (VL, Vmid and VH required), f(v) and IRP(v) are
monotone piecewise cubics (PCHIP, Fritsch-Carlson): Hermite segments
through the points, the slope at an inner level the weighted harmonic
mean of its two chords, at an end the three-point slope held to the data's
shape. Past the outer levels f = f_e (I / I_e)^gamma_e, with I on the
slope of the chord of 12 IRP over VL..VH through the end's 12 IRP, and
gamma_e for a continuous f and f'. On three levels the end slopes are the
parabola's, so the law outside VL..VH, Rd and I_fix are those of the
earlier parabola fit; between the levels the cubic and the parabola differ
(tests: model/test_loopsim.cpp, pchip and vco levels).

Band 24 at ff 125 C, the transistor runs against the fits (the fits'
band 24 lies between grid bands 16 and 31, ln f straight in band):

| VCTRL, V | 1.172 | 1.210 | 1.247 | 1.285 | 1.323 |
|---|---|---|---|---|---|
| transistors (build/run/vh-band24-ff), MHz | 694.5 | 718.6 | 744.5 | 773.7 | 808.8 |
| five levels (build/signoff/model-ff), MHz | 689.5 | 714.0 | 739.0 | 767.6 | 802.2 |
| three levels, the same cubic (the before run's fit, below), MHz | 695.6 | 719.7 | 743.2 | 767.6 | 792.0 |

| gain, MHz/V | 1.19 V | 1.285 V | 1.296 V (the rise) |
|---|---|---|---|
| transistors (chords over 1.172-1.210 and 1.247-1.323 V) | 638 | 850 | |
| five levels | 642 | 803 | 882 |
| three levels | 633 | 643 | 643 |

The five-level fit's band 24 runs 0.6-0.8 % slow against the transistors
(the band interpolation, section 2.2), so its lock point for 775 MHz sits
about 8 mV higher, where its gain is 869 MHz/V (N 31; loopsim's sweep
listing in build/signoff/model-ff/spec/model/ff/loopsim.txt).

Cost, `signoff sim signoff/climb.toml model --corner C` on the extracted
VCO (2026-12-23), before (commit e2d067f, three levels; run from a copy of
that commit, build/signoff/model-C-before there) and after (commit
2f7c478, five levels; build/signoff/model-C), the machine shared with
other runs:

| corner | cpu_vco_s before, after | VCO time points before, after | fit_cpu_s | cpu_s | wall, s |
|---|---|---|---|---|---|
| ff | 119.44, 344.05 | 12755, 22687 (1.78 x) | 154.12, 406.38 | 404.25, 692.66 | 328, 503 |
| tt | 176.10, 333.57 | 17143, 30226 (1.76 x) | 205.64, 364.92 | 400.23, 562.27 | 270, 340 |
| ss | 115.48, 184.04 | 10466, 18235 (1.74 x) | 144.99, 224.80 | 355.30, 459.01 | 286, 351 |

The grid's work is its time points, 1.74-1.78 times as many with five
levels (five transients for three; the 0.70 VDD transient's band 0 is the
fastest ring and sets the finest step limit). The CPU a time point ran
from 9.4 to 15.2 ms over these six runs with the machine's load, so the
CPU ratios (1.6-2.9) say less than the time points. The other rows moved
little (before, after): step_settle 2.6, 2.6 / 3.24, 3.24 / 3.88, 3.92 us
(ff / tt / ss), full_settle 12.8, 12.84 / 11.8, 11.84 / 9.8, 9.84 us,
ramp_phase 32.4, 32.2 / 45.5, 45.2 / 49.9, 49.3 deg, jitter_ps 13.60,
13.60 / 15.73, 15.77 / 17.35, 17.50; the sweep's figures are in
doc/notes/loop-analysis.md, section 8.

## 3. Pump table (pump.csv)

Every code 0..31, up and down, OUT at 0.32, 0.50, 0.68 VDD, two IR levels
(I_sum at 0.75 x 12 IRP / 1.17 of the grid's least IRP and 1.35 x 12 IRP /
1.17 of its largest, the greatest at 0.70 VDD now; the 1:12 mirror gives
about 1.17 x I_sum / 12 at tt), at -40 and 125 C (not at the corner's own
temperature): 384 rows. The VCO's levels are not the pump's: the pump keeps
these three OUT levels, and the model holds its ratio past 0.68 VDD and
under 0.32 VDD (model/pumpfit.hpp: the loop reaches 0.006 VDD past them at
most, where a line through the two nearest levels would move either current
by under 0.05 %). One IR step a code: OUT up at
the low level, down at the high. Held 1.5 us after an IR step and 1 us
after an OUT step, read at the end (gear, klu, steps up to 0.5 us). DC
sweeps failed (failures 1). `rshunt=1e10` as in benches/cp.sp; its current
at OUT is under 0.02 % of code 0's current. The loader needs two IR levels
or more; the model's pump is linear in IR between them.

At tt this form cost 25.9 s of CPU (build/run/fitg-model-tt) against 57.7 s
for three levels held 2 us. The two tables differ by up to 5.3 % at the
same points: an IR step settles with vbn's 7.2 pF (1 % in 0.8 us, cp.spice)
and an OUT step kicks the up current by 2 % that settles in about 0.8 us,
so neither hold is settled. A DC point at one code, which decides the
hold, is not run (failures 8).

## 4. Filter (filter.csv)

benches/lpf.sp's two ac runs (1 kHz, 100 MHz) at -40 and 125 C; C3 plus
21 fF of the VCO's input, as `make -C model filter-table` does. At tt:
R2 9.137 / 9.955 kOhm, C1 132.06 pF, C2 5.321 pF, R3 30.37 / 33.15 kOhm,
C3 1.040 pF (before the 21 fF), at -40 / 125 C, as in
doc/notes/lpf-wcomp-outbuf.md, 1.3.

## 5. Parameters (params.txt), at the corner's temperature

| key | how | tt (design runs) |
|---|---|---|
| vl_v vmid_v vh_v | VTAP with PRE high, SEL at VL, Vmid, VH, read 1.45 us after each | 0.57602 / 0.89987 / 1.22397 V |
| above_rise_v, above_fall_v, below_fall_v, below_rise_v | the threshold ladder's taps VHhi, VHlo, VLlo, VLhi that each comparator compares against; the comparators' own offsets (0.1-0.4 mV, benches/wcomp.sp) are left out | 1.23515 / 1.21517 / 0.56771 / 0.58770 V |
| comp_delay_s | largest of four: VCTRL at 20 mV/us through the tap to the output's half swing | 0.43 / 0.38 / 0.66 / 0.54 us (ABOVE up, down; BELOW up, down): 0.664 us |
| pfd_reset_s | UP and DN overlap at 0 ps, four cycles | 267.5 ps |
| pfd_offset_s | zero of the charge per cycle over cycles 3 and 4 at -20, 0, +20 ps (meas fit), trim 15, IRP at Vmid interpolated to the corner's temperature | +1.55 ps (benches/pfd.sh: +3.5 ps); the run of section 6 read cycles 1-2 and wrote -26.5 ps |
| precharge_tau_s | C1's plate from 0.68 VDD to VL: time from 10 % to 1 % of the step, over ln 10 | 68 ns |
| vco_start_tau_s | -Im H / (w Re H) at 1 kHz of V(vf) / V(IR) in the copy of MD, Rf, Cf and MF | 5.15 us (doc/notes/vco.md, 7: the tail 5.1-5.2 us) |
| vco_step_tau_s | stated: the band-step tails above, 5-8 ns, taken as 8 ns | 8 ns |

Comparator ramps at 2 mV/us (benches/wcomp.sp's rate) cost 69 s of CPU in
this deck; at 20 mV/us, 11 s with steps up to 50 ns (10 ns steps moved a
delay by 20 ns and the precharge tau by under 1 %).

## 6. Runs, cost and what is open

`bash benches/model.sh tt` before this change (build/run/fit-model-tt,
45 points, 2 us pump), CPU of one thread: VCO 505.0 s,
filter 10.5 s, pump 57.7 s, PFD 14.9 s (fit 588.1 s), loopsim 8.4 s.

`SIGNOFF_DIR=build/run/fitg-model-tt bash benches/model.sh tt` with the
start at band 0, 24 / 6 ns settles and the pump of section 3 (schematic,
machine under load): VCO 283.6 s, filter 12.2 s, pump 25.9 s, PFD 19.8 s
(fit 341.4 s), loopsim 7.6 s, 322 s wall; `cpu_s = 349.06`. Its VCO grid
is wrong by up to 3.3 % (failures 6); loopsim on it printed step 3.24 us,
full 10.72 us, no slip, bandwidth 0.948-1.325 MHz, least phase margin
51.6 deg, which stand for no design figure.

Open:
1. The budget: with the grid's last 0.05 % kept, about 6 % was saved
   (section 2.3, failures 10); judged by the model's rows instead, 25
   steps a cycle and 24 / 10 ns settles, and two temperatures at ss and
   ff, took the grid to 108-194 s a corner (section 2.6); the two levels
   near VH take it to 184-344 s (section 2.7). A grid settled further (or
   one transient a band, each at its own limit) is not run.
2. The form of section 2 (band 31 first, 30 / 12 ns) was run at tt, ss
   and ff (section 2.3); its three runs side by side at tt only
   (section 2.4).
3. The pump hold against a DC point (section 3).
4. `cpu_s` is printed by the script's end (the loop model's part); the
   fit's own ngspice CPU is `fit_cpu_s`.
5. Bands between the grid's 0, 16 and 31 come from ln f straight in band:
   band 24 at ff 125 C runs 0.6-0.8 % slow against the transistors near
   VH (section 2.7), which moves its lock point up the steepening gain. A
   grid band near the fast end of the upper half (24) is not run.
6. Bench loop's grid (one temperature) reads the same five levels; its
   CPU with them is not measured.
