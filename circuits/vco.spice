* ----------------------------------------------------------------------------
* vco.spice  Three-stage starved ring VCO with graded bank
* ----------------------------------------------------------------------------
.subckt vco VDD VSS EN VCTRL IR IB T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 OSC_O OSC_D IRP
* sizes in um; one finger each: ad = as = 0.29 W, pd = ps = 2 (W + 0.29)

* --- enable
XEp enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEn enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* --- fixed current: IR diode, 1.2 MOhm / 3.9 pF filter, MF sinks it from x
XMD IR IR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 mult=6 m=6 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ IR diode, 6 units of 1/8: low gm, quiet copies
XRf1 IR rf1 VSS sky130_fd_pr__res_high_po w=0.35 l=106.4  $ 12 x 100 k
XRf2 rf1 rf2 VSS sky130_fd_pr__res_high_po w=0.35 l=106.4
XRf3 rf2 rf3 VSS sky130_fd_pr__res_high_po w=0.35 l=106.4
XRf4 rf3 rf4 VSS sky130_fd_pr__res_high_po w=0.35 l=106.4
XRf5 rf4 rf5 VSS sky130_fd_pr__res_high_po w=0.35 l=106.4
XRf6 rf5 rf6 VSS sky130_fd_pr__res_high_po w=0.35 l=106.4
XRf7 rf6 rf7 VSS sky130_fd_pr__res_high_po w=0.35 l=106.4
XRf8 rf7 rf8 VSS sky130_fd_pr__res_high_po w=0.35 l=106.4
XRf9 rf8 rf9 VSS sky130_fd_pr__res_high_po w=0.35 l=106.4
XRf10 rf9 rf10 VSS sky130_fd_pr__res_high_po w=0.35 l=106.4
XRf11 rf10 rf11 VSS sky130_fd_pr__res_high_po w=0.35 l=106.4
XRf12 rf11 vf VSS sky130_fd_pr__res_high_po w=0.35 l=106.4
XCf1 vf VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ 4 x 0.97 pF: 34 kHz with Rf
XCf2 vf VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCf3 vf VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCf4 vf VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XMF nf vf VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 mult=9 m=9 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ I_fix = 1.5 IR, 11 % of I_sum at Vmid: M1 carries it too
XSF x EN nf VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 mult=5 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ EN switch

* --- V-to-I: native-input folded cascode forces VCTRL on x across Rd
XMB0 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ IB diode, 10 uA
XMT ntl IB nt0 VSS sky130_fd_pr__nfet_01v8 w=8 l=1 mult=8 m=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ tail 80 uA: the pair gm sets the input noise
XST nt0 EN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 mult=4 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ EN switch
XMA fa VCTRL ntl VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 mult=8 m=8 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ native pair (L 0.9 its longest): wide for gm and flicker
XMBx fb x ntl VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 mult=8 m=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP3 fa vbo VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 mult=5 m=5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ folding sources, 50 uA, long: low gm
XMP4 fb vbo VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 mult=5 m=5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMC1 oa vcas fa VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ folding cascodes, 10 uA
XMC2 ob vcas fb VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMN5 ob ob VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ mirror load, VDS margin at oa
XMN6 oa ob VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB1 vbo IB nb1 VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ folding bias, 10 uA
XSB1 nb1 EN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB2 vbo vbo VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMB4 vcas IB nb4 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ cascode bias, 5 uA
XSB4 nb4 EN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB3 vcas vcas VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 32 x the cascodes' density
XPo1 vbo EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ EN low: folding sources off
XRd x VSS VSS sky130_fd_pr__res_high_po w=1.41 l=15.2  $ Rd 3.77 k: I_ctrl = VCTRL / Rd
XRs1 VDD s1 VSS sky130_fd_pr__res_high_po w=1.41 l=4.93 mult=4 m=4  $ 1.41 k a bar: 0.09 V at Vmid, leaves M1 its VDS at VH
XM1 x oa s1 VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=1 mult=8 m=8 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ I_sum (Rd and MF), 8 units: VDSAT low, in saturation up to 0.70 VDD
XRs2 VDD s2 VSS sky130_fd_pr__res_high_po w=1.41 l=4.93 mult=8 m=8
XM1b vbn oa s2 VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=1 mult=16 m=16 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ 2 I_sum into the N diode: its noise halved
XPo2 oa EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ EN low: M1, M1b, M1c off
XCm oa cz sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ Miller, 1.9 pF, with a nulling resistor: the pole at x
XRz cz x VSS sky130_fd_pr__res_high_po w=1.41 l=10  $ 2.6 k, about 1 / gm of M1

