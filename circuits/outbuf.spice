* ----------------------------------------------------------------------------
* outbuf.spice  Tapered clock buffer with duty-cycle loop
* ----------------------------------------------------------------------------
* Sizes in um; one finger: ad = as = 0.29 W, pd = ps = 2 (W + 0.29).
.subckt outbuf VDD VSS IN OUT

* ---- stage 1: skew actuator, ~9 fF on the tap ----
* vc up: stronger pull-down, earlier fall of n1, higher duty at OUT.
* Range -9..+7 % of duty at tt, -14..+10 % at ss, -6..+6 % at ff.
XP1 n1 IN VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78  $ weak pull-up, centres the range
XNf n1 IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ floor: n1 still falls with vc at VSS
XNi n1 IN s1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNc s1 vc VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ control device, steep over vc 0.8-1.3 V

* ---- stages 2-4: x3.4 taper into 1 pF ----
XN2 n2 n1 VSS VSS sky130_fd_pr__nfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38
XP2 n2 n1 VDD VDD sky130_fd_pr__pfet_01v8 w=8.2 l=0.15 ad=2.378 as=2.378 pd=16.98 ps=16.98
XN3 n3 n2 VSS VSS sky130_fd_pr__nfet_01v8 w=5.8 l=0.15 m=2 mult=2 ad=1.682 as=1.682 pd=12.18 ps=12.18
XP3 n3 n2 VDD VDD sky130_fd_pr__pfet_01v8 w=14 l=0.15 m=2 mult=2 ad=4.06 as=4.06 pd=28.58 ps=28.58
XN4 OUT n3 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=8 mult=8 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ 40 um: 1 pF ~ 4x its input
XP4 OUT n3 VDD VDD sky130_fd_pr__pfet_01v8 w=13 l=0.15 m=8 mult=8 ad=3.77 as=3.77 pd=26.58 ps=26.58

* ---- duty sense: OUT averaged by two RC sections ----
* 15 k into 80 fF, then 25 k into the pair's gate (~25 fF): 0.1-0.24 V p-p
* of 800 MHz ripple left at sb. With 40 fF the OTA rectified the larger
* 400 MHz ripple and the loop settled at 48.7 %.
XRs1 OUT sa VSS sky130_fd_pr__res_high_po w=0.35 l=15.17
XCs1 sa VSS sky130_fd_pr__cap_mim_m3_1 w=6.17 l=6.17  $ 80 fF
XRs2 sa sb VSS sky130_fd_pr__res_high_po w=0.35 l=25.94

* ---- reference VDD/2 ----
XRr1 VDD ref VSS sky130_fd_pr__res_high_po w=0.35 l=106.4  $ 100 k each, 8.5 uA
XRr2 ref VSS VSS sky130_fd_pr__res_high_po w=0.35 l=106.4
XCr ref VSS sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32

* ---- integrator: 5-transistor OTA into Ci ----
XRb VDD nb VSS sky130_fd_pr__res_high_po w=0.35 l=52.86  $ 50 k: ~20 uA
XMB nb nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT tail nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* lvt pair: the tail sits >= 0.4 V up, so the ripple on sb can't modulate
* the tail current (a regular pair left 0.5 % of duty offset at ff)
XMA da ref tail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS vc sb tail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XML1 da da VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ balance near vc ~1.1 V, where the loop settles
XML2 vc da VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XCi vc VSS sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8  $ 160 fF: settles in ~20 ns at 800 MHz

* ---- estimated wire loads (0.15 fF/um) ----
Cw1 n1 VSS 2f $ 15 um
Cw2 n2 VSS 3f $ 20 um
Cw3 n3 VSS 6f $ 40 um
Cw4 OUT VSS 5f $ drains to the pin, 30 um wide metal
Cws sa VSS 3f $ sense tap, 20 um
Cwv vc VSS 3f $ 20 um
.ends outbuf
