* ----------------------------------------------------------------------------
* wcomp.spice  Window comparator on VCTRL, with precharge tap
* ----------------------------------------------------------------------------
.subckt wcomp VDD VSS EN VCTRL IB PRE SEL0 SEL1 ABOVE BELOW VTAP
+ fl=0.32 fh=0.68 fhy=0.01111 rthr=180k rpre=1750

* --- kit figures at nominal (res_high_po, w >= 0.69 um): R = rh/(weff+0.1558)
* + rsh*(l+0.247)/weff, weff = w-0.001, rsh = 325 ohm/sq, rh = 345.83 ohm um.
.param rp_rsh=325 rp_rh=345.83 rp_dl=0.247

* === Threshold ladder, rthr = 180 kOhm: 10 uA (18 uW) while EN. ===========
* Taps (fractions of VDD): VLlo = fl-fhy/2, VLhi = fl+fhy/2, VHlo, VHhi.
* The EN switches' on-resistance (tt: N 10 um 76 ohm, P 20 um 162 ohm) is
* taken off the end segments, so the taps sit at their fractions nominally;
* what is left over the corners is under 40 ohm of 180 kOhm (< 0.4 mV).
* w = 0.69 um: ~120 um a segment, kit mismatch ~0.2% a segment.
.param wt=0.69 wte={wt-0.001}
.param rt1={(fl-fhy/2)*rthr-76}
.param rt2={fhy*rthr}
.param rt3={(fh-fl-fhy)*rthr}
.param rt4={fhy*rthr}
.param rt5={(1-fh-fhy/2)*rthr-162}
.param lt1={(rt1-rp_rh/(wte+0.1558))*wte/rp_rsh-rp_dl}
.param lt2={(rt2-rp_rh/(wte+0.1558))*wte/rp_rsh-rp_dl}
.param lt3={(rt3-rp_rh/(wte+0.1558))*wte/rp_rsh-rp_dl}
.param lt4={(rt4-rp_rh/(wte+0.1558))*wte/rp_rsh-rp_dl}
.param lt5={(rt5-rp_rh/(wte+0.1558))*wte/rp_rsh-rp_dl}
XMTN tb EN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRT1 tb vllo VSS sky130_fd_pr__res_high_po w={wt} l={lt1}
XRT2 vllo vlhi VSS sky130_fd_pr__res_high_po w={wt} l={lt2}
XRT3 vlhi vhlo VSS sky130_fd_pr__res_high_po w={wt} l={lt3}
XRT4 vhlo vhhi VSS sky130_fd_pr__res_high_po w={wt} l={lt4}
XRT5 vhhi tt VSS sky130_fd_pr__res_high_po w={wt} l={lt5}
XMTP tt enb VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* === Precharge ladder, rpre = 1.75 kOhm: ~1 mA (1.9 mW) while PRE. =======
* Sized from the settling: C1 (65 pF, 72.5 pF at ss) through the tap's
* Thevenin resistance (rpre/4 = 440 ohm, 500 at ss), this mux gate and the
* lpf's gate (~160 ohm each at ss) gives tau ~ 60 ns: a 0.68 V step settles
* to 5 mV in 0.3 us, with room for a larger C1.
* Taps PL = fl, PM = 0.5, PH = fh. Switches' on-resistance (tt: N 100 um
* 7.5 ohm, P 300 um 10.8 ohm; ss 10.9/12.8, ff 4.2/9.1) is taken off the
* end segments: the taps move < 0.2% of VDD over the corners.
* w = 5.73 um, two in parallel (m=2): ~0.09 mA per um of width.
.param wp=5.73 wpe={wp-0.001}
.param rp1={2*(fl*rpre-7.5)}
.param rp2={2*(0.5-fl)*rpre}
.param rp3={2*(fh-0.5)*rpre}
.param rp4={2*((1-fh)*rpre-10.8)}
.param lp1={(rp1-rp_rh/(wpe+0.1558))*wpe/rp_rsh-rp_dl}
.param lp2={(rp2-rp_rh/(wpe+0.1558))*wpe/rp_rsh-rp_dl}
.param lp3={(rp3-rp_rh/(wpe+0.1558))*wpe/rp_rsh-rp_dl}
.param lp4={(rp4-rp_rh/(wpe+0.1558))*wpe/rp_rsh-rp_dl}
XMPN pb pon VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58
XRP1 pb pl VSS sky130_fd_pr__res_high_po w={wp} l={lp1} m=2 mult=2
XRP2 pl pm VSS sky130_fd_pr__res_high_po w={wp} l={lp2} m=2 mult=2
XRP3 pm ph VSS sky130_fd_pr__res_high_po w={wp} l={lp3} m=2 mult=2
XRP4 ph pt VSS sky130_fd_pr__res_high_po w={wp} l={lp4} m=2 mult=2
XMPP pt ponb VDD VDD sky130_fd_pr__pfet_01v8 w=300 l=0.15 ad=87 as=87 pd=600.58 ps=600.58
* ladder nodes' routes, ~50 um each
Cwp1 pl VSS 8f
Cwp2 pm VSS 8f
Cwp3 ph VSS 8f

