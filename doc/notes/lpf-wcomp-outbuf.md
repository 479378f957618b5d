# Notes: loop filter, window comparator, output buffer

Blocks `circuits/lpf.spice`, `circuits/wcomp.spice`, `circuits/outbuf.spice`;
benches `benches/lpf.sp`, `benches/lpf_pre.sp`, `benches/wcomp.sp`,
`benches/outbuf.sp`, and the sign-off command `benches/duty.sh`. Every figure
below is from the schematic (kit devices, junction areas, estimated wire
loads), run with `benches/run DECK CORNER [TEMP] [VDD]` (mismatch samples
with `SEED=n`); each names its deck and corner. Corners: tt (27 C, 1.8 V),
ss (125 C, 1.71 V, res and cap high), ff (-40 C, 1.89 V, res and cap low),
and the crossings ss at -40 C and ff at 125 C with 1.71 V.

## lpf

Third-order passive filter: IN has C2 to VSS and R2 in series with C1 to
VSS; R3 from IN to VCTRL, C3 at VCTRL. Values are the subcircuit's
parameters (defaults = the first cut of the architecture, Loop):
`r2=15k c1=65p c2=2.6p r3=50k c3=0.45p c3x=48f`. The lead can change a
default or pass e.g. `r2=18k` on the instance; the MIM squares and resistor
lengths follow in `.param` lines from the kit's nominal figures (typed in,
so the ss and ff corners still move the values as silicon would):

- MIM (cap_mim_m3_1): 2 fF/um2 on (w+0.15)(l+0.15); squares of at most
  30 um; C1 is 36 squares (m and mult, so the kit's mismatch scales with the
  whole area), C2 two, C3 one.
- res_high_po: R = 345.83/(weff+0.1558) + 325 (l+0.247)/weff. R2 at
  w = 1 um, the width of the bias block's R_R units, so that the poly's
  width bias cancels in R2/R_R (the loop gain is Icp*R2, a ratio to R_R);
  R3 at w = 0.69 um.
- c3x = 48 fF: what hangs on VCTRL outside the filter (the VCO's input
  ~25 fF, estimate, the comparators ~15 fF inside the window, the top
  level's route 8 fF); the drawn C3 is c3 less c3x, the internal route and
  the switch drains.
- Precharge: one transmission gate each from VTAP to C1's top plate (N 20,
  P 80 um), IN (N 1, P 2 um) and VCTRL (N 0.42, P 0.84 um); nfet_01v8_lvt
  and pfet_01v8_lvt (P at its minimum L, 0.35 um). The PMOS halves sit in
  one n-well tied to VTAP, because the port list has no VDD.

Values as drawn, measured from the pins (`benches/lpf.sp`, ac at 1 kHz and
100 MHz, PRE = 0):

