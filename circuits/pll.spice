* pll: climb-tile, the whole loop (a level above the leaf blocks; it
* instantiates them by name and includes none of them).
*
* Codes that the control logic (climb_ctrl, rtl/) drives are ports here:
*   EN          enable of bias, pump, VCO and comparators
*   RSTB        divider reset, low until the VCO runs (R12)
*   P0..P3 S0 S1  divider program (N = 4P + S)
*   T0..T4      pump trim, Icp = 3.125 uA x (trim + 1)
*   B1..B31     band thermometer (decoded in the logic from band[4:0])
*   PRE PREB SEL0 SEL1  precharge of the filter to VL, Vmid or VH
* Outputs: CLK (the tile clock, into the 1 pF tile net outside), FB (the
* divided clock, for the logic's counters), ABOVE BELOW (window flags),
* VCTRL (brought out for benches only; nothing outside loads it).
*
* Wire loads (estimated, removed once the blocks are drawn): about
* 0.15 fF/um of minimum-width metal 1-2 route with its fringe.
.subckt pll VDD VSS EN REF RSTB P0 P1 P2 P3 S0 S1 T0 T1 T2 T3 T4
+ B1 B2 B3 B4 B5 B6 B7 B8 B9 B10 B11 B12 B13 B14 B15 B16
+ B17 B18 B19 B20 B21 B22 B23 B24 B25 B26 B27 B28 B29 B30 B31
+ PRE PREB SEL0 SEL1 CLK FB ABOVE BELOW VCTRL
xbias VDD VSS EN ib_cmp ib_cp ib_vco ir_cp ir_vco bias
* IB_CP has no receiver in the plan's port lists; a mirror output left open
* draws nothing (doc/blocks.md).
xpfd VDD VSS REF FB up upb dn dnb pfd
xcp VDD VSS EN up upb dn dnb T0 T1 T2 T3 T4 ir_cp cpout cp
xlpf VSS cpout VCTRL PRE PREB vtap lpf
xvco VDD VSS EN VCTRL ir_vco ib_vco
+ B1 B2 B3 B4 B5 B6 B7 B8 B9 B10 B11 B12 B13 B14 B15 B16
+ B17 B18 B19 B20 B21 B22 B23 B24 B25 B26 B27 B28 B29 B30 B31 osc_o osc_d vco
xdiv VDD VSS osc_d RSTB P0 P1 P2 P3 S0 S1 FB divider
* The comparators watch the filter's IN node (C2), which sits at VCTRL's DC
* level: their input pairs load a node by 30-90 fF near and past VL and VH
* (benches/wcomp.sp), 0.6% of C2 there, where on VCTRL it would move the
* R3-C3 pole.
xwc VDD VSS EN cpout ib_cmp PRE SEL0 SEL1 ABOVE BELOW vtap wcomp
xob VDD VSS osc_o CLK outbuf
Cw_ref   REF   VSS 15f  $ 100 um from the tile's reference input to the PFD
Cw_fb    FB    VSS 15f  $ 100 um, divider to PFD (and the logic's counter)
Cw_up    up    VSS 5f   $ 30 um, PFD to pump
Cw_upb   upb   VSS 5f   $ 30 um
Cw_dn    dn    VSS 5f   $ 30 um
Cw_dnb   dnb   VSS 5f   $ 30 um
Cw_cp    cpout VSS 8f   $ 50 um, pump to filter
* The routes of bias's outputs to their receivers are in circuits/bias.spice,
* those of the VCO's taps and control input in circuits/vco.spice.
Cw_vtap  vtap  VSS 15f  $ 100 um, comparator ladder to filter
.ends pll
