# Notes: loop filter, window comparator, output buffer

Blocks `circuits/lpf.spice`, `circuits/wcomp.spice`, `circuits/outbuf.spice`;
benches `benches/lpf.sp`, `benches/lpf_pre.sp`, `benches/wcomp.sp`,
`benches/outbuf.sp`, and the sign-off command `benches/duty.sh`. Every figure
below is from the schematic (kit devices, junction areas, estimated wire
loads), run with `benches/run DECK CORNER [TEMP] [VDD]` (mismatch samples
with `SEED=n`); each names its deck and corner. Corners: tt (27 C, 1.8 V),
ss (125 C, 1.71 V, res and cap high), ff (-40 C, 1.89 V, res and cap low),
and the crossings ss at -40 C and ff at 125 C with 1.71 V.

## 1. lpf

Third-order passive filter: IN has C2 to VSS and R2 in series with C1 to
VSS; R3 from IN to VCTRL, C3 at VCTRL. Values are the subcircuit's
parameters, drawn as
`r2=9.41k c1=132p c2=5.3p r3=31.3k c3=1.06p c3x=21f`. Each lives once; a
default can be changed, or a value passed on the instance (e.g. `r2=18k`).
The MIM squares and resistor lengths follow in `.param` lines from the
kit's nominal figures (typed in, so the ss and ff corners still move the
values as silicon would).

### 1.1 Design

The values come from the VCO's measured gain (benches/vco.sh at tt: Kvco
544 MHz/V at band 7 near 800 MHz, 2.3 times the first cut's 228 MHz/V),
through

    build/bin/loopcalc --design --kvco 544e6 --icp 25u --n 32 --fref 25e6 \
        --fc 0.6e6 --b 25 --k3 8 --c3c2 0.2

(small-signal estimate): crossover 0.6 MHz, closed-loop bandwidth 1.10 MHz,
phase margin 54.5 deg with the PFD's sampling lag. This filter's -3 dB
bandwidth is about 1.9 fc, so fc 0.85 MHz would sit on the 1.6 MHz ceiling.
Icp 25 uA was trim 7 on the pump's 12.5 uA reference of the time; with this
gain, trim 15 (50 uA) would need C1 = 265 pF, which the precharge ladder
can't settle in 0.5 us (design review R3). The rules:

- C1/C2 about 25 and C3 at most C2/5, for phase margin (design review R1);
- the R3-C3 pole at 8 fc or more, 4.8 MHz (R1);
- R2 sets the zero with C1: 1/(2 pi R2 C1) = 0.13 MHz, about fc/5.

The first cut was `r2=15k c1=65p c2=2.6p r3=50k c3=0.45p`, for
Kvco about 228 MHz/V (doc/failures.md, loop, failure 2).

### 1.2 Devices

- MIM (cap_mim_m3_1): 2 fF/um2 on (w+0.15)(l+0.15); squares of at most
  30 um; C1 is 73 squares (m and mult, so the kit's mismatch scales with the
  whole area), C2 three, C3 one (from the `.param` lines).
- res_high_po: R = 345.83/(weff+0.1558) + 325 (l+0.247)/weff. R2 at
  w = 1 um (about 28 um long), the width of the bias block's R_R units, so
  that the poly's width bias cancels in R2/R_R (see open problems); R3 at
  w = 0.69 um (about 65 um long).
- c3x = 21 fF: what hangs on VCTRL outside the filter, the VCO's control
  input with its route (20.5-20.9 fF into its VCTRL pin over 0.55-1.25 V, a
  scratch ac run of bias and the VCO as it then stood, band 6, tt, not a
  project bench). The comparators sit on IN, not on VCTRL
  (circuits/pll.spice). The drawn C3 is c3 less c3x, the internal route
  (5 fF) and the gate's drain (2 fF).
- Precharge: one transmission gate each from VTAP to C1's top plate (N 20,
  P 80 um), IN (N 1, P 2 um) and VCTRL (N 0.42, P 0.84 um); nfet_01v8_lvt
  and pfet_01v8_lvt (P at its minimum L, 0.35 um). The PMOS halves sit in
  one n-well tied to VTAP, because the port list has no VDD.

### 1.3 Values as drawn

Measured from the pins (`benches/lpf.sp`, ac at 1 kHz and 100 MHz,
PRE = 0), in the seven runs of `make -C model filter-table` (run folders
build/run/cp-lpf-CORNER-TTEMP, schematic; the same figures are in
model/lpf_corners.csv, with 21 fF added to C3):

