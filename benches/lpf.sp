lpf bench: the filter's values as drawn, measured from its pins, and its off-switch leakage
* ----------------------------------------------------------------------------
* lpf.sp  Filter values from the pins, off-gate leakage
* ----------------------------------------------------------------------------

Vdd vdd 0 {vdd}
Vpre pre 0 0
Vpreb preb 0 {vdd}
Vin in 0 dc 0.9 ac 1
Vvc vctrl 0 dc 0.9 ac 0
Xlpf 0 in vctrl pre preb vtap lpf

.control
ac dec 1 1k 100meg
* index 0: 1 kHz, index 5: 100 MHz; currents out of the sources' + pins
let w = 2*3.14159265*frequency
let r3_a = 1/real(i(vvc)[5])
let r2 = 1/(-real(i(vin)[5]) - 1/r3_a)
let c2p = -imag(i(vin)[5])/w[5]
let c1 = -imag(i(vin)[0])/w[0] - c2p
let r2_kohm = r2/1000
let c1_pf = c1*1e12
let c2_pf = c2p*1e12
let c1_c2 = c1/c2p
echo "r2_kohm = $&r2_kohm"
echo "c1_pf = $&c1_pf"
echo "c2_pf = $&c2_pf"
echo "c1_c2 = $&c1_c2"
alter vin ac = 0
alter vvc ac = 1
ac dec 1 1k 100meg
let w = 2*3.14159265*frequency
let r3 = -1/real(i(vvc)[5])
let c3p = -imag(i(vvc)[5])/w[5]
let r3_kohm = r3/1000
let c3_pf = c3p*1e12
let c2_c3 = ac1.c2p/(c3p+21f)
let f3_mhz = 1/(2*3.14159265*r3*(c3p+21f))/1e6
echo "r3_kohm = $&r3_kohm"
echo "c3_pf = $&c3_pf"
echo "c2_c3 = $&c2_c3"
echo "f3_mhz = $&f3_mhz"
* leakage, PRE = 0, both nodes at VL then at VH
op
let vdd_v = v(vdd)
let vl = 0.32*vdd_v
let vh = 0.68*vdd_v
set vls = $&vl
set vhs = $&vh
alter vin dc = $vls
alter vvc dc = $vls
op
let leak_in_vl_na = -i(vin)*1e9
let leak_vc_vl_na = -i(vvc)*1e9
echo "leak_in_vl_na = $&leak_in_vl_na"
echo "leak_vc_vl_na = $&leak_vc_vl_na"
alter vin dc = $vhs
alter vvc dc = $vhs
op
let leak_in_vh_na = -i(vin)*1e9
let leak_vc_vh_na = -i(vvc)*1e9
echo "leak_in_vh_na = $&leak_in_vh_na"
echo "leak_vc_vh_na = $&leak_vc_vh_na"
print v(vtap)
.endc
.end
