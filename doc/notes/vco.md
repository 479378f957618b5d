# VCO: design notes

Block: `circuits/vco.spice` (`vco VDD VSS EN VCTRL IR IB T1..T31 OSC_O OSC_D`,
ports and levels as in doc/blocks.md). Benches: `benches/vco.sh` (sign-off
tuning bench, and its `drift` mode), `benches/vco_tt.sp` (design bench: EN
start-up, one band, power). Plot: `doc/plots/vco_tuning.png` from
`tools/plot_vco_tuning.py`. Every figure below is from the schematic (kit
devices, junction areas, estimated wire loads Cw*); none is from a layout.

## What it is

- Ring: three current-starved inverters. P starvers pfet_01v8_lvt W 96 / L 0.7
  (twice the lvt's Lmin of 0.35), N starvers nfet_01v8 W 64 / L 0.6;
  inverters pfet_01v8_lvt 48 / 0.35 and nfet_01v8_lvt 32 / 0.15. The lvt
  inverters start each edge early at 1.71 V (design failures 5, 6).
- Starving current: mirrored 1:20 (both sides) from I_sum = I_fix + I_ctrl.
  - I_fix: IR (20 uA from bias's V/R reference) into diode MD (4/2), a
    1.2 MOhm res_high_po (12 x 100 k) and 3.9 pF MIM filter, then MF (4.1/2):
    20.5 uA, ~28 % of I_sum at Vmid. Filter corner computed from the model's
    sheet values: 34 kHz at tt, 46 kHz at ff/-40 C (<= 50 kHz); time constant
    4.7 us at tt (not simulated: the benches start from the operating point).
  - I_ctrl = VCTRL / Rd, Rd = 4 x 4.28 k res_high_po (17.1 k). A folded-cascode
    OTA with a native NMOS pair (nfet_03v3_nvt 20 / 0.9, 10 uA tail from IB)
    forces VCTRL onto node x above Rd through M1 (pfet_01v8_lvt 24 / 1, 2 k
    degeneration); M1b copies the current, MNc/MNc2 fold it onto the sum.
    Cc ~1 pF at the OTA output.
  - The sum is a PMOS diode (lvt 4.8 / 0.7) at vbp; MPS2 copies it into the
    NMOS diode (3.2 / 0.6) at vbn. No decoupling on vbp/vbn (failure 7).
- Bank: three identical banks, one per ring node, 31 MIM units each, 9.6 to
  30.5 fF, geometric, fitted (twice) to the measured band steps at tt, Vmid,
  so that every step is ~3.75 % at tt. Each unit's MIM goes to VSS through an
  NMOS switch of 0.1 um per fF. Off, the lower plate floats (~11 % of the unit
  remains). Every unit is at least the MIM's 2 x 2 um minimum (9.2 fF): a
  43 fF fixed MIM per node raises the band-0 node capacitance so that the
  smallest unit is a 3.7 % step; no unit falls below the minimum.
- Taps: OSC_O from na, OSC_D from nb, two inverters each (2/1 then 6/3 um);
  nc drives an identical dummy tap, so every ring node carries one tap.
- EN low: vbp to VDD, vbn to VSS, the sums and the OTA's branches cut, ring
  held at na = 0, nb = 1, nc = 0. IR and IB stay diode loads of bias's
  outputs (bias's EN stops them), so the 34 kHz filter stays charged.
- Wire loads: ring nodes 23 fF each (150 um across the bank), bias lines
  15 fF, taps 15 fF (and the dummy), VCTRL 8 fF.

Kit devices outside the four standard ones, with their reason:
nfet_03v3_nvt (the V-to-I must work from 0.32 VDD at ss/-40 C/1.71 V: R6),
pfet_01v8_lvt and nfet_01v8_lvt (headroom of the starved stack at 1.71 V,
failures 2 and 6).

## Measured figures (schematic)

### Tuning, benches/vco.sh (bias + VCO + tap loads, 96 points, meas)

Loads: each tap drives kit inverters equal to outbuf's first two stages
(N 1 / P 2.4, then N 3.4 / P 8.2): outbuf's real input; presc45's clock input
is lighter (~2.5 fF), so OSC_D is loaded a little more than it will be.

| run | f_low MHz | f_high MHz | overlap_min % | step_max % | span_min % | band_800 | Kvco VL..Vmid / chord / Vmid..VH MHz/V | window dev % | Kvco/f spread % | ngspice s |
|---|---|---|---|---|---|---|---|---|---|---|
| tt 27 C | 251.5 | 1233.4 | 50.0 | 3.78 | 55.3 | 7 | 578 / 543 / 509 | 7.8 | 4.4 | 506 |
| tt -40 C | 264.7 | 1339.2 | 48.1 | 3.93 | 53.7 | 9 | 567 / 538 / 508 | 7.2 | 5.8 | 568 |
| tt 125 C | 229.9 | 1099.0 | 52.4 | 3.71 | 57.5 | 4 | 590 / 548 / 507 | 8.5 | 2.7 | 508 |
| ss -40 C | 196.5 | 1055.4 | 41.1 | **4.45** | 47.1 | 3 | 530 / 497 / 465 | 7.2 | 8.5 | 483 |
| ss 125 C | 177.8 | 893.9 | 43.7 | **4.07** | 49.2 | 0 | 525 / 479 / 433 | 9.6 | 5.9 | 394 |
| ff -40 C | 353.2 | 1671.3 | 59.3 | 3.65 | 64.5 | 16 | 599 / 577 / 555 | 6.0 | 1.6 | 683 |
| ff 125 C | 303.2 | 1397.5 | 58.7 | 3.57 | 64.2 | 11 | 614 / 586 / 559 | 6.9 | 2.6 | 500 |

Runs: `bash benches/vco.sh CORNER TEMP` (ss at 1.71 V with high res/cap, ff
at 1.89 V with low res/cap; folders build/run/vco-CORNER[-TTEMP]); the six
temperature ends ran two at a time while other helpers' simulations shared
the machine, so the times are high.

- Sign-off rows at all six points: f_low <= 400 (worst 353.2, ff -40 C),
  f_high >= 800 (worst 893.9, ss 125 C), overlap >= 3 % (worst 41.1 %). Met.
- Reach with 10 % headroom (band 31 at VL <= 360, band 0 at VH >= 880): met,
  but thinly: 353.2 (ff -40 C) and 893.9 (ss 125 C).
- Steps: 3.6-3.9 % at tt, but over 4 % at ss (open problem 1).
- Kvco within +-15 % of its window mean (the chord) in every band at every
  point: worst 9.6 % (ss 125 C, band 0). Linear (no dead end at VL: R6).
- Band 0 / band 31 at Vmid, tt 27 C: 1030.8 / 329.2 MHz (targets ~1000/~330).
- Band 0 and 31 (VL / Vmid / VH, MHz), from the same runs:

| run | band 0 | band 31 | band 16 Vmid |
|---|---|---|---|
| tt 27 | 794.1 / 1030.8 / 1233.4 | 251.5 / 329.2 / 400.0 | 572.8 |
| tt -40 | 871.4 / 1122.2 / 1339.2 | 264.7 / 346.2 / 421.5 | 609.9 |
| tt 125 | 697.6 / 915.4 / 1099.0 | 229.9 / 301.4 / 365.5 | 518.4 |
| ss -40 | 717.5 / 898.6 / 1055.4 | 196.5 / 252.9 / 304.5 | 458.2 |
| ss 125 | 599.1 / 760.7 / 893.9 | 177.8 / 229.1 / 273.9 | 405.9 |
| ff -40 | 1015.7 / 1363.0 / 1671.3 | 353.2 / 471.7 / 583.1 | 799.4 |
| ff 125 | 831.8 / 1134.3 / 1397.5 | 303.2 / 404.3 / 498.0 | 676.2 |

### For the loop (tt 27 C, benches/vco.sh tt)

- Band nearest 800 MHz: band 7, f = 610.3 / 797.4 / 962.3 MHz at VL / Vmid /
  VH. 800 MHz at VCTRL = 0.905 V (0.503 VDD), by a parabola through the three
  points.
- Kvco at Vmid: 543 MHz/V (parabola's slope; the chord VL..VH is also 543).
  Kvco/f = 0.68 /V. The gain count over W = 256: dC = 256 (f(VH) - f(VL)) /
  800 MHz = 113 counts (the architecture assumed 50-60).
- Operating point nearest 800 MHz at each corner's own temperature
  (band, VCTRL/VDD, Kvco there), for benches/duty.sh:
  tt 27 C: `7 0.5027 5.42e8`; ss 125 C: `0 0.5493 4.54e8` (800 MHz is in
  band 0 there); ff -40 C: `16 0.5006 5.76e8`. At the other ends: tt -40 C
  band 9 (0.505 VDD, 536 MHz/V), tt 125 C band 4 (0.505, 546), ss -40 C band 3
  (0.513, 493), ff 125 C band 11 (0.502, 586).
- Bandwidth of the control path: a 50 mV VCTRL step (tt, scratch deck with
  the step on VCTRL through 100 Ohm) moves node x after ~3 ns, 10-90 % in
  ~6 ns, overshoot ~10 % (tt), 6.6 % (ss 125 C); ~40 MHz. The bias lines add
  poles near 40 MHz (vbn recovers in ~5 ns).
- VCTRL's load: 21 fF at 1 MHz (AC, tt, EN high, scratch deck), of which 8 fF
  is the block's route estimate. The native gate is the rest.

### Temperature drift (R4): `bash benches/vco.sh drift`

Band 16, Vmid, tt: 609.7 MHz (-40 C), 572.6 (27 C), 518.0 (125 C):
drift_pct = 8.13 (half the spread over the centre; <= 10). Band 31 from the
tuning runs: 346.2 / 301.4 MHz, +-6.9 %. Band 0: 1122.2 / 915.4 MHz,
**+-10.2 %**, just over (open problem 4).

### Design bench: `benches/run benches/vco_tt.sp tt` (band 8, Vmid)

i_en_low_ua = 0.004 (EN low: leakage only); t_start_ns = 16.6 (EN to the first
OSC_O edge); t_vi_ns = 110 (EN to node x within 1 % of VCTRL: the OTA starts
from off and slews its ~1.4 pF output node); f_mhz = 770.6; i_vco_ma = 2.21,
p_vco_mw = 3.97 (ring, V-to-I, mirrors and the taps with their loads at
770 MHz); vx_err_mv = 0.8. A scratch copy of that deck with the taps on their
own supply (not kept) read 0.163 mA for the three taps (0.29 mW) and
2.045 mA (3.68 mW) for the rest: the VCO is within its 4 mW, the taps well
within ~1 mW.

### Sign-off path

`signoff sim signoff/climb.toml vco --corner tt` ran the bench with
sign-off's header and netlist (which carries vco_bank) at tt -40 C and
tt 125 C, both at once, in 9.0 minutes: the same figures as the runs by hand
to every printed digit (f_low 264.71 / 229.94, f_high 1339.2 / 1099,
overlap 48.148 / 52.372); rows range_low, range_high and band_overlap "met
on the schematic" there (not a sign-off run).

## Design failures (cause, fix)

1. V-to-I input pair dead in part of the window. Cause: at ss/-40 C a DC
   sweep (W/L 4/1, 2 uA) read VGS 0.68 V (nfet_01v8), VSG 1.21 V
   (pfet_01v8), 0.57 / 0.76 V for the lvt pair: no 1.8 V pair covers
   0.55..1.16 V at 1.71 V. Fix: native NMOS pair (VGS 0.14 V at 5 uA,
   0.27 V with 0.9 V of source bias, ss/-40 C) in a folded cascode.
2. First ring ran at 210 MHz on 0.6 mA at band 0. Cause: pfet_01v8 starvers at
   L 0.3 have |Vth| ~1.1-1.25 V; vbp sat at 0.2-0.4 V, the bias sinks left
   saturation and the bias line was pumped by the starvers. Fix:
   pfet_01v8_lvt starvers (vbp ~0.7-0.8 V).
3. Frequency did not follow VCTRL; a current balance at vbp missed 76 uA.
   Cause: a mirror node was named nc, the same as ring node nc, shorting the
   ring into the bias line. Fix: renamed (ncs); nodes named per function.
4. Bands 1-3 stepped 7-11 %. Cause (bench): the source node of T1 was named
   t10, which is the T10 line. Fix: source nodes t{k}s.
5. Span only 14-19 % at ss 125 C, band 0: f ~ I^0.5-0.7. Cause: the inverters
   (pfet_01v8 40/0.15, nfet 16/0.15), not the starvers, limited the edges at
   1 GHz. Fix: larger inverters, longer starvers, then lvt inverters.
6. Band 0 at VH missed 880 MHz at ss/-40 C (871 MHz); f went as VDD^1.3 (957 /
   1026 / 1088 MHz at 1.71 / 1.8 / 1.89 V, tt, band 0, Vmid). Cause: the
   pfet_01v8 inverter starts the rising edge only ~1 V below VDD. Fix:
   pfet_01v8_lvt (L 0.35) and nfet_01v8_lvt inverters: 1039 / 1068 / 1087 MHz
   on that version; tt -40/125 C then went from +5 % to -17 % over the range
   (open problem 4).
7. f settled slowly after the start: 4 % high 5-10 ns after the kick, 0.3 %
   at 100 ns. Cause: 1.5 pF decoupling on vbp and vbn and a 35 uA vbn diode.
   Fix: decoupling removed (ripple ~15 mV p-p), vbn diode at I_sum (1:20);
   now within 0.2 % by 15 ns (0.15 % in the 12 ns..end window the bench uses).
8. Reach margins shrank when the real bias replaced the design loop's ideal
   20 uA IR (ss 125 C band 0 VH 928 -> 894 MHz). Cause: IR = VDD/2/R_R moves
   with the corner's resistors, as I_ctrl does. Fix: none needed for the rows;
   the margins are reported as they are.

## Open problems

1. Steps over 4 % at ss: 4.45 % (ss -40 C, band 0, falling to 3.98 % at
   band 30) and 4.07 % (ss 125 C). The ring's own capacitance (gates,
   junctions, and the crowbar charge, which shrinks when cold and slow) is a
   larger share at band 0 and moves with corner and temperature; the MIM
   units move with the cap corner. The model should take the step at each
   corner from the bench (kick 0.5 (df/f) fref / fn: ~90 deg at 4.45 %,
   under 120). A MIM-heavier node (more fixed MIM, smaller devices) would
   even the steps at more power.
2. Thin reach margins: 893.9 MHz (880) at ss 125 C and 353.2 (360) at
   ff -40 C. The corner spread of f at a fixed code is ~1.8x (ss 125 C to
   ff -40 C at band 31): resistors (V/R currents) and MIM both move f.
3. Extraction: an extracted ring runs at 0.45-0.8 of its schematic (the
   project's known facts). With 11.7 % margin on range_high at ss 125 C, the
   extracted VCO will miss 800 MHz unless the layout is budgeted for it
   (more current, less fixed MIM) and the bank regraded on the extraction.
4. Temperature drift at a fixed code: +-8.1 % at band 16, but +-10.2 % at
   band 0 (tt). The lvt inverters' crowbar charge grows hot and the
   res_high_po's +0.05 %/K lowers the currents hot. A small share of IB
   (beta multiplier, rising hot) in I_sum would flatten it; not tried.
5. Off-state bank units float: the lower plates' DC level is set by the
   start-up (the first negative swings through the switch), so f depends on
   history by ~1 % (a gentler start kick read 1020 instead of 1029 MHz at
   band 0, tt, scratch runs). The bench always starts as EN does (na = 0).
6. Start-up: first edge 16.6 ns after EN, the V-to-I settled at 110 ns (OTA
   slewing); the fixed current's filter (tau 4.7 us at tt, computed) settles
   ~25 us after bias starts, since IR feeds it whenever bias runs.
7. Power: 3.68 mW at 770 MHz (tt), 8 % under budget.
8. Prescaler speed (R11): band 0 at ff -40 C (scratch run from the ff -40 C
   deck): 1.67 GHz at VH, 1.83 GHz at 0.76 VDD, 2.32 GHz at 0.84 VDD, and
   2.74 GHz from ~0.92 VDD, where the V-to-I saturates (x at 1.65 V). The
   pump's top sets what presc45 must count (1.2 x that).
9. Bench time: 394-683 s a point (ngspice alone on one thread, but the
   machine shared), over the 5-minute target. The time step is at most a
   fiftieth of the period, and each point runs 12 ns of start plus ~25
   cycles; ~1900 steps a point, ~2.5 ms a step with bias and 160 MOSFETs.
10. Phase noise not measured (not in this task). lvt flicker is unknown here;
    Rd's thermal noise (17 k: ~17 nV/rtHz on VCTRL) and the OTA's add to the
    pump's; starvers at twice Lmin or more.

## Interface

No change to doc/blocks.md. For the other blocks: VCTRL load 21 fF (lpf's
c3x); OSC_O and OSC_D as in blocks.md, 120 degrees apart (na and nb); the
operating points above for duty.sh; Kvco and dC above for the loop and trim;
presc45's top frequency (open problem 8).
