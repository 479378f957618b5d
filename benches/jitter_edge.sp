jitter edge bench: a logic inverter at fan-out 4, its noise at the crossing
* ----------------------------------------------------------------------------
* jitter_edge.sp  Edge noise of a logic stage, falling and rising
* ----------------------------------------------------------------------------
* The PFD's logic size (N 0.84 / P 1.68) driving four of itself and 5 fF of
* route. The crossing's bias point: input at a rail, output held at VDD/2
* through a 1 Ohm noiseless sense; op gives the charging current, ac the
* node's capacitance, noise the driving device's current noise.
Vdd vdd 0 {vdd}
Vin in 0 {vdd}
XdN out in 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XdP out in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Cw out 0 5f $ route, 30 um
* four loads, their outputs held so that their noise stays off the node
XlN lo out 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XlP lo out vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 m=4 mult=4 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Vlo lo 0 {vdd/2}
Vh hs 0 dc {vdd/2} ac 1
Rh hs out 1 noisy=0
.option sparse
.control
set wr_singlescale
set wr_vecnames
set numdgt=10
* falling edge: input high, the NMOS pulls
op
let i1 = abs(i(vh))
echo "fall_i_a = $&i1"
ac lin 1 100meg 100meg
let c1 = abs(imag(i(vh))) / (2 * pi * 100e6)
echo "fall_c_f = $&c1"
noise v(hs,out) vh dec 1 1e5 1e7 1
setplot noise1
wrdata edge_fall all
destroy all
* rising edge: input low, the PMOS pulls
alter vin dc = 0
op
let i2 = abs(i(vh))
echo "rise_i_a = $&i2"
ac lin 1 100meg 100meg
let c2 = abs(imag(i(vh))) / (2 * pi * 100e6)
echo "rise_c_f = $&c2"
noise v(hs,out) vh dec 1 1e5 1e7 1
setplot noise1
wrdata edge_rise all
rusage all
.endc
.end
