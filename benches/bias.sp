bias bench: start-up from EN and from a supply ramp, output currents into receiver-like diodes
* Two copies of bias in one run:
*  X1: VDD steady at the corner's vdd, EN rising at 1 us through 1 k with a 100 ps edge.
*  X2: supply ramping 0 -> vdd in 1 us from t = 1 us, EN tied to its supply through 1 k.
* Each output sources into a diode-connected NMOS like its receiver's (L 2 um,
* sized to sit near the receiver's voltage), through a 0 V sense source.
* Writes bias.dat (wrdata, single scale, vector names) for build/bin/meas, and
* prints the end currents, the EN-low supply current and ngspice's own
* settling estimates (design aid only).

Vdd1 vdd1 0 {vdd}
Ven en0 0 pulse(0 {vdd} 1u 100p 100p 1 2)
Ren en0 en1 1k
X1 vdd1 0 en1 ib1_cmp ib1_cp ib1_vco ir1_cp ir1_vco bias
Vdd2 vdd2 0 pwl(0 0 1u 0 2u {vdd})
Ren2 vdd2 en2 1k
X2 vdd2 0 en2 ib2_cmp ib2_cp ib2_vco ir2_cp ir2_vco bias

* receivers of copy 1 (sense sources s1..s5)
Vs1 ib1_cmp d1 0
Vs2 ib1_cp d2 0
Vs3 ib1_vco d3 0
Vs4 ir1_cp d4 0
Vs5 ir1_vco d5 0
* IB receivers: W/L 4/2 NMOS diode, ~0.75 V at 10 uA (tt)
XL1 d1 d1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL2 d2 d2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL3 d3 d3 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* IR_CP receiver: the pump's reference, 4 units of W/L 2/2 (~0.72 V at 12.5 uA)
XL4 d4 d4 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 mult=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* IR_VCO receiver: W/L 8/2 NMOS diode (20 uA)
XL5 d5 d5 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* receivers of copy 2 (same loads)
Vt1 ib2_cmp e1 0
Vt2 ib2_cp e2 0
Vt3 ib2_vco e3 0
Vt4 ir2_cp e4 0
Vt5 ir2_vco e5 0
XK1 e1 e1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XK2 e2 e2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XK3 e3 e3 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XK4 e4 e4 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 mult=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XK5 e5 e5 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* gear: trap rings on the currents of the capacitive sense nodes
.option method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
tran 2n 5u
meas tran vdd_v avg v(vdd1) from=4.5u to=5u
* end values, averaged over the last 0.5 us
meas tran ib_cmp_ua avg i(vs1) from=4.5u to=5u
meas tran ib_cp_ua avg i(vs2) from=4.5u to=5u
meas tran ib_vco_ua avg i(vs3) from=4.5u to=5u
meas tran ir_cp_ua avg i(vs4) from=4.5u to=5u
meas tran ir_vco_ua avg i(vs5) from=4.5u to=5u
meas tran ir2_cp_ua avg i(vt4) from=4.5u to=5u
meas tran ir2_vco_ua avg i(vt5) from=4.5u to=5u
meas tran idd_on avg i(vdd1) from=4.5u to=5u
meas tran idd_off avg i(vdd1) from=0.5u to=0.9u
meas tran vtap avg v(x1.vtap) from=4.5u to=5u
meas tran va avg v(x1.va) from=4.5u to=5u
let p_uw = -idd_on * vdd_v * 1e6
let ioff_na = -idd_off * 1e9
let ota_off_mv = (va - vtap) * 1e3
let alpha = vtap / vdd_v
let ib_cmp = ib_cmp_ua * 1e6
let ib_cp = ib_cp_ua * 1e6
let ib_vco = ib_vco_ua * 1e6
let ir_cp = ir_cp_ua * 1e6
let ir_vco = ir_vco_ua * 1e6
let ir2_cp = ir2_cp_ua * 1e6
let ir2_vco = ir2_vco_ua * 1e6
let ir_cp_per_v = ir_cp / vdd_v
echo "RESULT vdd_v $&vdd_v"
echo "RESULT ib_cmp_ua $&ib_cmp"
echo "RESULT ib_cp_ua $&ib_cp"
echo "RESULT ib_vco_ua $&ib_vco"
echo "RESULT ir_cp_ua $&ir_cp"
echo "RESULT ir_vco_ua $&ir_vco"
echo "RESULT ir_cp_per_v_ua $&ir_cp_per_v"
echo "RESULT ramp_ir_cp_ua $&ir2_cp"
echo "RESULT ramp_ir_vco_ua $&ir2_vco"
echo "RESULT power_uw $&p_uw"
echo "RESULT en_low_idd_na $&ioff_na"
echo "RESULT alpha $&alpha"
echo "RESULT ota_offset_mv $&ota_off_mv"
* start-up times: read from bias.dat (the rise of each output to within 5 % of its end value)
wrdata bias.dat v(en1) v(vdd2) i(vs1) i(vs2) i(vs3) i(vs4) i(vs5) i(vt1) i(vt2) i(vt3) i(vt4) i(vt5) v(x1.vgr) v(x1.va) v(x1.vbp) v(x1.vbn)
.endc
.end
