# climb-tile: control logic climb_ctrl, ports and registers

The control logic is synthesisable SystemVerilog in rtl/, one module a file,
top `climb_ctrl`, clocked by the 25 MHz reference. This document gives its
modules, ports and registers; its timing, rules, design choices and checks
are in doc/notes/logic.md. Every figure below is from RTL simulation in
Icarus or from Yosys, and names its command.

## 1. Modules

| module | file | function |
|---|---|---|
| climb_ctrl | rtl/climb_ctrl.sv | top: wiring, registered thermometer |
| resetsync | rtl/resetsync.sv | reset asserted at once, released after two clock edges (reference and fb domains) |
| sync2 | rtl/sync2.sv | two-flop synchroniser (ABOVE, BELOW) |
| fbcount | rtl/fbcount.sv | 12-bit counter on fb, Gray register sampled by two flops on the reference's falling edge, binary on the rising edge |
| seq | rtl/seq.sv | sequencer (doc/notes/logic.md, section 3) |
| bandcal | rtl/bandcal.sv | band search, gain counts, band and trim registers (sections 4 and 5) |
| trimcalc | rtl/trimcalc.sv | the trim rule (section 5) |
| lockdet | rtl/lockdet.sv | lock detector (section 6) |
| window_watch | rtl/window_watch.sv | ABOVE or BELOW held in ACQUIRE (section 3) |
| track | rtl/track.sv | band tracking in LOCKED (section 7) |
| dither | rtl/dither.sv | a tracking step as a sigma-delta ramp of one thermometer line (section 8) |
| divprog | rtl/divprog.sv | P and S registers on the reference's falling edge |
| thermo | rtl/thermo.sv | band[4:0] to t[31:1] |
| regs | rtl/regs.sv | register file, sections 3 and 4 |

## 2. Ports of climb_ctrl

Every output is a flip-flop output. `ref` is a SystemVerilog keyword, so the
reference port is `refclk`.

| port | dir | bits | meaning |
|---|---|---|---|
| refclk | in | 1 | 25 MHz reference, the logic's clock |
| rst_n | in | 1 | reset, active low, asynchronous; released inside on the second rising edge |
| addr | in | 4 | register address, sampled on the rising edge |
| wdata | in | 8 | write data, sampled with `we` |
| we | in | 1 | write strobe, one cycle a write |
| rdata | out | 8 | register at `addr`, one cycle after `addr` is presented |
| fb | in | 1 | divided VCO clock, asynchronous, up to about 110 MHz off frequency |
| above | in | 1 | VCTRL > VH, asynchronous |
| below | in | 1 | VCTRL < VL, asynchronous |
| en | out | 1 | enable of bias, pump, VCO and comparators |
| rstb | out | 1 | divider reset, low in OFF and BIAS |
| p | out | 4 | divider P = N >> 2 (4..8), on the falling edge |
| s | out | 2 | divider S = N & 3, on the same falling edge |
| trim | out | 5 | pump trim, Icp = (IRP/4)(trim + 1) |
| t | out | 31 (t[31:1]) | bank thermometer, band b sets t[1..b]; during a tracking step the one line that differs between the two bands is dithered |
| pre | out | 1 | filter precharge |
| preb | out | 1 | complement of pre, from its own flip-flop |
| sel | out | 2 | precharge level: 00 Vmid, 01 VL, 10 VH |

Parameters (defaults): BIAS_CYCLES 64, VCO_CYCLES 2048, SETTLE_SEARCH 8,
SETTLE_GAIN 16, ACQ_WINDOWS 8, LEAVE_SAMPLES 32, BLANK_CYCLES 192,
RAMP_CYCLES 64, K_DEFAULT 290, N_DEFAULT 32, TRIM_DEFAULT 15, BAND_DEFAULT
16. VCO_CYCLES
waits for the ring's filtered fixed current (doc/design.md, start-up
sequencer); its final value comes from the VCO's start-up measurement.
RAMP_CYCLES is the length of a tracking step's transition and must lie in
2..BLANK_CYCLES. BLANK_CYCLES, counted from the step, covers the
transition, the loop's settling after it and the comparators' delay
(doc/notes/logic.md, section 7); tracking steps start BLANK_CYCLES + 4
cycles apart at the least. LEAVE_SAMPLES, the successive samples of ABOVE or
BELOW that end ACQUIRE, must lie in 2..32 ACQ_WINDOWS. Verilator, Icarus and Yosys
stop at elaboration otherwise.
K_DEFAULT is the loop analysis's choice (doc/notes/loop-analysis.md,
section 5).

## 3. Register map

