lpf_pre bench: precharge of the loop filter through wcomp's ladder, stepping SEL with PRE high
* lpf + wcomp as in the top level. PRE rises at 20 ns and stays high; SEL
* steps every 1 us so that each level is reached from the other end or from
* the middle:
*   0-1 us VH (from 0.68 VDD, set by .ic), 1 us VL (from VH), 2 us VH (from VL),
*   3 us Vmid (from VH), 4 us VL (from Vmid), 5 us Vmid (from VL), 6 us VH (from Vmid).
* 0.5 us after each step the bench prints the worst of |top1-VTAP|,
* |IN-VTAP| and |VCTRL-VTAP| (err_N_mv, design review R3: <= 5 mV) and how
* far VTAP is from its ideal fraction of VDD (tap_N_mv).
* Drivers: logic inputs from pulse sources through a kit inverter pair
* (real edges, ~50 ps); IB 10 uA from an ideal source (outside the blocks);
* loads: the pump's off output on IN (~15 fF), the VCO's input and the top
* level's route on VCTRL (33 fF), the top level's VTAP route (15 fF).
* Writes lpf_pre.dat (wrdata, single scale, vector names).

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
* PRE high from 20 ns; PREB its complement
Vpre pre0 0 pwl(0 0 20n 0 20.1n {vdd})
Vpreb preb0 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
* SEL1 SEL0 per interval: VH=10, VL=01, VH=10, Vmid=00, VL=01, Vmid=00, VH=10
Vs1 s10 0 pwl(0 {vdd} 1u {vdd} 1.0001u 0 2u 0 2.0001u {vdd} 3u {vdd} 3.0001u 0 6u 0 6.0001u {vdd})
Vs0 s00 0 pwl(0 0 1u 0 1.0001u {vdd} 2u {vdd} 2.0001u 0 4u 0 4.0001u {vdd} 5u {vdd} 5.0001u 0)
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
tran 0.5n 7u uic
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
repeat 6
  let tk = ts[k]
  meas tran eN find emax at=$&tk
  meas tran vtN find v(vtap) at=$&tk
  meas tran vdN find v(vdd) at=$&tk
  let frk = fr[k]
  let tapmv = (vtN - frk*vdN)*1000
  let errmv = eN*1000
  echo "step $&k: t = $&tk s, fraction $&frk: err_mv = $&errmv, tap_mv = $&tapmv"
  let worst = (worst+errmv+abs(worst-errmv))/2
  let tapworst = (tapworst+abs(tapmv)+abs(tapworst-abs(tapmv)))/2
  let k = k + 1
end
echo "err_max_mv = $&worst"
echo "tap_err_max_mv = $&tapworst"
* precharge current from the supply while PRE is high and settled
meas tran ipre avg i(vdd) from=6.6u to=7u
let ipre_ma = -ipre*1000
echo "ipre_ma = $&ipre_ma"
wrdata lpf_pre.dat v(vtap) v(xlpf.top1) v(in) v(vctrl) v(sel0) v(sel1) v(pre) emax
.endc
.end