* --- tap select onto VTAP: transmission gates of nfet_01v8_lvt (N 20 um)
* and pfet_01v8_lvt (P 100 um at its minimum L, 0.35 um; well on VDD):
* <= 200 ohm over 0.55-1.3 V at every corner and at ss, -40 C, 1.71 V,
* where regular devices are nearly off around Vmid (5.5 kOhm at 0.9 V).
XSLN pl gl VTAP VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSLP pl glb VTAP VDD sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 ad=29 as=29 pd=200.58 ps=200.58
XSMN pm gm VTAP VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSMP pm gmb VTAP VDD sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 ad=29 as=29 pd=200.58 ps=200.58
XSHN ph gh VTAP VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSHP ph ghb VTAP VDD sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 ad=29 as=29 pd=200.58 ps=200.58
* VTAP's route from the three gates to the pin, ~50 um (the top level
* carries the route to the filter)
CwVT VTAP VSS 8f

* --- select logic (minimum static gates):
*   pon = PRE.EN; gl = pon./SEL1.SEL0; gm = pon.(SEL1 xnor SEL0);
*   gh = /pon + SEL1./SEL0: with PRE = 0 the VH gate stays on, so VTAP and
*   the idle ladder are held at the keeper's level (below). Each gate's
*   complement drives the P half.
XIEN EN enb VDD VSS wcomp_inv
XGPE PRE EN ponb VDD VSS wcomp_nand2
* ponb drives the 300 um ladder switch (~0.5 pF): a stronger inverter
XIPE ponb pon VDD VSS wcomp_inv4
XIS1 SEL1 s1b VDD VSS wcomp_inv
XIS0 SEL0 s0b VDD VSS wcomp_inv
XGL pon s1b SEL0 glb VDD VSS wcomp_nand3
XGH1 SEL1 s0b xh VDD VSS wcomp_nand2
XGH2 pon xh gh VDD VSS wcomp_nand2
XGX1 SEL1 SEL0 xa VDD VSS wcomp_nand2
XGX2 s1b s0b xb VDD VSS wcomp_nand2
XGX3 xa xb xn VDD VSS wcomp_nand2
XGM pon xn gmb VDD VSS wcomp_nand2
XIGL glb gl VDD VSS wcomp_inv
XIGH gh ghb VDD VSS wcomp_inv
XIGM gmb gm VDD VSS wcomp_inv