| corner | R2 kOhm | C1 pF | C2' pF | R3 kOhm | C3' pF | C1/C2' | C2'/(C3'+c3x) | R3-C3 pole MHz |
|---|---|---|---|---|---|---|---|---|
| tt | 14.98 | 65.07 | 2.62 | 49.92 | 0.405 | 24.8 | 5.79 | 7.04 |
| ss | 17.88 | 73.08 | 2.95 | 59.35 | 0.457 | 24.8 | 5.83 | 5.31 |
| ff | 12.55 | 57.55 | 2.32 | 42.03 | 0.356 | 24.8 | 5.74 | 9.38 |

(C2', C3': with the nodes' routes, gate drains and resistor parasitics.)
At tt the R3-C3 pole is 8.3 fc (fc = 0.85 MHz); at ss it drops to 6.2 fc
(R and C both high): the lead's loop analysis should take the corners'
values from this bench. Off-gate leakage with VTAP left floating
(`benches/lpf.sp`): <= 6 pA at tt and ff, 0.46 nA into IN at ss (125 C).

## wcomp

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

## lpf + wcomp precharge (`benches/lpf_pre.sp`)

PRE high; SEL steps every 1 us: VH (from .ic at VH), VL (from VH), VH (from
VL), Vmid (from VH), VL (from Vmid), Vmid (from VL), VH (from Vmid); then PRE
falls with the filter at VH, rises for VL, falls again. Logic inputs through
kit inverters; IN loaded by the pump's off output (15 fF), VCTRL by the
VCO's input and route (33 fF), VTAP by the top level's route (15 fF).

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
recovery together (<= 10 nA: under 10 ps of static phase offset at 50 uA).
Passives against transistors, by hand (the header's res/cap files swapped
in a scratch folder, not a project file; the same decks): ss transistors
with low res/cap at 125 C, 1.71 V: settling 167 ns, tap error 2.3 mV, drift
<= 5.6 nA; ff transistors with high res/cap at -40 C, 1.89 V: 201 ns,
2.0 mV, <= 6.0 nA. benches/wcomp.sp with ss transistors and low res/cap at
125 C, 1.71 V: offsets 0.25 / 0.22 mV, hysteresis 21.9 / 22.1 mV.

## outbuf

Four inverters, P/N 2.4, N widths 1, 3.4, 11.6, 40 um (x3.4 each, the last
into 1 pF ~ 4x its input); the last stage P/N 2.6 (104 um), which centres
the duty at tt. An even count, so the stages' rise/fall skews cancel in
pairs. Input ~4 fF (measured: charge into IN over one rising edge / VDD,
4.2 fF at tt, 3.9-4.5 fF over the runs below).

`benches/outbuf.sp`: 800 MHz pulse through two kit inverters (N 1 / P 2.4 um)
loaded like a ring tap (10 fF + 8 fF route); 1 pF load; duty at VDD/2 from
build/bin/meas on outbuf.dat over 10-34 ns (18 cycles; ngspice's own reads
the same to 0.01%).

| run | duty IN % | duty OUT % | rise / fall at 1 pF, ps | IN rise / fall, ps | power mW |
|---|---|---|---|---|---|
| tt | 49.95 | 50.12 | 125 / 104 | 121 / 90 | 3.71 |
| ss | 50.67 | 51.00 | 147 / 138 | 140 / 132 | 3.38 |
| ff | 49.58 | 49.80 | 104 / 78 | 107 / 67 | 4.05 |
| ss, -40 C | 49.24 | 48.69 | 159 / 111 | 154 / 97 | 3.31 |
| ff, 125 C, 1.71 V | 50.11 | 50.40 | 127 / 130 | 118 / 96 | 3.42 |

Mismatch, `SEED=1..20 benches/run benches/outbuf.sp tt` (driver and buffer
both sampled): output duty 49.65-50.68%, sigma 0.35%; the buffer's own
change (OUT less IN) mean +0.16%, sigma 0.28%, range -0.29..+0.73%.

## duty (sign-off command, `benches/duty.sh`)

bias + VCO + outbuf + 1 pF. Bias and VCO enabled (EN through kit inverters);
their operating point from .op with one ring node (xvco.na) held low by
.ic, released at t = 0, so the ring starts at once from settled bias lines
(raising the VCO's EN inside the run costs ~140 ns of start-up at 5 ps steps,
~2 min a run). VCTRL from a source through 50 kOhm and 0.4 pF; band code as
DC levels through 1 kOhm; OSC_D loaded by 2.5 fF (presc45's first clock
inverter, as its netlist states) and 8 fF of route, OSC_O by 8 fF of route.
34 ns, 5 ps steps; frequency and duty from build/bin/meas over 8-34 ns
(19-20 cycles) at VDD/2. The band, VCTRL and gain nearest 800 MHz for each
corner are in the script (`point_tt`, `point_ss`, `point_ff`; `DUTY_POINT=`
overrides by hand); a run off 800 MHz by more than 1% is repeated at a
corrected VCTRL (gain, then secant), three runs at most, VCTRL kept within
0.32-0.68 VDD, else it fails. Prints duty_min_pct, duty_max_pct, duty_pct,
f_mhz. One run takes ~20 s at tt.

The operating points were found with the script itself on circuits/vco.spice
as it stood at this writing (md5 e9596f46...; doc/notes/vco.md did not
exist yet): tt band 6 at 0.470 VDD, ss band 0 at 0.55 VDD, ff band 16 at
0.50 VDD. Results (`signoff sim signoff/climb.toml duty --corner C`, which
runs this script under sign-off's header and netlist; the same figures by
hand with `bash benches/duty.sh C`):

| run | f MHz | duty min-max at 1 pF, % | duty at OSC_O, % |
|---|---|---|---|
| tt | 800.5 | 47.88-48.06 | 47.67 |
| ss | 803.0 | 45.96-46.16 | 45.88 |
| ff | 801.9 | 49.50-49.63 | 49.00 |
| tt, 20 mismatch samples | 793.9-806.9 | 46.40-49.24 (sigma 0.74) | |

Every duty row is met on the schematic. The margin at ss is 0.96%: the
VCO's tap OSC_O itself is at 45.9% there (47.7% at tt); the buffer adds
+0.2 to +0.6%. The VCO's tap duty sets this row.

## Design failures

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

## Open problems

- The comparators load VCTRL with 13-17 fF inside the window but 30-90 fF
  near and beyond its edges (the brief asked for a few fF). The offset
  limit (15 mV, 3 sigma) sets the pairs' gate area: the PMOS (LVT, VL side)
  pair alone is 24 um2. Smaller pairs would trade offset for capacitance.
  Suggestion for the top level: connect wcomp's VCTRL pin to the filter's
  IN node instead (the same DC voltage, as R3 carries no DC current; C2 is
  2.6 pF, so 90 fF is 3%, and the pump's ripple on IN is far faster than the
  comparators). c3x would then drop to ~33 fF.
- duty: 0.96% of margin at ss, set by the VCO's tap duty (45.9% at OSC_O).
  duty.sh's operating points and the ring node it holds (xvco.na) follow
  the VCO's netlist; they need updating when the VCO's tuning changes, and
  the .ic needs the node's label once the VCO is drawn.
- c3x holds an estimate of the VCO's input (25 fF). A scratch ac run (bias
  + the VCO as it stood, band 6, tt, not a project bench) read 20.5-20.9 fF
  into its VCTRL pin over 0.55-1.25 V: c3x = 48 fF is within 5 fF of
  21 + 15 + 8; the lead may set it from the VCO's own notes.
- The precharge ladder carries ~0.09 mA per um of res_high_po width
  (1.35 mA at ff); the kit's current-density rule for it was not checked.
- The precharge levels move by the gates' charge on release (0.1-2.6 mV,
  the same on the three nodes).
- No plots: the machine has neither matplotlib nor gnuplot.

## Interface

- lpf: ports unchanged (VSS IN VCTRL PRE PREB VTAP). Because there is no
  VDD pin, its PMOS wells are on VTAP and wcomp must hold VTAP while
  PRE = 0 (it does, at ~0.68 VDD); a VDD pin on lpf would let the wells sit
  on VDD instead.
- wcomp: ports unchanged. With PRE = 0 (EN = 1) VTAP is driven through
  ~55 kOhm to ~0.68 VDD, not left open.
- outbuf's input is 4.2 fF (tt), presc45's clock input ~2.5 fF: the VCO's
  two taps differ by ~1.7 fF (doc/blocks.md says both taps see the same
  load). A 2.5 fF first stage here costs duty spread (design failure 5).
- Kit devices beyond the four of the plan: nfet_01v8_lvt and
  pfet_01v8_lvt (precharge gates; the comparators' VL pair and VH load).
