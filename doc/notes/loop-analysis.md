# Notes: loop analysis across the window

Every figure here is an estimate from the small-signal analysis of measured
schematic data (`build/bin/loopcalc`, model/), not a transistor loop run.
Each names the command and the tables that made it.

## 1. Method

For every corner, operating temperature, band and lock point in the VCO's
gain table, and for a trim calibrated at every temperature of the same
corner (the same end and the opposite end, review S2), loopcalc forms the
loop at that lock point and computes crossover, closed-loop bandwidth,
phase margin and the band-step kick.

| quantity | how |
|---|---|
| Kvco at a lock point | slope at that point of the parabola through the three nearest (VCTRL, f) points of the band |
| N of the loop | f / fref at the lock point: the loop locked there (the gain Icp Kvco / N is then that of any N whose lock falls on this point of the curve) |
| Icp | IRP at the lock point times the pump's measured (Iup + Idn) / 2 / IR for the code, linear in IR and in OUT / VDD between measured points (benches/cp.sh) |
| calibration band | the band of the same rank in f(Vmid) at the calibration temperature |
| counts | N_cal = round(f(Vmid) / 25 MHz) clamped to 16..32; C = floor(256 f / (N_cal 25 MHz)) at VL and VH |
| trim | q = floor((2 K (C_H + C_L) + 64 (C_H - C_L)) / (128 (C_H - C_L))), trim = clamp(q - 1, 0, 31), as the logic and meas/ |
| filter | R2, C1, C2, R3, C3 as drawn, measured at the corner and temperature by benches/lpf.sp (`make -C model filter-table`); C3 adds the VCO's input, 21 fF |
| figures | loopcalc's analysis with the PFD's sampling lag (a delay of Tref/2): crossover, -3 dB bandwidth, phase margin |
| kick | the linear loop's PFD error after a 4.5% step of the VCO's frequency (section 6) |

The filter as drawn at each point (`make -C model filter-table`, seven
benches/lpf.sp runs, schematic; model/lpf_corners.csv):

| corner, temperature | R2 (kOhm) | C1 (pF) | C2 (pF) | R3 (kOhm) | C3 with the VCO input (pF) |
|---|---|---|---|---|---|
| tt, -40 C | 9.14 | 132.1 | 5.32 | 30.4 | 1.061 |
| tt, 27 C | 9.40 | 132.1 | 5.32 | 31.3 | 1.061 |
| tt, 125 C | 9.96 | 132.1 | 5.32 | 33.1 | 1.061 |
| ss, -40 C | 10.29 | 148.2 | 5.97 | 34.0 | 1.190 |
| ss, 125 C | 11.21 | 148.2 | 5.97 | 37.1 | 1.190 |
| ff, -40 C | 7.88 | 116.8 | 4.71 | 26.3 | 0.940 |
| ff, 125 C | 8.59 | 116.9 | 4.71 | 28.7 | 0.940 |

## 2. Commands

    make -C model sweep GAIN=CSV [K=233]
    make -C model choose-k GAIN=CSV
    build/bin/loopcalc --sweep --gain CSV --pump model/cp_pump.csv \
        --filter model/lpf_corners.csv --k 233 [--cases OUT.csv]

The sweep prints the least and greatest bandwidth, the least phase margin,
the largest kick, the kick at the two bandwidth extremes and the ramp that
brings the largest kick to 96 deg, and one line for each worst case. The
gain table has the columns corner,temp_c,band,frac,vctrl_v,freq_hz,irp_a;
a band needs its VL, Vmid and VH points.

## 3. Worst cases

