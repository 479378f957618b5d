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
  res_high_po w 1, l 12 (about 8.5 k). The PMOS mirror uses units of W/L
  5/1. The kit's pfet_01v8 has |Vth| near 1 V, and a wide PMOS at L 2 needs
  VSG 1.2-1.3 V at 10 uA. That leaves too little headroom at 1.71 V, so the
  mirrors use L 1 um, about 7 x Lmin (R8). Rs is set so that the core gives
  10.0 uA at tt. IB_CMP, IB_CP and IB_VCO are each 2 units (10 uA).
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
  (4 units), which forces VDD/2 across R_R = 9 x res_high_po (w 1,
  l 29.6), about 90 k. IREF = 10 uA. IR_CP = 5 units (12.5 uA) and IR_VCO =
  8 units (20 uA). Why an NMOS pair: a PMOS pair at a 0.45-0.6 V common
  mode would need VSG ~1.1 V plus the tail's headroom, which 1.71 V does not
  have. At VDD/2 an NMOS pair leaves about 0.25 V for its tail.
- Compensation: a Miller capacitor of 0.4 pF (MIM 14 x 14) across Mr, with a
  nulling resistor of about 30 k (res_high_po w 1, l 90). Loop gain, from a
  break at the OTA's input (scratch ac run, same subcircuit): 61-65 dB at
  DC, unity gain at 14/20/29 MHz and phase margin 95 deg at ss/tt/ff, with
  -180 deg at 106-177 MHz.
- EN low: vbp and vgr are pulled to VDD, vbn and x to VSS, and the ladder is
  opened at both ends. Outputs are off.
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
  VDD, as the architecture intends.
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

- Reference: IR (12.5 uA) enters 4 units of a cascoded NMOS diode. The
  source device's gate is tied to the IR node (IR about 0.85 V at tt). Each
  unit also carries copies of the output units' two series switches. The
  one in the DN position is gated by EN, which cuts the IR input when
  EN = 0. A PMOS reference is 4 NMOS units sinking from a 4-unit PMOS diode
  with its own switch copies. vcn (the cascode gate) comes from one PMOS unit
  into an NMOS diode of W/L 0.42/4. vcn and vbp each need the other to start,
  so a 0.42/20 PMOS leak (about 0.3 uA, on while EN = 1) breaks the zero
  state.
- Units (3.125 uA):
  - Up: VDD, then the trim switch (PMOS 1/0.15), then the UP switch (PMOS
    0.7/0.15, gate UPB), then su, then the PMOS source device (1.5/1), then
    OUT.
  - Down: OUT, then the cascode (NMOS 1/0.5), then the source device (NMOS
    0.42/1, Vov about 0.23 V), then sd, then the DN switch (NMOS 0.84/0.15),
    then the trim switch (1.68/0.15), then VSS.
  - Segments: always-on 1, T0 1, T1 2, T2 4, T3 8, T4 16 units, as m/mult
    copies.
  - A segment that is off holds su at VSS and sd at VDD through static
    switches.
- Clamps, driven by the complements: a PMOS (0.5/0.15, gate UP) pulls su
  toward |Vtp| between pulses, and an NMOS (0.42/0.15, gate DNB) lifts sd to
  about VDD - Vtn. Without them the source node floats after a pulse, and its
  charge bleeds into OUT for tens of ns (failure 2).
- Why no PMOS cascode: VDD - VH = 0.32 VDD = 0.547 V at 1.71 V. With
  |Vtp| near 1 V there is room for one PMOS in saturation plus the
  switches' drop, not two. An L 1 source device changes its current by
  about 2% across the window (1.5% at L 2, 5.7% at L 0.5).
- Decoupling: vbn 7.2 pF, vbp 7.2 pF, vcn 3.1 pF (MIM 4 x 30 x 30, 4 x 30 x
  30, 2 x 28 x 28). The cp tables below ran with one 60 x 60 / 40 x 40
  square each, the same area. After the split, `benches/pfd.sh tt` and
  the DC points at tt repeat to the digits shown. At trim 31, a pulse kicks vbp by +9 mV and vbn by -4 mV
  (tt, `benches/cp.sp` waveforms).
- EN low: vbn, vcn go to VSS and vbp to VDD. OUT is high-impedance.

Figures (`benches/cp.sh`; IR from the real bias; OUT held by a source for
the currents; ratio = I / (IR/4 x (trim+1)); mismatch = 200 (Iup - Idn) /
(Iup + Idn)):

| run | IR (uA) | Icp code 0 / 31 at Vmid (uA) | worst mismatch, VL..VH, all 32 codes | power idle / both on, code 31 (uW) |
|---|---|---|---|---|
| tt | 12.51 | 3.115 / 99.69 | 1.90% (code 0, VH) | 29.8 / 208.5 |
| ss | 9.96 | 2.482 / 79.43 | 2.29% (code 0, VH) | 22.5 / 157.8 |
| ff | 15.67 | 3.902 / 124.87 | 1.91% (code 0, VH) | 39.5 / 274.5 |
| ss -40 C | 10.83 | 2.690 / 86.07 | 2.28% (code 0, VH) | 24.5 / 170.7 |
| ff 125 C 1.71 V | not run | | | |

