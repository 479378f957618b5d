loop_settle: settling run of the loop's two-run form (transistor PFD, pump, filter, bias, comparators; behavioural oscillator and divider)
* ----------------------------------------------------------------------------
* loop_settle.sp  Settling run, fitted oscillator and divider
* ----------------------------------------------------------------------------
* loop_params.spice, written by benches/loop.sh: vcofit, divn, vpre, tref0,
* tstop, t0..t4, the sum's fit vs1..vs5 is1..is5 (doc/notes/loop.md, 1 and 4)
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
* bias; IB_CP and IR_CP spare, open
xbias vdd vss en ib_cmp ib_cp ib_vco ir_cp ir_vco bias
xpfd vdd vss ref fb up upb dn dnb pfd
xcp vdd vss en up upb dn dnb t0 t1 t2 t3 t4 irp cpout cp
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
* FB edges as REF's, 100 ps: the divider's buffered TC matches it
avco vctrl osc vcofit
adiv osc fbd divn
afb [fbd] [fba] fbdac
.model fbdac dac_bridge(out_low=0 out_high={vdd} t_rise=100e-12 t_fall=100e-12)
Rfb fba fb 200
Cw_fb fb 0 15f
* the VCO's receivers of IR_VCO and IB_VCO (its diodes)
XRv ir_vco ir_vco 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 mult=6 m=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRb ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* the VCO's IRP: its replica current (six IRP units), fitted against VCTRL on
* benches/vco_irp.sp, into a copy of its IRP diode; one unit out (circuits/vco.spice)
Bsum ps 0 I = pwl(v(vctrl), {vs1}, {is1}, {vs2}, {is2}, {vs3}, {is3}, {vs4}, {is4}, {vs5}, {is5})
.include irp_feed.spice
Xirp vdd ps irp irp_feed
Cw_irp irp 0 23f
.ic v(xlpf.top1)={vpre} v(cpout)={vpre} v(vctrl)={vpre}
* the PFD's two flip-flops idle (it powers up in either state)
.ic v(xpfd.uy)={vdd} v(xpfd.dy)={vdd} v(xpfd.ux)={vdd} v(xpfd.dx)={vdd}
* 1 TOhm from every node to ground (under 2 pA): with the bias resistors
* at w 1.41 um the ff operating point failed every stepping and ngspice
* started from its own, VCTRL at 0.18 V (doc/failures.md, loop 19)
.option rshunt=1e12
.tran 50p {tstop} 0 2n
* steps of 2 ns between edges (filter time constants >= 33 ns); KLU
.option klu
.control
set wr_singlescale
set wr_vecnames
run
wrdata loop_settle.dat v(ref) v(fb) v(vctrl) v(cpout) v(xlpf.top1) v(up) v(dn)
.endc
* the pump's inner nodes before a late REF edge (written by benches/loop.sh)
.include state_save.spice
