# Notes: bias, charge pump, PFD

Blocks `circuits/bias.spice`, `circuits/cp.spice`, `circuits/pfd.spice`;
benches `benches/bias.sp`, `benches/cp.sp`, `benches/pfd.sp`. These decks
write waveform files, and three scripts, `benches/bias.sh`, `benches/cp.sh`
and `benches/pfd.sh` (usage `benches/X.sh CORNER [TEMP] [VDD]`), run them
and read those files with `build/bin/meas`. Every figure below is from the
schematic (kit devices, junction areas, estimated wire loads). Each one names
its bench and corner: tt (27 C, 1.8 V), ss (125 C, 1.71 V, res and cap
high), ff (-40 C, 1.89 V, res and cap low), and the crossings ss at -40 C
and ff at 125 C with 1.71 V. Plots: `doc/plots/bias_ir.png`,
`doc/plots/cp_mismatch.png` and `doc/plots/pfd_gain.png`, made by
`tools/plot_bias_cp_pfd.py`.

## bias

`bias VDD VSS EN IB_CMP IB_CP IB_VCO IR_CP IR_VCO`

- Beta multiplier: M1 is NMOS W/L 4/2; M2 is 4 x M1 (K = 4) with Rs = 2 x
  res_high_po w 1.41, l 17.37 (8.56 k at tt, 27 C). The PMOS mirror uses
  units of W/L 5/1. The kit's pfet_01v8 has |Vth| near 1 V, and a wide PMOS
  at L 2 needs VSG 1.2-1.3 V at 10 uA. That leaves too little headroom at
  1.71 V, so the mirrors use L 1 um, about 7 x Lmin (R8). Rs is set so that
  the core gives 10.0 uA at tt. IB_CMP, IB_CP and IB_VCO are each 2 units
  (10 uA).
- Start-up: a weak PMOS pull-up (0.42/8, on only while EN = 1) holds node x
  high while vbn is low. Ms (on x) then pulls the PMOS diode down. Mx (on
  vbn) sinks more than the pull-up once the core runs, and this turns Ms
  off. While running, the start-up draws under 1 uA.
- V/R reference: a two-halves ladder of 2 x 6 res_high_po (w 0.69, l 60,
  about 173 k each, 5 uA). Its tap is VDD/2. Equal segment counts make
  alpha = 1/2 exact for any sheet and head resistance. Measured alpha is
  0.4992-0.4995, set by the on-resistances of the ladder's enable switches.
  The OTA has an NMOS input pair (W/L 10/2), a PMOS mirror load at the same
  density as Mr, and a 5 uA tail copied from M1. It drives the gate of Mr
  (4 units), which forces VDD/2 across R_R = 9 x res_high_po (w 1.41,
  l 42.19), about 90 k. IREF = 10 uA. IR_CP = 5 units (12.5 uA) and IR_VCO =
  8 units (20 uA). Why an NMOS pair: a PMOS pair at a 0.45-0.6 V common
  mode would need VSG ~1.1 V plus the tail's headroom, which 1.71 V does not
  have. At VDD/2 an NMOS pair leaves about 0.25 V for its tail.
- Compensation: a Miller capacitor of 0.4 pF (MIM 14 x 14) across Mr, with a
  nulling resistor of about 30 k (res_high_po w 1.41, l 127.38). Loop gain,
  from a break at the OTA's input (scratch ac run, same subcircuit): 61-65
  dB at DC, unity gain at 14/20/29 MHz and phase margin 95 deg at ss/tt/ff,
  with -180 deg at 106-177 MHz.
- EN low: vbp and vgr are pulled to VDD, vbn and x to VSS, and the ladder is
  opened at both ends. Outputs are off.
- Resistor widths: w 1.41, a width the kit draws, for Rs, R_R and Rz;
  each length gives the resistance of the w 1 bar the block was tuned
  with, at tt, 27 C, within 0.02 %. The figures below were run with those
  w 1 bars; at w 1.41 the output currents move by at most 0.72 % (IB) and
  0.37 % (IR), at ss 125 C, over the six corner-temperature points (VCO
  layout: design notes, Section 7.3). The loop gain above is of the w 1
  Rz and was not rerun; Rz's body area doubles (180 against 90 um2).
- Wire loads: 6 fF on vbp and on vgr (40 um each). On the outputs, by route
  length: 45 fF (wcomp, 300 um), 30 fF (vco, 200 um), 23 fF (cp, 150 um)
  and 8 fF (spare).

Figures (`benches/bias.sh`). Each output drives a copy of its receiver's
diode: wcomp 5 x 2/2, vco IB 8/1, vco IR 4/2, cp 4 x 0.42/1. Start-up is
the last crossing of the +-5% band. "EN" is measured from EN's VDD/2
crossing with VDD steady. "supply" is measured from the end of a 1 us supply
ramp (0.99 VDD), with EN tied to the supply.