- At every code the up current reads 0.998 of IR/4 x (trim+1) at VL, 0.992
  at Vmid and 0.982 at VH (tt). The down current reads 0.999-1.001.
  Mismatch is -0.04% at VL, -0.8% at Vmid and -1.9% at VH.
- Charge per 1 ns pulse (OUT on 100 pF from VL, Vmid or VH: the charge is
  100 pF times OUT's step per cycle, the simulator's own bookkeeping, so no
  integral of a spiky current is taken):

  | run, code, OUT | up alone | down alone | both | Icp x 1 ns |
  |---|---|---|---|---|
  | tt, 15, Vmid | 43.8 fC | 47.6 fC | -3.9 fC | 49.8 fC |
  | tt, 31, Vmid | 85.3 fC | 93.2 fC | -8.0 fC | 99.7 fC |
  | tt, 0, Vmid | 2.81 fC | 3.05 fC | -0.23 fC | 3.12 fC |
  | ss, 15, Vmid | 34.5 fC | 37.8 fC | -3.3 fC | 39.7 fC |
  | ff, 15, Vmid | 55.6 fC | 59.9 fC | -4.4 fC | 62.4 fC |
  | ss -40 C, 15, Vmid | 36.5 fC | 41.2 fC | -4.7 fC | 43.0 fC |

  A 1 ns up pulse delivers about 88% of Icp x 1 ns and a down pulse about
  96%. Over 1 ns the up side loses more, to su's settling and to vbp's kick.
  At the PFD's own reset width (200-330 ps) the two sides balance (see
  pfd): the switch sizes were chosen for that case, which is the lock case.
- EN low (tt, code 31, UP and DN held on; part 3 of `benches/cp.sp`, run
  alone after it was added, so the tables above come from runs without it):
  the supply draws 3.2 nA and OUT 0.002 nA. At ss the supply draws 74 nA of
  leakage and OUT 0.15 nA.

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

Figures (`benches/pfd.sh`; net charge read with `build/bin/meas value`, the
rest with `build/bin/meas edges`; loaded by the real cp at trim 15 and its
bias,
OUT on 100 pF at Vmid, REF/FB through 500 Ohm with 100 ps edges, 4 cycles
per point). Reset width is the time UP and DN are both high. Gain is the
least-squares slope of (UP - DN) on-time against phase error over
-100..100 ps. Net charge is per reference cycle at zero phase error.

| run | reset width at 0 (min-max over all points) | gain +-100 ps | diff at 0 | slope -5..5 ps | net charge at 0 |
|---|---|---|---|---|---|
| tt | 255 ps (252-270) | 1.029 | +0.4 ps | 0.90 | -0.17 fC |
| ss | 332 ps (322-344) | 1.035 | -2.9 ps | 0.93 | -0.01 fC |
| ff | 204 ps (199-213) | 1.036 | +1.9 ps | 0.93 | -0.20 fC |
| ss -40 C | 322 ps (313-336) | 1.027 | +2.0 ps | 0.79 | -0.41 fC |
| ff 125 C 1.71 V | 256 ps (248-268) | 1.038 | +0.1 ps | 0.93 | -0.18 fC |

- No dead zone. At tt the net charge per cycle goes -1.22, -0.41, -0.17,
  +0.03 and +0.63 fC at -20, -5, 0, +5 and +20 ps: 0.047 fC/ps, the
  pump's 50 uA, around zero. A 5 ps error moves the charge by 0.2 fC.
- Static phase offset that the loop will settle to, from the net charge at
  zero and the slope: tt +4 ps, ss 0 ps, ff +4 ps, ss -40 C +10 ps, ff 125 C
  1.71 V +4 ps. These are well inside the lock criterion's +-50 ps.
- (UP - DN) grows about 3% faster than the phase error out to +-100 ps
  (104.8 ps at +100 ps, -101.6 ps at -100 ps, at tt). The flip-flop that has
  been set longer resets a few ps slower.
- Complement skew is not tight. Over the five runs UPB falls 29-58 ps before
  UP rises and rises 13-37 ps before UP falls. For DNB against DN the skew is
  49-81 and 34-64 ps. The transmission-gate path with the 3x stages is faster than
  the three-inverter path, and the weak cross-coupled pair does not pull
  them together. The pump tolerates this: its switch turns on after its
  clamp lets go, and at turn-off the clamp engages tens of ps before the
  switch opens (a brief crowbar through both, drawing from the supply and
  not from OUT). Its balance was tuned with this timing in place.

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
- The cp bench was not run at ff 125 C 1.71 V (the crossing). The PFD bench
  at that point, which loads the real pump, was run.
- No mismatch (seeded) run of cp or pfd yet. The static phase offset under
  random mismatch is unknown.
- `benches/cp.sp` takes about 20 min at a corner (192 operating points and
  9 transients of three pumps). It is a block bench, not a CI bench.
- The pump's 1 ns charge figures (`benches/cp.sp`) come from ngspice
  `meas ... find v(out)` on the 100 pF node. `benches/pfd.sh` reads the same
  kind of figure with `build/bin/meas value`; at tt the two agree within
  0.01 fC. cp.sp should move to `meas value` in the same way.
