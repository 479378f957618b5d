# VCO: design notes

Every figure here is from the schematic (kit devices with junction areas,
estimated wire loads Cw*), each with the run that made it; none is from a
layout. Corners: tt (1.8 V, 27 C), ss (1.71 V, 125 C, res and cap high), ff
(1.89 V, -40 C, res and cap low), and the same at the other temperature end.

## 1. Block

`circuits/vco.spice`:
`vco VDD VSS EN VCTRL IR IB T1..T31 OSC_O OSC_D IRP`

| port | role |
|---|---|
| IR | 20 uA from bias's V/R reference, into the diode MD |
| IB | 10 uA from bias's beta multiplier, into the diode MB0 |
| T1..T31 | bank unit k on (slower); band b = T1..Tb high |
| OSC_O, OSC_D | full-swing taps of ring nodes na and nb, to outbuf and the prescaler |
| IRP | I_sum / 12 sourced from VDD into the pump's IR diode (node 0.65-0.81 V); zero while EN is low |

Benches: `benches/vco.sh` (range rows, another owner), `benches/vco_tt.sp`
(one band at a time), `benches/vco_irp.sp` (IRP against I_sum, DC),
`benches/vco_step.sh` with `vco_step.sp` (settling after EN and a band
step), `benches/vco_start.sh` with `vco_start.sp` (fixed current from a
cold start), `benches/vco_gain.sh` (frequency and IRP against VCTRL for the
loop), `benches/vco_creep.sp` (the ring from the loop's held or saved
start, Section 6.1). Plot: `doc/plots/vco_tuning.png` (`tools/plot_vco_tuning.py`).

## 2. Circuit

### 2.1 Ring

Three current-starved inverters. P starvers pfet_01v8_lvt W 144 / L 0.7 (2 x
the lvt's Lmin), N starvers nfet_01v8 W 96 / L 0.6 (4 x Lmin); inverters
pfet_01v8_lvt 48 / 0.35 and nfet_01v8_lvt 32 / 0.15. The starvers are 1.5 x
the first design's width at the same mirror ratio (1:20 from the sum diode
MPS, 7.2 / 0.7): their lower overdrive keeps them saturated higher up the
swing, and band 0 at VH ran 15 % faster at ss 125 C on the same current
(design runs, Section 11).

### 2.2 Summed current and V-to-I

I_sum = I_fix + I_ctrl flows in the PMOS diode MPS at vbp; MPS2 copies it
into the NMOS diode MNS at vbn.

- I_fix: IR into MD (6 units of nfet 1/4), a 1.2 MOhm res_high_po and
  3.9 pF MIM filter (34 kHz at tt), then MF (2 units): I_fix = IR / 3,
  6.7 uA at tt, about 11 % of I_sum at Vmid (28 % before). The smaller
  share widens f(VH) / f(VL) and so moves band 0 up at VH and band 31 down
  at VL for the same current at Vmid (Section 11).
- I_ctrl = VCTRL / Rd, Rd = 4 x res_high_po (w 1.41, l 17.2), 16.9 kOhm at
  tt: a folded-cascode OTA with a native NMOS pair (nfet_03v3_nvt 10 / 0.9;
  VGS 0.05-0.3 V, so it works from VL at ss -40 C) forces VCTRL onto x
  through M1 (pfet_01v8_lvt 24 / 1, 2 kOhm degeneration). M1b copies the
  current into MNc; MNc2 folds it onto vbp. Compensation: a 0.23 pF MIM from
  oa to x (Miller). It replaced 1.1 pF from oa to VDD: at EN the OTA's
  10 uA slews 0.7 pC instead of 1.5 pC (Section 6).
- I_sum at Vmid: 59.8 uA (tt), 47.5 (ss 125 C), 75.2 (ff -40 C)
  (`benches/run benches/vco_irp.sp`, Section 5).

### 2.3 IRP

IRP must follow the current that the ring's diode carries, I_sum = I_fix +
I_ctrl, with 3 sigma within 3 %. A PMOS copy of vbp cannot: MPS is an lvt
device at L 0.7 (to match the starvers), and a 1/12 copy of it at 5 uA
would be 0.4 um wide, about 10 % sigma with the kit's lvt matching
(10.9 mV um). So the sum is rebuilt at half scale in a replica branch and
mirrored there:

- MF2 (one unit of MF's two) and MNc3 (one unit of MNc2's two) sink I_sum / 2
  from ps, each through an EN switch like XSF and XSC.
- MPL, 6 units of pfet_01v8_lvt 6.67 / 12, is the diode at ps; MIRP, one
  unit, sources I_sum / 12 into IRP. Long lvt devices match (1.2 mV per unit
  at L 12) and keep ps near vbp (VSG 1.1-1.2 V), so MF2 and MNc3 see the
  drain voltage of MF and MNc2.