| run | IB (uA) | IR_CP (uA) | IR_VCO (uA) | IR_CP/VDD (uA/V) | start EN / supply (us) | power (uW) | EN low (nA) |
|---|---|---|---|---|---|---|---|
| tt | 10.09-10.11 | 12.51 | 20.01 | 6.952 | 0.262 / 0.030 | 187 | 0.07 |
| ss | 10.53-10.56 | 9.96 | 15.94 | 5.827 | 0.295 / 0.048 | 165 | 1.98 |
| ff | 10.27-10.29 | 15.68 | 25.07 | 8.295 | 0.244 / 0.021 | 222 | 0.07 |
| tt -40 C | 8.09-8.11 | 12.86 | 20.57 | 7.143 | 0.353 / 0.029 | 170 | 0.06 |
| tt 125 C | 12.79-12.83 | 11.82 | 18.91 | 6.568 | 0.221 / 0.032 | 209 | 2.18 |
| tt 1.71 V | 9.95-9.97 | 11.87 | 18.99 | 6.944 | 0.269 / 0.030 | 172 | 0.06 |
| tt 1.89 V | 10.22-10.24 | 13.15 | 21.04 | 6.958 | 0.271 / 0.029 | 203 | 0.08 |
| ss -40 C | 6.70-6.72 | 10.83 | 17.34 | 6.335 | 0.487 / 0.103 | 135 | 0.06 |
| ff 125 C 1.71 V | 16.07-16.13 | 13.01 | 20.80 | 7.609 | 0.168 / 0.024 | 237 | 2.58 |

- IR tracks VDD: IR_CP/VDD is 6.944, 6.952 and 6.958 uA/V at 1.71, 1.8 and
  1.89 V (tt), within 0.2%. Icp x R2 is therefore a resistor ratio times
  VDD, as the design intends (doc/design.md, section 1).
- IR over temperature (tt, 1.8 V): IR_VCO is 20.57, 20.01 and 18.91 uA at
  -40, 27 and 125 C. That is +2.8% / -5.5% about 27 C, a total drift of
  8.3%. The drift is the res_high_po body's tc1 in this kit's model
  (+0.514e-3/K, tc2 1.22e-6/K^2; R_R rises about 9% from -40 to 125 C).
  The VCO's band-centre drift budget (R4, +-10%) has to absorb it. Against
  the beta multiplier (IB: 8.1 to 12.8 uA, +58%) the V/R reference is flat.
- Across corners IR moves with the sheet resistance of R_R: ss res high
  -20%, ff res low +25% at tt temperature and supply. The pump's trim and
  the VCO's bands absorb this by design: trim from the measured gain, the
  band search.
- Start-up overshoot: IR_CP peaks about 23% high for 40-60 ns while the OTA
  slews, then settles without ringing (the nulling resistor removed an
  undershoot that the first cut had).
- The EN-low supply current is leakage only: 2.6 nA worst, at ff 125 C.

## cp

`cp VDD VSS EN UP UPB DN DNB T0 T1 T2 T3 T4 IR OUT`

Icp = (IR / 4)(trim + 1). IR is the VCO's IRP, a PMOS mirror output
carrying I_sum / 12: about 4.5-7.7 uA over VL..VH at tt, taken as 3-11 uA
over the corners. The pump's unit is IR / 4 (0.75-2.75 uA), so codes 8..31
give 6.75-88 uA.

- Reference: IRP enters 4 units of a cascoded NMOS diode (the IR node sits
  at 0.71-0.83 V over 3.5-11.4 uA at tt, leaving the VCO's PMOS output
  0.97 V or more). Each unit carries copies of the output units' two series
  switches; the one in the DN position is gated by EN and cuts the input
  when EN = 0. A PMOS reference is 4 NMOS units sinking from a 4-unit PMOS
  diode with its own switch copies. vcn (the cascode gate) comes from one
  PMOS unit into an NMOS diode of W/L 0.42/4; vcn and vbp need each other
  to start, so a 0.42/20 PMOS leak (~0.3 uA, on while EN = 1) breaks the
  zero state. At IR 3 uA the leak lifts vcn a little; the source devices
  keep 0.21-0.35 V of VDS over 3-11 uA.
- Units: up is VDD, trim switch (PMOS 1/0.15), UP switch (PMOS 0.7/0.15,
  gate UPB), su, PMOS source 1.5/1, OUT. Down is OUT, cascode NMOS 1/0.5,
  source NMOS 0.42/1, sd, DN switch 0.84/0.15, trim switch 1.68/0.15, VSS.
  Segments: always-on 1, T0 1, T1 2, T2 4, T3 8, T4 16 units (m and mult).
  A segment that is off holds su at VSS and sd at VDD.
- Clamps driven by the complements pull su toward |Vtp| and sd toward
  VDD - Vtn between pulses (failure 2). The up clamp is PMOS 1.2/0.15 and
  the down clamp NMOS 0.42/0.15; the up clamp's width sets the reset
  pulse's net charge (reset-pulse balance, below; failure 11).
- No PMOS cascode: VDD - VH is 0.547 V at 1.71 V, room for one PMOS in
  saturation and the switches. The L 1 source device moves its current by
  about 1.5% from VL to VH.