* --- IRP: I_sum / 4 into a long NMOS diode, 4:9 out, then 1:6 in a long PMOS diode
XRs3 VDD s3 VSS sky130_fd_pr__res_high_po w=1.41 l=4.93
XM1c ic oa s3 VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=1 mult=2 m=2 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ two units: I_sum / 4
XMNc ic ic VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=6 mult=9 m=9 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ diode, 9 units
XMNc3 nc3 ic VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=6 mult=4 m=4 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 4 units: I_sum / 9
XSC3 ps EN nc3 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ EN switch
XMPL ps ps VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6.67 l=12 mult=6 m=6 ad=1.934 as=1.934 pd=13.92 ps=13.92  $ L 12 for matching; its gates and 1/gm filter ps
XMIRP IRP ps VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6.67 l=12 ad=1.934 as=1.934 pd=13.92 ps=13.92  $ IRP = I_sum / 54: the pump current of the 1:20 ring at 4.5 x its sum
XPoi ps EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ EN low: IRP off

* --- starving bias lines: M1b into the N diode, its copy into the P diode
XMNS vbn vbn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=19.2 l=0.6 mult=2 m=2 ad=5.568 as=5.568 pd=39.58 ps=39.58  $ 2 I_sum, 1:2.5 to the N starvers
XMNP vbp vbn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=19.2 l=0.6 ad=5.568 as=5.568 pd=39.58 ps=39.58  $ one unit of MNS: I_sum into MPS
XMPS vbp vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=28.8 l=0.7 ad=8.352 as=8.352 pd=58.18 ps=58.18  $ I_sum, 1:5 to the P starvers
XPoff vbp EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNoff vbn enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* --- ring
XPa pa vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=144 l=0.7 ad=41.76 as=41.76 pd=288.6 ps=288.6  $ P starver, 2 x the lvt Lmin; wide for headroom at VH
XIap na nc pa VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 ad=13.92 as=13.92 pd=96.58 ps=96.58  $ lvt: the edge starts early at 1.71 V
XIan na nc qa VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
XNa qa vbn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=96 l=0.6 ad=27.84 as=27.84 pd=192.6 ps=192.6  $ N starver, 4 x Lmin; lvt: a tenth of the nfet_01v8 1/f power
XPb pb vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=144 l=0.7 ad=41.76 as=41.76 pd=288.6 ps=288.6
XIbp nb na pb VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 ad=13.92 as=13.92 pd=96.58 ps=96.58
XIbn nb na qb VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
XNb qb vbn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=96 l=0.6 ad=27.84 as=27.84 pd=192.6 ps=192.6
XPc pc vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=144 l=0.7 ad=41.76 as=41.76 pd=288.6 ps=288.6
XIcp nc nb pc VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 ad=13.92 as=13.92 pd=96.58 ps=96.58
XIcn nc nb qc VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
XNc qc vbn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=96 l=0.6 ad=27.84 as=27.84 pd=192.6 ps=192.6
* hold while EN is low (na = 0, nb = 1, nc = 0), off dummies for equal loads
XHa na enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDa na VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHb nb EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDb nb VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHc nc enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDc nc VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* no fixed node MIM: each drawn node's 80-90 fF of wiring takes its place
* (doc/failures.md, vco 35)
XBa na VSS g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 g19 g20
+ g21 g22 g23 g24 g25 g26 g27 g28 g29 g30 g31 vco_bank
XBb nb VSS g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 g19 g20
+ g21 g22 g23 g24 g25 g26 g27 g28 g29 g30 g31 vco_bank
XBc nc VSS g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 g19 g20
+ g21 g22 g23 g24 g25 g26 g27 g28 g29 g30 g31 vco_bank

