* loop_settle: settling run of the loop's two-run form (transistor PFD, pump, filter, bias, comparators; behavioural oscillator and divider)
* The specification's two-run form for the loop (the whole transistor loop
* at 800 MHz takes over 30 minutes a corner here: doc/review.md, R7). This
* run holds the loop's slow parts on transistors: bias, pfd, cp, lpf and
* wcomp from circuits/. The oscillator and the divider are behavioural,
* fitted at this corner: the oscillator's frequency against VCTRL at the
* preset band is the transistor VCO's, measured by benches/loop.sh at five
* control voltages just before this run (a piecewise-linear XSPICE d_osc);
* the divider is an XSPICE d_fdiv by N, the count that benches/divider.sp
* shows on transistors. The divider's own delay (about 0.2 ns) is left out:
* it moves the lock phase, not the loop's dynamics.
* benches/loop.sh writes loop_params.spice beside this deck: the oscillator
* model (.model vcofit), the divide ratio (.model divn), the preset control
* voltage vpre, the trim bits t0..t4 and the first reference edge tref0
* (which sets the starting phase error).
.include loop_params.spice
Vsup vdd 0 {vdd}
Vss vss 0 0
Ven en0 0 {vdd}
Ren en0 en 1k
* reference: 25 MHz, 100 ps edges, behind 200 Ohm and the route
Vref r0 0 pulse(0 {vdd} {tref0} 100p 100p 19.9n 40n)
Rref r0 ref 200
Cwref ref 0 15f
* pump trim and precharge codes, static, each behind 1 kOhm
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
xbias vdd vss en ib_cmp ib_cp ib_vco ir_cp ir_vco bias
xpfd vdd vss ref fb up upb dn dnb pfd
xcp vdd vss en up upb dn dnb t0 t1 t2 t3 t4 ir_cp cpout cp
xlpf vss cpout vctrl pre preb vtap lpf
xwc vdd vss en cpout ib_cmp pre sel0 sel1 above below vtap wcomp
Cw_up up 0 5f
Cw_upb upb 0 5f
Cw_dn dn 0 5f
Cw_dnb dnb 0 5f
Cw_cp cpout 0 8f
Cw_vtap vtap 0 15f
* the transistor VCO's control input and route, as seen by the filter
Cw_vc vctrl 0 21f
* behavioural oscillator and divider (bench only)
avco vctrl osc vcofit
adiv osc fbd divn
afb [fbd] [fba] fbdac
.model fbdac dac_bridge(out_low=0 out_high={vdd} t_rise=60e-12 t_fall=60e-12)
Rfb fba fb 200
Cw_fb fb 0 15f
* the VCO's receivers of IR_VCO and IB_VCO (its diodes)
XRv ir_vco ir_vco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRb ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ic v(xlpf.top1)={vpre} v(cpout)={vpre} v(vctrl)={vpre}
* the PFD's two flip-flops idle (it powers up in either state)
.ic v(xpfd.uy)={vdd} v(xpfd.dy)={vdd} v(xpfd.ux)={vdd} v(xpfd.dx)={vdd}
.tran 50p {tstop} 0 500p
.control
set wr_singlescale
set wr_vecnames
run
wrdata loop_settle.dat v(ref) v(fb) v(vctrl) v(cpout) v(xlpf.top1) v(up) v(dn)
.endc