- Decoupling: vbn 7.2 pF, vbp 7.2 pF, vcn 3.1 pF (MIM squares of 30 um at
  most). Halving vbn and vbp would double the settling speed but cost 3%
  (up) and 1.5% (down) of a 1 ns pulse's charge to the kick (a trial run
  at tt, IR 6.6 uA, code 15); they stay.
- Nothing of the circuit changed for IRP: the unit, the devices and their
  sizes hold across 3-11 uA (figures below). The source devices sit nearer
  weak inversion at 3 uA (a unit of 0.75 uA), which the ratio and mismatch
  figures show no sign of.

The bench (`bash benches/cp.sh CORNER [TEMP] [VDD]`, benches/cp.sp) feeds
IR from a PMOS lvt mirror of the VCO's kind: a 5.04/0.7 diode carrying the
bench's I_sum of 30, 55, 80, 105 or 130 uA and a 0.42/0.7 output into the
pin (IR 3.0-11.2 uA at tt). Part 1: every code, up and down, OUT at VL,
Vmid and VH held by a source, at the five IR. Then the compliance (code 31
at the largest IR, OUT swept in 10 mV steps), the settling of two more
copies (UP held on, DN held on, code 15) after the diode's current steps
54 -> 92 uA in 20 ns and back, the charge of 1 ns UP pulses, 1 ns DN pulses
and ~0.25 ns pulses on both (the PFD's reset width) through the PFD's
output stages into 100 pF, and the supply power. The script writes the
pump table (code, OUT level, IR, Iup, Idn) that the loop analysis reads,
and `build/bin/loopcalc --pump-figures` takes the worst mismatch from it.
The operating points carry `rshunt=1e10` (failure 6 in doc/failures.md).

Icp / IR at Vmid (mean of up and down) against code and IR, tt
(benches/cp.sh tt, schematic):

| code | IR 3.01 uA | 5.16 | 7.22 | 9.23 | 11.20 | ideal (code + 1) / 4 |
|---|---|---|---|---|---|---|
| 8 | 2.2462 | 2.2447 | 2.2437 | 2.2428 | 2.2419 | 2.25 |
| 15 | 3.9932 | 3.9906 | 3.9887 | 3.9871 | 3.9856 | 4.00 |
| 23 | 5.9899 | 5.9860 | 5.9831 | 5.9807 | 5.9785 | 6.00 |
| 31 | 7.9866 | 7.9813 | 7.9775 | 7.9743 | 7.9713 | 8.00 |

Every code reads 0.9964-0.9984 of (IR / 4)(code + 1) at Vmid over the five
IR (0.9919-1.0011 counting VL and VH); the table for every code is in the
script's output and model/cp_pump.csv.

| run | IR (uA) | worst mismatch, codes 8..31, VL..VH, all IR | all codes | compliance: up to / down from (V) | settling to 1% of an IR step, up / down (ns) | power idle / both on, code 15 at IR 6.6 uA; code 31 at 11.2 uA (uW) |
|---|---|---|---|---|---|---|
| tt | 3.01-11.20 | -1.83% (code 8, VH, 11.2 uA) | -2.23% (code 0) | 1.40 / 0.35 (VH 1.224, VL 0.576) | 764-934 / 519-635 | 16.1 / 63.1; 26.8 / 186.9 |
| ss | 2.48-9.83 | -1.88% (code 8, VH, 9.8 uA) | -2.53% (code 0) | 1.31 / 0.42 (VH 1.163, VL 0.547) | 1164-1344 / 831-1033 | 13.2 / 52.1 (IR 5.7); 22.3 / 155.8 (IR 9.8) |
| ff | 3.62-12.50 | -1.85% (code 8, VH, 12.5 uA) | -2.27% (code 0) | 1.48 / 0.30 (VH 1.285, VL 0.605) | 519-619 / 339-409 | 19.6 / 75.9 (IR 7.5); 31.8 / 219.5 (IR 12.5) |

- Compliance: the OUT level to which the current stays within 2% of its
  value at Vmid (code 31 at the largest IR, the largest saturation
  voltages). Margin at tt: 176 mV above VH, 226 mV below VL. Within the
  window the up current falls 1.6% from VL to VH (channel-length
  modulation), the down current rises 0.2%.
- Settling: the last time the pump's current is off its final value by more
  than 1% of the step, after a 20 ns step of IR 5.1 -> 8.3 uA (rise) and
  back (fall). vbn and vbp (7.2 pF each on diodes of 4 units) set it; the
  up side waits for both. IRP moves with VCTRL over microseconds, and the
  pump current scales the loop gain but is not itself in the loop's
  small-signal path, so a lag of this size matters only during a large
  VCTRL swing (acquisition, precharge release).
- Power: the pump's own supply at Vmid; IR itself (6.6 uA, 12 uW at tt) is
  drawn through the VCO's mirror. EN low: 49.7 nA from the supply and
  -1.2 nA at OUT at tt (40.5 nA with the 0.5 um up clamps), most of it the
  bench's rshunt (0.18 nA a node at VDD); the bench without rshunt read
  3.2 nA and 0.002 nA before the change. At ss (125 C) 264 nA, at ff
  40.9 nA: leakage, no bias current (cp, reset-pulse balance, cost).
- Charge per pulse (tt; 100 pF times OUT's step per cycle, cycles 2..3):

  | code, IR | up, 1 ns | down, 1 ns | both, ~0.25 ns | (IR / 4)(code + 1) x 1 ns |
  |---|---|---|---|---|
  | 8, 3.01 uA | 5.88 fC | 6.46 fC | +0.04 fC | 6.77 fC |
  | 15, 6.57 uA | 22.64 fC | 24.30 fC | -0.83 fC | 26.27 fC |
  | 31, 11.20 uA | 75.93 fC | 80.61 fC | -1.83 fC | 89.58 fC |
  | ss: 8, 2.48 uA | 4.72 fC | 5.29 fC | +0.25 fC | 5.58 fC |
  | ss: 15, 5.70 uA | 19.30 fC | 20.93 fC | -0.46 fC | 22.81 fC |
  | ss: 31, 9.83 uA | 65.94 fC | 69.99 fC | -1.37 fC | 78.62 fC |
  | ff: 8, 3.62 uA | 7.21 fC | 7.80 fC | -0.22 fC | 8.14 fC |
  | ff: 15, 7.49 uA | 26.27 fC | 27.95 fC | -0.85 fC | 29.96 fC |
  | ff: 31, 12.50 uA | 85.63 fC | 90.80 fC | -1.79 fC | 100.03 fC |

  With the 1.2 um up clamps (runs below); with the 0.5 um clamps up read
  5.93, 22.75 and 76.08 fC at tt and both-on +0.09, -0.69 and -1.55 fC.
  The both-on column comes from the bench's drivers, whose complement
  skews are not the PFD's: it does not give the static offset, which is
  read with the PFD (below and pfd). The 1 ns up charge fell by up to
  2 % with the wider clamps (ss, code 8, the most).
- Reset-pulse balance, trace. In lock the PFD turns both sides on for
  200-350 ps a cycle, and the net charge of that pulse sets the static
  offset. A scratch copy of benches/pfd.sp (tt, ph = 0, trim 15 on the
  IRP feed) with 0 V sources in the up devices' and the down cascodes'
  drains, each current copied into 1 pF (build/run/o8-trace, schematic,
  20 s of CPU a run): up delivered 4.01 fC a cycle and down 3.73 fC, net
  +0.28 fC (the bench read +0.27). Up's charge reaches OUT within 0.7 ns,
  as the small difference of two large ones: the source devices' channels
  form partly from OUT as su rises (-8.8 fC) and give it back as su falls
  (+12.8 fC). Down's cascode shields OUT: -0.8 fC during the pulse, then
  +4.5 fC over 40 ns while cd3 climbs back from 0.37 V. The net grew with
  the units switched, not as a fixed charge: +0.105, +0.275 and +0.775 fC
  at trims 7, 15 and 31 (tt, 10, 20 and 40 uA), +0.14, +0.375 and
  +1.005 fC at ss, +0.125, +0.335 and +0.90 fC at ff, and +0.23 fC at ss,
  trim 8, IR 2.5 uA (5.6 uA); that is -10 to -41 ps, worst at ss and at the
  lowest current.
- Cause. The up switch takes UPB and the up clamp takes UP, and UPB leads
  UP (41 ps at the rising edge and 24 ps at the falling edge, tt, pfd
  bench). At the end of each pulse su stays high after the switch opens
  and before the clamp engages, and a 0.5 um clamp then pulled su below
  the source devices' threshold slowly: up outlasted down. Down's clamp
  (DNB) engages before its switch (DN) opens, which ends down slightly
  early, not late. The switch sizes had been balanced with the pump at
  50 uA (failure 3).
- Fix: the up clamp 0.5 -> 1.2 um in every unit. Screening (the same
  scratch deck, net charge per cycle at ph = 0, fC; the offset is about
  -Q / Icp):

  | change, every unit | tt, trim 15 (19.9 uA) | ss, trim 15 (15.8 uA) | ss, trim 8, IR 2.5 uA (5.6 uA) |
  |---|---|---|---|
  | as built | +0.275 | +0.375 | +0.230 |
  | DN switch 0.84 -> 1.26 | +0.445 | +0.495 | +0.275 |
  | UP switch 0.7 -> 0.5 | -0.465 | -0.390 | -0.065 |
  | down clamp L 0.15 -> 0.3 | +0.220 | +0.340 | +0.225 |
  | up clamp 0.5 -> 1.0 | -0.025 | -0.005 | +0.070 |
  | up clamp 0.5 -> 1.2 (kept) | -0.070 | -0.065 | +0.045 |
  | up clamp 0.5 -> 1.5 | -0.130 | -0.145 | +0.005 |

  A wider DN switch moved the net the wrong way; a narrower UP switch
  overshot at trim 15 (+23 ps) and moved the low end least. The clamp
  moves the three cases nearly together, and 1.2 puts the largest
  offset lowest. With it, ff trim 15 nets +0.025 fC (25.1 uA), tt trim 8
  at IR 3.0 uA +0.055 fC (as built +0.20), tt trim 31 +0.165 fC (as built
  +0.775) and ff trim 31 +0.375 fC (as built +0.90): -8 to +4 ps from 5.6
  to 50 uA. The crossings were screened after the choice (same deck, trim
  15, offset about -Q / Icp): ss -40 C and ff 125 C 1.71 V read +5.0 and
  +7.7 ps with a 0.84 um clamp, +6.8 and +12.5 ps with 1.0, and +9.1 and
  +18.6 ps with 1.2 (benches/pfd.sh), against -5.4 and -8.2 ps as built.
  A 0.84 clamp gives -1.5, -4.7 and -4.6 ps at tt, ss and ff and -18 ps at
  ss, trim 8, IR 2.5 uA; 1.0 gives +1.3, +0.3, -2.8 and -12 ps. Over all
  six points 1.0 has the smallest worst case (12.5 ps) and 0.84 the only
  one no worse than before anywhere; 1.2 is the one run on every bench
  below.
- Static offset with the PFD, after the change (schematic):
  `benches/pfd.sh` at trim 15 on the IRP feed reads +3.5 ps (tt), +4.0 ps
  (ss) and +0.3 ps (ff), was -13.9, -23.9 and -11.5 ps.
  `benches/divider_offset.sh` (divider, PFD and pump, trim 15) reads
  +7.0 ps (tt), -4.5 ps (ss) and +6.5 ps (ff), was -10.2, -31.8 and
  -5.1 ps. The scratch deck with IR from the bench's PMOS
  mirror (build/run/o8-pfdchk, a copy of build/run/cp-pfdchk's deck; net
  charge at -20, 0 and +20 ps, the zero of a least-squares line) gives
  -17.8, +13.5 and +8.2 ps at tt (code 8, 15, 31 at IR 3.0, 6.6 and
  11.2 uA) and -24.1, +15.6 and +9.2 ps at ss (IR 2.5, 5.7 and 9.8 uA);
  the same fit on the old runs read -32.7, +0.5, -1.0 and -51.2, -7.0,
  -7.6 ps. The change moves every case by +15 to +27 ps and leaves the
  spread with current. That deck has no route loads on REF, FB, UP, UPB,
  DN, DNB and OUT, and a small mirror in place of the VCO's IRP unit; in
  the form of benches/pfd.sp (route loads, IRP feed; build/run/o8-trace)
  ss trim 8 at IR 2.5 uA settles at -6.5 ps (was -38 ps), and tt trim 15
  at IR 6.6 and 7.7 uA (the top of the window) nets -0.175 and -0.24 fC,
  about +7 and +8 ps.
- Cost. UP now drives 32 clamps of 1.2 um, and its edges come about 15 ps
  later (UPB leads UP by 53 and 39 ps at tt, was 41 and 24). UP's and DN's
  edges now line up, so the both-high overlap at the pins reads 270, 352
  and 214 ps (tt, ss, ff), was 255, 332 and 203 ps; DN's on-time did not
  move. The 1 ns up charge falls by up to 2 % (table above). EN low at ss
  leaks 264 nA, was 110 nA: in the bench's last state (UP high, code 31)
  su sits at VDD behind the on trim and UP switches, and the off clamps
  leak in proportion to their width at 125 C (tt 49.7 nA, was 40.5;
  ff 40.9 nA, was 39.3). Gating the trim complements with EN would cut
  that path; not done. The pump's power with EN high did not move (tt
  16.1 / 63.1 uW idle / both on at code 15). Area: 32 x 0.7 um of gate
  width more. Loop analysis on the new pump table (`make -C model sweep`,
  estimate): bandwidth 0.907-1.429 MHz, least phase margin 47.3 deg,
  band-step kick 113.9 deg whole and 68.3 deg dithered, as before.
- Icp / IR over the five IR at Vmid: 0.9966-0.9990 of (IR / 4)(code + 1)
  at ss, 0.9963-0.9978 at ff; the ratio moves by under 0.3% between
  corners.
- Runs: `bash benches/cp.sh tt|ss|ff` with the 1.2 um up clamps
  (build/run/cp-CORNER); ngspice CPU 2258 s (tt), 843 s (ss) and 4025 s
  (ff, its operating points converge slowly). The DC table moved by at
  most 0.06 % against the 0.5 um clamps' runs (782 s ss, 4249 s ff, and a
  tt run whose part 4 came from the fixed deck alone).
