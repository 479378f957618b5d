vco_tt: design bench of the VCO (bias + VCO + tap loads), one band, EN start-up
* ----------------------------------------------------------------------------
* vco_tt.sp  VCO at one band: EN start, frequency, power
* ----------------------------------------------------------------------------
* run: benches/run benches/vco_tt.sp CORNER [TEMP] [VDD]
.param band=9 frac=0.5
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Vdl vdl 0 {vdd}
Xb vddb 0 vddb ib_cmp ib_cp ib_vco ir_cp ir_vco bias
XLb1 ib_cmp ib_cmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLb2 ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLb3 ir_cp ir_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* EN: low until 10 ns, then high through two kit inverters (real edges)
Ven en0 0 pwl(0 0 10n 0 10.1n {vdd})
XE1 en0 en1 vdl 0 vtt_inv
XE2 en1 en vdl 0 vtt_inv
* VCTRL: a DC source behind the filter's R3 and C3
Vvc vcs 0 {frac*vdd}
Rvc vcs vctrl 50k
Cvc vctrl 0 0.4p
* band code: T1..Tband high, DC through 1 kOhm
Vt1 t1s 0 {(band>=1)?vdd:0}
Rt1 t1s t1 1k
Vt2 t2s 0 {(band>=2)?vdd:0}
Rt2 t2s t2 1k
Vt3 t3s 0 {(band>=3)?vdd:0}
Rt3 t3s t3 1k
Vt4 t4s 0 {(band>=4)?vdd:0}
Rt4 t4s t4 1k
Vt5 t5s 0 {(band>=5)?vdd:0}
Rt5 t5s t5 1k
Vt6 t6s 0 {(band>=6)?vdd:0}
Rt6 t6s t6 1k
Vt7 t7s 0 {(band>=7)?vdd:0}
Rt7 t7s t7 1k
Vt8 t8s 0 {(band>=8)?vdd:0}
Rt8 t8s t8 1k
Vt9 t9s 0 {(band>=9)?vdd:0}
Rt9 t9s t9 1k
Vt10 t10s 0 {(band>=10)?vdd:0}
Rt10 t10s t10 1k
Vt11 t11s 0 {(band>=11)?vdd:0}
Rt11 t11s t11 1k
Vt12 t12s 0 {(band>=12)?vdd:0}
Rt12 t12s t12 1k
Vt13 t13s 0 {(band>=13)?vdd:0}
Rt13 t13s t13 1k
Vt14 t14s 0 {(band>=14)?vdd:0}
Rt14 t14s t14 1k
Vt15 t15s 0 {(band>=15)?vdd:0}
Rt15 t15s t15 1k
Vt16 t16s 0 {(band>=16)?vdd:0}
Rt16 t16s t16 1k
Vt17 t17s 0 {(band>=17)?vdd:0}
Rt17 t17s t17 1k
Vt18 t18s 0 {(band>=18)?vdd:0}
Rt18 t18s t18 1k
Vt19 t19s 0 {(band>=19)?vdd:0}
Rt19 t19s t19 1k
Vt20 t20s 0 {(band>=20)?vdd:0}
Rt20 t20s t20 1k
Vt21 t21s 0 {(band>=21)?vdd:0}
Rt21 t21s t21 1k
Vt22 t22s 0 {(band>=22)?vdd:0}
Rt22 t22s t22 1k
Vt23 t23s 0 {(band>=23)?vdd:0}
Rt23 t23s t23 1k
Vt24 t24s 0 {(band>=24)?vdd:0}
Rt24 t24s t24 1k
Vt25 t25s 0 {(band>=25)?vdd:0}
Rt25 t25s t25 1k
Vt26 t26s 0 {(band>=26)?vdd:0}
Rt26 t26s t26 1k
Vt27 t27s 0 {(band>=27)?vdd:0}
Rt27 t27s t27 1k
Vt28 t28s 0 {(band>=28)?vdd:0}
Rt28 t28s t28 1k
Vt29 t29s 0 {(band>=29)?vdd:0}
Rt29 t29s t29 1k
Vt30 t30s 0 {(band>=30)?vdd:0}
Rt30 t30s t30 1k
Vt31 t31s 0 {(band>=31)?vdd:0}
Rt31 t31s t31 1k
Xvco vdd 0 en vctrl ir_vco ib_vco t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 osc_o osc_d irp vco
* IRP into a 4-unit NMOS diode like the pump's IR input
XLirp irp irp 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=4 mult=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
* OSC_O: outbuf's stages 1 and 2 (circuits/outbuf.spice)
XLo1p lo1 osc_o vdl vdl sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XLo1f lo1 osc_o 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLo1i lo1 osc_o ls1 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLo1c ls1 lvc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLo2n lo2 lo1 0 0 sky130_fd_pr__nfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38
XLo2p lo2 lo1 vdl vdl sky130_fd_pr__pfet_01v8 w=8.2 l=0.15 ad=2.378 as=2.378 pd=16.98 ps=16.98
Cwl1 lo1 0 2f $ 15 um
Cwl2 lo2 0 3f $ 20 um
* duty loop's vc at tt, 800 MHz (duty.sh)
Vlvc lvc 0 1.024
* OSC_D: presc45's clock buffer (circuits/presc45.spice)
XLd1p ld1 osc_d vdl vdl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XLd1n ld1 osc_d 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLd2p ld2 ld1 vdl vdl sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XLd2n ld2 ld1 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Cwld2 ld2 0 6f $ clock route, 40 um
.subckt vtt_inv a y vdd vss
XN y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends
.option method=trap
.control
set wr_singlescale
set wr_vecnames
set numdgt=10
tran 5p 400n 0 20p
meas tran ien avg i(vdd) from=2n to=9n
meas tran vddv find v(vdd) at=1n
meas tran ten when v(en)='vddv/2' rise=1
meas tran tosc when v(osc_o)='vddv/2' rise=1 td=10n
meas tran vcf find v(vctrl) at=9n
meas tran tvi when v(xvco.x)='0.99*vcf' rise=1 td=10n
meas tran t1 when v(osc_o)='vddv/2' rise=1 td=300n
meas tran t2 when v(osc_o)='vddv/2' rise=61 td=300n
meas tran ivco avg i(vdd) from=300n to=400n
meas tran vx avg v(xvco.x) from=300n to=400n
meas tran vc avg v(vctrl) from=300n to=400n
let i_en_low_ua = -ien*1e6
let t_start_ns = (tosc-ten)*1e9
let t_vi_ns = (tvi-ten)*1e9
let f_mhz = 60/(t2-t1)/1e6
let i_vco_ma = -ivco*1e3
let p_vco_mw = -ivco*vddv*1e3
let vx_err_mv = (vx-vc)*1e3
echo "i_en_low_ua = $&i_en_low_ua"
echo "t_start_ns = $&t_start_ns"
echo "t_vi_ns = $&t_vi_ns"
echo "f_mhz = $&f_mhz"
echo "i_vco_ma = $&i_vco_ma"
echo "p_vco_mw = $&p_vco_mw"
echo "vx_err_mv = $&vx_err_mv"
wrdata vco_tt.dat v(osc_o) v(osc_d) v(xvco.na) v(xvco.nb) v(xvco.nc) v(en)
.endc
.end