* --- plate bias: an off switch rests at vk, so it leaks ~50 nA a um
XMK vk vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ about 4 uA from the sum line; none while EN is low
XMKd vk vk VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 mult=30 m=30 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ replica of 120 um of switch; w 4 in the bank's range, a quarter of the instances
* gate drivers: T -> tb -> g, the second inverter's low rail at vk
XGa1p tb1 T1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGa1n tb1 T1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGb1p g1 tb1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGb1n g1 tb1 vk VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGa2p tb2 T2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGa2n tb2 T2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGb2p g2 tb2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGb2n g2 tb2 vk VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGa3p tb3 T3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGa3n tb3 T3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGb3p g3 tb3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGb3n g3 tb3 vk VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGa4p tb4 T4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGa4n tb4 T4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGb4p g4 tb4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGb4n g4 tb4 vk VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGa5p tb5 T5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGa5n tb5 T5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGb5p g5 tb5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGb5n g5 tb5 vk VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGa6p tb6 T6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGa6n tb6 T6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGb6p g6 tb6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGb6n g6 tb6 vk VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGa7p tb7 T7 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGa7n tb7 T7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGb7p g7 tb7 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGb7n g7 tb7 vk VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGa8p tb8 T8 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGa8n tb8 T8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGb8p g8 tb8 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGb8n g8 tb8 vk VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGa9p tb9 T9 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGa9n tb9 T9 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGb9p g9 tb9 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGb9n g9 tb9 vk VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGa10p tb10 T10 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGa10n tb10 T10 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGb10p g10 tb10 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGb10n g10 tb10 vk VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGa11p tb11 T11 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGa11n tb11 T11 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGb11p g11 tb11 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGb11n g11 tb11 vk VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGa12p tb12 T12 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGa12n tb12 T12 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGb12p g12 tb12 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGb12n g12 tb12 vk VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGa13p tb13 T13 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGa13n tb13 T13 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGb13p g13 tb13 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGb13n g13 tb13 vk VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGa14p tb14 T14 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGa14n tb14 T14 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGb14p g14 tb14 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGb14n g14 tb14 vk VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGa15p tb15 T15 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGa15n tb15 T15 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGb15p g15 tb15 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGb15n g15 tb15 vk VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGa16p tb16 T16 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGa16n tb16 T16 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGb16p g16 tb16 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGb16n g16 tb16 vk VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGa17p tb17 T17 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGa17n tb17 T17 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGb17p g17 tb17 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGb17n g17 tb17 vk VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGa18p tb18 T18 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGa18n tb18 T18 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGb18p g18 tb18 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGb18n g18 tb18 vk VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGa19p tb19 T19 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGa19n tb19 T19 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGb19p g19 tb19 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGb19n g19 tb19 vk VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGa20p tb20 T20 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGa20n tb20 T20 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGb20p g20 tb20 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGb20n g20 tb20 vk VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGa21p tb21 T21 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGa21n tb21 T21 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGb21p g21 tb21 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGb21n g21 tb21 vk VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGa22p tb22 T22 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGa22n tb22 T22 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGb22p g22 tb22 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGb22n g22 tb22 vk VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGa23p tb23 T23 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGa23n tb23 T23 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGb23p g23 tb23 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGb23n g23 tb23 vk VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGa24p tb24 T24 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGa24n tb24 T24 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGb24p g24 tb24 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGb24n g24 tb24 vk VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGa25p tb25 T25 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGa25n tb25 T25 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGb25p g25 tb25 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGb25n g25 tb25 vk VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGa26p tb26 T26 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGa26n tb26 T26 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGb26p g26 tb26 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGb26n g26 tb26 vk VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGa27p tb27 T27 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGa27n tb27 T27 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGb27p g27 tb27 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGb27n g27 tb27 vk VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGa28p tb28 T28 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGa28n tb28 T28 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGb28p g28 tb28 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGb28n g28 tb28 vk VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGa29p tb29 T29 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGa29n tb29 T29 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGb29p g29 tb29 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGb29n g29 tb29 vk VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGa30p tb30 T30 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGa30n tb30 T30 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGb30p g30 tb30 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGb30n g30 tb30 vk VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGa31p tb31 T31 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGa31n tb31 T31 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGb31p g31 tb31 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGb31n g31 tb31 vk VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* --- taps: two inverters each, the first small; nc drives a dummy
XTa1p ta na VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTa1n ta na VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTa2p OSC_O ta VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XTa2n OSC_O ta VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XTb1p tb nb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTb1n tb nb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTb2p OSC_D tb VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XTb2n OSC_D tb VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XTc1p tc nc VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTc1n tc nc VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTc2p td tc VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XTc2n td tc VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* wire loads: drawn (layout/vco.tcl), simulated from the extraction
.ends vco

