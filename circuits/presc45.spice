* ----------------------------------------------------------------------------
* presc45.spice  TSPC 4/5 dual-modulus prescaler
* ----------------------------------------------------------------------------
* CLK: the VCO's divider tap OSC_D, full swing
* MC: from scount, 1 divides by 5, 0 by 4
* POUT: Q1, clocks pcount and scount
* Q1' = NOR(Q2, Q3), Q2' = Q1, Q3' = Q2 . MC
* No reset: every state joins the cycle within 3 clocks
* MC is read three CLK edges after POUT's rising edge, so scount must
* settle it within three VCO periods.
* Flip-flops hold complements a1..a3
* Minimum length throughout
* Cycle, MC timing and TSPC stages: doc/notes/divider.md, How it works.
.subckt presc45 VDD VSS CLK MC POUT
* clock input buffer: a small first inverter keeps the VCO tap's load low,
* the second drives the 12 clock gates of F1..F3 (about 10 fF with the route).
XMPB1 ckb CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ ~2.5 fF on CLK with MNB1
XMNB1 ckb CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPB2 ck ckb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ fanout ~4 into the clock gates
XMNB2 ck ckb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* F1: a1 = NOT Q1, first stage NAND(a2, a3)
XMP11 p1 a2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
XMP12 p1 a3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
XMP13 x1 ck p1 VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ clock device next to x1: x1 held while ck = 1
XMN11 x1 a2 n1a VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ two in series: wider than the 0.42 inverter pull-down
XMN12 n1a a3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
XMP14 y1 ck VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ precharge of y1 while ck = 0
XMN13 y1 x1 n1b VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ evaluate: y1 falls fast (limits the a1 dip)
XMN14 n1b ck VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
XMP15 a1 y1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
XMN15 a1 y1 n1c VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weaker than stage 2 (output dip)
XMN16 n1c ck VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP16 q1 a1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ q1 = Q1 into F2
XMN17 q1 a1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* F2: a2 = NOT Q2, first stage inverter on q1
XMP21 p2 q1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
XMP22 x2 ck p2 VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
XMN21 x2 q1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP23 y2 ck VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMN22 y2 x2 n2b VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
XMN23 n2b ck VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
XMP24 a2 y2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
XMN24 a2 y2 n2c VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMN25 n2c ck VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP25 q2 a2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ q2 = Q2 into F3
XMN26 q2 a2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* F3: a3 = NOT Q3, first stage NAND(q2, MC)
XMP31 p3 q2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
XMP32 p3 MC VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ MC input: 1.3 fF of gate with MN32
XMN31 x3 q2 n3a VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
XMP33 x3 ck p3 VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
XMN32 n3a MC VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
XMP34 y3 ck VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMN33 y3 x3 n3b VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
XMN34 n3b ck VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
XMP35 a3 y3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
XMN35 a3 y3 n3c VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMN36 n3c ck VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* POUT driver: POUT = Q1, into the two counters' clock buffers and ~60 um of route
XMPO1 POUT a1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XMNO1 POUT a1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
* estimated wire loads
Cwck ck VSS 6f $ internal clock, ~40 um of route at 0.15 fF/um
Cwa1 a1 VSS 2f $ ~12 um
Cwa2 a2 VSS 2f $ ~12 um
Cwa3 a3 VSS 2f $ ~12 um
Cwq1 q1 VSS 1.5f $ ~10 um
Cwq2 q2 VSS 1.5f $ ~10 um
.ends presc45
