vco_start: the VCO's fixed current after a cold start of bias and VCO
* ----------------------------------------------------------------------------
* vco_start.sp  Fixed-current filter settling from a cold start
* ----------------------------------------------------------------------------
* run by benches/vco_start.sh; bias and the VCO's fixed-current path (a copy
* of circuits/vco.spice's MD, Rf, Cf, MF and XSF) with one EN rising at 1 us
Vdd vdd 0 {vdd}
Vdl vdl 0 {vdd}
Ven en0 0 pwl(0 0 1u 0 1.0001u {vdd})
XE1 en0 en1 vdl 0 start_inv
XE2 en1 en vdl 0 start_inv
Xb vdd 0 en ib_cmp ib_cp ib_vco ir_cp ir_vco bias
* receivers of the other bias outputs
XLb1 ib_cmp ib_cmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLb2 ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLb3 ir_cp ir_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLb4 ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* the VCO's fixed-current path (same devices as circuits/vco.spice)
XMD ir_vco ir_vco 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 mult=6 m=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRf1 ir_vco rf1 0 sky130_fd_pr__res_high_po w=0.35 l=106.4
XRf2 rf1 rf2 0 sky130_fd_pr__res_high_po w=0.35 l=106.4
XRf3 rf2 rf3 0 sky130_fd_pr__res_high_po w=0.35 l=106.4
XRf4 rf3 rf4 0 sky130_fd_pr__res_high_po w=0.35 l=106.4
XRf5 rf4 rf5 0 sky130_fd_pr__res_high_po w=0.35 l=106.4
XRf6 rf5 rf6 0 sky130_fd_pr__res_high_po w=0.35 l=106.4
XRf7 rf6 rf7 0 sky130_fd_pr__res_high_po w=0.35 l=106.4
XRf8 rf7 rf8 0 sky130_fd_pr__res_high_po w=0.35 l=106.4
XRf9 rf8 rf9 0 sky130_fd_pr__res_high_po w=0.35 l=106.4
XRf10 rf9 rf10 0 sky130_fd_pr__res_high_po w=0.35 l=106.4
XRf11 rf10 rf11 0 sky130_fd_pr__res_high_po w=0.35 l=106.4
XRf12 rf11 vf 0 sky130_fd_pr__res_high_po w=0.35 l=106.4
XCf1 vf 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCf2 vf 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCf3 vf 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCf4 vf 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XMF nf vf 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 mult=9 m=9 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSF nsw en nf 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 mult=5 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* MF's drain at the V-to-I's node x, held at Vmid
Vx x 0 {0.5*vdd}
Vmf x nsw 0
.subckt start_inv a y vdd vss
XN y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends
* gear: trap rings on these stiff nodes and corrupts the branch current
.option method=gear
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 10n 201u 0 50n
wrdata vco_start.dat i(vmf) v(vf)
.endc
.end
