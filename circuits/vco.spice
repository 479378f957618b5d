* vco: three-stage current-starved inverter ring with a graded capacitor bank
*
* Ports: VDD VSS EN VCTRL IR IB T1..T31 OSC_O OSC_D (doc/blocks.md).
*   IR   20 uA from bias's V/R reference, sourced into a diode here
*   IB   10 uA from bias's beta multiplier, sourced into a diode here
*   Tk   bank unit k on (slower); band b = T1..Tb high, band 0 fastest
*   OSC_O, OSC_D  full-swing CMOS taps for outbuf and the prescaler
*
* How it tunes. f ~ I_ring / (k C_node VDD). The starving current is mirrored
* (1:20) from a sum I_sum = I_fix + I_ctrl:
*   I_fix  = ~1 x IR (MD -> RC filter, 34 kHz at tt -> MF): alpha VDD / R_R
*   I_ctrl = VCTRL / Rd: an OTA forces VCTRL onto node x across Rd (17 k)
* Both go as VDD/R of one resistor type, so Kvco/f = (1/Rd) / I_ring is a
* resistor ratio over VDD, the same in every band (the architecture's
* ratio-set gain). I_fix is ~28 % of I_sum at Vmid, which sets the span
* f(VH)/f(VL) - 1 to 47-65 % over the corners (needed for the reach at the
* slow and fast corners; figures and runs in doc/notes/vco.md).
*
* Why the V-to-I has a native input pair (nfet_03v3_nvt). The window is
* 0.32..0.68 VDD: 0.55..1.16 V at 1.71 V. At ss/-40 C the kit's nfet_01v8
* needs ~0.7 V of VGS (dead at VL, R6) and its pfet_01v8 ~1.2 V of VSG (dead
* at VH), and even the lvt devices leave no common-mode range. The native
* NMOS has VGS 0.05-0.27 V at 5 uA at every corner: its folded-cascode OTA
* works across the whole window at 1.71-1.89 V and -40..125 C.
*
* Why lvt devices in the ring. With pfet_01v8 (|Vth| ~1 V) the rising edge
* starts only once the input is ~1 V below VDD, so f went as VDD^1.3 and the
* ring lost 25 % at ss/-40 C (band 0 missed 880 MHz at VH). pfet_01v8_lvt
* starvers (L 0.7, twice the lvt's Lmin of 0.35) and inverters (L 0.35), and
* nfet_01v8_lvt inverters, cut the supply sensitivity about threefold
* (design failures in doc/notes/vco.md). N starvers: nfet_01v8, L 0.6.
*
* Bank: three identical banks, one on each ring node, of 31 MIM units graded
* geometrically (9.6 to 30.5 fF), fitted so that every band step is ~3.75 %
* of f at tt (3.6-4.45 % over the corners). Unit k's MIM (c0 on the ring
* node) goes to VSS through an NMOS switch whose width scales with the unit
* (0.1 um/fF: Ron C estimated ~5 ps). Off, the MIM's lower plate floats on
* the switch's junction and swings with the node: ~11 % of the unit remains.
* Every unit is at least the MIM's 2 x 2 um minimum (9.2 fF); a 43 fF fixed
* MIM per node makes the smallest unit (9.6 fF) a 3.7 % step at band 0.
*
* Taps: OSC_O from na, OSC_D from nb, each through two inverters; nc drives
* an identical dummy tap, so every ring node carries one tap.
*
* EN low: the bias lines go to their rails (P starvers and V-to-I off), the
* sums are cut, the ring is held at na = 0, nb = 1, nc = 0; nothing is drawn
* from VDD. IR and IB stay diode loads of bias's outputs (bias's EN stops
* them), so the 34 kHz filter stays charged and the ring restarts at once.
*
* Sizes in um (the kit's models scale by 1u); one finger: ad = as = 0.29 W,
* pd = ps = 2 (W + 0.29). Wire loads: Cw*, 0.15 fF/um of route.

.subckt vco VDD VSS EN VCTRL IR IB T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14
+ T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 OSC_O OSC_D

* ---- enable inverter ----
XEp enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEn enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- fixed part: IR -> MD, RC filter (1.2 MOhm, 3.9 pF: 34 kHz at tt, 46 kHz at ff/-40 C) -> MF ----
XMD IR IR VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ IR diode, 20 uA, L 2 for matching and flicker
* Rf: 12 x 100 k res_high_po (w 0.35), 1.2 MOhm
XRf1 IR rf1 VSS sky130_fd_pr__res_high_po w=0.35 l=106.4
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
* Cf: 4 x MIM 22 x 22, 3.9 pF
XCf1 vf VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCf2 vf VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCf3 vf VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCf4 vf VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XMF nf vf VSS VSS sky130_fd_pr__nfet_01v8 w=4.1 l=2 ad=1.189 as=1.189 pd=8.78 ps=8.78  $ 1.02 x MD: 20.5 uA, ~28 % of I_sum at Vmid
XSF vbp EN nf VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ EN switch, a few mV drop

* ---- V-to-I: a folded-cascode OTA forces VCTRL on x across Rd: I_ctrl = VCTRL / Rd ----
XMB0 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ IB diode, 10 uA
XMT ntl IB nt0 VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ tail 10 uA; its drain sits >= 0.44 V above VSS at VL (ss/-40 C)
XST nt0 EN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ EN switch
XMA fa VCTRL ntl VSS sky130_fd_pr__nfet_03v3_nvt w=20 l=0.9 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ native pair, VGS 0.05-0.27 V; L 0.9 is the kit's longest native bin
XMBx fb x ntl VSS sky130_fd_pr__nfet_03v3_nvt w=20 l=0.9 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMP3 fa vbo VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ folding sources, 10 uA each, VSD 0.25-0.44 V over the corners
XMP4 fb vbo VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMC1 oa vcas fa VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ folding cascodes, 5 uA each (fa, fb >= 0.2 V above the pair's source at VH)
XMC2 ob vcas fb VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN5 ob ob VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ mirror diode on the x side
XMN6 oa ob VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ output on the VCTRL side: x up -> oa up -> M1 less current
* bias of the folding sources (10 uA) and of the cascodes (5 uA)
XMB1 vbo IB nb1 VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSB1 nb1 EN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB2 vbo vbo VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMB4 vcas IB nb4 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSB4 nb4 EN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB3 vcas vcas VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 32 x the cascodes' density: folding nodes 0.25-0.44 V below VDD
XPo1 vbo EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ EN low: folding sources off
* output device M1 (lvt: its gate stays >= 0.6 V above VSS, VH at ss/-40 C) with a 2 k
* degeneration Rs that also matches it to its copy M1b
XRs1 VDD s1 VSS sky130_fd_pr__res_high_po w=1.41 l=7.7
XM1 x oa s1 VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XRd1 x rd1 VSS sky130_fd_pr__res_high_po w=1.41 l=17.35
XRd2 rd1 rd2 VSS sky130_fd_pr__res_high_po w=1.41 l=17.35
XRd3 rd2 rd3 VSS sky130_fd_pr__res_high_po w=1.41 l=17.35
XRd4 rd3 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=17.35
XRs2 VDD s2 VSS sky130_fd_pr__res_high_po w=1.41 l=7.7
XM1b ic oa s2 VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XPo2 oa EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ EN low: M1, M1b off
* Cc: dominant pole at oa; ~1 pF gives ~10 % overshoot on a VCTRL step (tt),
* x settles in ~10 ns: a ~40 MHz V-to-I under a ~1 MHz loop
XCc oa VDD sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XMNc ic ic VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ I_ctrl folded back into an NMOS sink on the sum
XMNc2 ncs ic VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSC vbp EN ncs VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- sum (PMOS diode at vbp) and the starving bias lines ----
XMPS vbp vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.8 l=0.7 ad=1.392 as=1.392 pd=10.18 ps=10.18  $ I_sum, 1:20 to the P starvers (lvt: vbp >= 0.53 V leaves the sinks VDS)
XMPS2 vbn vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.8 l=0.7 ad=1.392 as=1.392 pd=10.18 ps=10.18  $ copies I_sum into MNS
XMNS vbn vbn VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.6 ad=0.928 as=0.928 pd=6.98 ps=6.98  $ 1:20 to the N starvers; at I_sum (~70 uA) vbn recovers in ~5 ns
XPoff vbp EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNoff vbn enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* no decoupling on vbp, vbn: 1.5 pF on each slowed the lines' recovery after
* start-up to ~15 ns (design failure 7); the ripple without them is ~15 mV p-p

* ---- ring ----
XP1 pa vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=96 l=0.7 ad=27.84 as=27.84 pd=192.6 ps=192.6  $ P starver, 2 x the lvt's Lmin
XI1p na nc pa VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 ad=13.92 as=13.92 pd=96.58 ps=96.58  $ inverter: lvt, so the edge starts early at 1.71 V
XI1n na nc qa VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
XN1 qa vbn VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=0.6 ad=18.56 as=18.56 pd=128.6 ps=128.6  $ N starver, 4 x Lmin (flicker, matching to MNS)
XP2 pb vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=96 l=0.7 ad=27.84 as=27.84 pd=192.6 ps=192.6
XI2p nb na pb VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 ad=13.92 as=13.92 pd=96.58 ps=96.58
XI2n nb na qb VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
XN2 qb vbn VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=0.6 ad=18.56 as=18.56 pd=128.6 ps=128.6
XP3 pc vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=96 l=0.7 ad=27.84 as=27.84 pd=192.6 ps=192.6
XI3p nc nb pc VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 ad=13.92 as=13.92 pd=96.58 ps=96.58
XI3n nc nb qc VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
XN3 qc vbn VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=0.6 ad=18.56 as=18.56 pd=128.6 ps=128.6
* hold while EN is low (na = 0, nb = 1, nc = 0), with off dummies for equal loads
XHa na enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDa na VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHb nb EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDb nb VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHc nc enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDc nc VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* fixed node capacitance: with it the smallest MIM unit is a 3.7 % step at band 0 (tt)
XC0a na VSS sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
XC0b nb VSS sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
XC0c nc VSS sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
* banks (one per node, identical)
XBa na VSS T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16
+ T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 vco_bank
XBb nb VSS T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16
+ T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 vco_bank
XBc nc VSS T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16
+ T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 vco_bank

* ---- taps: two inverters each; the first small (light on the ring node) ----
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

* ---- estimated wire loads (0.15 fF/um) ----
Cwna na VSS 23f $ ring node across its bank, 150 um
Cwnb nb VSS 23f $ 150 um
Cwnc nc VSS 23f $ 150 um
Cwvbp vbp VSS 15f $ to the three P starvers, 100 um
Cwvbn vbn VSS 15f $ to the three N starvers, 100 um
Cwo OSC_O VSS 15f $ tap to the block edge, 100 um
Cwd OSC_D VSS 15f $ 100 um
Cwtd td VSS 15f $ dummy tap, same stub
Cwvc VCTRL VSS 8f $ 50 um to the V-to-I input
.ends vco

* one bank: 31 MIM units graded ~3.9 % apart in size (fitted to the measured band
* steps at tt, Vmid: ~3.75 % of f each), each switched to VSS by an NMOS of
* 0.1 um per fF. The lower plate (c1) is the switch's node.
.subckt vco_bank N VSS T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16
+ T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31
XC1 N b1 sky130_fd_pr__cap_mim_m3_1 w=2.04 l=2.04  $  9.59 fF
XS1 b1 T1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.96 l=0.15 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
XC2 N b2 sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.08  $  9.95 fF
XS2 b2 T2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.99 l=0.15 ad=0.2871 as=0.2871 pd=2.56 ps=2.56
XC3 N b3 sky130_fd_pr__cap_mim_m3_1 w=2.13 l=2.13  $ 10.40 fF
XS3 b3 T3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.04 l=0.15 ad=0.3016 as=0.3016 pd=2.66 ps=2.66
XC4 N b4 sky130_fd_pr__cap_mim_m3_1 w=2.17 l=2.17  $ 10.76 fF
XS4 b4 T4 VSS VSS sky130_fd_pr__nfet_01v8 w=1.08 l=0.15 ad=0.3132 as=0.3132 pd=2.74 ps=2.74
XC5 N b5 sky130_fd_pr__cap_mim_m3_1 w=2.21 l=2.21  $ 11.14 fF
XS5 b5 T5 VSS VSS sky130_fd_pr__nfet_01v8 w=1.11 l=0.15 ad=0.3219 as=0.3219 pd=2.8 ps=2.8
XC6 N b6 sky130_fd_pr__cap_mim_m3_1 w=2.26 l=2.26  $ 11.62 fF
XS6 b6 T6 VSS VSS sky130_fd_pr__nfet_01v8 w=1.16 l=0.15 ad=0.3364 as=0.3364 pd=2.9 ps=2.9
XC7 N b7 sky130_fd_pr__cap_mim_m3_1 w=2.31 l=2.31  $ 12.10 fF
XS7 b7 T7 VSS VSS sky130_fd_pr__nfet_01v8 w=1.21 l=0.15 ad=0.3509 as=0.3509 pd=3 ps=3
XC8 N b8 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35  $ 12.50 fF
XS8 b8 T8 VSS VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XC9 N b9 sky130_fd_pr__cap_mim_m3_1 w=2.40 l=2.40  $ 13.00 fF
XS9 b9 T9 VSS VSS sky130_fd_pr__nfet_01v8 w=1.30 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XC10 N b10 sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45  $ 13.52 fF
XS10 b10 T10 VSS VSS sky130_fd_pr__nfet_01v8 w=1.35 l=0.15 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
XC11 N b11 sky130_fd_pr__cap_mim_m3_1 w=2.50 l=2.50  $ 14.04 fF
XS11 b11 T11 VSS VSS sky130_fd_pr__nfet_01v8 w=1.40 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
XC12 N b12 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55  $ 14.58 fF
XS12 b12 T12 VSS VSS sky130_fd_pr__nfet_01v8 w=1.46 l=0.15 ad=0.4234 as=0.4234 pd=3.5 ps=3.5
XC13 N b13 sky130_fd_pr__cap_mim_m3_1 w=2.61 l=2.61  $ 15.24 fF
XS13 b13 T13 VSS VSS sky130_fd_pr__nfet_01v8 w=1.52 l=0.15 ad=0.4408 as=0.4408 pd=3.62 ps=3.62
XC14 N b14 sky130_fd_pr__cap_mim_m3_1 w=2.66 l=2.66  $ 15.79 fF
XS14 b14 T14 VSS VSS sky130_fd_pr__nfet_01v8 w=1.58 l=0.15 ad=0.4582 as=0.4582 pd=3.74 ps=3.74
XC15 N b15 sky130_fd_pr__cap_mim_m3_1 w=2.71 l=2.71  $ 16.36 fF
XS15 b15 T15 VSS VSS sky130_fd_pr__nfet_01v8 w=1.64 l=0.15 ad=0.4756 as=0.4756 pd=3.86 ps=3.86
XC16 N b16 sky130_fd_pr__cap_mim_m3_1 w=2.77 l=2.77  $ 17.05 fF
XS16 b16 T16 VSS VSS sky130_fd_pr__nfet_01v8 w=1.71 l=0.15 ad=0.4959 as=0.4959 pd=4 ps=4
XC17 N b17 sky130_fd_pr__cap_mim_m3_1 w=2.83 l=2.83  $ 17.76 fF
XS17 b17 T17 VSS VSS sky130_fd_pr__nfet_01v8 w=1.78 l=0.15 ad=0.5162 as=0.5162 pd=4.14 ps=4.14
XC18 N b18 sky130_fd_pr__cap_mim_m3_1 w=2.88 l=2.88  $ 18.36 fF
XS18 b18 T18 VSS VSS sky130_fd_pr__nfet_01v8 w=1.84 l=0.15 ad=0.5336 as=0.5336 pd=4.26 ps=4.26
XC19 N b19 sky130_fd_pr__cap_mim_m3_1 w=2.94 l=2.94  $ 19.10 fF
XS19 b19 T19 VSS VSS sky130_fd_pr__nfet_01v8 w=1.91 l=0.15 ad=0.5539 as=0.5539 pd=4.4 ps=4.4
XC20 N b20 sky130_fd_pr__cap_mim_m3_1 w=3.00 l=3.00  $ 19.84 fF
XS20 b20 T20 VSS VSS sky130_fd_pr__nfet_01v8 w=1.98 l=0.15 ad=0.5742 as=0.5742 pd=4.54 ps=4.54
XC21 N b21 sky130_fd_pr__cap_mim_m3_1 w=3.06 l=3.06  $ 20.61 fF
XS21 b21 T21 VSS VSS sky130_fd_pr__nfet_01v8 w=2.06 l=0.15 ad=0.5974 as=0.5974 pd=4.7 ps=4.7
XC22 N b22 sky130_fd_pr__cap_mim_m3_1 w=3.13 l=3.13  $ 21.52 fF
XS22 b22 T22 VSS VSS sky130_fd_pr__nfet_01v8 w=2.15 l=0.15 ad=0.6235 as=0.6235 pd=4.88 ps=4.88
XC23 N b23 sky130_fd_pr__cap_mim_m3_1 w=3.19 l=3.19  $ 22.31 fF
XS23 b23 T23 VSS VSS sky130_fd_pr__nfet_01v8 w=2.23 l=0.15 ad=0.6467 as=0.6467 pd=5.04 ps=5.04
XC24 N b24 sky130_fd_pr__cap_mim_m3_1 w=3.26 l=3.26  $ 23.26 fF
XS24 b24 T24 VSS VSS sky130_fd_pr__nfet_01v8 w=2.33 l=0.15 ad=0.6757 as=0.6757 pd=5.24 ps=5.24
XC25 N b25 sky130_fd_pr__cap_mim_m3_1 w=3.32 l=3.32  $ 24.08 fF
XS25 b25 T25 VSS VSS sky130_fd_pr__nfet_01v8 w=2.41 l=0.15 ad=0.6989 as=0.6989 pd=5.4 ps=5.4
XC26 N b26 sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39  $ 25.06 fF
XS26 b26 T26 VSS VSS sky130_fd_pr__nfet_01v8 w=2.51 l=0.15 ad=0.7279 as=0.7279 pd=5.6 ps=5.6
XC27 N b27 sky130_fd_pr__cap_mim_m3_1 w=3.46 l=3.46  $ 26.06 fF
XS27 b27 T27 VSS VSS sky130_fd_pr__nfet_01v8 w=2.61 l=0.15 ad=0.7569 as=0.7569 pd=5.8 ps=5.8
XC28 N b28 sky130_fd_pr__cap_mim_m3_1 w=3.53 l=3.53  $ 27.08 fF
XS28 b28 T28 VSS VSS sky130_fd_pr__nfet_01v8 w=2.71 l=0.15 ad=0.7859 as=0.7859 pd=6 ps=6
XC29 N b29 sky130_fd_pr__cap_mim_m3_1 w=3.60 l=3.60  $ 28.12 fF
XS29 b29 T29 VSS VSS sky130_fd_pr__nfet_01v8 w=2.81 l=0.15 ad=0.8149 as=0.8149 pd=6.2 ps=6.2
XC30 N b30 sky130_fd_pr__cap_mim_m3_1 w=3.68 l=3.68  $ 29.34 fF
XS30 b30 T30 VSS VSS sky130_fd_pr__nfet_01v8 w=2.93 l=0.15 ad=0.8497 as=0.8497 pd=6.44 ps=6.44
XC31 N b31 sky130_fd_pr__cap_mim_m3_1 w=3.75 l=3.75  $ 30.42 fF
XS31 b31 T31 VSS VSS sky130_fd_pr__nfet_01v8 w=3.04 l=0.15 ad=0.8816 as=0.8816 pd=6.66 ps=6.66
.ends vco_bank