| corner, temperature | R2 kOhm | C1 pF | C2' pF | R3 kOhm | C3' pF | C1/C2' | C2'/(C3'+c3x) | R3-C3 pole MHz |
|---|---|---|---|---|---|---|---|---|
| tt, 27 C | 9.40 | 132.1 | 5.32 | 31.3 | 1.040 | 24.8 | 5.01 | 4.80 |
| tt, -40 C | 9.14 | 132.1 | 5.32 | 30.4 | 1.040 | 24.8 | 5.01 | 4.94 |
| tt, 125 C | 9.96 | 132.1 | 5.32 | 33.1 | 1.040 | 24.8 | 5.01 | 4.52 |
| ss, 125 C, 1.71 V | 11.21 | 148.2 | 5.97 | 37.1 | 1.169 | 24.8 | 5.02 | 3.60 |
| ss, -40 C, 1.71 V | 10.29 | 148.2 | 5.97 | 34.0 | 1.169 | 24.8 | 5.02 | 3.93 |
| ff, -40 C, 1.89 V | 7.88 | 116.8 | 4.71 | 26.3 | 0.919 | 24.8 | 5.01 | 6.44 |
| ff, 125 C, 1.89 V | 8.59 | 116.9 | 4.71 | 28.7 | 0.919 | 24.8 | 5.01 | 5.90 |

(C2', C3': with the nodes' routes, gate drains and resistor parasitics.
The last two columns are worked out here from the run's R3 and C3' with
c3x = 21 fF; the deck's own `c2_c3` and `f3_mhz` still add the first cut's
48 fF.) At tt the R3-C3 pole is 8.0 fc (fc = 0.6 MHz); at ss 125 C it
drops to 6.0 fc (R and C both high). The loop analysis takes each
corner's values from this bench (doc/notes/loop-analysis.md). Off-gate
leakage with VTAP left floating (same runs): <= 5.3 pA at -40 and 27 C,
0.46 nA into IN and 14 pA into VCTRL at 125 C, at every corner. These runs
date from 2026-12-21, after the filter took its drawn values.

## 2. wcomp

- Threshold ladder: res_high_po, 180 kOhm (10 uA while EN), taps
  VL +- 0.0056 VDD and VH +- 0.0056 VDD; each comparator's reference is
  switched by its own output between its two taps, so the hysteresis
  (0.0111 VDD, 20 mV at 1.8 V) is a resistor ratio. The EN switches'
  on-resistance (tt) is taken off the end segments.
- VH comparator: NMOS pair W 3 / L 2 (sigma 1.9 mV for the pair), load
  pfet_01v8_lvt W 4 / L 4, tail 4 uA, common-source second stage at 4 uA
  sized for no systematic offset, three inverters. VL comparator: pair
  pfet_01v8_lvt W 6 / L 4 with its well on the common source, load NMOS
  W 2 / L 8, same structure. Bias: IB (10 uA) into a diode of five W 2 / L 2
  units.
- Precharge ladder: 1.75 kOhm res_high_po (w 5.73 um, two in parallel),
  switched at both ends (N 100 um, P 300 um, their tt on-resistance taken
  off the end segments), taps PL, PM, PH onto VTAP through LVT transmission
  gates (N 20, P 100 um, well on VDD); select logic of minimum static gates
  (PRE.EN gates every tap; SEL1 SEL0 = 00 Vmid, 01 VL, 10 VH, 11 Vmid).
- Keeper: 250 kOhm res_high_po divider (7 uA while EN) whose tap is PH;
  with PRE = 0 the VH gate stays on, so VTAP and the idle ladder sit at
  ~0.68 VDD and the filter's off gates stay >= 0.5 V off.

`benches/wcomp.sp`: VCTRL ramps 0.45 -> 1.40 -> 0.45 V at 2 mV/us through
50 kOhm and 0.4 pF; thresholds are VCTRL at each output's 50% crossing
(ngspice's own crossings; at tt the four agree within 0.01 mV with
build/bin/meas edges on wcomp.dat and VCTRL read at those times).

| run | VH up / down V | hyst H mV | VL down / up V | hyst L mV | offset H / L mV | power uW (+IB) |
|---|---|---|---|---|---|---|
| tt | 1.2357 / 1.2127 | 23.0 | 0.5641 / 0.5884 | 24.3 | 0.20 / 0.21 | 62 (+18) |
| ss | 1.1740 / 1.1521 | 21.9 | 0.5367 / 0.5585 | 21.8 | 0.24 / 0.24 | 53 (+17) |
| ff | 1.2974 / 1.2733 | 24.0 | 0.5914 / 0.6173 | 26.0 | 0.21 / -0.24 | 73 (+19) |
| ss, -40 C | 1.1736 / 1.1521 | 21.4 | 0.5347 / 0.5589 | 24.2 | 0.12 / -0.30 | 52 (+17) |
| ff, 125 C, 1.71 V | 1.1741 / 1.1523 | 21.8 | 0.5377 / 0.5573 | 19.6 | 0.37 / 0.08 | 64 (+17) |

Offset = threshold centre less the centre of the ladder's own two taps;
each centre is within 0.45 mV of 0.32 / 0.68 VDD at every corner above.
The hysteresis is the ladder's 0.0111 VDD plus the comparator's delay on
the ramp (0.7-1.4 us at tt, read from wcomp.dat: 2-4 mV at 2 mV/us).

Mismatch, `SEED=1..60 benches/run benches/wcomp.sp tt` (60 samples): offset
H sigma 2.67 mV (worst -7.25 mV), offset L sigma 3.16 mV (worst +8.71 mV):
3 sigma 8.0 and 9.5 mV (limit 15; the estimate from the kit's coefficients
was 2.5 and 3.2 mV). With the ladder's own mismatch the threshold error is
sigma 2.92 (H) and 3.48 (L) mV, worst 10.1 mV. Hysteresis 22.2-23.7 (H) and
23.7-25.5 (L) mV over the samples. (The first 20 samples alone read sigma
2.87 and 3.69 mV; an earlier netlist's 20 read 2.2 and 2.2: 20 samples
pin sigma to no better than +-30%.)

EN low: outputs 0 and the block draws 2.9 nA at tt, 59 nA at ss, 1.2 uA at
ff 125 C 1.71 V (the kit's inverters' leakage there: ~93 nA each).

Capacitance into the VCTRL pin (`benches/wcomp.sp`, ac at 1 MHz): 13-17 fF
across the window's middle (0.8-0.95 V; tt, ss, ff), rising to 30 fF at
0.6 V and ~1.0 V and to 50-90 fF at and beyond VL and VH (the pairs'
gates conducting or, for the VL pair, accumulating). See open problems.

## 3. lpf + wcomp precharge (`benches/lpf_pre.sp`)

PRE high; SEL steps every 1 us: VH (from .ic at VH), VL (from VH), VH (from
VL), Vmid (from VH), VL (from Vmid), Vmid (from VL), VH (from Vmid); then PRE
falls with the filter at VH, rises for VL, falls again. Logic inputs through
kit inverters; IN loaded by the pump's off output (15 fF), VCTRL by the
VCO's input and route (33 fF), VTAP by the top level's route (15 fF).

Every figure in this section was measured with the first cut's values
(C1 65 pF, C2 2.6 pF, C3 0.45 pF), before the filter was resized (commit
9698b0f), and was not run again on the drawn values. For the drawn values
(C1 132 pF) doc/design_review.rst, R3, gives the worst node-to-VTAP error
0.5 us after a step as 0.17 mV (tt), 1.29 mV (ss), 0.011 mV (ff) and
1.44 mV (ss, -40 C), against 5 mV. The deck's C1 drift figures
(drift_top1_h_na, drift_top1_l_na) still multiply by the first cut's
65 pF, so on the drawn C1 they read half the current.

| run | worst node-VTAP 0.5 us after a step, mV | worst VTAP - fraction x VDD, mV | slowest settling to 5 mV, ns | ladder current, mA | step on release H / L, mV | C1 drift after release H / L, nA |
|---|---|---|---|---|---|---|
| tt | 0.003 | 0.02 | 181 | 1.07 | 1.64 / 0.32 | 4.0 / 6.5 |
| ss | 0.013 | 1.72 | 253 | 0.86 | 1.50 / 0.39 | 2.6 / 6.5 |
| ff | 0.007 | 2.38 | 128 | 1.35 | 2.02 / 0.33 | 3.8 / 4.8 |
| ss, -40 C | 0.025 | 1.09 | 260 | 0.93 | 0.45 / 0.13 | 8.9 / 8.3 |
| ff, 125 C, 1.71 V | 0.007 | 2.36 | 150 | 1.13 | 2.64 / 0.96 | 2.0 / 9.5 |
| tt, 125 C | 0.004 | 1.73 | 193 | 1.02 | 2.15 / 0.68 | 0.8 / 3.3 |
| tt, -40 C | 0.005 | 1.28 | 174 | 1.10 | 1.30 / 0.19 | 6.7 / 7.0 |

The step on release is the gates' charge (the same on all three nodes, so
it is common to VL and VH and leaves VH - VL alone); the drift is the
current into C1 over 0.85 us after release, leakage and the keeper's
recovery together (<= 10 nA: under 10 ps of static phase offset at 50 uA,
under 16 ps at the drawn 25 uA, an estimate).
Passives against transistors, by hand (the header's res/cap files swapped
in a scratch folder, not a project file; the same decks): ss transistors
with low res/cap at 125 C, 1.71 V: settling 167 ns, tap error 2.3 mV, drift
<= 5.6 nA; ff transistors with high res/cap at -40 C, 1.89 V: 201 ns,
2.0 mV, <= 6.0 nA. benches/wcomp.sp with ss transistors and low res/cap at
125 C, 1.71 V: offsets 0.25 / 0.22 mV, hysteresis 21.9 / 22.1 mV.

