vco_step: band step and EN start of the VCO, settling of the frequency
* ----------------------------------------------------------------------------
* vco_step.sp  Frequency settling after EN and a band step
* ----------------------------------------------------------------------------
* run by benches/vco_step.sh; band 9 at Vmid, unit 10 on at t1 and off at t2
.param t0=5n t1=805n t2=1005n
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Vdl vdl 0 {vdd}
* bias on its own supply, running from the operating point
Xb vddb 0 vddb ib_cmp ib_cp ib_vco ir_cp ir_vco bias
XLb1 ib_cmp ib_cmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLb2 ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLb3 ir_cp ir_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the VCO's EN rises at t0, through two kit inverters
Ven en0 0 pwl(0 0 {t0} 0 {t0+0.1n} {vdd})
XE1 en0 en1 vdl 0 step_inv
XE2 en1 en vdl 0 step_inv
* VCTRL: the loop filter's network (R3 C3, C2, R2 C1), held at Vmid
Vvc vcs 0 {0.5*vdd}
Rvh vcs c1 1g
C1 c1 0 132p
R2 c1 c2 9.4k
C2 c2 0 5.32p
R3 c2 vctrl 31.3k
C3 vctrl 0 1.04p
* band code through 1 kOhm: T1..T9 high, T10 steps with real edges
Vt1 t1s 0 {vdd}
Rt1 t1s t1 1k
Vt2 t2s 0 {vdd}
Rt2 t2s t2 1k
Vt3 t3s 0 {vdd}
Rt3 t3s t3 1k
Vt4 t4s 0 {vdd}
Rt4 t4s t4 1k
Vt5 t5s 0 {vdd}
Rt5 t5s t5 1k
Vt6 t6s 0 {vdd}
Rt6 t6s t6 1k
Vt7 t7s 0 {vdd}
Rt7 t7s t7 1k
Vt8 t8s 0 {vdd}
Rt8 t8s t8 1k
Vt9 t9s 0 {vdd}
Rt9 t9s t9 1k
Vt10 t10s 0 pwl(0 0 {t1} 0 {t1+0.1n} {vdd} {t2} {vdd} {t2+0.1n} 0)
Rt10 t10s t10 1k
Vt11 t11s 0 0
Rt11 t11s t11 1k
Vt12 t12s 0 0
Rt12 t12s t12 1k
Vt13 t13s 0 0
Rt13 t13s t13 1k
Vt14 t14s 0 0
Rt14 t14s t14 1k
Vt15 t15s 0 0
Rt15 t15s t15 1k
Vt16 t16s 0 0
Rt16 t16s t16 1k
Vt17 t17s 0 0
Rt17 t17s t17 1k
Vt18 t18s 0 0
Rt18 t18s t18 1k
Vt19 t19s 0 0
Rt19 t19s t19 1k
Vt20 t20s 0 0
Rt20 t20s t20 1k
Vt21 t21s 0 0
Rt21 t21s t21 1k
Vt22 t22s 0 0
Rt22 t22s t22 1k
Vt23 t23s 0 0
Rt23 t23s t23 1k
Vt24 t24s 0 0
Rt24 t24s t24 1k
Vt25 t25s 0 0
Rt25 t25s t25 1k
Vt26 t26s 0 0
Rt26 t26s t26 1k
Vt27 t27s 0 0
Rt27 t27s t27 1k
Vt28 t28s 0 0
Rt28 t28s t28 1k
Vt29 t29s 0 0
Rt29 t29s t29 1k
Vt30 t30s 0 0
Rt30 t30s t30 1k
Vt31 t31s 0 0
Rt31 t31s t31 1k
Xvco vdd 0 en vctrl ir_vco ib_vco t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 osc_o osc_d irp vco
* IRP into the pump's IR input: a cascoded NMOS diode of 4 units (cascode
* gate at its operating level through a diode)
XMcr irp vcn nr 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 mult=4 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdr nr irp 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 mult=4 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcbn vcn vcn 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcbk vcn 0 vdl vdl sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* tap loads: outbuf's first two stages on each tap, on their own supply
XLo1 osc_o lo1 vdl 0 step_ld1
XLo2 lo1 lo2 vdl 0 step_ld2
XLd1 osc_d ld1 vdl 0 step_ld1
XLd2 ld1 ld2 vdl 0 step_ld2
.subckt step_inv a y vdd vss
XN y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends
.subckt step_ld1 a y vdd vss
XN y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
.ends
.subckt step_ld2 a y vdd vss
XN y a vss vss sky130_fd_pr__nfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w=8.2 l=0.15 ad=2.378 as=2.378 pd=16.98 ps=16.98
.ends
.option method=trap
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
op
let vd0 = v(vdd)
echo "vdd_v = $&vd0"
let ien = i(vdd)
echo "i_en_low_a = $&ien"
destroy all
save v(osc_o) i(vdd)
tran 5p 1205n 0 16p
wrdata vco_step.dat v(osc_o) i(vdd)
.endc
.end