- Not run: the crossings ss -40 C and ff 125 C 1.71 V of this bench;
  mismatch samples.

## pfd

`pfd VDD VSS REF FB UP UPB DN DNB`

- Two static TSPC-style flip-flops. X is the armed node (P1-P2 precharge,
  N1 reset), with weak keepers so that it never floats during the 20 ns
  half-period. Y is the state node (N2-N3 set on the clock edge, P3 reset)
  with a weak feedback inverter. UP is 3 inversions of Y. UPB is Y through
  a transmission gate and 2 inversions, with a weak cross-coupled pair
  between UP and UPB. DN and DNB are built the same way.
- Reset: NAND of the two A nodes, then inverters 1.68/0.84, 3.36/1.68 and
  3.36/1.68. P3 (3.36) and N1 (1.68) are sized for a short reset.
- Output stages: UP, DN 4/2; UPB, DNB 12/6 with a 3.36/1.68 stage before
  them. UPB swings the 32 up switches, and the pump's balance depends on how
  fast it does (failure 3).

Bench (`bash benches/pfd.sh CORNER [TEMP] [VDD]`, deck benches/pfd.sp):

- REF and FB: 25 MHz, 100 ps edges, each through 500 Ohm and 15 fF of
  route. FB is late by the phase error ph, so a positive ph makes UP the
  longer pulse. Nine points, ph = -1000, -100, -20, -5, 0, 5, 20, 100 and
  1000 ps, 210 ns (five reference cycles) each, gear integration.