## 4. outbuf

### 4.1 Why the duty moved with the corner

The old buffer (four inverters, P/N 2.4, no loop) passed the VCO's tap
duty on within +0.2..+0.6 %. The tap itself set the duty: 47.7 % at tt,
45.9 % at ss, 49.0 % at ff, and 44.4-47.2 % over 20 mismatch samples at
ss. Each stage was read from the duty bench's deck (bias, VCO, old buffer,
1 pF, 800 MHz, 34 ns at 5 ps steps) with the ring's and the buffer's nodes
written out, circuits as committed at 7339a7a, duty at 8-34 ns; a node
that inverts is given in the ring node's sense (100 less its duty).

| point | tt | ss | ff |
|---|---|---|---|
| ring node na, swing, V | 0.064-1.654 | 0.085-1.564 | 0.053-1.729 |
| na's mid-swing (VDD/2), V | 0.859 (0.900) | 0.825 (0.855) | 0.891 (0.945) |
| na's 10-90 % rise / fall, ps | 421 / 348 | 421 / 334 | 408 / 353 |
| duty of na at its own mid-swing, % | 49.51 | 50.25 | 49.08 |
| tap's first inverter (P 2 / N 1 um), switching threshold (DC), V | 0.872 | 0.879 | 0.881 |
| after the tap's first inverter, % | 48.82 | 46.51 | 50.14 |
| OSC_O (after the second), % | 47.67 | 45.88 | 49.00 |
| OUT, old buffer, % | 48.02 | 46.11 | 49.61 |

