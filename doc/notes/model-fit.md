# Loop model fit: design notes

`bash benches/model.sh [tt|ss|ff]` runs, at one corner, the block benches
that the loop model is fitted to and writes the fit directory
(`${SIGNOFF_DIR:-build/run/fit-model-CORNER}/fit/`: vco.csv, pump.csv,
filter.csv, params.txt), then `build/bin/loopsim --fit DIR step full ramp
sweep`. Under signoff it is the command bench `model`. Every figure is from
the schematic (kit devices, junction areas, estimated wire loads). Each
part's ngspice CPU time is printed (`cpu_vco_s`, `cpu_filter_s`,
`cpu_pump_s`, `cpu_pfd_s`, `fit_cpu_s`); the log on stderr says where every
parameter comes from.

## 1. Runs

| part | deck | what it holds | runs after |
|---|---|---|---|
| VCO grid | benches/model_vco.sp | bias, VCO, vco.sh's tap loads, a copy of the pump's IR input on IRP | start |
| filter | benches/model_filter.sp | filter from its pins; bias, wcomp and lpf for precharge; bias and wcomp for the comparators; the VCO's MD, Rf, Cf, MF | start |
| pump | benches/model_pump.sp | an up leg and a down leg, each fed by a 1:12 lvt mirror | the grid (IR levels) |
| PFD | benches/model_pfd.sp | PFD into the pump at trim 15, IRP stage of the VCO (benches/irp_feed.sh) | the grid (IRP at Vmid) |

At most three ngspice runs at once (VCO and filter, then pump and PFD).

## 2. VCO grid (vco.csv)

Bands 31, 16, 0 at 0.32, 0.50 and 0.68 VDD; -40, 42.5 and 125 C: 27
points. The loader takes any set of grid bands with 0 and 31 and at least
three (doc/notes/model.md, section 2); between them ln f is linear in band.
One ngspice run, nine transients (`.option klu`): one a temperature and
level, each from an operating point at band 31, VCTRL held from a stiff
source (500 Ohm, 0.4 pF). Units 17-31 switch off at t1 (band 16) and
units 1-16 at t2 (band 0), each group line through 1 kOhm; the deck sets
the two PWLs with `alter @vghi[pwl]` per transient. Settles: 30 ns after
the start, 12 ns after a band step; 2 cycles read with `build/bin/meas
freq`, each window ending 1.3 cycles before the next step. Time step at
most 1 / (30 x 1.1 f0), f0 the guide frequency of that transient's band
0; every window is checked for at least 27 steps a cycle. IRP from one
operating point a temperature and level, as before.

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

## 3. Pump table (pump.csv)

Every code 0..31, up and down, OUT at 0.32, 0.50, 0.68 VDD, two IR levels,
0.9 x the grid's least IRP and 1.1 x its largest, at -40 and 125 C (not
at the corner's own temperature): 384 rows. One IR step a code: OUT up at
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
1. The budget: the VCO grid is not at 100 s a corner. Each of the nine
   transients needs about 30 ns from its start and 12 ns after each band
   step at band 0's step limit, about 60 ns at 30-36 steps a band-0
   cycle: an estimate of 200-250 s at 11.6 ms a time point. Below that
   the settling tails (vbn, the off plates) or the step error (-0.34 % at
   30 steps, -0.9 % at 20) pass 0.3 %.
2. The form of section 2 (band 31 first, 30 / 12 ns) is not run at any
   corner; ss and ff are not run in any form of this change.
3. The pump hold against a DC point (section 3).
4. `cpu_s` is printed by the script's end (the loop model's part); the
   fit's own ngspice CPU is `fit_cpu_s`.
