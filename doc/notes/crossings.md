# Notes: the blocks at the crossings

Each block's shortest bench that shows it working is run once at four
crossings of process, temperature, supply and passives, outside CI, by
`make crossings` (benches/crossings.sh). Every figure here is from the
schematic (kit devices with junction areas and estimated wire loads,
ngspice 45), from the runs named in section 3.

## 1. Crossings

The corners proper are tt (1.8 V, 27 C), ss (1.71 V, 125 C, res and cap
high) and ff (1.89 V, -40 C, res and cap low). The crossings are:

| name | devices | temperature | supply | res and cap |
|---|---|---|---|---|
| ss-cold | ss | -40 C | 1.71 V | high |
| ff-hot | ff | 125 C | 1.71 V | low |
| ss-rc-low | ss | 125 C | 1.71 V | low |
| ff-rc-high | ff | -40 C | 1.89 V | high |

benches/header takes the passives apart from the devices when RC is set
(`RC=low|high|nom benches/run DECK CORNER TEMP VDD`); without RC every deck
is as before (checked by writing run.sp for bias.sp, lpf.sp and wcomp.sp at
tt, ss, ff, two temperature-supply pairs and the mismatch sections, before
and after the change: identical).

## 2. Benches and criteria

Each run uses the block's own bench unchanged, with the crossing's
devices, temperature, supply and passives. A block works at a crossing
when its bench ran to the end and every criterion below holds. The
criteria are the budgets of the design (doc/design.md, section 2), the
range rows of the specification and the figures the block's notes hold
it to.

| block | bench | works when |
|---|---|---|
| bias | `bash benches/bias.sh` | start from EN and from the supply under 2 us; V/R tap within 0.5% of VDD/2; power under 0.4 mW; every output on |
| pfd | `bash benches/pfd.sh` (vco_irp.sp, then pfd.sp with the pump at trim 15 on the IRP copy) | reset pulse 150-400 ps; slope over +-5 ps 0.8-1.2; gain over +-100 ps 0.9-1.1; charge rising with phase, of the right sign at +-100 and +-1000 ps; static offset within the lock criterion's +-50 ps |
| cp | `bash benches/cp.sh` | up/down mismatch within 5% over VL..VH (codes 8-31, five IR); Icp / IR within 2% of (code + 1) / 4 at Vmid; compliance beyond VH and below VL |
| lpf | `benches/run benches/lpf.sp`, then `benches/run benches/lpf_pre.sp` | every node within 5 mV of VTAP 0.5 us after a SEL step; C1/C2' 23-27; off-gate leakage under 10 nA |
| vco | `bash benches/vco.sh` (range mode) | band 31 at VL at most 400 MHz; band 0 at VH at least 800 MHz; overlap bound at least 3% |
| presc45 | `bash benches/presc45.sh` | divides by 4 and 5 up to 1.2 x band 0 at VH, from this crossing's VCO run |
| divider | `bash benches/divider.sh` | N = 16, 23, 32 right at 800 and 400 MHz; every period 31 or 32 through ten changes; N = 19 right at 1.4, 1.6 and 2.0 GHz |
| wcomp | `benches/run benches/wcomp.sp` | hysteresis 10-30 mV at both thresholds; threshold centres within 5 mV of 0.32 and 0.68 VDD |
| outbuf | `bash benches/duty.sh` (nominal, no mismatch) | 800 MHz within 1%; duty 45-55% into 1 pF |

Notes on the choices:

