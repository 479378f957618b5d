# VCO layout: design notes

The drawn VCO, `vco` (subckt vco of circuits/vco.spice), in Magic on SKY130.
Source: `layout/vco.tcl`, which places the kit's own device generators
(sky130A.tcl) and wires them by coordinate; it sources `layout/vco_bank.tcl`
for the bank block `vco_bankblk` (XBa..XBc, XG*, XMK, XMKd). `make layout`
writes `build/layout/vco.gds` (never committed). Sign-off configuration:
`signoff/vco.toml`; bench: `benches/reach.sh`. Picture:
`doc/plots/vco_layout.png` (`$PYTHON_EXE tools/plot_layout.py
build/layout/vco.gds vco doc/plots/vco_layout.png 1400`, from the layout).

Figures marked "extracted" are from Magic's capacitance-only extraction of
that layout (`signoff sim signoff/vco.toml reach --corner C`, which runs on
build/extracted/vco.spice), "schematic" ones from circuits/vco.spice (the
same command with `--schematic`) as section 4 names it: bare, as LVS
compares it, or with the estimated wire loads Cw* and fixed node MIMs it
held before the VCO was drawn. The bias block
is its schematic in both. Corners as in the locked limits: tt 1.8 V, ss
1.71 V (res and cap high), ff 1.89 V (res and cap low), each at -40 and
125 C.

## 1. Floorplan

Left to right, all above a metal4 channel:

| column | holds | width, um |
|---|---|---|
| fix | XMD (2 x 3 fingers), XMF (3 x 3), XSF | 26.5 |
| rf | XRf1-12: twelve 0.35 x 106.4 bars in series | 10.6 |
| cf | XCf1-4, 22 x 22 MIM, stacked, plates joined | 23.8 |
| vin | XMB0, XMT, XST, XMA, XMBx (native, thick oxide), XMN5/6, XMB1, XSB1, XMB4, XSB4 | 12.0 |
| vpm | XMP3/4, XMC1/2, XMB2, XMB3, XPo1, XPo2 | 13.1 |
| m1 | XM1 (two rows of 16 fingers), XM1b (four rows), XM1c (8 fingers) | 22.3 |
| rs | XRs1 (4 bars), XRs2 (8), XRs3, XRd, XRz; XCm 30 x 30 on top | 31.8 |
| irp | XMNc (3 rows), XMNc3, XSC3, XPoi, XMPL (3 rows), XMIRP | 26.8 |
| bias | XMNS, XMNP, XNoff, XEn, XEp, XPoff, XMPS | 8.8 |
| ra, rb, rc | one ring stage each (below) | 11.6 each |
| gap | the ring rows only | 1.6 |
| bank | vco_bankblk, turned a quarter left: 37 x 167 | 37 |

- Each column keeps one vertical metal3 track a net. A device brings its
  gate straps, source and drain strips and guard ring to metal2 rows that
  run from its terminals to the tracks only. Nets shared between columns
  (VDD, VSS, EN, enb, vbn, vbp, IR, vf, x, oa, ...) meet on metal4 rows in a
  channel under the columns, one row a net; VDD and VSS rows 1.2 um wide.
- The quiet analog sits away from the ring and the band lines: the filter
  and the V-to-I 100 um and more, the IRP replica 20 um, the bias column
  between; each device in its own guard ring (substrate or well taps on
  metal). Columns are 2.6 um apart (4.6 around the native pair's).
- Ring stage column, bottom to top: N starvers (two rows of 10 x 4.8 um),
  first tap N, hold or dummy N, inverter N, inverter P, hold or dummy P,
  first tap P, P starvers (two rows of 10 x 7.2 um), second tap N and P.
  The inverter pair is adjacent, so the next stage's input track is short;
  the stage output's track spans the pair, the hold devices and the first
  tap. Input and output tracks lie on the column's bank side with an empty
  slot each side.
- Ring nodes: three metal4 rows at the bank's pin pitch (2.5 um), between
  the inverters' heights, straight from the stage columns into the bank's
  pins (nc 3.25, nb 5.75, na 8.25 um up its west edge), across a 1.6 um
  gap. There are no fixed node MIMs: each node's own wiring (69-72 fF,
  section 4) takes their place, as in the schematic (circuits/vco.spice).