- Both flip-flops start idle (.ic, failure 6).
- The pump at trim 15 takes its IR as in the loop, from the VCO's IRP at
  Vmid. The script first runs `benches/vco_irp.sp` at the same corner,
  temperature and supply, and takes the current that the VCO's IRP replica
  sinks at ps (`ps_a`, six IRP units) at 0.50 VDD. The deck sinks it from
  a copy of the VCO's IRP diode (MPL, 6 x pfet_01v8_lvt 6.67 / 12), and one
  unit of it sources IRP into the pump through 23 fF of route, as
  `benches/loop_settle.sp` builds it. The sum is the fixed current plus
  VCTRL / Rd and does not depend on the band, so vco_irp.sp's band 16
  stands for the band near 800 MHz. The figures below are of the earlier
  VCO chain (IRP = I_sum / 12 from a sink of I_sum / 2); the present one's
  IRP at Vmid is within 0.7 % of it (VCO: design notes, section 5).
- UP, UPB, DN, DNB carry 5 fF of route each. OUT has 8 fF of route and
  100 pF, started at Vmid and held there through 10 GOhm.
- On-times and edges: `build/bin/meas edges` on the last four cycles (from
  45 ns). Reset width is the time UP and DN are both high. Gain is the
  least-squares slope of (UP - DN) on-time against ph over +-100 ps.
