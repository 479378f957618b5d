* cp: switched-source charge pump with 5-bit binary trim
*
* Icp = 3.125 uA x (trim + 1), trim = T4..T0 (T0 the LSB): 3.125 to 100 uA.
* The unit is IR/4: IR (12.5 uA from bias, V/R reference) enters a cascoded
* NMOS diode of 4 units here. Up units: PMOS source devices (L 2 um, high
* output resistance, no room for a PMOS cascode at VH = 0.68 VDD) whose sources
* are switched to VDD by PMOS switches driven by UPB. Down units: cascoded NMOS
* source devices whose sources are switched to VSS by NMOS switches driven by DN.
* The switches sit at the current sources' sources, never at OUT; their charge
* goes into the source node. Half-size dummies on the source nodes, driven by
* the complements (UP, DNB), take back the switch's channel charge.
* Every reference branch carries an always-on copy of the unit switch, so the
* switch drop is the same in the reference and in the output units.
* Trim: a segment's gate line is tied to the bias line through a transmission
* gate when its bit is 1 and to its rail when 0 (static: the trim code never
* switches inside a pulse). Always-on unit: 1; T0: 1, T1: 2, T2: 4, T3: 8, T4: 16.
* EN low: the IR input is cut off (its diode's source switch opens), every
* gate line goes to its rail, OUT is high-impedance and no current flows.
* Sizes in um. Unit: NMOS source W/L 2/2, cascode 2/0.5, switch 0.84/0.15;
* PMOS source 4/2, switch 1/0.15.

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

* ---- reference: IR into a cascoded NMOS diode of 4 units ----
* Mdr: source devices (gate = IR node, the cascode diode), Mcr: cascode,
* Msr: copy of the unit switch, on while EN = 1 (cuts the IR input when EN = 0)
XMcr IR vcn nr VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 mult=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdr nr IR sr VSS sky130_fd_pr__nfet_01v8 w=2 l=2 mult=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsr sr EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 mult=4 m=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* master gate: IR node onto the NMOS bias line vbn while EN = 1; vbn to VSS while EN = 0
XTm_n vbn EN IR VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTm_p vbn enb IR VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMvbn_off vbn enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* vbn decoupling: 1.2 pF MIM holds the gate lines through the source-node kicks
XCvbn vbn VSS sky130_fd_pr__cap_mim_m3_1 w=24 l=24

* ---- cascode bias vcn: one PMOS unit into a W/L 0.5/2 diode (Vth + ~2 Vov) ----
XMcbs pcb enb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcbp vcn vbp pcb VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMcbn vcn vcn VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
* start-up leak (~0.3 uA): vcn and vbp need each other; this breaks the zero state
XMcbk vcn enb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMvcn_off vcn enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- PMOS reference: 4 NMOS units sink from a 4-unit PMOS diode ----
XMcp vbp vcn np VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 mult=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdp np vbn sq VSS sky130_fd_pr__nfet_01v8 w=2 l=2 mult=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsq sq EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 mult=4 m=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpd vbp vbp pr VDD sky130_fd_pr__pfet_01v8 w=4 l=2 mult=4 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMps pr enb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 mult=4 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMvbp_off vbp EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* vbp decoupling: 1.2 pF MIM to VDD
XCvbp VDD vbp sky130_fd_pr__cap_mim_m3_1 w=24 l=24

* ---- output segments: always-on unit 'a', then T0..T4 with 1, 2, 4, 8, 16 units ----
* segment a: 1 unit
XMusa sua UPB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMuda sua UP sua VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMua OUT vbp sua VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdca OUT vcn cda VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMda cda vbn sda VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdsa sda DN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMdda sda DNB sda VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* segment 0: 1 unit
XTn0_n gn0 T0 vbn VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTn0_p gn0 tb0 vbn VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgn0_off gn0 tb0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTp0_n gp0 T0 vbp VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTp0_p gp0 tb0 vbp VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgp0_off gp0 T0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMus0 su0 UPB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMud0 su0 UP su0 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMu0 OUT gp0 su0 VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdc0 OUT vcn cd0 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd0 cd0 gn0 sd0 VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMds0 sd0 DN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMdd0 sd0 DNB sd0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* segment 1: 2 units
XTn1_n gn1 T1 vbn VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTn1_p gn1 tb1 vbn VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgn1_off gn1 tb1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTp1_n gp1 T1 vbp VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTp1_p gp1 tb1 vbp VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgp1_off gp1 T1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMus1 su1 UPB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 mult=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMud1 su1 UP su1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 mult=2 m=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMu1 OUT gp1 su1 VDD sky130_fd_pr__pfet_01v8 w=4 l=2 mult=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdc1 OUT vcn cd1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 mult=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd1 cd1 gn1 sd1 VSS sky130_fd_pr__nfet_01v8 w=2 l=2 mult=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMds1 sd1 DN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 mult=2 m=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMdd1 sd1 DNB sd1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=2 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* segment 2: 4 units
XTn2_n gn2 T2 vbn VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTn2_p gn2 tb2 vbn VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgn2_off gn2 tb2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTp2_n gp2 T2 vbp VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTp2_p gp2 tb2 vbp VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgp2_off gp2 T2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMus2 su2 UPB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 mult=4 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMud2 su2 UP su2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 mult=4 m=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMu2 OUT gp2 su2 VDD sky130_fd_pr__pfet_01v8 w=4 l=2 mult=4 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdc2 OUT vcn cd2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 mult=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd2 cd2 gn2 sd2 VSS sky130_fd_pr__nfet_01v8 w=2 l=2 mult=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMds2 sd2 DN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 mult=4 m=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMdd2 sd2 DNB sd2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=4 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* segment 3: 8 units
XTn3_n gn3 T3 vbn VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTn3_p gn3 tb3 vbn VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgn3_off gn3 tb3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTp3_n gp3 T3 vbp VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTp3_p gp3 tb3 vbp VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgp3_off gp3 T3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMus3 su3 UPB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 mult=8 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMud3 su3 UP su3 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 mult=8 m=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMu3 OUT gp3 su3 VDD sky130_fd_pr__pfet_01v8 w=4 l=2 mult=8 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdc3 OUT vcn cd3 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 mult=8 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd3 cd3 gn3 sd3 VSS sky130_fd_pr__nfet_01v8 w=2 l=2 mult=8 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMds3 sd3 DN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 mult=8 m=8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMdd3 sd3 DNB sd3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=8 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* segment 4: 16 units
XTn4_n gn4 T4 vbn VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTn4_p gn4 tb4 vbn VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgn4_off gn4 tb4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTp4_n gp4 T4 vbp VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTp4_p gp4 tb4 vbp VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgp4_off gp4 T4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMus4 su4 UPB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 mult=16 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMud4 su4 UP su4 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 mult=16 m=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMu4 OUT gp4 su4 VDD sky130_fd_pr__pfet_01v8 w=4 l=2 mult=16 m=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdc4 OUT vcn cd4 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 mult=16 m=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd4 cd4 gn4 sd4 VSS sky130_fd_pr__nfet_01v8 w=2 l=2 mult=16 m=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMds4 sd4 DN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 mult=16 m=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMdd4 sd4 DNB sd4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 mult=16 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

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
