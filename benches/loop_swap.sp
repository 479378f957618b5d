* loop_swap: the loop with every block on transistors but the oscillator
* The step between the behavioural loop (benches/loop_behav.sp) and the whole
* transistor loop (benches/loop.sh): bias, PFD, pump, filter, divider,
* comparators and output buffer are circuits/; the oscillator is still the
* XSPICE d_osc of loop_behav (f = f0 + kvco (v - vmid)) behind a kit
* inverter pair, so its taps drive the prescaler with real CMOS edges.
* N = 32 (P = 8, S = 0), trim 15, 800 MHz.
.param kvco=250e6 f0=800e6 vmid={0.5*vdd} vpre={0.5*vdd+2m}
.include circuits/divider.spice
Vsup vdd 0 {vdd}
Vss vss 0 0
Ven en0 0 {vdd}
Ren en0 en 1k
* reference: 25 MHz, 100 ps edges, behind 200 Ohm; first edge at 45 ns
Vref r0 0 pulse(0 {vdd} 45n 100p 100p 19.9n 40n)
Rref r0 ref 200
Cwref ref 0 15f
Vrst rst0 0 pwl(0 0 2n 0 2.1n {vdd})
Rrst rst0 rstb 1k
* N = 32: P = 1000, S = 00; trim 15 = 01111
Vp3 p3 0 {vdd}
Vp2 p2 0 0
Vp1 p1 0 0
Vp0 p0 0 0
Vs1 s1 0 0
Vs0 s0 0 0
Vt0 t0 0 {vdd}
Vt1 t1 0 {vdd}
Vt2 t2 0 {vdd}
Vt3 t3 0 {vdd}
Vt4 t4 0 0
Vpre pre 0 0
Vpreb preb 0 {vdd}
Vsel0 sel0 0 0
Vsel1 sel1 0 0
xbias vdd vss en ib_cmp ib_cp ib_vco ir_cp ir_vco bias
xpfd vdd vss ref fb up upb dn dnb pfd
xcp vdd vss en up upb dn dnb t0 t1 t2 t3 t4 ir_cp cpout cp
xlpf vss cpout vctrl pre preb vtap lpf
xdiv vdd vss osc_d rstb p0 p1 p2 p3 s0 s1 fb divider
xwc vdd vss en vctrl ib_cmp pre sel0 sel1 above below vtap wcomp
xob vdd vss osc_o clk outbuf
Cload clk 0 1p
* stand-in oscillator (bench only) and its receivers of IR_VCO, IB_VCO
avco vctrl oscd vco
.model vco d_osc(cntl_array=[0 1.8] freq_array=[{f0-kvco*vmid} {f0+kvco*(1.8-vmid)}] duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)
ada [oscd] [osca] dacb
.model dacb dac_bridge(out_low=0 out_high=1.8 t_rise=60e-12 t_fall=60e-12)
XI1 osca oscn vdd 0 swap_inv
XI2 oscn osc_d vdd 0 swap_inv
XI3 oscn osc_o vdd 0 swap_inv
.subckt swap_inv a y vd vs
XP y a vd vd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN y a vs vs sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
XRv ir_vco ir_vco 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRb ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ic v(xlpf.top1)={vpre} v(cpout)={vpre} v(vctrl)={vpre}
.option method=trap
.tran 25p 6u
.control
set wr_singlescale
set wr_vecnames
run
wrdata loop_swap.dat v(ref) v(fb) v(clk) v(vctrl) v(up) v(dn)
.endc