- vco: the points mode of vco.sh takes no temperature or supply (it runs
  at the corner's own), so the range mode runs instead. It holds the two
  range ends as exact points (40 ns settle, four cycles) and ten short
  points for the overlap bound; about 2-3 CPU-minutes a crossing.
- presc45 and divider: the design asks the prescaler to count to
  1.2 x f(band 0, pump's top). The VCO bench reads band 0 at VH, and the
  pump's top lies 0.1-0.2 V above VH (cp compliance), so the need used here
  is low by about Kvco x 0.15 V (roughly 10%); the printed fmax shows the
  margin. The divider's overspeed points are fixed at 1.4, 1.6 and 2.0 GHz.
- wcomp: the 5 mV bound on the threshold centre leaves room under the
  15 mV (3 sigma) offset budget for the 9.5 mV of mismatch measured at tt.
- The script prints each run's figures and `works`, writes
  build/run/xing-BLOCK-CROSSING/result.txt, and exits non-zero when a
  bench fails to run, a figure is missing or a block does not work.
  `bash benches/crossings.sh --judge` reads finished runs again.

## 3. Results

Every run below is `bash benches/crossings.sh` on the circuits as they
stand (2026-12-21), one folder a bench and crossing under
build/run/xing-BLOCK-CROSSING. The pump's runs at ss-cold and ff-rc-high
were started by hand with the command the script issues
(`RC=high RUN_DIR=build/run/xing-cp-CROSSING bash benches/cp.sh ss -40 1.71`
and `... ff -40 1.89`) and judged with `--judge`; the rest came from the
script in four calls split by block and crossing, two at a time. CPU is
user + sys of the bench and all its children (`/usr/bin/time`). The table
gives the figures that the criteria of section 2 read.

| block | crossing | figures | works | CPU s |
|---|---|---|---|---|
| bias | ss-cold | IB 6.71 uA, IR_CP 10.83, IR_VCO 17.34; tap 0.4992 VDD; start 0.487 us (EN) / 0.103 us (supply); 135 uW | yes | 4 |
| bias | ff-hot | IB 16.12 uA, IR_CP 13.01, IR_VCO 20.80; tap 0.4995 VDD; start 0.168 / 0.024 us; 237 uW | yes | 3 |
| bias | ss-rc-low | IB 17.33 uA, IR_CP 13.28, IR_VCO 21.24; tap 0.4994 VDD; start 0.175 / 0.023 us; 249 uW | yes | 4 |
| bias | ff-rc-high | IB 9.25 uA, IR_CP 11.77, IR_VCO 18.82; tap 0.4994 VDD; start 0.340 / 0.047 us; 183 uW | yes | 4 |
| pfd | ss-cold | reset 325-332 ps; gain 1.035, +-5 ps 1.025; 0.0173 fC/ps; static offset +9.1 ps | yes | 149 |
| pfd | ff-hot | reset 264-275 ps; gain 1.032, +-5 ps 0.925; 0.0201 fC/ps; static offset +18.6 ps | yes | 190 |
| pfd | ss-rc-low | reset 342-354 ps; gain 1.035, +-5 ps 0.954; 0.0209 fC/ps; static offset +9.0 ps | yes | 178 |
| pfd | ff-rc-high | reset 208-218 ps; gain 1.029, +-5 ps 0.887; 0.0195 fC/ps; static offset -4.1 ps | yes | 186 |
| cp | ss-cold | mismatch -2.09% (code 8, VH, IR 2.37 uA); Icp/IR 0.990-0.998 of ideal; compliance +197 / +257 mV; settling 1449 / 1433 ns | yes | 1466 |
| cp | ff-hot | mismatch -3.52% (code 8, VH, IR 3.57 uA); 0.985-0.995; +127 / +137 mV; 675 / 454 ns | yes | 1247 |
| cp | ss-rc-low | mismatch -1.88%; 0.992-1.002; +147 / +127 mV; 894 / 995 ns | yes | 877 |
| cp | ff-rc-high | mismatch -1.85%; 0.992-1.001; +195 / +305 mV; 654 / 431 ns | yes | 3810 |
| lpf | ss-cold | R2 10.29 k, C1 148.2 p, C2' 5.97 p, R3 34.0 k, C3' 1.169 p, C1/C2' 24.8; worst node-VTAP 1.45 mV; leakage <= 4 pA | yes | 30 |
| lpf | ff-hot | R2 8.59 k, C1 116.9 p, C2' 4.71 p, R3 28.7 k, C3' 0.919 p, 24.8; 0.048 mV; 0.46 nA into IN | yes | 34 |
| lpf | ss-rc-low | R2 8.40 k, C1 116.9 p, C2' 4.71 p, R3 27.8 k, C3' 0.919 p, 24.8; 0.116 mV; 0.46 nA into IN | yes | 35 |
| lpf | ff-rc-high | R2 10.51 k, C1 148.2 p, C2' 5.97 p, R3 35.1 k, C3' 1.169 p, 24.8; 0.265 mV; <= 5 pA | yes | 33 |
| vco | ss-cold | f_low 186.9 MHz, f_high 1115.0 MHz, overlap >= 12.6% | yes | 165 |
| vco | ff-hot | f_low 271.4, f_high 1497.4, overlap >= 42.7% | yes | 177 |
| vco | ss-rc-low | f_low 287.6, f_high 1236.1, overlap >= 24.0% | yes | 159 |
| vco | ff-rc-high | bench stopped: 1.72 cycles at its first point, 2 asked (section 4.1) | no (bench) | 192 |
| presc45 | ss-cold | fmax 2.0 GHz (MC 0 and 1); need 1.34 GHz | yes | 729 |
| presc45 | ff-hot | fmax >= 4.0 GHz (top of the sweep); need 1.80 GHz | yes | 630 |
| presc45 | ss-rc-low | fmax 2.4 GHz; need 1.48 GHz | yes | 568 |
| presc45 | ff-rc-high | fmax 3.6 GHz; need unknown to the script (no VCO figure); 1.52 GHz from the trace of section 4.1 | no (no VCO figure) | 594 |
| divider | ss-cold | all counts right; 31 <-> 32 clean; N = 19 right at 1.4, 1.6, 2.0 GHz | yes | 991 |
| divider | ff-hot | the same | yes | 1167 |
| divider | ss-rc-low | the same | yes | 962 |
| divider | ff-rc-high | the same | yes | 1080 |
| wcomp | ss-cold | VH 1.1736 / 1.1521 V, VL 0.5347 / 0.5589 V; hysteresis 21.4 / 24.2 mV; centres +0.05 / -0.42 mV; 52 uW | yes | 13 |
| wcomp | ff-hot | hysteresis 21.8 / 19.6 mV; centres +0.40 / +0.29 mV; 64 uW; EN low 1.2 uA | yes | 12 |
| wcomp | ss-rc-low | hysteresis 21.9 / 22.1 mV; centres +0.05 / +0.39 mV; 61 uW | yes | 13 |
| wcomp | ff-rc-high | hysteresis 23.8 / 25.5 mV; centres +0.46 / -0.17 mV; 63 uW | yes | 17 |
| outbuf | ss-cold | 796.1 MHz; duty 50.23-50.28% (tap 47.7%); 2 runs | yes | 36 |
| outbuf | ff-hot | 803.0 MHz; 50.08-50.16% (tap 45.8%); 3 runs | yes | 54 |
| outbuf | ss-rc-low | 801.8 MHz; 49.97-49.99% (tap 45.9%); 3 runs | yes | 56 |
| outbuf | ff-rc-high | 800.9 MHz; 50.48-50.58% (tap 48.7%); 1 run from the script's first guess (section 4.2) | yes | 24 |

The 36 runs took 15889 CPU seconds (265 CPU-minutes), 47% of it in the
pump's bench (7400 s) and 42% in the prescaler's and the divider's
(2521 and 4200 s). The failed first duty call at ff-rc-high (52 s) is not
counted. The final `bash benches/crossings.sh --judge` over all 36 exits 1
with two not working: vco and presc45 at ff-rc-high.

### 3.1 The VCO with its new current chain

After the VCO's current chain was redesigned (doc/notes/vco.md), the VCO
and the output buffer were run again at the four crossings
(`bash benches/crossings.sh vco outbuf`, 2026-12-21, schematic, folders
build/run/xing-vco-CROSSING and xing-outbuf-CROSSING; outbuf at ff-hot by
`CROSSINGS=ff-hot bash benches/crossings.sh outbuf` after the fix of
section 4.3). Every run works.

| block | crossing | figures | works | CPU s |
|---|---|---|---|---|
| vco | ss-cold | f_low 196.4 MHz, f_high 1159.3 MHz, overlap >= 16.1% | yes | 31 |
| vco | ff-hot | f_low 296.9, f_high 1605.8, overlap >= 46.8% | yes | 35 |
| vco | ss-rc-low | f_low 306.9, f_high 1303.6, overlap >= 26.9% | yes | 31 |
| vco | ff-rc-high | f_low 192.8, f_high 1324.0, overlap >= 43.6% | yes | 43 |
| outbuf | ss-cold | 805.3 MHz; duty 50.23-50.32% (tap 49.1%); 3 runs | yes | 14 |
| outbuf | ff-hot | 800.1 MHz; 50.16-50.18% (tap 47.1%); 3 runs | yes | 13 |
| outbuf | ss-rc-low | 798.9 MHz; 50.01-50.01% (tap 46.6%); 4 runs | yes | 21 |
| outbuf | ff-rc-high | 801.9 MHz; 50.55-50.63% (tap 50.8%); 3 runs | yes | 18 |

## 4. Failures at the crossings

### 4.1 vco at ff-rc-high: the bench's run length

No circuit failed. vco.sh sizes each point's run from a guide frequency
fitted to the corner's own passives, and gives the first point a margin of
0.7 of the guide. With ff devices and high res and cap the ring runs at
0.57-0.72 of the ff guide (the bench's own scale figures, run.log), so
band 0 at VL got 1.72 cycles after its 30 ns settle where 2 are asked, and
the bench stopped. The ring oscillates rail to rail from the start
(p0.dat). `build/bin/meas freq` and `meas range` on the ten waveforms of
that run (build/run/xing-vco-ff-rc-high/trace) give f_low 179.6 MHz (band
31 at VL), f_high 1265.0 MHz (band 0 at VH) and overlap >= 41.2%, inside
the range rows; band 0 at VL read over its one whole period (577.7 MHz).
Fix in benches/vco.sh: a first-point margin of 0.5 (`tstop = st + cy /
(0.5 fg)`). Rerun with it (`RC=high SIGNOFF_DIR=build/run/xing-vco-ff-rc-high2
bash benches/vco.sh ff -40 1.89`, 2026-12-21, 136.8 CPU-s): f_low 179.6 MHz,
f_high 1265.0 MHz, overlap >= 41.2%: the VCO works at this crossing.
presc45 there needs 1.2 x 1265 = 1.52 GHz against its 3.6 GHz: it works
too. With the fix every block works at every crossing (the script's
`--judge` reads the first run's folder and still lists the two).

### 4.2 outbuf at ff-rc-high: the duty bench's search

The first call used duty.sh's ff guess (band 16, 0.50 VDD, gain 1.25):
478 MHz, then band 2 at 0.499 VDD 837.8 MHz and 0.462 VDD 773.9 MHz, and
the bench stopped at its limit of three runs (52 CPU s). The gain there is
2.15 per unit of VCTRL/VDD, not 1.25. benches/crossings.sh now gives the
duty bench a first guess for this crossing (band 2, 0.478 VDD, gain 2.15),
which reached 800.9 MHz in one run; the table gives that run.

### 4.3 outbuf at ff-hot: the duty bench's first point

With the new current chain the first call at ff-hot stopped at its
frequency probe: duty.sh's ff point (band 18 at 0.50 VDD, chosen at ff
-40 C and 1.89 V) gave one rising edge of the buffer's output in the 2.5 ns
probe (build/run/xing-outbuf-ff-hot/run1). No circuit failed. Two design
runs by hand (`RC=low DUTY_POINT="B 0.5 2.1 0.97" bash benches/duty.sh ff
125 1.71`, folders build/run/xdev-ffhot-10 and -12) reached 794.6 MHz at
band 10 and 794.9 MHz at band 12. benches/crossings.sh now gives the duty
bench a first point for ff-hot (band 12, 0.464 VDD, gain 2.1), which
reached 800.1 MHz (section 3.1).

## 5. Observations

- The corners' own passives are the worst for the range ends. ss with res
  and cap low runs band 0 at VH at 1236 MHz against 979 MHz with them high
  (README, section 3), and ff with them high runs band 31 at VL at
  179.6 MHz against 315.6 MHz with them low. The sign-off's ss and ff
  corners hold the binding cases.
- ss-cold is the prescaler's slowest point (2.0 GHz, 1.5 x its need), as
  the divider notes found.
- The pump's worst mismatch is at ff-hot, -3.52% at code 8 at VH and the
  lowest IR (all codes: -4.22% at code 0), against -1.85 to -2.09% at the
  other three. The pump's EN-low supply current there is 5.2 uA (264 nA at
  ss-rc-low, 35-41 nA cold): leakage of the off clamps with UP high and
  code 31, the bench's last state. The bias settling after an IR step is
  slowest at ss-cold (1.45 us to 1%).
- The static phase offset at ff-hot stays at +18.6 ps, the largest of the
  eight points that the pfd bench has run, inside the lock criterion.
- The filter's precharge meets 5 mV at 0.5 us everywhere; at ss-cold the
  nodes settle to 5 mV of their final value in 520 ns because VTAP itself
  moves by up to 4.2 mV after the step.
- wcomp with EN low draws 1.2 uA at ff-hot (the kit's inverters' leakage).

## 6. Not run

- Mismatch samples at the crossings (every run above is nominal).
- The loop, the VCO's step and start benches, vco_irp.sp alone, the
  divider's offset and window benches and outbuf.sp at the crossings.
