* ----------------------------------------------------------------------------
* scount.spice  TSPC swallow counter of the pulse-swallow divider
* ----------------------------------------------------------------------------
* CLK: POUT, rising edge
* S1 S0: S = N & 3, read at terminal count
* TC: pcount's terminal count, K takes S on its closing edge
* RSTB low: static reset to K = 0, MC = 0
* MC: to presc45, 1 while K > 0
* k1' = TC ? S1 : k1 . k0
* k0' = TC ? S0 : k1 . nk0
* Reload mux and clock buffer match pcount's, so P and S are sampled at
* the same instant. A change of N inside the flip-flops' own aperture at
* the reload edge is still caught half-changed.
* Counting, reset and the reload window: doc/notes/divider.md.
.subckt scount VDD VSS CLK S0 S1 TC RSTB MC
.subckt dffr0 VDD VSS D CK RST RSTB QN
* TSPC flip-flop, output QN = NOT D at the rising edge of CK, with an
* asynchronous reset to QN = 0: RSTB low holds y high (MP4) and cuts its
* pull-down (MN4); RST high holds QN low (MN7) statically, whatever CK is.
XMP1 p D VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
XMP2 x CK p VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ stage 1: x = NOT D while CK = 0
XMN1 x D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP3 y CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ stage 2 precharge
XMP4 y RSTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ reset holds y high
XMN4 y RSTB s1 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ reset cuts the evaluate path
XMN2 s1 x s2 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ stage 2 evaluate, stronger than stage 3 (output dip)
XMN3 s2 CK VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
XMP5 QN y VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ stage 3
XMN5 QN y s3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMN6 s3 CK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMN7 QN RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ reset holds QN low
Cwx x VSS 0.5f $ internal nodes, ~3 um each
Cwy y VSS 0.5f
.ends dffr0
* clock buffer: POUT sees one small inverter; ck drives the 8 clock gates.
* Sized for the same delay from CLK to ck as pcount's buffer (half its load).
XMPC1 ckb CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNC1 ckb CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPC2 ck ckb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNC2 ck ckb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* reset inverter
XMPR1 RST RSTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNR1 RST RSTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* flip-flops hold k1, k0
XK1 VDD VSS m1 ck RST RSTB k1 dffr0
XK0 VDD VSS m0 ck RST RSTB k0 dffr0
* complements
XMPI1 nk1 k1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNI1 nk1 k1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPI0 nk0 k0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNI0 nk0 k0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPIT tcb TC VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ TC pin: 1.3 fF here and 2.5 fF in the muxes
XMNIT tcb TC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* a1 = k1 . k0 = NOR(nk1, nk0); a0 = k1 . nk0 = NOR(nk1, k0)
XMPA1 pa1 nk1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPA2 a1 nk0 pa1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNA1 a1 nk1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNA2 a1 nk0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPA3 pa0 nk1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPA4 a0 k0 pa0 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNA3 a0 nk1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNA4 a0 k0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* reload muxes: m_i = AOI22(TC . S_i, tcb . a_i) = NOT k_i'
XMPM11 pm1 TC VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPM12 pm1 S1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ S1 pin: 1.3 fF of gate, as P_i in pcount
XMPM13 m1 tcb pm1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPM14 m1 a1 pm1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNM11 m1 TC nm11 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNM12 nm11 S1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNM13 m1 tcb nm12 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNM14 nm12 a1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPM01 pm0 TC VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPM02 pm0 S0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPM03 m0 tcb pm0 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPM04 m0 a0 pm0 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNM01 m0 TC nm01 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNM02 nm01 S0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNM03 m0 tcb nm02 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNM04 nm02 a0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* MC = NAND(nk1, nk0) = k1 + k0: into presc45's F3 (1.3 fF) and ~60 um of route
XMPO1 MC nk1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPO2 MC nk0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNO1 MC nk1 no1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNO2 no1 nk0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* estimated wire loads
Cwck ck VSS 3f $ clock to two flip-flops, ~20 um
Cwrst RST VSS 1.5f $ ~10 um
Cwtcb tcb VSS 1.5f $ ~10 um
.ends scount