* --- keeper: a 250 kOhm res_high_po divider with its tap on PH (0.68 VDD,
* the same fraction, so with PRE = 1 it moves no tap). With PRE = 0 the
* ladder's ends are open and, through the VH gate, it holds VTAP and the
* idle ladder at ~0.68 VDD: the filter's LVT gates then sit ~0.5 V beyond
* their off state. (First cut let VTAP float: at ff, 125 C, 1.71 V the idle
* ladder's switches leaked it up to VDD and the filter's PMOS gates leaked
* ~1 uA into C1; a 1 MOhm keeper still let it rise to 1.41 V, 73 nA.) The
* idle ladder leaks ~1 uA at ff, 125 C: through the keeper's 54 kOhm that
* lifts VTAP ~60 mV. 7 uA while EN; w = 0.35 um, ~80 and ~170 um long.
.param wk=0.35 wke={wk-0.001-0.0672*max(0.69-wk,0)}
.param rk1={(1-fh)*250k}
.param rk2={fh*250k}
.param lk1={(rk1-rp_rh/(wke+0.1558))*wke/rp_rsh-rp_dl}
.param lk2={(rk2-rp_rh/(wke+0.1558))*wke/rp_rsh-rp_dl}
XRK1 VDD ph VSS sky130_fd_pr__res_high_po w={wk} l={lk1}
XRK2 ph kb VSS sky130_fd_pr__res_high_po w={wk} l={lk2}
XMKN kb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* === Bias: IB (10 uA) into a diode of five 2 uA units (W 2 / L 2, long
* for matching and output resistance). EN = 0 shorts the diode's gate.
XMB0 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBD IB enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 4 uA into a PMOS diode (two units W 8 / L 1) for the VL comparator
XMB1 pd0 IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB2 pd0 pd0 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 m=2 mult=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* EN = 0 lifts the PMOS mirror's gate to VDD
XMB3 pd0 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* === VH comparator: ABOVE. ================================================
* Hysteresis: reference rh = VHhi while ABOVE = 0, VHlo while ABOVE = 1.
XHHN vhhi ab rh VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XHHP vhhi a rh VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XHLN vhlo a rh VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XHLP vhlo ab rh VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* ladder taps' route to the comparator, ~100 um
CwH rh VSS 15f
* Input pair W 3 / L 2: kit sigma(Vth) 3.356 mV um / sqrt(WL) gives
* 1.9 mV for the pair; long L keeps the gate in weak inversion at 2 uA.
XM1 d1 VCTRL tn VSS sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM2 x1 rh tn VSS sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
* Mirror load: pfet_01v8_lvt, W 4 / L 4. The regular PMOS needs 1.0-1.4 V
* of Vsg at 2 uA, which leaves the pair < 0.2 V of Vds at VH (first cut:
* -16 mV of systematic offset); the LVT's 0.75 V (0.91 V at ss, -40 C)
* leaves >= 0.4 V. Its mismatch (10.9 mV um / sqrt(WL), 3.9 mV for the
* pair) counts at gm_load/gm_pair ~ 0.4: 1.5 mV.
XM3 d1 d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4 x1 d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Tail 4 uA (two units)
XM5 tn IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Second stage: P twice the load at twice its current (4 uA), so it
* balances where the load does: no systematic offset.
XM6 y1 x1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM7 y1 IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* EN = 0: y1 high, ABOVE = 0
XM8 y1 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIA1 y1 a VDD VSS wcomp_inv
XIA2 a ab VDD VSS wcomp_inv
XIA3 ab ABOVE VDD VSS wcomp_inv

* === VL comparator: BELOW. ================================================
* Hysteresis: reference rl = VLlo while BELOW = 0, VLhi while BELOW = 1.
XLLN vllo nb rl VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLLP vllo b rl VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XLHN vlhi b rl VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLHP vlhi nb rl VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
CwL rl VSS 15f
* Input pair: pfet_01v8_lvt, W 6 / L 4, well on the common source. A
* regular PMOS needs ~1.2 V of Vsg at ss/-40 C: with VL at 0.55 V the tail
* would have no room under 1.71 V; the LVT's 0.87 V leaves ~0.3 V.
* Mismatch 10.9 mV um / sqrt(WL): 3.1 mV for the pair.
XM11 d2 VCTRL tp tp sky130_fd_pr__pfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM12 x2 rl tp tp sky130_fd_pr__pfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
* Mirror load W 2 / L 8 (strong inversion, low gm: its mismatch adds
* ~0.4 mV); the pair's drains sit at ~0.8 V, >= 0.4 V under tp.
XM13 d2 d2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM14 x2 d2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Tail 4 uA: two W 8 / L 1 units (low Vov for the headroom under tp)
XM15 tp pd0 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 m=2 mult=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Second stage: N twice the load at 4 uA (no systematic offset)
XM16 y2 x2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM17 y2 pd0 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 m=2 mult=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* EN = 0: y2 low, BELOW = 0
XM18 y2 enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIB1 y2 nb VDD VSS wcomp_inv
XIB2 nb b VDD VSS wcomp_inv
XIB3 nb BELOW VDD VSS wcomp_inv
.ends wcomp

* static gates, minimum size, P twice N
.subckt wcomp_inv A Y VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends wcomp_inv
.subckt wcomp_inv4 A Y VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends wcomp_inv4
.subckt wcomp_nand2 A B Y VDD VSS
XN1 Y A n1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN2 n1 B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends wcomp_nand2
.subckt wcomp_nand3 A B C Y VDD VSS
XN1 Y A n1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XN2 n1 B n2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XN3 n2 C VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP3 Y C VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends wcomp_nand3
