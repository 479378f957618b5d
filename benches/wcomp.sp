wcomp bench: slow ramps of VCTRL through both thresholds, up and down
* ----------------------------------------------------------------------------
* wcomp.sp  Comparator thresholds, hysteresis, offset and input load
* ----------------------------------------------------------------------------

.param fl=0.32 fh=0.68 trmp=475u
Vdd vdd 0 {vdd}
* IB from its own supply source, so i(vdd) is the block's current alone
Vdib vdib 0 {vdd}
Iib vdib ib 10u
Ven en0 0 pwl(0 {vdd} 960u {vdd} 960.1u 0)
XD1 en0 en vdib 0 wcomp_bench_drv
Vpre pre 0 0
Vs0 sel0 0 0
Vs1 sel1 0 0
Vramp vr0 0 pwl(0 0.45 10u 0.45 {10u+trmp} 1.40 {20u+trmp} 1.40 {20u+2*trmp} 0.45) ac 1
* Voff: 0 in the ramps; the input-capacitance sweep after them sets it
Voff vr vr0 0
Rs vr vctrl 50k
Cs vctrl 0 0.4p
* sense of the current into the comparators' VCTRL pin
Vsen vctrl vcin 0
Cvt vtap 0 15f

Xwc vdd 0 en vcin ib pre sel0 sel1 above below vtap wcomp
XLA above na vdib 0 wcomp_bench_inv
XLB below nb vdib 0 wcomp_bench_inv

.subckt wcomp_bench_inv A Y VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends
.subckt wcomp_bench_drv A Y VDD VSS
XI1 A m VDD VSS wcomp_bench_inv
XI2 m Y VDD VSS wcomp_bench_inv
.ends

.option method=trap
.control
set wr_singlescale
set wr_vecnames
tran 20n 1000u 0 100n
let fh = 0.68
let fl = 0.32
meas tran vdd_v find v(vdd) at=100u
meas tran vh_up_v find v(vctrl) when v(above)=0.9 rise=1
meas tran vh_dn_v find v(vctrl) when v(above)=0.9 fall=1
meas tran vl_up_v find v(vctrl) when v(below)=0.9 fall=1
meas tran vl_dn_v find v(vctrl) when v(below)=0.9 rise=1
* the ladder's taps (static while EN)
meas tran vhlo find v(xwc.vhlo) at=100u
meas tran vhhi find v(xwc.vhhi) at=100u
meas tran vllo find v(xwc.vllo) at=100u
meas tran vlhi find v(xwc.vlhi) at=100u
let hyst_h_mv = (vh_up_v - vh_dn_v)*1000
let hyst_l_mv = (vl_up_v - vl_dn_v)*1000
let err_h_mv = ((vh_up_v + vh_dn_v)/2 - fh*vdd_v)*1000
let err_l_mv = ((vl_up_v + vl_dn_v)/2 - fl*vdd_v)*1000
let off_h_mv = ((vh_up_v + vh_dn_v)/2 - (vhlo + vhhi)/2)*1000
let off_l_mv = ((vl_up_v + vl_dn_v)/2 - (vllo + vlhi)/2)*1000
let taps_h_mv = ((vhlo + vhhi)/2 - fh*vdd_v)*1000
let taps_l_mv = ((vllo + vlhi)/2 - fl*vdd_v)*1000
meas tran idd_on avg i(vdd) from=20u to=950u
meas tran idd_off avg i(vdd) from=980u to=1000u
let p_on_uw = -idd_on*vdd_v*1e6
let i_off_na = -idd_off*1e9
let p_ib_uw = 10u*vdd_v*1e6
echo "vh_up_v = $&vh_up_v"
echo "vh_dn_v = $&vh_dn_v"
echo "vl_dn_v = $&vl_dn_v"
echo "vl_up_v = $&vl_up_v"
echo "hyst_h_mv = $&hyst_h_mv"
echo "hyst_l_mv = $&hyst_l_mv"
echo "err_h_mv = $&err_h_mv"
echo "err_l_mv = $&err_l_mv"
echo "off_h_mv = $&off_h_mv"
echo "off_l_mv = $&off_l_mv"
echo "taps_h_mv = $&taps_h_mv"
echo "taps_l_mv = $&taps_l_mv"
echo "p_on_uw = $&p_on_uw"
echo "p_ib_uw = $&p_ib_uw"
echo "i_off_na = $&i_off_na"
wrdata wcomp.dat v(vctrl) v(above) v(below) v(en) i(vdd)
* input capacitance at the VCTRL pin, 1 MHz, VCTRL 0.45 .. 1.40 V
foreach vc 0.45 0.50 0.55 0.60 0.65 0.70 0.75 0.80 0.85 0.90 0.95 1.00 1.05 1.10 1.15 1.20 1.25 1.30 1.35 1.40
  let dv = $vc - 0.45
  alter voff dc = $&dv
  ac lin 1 1meg 1meg
  let cf = imag(i(vsen)/v(vcin))/(2*3.14159265*1e6)*1e15
  echo "vctrl = $vc V: cin_ff = $&cf"
end
.endc
.end
