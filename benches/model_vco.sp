model vco bench: bias + VCO + tap loads + the pump's IR input, one transient a level
* ----------------------------------------------------------------------------
* model_vco.sp  VCO frequency grid and IRP for the loop model
* ----------------------------------------------------------------------------
* model_vco_steps.spice (benches/model.sh): each transient's temperature,
* level, band step times, stop and step limit
.include model_vco_steps.spice
Vdd vdd 0 {vdd}
Vdl vdl 0 {vdd}
Xb vdd 0 en ib_cmp ib_cp ib_vco ir_cp ir_vco bias
* receivers of the bias outputs that the VCO doesn't take
XLb1 ib_cmp ib_cmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLb2 ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLb3 ir_cp ir_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* EN through two kit inverters
Ven en0 0 {vdd}
XE1 en0 en1 vdl 0 model_vco_inv
XE2 en1 en vdl 0 model_vco_inv
* VCTRL stiff, one level a transient
Vvc vcs 0 0
Rvc vcs vctrl 500
Cvc vctrl 0 0.4p $ C3's place, smaller
* band code in two groups, 31 to 16 to 0, each line through 1 kOhm
Vglo gs1 0 pwl(0 {vdd} 1 {vdd}) $ units 1-16
Vghi gs3 0 pwl(0 {vdd} 1 {vdd}) $ units 17-31
Rt1 gs1 t1 1k
Rt2 gs1 t2 1k
Rt3 gs1 t3 1k
Rt4 gs1 t4 1k
Rt5 gs1 t5 1k
Rt6 gs1 t6 1k
Rt7 gs1 t7 1k
Rt8 gs1 t8 1k
Rt9 gs1 t9 1k
Rt10 gs1 t10 1k
Rt11 gs1 t11 1k
Rt12 gs1 t12 1k
Rt13 gs1 t13 1k
Rt14 gs1 t14 1k
Rt15 gs1 t15 1k
Rt16 gs1 t16 1k
Rt17 gs3 t17 1k
Rt18 gs3 t18 1k
Rt19 gs3 t19 1k
Rt20 gs3 t20 1k
Rt21 gs3 t21 1k
Rt22 gs3 t22 1k
Rt23 gs3 t23 1k
Rt24 gs3 t24 1k
Rt25 gs3 t25 1k
Rt26 gs3 t26 1k
Rt27 gs3 t27 1k
Rt28 gs3 t28 1k
Rt29 gs3 t29 1k
Rt30 gs3 t30 1k
Rt31 gs3 t31 1k
Xvco vdd 0 en vctrl ir_vco ib_vco t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 osc_o osc_d irp vco
* IRP into a copy of the pump's IR input (circuits/cp.spice, EN high)
Virp irp ir 0
Cwirp irp 0 23f $ IRP route, 150 um
XMcr ir vcn nr 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 mult=4 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdr nr ir sr 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 mult=4 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsr sr vdd tr 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 mult=4 m=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMtr tr vdd 0 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 mult=4 m=4 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMcp lp vcn np 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 mult=4 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdp np ir sq 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 mult=4 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsq sq vdd tq 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 mult=4 m=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMtq tq vdd 0 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 mult=4 m=4 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMpd lp lp pr vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1 mult=4 m=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMps pr 0 pt vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 mult=4 m=4 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMpt pt 0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 mult=4 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcbs pcb 0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* its cascode bias
XMcbp vcn lp pcb vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcbn vcn vcn 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcbk vcn 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* OSC_O: outbuf's stages 1 and 2 (circuits/outbuf.spice)
XLo1p lo1 osc_o vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XLo1f lo1 osc_o 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLo1i lo1 osc_o ls1 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLo1c ls1 lvc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLo2n lo2 lo1 0 0 sky130_fd_pr__nfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38
XLo2p lo2 lo1 vdd vdd sky130_fd_pr__pfet_01v8 w=8.2 l=0.15 ad=2.378 as=2.378 pd=16.98 ps=16.98
Cwl1 lo1 0 2f $ 15 um
Cwl2 lo2 0 3f $ 20 um
* duty loop's vc, settled at 800 MHz (benches/duty.sh)
Vlvc lvc 0 {vcloop}
* OSC_D: presc45's clock buffer (circuits/presc45.spice)
XLd1p ld1 osc_d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XLd1n ld1 osc_d 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLd2p ld2 ld1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XLd2n ld2 ld1 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Cwld2 ld2 0 6f $ clock route, 40 um
.subckt model_vco_inv a y vdd vss
XN y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends
* the ring starts from na held low in the operating point
.ic v(xvco.na)=0
* klu: 40 % less CPU a time point here, same waveform
.option method=trap klu
.control
set wr_singlescale
set wr_vecnames
set numdgt=10
* only the vectors read
save v(osc_o) i(virp)
* supply from its source, no operating point
let vd = @vdd[dc]
set vdval = "$&vd"
echo "vdd_v = $&vd"
foreach k 1 2 3 4 5 6 7 8 9
  let tk = temp$k
  let vk = frac$k * $vdval
  option temp=$&tk
  alter vvc dc = $&vk
  * band 31, then 16 at t1, then 0 at t2
  let t1 = ta$k
  let t1e = tb$k
  let t2 = tc$k
  let t2e = td$k
  let ts = tstop$k
  let tm = tmax$k
  alter @vghi[pwl] = [ 0 $vdval $&t1 $vdval $&t1e 0 ]
  alter @vglo[pwl] = [ 0 $vdval $&t2 $vdval $&t2e 0 ]
  tran 5p $&ts 0 $&tm
  * IRP at the level, the transient's operating point
  let ir = i(virp)[0]
  let fk = frac$k
  echo "IRP $&tk $&fk $&ir"
  wrdata vco_k$k v(osc_o)
  destroy all
end
rusage all
.endc
.end
