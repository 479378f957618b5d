lpf_pre bench: precharge of the loop filter through wcomp's ladder, stepping SEL with PRE high
* ----------------------------------------------------------------------------
* lpf_pre.sp  Filter precharge through the ladder, SEL stepped
* ----------------------------------------------------------------------------

.param fl=0.32 fm=0.5 fh=0.68 tstep=1u
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Iib vdd ib 10u

* logic drivers: source -> inverter -> inverter (minimum kit inverters)
.subckt lpf_pre_drv A Y VDD VSS
XN1 m A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP1 m A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN2 Y m VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP2 Y m VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
.ends
* PRE high from 20 ns to 7 us and from 8 us to 9 us; PREB its complement
Vpre pre0 0 pwl(0 0 20n 0 20.1n {vdd} 7u {vdd} 7.0001u 0 8u 0 8.0001u {vdd} 9u {vdd} 9.0001u 0)
Vpreb preb0 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 7u 0 7.0001u {vdd} 8u {vdd} 8.0001u 0 9u 0 9.0001u {vdd})
* SEL1 SEL0 per interval: VH=10, VL=01, VH=10, Vmid=00, VL=01, Vmid=00, VH=10
Vs1 s10 0 pwl(0 {vdd} 1u {vdd} 1.0001u 0 2u 0 2.0001u {vdd} 3u {vdd} 3.0001u 0 6u 0 6.0001u {vdd} 7.5u {vdd} 7.5001u 0)
Vs0 s00 0 pwl(0 0 1u 0 1.0001u {vdd} 2u {vdd} 2.0001u 0 4u 0 4.0001u {vdd} 5u {vdd} 5.0001u 0 7.5u 0 7.5001u {vdd})
XD1 pre0 pre vdd 0 lpf_pre_drv
XD2 preb0 preb vdd 0 lpf_pre_drv
XD3 s10 sel1 vdd 0 lpf_pre_drv
XD4 s00 sel0 vdd 0 lpf_pre_drv

Xlpf 0 in vctrl pre preb vtap lpf
Xwc vdd 0 en vctrl ib pre sel0 sel1 above below vtap wcomp
Cpump in 0 15f
Cvco vctrl 0 33f
Cwvt vtap 0 15f
* outputs into the logic's inputs: a minimum inverter each
XLA above na vdd 0 lpf_pre_inv
XLB below nb vdd 0 lpf_pre_inv
.subckt lpf_pre_inv A Y VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends

* start with the filter at VH
.ic v(xlpf.top1)={fh*vdd} v(in)={fh*vdd} v(vctrl)={fh*vdd} v(vtap)={fh*vdd}

.option method=trap
.control
set wr_singlescale
set wr_vecnames
tran 0.5n 10u uic
let vd = v(vdd)
let e1 = abs(v(xlpf.top1)-v(vtap))
let e2 = abs(v(in)-v(vtap))
let e3 = abs(v(vctrl)-v(vtap))
* max(a,b) = (a+b+|a-b|)/2
let e12 = (e1+e2+abs(e1-e2))/2
let emax = (e12+e3+abs(e12-e3))/2
* sample times 0.5 us after each step, and the level expected there
let ts = vector(6)
let fr = vector(6)
let ts[0] = 1.5u
let fr[0] = 0.32
let ts[1] = 2.5u
let fr[1] = 0.68
let ts[2] = 3.5u
let fr[2] = 0.5
let ts[3] = 4.5u
let fr[3] = 0.32
let ts[4] = 5.5u
let fr[4] = 0.5
let ts[5] = 6.5u
let fr[5] = 0.68
let k = 0
let worst = 0
let tapworst = 0
let setworst = 0
repeat 6
  let tk = ts[k]
  let t0k = tk - 0.5u
  let tek = tk + 0.49u
  meas tran vfN find v(vtap) at=$&tek
  let f1 = abs(v(xlpf.top1)-vfN)
  let f2 = abs(v(in)-vfN)
  let f3 = abs(v(vctrl)-vfN)
  let f4 = abs(v(vtap)-vfN)
  let f12 = (f1+f2+abs(f1-f2))/2
  let f34 = (f3+f4+abs(f3-f4))/2
  let ef = (f12+f34+abs(f12-f34))/2
  meas tran tsN when ef=5m fall=last from=$&t0k to=$&tek
  let setns = (tsN - t0k)*1e9
  let setworst = (setworst+setns+abs(setworst-setns))/2
  meas tran eN find emax at=$&tk
  meas tran vtN find v(vtap) at=$&tk
  meas tran vdN find v(vdd) at=$&tk
  let frk = fr[k]
  let tapmv = (vtN - frk*vdN)*1000
  let errmv = eN*1000
  echo "step $&k: t = $&tk s, fraction $&frk: err_mv = $&errmv, tap_mv = $&tapmv, settle_ns = $&setns"
  let worst = (worst+errmv+abs(worst-errmv))/2
  let tapworst = (tapworst+abs(tapmv)+abs(tapworst-abs(tapmv)))/2
  let k = k + 1
end
echo "err_max_mv = $&worst"
echo "tap_err_max_mv = $&tapworst"
echo "settle_max_ns = $&setworst"
* precharge current from the supply while PRE is high and settled
meas tran ipre avg i(vdd) from=6.6u to=6.99u
let ipre_ma = -ipre*1000
echo "ipre_ma = $&ipre_ma"
* releases: PRE falls at 7 us (filter at VH) and at 9 us (filter at VL)
meas tran a1h find v(xlpf.top1) at=6.99u
meas tran b1h find v(xlpf.top1) at=7.1u
meas tran c1h find v(xlpf.top1) at=7.95u
meas tran a2h find v(in) at=6.99u
meas tran b2h find v(in) at=7.1u
meas tran a3h find v(vctrl) at=6.99u
meas tran b3h find v(vctrl) at=7.1u
let rel_top1_h_mv = (b1h-a1h)*1000
let rel_in_h_mv = (b2h-a2h)*1000
let rel_vctrl_h_mv = (b3h-a3h)*1000
let drift_top1_h_na = 132p*(c1h-b1h)/0.85u*1e9
echo "rel_top1_h_mv = $&rel_top1_h_mv"
echo "rel_in_h_mv = $&rel_in_h_mv"
echo "rel_vctrl_h_mv = $&rel_vctrl_h_mv"
echo "drift_top1_h_na = $&drift_top1_h_na"
meas tran a1l find v(xlpf.top1) at=8.99u
meas tran b1l find v(xlpf.top1) at=9.1u
meas tran c1l find v(xlpf.top1) at=9.95u
meas tran a2l find v(in) at=8.99u
meas tran b2l find v(in) at=9.1u
meas tran a3l find v(vctrl) at=8.99u
meas tran b3l find v(vctrl) at=9.1u
let rel_top1_l_mv = (b1l-a1l)*1000
let rel_in_l_mv = (b2l-a2l)*1000
let rel_vctrl_l_mv = (b3l-a3l)*1000
let drift_top1_l_na = 132p*(c1l-b1l)/0.85u*1e9
echo "rel_top1_l_mv = $&rel_top1_l_mv"
echo "rel_in_l_mv = $&rel_in_l_mv"
echo "rel_vctrl_l_mv = $&rel_vctrl_l_mv"
echo "drift_top1_l_na = $&drift_top1_l_na"
wrdata lpf_pre.dat v(vtap) v(xlpf.top1) v(in) v(vctrl) v(sel0) v(sel1) v(pre) emax
.endc
.end
