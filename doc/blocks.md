# climb-tile: block interfaces

The ports, levels and currents that the blocks of circuits/ agree on. Ports
are in the order of the block table in doc/design.md, section 2. Every block
is a hand-written SPICE subcircuit of the kit's devices
(sky130_fd_pr__nfet_01v8, pfet_01v8, res_high_po, cap_mim_m3_1; sizes in um,
as the kit's models scale them), with junction areas and perimeters on every
MOSFET, and estimated wire loads as capacitors named Cw* with their assumed
route length.

## 1. Supplies and logic
- VDD 1.8 V (1.71 to 1.89 V), VSS 0 V. Logic pins are 1.8 V CMOS.
- EN is active high. With EN low the bias, pump, VCO and comparators draw
  no static current. The output buffer has no enable and keeps its duty
  loop biased; the divider can draw current at fast, hot corners once its
  clock stops.
- Thermometer band code T1..T31: Tk = 1 switches bank unit k on (more
  capacitance, slower). Band b sets T1..Tb; band 0 is the fastest.
- Trim code T0..T4 of the pump, T0 the least significant bit:
  Icp = (IR / 4)(trim + 1), IR the VCO's IRP (below).

## 2. Bias currents (from bias)
Each output of bias is a PMOS mirror output that sources its current into a
diode-connected NMOS in the receiving block (to VSS). An output left open
draws nothing.

| pin | to | nominal | kind |
|---|---|---|---|
| IB_CMP | wcomp IB | 10 uA | beta multiplier |
| IB_CP | spare, left open | 10 uA | beta multiplier |
| IB_VCO | vco IB | 10 uA | beta multiplier (V-to-I amplifier bias) |
| IR_CP | spare, left open (cp IR is fed from IRP) | 12.5 uA | V/R reference: alpha x VDD / R_R |
| IR_VCO | vco IR | 20 uA | V/R reference: alpha x VDD / R_R |

## 3. Pump reference (from vco)
IRP, the VCO's last port, is a PMOS mirror output that sources a copy of
the ring's summed current into the pump's IR diode (circuits/pll.spice).

| pin | to | nominal | kind |
|---|---|---|---|
| IRP | cp IR | I_sum / 54, 4.94 uA at Vmid (tt) | copy of the ring's summed current (doc/design.md, section 1) |

## 4. Window and control voltage
One res_high_po ladder ratio sets the window, as fractions of VDD:

| tap | fraction | at 1.8 V |
|---|---|---|
| VL | 0.32 | 0.576 V |
| Vmid | 0.50 | 0.900 V |
| VH | 0.68 | 1.224 V |

- wcomp: ABOVE = 1 while VCTRL > VH, BELOW = 1 while VCTRL < VL.
- wcomp SEL1 SEL0 picks the precharge tap onto VTAP: 00 Vmid, 01 VL, 10 VH,
  11 Vmid. The low-ohm precharge ladder draws current only while PRE = 1.
- lpf: PRE = 1 (PREB = 0) ties VCTRL, the C2 node and C1's top plate to VTAP.
- The VCO's frequency rises with VCTRL. The pump's UP raises VCTRL.

## 5. Clocks and dividers
- vco OSC_O drives outbuf IN; OSC_D drives the divider's CLK (presc45 CLK).
  Each ring node drives the same tap inverter. OSC_O carries outbuf's
  input, about 9 fF (circuits/outbuf.spice, stage 1); OSC_D carries
  presc45's clock input, about 2.5 fF.
- Divider: N = 4P + S, P = N >> 2 (4..8), S = N & 3; pcount reloads P and
  scount reloads S at terminal count only. presc45 divides by 5 while MC = 1.
  RSTB low holds the counters; it is released once the VCO runs.
- divider (circuits/divider.spice, a level above):
  `divider VDD VSS CLK RSTB P0 P1 P2 P3 S0 S1 FB`; FB's rising edge is the
  feedback edge, once every N VCO cycles.
- pfd: UP rises on REF's rising edge, DN on FB's; both reset together after
  a delay. UPB and DNB are their complements.
