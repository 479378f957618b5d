* ----------------------------------------------------------------------------
* pll.spice  climb-tile top level, the leaf blocks wired
* ----------------------------------------------------------------------------
* ports and codes: doc/blocks.md; wiring: doc/notes/loop.md, section 4
* wire loads estimated at 0.15 fF/um of route
.subckt pll VDD VSS EN REF RSTB P0 P1 P2 P3 S0 S1 T0 T1 T2 T3 T4
+ B1 B2 B3 B4 B5 B6 B7 B8 B9 B10 B11 B12 B13 B14 B15 B16
+ B17 B18 B19 B20 B21 B22 B23 B24 B25 B26 B27 B28 B29 B30 B31
+ PRE PREB SEL0 SEL1 CLK FB ABOVE BELOW VCTRL
* bias; IB_CP and IR_CP are spares, open (a mirror output open draws nothing)
xbias VDD VSS EN ib_cmp ib_cp ib_vco ir_cp ir_vco bias
* bias's output routes, estimated (0.15 fF/um)
Cwo1 ib_cmp VSS 45f $ route to wcomp, 300 um
Cwo2 ib_cp VSS 8f   $ spare output stub, 50 um
Cwo3 ib_vco VSS 30f $ route to vco, 200 um
Cwo4 ir_cp VSS 23f  $ spare output stub, 150 um
Cwo5 ir_vco VSS 30f $ route to vco, 200 um
xpfd VDD VSS REF FB up upb dn dnb pfd
* pump reference: the ring's summed current, IRP = I_sum / 54
xcp VDD VSS EN up upb dn dnb T0 T1 T2 T3 T4 irp cpout cp
xlpf VSS cpout VCTRL PRE PREB vtap lpf
xvco VDD VSS EN VCTRL ir_vco ib_vco
+ B1 B2 B3 B4 B5 B6 B7 B8 B9 B10 B11 B12 B13 B14 B15 B16
+ B17 B18 B19 B20 B21 B22 B23 B24 B25 B26 B27 B28 B29 B30 B31 osc_o osc_d irp vco
xdiv VDD VSS osc_d RSTB P0 P1 P2 P3 S0 S1 FB divider
* comparators on the filter's IN node (C2), not on VCTRL
xwc VDD VSS EN cpout ib_cmp PRE SEL0 SEL1 ABOVE BELOW vtap wcomp
xob VDD VSS osc_o CLK outbuf
Cw_ref   REF   VSS 15f  $ 100 um, reference input to the PFD
Cw_fb    FB    VSS 15f  $ 100 um, divider to PFD and the logic's counter
Cw_up    up    VSS 5f   $ 30 um, PFD to pump
Cw_upb   upb   VSS 5f   $ 30 um
Cw_dn    dn    VSS 5f   $ 30 um
Cw_dnb   dnb   VSS 5f   $ 30 um
Cw_cp    cpout VSS 8f   $ 50 um, pump to filter
Cw_irp   irp   VSS 23f  $ 150 um, VCO to pump
Cw_vtap  vtap  VSS 15f  $ 100 um, comparator ladder to filter
* the VCO's taps and input: circuits/vco.spice
.ends pll