- The bank's VDD and VSS rails are joined at their lower ends to the
  channel by metal3 straps, vbp from its top end down the bank's right side.
  T1..T31 are labelled on metal2 stubs at the bank's pins (its right edge).
- Every port of subckt vco is labelled on metal in the top cell: VDD VSS EN
  VCTRL IR IB OSC_O OSC_D IRP on their metal3 tracks, T1..T31 on metal2.
  Inner nets are labelled on their tracks too, for probes.

## 2. Devices

All from the kit's generators (`magic::gencell sky130::...`), each with its
own guard ring:

- Fingers in parallel stand for the schematic's m, at its unit width where
  the schematic has units (XMD 1 um, XMF 1, XMT 8, XMA/XMBx 10, XMP3/4 8,
  XMNc 3, XMPL 6.67). Single devices the schematic draws wide are fingered,
  with one finger width for both sides of each mirror: MNS and MNP and the
  N starvers 4.8 um; MPS and the P starvers 7.2 um; M1, M1b and M1c 8 um.
- The V-to-I's single units XMC1/2 (16 um), XMB0/1 (8 um) and XMB2 (8 um)
  are one finger each, as in the schematic: fingered at half width, the
  folding cascode settled at ss -40 C with its input pair in triode
  (design failures, layout 5).
- Plate-bias replica XMKd: 30 devices of w 4, one a column, turned with the width along x; 120 um as the schematic's w=4 m=30 (design failures, bank block 3).
- Ring inverters: N 4 x 8 um, P 4 x 12 um. Their contacts and metal1 cover
  the middle 60 % of each strip, the starvers' 40 %: less strip-to-strip
  capacitance on na..nc, pa..pc and qa..qc. The starvers are current
  sources, so the source resistance this adds degenerates them slightly;
  the extraction (capacitance only) does not see that resistance.