- Net charge per cycle: 100 pF times OUT's change over the last two cycles
  (129 to 209 ns, `build/bin/meas value`), halved. The third cycle is still
  0.05 fC (tt) to 0.11 fC (ss) off the fourth, the fourth within 0.01 fC of
  the fifth. Charge slope: `build/bin/meas fit` over ph = -20..20 ps. Static
  offset: where that line crosses zero, the phase the loop settles to.
- The script fails on a missing file or edge, on a charge slope that is
  not positive, and on a charge of the wrong sign at |ph| >= 100 ps.

Figures (schematic, the pump with its 1.2 um up clamps; runs
`RUN_DIR=build/run/o8-pfd-RUN bash benches/pfd.sh CORNER [TEMP] [VDD]`;
CPU of both ngspice runs, user + sys):

| run | I_sum at Vmid, IRP (uA) | Icp = 4 IRP (uA) | reset width at 0 (min-max) | gain +-100 ps | diff at 0 | slope -5..5 ps | net charge at 0 | charge slope fC/ps (/ Icp) | static offset | CPU s |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 59.78, 4.982 | 19.93 | 270 ps (264-273) | 1.035 | +2.3 ps | 0.92 | -0.07 fC | 0.0201 (1.008) | +3.5 ps | 201 |
| ss | 47.47, 3.956 | 15.82 | 352 ps (342-354) | 1.035 | +2.8 ps | 0.96 | -0.06 fC | 0.0160 (1.012) | +4.0 ps | 200 |
| ff | 75.23, 6.271 | 25.08 | 214 ps (208-218) | 1.029 | +3.1 ps | 0.89 | +0.02 fC | 0.0254 (1.011) | +0.3 ps | 223 |
| ss -40 C | 51.19, 4.258 | 17.03 | 331 ps (325-332) | 1.035 | +0.1 ps | 1.03 | -0.15 fC | 0.0173 (1.013) | +9.1 ps | 178 |
| ff 125 C 1.71 V | 62.32, 5.198 | 20.79 | 271 ps (264-275) | 1.032 | +4.2 ps | 0.93 | -0.36 fC | 0.0201 (0.967) | +18.6 ps | 181 |

With the 0.5 um up clamps before (runs build/run/b6-pfd-RUN, same bench):
static offset -13.9 ps (tt), -23.9 (ss), -11.5 (ff), -5.4 (ss -40 C) and
-8.2 ps (ff 125 C 1.71 V); net charge at 0 +0.27, +0.38, +0.33, +0.10 and
+0.19 fC; reset width 255, 332, 203, 316 and 256 ps.

