* ----------------------------------------------------------------------------
* cp.spice  Switched-source charge pump with 5-bit trim
* ----------------------------------------------------------------------------
* Icp = (IR / 4)(trim + 1); IR is the VCO's IRP, I_sum / 12, 3-11 uA.
* Switches at the sources, clamps on the source nodes (doc/notes/bias-cp-pfd.md).
* Sizes in um; unit source devices NMOS 0.42/1, PMOS 1.5/1 (L 1: ~2 % over
* the window, no room for a PMOS cascode at VH).

.subckt cp VDD VSS EN UP UPB DN DNB T0 T1 T2 T3 T4 IR OUT
* ---- enable and trim complements (static CMOS, no static current) ----
XIe_p enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIe_n enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIt0_p tb0 T0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIt0_n tb0 T0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIt1_p tb1 T1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIt1_n tb1 T1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIt2_p tb2 T2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIt2_n tb2 T2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIt3_p tb3 T3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIt3_n tb3 T3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIt4_p tb4 T4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIt4_n tb4 T4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- reference: IRP into a cascoded NMOS diode of 4 units ----
* unit as in the outputs, with copies of both series switches
* (the DN copy's gate is EN: it cuts the IR input when EN = 0)
XMcr IR vcn nr VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 mult=4 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdr nr IR sr VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 mult=4 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsr sr EN tr VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 mult=4 m=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMtr tr VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 mult=4 m=4 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* master gate: IR onto the NMOS bias line vbn while EN = 1; vbn to VSS while EN = 0
XTm_n vbn EN IR VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTm_p vbn enb IR VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMvbn_off vbn enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* vbn decoupling 7.2 pF: holds the line through the pulses' kicks; with
* the 4-unit diode at 3-11 uA it settles to 1 % of an IR step in ~0.8 us
XCvbn vbn VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=4 m=4

* ---- cascode bias vcn: one PMOS unit into a W/L 0.42/4 diode ----
* vcn - Vgs(cascode) leaves 0.21-0.35 V on the source device at IR 3-11 uA
XMcbs pcb enb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcbp vcn vbp pcb VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcbn vcn vcn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* start-up leak (~0.3 uA): vcn and vbp need each other; this breaks the
* zero state (0.3 uA against a 0.75 uA unit at IR 3 uA only lifts vcn)
XMcbk vcn enb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMvcn_off vcn enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCvcn vcn VSS sky130_fd_pr__cap_mim_m3_1 w=28 l=28 mult=2 m=2

* ---- PMOS reference: 4 NMOS units sink from a 4-unit PMOS diode ----
XMcp vbp vcn np VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 mult=4 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdp np vbn sq VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 mult=4 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsq sq EN tq VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 mult=4 m=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMtq tq VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 mult=4 m=4 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMpd vbp vbp pr VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 mult=4 m=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMps pr VSS pt VDD sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 mult=4 m=4 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMpt pt enb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 mult=4 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMvbp_off vbp EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* vbp decoupling: MIM to VDD
XCvbp VDD vbp sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=4 m=4

* ---- output segments: always-on unit 'a', then T0..T4 with 1, 2, 4, 8, 16 units ----
* up: VDD - trim switch - UP switch (gate UPB) - su - PMOS source - OUT;
*     su clamp: PMOS to VSS, gate UP: while UP = 0 it pulls su down to about |Vtp|,
*     so the source device is off within ps instead of leaking su's charge into OUT
*     up clamp 1.2 wide: UPB opens the switch 25-60 ps before UP engages the clamp,
*     and a 0.5 clamp let up outlast down (+0.28 fC a reset at trim 15, tt)
* down: OUT - cascode - NMOS source - sd - DN switch - trim switch - VSS;
*     sd clamp: NMOS to VDD, gate DNB: while DN = 0 it lifts sd to about VDD - Vtn
* segment a: 1 unit
XMuta tua enb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMusa sua UPB tua VDD sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMuka sua UP VSS VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 1.2: balances the reset
XMua OUT vbp sua VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMdca OUT vcn cda VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMda cda vbn sda VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdsa sda DN tda VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMdka sda DNB VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdta tda EN VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* segment 0: 1 unit
* (bit off: su held at VSS and sd at VDD by static switches, no leakage into OUT)
XMut0 tu0 tb0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMus0 su0 UPB tu0 VDD sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMuk0 su0 UP VSS VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 1.2: balances the reset
XMu0 OUT vbp su0 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMdc0 OUT vcn cd0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMd0 cd0 vbn sd0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMds0 sd0 DN td0 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMdk0 sd0 DNB VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdt0 td0 T0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMuz0 su0 tb0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdz0 sd0 T0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* segment 1: 2 units
* (bit off: su held at VSS and sd at VDD by static switches, no leakage into OUT)
XMut1 tu1 tb1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 mult=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMus1 su1 UPB tu1 VDD sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 mult=2 m=2 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMuk1 su1 UP VSS VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 mult=2 m=2 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 1.2: balances the reset
XMu1 OUT vbp su1 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 mult=2 m=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMdc1 OUT vcn cd1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 mult=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMd1 cd1 vbn sd1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 mult=2 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMds1 sd1 DN td1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 mult=2 m=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMdk1 sd1 DNB VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=2 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdt1 td1 T1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 mult=2 m=2 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMuz1 su1 tb1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdz1 sd1 T1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* segment 2: 4 units
* (bit off: su held at VSS and sd at VDD by static switches, no leakage into OUT)
XMut2 tu2 tb2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 mult=4 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMus2 su2 UPB tu2 VDD sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 mult=4 m=4 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMuk2 su2 UP VSS VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 mult=4 m=4 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 1.2: balances the reset
XMu2 OUT vbp su2 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 mult=4 m=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMdc2 OUT vcn cd2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 mult=4 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMd2 cd2 vbn sd2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 mult=4 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMds2 sd2 DN td2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 mult=4 m=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMdk2 sd2 DNB VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=4 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdt2 td2 T2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 mult=4 m=4 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMuz2 su2 tb2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdz2 sd2 T2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* segment 3: 8 units
* (bit off: su held at VSS and sd at VDD by static switches, no leakage into OUT)
XMut3 tu3 tb3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 mult=8 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMus3 su3 UPB tu3 VDD sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 mult=8 m=8 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMuk3 su3 UP VSS VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 mult=8 m=8 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 1.2: balances the reset
XMu3 OUT vbp su3 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 mult=8 m=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMdc3 OUT vcn cd3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 mult=8 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMd3 cd3 vbn sd3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 mult=8 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMds3 sd3 DN td3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 mult=8 m=8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMdk3 sd3 DNB VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=8 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdt3 td3 T3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 mult=8 m=8 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMuz3 su3 tb3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdz3 sd3 T3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* segment 4: 16 units
* (bit off: su held at VSS and sd at VDD by static switches, no leakage into OUT)
XMut4 tu4 tb4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 mult=16 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMus4 su4 UPB tu4 VDD sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 mult=16 m=16 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMuk4 su4 UP VSS VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 mult=16 m=16 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 1.2: balances the reset
XMu4 OUT vbp su4 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 mult=16 m=16 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMdc4 OUT vcn cd4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 mult=16 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMd4 cd4 vbn sd4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 mult=16 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMds4 sd4 DN td4 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 mult=16 m=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMdk4 sd4 DNB VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=16 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdt4 td4 T4 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 mult=16 m=16 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMuz4 su4 tb4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdz4 sd4 T4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- estimated wire loads (0.15 fF/um) ----
CwOUT OUT VSS 15f   $ OUT to the filter, 100 um
CwUPB UPB VSS 15f   $ UPB along the 32 up switches, 100 um
CwUP UP VSS 15f     $ UP along the dummies, 100 um
CwDN DN VSS 15f     $ DN along the 32 down switches, 100 um
CwDNB DNB VSS 15f   $ DNB along the dummies, 100 um
Cwvbn vbn VSS 15f   $ vbn along the NMOS gates, 100 um
Cwvbp vbp VSS 15f   $ vbp along the PMOS gates, 100 um
Cwvcn vcn VSS 15f   $ vcn along the cascodes, 100 um
.ends cp