The ring is balanced within 1 % at its own mid-swing. The skew comes from
the tap's first inverter: its threshold stays at 0.87-0.88 V at every
corner (temperature and process shifts of its two devices cancel), while
the ring's mid-swing follows VDD (0.48 VDD: 0.825 V at ss, 0.891 V at ff).
On a ring edge of about 3 mV/ps, 19 mV of threshold is 1 % of duty: the
tap cut the duty by 0.7 % at tt and 3.7 % at ss and added 1.1 % at ff. Its
second inverter took 0.6-1.2 % more. The same small inverter on the same
slow edge made the mismatch spread. A new P/N ratio in the tap or the
buffer moves all three corners together and so only trades ss against ff
(their spread is 3.5 %); the buffer corrects the duty instead, in a loop.

### 4.2 Circuit

- Stage 1 is the loop's actuator: P 1.6 um pull-up; pull-down N 4 um in
  series with a control device N 2 um (gate vc), and a floor N 0.42 / 0.3
  um in parallel, so n1 still falls with vc at VSS. vc up makes n1 fall
  sooner, so OUT's duty rises. At 50 % drive and vc swept 0-1.8 V (an
  open-loop scratch run of stage 1 with stages 2-4, not a project bench),
  OUT spans 41.4-56.9 % at tt, 35.8-59.8 % at ss, 44.5-55.6 % at ff,
  steepest at vc 0.9-1.1 V (20-32 %/V). Input ~8.8 fF (below).
- Stages 2-4 unchanged: N 3.4, 11.6, 40 um, P/N 2.4 (x3.4 taper; the last
  stage P 104 um).
- Sense: OUT through 15 kOhm into 80 fF (sa), then 25 kOhm into the pair's
  gate (sb). The RC sections pass no DC, so sb's mean is OUT's mean, which
  is VDD times the duty at VDD/2 when the two edges are alike.
- Reference: VDD/2 from two 100 kOhm res_high_po (8.5 uA), 40 fF.
- Integrator: a five-transistor OTA (nfet_01v8_lvt pair W 4 / L 1,
  pfet_01v8_lvt mirror W 3 / L 1, 20 uA tail from a 50 kOhm bias leg) into
  Ci = 160 fF on vc. The lvt pair keeps the tail node >= 0.4 V up; with a
  regular pair the tail sat at 0.18 V, the sense ripple modulated the tail
  current and the loop settled 0.5 % low at ff.
- Ripple on sb, peak to peak (outbuf.sp): 0.15 / 0.10 / 0.24 V at 800 MHz,
  0.48 / 0.31 / 0.73 V at 400 MHz (tt / ss / ff). The OTA is not linear
  over that: with sa at 40 fF the loop settled at 48.7 % at 400 MHz; 80 fF
  brings it to 49.7 %.
- Static draw (clock stopped, .op): 69 / 51 / 93 uW (tt / ss / ff).
- Settling: ~20 ns from the OTA's balance at 800 MHz; a large step (56 %
  drive at ss) rings for ~40 ns.

### 4.3 Bench (`benches/outbuf.sp`)