- ps carries no ring ripple: nothing at ps touches vbp or the ring. MPL's
  1/gm (about 13 kOhm) and the 3.2 pF of the gates at ps are the filter
  against what reaches it through ic and vf, a pole near 4 MHz (above the
  1 MHz loop, below every ring frequency). IRP's accuracy doesn't depend
  on this pole: Icp is a parameter of the loop, not a signal in it.
- Every ratio is made of identical unit fingers: a first cut with MNc2 W 8
  and MNc3 W 4 (one finger each) read 7 % low, from the kit's width bins.
- EN low: the sinks are cut, XPoi pulls ps to VDD, IRP is zero.

### 2.4 Bank and plate bias

Three identical banks, one on each ring node, 31 MIM units each, switched to
VSS by NMOS. Units 8-31 are MIM squares of 2.06 to 3.35 um with a switch of
0.1 um per fF. Units 1-7 are the 2 x 2 um minimum MIM (9.2 fF) with a wider
switch (5.5 down to 0.88 um): the switch's drain junction (about 0.8 fF per
um, AC bench at tt and ss 125 C) loads the off plate, and an off unit then
leaves C^2 / (C + Cp) as its step instead of about 0.92 C. This makes band
0's step smaller than one minimum MIM would, so the node's fixed MIM could
drop from 43 to 36 fF and the ring current with it (the steps set the
band-0 node capacitance, the node capacitance and the reach at ss 125 C set
the current, Section 9). The grading was fitted to measured steps at
ss -40 C (the worst corner for the step) in two passes.