- Fingers of 0.3 um and more, and single fingers, have gate pads on one
  side only (the generator's botc 0); shorter fingers alternate sides and
  get a strap on each.
- XMA and XMBx are sky130_fd_pr__nfet_03v3_nvt: the generator draws the
  thick-oxide and native markers; 2.2 um clear of thin-oxide devices.
- Resistors: sky130_fd_pr__res_high_po_0p35 and _1p41 bars, w 0.35 and
  1.41 as in the schematic; series and parallel links on metal1 at the bars'
  ends.
- MIMs: sky130_fd_pr__cap_mim_m3_1, top plate first (metal4), bottom plate
  metal3; every unrelated metal3 2.0 um or more from a plate (capm.11 1.34).

## 3. Checks

`signoff run signoff/vco.toml --only drc,lvs` and `--only faults` on the
final layout:

| check | result |
|---|---|
| DRC, KLayout deck and Magic full rules | 0 errors |
| LVS, netgen (flattened, parallel merged) | match, with circuits/vco.spice without its Cw* lines (Section 6) |
| layout fault, tests/faults/vco_hold_gate.patch (nb's hold device XHb gated by enb, not EN, in the ring's stage table) | caught by lvs (`signoff run signoff/vco.toml --only faults`, 13 s) |

CPU: `make layout` 3 s, `signoff extract` 7 s, DRC 12 s, LVS 9 s, the
fault 25 s; one reach run 35-130 s (Section 4's logs give each wall_s).

XMKd as 30 devices of w 4: extraction 793 -> 703 devices; DRC 0, LVS match, fault vco_hold_gate caught by lvs; band 0 at VH, extracted (`signoff sim signoff/vco.toml reach --corner ss`, build/signoff/vco-reach-ss): 967.6 MHz at 125 C, 1087.3 at -40 C, against 968.3 and 1088.6 before; 15-23 % less CPU in two side-by-side pairs.

## 4. Extraction factor

Band 0 at VH (0.68 VDD), `benches/reach.sh` (bias + VCO + the output
buffer's and prescaler's input stages, 40 ns settle, four cycles, 55 steps a
cycle), on the drawn VCO as it stands (no fixed node MIMs, the replica as
30 devices of w 4). Extracted: `signoff run -j 6 signoff/vco.toml`
(build/signoff/vco/spec/reach/CORNER_temp_T, 2026-12-22). Bare schematic:
circuits/vco.spice as LVS compares it (no wiring at all), `signoff sim
signoff/vco.toml reach --corner C --schematic`, run by hand on a copy whose
guide frequency (benches/vco_guide.sh, which sets the time step only) was
scaled by 1.45, as the committed guide fits the wired ring. The third
column is the schematic the loop was designed on, with its estimated wire
loads and the fixed node MIMs (the README's VCO table, `.ci/run` on
8eb2e0c, bench vco).

| corner | T, C | extracted, MHz | bare schematic, MHz | factor | schematic with estimated loads, MHz | factor |
|---|---|---|---|---|---|---|
| tt | -40 | 1360.6 | 2170.3 | 0.627 | 1488.3 | 0.914 |
| tt | 125 | 1173.1 | 1857.2 | 0.632 | 1292.3 | 0.908 |
| ss | -40 | 1087.3 | 1694.2 | 0.642 | 1159.3 | 0.938 |
| ss | 125 | 967.6 | 1484.7 | 0.652 | 1034.5 | 0.935 |
| ff | -40 | 1667.7 | 2701.2 | 0.617 | 1869.8 | 0.892 |
| ff | 125 | 1485.1 | 2477.4 | 0.599 | 1700.6 | 0.873 |

reach_high (at least 800 MHz) holds at all six points on the extraction;
the least is 967.6 MHz at ss 125 C, 21 % above. signoff reports the row as
reach_high/schematic, passed, with reach_high itself open: "bias has no
layout yet". The bias block is not drawn and feeds the VCO from its
schematic, so the row stands on signoff/pending as `vco:spec:reach_high`.

The same layout with the fixed node MIMs XC0a-c (the top cell as first
finished) read 810.0 MHz at ss 125 C, 1.2 % over the row, and 0.78 of the
loaded schematic at every point; the MIMs' 36 fF a node cost 16 %
(failures, vco 35).

Band 31 at VL (0.32 VDD), `REACH_LOW=1` with the same commands at ff:
316.5 MHz extracted against 338.8 MHz schematic at -40 C (factor 0.934),
273.1 against 292.3 MHz at 125 C (0.934); build/run/reach-ext-ff and
build/run/reach-sch-ff-low.

Where the factor goes (ss 125 C, with the fixed node MIMs; the extracted deck of build/run/reach-ext-ss
rerun by hand with parasitic capacitors removed, single period from the
deck's tp0): devices only, as fingered, 1144 MHz; with all wiring
capacitance except that on the bank's unit plates (b1..b31 of each bank)
973 MHz; with everything 810 MHz. The plates' own parasitics (1 to 2 fF to
VSS, about 1 fF to the node, 0.2 to 0.6 fF to the gate line, each of 93
units) take 17 % of the frequency at band 0, where every switch is off and
each unit hangs in series with its plate; all other wiring 15 %.

Ring-node capacitance, extracted (sum of the extraction's capacitors on the
node, devices' own capacitance not included; with the fixed node MIMs and
their drops: na 72.0, nb 73.9, nc 74.7 fF; without them, as drawn now:
na 69.0, nb 69.3, nc 71.6 fF),
of which 27.7 fF to the bank's plates; the part outside the bank block is
35.2 fF a node (this cell built without the bank, `VCO_NO_BANK=1`, Magic
extraction by hand), against 23 fF estimated in the schematic (Cwna..Cwnc).
The starvers' nodes: pa 31.6, qa 22.6 fF; bias lines vbp 162.6, vbn
152.4 fF.

## 5. Area

Outline 289.8 x 210.7 um; vco.area_um2 = 61 037 um2 (`signoff run
signoff/vco.toml`, 2026-12-22; 62 907 um2 with the fixed node MIMs' gap). The bank block is 37 x 167 um of it; the
rest is the columns (up to 121 um tall), the channel (15.5 um) and the
filter capacitors and resistors.

## 6. Schematic and open items

- LVS compares the drawn VCO with circuits/vco.spice, which holds no
  estimated wire loads and no fixed node MIMs: the extraction carries the
  drawn wiring, and every sign-off bench that holds the VCO simulates the
  extraction (signoff/climb.toml gives the vco cell its layout).
- reach_high stands open on signoff/pending (`vco:spec:reach_high`): the
  bias block that feeds the VCO is not drawn.
- The bank block's script is kept as its own file, sourced by
  layout/vco.tcl.
- Magic's extraction is capacitance only: the diffusion resistance of the
  partly contacted ring strips and the gate resistance of the long fingers
  are not in these figures.
- The bank block's script sets, from its namespace code, any global
  variable of a name it uses (Tcl resolves `set x` in `namespace eval` to
  an existing global). `layout/vco.tcl` therefore draws the bank block
  before any global of its own.

## 7. Bias cell

The bias block, `bias` (subckt bias of circuits/bias.spice: beta
multiplier, start-up, EN switches, V/R reference with its OTA, ladder,
two MIMs, current outputs), drawn alone in Magic by `layout/bias.tcl` in
the manner of the VCO's top cell: the kit's own device generators, columns
with one metal3 track a net, metal2 rows from each device's terminals to
the tracks, metal4 rows joining the columns in a channel below. `make
layout` writes `build/layout/bias.gds` beside vco.gds (log
build/layout/magic-bias.log, 1 s). Outline 96.3 x 144.2 um, bias.area_um2
= 13 884 um2 (`signoff run -j 2 signoff/vco.toml`, build/signoff/vco,
2026-12-22).

### 7.1 Floorplan

Left to right, columns 2.6 um apart, above an 11-row metal4 channel (VDD,
VSS, EN, enb, vbn, vbp, x, vgr, va, vtap, vz):

| column | holds | width x height, um |
|---|---|---|
| sw | XEn, XMoff2, XMoff3, XMs; XEp, XMoff1, XMoff4, XMpu | 10.0 x 23.2 |
| core | XRs1-2; XMx; XM2 (2 fingers), XM1, XM2 (2 fingers); the vbp row: XM3, XM4, XMB1-3 | 14.6 x 54.1 |
| ota | XMt; XMi1 (half), XMi2, XMi1 (half); XMl1-2; the vgr row: XMr, XMR1, XMR2; XCf 20 x 20 on top | 23.6 x 62.6 |
| rr | XRR1-9, nine bars; XCc 14 x 14 on top | 17.7 x 65.7 |
| rz | XRz, one 127.38 um bar | 2.5 x 135.1 |
| rl | XMlb, XRL1-12 (twelve bars, the tap vtap after the sixth), XMlt | 14.7 x 80.1 |

Ports VDD VSS EN IB_CMP IB_CP IB_VCO IR_CP IR_VCO are labelled on their
metal3 tracks in the top cell; inner nets on theirs, for probes.

The rz column sets the cell's height: Rz is one schematic device, one
bar of 127.38 um, 135.1 um with its heads and contacts; the next tallest
column, rl, is 80.1 um. The column floorplan is kept; laid across the
top of the other columns instead, the bar would give about 133 x 97 um
(about 12 900 um2, 7 % less; an estimate, not drawn). The resistors at w 1.41
(Section 7.3) grew the cell from 93.9 x 106.8 um (10 038 um2): 37.4 um
in height for Rz, 2.3 um in width for the rr and rz columns.

### 7.2 Placement and matching

- vbp row: the ten PMOS units of w 5, l 1 gated by vbp are one diffusion
  of ten fingers. Each drain strip serves the two fingers beside it, the
  source strips are shared: IB_CP, vbn (XM4), vbp (XM3, the diode, the
  middle strip), IB_VCO, IB_CMP. One row, one well, the same edges for
  every unit.
- vgr row: the seventeen units gated by vgr likewise, one end strip a
  single finger: IR_CP, IR_VCO x 3, va (XMr) x 2, IR_VCO, IR_CP x 2, so
  XMr's four fingers sit on the row's two middle drain strips.
- XM1 and XM2 (K = 4): XM2's four fingers as two devices of two, one on
  each side of XM1 in y, so the two share a centroid; one finger width
  (4 um) and length (2 um) throughout; XMx (same l) below them.
- OTA pair: A-BB-A in y. XMi1 as two single fingers of 5 um (w 10 after
  the parallel merge), XMi2 as one device of two 5 um fingers, between
  them; the tail XMt directly below.
- Load pair XMl1/XMl2: one diffusion of two fingers on a shared VDD strip,
  at XMr's unit size, next to the vgr row.
- Resistors: each an array of the kit's res_high_po generator (w 1.41 or
  0.69) with equal bars and metal1 links at their ends, one bar a
  schematic device. The ladder's twelve bars are one array, so alpha =
  1/2 by count; its switches XMlt and XMlb sit at its two ends.
- MIMs: XCf on the OTA column, at the pair's input that it filters; XCc
  on the R_R column, next to Rz. Each plate lies inside its column, 2 um
  or more from unrelated metal3.
- The switches and the start-up devices, the smallest, stand apart at the
  left, away from the mirror rows.

### 7.3 Resistor width

Every resistor of the cell is at a width the kit draws for
sky130_fd_pr__res_high_po (0.35, 0.69, 1.41, 2.85, 5.73 um, one generator
each): XRs1-2, XRR1-9 and XRz at w 1.41, by the kit's own
sky130_fd_pr__res_high_po_1p41 generator (the standard device, as the
VCO's Rd), and the ladder's twelve bars at 0.69. Magic extracts them as
sky130_fd_pr__res_high_po_1p41 and _0p69 with their drawn lengths, and LVS
matches them with the schematic's w 1.41 and 0.69.

The 1.41 lengths hold the resistances the block was tuned with (bars of
w 1), at tt, 27 C. Kit's model, one op (ngspice, 1 V across each bar,
build/run/res-w141/res.sp, run.log):

| device | bars | w 1: l, um | R a bar | w 1.41: l, um | R a bar | difference |
|---|---|---|---|---|---|---|
| Rs (XRs1-2) | 2 | 12 | 4277.6 | 17.37 | 4278.3 | +0.016 % |
| R_R (XRR1-9) | 9 | 29.6 | 9994.6 | 42.19 | 9994.5 | -0.001 % |
| Rz (XRz) | 1 | 90 | 29 614 | 127.38 | 29 614 | +0.001 % |

Lengths are on a 0.01 um grid. The head resistance (345.83 ohm um over
weff + 0.1558, no temperature coefficient, +-12.5 % at the res corners)
is a smaller share at w 1.41 (5.2 % of an Rs bar against 7.0 %), so the
bars follow the body's sheet corner (+13.8 / -14.8 %) and tc1 a little
more. The bias bench on the schematic (`bash benches/bias.sh CORNER T`),
before (build/run/bias-pre-CORNER-TT, bars of w 1) and after
(build/run/bias-w141-CORNER-TT), 2026-12-22:

| corner | T, C | IB_VCO, uA: w 1 / w 1.41 | IR_CP, uA | IR_VCO, uA | start-up EN / supply, us |
|---|---|---|---|---|---|
| tt | -40 | 8.105 / 8.110 (+0.06 %) | 12.858 / 12.861 | 20.570 / 20.574 | 0.351 / 0.029 -> 0.351 / 0.028 |
| tt | 125 | 12.827 / 12.800 (-0.21 %) | 11.823 / 11.817 | 18.907 / 18.898 | 0.220 / 0.031 -> 0.220 / 0.031 |
| ss | -40 | 6.716 / 6.686 (-0.44 %) | 10.833 / 10.800 | 17.336 / 17.284 | 0.484 / 0.104 -> 0.486 / 0.106 |
| ss | 125 | 10.556 / 10.479 (-0.72 %) | 9.965 / 9.928 | 15.943 / 15.884 | 0.294 / 0.048 -> 0.294 / 0.046 |
| ff | -40 | 10.285 / 10.353 (+0.65 %) | 15.677 / 15.734 | 25.068 / 25.159 | 0.242 / 0.021 -> 0.241 / 0.021 |
| ff | 125 | 16.528 / 16.601 (+0.44 %) | 14.406 / 14.448 | 23.026 / 23.094 | 0.160 / 0.022 -> 0.160 / 0.023 |

IB_CMP and IB_CP move with IB_VCO to within 0.002 %. IR moves by at
most 0.37 % (ss 125 C), IB by at most 0.72 % (ss 125 C); at tt 27 C the
change is -0.03 % on IB and under 0.01 % on IR (build/run/bias-pre-tt,
bias-w141-tt). Start-up moves by 2 ns at most; the OTA's offset by
0.003 mV at most; alpha is unchanged.

### 7.4 Checks

| check | result |
|---|---|
| Magic full rules on build/layout/bias.gds, by hand | 0 errors |
| signoff drc (KLayout deck, Magic full rules), both cells | 0 errors |
| signoff lvs (netgen, flattened, parallel and series merged) | match: 41 devices, 21 nets each side |
| signoff pex | bias.wiring_fF = 474.7 (vbp 41.5, vgr 85.4, vtap 81.3, va 56.0, enb 46.2, x 19.7, vz 38.7) |

`make layout extract`, then `signoff run -j 2 signoff/vco.toml --only
drc,lvs,pex` (17 s, build/signoff/vco). Magic full rules by hand: the
kit's Magic setup, `gds read`, `drc style drc(full)`, `drc check`,
`drc list count total` (0; a metal1 sliver added to the same cell reads 2).
A net's wiring is the sum of the extraction's capacitors on it; the
growth from 460.3 fF is mostly the longer rz and rr tracks (va +6.4,
vz +3.0).

### 7.5 Reach on both extractions

Band 0 at VH, `benches/reach.sh` on the bias block's extraction feeding
the VCO's (extracted, capacitance only): `signoff run -j 2
signoff/vco.toml`, build/signoff/vco/spec/reach/CORNER_temp_T (kept as
build/signoff/vco-w141), 2026-12-22, 1 min 41 s. The third column is the
same run with the bars of w 1; the last is Section 4's, with the bias
block's schematic (bars of w 1).

| corner | T, C | bias and VCO extracted, MHz | same, bars of w 1, MHz | bias schematic (w 1), MHz |
|---|---|---|---|---|
| tt | -40 | 1360.2 | 1360.2 | 1360.6 |
| tt | 125 | 1172.8 | 1172.8 | 1173.1 |
| ss | -40 | 1086.9 | 1087.1 | 1087.3 |
| ss | 125 | 967.3 | 967.5 | 967.6 |
| ff | -40 | 1667.7 | 1667.1 | 1667.7 |
| ff | 125 | 1485.0 | 1484.7 | 1485.1 |

reach_high (at least 800 MHz) holds at all six points; the least is
967.3 MHz at ss 125 C. DRC, LVS, pex and the layout fault pass in the
same run, whose verdict is `SIGNOFF PASS vco: 5 passed; not applicable:
lock, lef, rebuilt, goals`.

The bias bench on the extraction (`SIGNOFF_HEADER` and `SIGNOFF_NETLIST`
of that run's reach folder, `bash benches/bias.sh CORNER`, by hand,
build/run/bias-ext-CORNER-TT) against the schematic (`bash
benches/bias.sh CORNER T`, build/run/bias-w141-CORNER-TT): the output
currents agree within 0.12 %, the OTA's offset within 0.03 mV; start-up
from EN is 18-23 % slower, the most 0.573 us at ss -40 C (0.486 on the
schematic), under the block's 2 us, from the wiring on enb and on the
start-up node x. From a supply ramp the most is 0.150 us (ss -40 C; 0.106
on the schematic). The bench's first line reads "schematic" in these runs
too; their decks include the extraction (run.sp).

### 7.6 Schematic

The estimated wire loads have left subckt bias: Cwvbp and Cwvgr (now
drawn) are gone, and Cwo1-Cwo5, the routes from the bias block to the
other blocks, stand in circuits/pll.spice beside xbias on the same nets.
Benches that instantiate the bias block alone no longer carry those route
loads.
