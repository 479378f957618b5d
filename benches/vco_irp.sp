vco_irp: IRP against the ring's summed current, five control levels
* ----------------------------------------------------------------------------
* vco_irp.sp  IRP against the ring's summed current, DC
* ----------------------------------------------------------------------------
* run: benches/run benches/vco_irp.sp CORNER [TEMP] [VDD]; SEED=n for mismatch
Vdd vdd 0 {vdd}
Xb vdd 0 vdd ib_cmp ib_cp ib_vco ir_cp ir_vco bias
* receivers of the bias outputs that the VCO doesn't take
XLb1 ib_cmp ib_cmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLb2 ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLb3 ir_cp ir_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Ven en 0 {vdd}
Vvc vcs 0 {0.5*vdd}
Rvc vcs vctrl 50k
* band 16, T lines through 1 kOhm
.param b=16
Vt1 t1s 0 {(b>=1)?vdd:0}
Rt1 t1s t1 1k
Vt2 t2s 0 {(b>=2)?vdd:0}
Rt2 t2s t2 1k
Vt3 t3s 0 {(b>=3)?vdd:0}
Rt3 t3s t3 1k
Vt4 t4s 0 {(b>=4)?vdd:0}
Rt4 t4s t4 1k
Vt5 t5s 0 {(b>=5)?vdd:0}
Rt5 t5s t5 1k
Vt6 t6s 0 {(b>=6)?vdd:0}
Rt6 t6s t6 1k
Vt7 t7s 0 {(b>=7)?vdd:0}
Rt7 t7s t7 1k
Vt8 t8s 0 {(b>=8)?vdd:0}
Rt8 t8s t8 1k
Vt9 t9s 0 {(b>=9)?vdd:0}
Rt9 t9s t9 1k
Vt10 t10s 0 {(b>=10)?vdd:0}
Rt10 t10s t10 1k
Vt11 t11s 0 {(b>=11)?vdd:0}
Rt11 t11s t11 1k
Vt12 t12s 0 {(b>=12)?vdd:0}
Rt12 t12s t12 1k
Vt13 t13s 0 {(b>=13)?vdd:0}
Rt13 t13s t13 1k
Vt14 t14s 0 {(b>=14)?vdd:0}
Rt14 t14s t14 1k
Vt15 t15s 0 {(b>=15)?vdd:0}
Rt15 t15s t15 1k
Vt16 t16s 0 {(b>=16)?vdd:0}
Rt16 t16s t16 1k
Vt17 t17s 0 {(b>=17)?vdd:0}
Rt17 t17s t17 1k
Vt18 t18s 0 {(b>=18)?vdd:0}
Rt18 t18s t18 1k
Vt19 t19s 0 {(b>=19)?vdd:0}
Rt19 t19s t19 1k
Vt20 t20s 0 {(b>=20)?vdd:0}
Rt20 t20s t20 1k
Vt21 t21s 0 {(b>=21)?vdd:0}
Rt21 t21s t21 1k
Vt22 t22s 0 {(b>=22)?vdd:0}
Rt22 t22s t22 1k
Vt23 t23s 0 {(b>=23)?vdd:0}
Rt23 t23s t23 1k
Vt24 t24s 0 {(b>=24)?vdd:0}
Rt24 t24s t24 1k
Vt25 t25s 0 {(b>=25)?vdd:0}
Rt25 t25s t25 1k
Vt26 t26s 0 {(b>=26)?vdd:0}
Rt26 t26s t26 1k
Vt27 t27s 0 {(b>=27)?vdd:0}
Rt27 t27s t27 1k
Vt28 t28s 0 {(b>=28)?vdd:0}
Rt28 t28s t28 1k
Vt29 t29s 0 {(b>=29)?vdd:0}
Rt29 t29s t29 1k
Vt30 t30s 0 {(b>=30)?vdd:0}
Rt30 t30s t30 1k
Vt31 t31s 0 {(b>=31)?vdd:0}
Rt31 t31s t31 1k
Xvco vdd 0 en vctrl ir_vco ib_vco t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 osc_o osc_d irp vco
* IRP into a copy of the pump's IR input: cascoded NMOS diode of 4 units
Virp irp ir 0
XMcr ir vcn nr 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 mult=4 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdr nr ir sr 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 mult=4 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsr sr vdd tr 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 mult=4 m=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMtr tr vdd 0 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 mult=4 m=4 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* its cascode bias: 4 NMOS units into a PMOS diode, one PMOS unit into vcn
XMcp lp vcn np 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 mult=4 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdp np ir sq 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 mult=4 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsq sq vdd tq 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 mult=4 m=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMtq tq vdd 0 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 mult=4 m=4 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMpd lp lp pr vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1 mult=4 m=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMps pr 0 pt vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 mult=4 m=4 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMpt pt 0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 mult=4 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcbs pcb 0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcbp vcn lp pcb vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcbn vcn vcn 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcbk vcn 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* the devices' drain currents, found by their nets (benches/vco_irp_probes.sh)
.include vco_irp_probes.spice
.control
op
let vd0 = v(vdd)
set vdval = "$&vd0"
echo "vdd_v = $&vd0"
foreach fr 0.32 0.41 0.50 0.59 0.68
  let vc = $fr * $vdval
  alter vvc dc = $&vc
  op
  let isum = $i_mns / 2
  let isp = $i_mps
  let irc = -$i_m1
  let ictl = -$i_m1b
  let ips = $i_mnc3
  let ip = i(virp)
  let vir = v(ir)
  let r = 54 * ip / isum
  let rp = 54 * ip / isp
  let bq = ictl / irc / 2
  echo "point frac $fr isum_a $&isum irp_a $&ip v_ir_v $&vir ratio $&r ratio_p $&rp ctrl_copy $&bq ps_a $&ips"
end
.endc
.end
