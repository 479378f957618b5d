outbuf bench: output buffer with duty loop into 1 pF, ring-tap-like drive
* ----------------------------------------------------------------------------
* outbuf.sp  Output buffer into 1 pF under skewed drive
* ----------------------------------------------------------------------------
.param f=800meg dd=0.5
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}
* drive: pulse, two kit inverters, a ring tap's load
Vclk c0 0 pulse(0 {vdd} 0 50p 50p {dd/f-50p} {1/f})
XD1 c0 c1 vdrv 0 outbuf_bench_inv wn=1 rr=2.4
XD2 c1 c2 vdrv 0 outbuf_bench_inv wn=1 rr=2.4
Cring c2 0 10f $ the ring's next stage
Cwo c2 0 8f $ top-level route
Vsen c2 in 0
Xob vdd 0 in out outbuf
Cload out 0 1p $ tile clock net
* loop's sense at its balance; vc from the operating point
.ic v(xob.sa)={vdd/2} v(xob.sb)={vdd/2}

.subckt outbuf_bench_inv a y vdd vss wn=1 rr=2.4
XN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w={wn*rr} l=0.15 ad={0.29*wn*rr} as={0.29*wn*rr} pd={2*(wn*rr+0.29)} ps={2*(wn*rr+0.29)}
.ends

.option method=trap
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
* cases: 800 MHz at 50, 44, 56 % drive; 400 MHz at 50 %
foreach cfg 1 2 3 4
  if $cfg = 2
    alterparam dd=0.44
    reset
  end
  if $cfg = 3
    alterparam dd=0.56
    reset
  end
  if $cfg = 4
    alterparam dd=0.5
    alterparam f=400meg
    reset
  end
  tran 5p 40n 0 5p
  let vdd_v = v(vdd)[0]
  let vm = vdd_v/2
  let v10 = 0.1*vdd_v
  let v90 = 0.9*vdd_v
  * edges at OUT, last cycles
  meas tran t1 when v(out)=vm rise=last
  let ta = t1 - 4n
  meas tran tr1 when v(out)=v10 rise=1 from=$&ta
  meas tran tr2 when v(out)=v90 rise=1 from=$&ta
  meas tran tf1 when v(out)=v90 fall=1 from=$&ta
  meas tran tf2 when v(out)=v10 fall=1 from=$&ta
  let tr_ps = (tr2-tr1)*1e12
  let tf_ps = (tf2-tf1)*1e12
  * supply power with the load, 30-40 ns
  meas tran idd avg i(vdd) from=30n to=40n
  let p_mw = -idd*vdd_v*1000
  meas tran vc_v avg v(xob.vc) from=30n to=40n
  meas tran sb_pp pp v(xob.sb) from=30n to=40n
  * input charge over one rising edge, / VDD
  meas tran tq when v(in)=vm rise=1 from=$&ta
  meas tran tq2 when v(in)=vm rise=2 from=$&ta
  let tq0 = tq - (tq2-tq)/4
  let tq1 = tq + (tq2-tq)/4
  meas tran qin integ i(vsen) from=$&tq0 to=$&tq1
  let cin_ff = qin/vdd_v*1e15
  echo "case $cfg: tr_ps = $&tr_ps tf_ps = $&tf_ps p_mw = $&p_mw vc_v = $&vc_v sb_pp = $&sb_pp cin_ff = $&cin_ff"
  set fn = outbuf{$cfg}.dat
  wrdata $fn v(in) v(out) v(xob.vc)
  destroy all
end
.endc
.end
