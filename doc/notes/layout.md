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
build/extracted/vco.spice), "schematic" ones from circuits/vco.spice with its
estimated wire loads Cw*, as on main before this branch's last commit (the
same command with `--schematic`). The bias block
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
| m1 | XM1, XM1b (two rows), XM1c | 22.3 |
| rs | XRs1 (4 bars), XRs2 (8), XRs3, XRd, XRz; XCm 30 x 30 on top | 31.8 |
| irp | XMNc (3 rows), XMNc3, XSC3, XPoi, XMPL (3 rows), XMIRP | 26.8 |
| bias | XMNS, XMNP, XNoff, XEn, XEp, XPoff, XMPS | 8.8 |
| ra, rb, rc | one ring stage each (below) | 11.6 each |
| gap | node MIMs XC0a-c, their VSS strap | 10.5 |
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
  pins (nc 3.25, nb 5.75, na 8.25 um up its west edge). The node MIMs XC0c
  (below the nc row), XC0b (below it, reached by a metal3 drop under the nc
  row) and XC0a (above the na row) sit in the 10 um gap; their bottom
  plates reach a VSS strap on their own metal4 strips.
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
| layout fault, tests/faults/vco_nb_drop.patch (the via3 from ring node nb to its MIM's drop left out) | caught by lvs: the layout's nb lacks XC0b's top plate, which floats with the drop |

CPU: `make layout` 3 s, `signoff extract` 7 s, DRC 12 s, LVS 9 s, the
fault 25 s; one reach run 35-130 s (Section 4's logs give each wall_s).

## 4. Extraction factor

Band 0 at VH (0.68 VDD), `benches/reach.sh` (bias + VCO + the output
buffer's and prescaler's input stages, 40 ns settle, four cycles, 55 steps a
cycle). Extracted: `signoff sim signoff/vco.toml reach --corner C`;
schematic: the same with `--schematic`; runs copied to
build/run/reach-ext-C and build/run/reach-sch-C (commands and logs in
build/run/reach-*.log).

| corner | T, C | extracted, MHz | schematic, MHz | factor |
|---|---|---|---|---|
| tt | -40 | 1146.0 | 1490.5 | 0.769 |
| tt | 125 | 995.6 | 1293.7 | 0.770 |
| ss | -40 | 903.1 | 1160.9 | 0.778 |
| ss | 125 | 810.0 | 1035.7 | 0.782 |
| ff | -40 | 1430.1 | 1872.4 | 0.764 |
| ff | 125 | 1273.6 | 1702.4 | 0.748 |

reach_high (at least 800 MHz) holds at all six points on the extraction;
the least is 810.0 MHz at ss 125 C, 1.2 % above. `signoff run
signoff/vco.toml --only spec -j 2` (256 s, build/run/spec-only.log) gives the
same six figures and reports the row as reach_high/schematic, passed at
809.949 MHz, with reach_high itself failed: "bias has no layout yet". The
bias block is drawn by no one here and feeds the VCO from its schematic, so
the row needs the pending entry `vco:spec:reach_high` (Section 6).

Band 31 at VL (0.32 VDD), `REACH_LOW=1` with the same commands at ff:
316.5 MHz extracted against 338.8 MHz schematic at -40 C (factor 0.934),
273.1 against 292.3 MHz at 125 C (0.934); build/run/reach-ext-ff and
build/run/reach-sch-ff-low.

Where the factor goes (ss 125 C, the extracted deck of build/run/reach-ext-ss
rerun by hand with parasitic capacitors removed, single period from the
deck's tp0): devices only, as fingered, 1144 MHz; with all wiring
capacitance except that on the bank's unit plates (b1..b31 of each bank)
973 MHz; with everything 810 MHz. The plates' own parasitics (1 to 2 fF to
VSS, about 1 fF to the node, 0.2 to 0.6 fF to the gate line, each of 93
units) take 17 % of the frequency at band 0, where every switch is off and
each unit hangs in series with its plate; all other wiring 15 %.

Ring-node capacitance, extracted (sum of the extraction's capacitors on the
node, devices' own capacitance not included): na 72.0, nb 73.9, nc 74.7 fF,
of which 27.7 fF to the bank's plates; the part outside the bank block is
35.2 fF a node (this cell built without the bank, `VCO_NO_BANK=1`, Magic
extraction by hand), against 23 fF estimated in the schematic (Cwna..Cwnc).
The starvers' nodes: pa 31.6, qa 22.6 fF; bias lines vbp 162.6, vbn
152.4 fF.

## 5. Area

Outline 298.7 x 210.7 um; vco.area_um2 = 62 907 um2 (`signoff run
signoff/vco.toml --only drc,lvs`). The bank block is 37 x 167 um of it; the
rest is the columns (up to 121 um tall), the channel (15.5 um) and the
filter capacitors and resistors.

## 6. Schematic and open items

- The LVS compares the drawn VCO with circuits/vco.spice without its
  estimated wire loads (the Cw* lines): their removal is the branch's last,
  separate commit, as it changes every schematic bench of the loop.
- signoff/pending needs `vco:spec:reach_high  the bias block has no
  layout; met with the drawn VCO on the bias's schematic, 809.9 MHz at ss
  125 C` (not written here: the file is the integrator's).
- Not run here: the whole `signoff run` (the integrator's), pex figures
  other than the extraction above, and any loop bench on the extraction.
- The bank block's script is kept as a `source`: it was merged, but not
  declared final, while this cell was drawn.
- Magic's extraction is capacitance only: the diffusion resistance of the
  partly contacted ring strips and the gate resistance of the long fingers
  are not in these figures.
- The bank block's script sets, from its namespace code, any global
  variable of a name it uses (Tcl resolves `set x` in `namespace eval` to
  an existing global). `layout/vco.tcl` therefore draws the bank block
  before any global of its own.
