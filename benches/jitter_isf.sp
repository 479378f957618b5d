jitter isf bench: bias + VCO + tap loads at 800 MHz, charge kicks on one stage
* ----------------------------------------------------------------------------
* jitter_isf.sp  Impulse sensitivity of the ring and its gate lines' gain
* ----------------------------------------------------------------------------
* jitter_isf_params.spice (benches/jitter.sh): band lines, VCTRL, stop,
* step, run-in or ISF run
* jitter_vco_isf.spice: the VCO's copy with the kick sources on na, pa, qa
* and a source in series with each gate line of the starvers (run-in: 0 V)
* jitter_isf_ic.spice: run-in, na held low; ISF run, the run-in's end state
.include jitter_isf_params.spice
.include jitter_vco_isf.spice
.include jitter_isf_ic.spice
Vdd vdd 0 {vdd}
Vdl vdl 0 {vdd}
Xb vdd 0 vdd ib_cmp ib_cp ib_vco ir_cp ir_vco bias
* receivers of the bias outputs that the VCO doesn't take
XLb1 ib_cmp ib_cmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLb2 ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLb3 ir_cp ir_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pump reference diode on IRP
XLirp irp irp 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=4 mult=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
* VCTRL at the lock point behind the filter's R3 and C3 (as benches/vco.sh)
Vvc vcs 0 {vclock}
Rvc vcs vctrl 50k
Cvc vctrl 0 0.4p
Xvco vdd 0 vdd vctrl ir_vco ib_vco t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 osc_o osc_d irp vco_isf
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
* klu: the same waveform, less CPU a time point (doc/notes/model-fit.md)
.option method=trap klu
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
if runin > 0
* run-in: every node kept over its last points only
  tran 5p $&tstop $&tkeep $&tmax
  wrdata runin.dat all
else
  save v(xvco.na) v(xvco.nb) v(xvco.nc) v(xvco.pa) v(xvco.pb) v(xvco.pc) v(xvco.qa) v(xvco.qb) v(xvco.qc) v(xvco.vbp) v(xvco.vbn) v(xvco.vbp_s) v(xvco.vbn_s)
  tran 5p $&tstop 0 $&tmax
  wrdata ring.dat v(xvco.na) v(xvco.nb) v(xvco.nc) v(xvco.pa) v(xvco.pb) v(xvco.pc) v(xvco.qa) v(xvco.qb) v(xvco.qc) v(xvco.vbp) v(xvco.vbn) v(xvco.vbp_s) v(xvco.vbn_s)
end
rusage all
.endc
.end
