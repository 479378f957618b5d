outbuf bench: output buffer into the 1 pF tile net at 800 MHz, ring-tap-like drive
* Drive: an 800 MHz pulse (50% duty, 50 ps edges) through two small kit
* inverters (N 1 / P 2.4 um each) loaded like a ring tap
* (the ring's next stage ~10 fF, the top level's route 8 fF): ~100 ps edges
* on IN. The driver has its own supply, so i(vdd) is the buffer's alone.
* Load: 1 pF (the tile clock net).
* Prints (ngspice's own measurements, a design aid; the duty figures that
* the notes use come from build/bin/meas duty on outbuf.dat, 10-34 ns):
*   fout_mhz: from 16 periods after ~10 ns;
*   duty_in_pct, duty_out_pct: duty of the ninth cycle (steady) at VDD/2;
*   tr_ps, tf_ps: 10-90% rise and fall at OUT; tr_in_ps, tf_in_ps at IN;
*   p_mw: the buffer's supply power with its load; cin_ff: charge drawn
*   from IN over a rising edge, / VDD (gate and Miller capacitance).
* Writes outbuf.dat (wrdata, single scale, vector names): v(in), v(out).

.param f=800meg
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}
Vclk c0 0 pulse(0 {vdd} 0 50p 50p {0.5/f-50p} {1/f})
XD1 c0 c1 vdrv 0 outbuf_bench_inv wn=1 rr=2.4
XD2 c1 c2 vdrv 0 outbuf_bench_inv wn=1 rr=2.4
* the ring's next stage and the route (top level's Cw_oso)
Cring c2 0 10f
Cwo c2 0 8f
Vsen c2 in 0
Xob vdd 0 in out outbuf
Cload out 0 1p

.subckt outbuf_bench_inv a y vdd vss wn=1 rr=2.4
XN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w={wn*rr} l=0.15 ad={0.29*wn*rr} as={0.29*wn*rr} pd={2*(wn*rr+0.29)} ps={2*(wn*rr+0.29)}
.ends

.option method=trap
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 2p 34n 0 2p
meas tran vdd_v find v(vdd) at=1n
let vm = vdd_v/2
let v10 = 0.1*vdd_v
let v90 = 0.9*vdd_v
* duty at IN and OUT: 16 cycles from the first rising crossing after 10 ns
meas tran ti0 when v(in)=vm rise=9
meas tran ti1 when v(in)=vm rise=25
meas tran tif when v(in)=vm fall=9
meas tran to0 when v(out)=vm rise=9
meas tran to1 when v(out)=vm rise=25
meas tran tof when v(out)=vm fall=9
let per = (to1-to0)/16
let duty_out_pct = ((tof-to0) - per*floor((tof-to0)/per))/per*100
let duty_in_pct = ((tif-ti0) - per*floor((tif-ti0)/per))/per*100
meas tran tr1 when v(out)=v10 rise=10
meas tran tr2 when v(out)=v90 rise=10
meas tran tf1 when v(out)=v90 fall=10
meas tran tf2 when v(out)=v10 fall=10
let tr_ps = (tr2-tr1)*1e12
let tf_ps = (tf2-tf1)*1e12
meas tran ti1r when v(in)=v10 rise=10
meas tran ti2r when v(in)=v90 rise=10
meas tran ti1f when v(in)=v90 fall=10
meas tran ti2f when v(in)=v10 fall=10
let tr_in_ps = (ti2r-ti1r)*1e12
let tf_in_ps = (ti2f-ti1f)*1e12
meas tran idd avg i(vdd) from=to0 to=to1
let p_mw = -idd*vdd_v*1000
* charge into IN over one rising edge: a quarter period either side of it
meas tran tqa when v(in)=vm rise=10
let tq0 = tqa - per/4
let tq1 = tqa + per/4
meas tran qin integ i(vsen) from=$&tq0 to=$&tq1
let cin_ff = qin/vdd_v*1e15
let fout_mhz = 1/per/1e6
echo "fout_mhz = $&fout_mhz"
echo "duty_in_pct = $&duty_in_pct"
echo "duty_out_pct = $&duty_out_pct"
echo "tr_in_ps = $&tr_in_ps"
echo "tf_in_ps = $&tf_in_ps"
echo "tr_ps = $&tr_ps"
echo "tf_ps = $&tf_ps"
echo "p_mw = $&p_mw"
echo "cin_ff = $&cin_ff"
wrdata outbuf.dat v(in) v(out)
.endc
.end