`benches/run benches/outbuf.sp CORNER [TEMP] [VDD]`. A pulse through two
kit inverters (N 1 / P 2.4 um) loaded like a ring tap (10 fF + 8 fF
route); 1 pF load; the loop's sense starts at VDD/2, vc from
the operating point. Four cases in one run (`alterparam`): 800 MHz at 50,
44 and 56 % pulse duty, 400 MHz at 50 %; 40 ns at 5 ps steps each.
build/bin/meas duty on outbufN.dat over 30-40 ns at VDD/2 (rise and fall,
power, vc, input charge from ngspice's own measurements).

| run | 800 MHz: IN -> OUT, % | 800, IN 44 %: OUT | 800, IN 56 %: OUT | 400 MHz: IN -> OUT | rise / fall at 1 pF, ps | power at 800 MHz, mW | input, fF |
|---|---|---|---|---|---|---|---|
| tt | 50.24 -> 50.41-50.44 | 50.05 | 50.51-50.62 | 50.13 -> 49.66-49.67 | 126 / 104 | 3.82 | 8.8 |
| ss | 51.13 -> 50.39-50.55 | 50.26 | 50.14-50.61 | 50.59 -> 49.78-49.81 | 148 / 139 | 3.47 | 7.9 |
| ff | 49.77 -> 50.42-50.43 | 49.61-49.64 | 50.64-50.68 | 49.89 -> 50.06 | 105 / 78 | 4.20 | 9.1 |
| ss, -40 C | 49.48 -> 50.24-50.36 | 50.04-50.10 | 50.29-50.53 | 49.75 -> 49.34-49.36 | 159 / 111 | 3.39 | 8.2 |
| ff, 125 C, 1.71 V | 50.42 -> 50.32-50.34 | 49.93-49.94 | 50.52-50.57 | 50.22 -> 49.42-49.47 | 128 / 130 | 3.53 | 8.9 |

(The IN 44 % and 56 % drives read 43.5-45.2 % and 55.5-57.0 % at IN; the
56 % case at ss and the crossings still rings at 40 ns, hence the ranges.)

## 5. duty (sign-off command, `benches/duty.sh`)

bias + VCO + outbuf + 1 pF on transistors (schematic), at 800 MHz.

- Deck: bias and VCO enabled (EN through kit inverters). VCTRL from a
  source through 50 kOhm and 0.4 pF; band code as DC levels through
  1 kOhm; OSC_D loaded by 2.5 fF (presc45's first clock inverter) and 8 fF
  of route, OSC_O by 8 fF of route. A VCO with the pump reference port IRP
  (40 ports) gets a kit NMOS diode on IRP (W 0.42 / L 1, four fingers),
  like the pump's IR input; the port count is read from the netlist.
- Start (section 5.1): the ring starts mid-cycle. `.ic` holds the
  switching nodes at a minimum of na (ring, starved rails, taps, buffer
  chain, sense, the loop's vc and the off units' plates); .op solves
  every DC node (bias, V-to-I, starving lines) at the run's own VCTRL.
  `.nodeset` gives the kit resistors' inner nodes (`rb`) at the corner.
- Runs: a frequency probe of 3.5 ns (f over 1-3.5 ns, two cycles), then
  full runs of 18 ns: 8 ns of settling and a read window of 10 ns (seven
  cycles), trap, 20 ps steps at most (62 a cycle). Every run after the
  first starts from the one before at its last minimum of na (its
  `state.dat`), so the duty loop goes on settling across runs. The probe
  runs where the table's point is not the corner's own (a seed, a
  temperature or supply, `DUTY_POINT` or `RC`); the nominal corners go
  straight to the full run.
- Frequency: the probe's error is kept when within 0.25 %, else VCTRL is
  corrected by the gain (then by the secant of two runs in one band); where
  VCTRL would leave 0.34-0.66 VDD, the band moves by the number of 3.75 %
  steps between the band's mid-window frequency and 800 MHz. A full run more
  than 1 % off 800 MHz is corrected the same way; four runs at most.
- Figures from build/bin/meas over the read window at VDD/2 of the run's
  supply: duty_min_pct, duty_max_pct, duty_pct, tap_duty_pct (OSC_O),
  f_mhz, loop_vc_v, runs, wall_s, cpu_s (CPU of the ngspice runs, user +
  sys, from bash `times`). It fails when the duty's mean moves by more
  than 0.1 % between the window's halves in two full runs (the second goes
  on from the first), with fewer than 6 cycles, or with no minimum of na
  to go on from.
- Tables in duty.sh: `point_C` (band, VCTRL/VDD, gain d ln f / d
  (VCTRL/VDD), the loop's vc), `state_C` (switching nodes; plates by bank
  at units 1, 8 and 31, graded between) and `guess_C` (resistor inner
  nodes), from the runs of section 5.1. tt's gain is 1.80: the old 1.21
  overshot every mismatch correction at tt (775.8 MHz went to 812.2 MHz),
  so 8 of 20 samples took a third run in the last clean-clone CI.
- The tables again for the VCO's current chain (VCO: design notes): the
  point from `bash benches/vco_gain.sh` (the band nearest 800 MHz, its
  VCTRL at 800 MHz and the slope d ln f / d (VCTRL/VDD) over 0.41-0.50:
  tt band 9, 0.496, 1.93; ss band 1, 0.499, 1.66; ff band 18, 0.500, 2.13);
  one `DUTY_POINT=... bash benches/duty.sh C` from the old state
  (build/run/duty-new-C, 2-3 runs, 50.28 / 50.26 / 50.40 %); the state
  from its last run's state.dat at the last minimum of na, the plates at
  units 1, 8 and 31 (an on unit takes the nearest off unit above it); the
  loop's vc from its loop_vc_v; the guess from an operating point of that
  run's deck (the VCO's rb nodes; the bias's and outbuf's kept). Then
  `bash benches/duty.sh C` (build/run/duty-C): one run each, 50.35 %
  (tt), 50.34 % (ss), 50.47 % (ff), 6 s of CPU.

### 5.1 Start-up and the run's length

Cold start (the old bench: ring held at na = 0, the loop's sense at VDD/2,
34 ns, read over 24-34 ns), tt, per-cycle figures of the waveform
(`bash benches/duty.sh tt` as of 5c55a0d):

| t, ns | 3.2 | 6.6 | 10.1 | 13.7 | 17.4 | 21.1 | 24.8 | 32.2 |
|---|---|---|---|---|---|---|---|---|
| f, MHz | 902 | 857 | 834 | 822 | 815 | 811 | 808 | 806 |
| vc, V | 1.161 | 1.148 | 1.125 | 1.104 | 1.090 | 1.083 | 1.080 | 1.080 |

