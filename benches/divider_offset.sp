divider_offset: the divider's FB edge into PFD and pump, filter node held
* ----------------------------------------------------------------------------
* divider_offset.sp  Static phase offset from the divider's FB edge
* ----------------------------------------------------------------------------
* offset_params.spice, written by benches/divider_offset.sh: Vref, trim,
* vfrac, tstop, fbpulse (1: FB from a source of fbedge edges instead of the
* divider), ips (the VCO's IRP replica current at vfrac, benches/vco_irp.sp)
.include offset_params.spice
.include circuits/divider.spice
.param t0={trim-2*floor(trim/2)} t1={floor(trim/2)-2*floor(trim/4)} t2={floor(trim/4)-2*floor(trim/8)}
.param t3={floor(trim/8)-2*floor(trim/16)} t4={floor(trim/16)}
Vdd vdd 0 {vdd}
Ven en0 0 {vdd}
Ren en0 en 1k
* reference: Vref in offset_params.spice, 100 ps edges, behind 200 Ohm
Rref r0 ref 200
Cw_ref ref 0 15f
* divider clock as the VCO's tap drives it (benches/divider.sp)
Vclk c0 0 pulse(0 {vdd} 2n 40p 40p 585p 1.25n)
Rs c0 c1 200
XD1 c1 c2 vdd 0 divider_offset_inv wn=0.84 rr=2
XD2 c2 clk vdd 0 divider_offset_inv wn=1 rr=2
Cwo clk 0 8f
Vrst rs 0 pwl(0 0 5n 0 5.1n {vdd})
Rrst rs rstb 1k
Vp3 p3 0 {vdd}
* N = 32: P = 8, S = 0
Xdiv vdd 0 clk rstb 0 0 0 p3 0 0 fbd divider
* FB: the divider's, or a REF-like pulse for the reference case
Rfbd fbd fb {fbpulse ? 1e12 : 1e-3}
Vfbp f0 0 pulse(0 {vdd} {tfbp} {fbedge} {fbedge} 19.9n 40n)
Rfbp f0 fb {fbpulse ? 200 : 1e12}
Cw_fb fb 0 15f
Cfbl fb 0 2f
* blocks, as in circuits/pll.spice
Vt0 t0s 0 {t0*vdd}
Rt0 t0s t0 1k
Vt1 t1s 0 {t1*vdd}
Rt1 t1s t1 1k
Vt2 t2s 0 {t2*vdd}
Rt2 t2s t2 1k
Vt3 t3s 0 {t3*vdd}
Rt3 t3s t3 1k
Vt4 t4s 0 {t4*vdd}
Rt4 t4s t4 1k
Vpre pre 0 0
Vpreb preb 0 {vdd}
Vsel0 sel0 0 0
Vsel1 sel1 0 0
* bias; IB_CP and IR_CP spare, open
xbias vdd 0 en ib_cmp ib_cp ib_vco ir_cp ir_vco bias
xpfd vdd 0 ref fb up upb dn dnb pfd
xcp vdd 0 en up upb dn dnb t0 t1 t2 t3 t4 irp cpout cp
xlpf 0 cpout vctrl pre preb vtap lpf
xwc vdd 0 en cpout ib_cmp pre sel0 sel1 above below vtap wcomp
Cw_up up 0 5f
Cw_upb upb 0 5f
Cw_dn dn 0 5f
Cw_dnb dnb 0 5f
Cw_cp cpout 0 8f
Cw_vtap vtap 0 15f
Cw_vc vctrl 0 21f
* receivers of the VCO's bias
XRv ir_vco ir_vco 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 mult=6 m=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRb ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* the pump's reference as the VCO's IRP: the replica's current (six IRP
* units) into a copy of its IRP diode, one unit out (circuits/vco.spice)
Ips ps 0 {ips}
.include irp_feed.spice
Xirp vdd ps irp irp_feed
Cw_irp irp 0 23f
* filter node held at vfrac VDD
Vhold hn 0 {vfrac*vdd}
Rhold hn cpout 10
* charge meter: q = 1 pF x v(qm)
Fq 0 qm Vhold 1
Cq qm 0 1p
Rq qm 0 1e12
.subckt divider_offset_inv a y vdd vss wn=1 rr=2
XN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w={wn*rr} l=0.15 ad={0.29*wn*rr} as={0.29*wn*rr} pd={2*(wn*rr+0.29)} ps={2*(wn*rr+0.29)}
.ends
* PFD idle, filter at the held level, meter at zero
.ic v(xpfd.uy)={vdd} v(xpfd.dy)={vdd} v(xpfd.ux)={vdd} v(xpfd.dx)={vdd}
.ic v(xlpf.top1)={vfrac*vdd} v(vctrl)={vfrac*vdd} v(qm)=0
.option method=trap
.tran 10p {tstop} 0 20p
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
run
wrdata divider_offset.dat v(ref) v(fb) v(up) v(dn) v(qm)
.endc
