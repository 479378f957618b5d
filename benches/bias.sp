bias bench: start-up from EN and from a supply ramp, output currents into receiver-like diodes
* ----------------------------------------------------------------------------
* bias.sp  Bias start-up and output currents
* ----------------------------------------------------------------------------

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
* IB_CMP: wcomp's IB diode (5 x W/L 2/2); IB_CP: spare, W/L 4/2; IB_VCO: vco's IB
* diode (W/L 8/1)
XL1 d1 d1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 mult=5 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL2 d2 d2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL3 d3 d3 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* IR_CP receiver: the pump's reference diode, 4 units of W/L 0.42/1 (~0.85 V)
XL4 d4 d4 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 mult=4 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* IR_VCO receiver: vco's IR diode, W/L 4/2 (20 uA)
XL5 d5 d5 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* receivers of copy 2 (same loads)
Vt1 ib2_cmp e1 0
Vt2 ib2_cp e2 0
Vt3 ib2_vco e3 0
Vt4 ir2_cp e4 0
Vt5 ir2_vco e5 0
XK1 e1 e1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 mult=5 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XK2 e2 e2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XK3 e3 e3 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XK4 e4 e4 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 mult=4 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK5 e5 e5 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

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
* start-up: benches/bias.sh reads bias.dat with build/bin/meas (each output
* within 5 % of its end value, from EN's or the supply's crossing); the peaks
* tell it whether an output overshot the band
meas tran pk1 max i(vs1) from=1u to=5u
meas tran pk2 max i(vs2) from=1u to=5u
meas tran pk3 max i(vs3) from=1u to=5u
meas tran pk4 max i(vs4) from=1u to=5u
meas tran pk5 max i(vs5) from=1u to=5u
meas tran pq1 max i(vt1) from=1u to=5u
meas tran pq2 max i(vt2) from=1u to=5u
meas tran pq3 max i(vt3) from=1u to=5u
meas tran pq4 max i(vt4) from=1u to=5u
meas tran pq5 max i(vt5) from=1u to=5u
meas tran e1 avg i(vs1) from=4.5u to=5u
meas tran e2 avg i(vs2) from=4.5u to=5u
meas tran e3 avg i(vs3) from=4.5u to=5u
meas tran e4 avg i(vs4) from=4.5u to=5u
meas tran e5 avg i(vs5) from=4.5u to=5u
meas tran f1 avg i(vt1) from=4.5u to=5u
meas tran f2 avg i(vt2) from=4.5u to=5u
meas tran f3 avg i(vt3) from=4.5u to=5u
meas tran f4 avg i(vt4) from=4.5u to=5u
meas tran f5 avg i(vt5) from=4.5u to=5u
echo "END s1 $&e1 $&pk1"
echo "END s2 $&e2 $&pk2"
echo "END s3 $&e3 $&pk3"
echo "END s4 $&e4 $&pk4"
echo "END s5 $&e5 $&pk5"
echo "END t1 $&f1 $&pq1"
echo "END t2 $&f2 $&pq2"
echo "END t3 $&f3 $&pq3"
echo "END t4 $&f4 $&pq4"
echo "END t5 $&f5 $&pq5"
set numdgt=10
wrdata bias.dat v(en1) v(vdd2) i(vs1) i(vs2) i(vs3) i(vs4) i(vs5) i(vt1) i(vt2) i(vt3) i(vt4) i(vt5) v(x1.vgr) v(x1.va) v(x1.vbp) v(x1.vbn)
.endc
.end