- Waveforms (tt, ph = 0 and +-100 ps): one UP and one DN pulse a cycle,
  both ending together after the reset; the late side's pulse is the reset
  width long, the early side's longer by |ph|. UPB and DNB are clean
  complements. At +-1000 ps the early side's pulse is 1.0 ns longer, and
  the charge per cycle is +19.66 / -19.68 fC at tt (0.99 of Icp x 1 ns),
  the same magnitude both ways at every run (within 2.5 %).
- No dead zone. At tt the net charge per cycle goes -0.48, -0.17, -0.07,
  +0.04 and +0.32 fC at -20, -5, 0, +5 and +20 ps: 0.0201 fC/ps, 1.01 of
  the pump's 19.9 uA. It rises with ph at every run, so a late FB pumps
  up. The slope around zero is not constant where both sides conduct:
  at ff 125 C 1.71 V it is 0.026 fC/ps over -5..0 ps and 0.017 over
  5..20 ps.
- The net charge at zero is within 0.07 fC of zero at tt, ss and ff, and
  the loop settles 0.3-4 ps from the reference there. The crossings read
  -0.15 fC (+9.1 ps, ss -40 C) and -0.36 fC (+18.6 ps, ff 125 C 1.71 V).
  With the 0.5 um up clamps it was +0.10 to +0.38 fC and FB settled early
  by 5-24 ps: up outlasted down in every reset (cp, reset-pulse balance).
  At ff 125 C 1.71 V the new clamp overcorrects: that run is further from
  zero than before (+18.6 against -8.2 ps), inside the lock criterion's
  +-50 ps. `benches/divider_offset.sh`
  fits a phase ramp behind 200 Ohm, this bench fixed phases behind
  500 Ohm (doc/notes/loop.md, section 3).