| addr | name | access | reset | content |
|---|---|---|---|---|
| 0x0 | CTRL | RW, bits 2-3 write only | 0x00 | enable, track, gain request, recalibrate |
| 0x1 | NDIV | RW, checked | 0x20 | N, 16..32 |
| 0x2 | STATUS | RO, bits 4-6 W1C | 0x00 | state, locked, cal_err, out_of_range, lost |
| 0x3 | BAND | RO | 0x10 | band |
| 0x4 | TRIM | RO | 0x0f | pump trim |
| 0x5 | K_LO | RW | 0x22 | K[7:0] |
| 0x6 | K_HI | RW | 0x01 | K[9:8] |
| 0x7 | CL_LO | RO | 0x00 | C_L[7:0] |
| 0x8 | CL_HI | RO | 0x00 | C_L[11:8] |
| 0x9 | CH_LO | RO | 0x00 | C_H[7:0] |
| 0xa | CH_HI | RO | 0x00 | C_H[11:8] |
| 0xb | LOLCNT | RO, a write clears | 0x00 | loss-of-lock count |
| 0xc-0xf | - | RO | 0x00 | reserved, read 0 |

## 4. Fields

Access: RW read and write; RO read only, writes ignored; WSC write one to
request, self-clearing, reads 0; W1C set by the logic, cleared by writing
one (a set in the same cycle wins); WC cleared by any write.

| addr | field | bits | access | reset | meaning |
|---|---|---|---|---|---|
| 0x0 | enable | 0 | RW | 0 | 1 runs the power-up sequence; 0 goes to OFF at once from any state |
| 0x0 | track | 1 | RW | 0 | band tracking in LOCKED. A 0, or leaving LOCKED, during a step's transition abandons the step: the old band stays |
| 0x0 | gain | 2 | WSC | 0 | run GAIN (gain counts and trim) from ACQUIRE or LOCKED, or after the SEARCH under way |
| 0x0 | recal | 3 | WSC | 0 | SEARCH again from SEARCH, GAIN, ACQUIRE, LOCKED or LOST |
| 0x0 | - | 7:4 | RO | 0 | reserved |
| 0x1 | n | 5:0 | RW | 32 | divide ratio N. A write of N + 1 or N - 1 in LOCKED or ACQUIRE keeps band and trim and enters ACQUIRE at the next edge, precharge off; P and S follow on the falling edge between. Any other write of 16..32 that differs, or a one-step write in another state, starts SEARCH at the new N (trim kept), then ACQUIRE. Any other value (all eight bits are checked) is refused: N keeps its value and cal_err is set |
| 0x1 | - | 7:6 | RO | 0 | reserved |
| 0x2 | state | 2:0 | RO | 0 | 0 OFF, 1 BIAS, 2 VCO_ON, 3 SEARCH, 4 GAIN, 5 ACQUIRE, 6 LOCKED, 7 LOST |
| 0x2 | locked | 3 | RO | 0 | 1 in LOCKED |
| 0x2 | cal_err | 4 | W1C | 0 | gain counts with C_H <= C_L, a second failed ACQUIRE (time-out, or ABOVE or BELOW held for LEAVE_SAMPLES), or a refused NDIV |
| 0x2 | out_of_range | 5 | W1C | 0 | tracking wanted a band beyond 0 or 31 |
| 0x2 | lost | 6 | W1C | 0 | lock was lost (LOST entered) |
| 0x2 | - | 7 | RO | 0 | reserved |
| 0x3 | band | 4:0 | RO | 16 | band in use (0 fastest, 31 slowest); a tracking step changes it at the end of its transition, RAMP_CYCLES (64) cycles after the step starts |
| 0x4 | trim | 4:0 | RO | 15 | pump trim in use |
| 0x5 | k_lo | 7:0 | RW | 0x22 | K[7:0]; K = 290 at reset |
| 0x6 | k_hi | 1:0 | RW | 1 | K[9:8] |
| 0x7 | cl_lo | 7:0 | RO | 0 | C_L[7:0], feedback edges in 256 reference cycles at VL, last GAIN |
| 0x8 | cl_hi | 3:0 | RO | 0 | C_L[11:8] |
| 0x9 | ch_lo | 7:0 | RO | 0 | C_H[7:0], feedback edges in 256 reference cycles at VH, last GAIN |
| 0xa | ch_hi | 3:0 | RO | 0 | C_H[11:8] |
| 0xb | lolcnt | 7:0 | RO, WC | 0 | entries into LOST, saturating at 255 |

K is used only when GAIN computes the trim; write both halves before a gain
request. C_L and C_H change only in GAIN.