The ring's start steps the starved rails (qa-qc from 0 to ~0.14 V, pa-pc
from the rail to ~1.59 V), and the N starvers' gate (~1.5 pF, an estimate) couples the
step onto vbn: +30 mV, which its diode returns in ~6 ns; vbp moves the
other way. The ring runs 12 % fast and settles over 30 ns; the loop's vc
takes the start (OUT low for 0.75 ns pulls sa down by 0.35 V) as a +0.08 V
step. The run read a frequency still 0.2 % above its end.

A run started from a snapshot of all non-internal nodes at 17.85 ns went on
at 812.6 MHz, seamless. With only the switching nodes from the snapshot and
the DC nodes from .op it ran at 805.4 MHz from its first cycle (805.2-805.6
over 6 ns): .op gives the starving lines within 2 mV of their running
level, and the kick is gone. With the plates left to .op (0 V) the ring
started at 970 MHz and took 5 ns.

The op's cost: Newton from zero fails on the kit resistors' inner nodes
and gmin stepping takes ~720 iterations (6-7 s with the warm `.ic`, 2 s
cold). With `.nodeset` of the 47 `rb` nodes it converges in 8 (a 1 ns run
2.1 s of CPU against 9.1 s); neither the bias block's 24 nor the other 23
alone do. At ff Newton still fails and the op takes gmin stepping.

Time step: 40 ps steps cost 18.2 CPU-s against 23.9 over 34 ns (the
truncation error sets most steps at the edges) and moved the per-cycle
duty by up to 0.2 %; the bench keeps 20 ps.

A restart leaves a small step: the plates' mean drifts on over ~10 ns
(ff: 0.614 to 0.598 V over 9 ns), and a run that goes on from the one
before starts 0.2-0.6 % off the frequency the other ended at, which the
probe's reading carries (ss probes read ~0.4 % low). The full runs land at
793-804 MHz, inside 1 %.

### 5.2 Results

Before (the old bench as of 5c55a0d, `bash benches/duty.sh C` and `SEED=n
bash benches/duty.sh C`) and after (`bash benches/duty.sh C`, same
commands), 2026-12-21, on a machine with 3-5 other runs. Duty in %:

| run | duty min / max / mean, before | after | f, MHz, before; after | runs, before; after | CPU, s, before; after |
|---|---|---|---|---|---|
| tt | 50.25 / 50.34 / 50.29 | 50.25 / 50.36 / 50.31 | 807.0; 798.7 | 1; 1 | 23.9; 8.9 |
| ss | 50.23 / 50.29 / 50.26 | 50.21 / 50.28 / 50.24 | 801.1; 798.0 | 1; 1 | 23.6; 8.9 |
| ff | 50.33 / 50.39 / 50.37 | 50.33 / 50.40 / 50.37 | 800.8; 793.3 | 1; 1 | 27.5; 13.2 |
| tt, seed 1 | 50.43 / 50.53 / 50.47 | 50.44 / 50.46 / 50.45 | 800.2; 801.1 | 3; 2 | 66.4; 12.5 |
| tt, seed 2 | 49.96 / 49.99 / 49.97 | 49.92 / 50.00 / 49.95 | 800.2; 801.7 | 3; 2 | 62.2; 13.3 |
| tt, seed 3 | 50.15 / 50.22 / 50.19 | 50.11 / 50.17 / 50.13 | 805.0; 803.2 | 1; 2 | 24.1; 13.7 |
| tt, seed 4 | 50.00 / 50.04 / 50.02 | 49.98 / 50.04 / 50.01 | 800.3; 800.6 | 3; 2 | 70.9; 12.6 |
| ss, seed 1 | 50.43 / 50.50 / 50.46 | 50.39 / 50.49 / 50.43 | 800.0; 802.2 | 2; 2 | 42.3; 13.5 |
| ss, seed 2 | 49.93 / 49.98 / 49.95 | 49.86 / 49.89 / 49.87 | 799.6; 802.6 | 2; 3 | 42.7; 22.0 |
| ss, seed 3 | 50.12 / 50.14 / 50.13 | 50.06 / 50.09 / 50.07 | 800.2; 804.2 | 1; 3 | 21.5; 23.6 |
| ss, seed 4 | 49.95 / 50.02 / 49.98 | 49.88 / 49.97 / 49.92 | 799.6; 801.9 | 2; 2 | 41.4; 16.1 |

Every figure moves by 0.1 % or less; the ss samples read 0.03-0.09 %
lower, from a loop settled longer (their base runs read 24-34 ns after
the cold start, the new ones after up to 40 ns of warm running).

Sign-off set, `signoff sim signoff/climb.toml duty --corner C --samples 20
-j 3 --out build/signoff-dutyx-C` (tt, ss; ff with `--samples 0`),
2026-12-21, three of these calls and 3-5 other runs on the machine:

