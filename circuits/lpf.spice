* ----------------------------------------------------------------------------
* lpf.spice  Third-order passive loop filter with precharge gates
* ----------------------------------------------------------------------------
*   IN --+-- C2 -- VSS          IN: the charge pump's output
*        +-- R2 --+-- C1 -- VSS (C1's top plate: node top1)
*        +-- R3 --+-- VCTRL
*                 +-- C3 -- VSS (C3 counts c3x, the VCO's input and route)
*
* PRE = 1 (PREB = 0): VCTRL, IN, top1 tied to VTAP (design review R3)
* Values: loopcalc at Kvco 544 MHz/V, Icp 25 uA
*   C1/C2 ~ 25, C3 <= C2/5 (design review R1)
*   R3-C3 pole >= 8 fc = 4.8 MHz (R1)
*   zero 1/(2 pi R2 C1) = 0.13 MHz ~ fc/5
* Each value lives once, in the parameters below.
* No VDD pin: the PMOS wells sit on VTAP, so wcomp must hold VTAP
* (~0.68 VDD) while PRE = 0.
* Design and figures: doc/notes/lpf-wcomp-outbuf.md, section 1.
.subckt lpf VSS IN VCTRL PRE PREB VTAP
+ r2=9.41k c1=132p c2=5.3p r3=31.3k c3=1.06p c3x=21f

* --- kit figures at nominal, typed in on purpose: geometry is computed from
* nominal values, so the ss and ff corners' res and cap still move the
* filter as silicon would.
* cap_mim_m3_1: C = ca*(w+dw)*(l+dw), ca = 2 fF/um2, dw = 0.15 um;
* unit squares at most 30 um a side.
.param mim_ca=2e-15 mim_dw=0.15 mim_max=30
* res_high_po: R = rh/(weff+0.1558) + rsh*(l+0.247)/weff, weff = w-0.001
* (w >= 0.69 um), rsh = 325 ohm/sq, rh = 345.83 ohm um (one head).
.param rp_rsh=325 rp_rh=345.83 rp_dl=0.247

* --- C1: n1 equal squares in parallel (m=n1, mult=n1 keeps the kit's
* mismatch scaled to the whole array).
.param n1={ceil(c1/(mim_ca*(mim_max+mim_dw)**2))}
.param s1={sqrt(c1/n1/mim_ca)-mim_dw}
* --- C2 likewise.
.param n2={ceil(c2/(mim_ca*(mim_max+mim_dw)**2))}
.param s2={sqrt(c2/n2/mim_ca)-mim_dw}
* --- C3: c3 less what hangs on VCTRL anyway: c3x, the route Cw3 and the
* gate's drain junction and overlap (~2 fF).
.param c3d={c3-c3x-cw3-2f}
.param n3={ceil(c3d/(mim_ca*(mim_max+mim_dw)**2))}
.param s3={sqrt(c3d/n3/mim_ca)-mim_dw}
* --- R2: w = 1.41 um, one of the kit's drawn widths, as Rd's: the loop
* gain's ratio R2/Rd keeps the poly's width bias cancelled; ~40 um long at
* 9.41 kOhm.
.param w2=1.41 we2={w2-0.001}
.param l2={(r2-rp_rh/(we2+0.1558))*we2/rp_rsh-rp_dl}
* --- R3: w = 0.69 um (a pole, less critical); ~65 um long at 31.3 kOhm.
.param w3=0.69 we3={w3-0.001}
.param l3={(r3-rp_rh/(we3+0.1558))*we3/rp_rsh-rp_dl}
* --- estimated route at VCTRL inside the filter (~30 um at 0.15 fF/um)
.param cw3=5f

* Filter. MIM: c0 = top plate (signal), c1 = bottom plate, on VSS.
* Resistor bodies (substrate side) on VSS.
XC1 top1 VSS sky130_fd_pr__cap_mim_m3_1 w={s1} l={s1} m={n1} mult={n1}
XC2 IN VSS sky130_fd_pr__cap_mim_m3_1 w={s2} l={s2} m={n2} mult={n2}
XC3 VCTRL VSS sky130_fd_pr__cap_mim_m3_1 w={s3} l={s3} m={n3} mult={n3}
XR2 IN top1 VSS sky130_fd_pr__res_high_po w={w2} l={l2}
XR3 IN VCTRL VSS sky130_fd_pr__res_high_po w={w3} l={l3}
* Routes inside the filter (the top level carries those between blocks):
* IN across the filter to C2, R2, R3 and its gate (~100 um); top1 from R2
* along the C1 array's plate strap (~100 um); VCTRL from R3 to C3 and the
* pin (~30 um).
Cw1 IN VSS 15f
Cw2 top1 VSS 15f
Cw3 VCTRL VSS {cw3}

* Precharge gates: nfet_01v8_lvt and pfet_01v8_lvt (P at its minimum L,
* 0.35 um). With regular devices both halves are nearly off around Vmid at
* ss, -40 C, 1.71 V (|Vth| ~0.8-1.0 V against 0.85 V of drive): a 20/80 um
* gate read 2.4 kOhm at 0.9 V and the bench missed 5 mV by 20 mV; the LVT
* pair reads <= 155 ohm there. Off (PRE = 0, PREB = VDD, VTAP held at
* ~0.68 VDD), each half is ~0.5 V past its threshold's wrong side, so the
* lower threshold adds little leakage (<= 10 nA into C1, benches/lpf_pre.sp).
* NMOS body VSS; PMOS well = VTAP.
* top1: C1 (132 pF) settles through this gate, the mux in wcomp and the
* ladder's tap: <= 160 ohm over 0.55-1.3 V at every corner, N 20 / P 80 um.
XS1N top1 PRE VTAP VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XS1P top1 PREB VTAP VTAP sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58
* IN: C2 (5.3 pF), also tied to top1 through R2; a few kOhm give 10-20 ns.
* Small, so the off gate adds ~3 fF and little leakage at the pump's node.
XS2N IN PRE VTAP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2P IN PREB VTAP VTAP sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* VCTRL: C3 (1.06 pF), also tied to IN through R3 (tau 33 ns); minimum
* gate, ~2 fF on the VCO's input and ~1 mV of charge when PRE falls.
XS3N VCTRL PRE VTAP VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS3P VCTRL PREB VTAP VTAP sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends lpf