* --- one bank: 31 graded MIM units, each switched to VSS by an NMOS
.subckt vco_bank N VSS G1 G2 G3 G4 G5 G6 G7 G8 G9 G10 G11 G12 G13 G14 G15 G16 G17 G18 G19 G20
+ G21 G22 G23 G24 G25 G26 G27 G28 G29 G30 G31
* units 1-7: 2 x 2 MIM with a wide switch, whose drain loads the off plate
* and trims the step; units 8-31: switch 0.1 um per fF
XC1 N b1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XS1 b1 G1 VSS VSS sky130_fd_pr__nfet_01v8 w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58
XC2 N b2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XS2 b2 G2 VSS VSS sky130_fd_pr__nfet_01v8 w=4.61 l=0.15 ad=1.337 as=1.337 pd=9.8 ps=9.8
XC3 N b3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XS3 b3 G3 VSS VSS sky130_fd_pr__nfet_01v8 w=3.78 l=0.15 ad=1.096 as=1.096 pd=8.14 ps=8.14
XC4 N b4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XS4 b4 G4 VSS VSS sky130_fd_pr__nfet_01v8 w=3.07 l=0.15 ad=0.8903 as=0.8903 pd=6.72 ps=6.72
XC5 N b5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XS5 b5 G5 VSS VSS sky130_fd_pr__nfet_01v8 w=2.34 l=0.15 ad=0.6786 as=0.6786 pd=5.26 ps=5.26
XC6 N b6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XS6 b6 G6 VSS VSS sky130_fd_pr__nfet_01v8 w=1.62 l=0.15 ad=0.4698 as=0.4698 pd=3.82 ps=3.82
XC7 N b7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XS7 b7 G7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.88 l=0.15 ad=0.2552 as=0.2552 pd=2.34 ps=2.34
XC8 N b8 sky130_fd_pr__cap_mim_m3_1 w=2.06 l=2.06
XS8 b8 G8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.93 l=0.15 ad=0.2697 as=0.2697 pd=2.44 ps=2.44
XC9 N b9 sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08
XS9 b9 G9 VSS VSS sky130_fd_pr__nfet_01v8 w=0.96 l=0.15 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
XC10 N b10 sky130_fd_pr__cap_mim_m3_1 w=2.13 l=2.13
XS10 b10 G10 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC11 N b11 sky130_fd_pr__cap_mim_m3_1 w=2.18 l=2.18
XS11 b11 G11 VSS VSS sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
XC12 N b12 sky130_fd_pr__cap_mim_m3_1 w=2.22 l=2.22
XS12 b12 G12 VSS VSS sky130_fd_pr__nfet_01v8 w=1.09 l=0.15 ad=0.3161 as=0.3161 pd=2.76 ps=2.76
XC13 N b13 sky130_fd_pr__cap_mim_m3_1 w=2.28 l=2.28
XS13 b13 G13 VSS VSS sky130_fd_pr__nfet_01v8 w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
XC14 N b14 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
XS14 b14 G14 VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XC15 N b15 sky130_fd_pr__cap_mim_m3_1 w=2.38 l=2.38
XS15 b15 G15 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XC16 N b16 sky130_fd_pr__cap_mim_m3_1 w=2.43 l=2.43
XS16 b16 G16 VSS VSS sky130_fd_pr__nfet_01v8 w=1.32 l=0.15 ad=0.3828 as=0.3828 pd=3.22 ps=3.22
XC17 N b17 sky130_fd_pr__cap_mim_m3_1 w=2.48 l=2.48
XS17 b17 G17 VSS VSS sky130_fd_pr__nfet_01v8 w=1.37 l=0.15 ad=0.3973 as=0.3973 pd=3.32 ps=3.32
XC18 N b18 sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
XS18 b18 G18 VSS VSS sky130_fd_pr__nfet_01v8 w=1.44 l=0.15 ad=0.4176 as=0.4176 pd=3.46 ps=3.46
XC19 N b19 sky130_fd_pr__cap_mim_m3_1 w=2.59 l=2.59
XS19 b19 G19 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XC20 N b20 sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
XS20 b20 G20 VSS VSS sky130_fd_pr__nfet_01v8 w=1.57 l=0.15 ad=0.4553 as=0.4553 pd=3.72 ps=3.72
XC21 N b21 sky130_fd_pr__cap_mim_m3_1 w=2.72 l=2.72
XS21 b21 G21 VSS VSS sky130_fd_pr__nfet_01v8 w=1.65 l=0.15 ad=0.4785 as=0.4785 pd=3.88 ps=3.88
XC22 N b22 sky130_fd_pr__cap_mim_m3_1 w=2.77 l=2.77
XS22 b22 G22 VSS VSS sky130_fd_pr__nfet_01v8 w=1.71 l=0.15 ad=0.4959 as=0.4959 pd=4 ps=4
XC23 N b23 sky130_fd_pr__cap_mim_m3_1 w=2.82 l=2.82
XS23 b23 G23 VSS VSS sky130_fd_pr__nfet_01v8 w=1.78 l=0.15 ad=0.5162 as=0.5162 pd=4.14 ps=4.14
XC24 N b24 sky130_fd_pr__cap_mim_m3_1 w=2.88 l=2.88
XS24 b24 G24 VSS VSS sky130_fd_pr__nfet_01v8 w=1.85 l=0.15 ad=0.5365 as=0.5365 pd=4.28 ps=4.28
XC25 N b25 sky130_fd_pr__cap_mim_m3_1 w=2.94 l=2.94
XS25 b25 G25 VSS VSS sky130_fd_pr__nfet_01v8 w=1.94 l=0.15 ad=0.5626 as=0.5626 pd=4.46 ps=4.46
XC26 N b26 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
XS26 b26 G26 VSS VSS sky130_fd_pr__nfet_01v8 w=2.03 l=0.15 ad=0.5887 as=0.5887 pd=4.64 ps=4.64
XC27 N b27 sky130_fd_pr__cap_mim_m3_1 w=3.07 l=3.07
XS27 b27 G27 VSS VSS sky130_fd_pr__nfet_01v8 w=2.11 l=0.15 ad=0.6119 as=0.6119 pd=4.8 ps=4.8
XC28 N b28 sky130_fd_pr__cap_mim_m3_1 w=3.14 l=3.14
XS28 b28 G28 VSS VSS sky130_fd_pr__nfet_01v8 w=2.21 l=0.15 ad=0.6409 as=0.6409 pd=5 ps=5
XC29 N b29 sky130_fd_pr__cap_mim_m3_1 w=3.21 l=3.21
XS29 b29 G29 VSS VSS sky130_fd_pr__nfet_01v8 w=2.3 l=0.15 ad=0.667 as=0.667 pd=5.18 ps=5.18
XC30 N b30 sky130_fd_pr__cap_mim_m3_1 w=3.27 l=3.27
XS30 b30 G30 VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
XC31 N b31 sky130_fd_pr__cap_mim_m3_1 w=3.35 l=3.35
XS31 b31 G31 VSS VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
.ends vco_bank