Plate bias (review F10). An off unit's lower plate had no DC path: its level
was set by the switch's junction and crept for microseconds. Now each
switch's gate rests at vk, not VSS, when the unit is off. vk is the gate
voltage of a replica of 120 um of switch (nfet 1 / 0.15 x 120) that carries
about 4 uA from a small copy of the sum line (MK, lvt 0.42 / 0.7 from vbp):
about 35 nA per um of switch (the replica's ratio), in subthreshold. An off
plate then sits where the switch's leak balances its own conduction at the
bottom of the swing (the plate follows its node's 1.5 V swing at about 0.9
of it, between about -0.15 and 1.3 V). From below (a unit just switched off,
its plate at VSS) it settles within a few cycles through the switch's own
conduction; from above (after EN or an operating point, when the first
swings lift the plates over their level) at the leak's rate, about 4 mV/ns:
at tt, band 5, the frequency read 1.6 % high 12-20 ns after an operating
point, 0.07 % at 30-40 ns and flat after 40 ns (vk 0.514 V; design run).
Benches that start from an operating point should count cycles from 30-40 ns
(vco_gain.sh does). Nothing is added on the plate: two per-plate keepers
tried first (a PMOS across each MIM; an NMOS from each plate to VSS biased
from IB) slowed band 0 by 8 % and 12 % through their gate capacitance
(Section 11). A unit that is on has its gate at VDD: no current. While EN is
low vbp is at VDD, MK is off, vk falls to VSS and the off switches are
plainly off.

Gate drivers: each T line drives an inverter (VDD to VSS) and then a second
inverter whose low rail is vk; the second drives the three switches of that
unit. 62 minimum inverters, no static current.

### 2.5 Taps, enable, wire loads

OSC_O from na, OSC_D from nb, each through two inverters (2/1 then 6/3 um);
nc drives an identical dummy tap (unchanged). EN low: vbp to VDD, vbn to
VSS, the OTA's branches and the sums cut, ring held at na = 0, nb = 1,
nc = 0, IRP zero; the VCO draws leakage only (0.01 uA at tt, vco_step.sh).
IR and IB stay diode loads of bias's outputs. Wire loads: ring nodes 23 fF
each, vbp, vbn 15 fF, vk 30 fF, taps 15 fF, IRP 15 fF, VCTRL 8 fF.

## 3. Output range

`bash benches/vco.sh CORNER TEMP` (bias + VCO + tap loads; range ends
exact after a 40 ns settle, overlap as a lower bound from bands 10 apart;
folders build/run/vco-CORNER-TTEMP). Largest step: band 0 to 1 at Vmid
(Section 4). Kvco at Vmid: slope over 0.41-0.59 VDD in the band nearest
800 MHz (`bash benches/vco_gain.sh`, Section 8).

| point | f_low MHz (row <= 400) | f_high MHz (row >= 800) | least overlap % (row >= 3), bound | largest step % | band nearest 800, Kvco at Vmid MHz/V | cpu_s |
|---|---|---|---|---|---|---|
| tt 27 C | 231.4 | 1328.0 | >= 31.9 | 3.71 (band 0) | 7, 766 | 176 |
| tt -40 C | 245.2 | 1426.8 | >= 26.2 | not run | 9, 741 | 218 |
| tt 125 C | 209.7 | 1214.4 | >= 38.8 | not run | 5, 784 | 178 |
| ss -40 C | 186.9 | 1115.0 | >= 12.6 | 4.26 (band 0; 3.97-4.26 over all 31) | 3, 651 | 176 |
| ss 125 C | 167.4 | 978.8 | >= 20.6 | 4.16 (band 0) | 0, 667 | 154 |
| ff -40 C | 315.7 | 1783.9 | >= 43.2 | 3.40 (band 0) | 16, 804 | 280 |
| ff 125 C | 268.2 | 1597.2 | >= 51.6 | not run | 11, 901 | 211 |

Tap loads changed after this table: OSC_O now drives a copy of outbuf's
stages 1 and 2 (the skew actuator, its vc held at the duty loop's settled
1.068 / 1.102 / 0.990 V at tt / ss / ff from the duty runs in
doc/notes/lpf-wcomp-outbuf.md) and OSC_D presc45's clock buffer,
where each tap drove two inverters of the old buffer before. tt 27 C with
the new loads: f_low 231.3 MHz, f_high 1328.1 MHz, overlap >= 31.9 %
(`SIGNOFF_DIR=build/run/b6-vco-tt-T27 bash benches/vco.sh tt 27`,
schematic, 179.5 s CPU), against 231.4, 1328.0 and 31.9 above; the taps'
second inverters keep their loads off the ring. `benches/vco_tt.sp` at tt
moved from 786.08 MHz and 3.861 mW (build/run/vco_tt-tt) to 786.16 MHz
and 3.866 mW (build/run/b6-vco_tt-tt, 205 s CPU). The sign-off run with
the new loads (`.ci/run` on a clean clone, bench vco, 2026-12-21,
schematic) gave, f_low / f_high MHz / overlap bound %: tt -40 C 245.2 /
1426.8 / 26.2, tt 125 C 209.6 / 1214.5 / 38.8, ss -40 C 186.9 / 1115.0 /
12.6, ss 125 C 167.4 / 979.2 / 20.7, ff -40 C 315.6 / 1784.1 / 43.2, ff
125 C 268.3 / 1597.1 / 51.7, within 0.4 MHz of the table; 86-150 s CPU a
point.

Headroom for extraction (review F3): band 0 at VH is 979.2 MHz at ss 125 C
(sign-off run; target >= 960, 2.0 % over), band 31 at VL 315.6 MHz at ff
-40 C (target
<= 385, 18 % under). Before this round: 893.9 and 353.2 MHz.

## 4. Bands

Steps at Vmid, every band (scratch decks of vco.sh's style on this
netlist, 12 ns then 13 cycles a point; the plates' settling error, Section
2.4, is common to neighbouring bands and mostly cancels in a step): ss -40 C, the worst corner for the
step, 4.26 % at band 0 falling to 3.97-4.00 % at bands 25-30 (4.45 % before).
Band 0 to 1 at the other corners (same decks): 4.16 % (ss 125 C), 3.71 %
(tt 27 C), 3.40 % (ff -40 C); a sweep at tt in the fitting runs read 3.6-
4.05 % over all bands. Why the step grows when slow and cold: the ring's own
capacitance, a larger share at band 0, shrinks there.

Kvco over the window (`bash benches/vco_gain.sh`, the bands nearest 400,
600, 800 MHz at Vmid, seven points): the half-window slopes stay within
10.3 % (ss 125 C, band 0; 0.2-7.9 % elsewhere) of each band's chord (target +-15 %).

Drift at a fixed code: tt at -40 / 27 / 125 C, from the tuning records of
`bash benches/vco.sh tt TEMP` (build/run/vco-tt-T*/tuning.csv): band 0
833.6 / 769.7 / 698.3 MHz at VL (+-8.8 %), 1429.1 / 1332.7 / 1223.9 at VH
(+-7.7 %); band 16 +-7.6 % (VL) and +-5.6 % (VH); band 31 +-7.8 % and
+-5.1 %. Within +-10 % everywhere (band 0 was +-10.2 %).

Settling of the plates after a band step: Section 6.

## 5. IRP

IRP against the current in the sum diode MPS, DC (`benches/run
benches/vco_irp.sp CORNER TEMP`, band 16, the pump's IR input copied as the
load: a cascoded NMOS diode of 4 units with its cascode bias). Ratio r =
12 IRP / I_sum:

| point | r at VL / 0.41 / Vmid / 0.59 / VH | I_sum at VL .. VH, uA | IRP at Vmid, uA | IR node, V |
|---|---|---|---|---|
| tt 27 C | 0.9981 / 0.9967 / 0.9954 / 0.9943 / 0.9929 | 40.3 .. 80.0 | 4.96 | 0.71-0.77 |
| tt -40 C | 0.9968 / 0.9956 / 0.9947 / 0.9938 / 0.9929 | 41.2 .. 81.9 | 5.08 | 0.75-0.80 |
| tt 125 C | 1.0002 / 0.9986 / 0.9971 / 0.9955 / 0.9935 | 38.3 .. 76.1 | 4.71 | 0.66-0.73 |
| ss -40 C | 0.9950 / 0.9940 / 0.9930 / 0.9920 / 0.9909 | 34.4 .. 68.4 | 4.24 | 0.76-0.81 |
| ss 125 C | 0.9991 / 0.9975 / 0.9959 / 0.9940 / 0.9916 | 32.1 .. 63.7 | 3.94 | 0.68-0.74 |
| ff -40 C | 0.9978 / 0.9965 / 0.9956 / 0.9947 / 0.9939 | 50.7 .. 100.6 | 6.24 | 0.73-0.79 |
| ff 125 C | 1.0005 / 0.9989 / 0.9974 / 0.9958 / 0.9939 | 47.0 .. 93.5 | 5.77 | 0.65-0.72 |

The ratio stays within -0.9 % .. +0.05 % of 1/12 over the corners, both
temperature ends and the window (target +-3 %). It falls slowly towards VH
because MNc2 and MNc3 see slightly different drain voltages as vbp and ps
move. IRP at Vmid, tt, is 4.96 uA, under the 6 uA that the pump's unit was
planned for: the current at Vmid went down 18 % with the power fix (Section
9), so Icp = (IRP / 4)(trim + 1) is 19.8 uA at trim 15 at tt.

Mismatch: `SEED=n benches/run benches/vco_irp.sp tt`, n = 1..12 (the kit's
mismatch section): r at Vmid 0.9879-1.0067, mean 0.9975, sigma 0.58 %, so
3 sigma 1.7 % (target 3 %). Twelve samples give sigma within about +-40 %.

The loop gain also carries the V-to-I's own copy ratio b = I(MNc2) / I(M1)
(the current into the sum over the current in Rd), which IRP does not
follow: b rises from VL to VH by 2.6-3.1 % at every point (0.988 to 1.016
at tt; 0.975 to 1.005 at ss -40 C; 0.998 to 1.029 at ff 125 C), since M1
and M1b sit at different drain voltages, and its mismatch is 1.41 % sigma
(4.2 % at 3 sigma; same twelve samples). The same bench prints it
(`ctrl_copy`).

## 6. Settling after EN and after a band step

`bash benches/vco_step.sh` (benches/vco_step.sp at tt, ss, ff): bias running
from the operating point, the VCO's EN rising at 5 ns through two kit
inverters, band 8 at Vmid, unit 9 switched on at 205 ns and off at 405 ns
(T9 through 1 kOhm with 0.1 ns edges). VCTRL comes from the loop filter's
network as drawn (R3 31.3 k, C3 1.04 pF, C2 5.32 pF, R2 9.4 k, C1 132 pF)
held at Vmid through 1 GOhm. Frequency over 30 ns from 100 ns after each
event against the last 50 ns before the next (build/bin/meas freq):

| event | tt | ss | ff |
|---|---|---|---|
| EN rises (final f) | +0.0265 % (786.69 MHz) | -0.0159 % (577.36) | +0.1364 % (1047.01) |
| unit 9 on | +0.0024 % (759.10) | -0.0002 % (556.14) | +0.0059 % (1012.64) |
| unit 9 off | +0.0003 % (786.50) | +0.0011 % (577.41) | +0.0027 % (1046.13) |
| VCO supply with EN low | 0.010 uA | 0.272 uA | 0.001 uA |

Band steps: within 0.006 % of final 100 ns after a unit switches on or
off, at every corner (target 0.02 %). The plates need no pre-run and no
shunt: the bench runs without `.option rshunt` and its operating point (EN
low) converges at each corner; so does every other bench here.

`benches/run benches/vco_tt.sp tt` (band 8, Vmid, VCTRL from a DC source
through 50 kOhm and 0.4 pF): first OSC_O edge 47 ns after EN, node x within
1 % of VCTRL at 64 ns (110 ns before), 786.1 MHz, 3.86 mW, x - VCTRL
0.93 mV.

EN: met at ss, missed at tt (0.027 %) and ff (0.136 %). Two parts, from the
frequency in 10 ns windows of the same runs: the ring starts 65-75 ns after
EN, while the OTA slews M1's gate down from VDD (0.7 pC at 10 uA); then the
frequency overshoots (+0.27 % at 90 ns, ff) and decays with 25-50 ns time
constants. Two causes share that tail: the native pair's channel charge
kicks VCTRL when its tail turns on, and the filter spreads that charge from
C3 into C2 and C1 (R3 C3, R2 C2); and the off plates, lifted over their
level by the first swings, come down at the leak's rate (Section 2.4). The
decay at ff reaches into the band-step part: the final frequency of the
last segment is 0.08 % under that of the first.
In the product EN is one line for bias and VCO, and the ring's fixed
current needs about 50 us after it (Section 7), so nothing counts the
first microseconds of the ring; the loop then precharges the filter.
The plates are settled by then in any case: they settle within 100 ns of a
band step.

### 6.1 The loop bench's start

The transistor loop run (`benches/loop.sp`) starts the ring from an
operating point with nc held at 0 and reads its frequency from 80 ns to
the first FB edge. Bench: `benches/vco_creep.sp` (bias + VCO + tap loads as
in `benches/vco.sh`, VCTRL behind the filter's R3 and C3, EN static, steps
of at most 25 ps with KLU as in the loop), run by `benches/run` with two
files in its run folder: `vco_creep_params.spice` (band, vc, lvc, tstop,
tsave) and `vco_creep_start.spice` (the start's .ic lines). It writes the
slow-node candidates and the ring's state (ring nodes, starver drains,
taps, vbp, vbn, vk, all 93 bank plates). Frequency of OSC_D over each
20 ns window by `build/bin/meas freq`, node means by `build/bin/meas mean`.
Points: the loop's N = 32 band and control voltage, tt band 7 at
0.8827 V, ss band 0 at 0.8717 V, ff band 16 at 0.9453 V.

Frequency against the 460-480 ns window, ppm (schematic; held start:
scratch copies of this deck, folders build/run/creep-dev, creep-bare-ss,
creep-bare-ff; saved start: this deck in build/run/creep-start2-tt and
-ff, a scratch copy in creep-start2-ss):

| window, ns | 40-60 | 60-80 | 80-100 | 100-120 | 120-140 | 200-220 | largest from 60 ns |
|---|---|---|---|---|---|---|---|
| tt, held | -54.5 | -8.6 | -2.5 | -1.7 | -1.4 | -0.3 | 8.6 |
| tt, saved state | -0.2 | -1.7 | -1.9 | -1.7 | -1.3 | -0.5 | 1.9 |
| ss, held | +962 | +84.9 | -9.0 | -15.5 | -8.2 | -0.1 | 84.9 |
| ss, saved state | +0.7 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.1 |

At ff the 20 ns windows wander by up to +-30 ppm (about 0.6 ps at a
window end) with either start, with no trend and no node moving with them;
the held run turns smooth after 200 ns and the saved one does not. This
looks numerical (the time steps), not traced. Over 100 ns windows (60-160,
160-260, 260-360 against 360-460 ns) the held start reads -5.5, +2.4,
-0.1 ppm and the saved state +2.0, +0.8, -1.2 ppm.

Where the memory sits. The off plates of the banks on nb and nc: in the
operating point their nodes are low and the plates sit at VSS; the first
swings lift them over their running level (0.51 V at ss) and they come down
at the leak's rate (Section 2.4), about 20 ns a time constant at ss band 0,
where all 31 units are off; vk follows them by 0.7 mV. nb's plate of unit
8 at ss reads 0.611, 0.571, 0.541, 0.524, 0.515, 0.512 V over the 20 ns
windows from 40 ns, and 0.510 V from 200 ns. The plates on na come from
below and settle within a few cycles. The other candidates hold no memory
past 60 ns: vbp and vbn reach their running means (+18 and +24 uV over the
operating point at ss) in about 10 ns; vf, IR, ps, x, ic and the bias's
nodes stay within 1 uV of the operating point, since nothing of the ring's
ripple reaches them.

Saved start. A run of the same deck from the held start, 300 ns, saving
from 290 ns, gives the state at the last rising mid-level crossing of nc
(`build/bin/meas edges`, then `build/bin/meas value` on each node); the
loop run starts from those values by .ic in place of the hold. It costs
96 s (ss), 111 s (tt), 121 s (ff) of one thread. Without vbp and vbn in
the state the operating point left vbp 4.6 mV low at ss and the ring read
+1668 ppm at 20-40 ns; with them, +39 ppm.

The ring's creep explains little of the transistor loop's drift. In the
loop deck at tt with the divider held and no reference (build/run/
creep-loop-held, 621 s), the ring follows VCTRL at 758 MHz/V (fit over 20
windows of 20 ns, 80-480 ns, r^2 0.998); that map, integrated over the main run's VCTRL from its first FB edge (build/run/
creep-loop-main, the loop-tt run's parameters, 664 s), puts the next ten
FB edges within -1.5 to +5.7 ps of the transistors'. The 818 MHz/V that
the calibration's VL-Vmid chord gives is 8 % over that local slope.

## 7. Start-up from cold

`bash benches/vco_start.sh` (benches/vco_start.sp): bias and the VCO's
fixed-current path (a copy of MD, Rf, Cf, MF and XSF into a diode like MPS)
with one EN rising at 1 us from the all-off operating point; the ring does
not run. The bench uses gear integration (failure 16). The fixed current's
error against its value 180-200 us after EN:

| after EN | 20 us | 30 us | 40 us | 50 us | 60 us | 80 us |
|---|---|---|---|---|---|---|
| tt 27 C (I_fix 6.664 uA) | -8.28 % | -1.21 % | -0.173 % | -0.025 % | -0.004 % | 0.000 % |
| ss 125 C (5.301 uA) | -18.9 % | -4.43 % | -1.02 % | -0.232 % | -0.053 % | -0.003 % |
| ss -40 C (5.740 uA) | -16.1 % | -3.30 % | -0.659 % | -0.131 % | -0.026 % | -0.001 % |
| ff -40 C (8.365 uA) | -2.29 % | -0.177 % | -0.014 % | -0.001 % | 0.000 % | 0.000 % |

The filter's time constant is about 5.5 us at tt and 6.7 us at ss 125 C
(res and cap high); bias itself is up within 0.5 us. The frequency's error
is the fixed current's times s = d ln f / d ln I_fix = gamma I_fix / I_sum,
with gamma = d ln f / d ln I_sum taken from the gain data (Section 8) over
0.41-0.59 VDD in the band nearest 800 MHz: 0.105 at tt, 0.090 at ss 125 C, 0.085 at ss -40 C (gamma 0.94, 0.80, 0.76; I_fix / I_sum 0.111, 0.112, 0.112). The frequency is then
within 0.02 % of final about 39 us after EN at tt, 46 us at ss -40 C and 51 us at ss 125 C, the slowest.

VCO_ON wait: 2048 reference cycles of 40 ns (81.9 us) from the EN that
starts bias and VCO together: 1.6 x the slowest case above, and by 80 us
the worst fixed-current error is 0.003 %, 0.0003 % of frequency.

## 8. Gain data for the loop

`bash benches/vco_gain.sh [CORNER:TEMP ...]`: one ngspice run a
corner-temperature point (bias + VCO + tap loads, IRP into a copy of the
pump's IR input). For each of 400, 600 and 800 MHz it searches the band
nearest at Vmid (a first guess, then the band its measured frequency
predicts, then the neighbour across the target; the script then checks the
choice on the trial records with build/bin/meas), then runs that band at
VCTRL = 0.32, 0.41, 0.50, 0.59, 0.68 VDD. Each run starts from an
operating point and counts cycles from 30 ns (Section 2.4). It writes
build/run/vco-gain/gain.csv: corner,temp_c,band,frac,vctrl_v,freq_hz,irp_a.
The table of this round (105 rows) came from two runs of it, `ff:-40 tt:27
ss:125 ss:-40` and `ff:125 tt:-40 tt:125` (VCO_GAIN_DIR for the second),
joined in the seven points' order.

The band nearest 800 MHz (Kvco: slope over 0.41-0.59 VDD; gamma = d ln f /
d ln IRP over the same span, IRP being I_sum / 12):

| point | band | f at VL / Vmid / VH, MHz | Kvco at Vmid, MHz/V | Kvco / f, 1/V | gamma | IRP at Vmid, uA |
|---|---|---|---|---|---|---|
| tt 27 C | 7 | 548.8 / 814.4 / 1048.6 | 766 | 0.94 | 0.94 | 4.96 |
| tt -40 C | 9 | 558.2 / 813.7 / 1041.0 | 741 | 0.91 | 0.90 | 5.08 |
| tt 125 C | 5 | 513.9 / 786.7 / 1026.7 | 784 | 1.00 | 1.00 | 4.71 |
| ss -40 C | 3 | 587.4 / 806.5 / 993.3 | 651 | 0.81 | 0.76 | 4.24 |
| ss 125 C | 0 | 560.0 / 791.5 / 979.7 | 667 | 0.84 | 0.80 | 3.94 |
| ff -40 C | 16 | 522.1 / 800.5 / 1068.6 | 804 | 1.00 | 1.05 | 6.24 |
| ff 125 C | 11 | 500.5 / 807.0 / 1114.5 | 901 | 1.12 | 1.18 | 5.77 |

Kvco at Vmid, tt, is 766 MHz/V against 543 for the first VCO: the smaller
fixed share (Section 2.2). In the bands nearest 400 and 600 MHz gamma is
0.84-1.08 and 0.81-1.13. gamma above 1 (ff, tt 125 C) means the
ring's frequency rises faster than its current there; the trim, set from
the gain count, takes it (decision 2).

## 9. Power

VCO supply power with its taps (the tap loads on their own supply), at the
band nearest 800 MHz at Vmid, tt: 3.86 mW at 786.7 MHz (band 8,
`bash benches/vco_step.sh`, 150-200 ns), 3.90 mW at 818.1 MHz (band 7, a
design run of the same VCO): 3.88 mW at 800 MHz (limit 4 mW; 3.97 mW at
771 MHz before). At ss 125 C band 8 runs 577 MHz on 2.82 mW, at ff -40 C
1047 MHz on 5.48 mW.

Where it goes at tt, Vmid: the ring about 1.2 mA (20 x I_sum, 59.8 uA, plus
the crowbar), the sum and its copy 2 x 60 uA, M1 and M1b 2 x 53 uA, the IRP
replica 30 uA and IRP 5 uA, the OTA 35 uA, vk 4 uA, the taps about 0.17 mA.
The current at Vmid is what the reach at ss 125 C needs: band 0's node
capacitance is held by the step limit (the smallest unit over the node's
capacitance), so f(band 0) per current is fixed once the smallest step is
(Section 2.4).

## 10. Benches and CPU time

ngspice CPU time of one thread (user + sys, machine shared with other runs):

| bench | one point | what |
|---|---|---|
| `benches/vco_irp.sp` | 12 s | 5 DC points, one corner |
| `benches/vco_step.sh` | 218 s (ss), 312 s (tt), 380 s (ff) | 605 ns transient a corner |
| `benches/vco_start.sh` | about 2 s | 201 us, no ring |
| `benches/vco_gain.sh` | 510-790 s | 22-24 transients a corner-temperature point (band search and 15 points) |
| `benches/vco_creep.sp` | 96-121 s (300 ns), 162-264 s (500 ns) | the ring from the loop's start, tt, ss, ff |
| `benches/vco.sh` (another owner's) | 65-125 s | range ends and an overlap bound |

Only vco.sh is meant for CI; vco_gain.sh (about 1.4 CPU-hours for its seven
points) and vco_step.sh are design runs.

### 10.1 The tuning bench's CPU

`bash benches/vco.sh CORNER TEMP` as it stood (a copy run from
build/run/vcox-orig, folders build/run/vcox-base-*, schematic), with four
to six other ngspice runs on the machine, CPU seconds of one thread:

| run | tt -40 C | tt 125 C | ss 125 C | ff -40 C | points, tt band 7 |
|---|---|---|---|---|---|
| CPU, s | 216.5 | 171.8 | 128.2 (two threads, 67 s wall) | 248.6 | 58.6 |
| f_low / f_high MHz, overlap %; points at VL / Vmid / VH, MHz | 245.239 / 1426.807 / 26.23 | 209.582 / 1214.466 / 38.77 | 167.425 / 978.895 / 20.75 | 315.587 / 1784.129 / 43.23 | 548.457 / 813.584 / 1047.976 |

Where the time goes. Every time step is at the step limit (rows of each
record = tstop / tmax), so a point costs its length times its frequency.
About 80 % of the steps are the 30 ns and 40 ns settles after each
operating point, about 17 % the read windows. With KLU a time point costs
about 9.5 ms here, 77 % of it in device load; each operating point about
500 iterations, some 1.2 s.

Measured and not adopted:
1. Several points a transient, band code stepped behind 1 kOhm (design
   runs build/run/vcox-exp/e1-ss and e2-ss, ss 125 C, one transient each,
   steps of 25 and 30 ps). After ten units switch on at VL the frequency
   is still rising 0.1 % in 5 ns 38 ns later, and band 10 reads 0.77 %
   under the bench's figure; after ten units switch off at VH it is 0.5 %
   high at 10 ns and 0.1 % at 20 ns. A band step settles no faster than a
   start from the operating point, and one transient's step limit follows
   its fastest band, so its slower points take more steps than alone.
2. KLU (`.option klu`, build/run/vcox-klu-tt-T125): 138.2 s against
   171.8 s at tt 125 C on the same time points, but f_low moved +0.045 %
   (band 31 at VL) and band 30 at VH -0.023 %. The cycle-by-cycle frequency
   of band 31 at VL scatters by +-0.3 % after 45 ns in both runs, and the
   two runs part there: the 4-cycle figure carries about +-0.05 % of
   numerical scatter, more than the 0.03 % that an unchanged figure allows.
3. VCTRL steps: not run. Behind 50 kOhm and 0.4 pF a 0.65 V step needs
   about 150 ns to come within 0.3 mV (0.03 % at 1/V), against 30-40 ns
   for a start.
4. A larger step limit and shorter settles: not tried. Both move the
   figures: -0.34 % at 30 steps a cycle (doc/notes/model-fit.md, section
   2.1 and its open item 1), and band 0 at VH still reads 0.25 % over its
   45 ns value at 30 ns at ss 125 C (build/run/vcox-base-ss-T125, p9).

Adopted for the range run only (benches/vco.sh, sign-off mode): KLU with
40 steps a cycle (33 checked), and 24 ns in place of 30 ns of settling
before the overlap bound's points (a lower bound, whose row has over four
times its margin; the range ends keep 40 ns). Its rows keep over 20 % of margin, so a
figure within 0.2 % serves; the exact points of `points` mode, which set
the transistor loop's lock point, keep 55 steps and ngspice's own solver.
Copies of the script side by side on a loaded machine (build/run/lead-vco-a,
-b, -c, schematic):

| run | CPU, s | f_low MHz | f_high MHz | overlap % |
|---|---|---|---|---|
| tt -40 C, as it stood (above) | 216.5 | 245.239 | 1426.807 | 26.23 |
| tt -40 C, KLU, 55 steps | 157.9 | 245.239 | 1426.807 | 26.23 |
| tt -40 C, KLU, 40 steps (adopted) | 137.9 | 244.965 | 1424.513 | 26.31 |
| ss 125 C, KLU, 40 steps (adopted) | 114.9 | 167.169 | 978.096 | 20.81 |

Threads. The ss 125 C run above used two threads. Every run of
`benches/run` rewrites the shared start-up file build/spiceinit/.spiceinit,
and a run that starts while another truncates it most likely reads no
num_threads and runs two threads. benches/run now writes the file aside
and renames it. With one thread set in the deck (the first fix, since
replaced by that one), `bash benches/vco.sh points DIR tt "7:0.32
7:0.5 7:0.68"` gave the same three frequencies to the last digit in 61.5 s
(61.6 s wall, build/run/vcox-pts-tt), and the crossing of ff devices with
high passives (`RC=high bash benches/vco.sh ff -40 1.89`, as
benches/crossings.sh runs it; build/run/vcox-xing-ff-rc-high) gave f_low
179.59 MHz, f_high 1264.96 MHz, overlap >= 41.20 % in 158.8 s.

## 11. Design failures and attempts

The list with causes and fixes is in doc/failures.md (vco, items 8-16 are
this round's). The design runs behind them were scratch decks of this
bench style (bias + VCO + tap loads) at single points; their figures stand
only where a bench above repeated them on the final netlist.

Attempts on the EN start (Section 6), recorded:
1. Cc 1.1 pF to VDD, OTA at 10 uA (the first design): x 0.37 V short of
   VCTRL 125 ns after EN at VH, tt (slewing).
2. OTA currents doubled with 3 k degeneration of the native pair, same Cc:
   x within 5 mV at 100 ns, tt VH; +30 uA.
3. Miller 0.23 pF from oa to x, native pair halved (kept): x within 1 mV of
   VCTRL at 100 ns (tt, VH); the bench with the filter's network reads
   +0.027 % (tt), -0.016 % (ss), +0.136 % (ff) at 100 ns, from the VCTRL
   kick above. A 1.5 x OTA on top overshot by 32 mV at 75 ns.

## 12. Open problems

1. EN start within 0.02 % at 100 ns: missed at tt and ff (Section 6). A
   faster start needs the V-to-I's input kick gone (a pair whose channel
   charge doesn't change at EN) and more slew current; not worth its power
   in the product, where EN starts bias and VCO together.
2. The V-to-I's copy ratio b (Section 5) moves the loop gain by up to
   +-1.7 % across the window and by its mismatch; IRP tracks the sum, not
   the current in Rd. A larger, longer M1 and M1b would reduce both, at the
   cost of the OTA's slew at EN.
3. IRP is 4.96 uA at Vmid, tt (I_sum / 12), not the 6 uA the pump's trim
   was planned for: Icp at trim 15 is 19.8 uA.
4. Extraction: the drawn ring will run slower than this schematic (the
   project's known range 0.45-0.8); band 0 at VH has 2.7 % over 960 MHz at
   ss 125 C on the schematic.
5. Steps and Kvco at every band: `bash benches/vco.sh full` takes about
   40 min a point here and was not run; the steps in Section 4 come from
   Vmid sweeps of every band (scratch decks of the bench's style).
