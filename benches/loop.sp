loop: the whole transistor loop at 800 MHz (N = 32), ten reference cycles from lock
* ----------------------------------------------------------------------------
* loop.sp  Whole transistor loop, ten cycles from lock
* ----------------------------------------------------------------------------
* loop_params.spice, written by benches/loop.sh: vtop vin vvc tref0 trel
* tstop, the codes, c1 c2 c3
.include loop_params.spice
.include circuits/divider.spice
.include circuits/pll.spice
* supply and power probe
Vsup vdd_s 0 {vdd}
Vim vdd_s vdd 0
Ven en0 0 {vdd}
Ren en0 en 1k
* reference, 100 ps edges behind 200 Ohm
Vref r0 0 pulse(0 {vdd} {tref0} 100p 100p 19.9n 40n)
Rref r0 ref 200
* divider reset, released at trel
Vrst rs0 0 pwl(0 0 {trel} 0 {trel+100p} {vdd})
Rrst rs0 rstb 1k
Vpre pre 0 0
Vpreb preb 0 {vdd}
Vsel0 sel0 0 0
Vsel1 sel1 0 0
* trim and divider codes, static behind 1 kOhm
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
Vp0 p0s 0 {p0*vdd}
Rp0 p0s p0 1k
Vp1 p1s 0 {p1*vdd}
Rp1 p1s p1 1k
Vp2 p2s 0 {p2*vdd}
Rp2 p2s p2 1k
Vp3 p3s 0 {p3*vdd}
Rp3 p3s p3 1k
Vs0 s0s 0 {s0*vdd}
Rs0 s0s s0 1k
Vs1 s1s 0 {s1*vdd}
Rs1 s1s s1 1k
* band thermometer B1..B31, static behind 1 kOhm
Vb1 b1s 0 {b1*vdd}
Rb1 b1s b1 1k
Vb2 b2s 0 {b2*vdd}
Rb2 b2s b2 1k
Vb3 b3s 0 {b3*vdd}
Rb3 b3s b3 1k
Vb4 b4s 0 {b4*vdd}
Rb4 b4s b4 1k
Vb5 b5s 0 {b5*vdd}
Rb5 b5s b5 1k
Vb6 b6s 0 {b6*vdd}
Rb6 b6s b6 1k
Vb7 b7s 0 {b7*vdd}
Rb7 b7s b7 1k
Vb8 b8s 0 {b8*vdd}
Rb8 b8s b8 1k
Vb9 b9s 0 {b9*vdd}
Rb9 b9s b9 1k
Vb10 b10s 0 {b10*vdd}
Rb10 b10s b10 1k
Vb11 b11s 0 {b11*vdd}
Rb11 b11s b11 1k
Vb12 b12s 0 {b12*vdd}
Rb12 b12s b12 1k
Vb13 b13s 0 {b13*vdd}
Rb13 b13s b13 1k
Vb14 b14s 0 {b14*vdd}
Rb14 b14s b14 1k
Vb15 b15s 0 {b15*vdd}
Rb15 b15s b15 1k
Vb16 b16s 0 {b16*vdd}
Rb16 b16s b16 1k
Vb17 b17s 0 {b17*vdd}
Rb17 b17s b17 1k
Vb18 b18s 0 {b18*vdd}
Rb18 b18s b18 1k
Vb19 b19s 0 {b19*vdd}
Rb19 b19s b19 1k
Vb20 b20s 0 {b20*vdd}
Rb20 b20s b20 1k
Vb21 b21s 0 {b21*vdd}
Rb21 b21s b21 1k
Vb22 b22s 0 {b22*vdd}
Rb22 b22s b22 1k
Vb23 b23s 0 {b23*vdd}
Rb23 b23s b23 1k
Vb24 b24s 0 {b24*vdd}
Rb24 b24s b24 1k
Vb25 b25s 0 {b25*vdd}
Rb25 b25s b25 1k
Vb26 b26s 0 {b26*vdd}
Rb26 b26s b26 1k
Vb27 b27s 0 {b27*vdd}
Rb27 b27s b27 1k
Vb28 b28s 0 {b28*vdd}
Rb28 b28s b28 1k
Vb29 b29s 0 {b29*vdd}
Rb29 b29s b29 1k
Vb30 b30s 0 {b30*vdd}
Rb30 b30s b30 1k
Vb31 b31s 0 {b31*vdd}
Rb31 b31s b31 1k
xpll vdd 0 en ref rstb p0 p1 p2 p3 s0 s1 t0 t1 t2 t3 t4
+ b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16
+ b17 b18 b19 b20 b21 b22 b23 b24 b25 b26 b27 b28 b29 b30 b31
+ pre preb sel0 sel1 clk fb above below vctrl pll
* tile clock net
Cload clk 0 1p
* logic's counter input on FB
Cfbl fb 0 2f
* filter preset, ring held at nc, PFD idle (held at na, the ff operating
* point went unsolved)
.ic v(xpll.xlpf.top1)={vtop} v(xpll.cpout)={vin} v(vctrl)={vvc} v(xpll.xvco.nc)=0
* filter and pump held until 1 ns before the first REF edge: the filter at
* its preset, the pump's inner nodes (loop_params.spice) at the settling
* run's state 1 ns before an edge. Left idle the 110 ns to that edge, the
* pump gave 1.3-1.9 fC more than its error's charge there
Vhold hold 0 pwl(0 1 {tref0-1n} 1 {tref0-1n+10p} 0)
.model hold_sw sw vt=0.5 vh=0.1 ron=1 roff=1e15
Vh1 h1 0 {vtop}
Sh1 xpll.xlpf.top1 h1 hold 0 hold_sw
Vh2 h2 0 {vin}
Sh2 xpll.cpout h2 hold 0 hold_sw
Vh3 h3 0 {vvc}
Sh3 vctrl h3 hold 0 hold_sw
* duty loop's sense nodes at mid-rail (saves ~40 ns of its settling)
.ic v(xpll.xob.sa)={vdd/2} v(xpll.xob.sb)={vdd/2}
.ic v(xpll.xpfd.uy)={vdd} v(xpll.xpfd.dy)={vdd} v(xpll.xpfd.ux)={vdd} v(xpll.xpfd.dx)={vdd}
.tran 10p {tstop} 0 25p
* 50 steps a cycle at 800 MHz; KLU, about 30% faster here
.option klu
.control
set wr_singlescale
set wr_vecnames
set numdgt=10
run
* filter charge, drawn values
let qf = c1v*v(xpll.xlpf.top1) + c2v*v(xpll.cpout) + c3v*v(vctrl)
wrdata loop.dat v(ref) v(fb) v(clk) v(vctrl) v(xpll.cpout) v(xpll.xlpf.top1) i(vim) v(xpll.osc_d) qf v(xpll.xvco.vf) v(xpll.xvco.ps) v(xpll.xvco.ic) v(xpll.xcp.vbn) v(xpll.xcp.vbp) v(xpll.xcp.vcn)
.endc