The VCO's own table of IRP (review F1's new VCO) had not arrived when these
runs were made. The figures below come from the present VCO's tuning points
(`bash benches/vco.sh points DIR CORNER "7:0.32 7:0.41 ... 25:0.68"`,
schematic) with IRP estimated as (I_fix + VCTRL / Rd) / 12 from the VCO's
drawn values (I_fix 20.5 uA at 1.8 V, Rd 17 kOhm, both scaled by the
corner's res_high_po shift), and the pump tables of benches/cp.sh at tt,
ss and ff (model/cp_pump.csv, `make -C model pump-table`). tt has bands 7, 14 and 25 at 27 C; ss 125 C and ff -40 C have band 7
only (benches/vco.sh points stopped at band 14's VL point there), so no
case has a calibration at the opposite temperature end yet.

    build/bin/loopcalc --sweep --gain build/run/cp-dev/gain_estimate.csv \
        --pump model/cp_pump.csv --filter model/lpf_corners.csv \
        --k 233 --cases build/run/cp-dev/cases_233.csv

| figure (K 233, 25 cases) | value | case |
|---|---|---|
| least bandwidth | 0.923 MHz (row 0.8) | ss 125 C, band 7 at VH (762 MHz), trim 11 (C_L 177, C_H 324), Kvco 506 MHz/V, IRP 6.14 uA, Icp 18.3 uA, phase margin 54.2 deg |
| greatest bandwidth | 1.418 MHz (row 1.6) | ff -40 C, band 7 at VL (697 MHz), trim 10 (C_L 223, C_H 459), Kvco 1149 MHz/V, IRP 5.67 uA, Icp 15.6 uA, phase margin 53.6 deg |
| least phase margin | 48.8 deg (row 45) | ss 125 C, band 7 at VL (416 MHz), trim 11, bandwidth 1.28 MHz |
| crossover | 0.504-0.765 MHz | |
| bandwidth ratio | 1.54 (2.0 between the rows) | |
| largest kick | 119.3 deg | the least-bandwidth case |
| kick at the greatest bandwidth | 77.4 deg | ff -40 C, band 7 at VL |

Within one band the bandwidth now moves 1.17:1 (tt) to 1.44:1 (ff) from VL
to VH, against about 2:1 before the pump took its reference from the ring
(review F1). What is left is the ring's local gamma (d ln f / d ln I), which
the trim corrects only as a chord over the window.

## 4. Pump figures used

Icp / IR at Vmid (mean of up and down) reads 0.9964-0.9984 x (trim + 1) / 4
at every code over IR 3.0-11.2 uA at tt, 0.9967-0.9993 over 2.5-9.8 uA at
ss and 0.9964-0.9981 over 3.6-12.5 uA at ff (benches/cp.sh); the sweep
interpolates these tables. See doc/notes/bias-cp-pfd.md, cp.

## 5. K's default

`--choose-k` picks the K whose least margin to the two bandwidth rows is
greatest (bandwidth / 0.8 MHz and 1.6 MHz / bandwidth), among the K whose
least phase margin reaches 45 deg. On the table of section 3 it gives K 233:
0.923 MHz is 15% over 0.8 and 1.418 MHz 13% under 1.6. K 233 puts the trim
at 15 at tt (10 at ff, 11 at ss). With the VCO's own table the choice must
be made again (`make -C model choose-k GAIN=...`); one step of K moves every
bandwidth by about 0.4%.

The window needs no narrowing on these figures: the bandwidth spans 1.54:1
against the rows' 2:1.

## 6. Band-step kick (review F2)

A band step changes the VCO's frequency by up to 4.5% at once. The loop
sees a frequency step at the VCO; with theta the PFD's error in radians of
the reference,

    d theta / dt = -2 pi (Kvco vB + df(t)) / N
    ip(t)        = Icp theta(t - Tref / 2) / (2 pi)

and the filter's node equations (model/loopcalc.hpp). loopcalc integrates
them (RK4, Tref / 400) and takes the peak of |theta|. The step is 4.5% of f
at the VCO, so 1.125 MHz at the reference for every N. The test suite checks
the integration against the second-order loop's closed form to 0.2%.

| case | bandwidth | peak PFD error, step | ramp for 96 deg |
|---|---|---|---|
| least bandwidth (ss 125 C, band 7, VH) | 0.923 MHz | 119.3 deg | 1.22 us |
| greatest bandwidth (ff -40 C, band 7, VL) | 1.418 MHz | 77.4 deg | none needed |
| tt 27 C, band 7, VH | 0.998 MHz | 104.1 deg | 0.61 us |

The kick misses the target of 96 deg (20% under the row's 120) by 23 deg at
the narrowest bandwidth, and only just meets the row itself. A loop of a
given closed-loop bandwidth has a nearly fixed kick (the damping trades
against the natural frequency), so the filter cannot buy it back; raising K
to lift the least bandwidth to the ~1.15 MHz that 96 deg needs would put the
greatest at ~1.75 MHz, over the row. The step must be slowed: a band unit
switched over at least 1.3 us (a linear frequency ramp of 1.22 us at the
narrowest case, with 0.1 us of margin) keeps the peak at or under 96 deg.

## 7. Open

- The VCO's own gain table with IRP, at both temperature ends of every
  corner, for the real figures and the opposite-end calibrations.
- The pump at the crossings (ss -40 C, ff 125 C 1.71 V): the sweep takes
  the corner's own table there.
- The up and down gains differ by 1-2% over the window (the pump's
  mismatch); the analysis uses their mean.
