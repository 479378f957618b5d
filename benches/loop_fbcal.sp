* loop_fbcal: the divider's first feedback edge after reset, at the lock frequency
* For the transistor run of the loop (benches/loop.sp): the reference's
* first edge is placed a chosen phase error away from the divider's first
* feedback edge, which this short run measures at the same corner: the
* divider (circuits/divider.spice) clocked at the lock frequency fclk as the
* VCO's divider tap drives it (a pulse behind 200 Ohm into two kit
* inverters), RSTB released at trel, FB into the PFD's input load.
* benches/loop.sh writes loop_params.spice beside this deck (fclk, trel,
* tstop, p0..p3, s0, s1).
.include loop_params.spice
.include circuits/divider.spice
Vdd vdd 0 {vdd}
Vclk c0 0 pulse(0 {vdd} 0 40p 40p {0.5/fclk-40p} {1/fclk})
Rs c0 c1 200
XD1 c1 c2 vdd 0 fbcal_inv wn=0.84
XD2 c2 clk vdd 0 fbcal_inv wn=1
Cwo clk 0 8f
Vrst rs0 0 pwl(0 0 {trel} 0 {trel+100p} {vdd})
Rrst rs0 rstb 1k
Vp0 p0 0 {p0*vdd}
Vp1 p1 0 {p1*vdd}
Vp2 p2 0 {p2*vdd}
Vp3 p3 0 {p3*vdd}
Vs0 s0 0 {s0*vdd}
Vs1 s1 0 {s1*vdd}
Xdiv vdd 0 clk rstb p0 p1 p2 p3 s0 s1 fb divider
Cfb fb 0 17f
.subckt fbcal_inv a y vd vs wn=1
XN y a vs vs sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XP y a vd vd sky130_fd_pr__pfet_01v8 w={2*wn} l=0.15 ad={0.58*wn} as={0.58*wn} pd={2*(2*wn+0.29)} ps={2*(2*wn+0.29)}
.ends
.option method=trap
.tran 5p {tstop} 0 20p
.control
set wr_singlescale
set wr_vecnames
run
wrdata loop_fbcal.dat v(clk) v(fb)
.endc