| run | f, MHz | duty min-max, % | runs (calls with 1 / 2 / 3) | CPU, s |
|---|---|---|---|---|
| tt | 798.8 | 50.25-50.36 | 1 | 14.3 |
| ss | 798.0 | 50.21-50.28 | 1 | 13.5 |
| ff | 793.3 | 50.33-50.40 | 1 | 19.6 |
| tt, 20 samples | 799.7-804.9 | 49.73-51.13 | 41 (0 / 19 / 1) | 409.4 |
| ss, 20 samples | 801.5-805.9 | 49.65-51.07 | 48 (0 / 12 / 8) | 490.0 |

43 calls, 92 ngspice runs, 946.9 CPU-s (the last clean-clone CI: 1583-1784
CPU-s in 76 runs). The same decks by hand cost 0.6-0.7 of that (tt 8.9 s
against 14.3 s; the sign-off header alone adds ~0.8 s a run), and the 11
calls by hand above sum to 158.6 s, which scales to ~670 s for the 43. The
bench's share of the CI, 700 CPU-s on an idle machine, is not shown met:
no idle machine was at hand, and the sign-off's figure is over it. Most
of the rest is in the ss samples' third run (8 of 20 still moving by
more than 0.1 % after 8 ns).

Duty-reference fault (tests/faults/duty_ref.patch, XRr2 l = 80, applied to
a copy of circuits/, benches/ and build/bin, `bash benches/duty.sh tt`):
duty_min_pct 43.39 % (43.4 % before; the row is at least 45 %), 800.4 MHz,
two runs, 21.0 CPU-s. At ss the faulty loop (vc 0.84 V against the
table's 1.11 V) was still moving by 0.15 % in its second full run, and the
bench, then allowed one run more, stopped with no figure; the sign-off
counts a fault caught only by a figure past its limit. The bench now goes
on from the last cycle up to four runs more while the duty moves. Run
again on the patched copy (build/run/lead-dutyf, schematic): tt 43.39 %
(2 runs, 24.4 CPU-s), ss 43.38 % (3 runs, 35.2 CPU-s), ff 44.02 % (1 run,
19.3 CPU-s).

Crossing by hand, `RC=high bash benches/duty.sh ff 125 1.71`:
50.22-50.23 % (mean 50.23 %), tap 46.1 %, band 2 at 0.560 VDD,
802.3 MHz, four runs (probe at band 16: 478.8 MHz; band 2: 708.9, 844.5,
802.3 MHz), 32.3 CPU-s.

## 6. Design failures

1. VH comparator, first cut with a regular PMOS mirror load (W 2 / L 4):
   -16 mV systematic offset at tt (benches/wcomp.sp). Cause: a long regular
   PMOS needs 1.0-1.4 V of Vsg at 2 uA, which left the NMOS pair < 0.2 V of
   Vds at VH (~0 at ff). Fix: pfet_01v8_lvt load (0.75 V), >= 0.4 V of
   headroom; offset 0.2 mV. The VL pair likewise went to LVT: a regular PMOS
   pair at VL leaves its tail no room at ss, -40 C, 1.71 V.
2. wcomp, first netlist: the XNOR's internal nets were named x1, x2 like
   the comparators' output nodes, which shorted them: ABOVE and BELOW both
   high at VCTRL = 0.9 V. Fix: the logic nets renamed (xa, xb).
3. Precharge gates of regular devices: at ss, -40 C, 1.71 V both halves are
   nearly off around Vmid (a 20/80 um gate read 2.4 kOhm at 0.9 V, the
   mux's 5.5 kOhm): 22 mV left after 0.5 us, VTAP 74 mV off
   (benches/lpf_pre.sp ss -40). Fix: LVT gates (<= 155 / 195 ohm there);
   260 ns now.
4. VTAP left floating with PRE = 0: at ff, 125 C, 1.71 V the idle ladder's
   switches leaked it up to VDD, the filter's LVT PMOS gates saw no gate
   drive and leaked ~1 uA into C1 (a 10 mV step after release, and a
   spur-sized pump correction in the loop). A 1 MOhm keeper still let VTAP
   rise to 1.41 V (73 nA). Fix: 250 kOhm keeper on PH, VH gate on with
   PRE = 0: <= 10 nA.
5. outbuf, first stage N 0.5 / P 1.2 um (~2 fF): duty sigma 0.65% over 20
   samples (the kit's Vth mismatch grows steeply under 1 um). Fix: N 1 /
   P 2.4 um (4.2 fF): sigma 0.35% with the driver, 0.28% the buffer's own.
6. Multi-finger devices written with m= alone: the kit scales mismatch by
   its mult parameter, so each finger had the sigma of one finger, fully
   correlated. Fix: m=n mult=n everywhere.
7. Duty 46.0 % at ss and 44.2-47.4 % over 20 samples there, with the
   buffer a plain inverter chain. Cause: the VCO tap's first inverter
   slices the slow ring edge (~3 mV/ps) at 0.87-0.88 V at every corner,
   while the ring's mid-swing follows VDD (0.825 V at ss, 0.891 V at ff);
   19 mV is 1 % of duty. Fix: a duty loop in outbuf (OUT averaged, an OTA
   against VDD/2, a skew actuator in stage 1): 49.5-50.7 % at tt, ss and
   ff, nominal and 20 samples (outbuf, above).
8. First duty loop, sense of two equal sections (35 kOhm, 20 fF) into the
   pair's ~45 fF gate: interacting sections put the slow pole near
   0.3 Grad/s and the loop rang for over 30 ns. Fix: 15 kOhm into the
   section's capacitor, 25 kOhm into a 4 um pair.
9. Regular nfet pair in the OTA: its tail sat at 0.18 V, the sense ripple
   modulated the tail current and the loop settled at 49.4 % at ff. Fix:
   nfet_01v8_lvt pair, tail >= 0.4 V: 49.9 %.
10. Sense capacitor 40 fF: 0.8 V p-p of ripple on the pair at 400 MHz,
    which the OTA rectified; the loop settled at 48.7 % (tt). Fix: 80 fF:
    49.7 %.
11. Duty bench, loop started from its operating point: the OTA's offset
    under mismatch put vc at a rail in the .op, and 4 of 20 samples at ss
    were still moving by 0.15-0.2 % at 30 ns. Fix: vc held at the corner's
    table level in the .op (the run before's level in a second run), and
    the window moved to 24-34 ns.
12. Duty bench, ring kicked from a held state: the ring's start stepped
    the starved rails, the step coupled onto the starving lines (vbn
    +30 mV), and the ring ran 12 % fast, settling over 30 ns; the loop's
    vc took a +0.08 V step. Runs of 34 ns, 22 CPU-s each, 1583-1784 CPU-s
    over the 43 sign-off calls. Fix: the switching nodes held at a
    settled ring's values, DC nodes from .op, `.nodeset` on the kit
    resistors' inner nodes, later runs going on from the one before
    (section 5.1).

## 7. Open problems

- The comparators load their input with 13-17 fF inside the window but
  30-90 fF near and beyond its edges. The offset limit (15 mV, 3 sigma)
  sets the pairs' gate area: the PMOS (LVT, VL side) pair alone is 24 um2.
  Smaller pairs would trade offset for capacitance. The top level now puts
  wcomp's VCTRL pin on the filter's IN node (circuits/pll.spice): the same
  DC voltage, as R3 carries no DC current; C2 is 5.3 pF, so 90 fF is 1.7%,
  and the pump's ripple on IN is far faster than the comparators.
- duty: the tables in duty.sh (point, state, guess) are for the circuits
  with the VCO's current chain (section 5); a stale table costs runs, not figures, as
  the probe and the settling check still hold. The `.ic` and `.nodeset`
  name internal nodes (xvco.na, the plates xvco.xba.b8, the kit
  resistors' rb), which need their labels once the blocks are drawn.
  Newton still fails on the op at ff (gmin stepping, ~4 s a run).
- outbuf at 400 MHz settles at 49.3-50.1 % (outbuf.sp): the OTA still
  rectifies part of the larger ripple. No row asks for duty there.
- outbuf's loop rings for ~40 ns after a large step (56 % drive from the
  OTA's balance at ss); small steps settle in ~20 ns.
- The loop's vc is a high-impedance node of ~165 fF: its coupling to the
  1 pF net's route wants a shield once drawn.
- c3x = 21 fF rests on a scratch ac run of the VCO as it then stood
  (20.5-20.9 fF, section 1.2), not a project bench. It wants checking
  against the revised VCO's input once its notes give it.
- R2 was set at w = 1 um to match the bias block's R_R; 1 um is not one
  of the kit's drawn widths for res_high_po (0.35, 0.69, 1.41, 2.85 and
  5.73 um), and the loop gain is the ratio R2/Rd (doc/design.md, section
  1) with Rd at w 1.41 um. R2 is now w 1.41 um too (its length from the
  same formula, about 40 um), so the poly's width bias cancels in R2/Rd.
- The precharge ladder carries ~0.09 mA per um of res_high_po width
  (1.35 mA at ff); the kit's current-density rule for it was not checked.
- The precharge levels move by the gates' charge on release (0.1-2.6 mV,
  the same on the three nodes).
- No plots: the machine has neither matplotlib nor gnuplot.

## 8. Interface

- lpf: ports unchanged (VSS IN VCTRL PRE PREB VTAP). Because there is no
  VDD pin, its PMOS wells are on VTAP and wcomp must hold VTAP while
  PRE = 0 (it does, at ~0.68 VDD); a VDD pin on lpf would let the wells sit
  on VDD instead.
- wcomp: ports unchanged. With PRE = 0 (EN = 1) VTAP is driven through
  ~55 kOhm to ~0.68 VDD, not left open.
- outbuf: ports unchanged (VDD VSS IN OUT). Its input is now 7.9-9.1 fF
  (8.8 fF at tt; 4.2 fF before the loop), presc45's clock input ~2.5 fF;
  the VCO's tap loads in benches/vco.sh and vco_tt.sp (outbuf's old first
  stage, N 1 / P 2.4 um) no longer match it. The loop draws 51-93 uW with
  the clock stopped.
- Kit devices beyond the four named in doc/blocks.md: nfet_01v8_lvt and
  pfet_01v8_lvt (precharge gates; the comparators' VL pair and VH load).