- The down charge reaches OUT late. OUT steps up by about 4.5 fC at every
  reset at tt whatever the phase (the up charge) and then falls over the
  next 40 ns with time constants of 10-20 ns: by 4.3 fC at ph = 0, 6.3 fC
  at -100 ps. During the DN pulse the source devices draw on the down
  cascode's inner node, and the cascode refills it from OUT afterwards in
  subthreshold: in segment 3 that node (cd3) falls from 0.48 to 0.37 V and
  comes back with OUT over 40 ns (a scratch copy of the tt deck at ph = 0
  saving the pump's inner nodes, build/run/b6-pfd-probe, 20 s CPU). The
  net per cycle is unchanged; the tail moves part of the down charge up to
  a reference period later, which shapes the ripple on the filter, not the
  static offset.
- Inputs of like edges only. The flip-flop pulls Y through N2-N3 against
  its keeper, and on a slow input it fires about 0.66 VDD up the edge: with
  REF at 100 ps edges behind 200 Ohm, FB at 300 ps edges moved the zero by
  -32 ps (tt, the pump at trim 7 on bias's IR_CP; FB's mid-level crossing
  early), about -0.16 ps for each ps of slower edge. The divider's FB once
  rose in 285 ps (10-90%) and set the loop's offset at -29 to -56 ps; its TC
  is now buffered to REF's rate (doc/notes/loop.md, section 3).
- (UP - DN) grows about 3.5 % faster than the phase error out to +-100 ps
  (105.4 ps at +100 ps, -102.6 ps at -100 ps, at tt). The flip-flop that
  has been set longer resets a few ps slower.
- Complement skew is not tight. Over the five runs UPB falls 49-80 ps
  before UP rises and rises 31-60 ps before UP falls (32-63 and 16-41 ps
  with the 0.5 um up clamps, whose lighter load let UP move sooner). For
  DNB against DN the skew is 54-85 and 35-67 ps. The transmission-gate
  path with the 3x stages is faster than the three-inverter path, and the
  weak cross-coupled pair does not pull them together. On the down side
  the clamp (DNB) lets go before the switch (DN) turns on and engages
  before it opens, a brief crowbar from the supply and not from OUT. On
  the up side it is the other way round: the switch (UPB) turns on while
  the clamp (UP) still holds, and opens before the clamp engages, so su
  keeps the source devices on for a while after each reset. The up clamp's
  width balances that (cp, reset-pulse balance).
- Before this bench took IRP (pump on bias's IR_CP, no route loads, charge
  over three cycles) the reset width read 255 / 332 / 204 ps (tt / ss /
  ff), 322 ps (ss -40 C) and 256 ps (ff 125 C 1.71 V), and the gain
  1.027-1.038: the PFD's own figures hardly move with the pump's current.

## Design failures met (cause, fix)

1. cp, DN almost dead at trim 31 (tt, 1 ns pulse: about 0 instead of
   100 fC). Cause: trim by transmission gates on each segment's gate line.
   The gate lines were RC-isolated from the decoupled bias line, so each
   pulse pulled a gate line down through Cgs and it recovered in about
   5 ns. Fix: static trim switches in series with the pulse switches. Every
   gate sits on the decoupled bias line, and the reference branches carry
   copies of both switches.
2. cp, up charge 140 fC for an ideal 100 fC per 1 ns pulse (tt, trim 31).
   Cause: after the switch opened, the source node floated and kept the
   source device in subthreshold for tens of ns, bleeding that node's
   charge into OUT. Fix: clamps on the source nodes, driven by the
   complements UP and DNB.
3. pfd + cp, net charge -3.5 fC per reference cycle at zero phase (tt,
   trim 15). That is a static offset of about 75 ps, outside the lock
   criterion's +-50 ps. Cause: a source device gives its full current only
   once its source node has settled at the rail. A 4/2 UPB stage swung the
   32 up switches slowly, so up lost about 70 ps of each reset pulse. Fix:
   12/6 UPB and DNB stages (both sides, to keep the flip-flops' loads
   equal), up switch 0.7 and down switch 0.84. Now |net| <= 0.41 fC at
   every corner run.
4. pfd, UPB had the same polarity as UP (three inversions on both paths).
   Fix: TG and two inversions.
5. pfd, reset width 470 ps at tt in the first cut (NAND and three L 0.3
   inverters). Fix: smaller delay and stronger A, P3 and N1. This then gave
   160 ps at ff (too close to 150). Two delay inverters brought it back, but
   two small ones gave 370 ps at ss. They were sized up to 205 ps at ff and
   332 ps at ss.
6. pfd bench, a 1 ns lag read as a 39 ns lead. Cause: the operating point
   at t = 0 left the DN flip-flop set. Fix: .ic of both flip-flops to idle in
   the bench. Any PFD powers up in either state; the loop handles that as a
   cycle slip, and this needs no circuit change.
7. cp, code 0 mismatch 11% at ff 125 C 1.71 V. Cause: 31 disabled up units
   with floating source nodes leaked about 13 nA each into OUT (short-L
   PMOS). Fix: L 1 source devices and static rail holds on disabled
   segments' source nodes.
8. cp, a PMOS source device at L 0.5 gave 5.7% mismatch across the window
   (ss -40 C, trim 31). Fix: L 1 (2.3%).
9. cp, vcn and vbp held each other at zero (no start). Fix: a 0.3 uA start
   leak into vcn's diode.
10. bias, the V/R loop rang at start-up (overshoot +23%, undershoot -14%).
    Fix: a nulling resistor in series with the Miller capacitor. Start-up
    now goes over once (the OTA slews) and does not ring, and the
    small-signal phase margin is 95 deg.
11. pfd + cp, static offset -14 ps (tt) to -24 ps (ss) at trim 15 on the
    IRP feed and -51 ps at ss, trim 8, IR 2.5 uA (net +0.1 to +0.4 fC a
    reset). Cause: the up switch takes UPB and the up clamp UP, UPB leads
    UP by 16-63 ps, and a 0.5 um clamp let su hold the source devices on
    after each reset, so up outlasted down; the sizes had been balanced at
    50 uA. Fix: up clamp 1.2 um. Offset +3.5 / +4.0 / +0.3 ps (tt / ss / ff,
    benches/pfd.sh); at ss, trim 8, IR 2.5 uA -6.5 ps in the form of
    benches/pfd.sp (was -38) and -24 ps without route loads (was -51).

## Open problems

- IR temperature drift of 8.3% from -40 to 125 C (res_high_po's tc in this
  model). An opposite-tc resistor in R_R would flatten it, but then
  Icp x R2 would no longer be a pure res_high_po ratio. The VCO's R4 budget
  has to carry it for now.
- Up/down charge at 1 ns differs by about 8% of Icp x 1 ns. This does not
  matter in lock (balanced at the reset width), but a long correction pulse
  pumps up about 8% more weakly than down. The loop model should take the
  pump gain per direction from `benches/pfd.sp` (the charge slope on each
  side of zero), not from Icp.
- Complement skew of 13-81 ps (see pfd).
- The cp bench on IRP was not run at the crossings (ss -40 C, ff 125 C
  1.71 V).
- The static offset still moves with the unit current and the number of
  units: in the wire-load-free scratch deck with the bench's mirror
  (cp, static offset) it spans -24 to +16 ps at ss over codes 8-31, against
  -8 to +8 ps in the form of benches/pfd.sp. It hangs on the PFD's UPB / UP
  skew; a pump whose up switch and clamp take one signal would not.
  benches/pfd.sh runs trim 15 at Vmid only; the low trims and the window's
  ends come from scratch runs (build/run/o8-trace).
- No mismatch (seeded) run of cp or pfd yet. The static phase offset under
  random mismatch is unknown.
- `benches/cp.sh` takes about 30 min of one thread at a corner (480
  operating points, two transients of the settling copies and three of the
  pulsed ones). It is a block bench, not a CI bench.
- The pump's 1 ns charge figures (`benches/cp.sp`) come from ngspice
  `meas ... find v(out)` on the 100 pF node. `benches/pfd.sh` reads the same
  kind of figure with `build/bin/meas value`; at tt the two agree within
  0.01 fC. cp.sp should move to `meas value` in the same way.
