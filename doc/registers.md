# climb-tile: control logic climb_ctrl, ports and registers

The control logic is synthesisable SystemVerilog in rtl/, one module a file,
top `climb_ctrl`, clocked by the 25 MHz reference. Every figure below is
from RTL simulation in Icarus or from Yosys, and names its command.

## 1. Modules

| module | file | function |
|---|---|---|
| climb_ctrl | rtl/climb_ctrl.sv | top: wiring, registered thermometer |
| resetsync | rtl/resetsync.sv | reset asserted at once, released after two clock edges (reference and fb domains) |
| sync2 | rtl/sync2.sv | two-flop synchroniser (ABOVE, BELOW) |
| fbcount | rtl/fbcount.sv | 12-bit counter on fb, Gray register sampled by two flops on the reference's falling edge, binary on the rising edge |
| seq | rtl/seq.sv | sequencer, section 5 |
| bandcal | rtl/bandcal.sv | band search, gain counts, band and trim registers |
| trimcalc | rtl/trimcalc.sv | the trim rule, section 6 |
| lockdet | rtl/lockdet.sv | lock detector, section 7 |
| track | rtl/track.sv | band tracking in LOCKED, section 8 |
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
| t | out | 31 (t[31:1]) | bank thermometer, band b sets t[1..b] |
| pre | out | 1 | filter precharge |
| preb | out | 1 | complement of pre, from its own flip-flop |
| sel | out | 2 | precharge level: 00 Vmid, 01 VL, 10 VH |

Parameters (defaults): BIAS_CYCLES 64, VCO_CYCLES 2048, SETTLE_SEARCH 8,
SETTLE_GAIN 16, ACQ_WINDOWS 8, K_DEFAULT 230, N_DEFAULT 32, TRIM_DEFAULT 15,
BAND_DEFAULT 16. VCO_CYCLES waits for the ring's filtered fixed current
(doc/design.md, start-up sequencer); its final value comes from the VCO's
start-up measurement.

## 3. Register map

| addr | name | access | reset | content |
|---|---|---|---|---|
| 0x0 | CTRL | RW, bits 2-3 write only | 0x00 | enable, track, gain request, recalibrate |
| 0x1 | NDIV | RW, checked | 0x20 | N, 16..32 |
| 0x2 | STATUS | RO, bits 4-6 W1C | 0x00 | state, locked, cal_err, out_of_range, lost |
| 0x3 | BAND | RO | 0x10 | band |
| 0x4 | TRIM | RO | 0x0f | pump trim |
| 0x5 | K_LO | RW | 0xe6 | K[7:0] |
| 0x6 | K_HI | RW | 0x00 | K[9:8] |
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
| 0x0 | track | 1 | RW | 0 | band tracking in LOCKED |
| 0x0 | gain | 2 | WSC | 0 | run GAIN (gain counts and trim) from ACQUIRE or LOCKED, or after the SEARCH under way |
| 0x0 | recal | 3 | WSC | 0 | SEARCH again from SEARCH, GAIN, ACQUIRE, LOCKED or LOST |
| 0x0 | - | 7:4 | RO | 0 | reserved |
| 0x1 | n | 5:0 | RW | 32 | divide ratio N. A write of 16..32 that differs starts SEARCH at the new N (trim kept), then ACQUIRE. Any other value (all eight bits are checked) is refused: N keeps its value and cal_err is set |
| 0x1 | - | 7:6 | RO | 0 | reserved |
| 0x2 | state | 2:0 | RO | 0 | 0 OFF, 1 BIAS, 2 VCO_ON, 3 SEARCH, 4 GAIN, 5 ACQUIRE, 6 LOCKED, 7 LOST |
| 0x2 | locked | 3 | RO | 0 | 1 in LOCKED |
| 0x2 | cal_err | 4 | W1C | 0 | gain counts with C_H <= C_L, a second ACQUIRE time-out, or a refused NDIV |
| 0x2 | out_of_range | 5 | W1C | 0 | tracking wanted a band beyond 0 or 31 |
| 0x2 | lost | 6 | W1C | 0 | lock was lost (LOST entered) |
| 0x2 | - | 7 | RO | 0 | reserved |
| 0x3 | band | 4:0 | RO | 16 | band in use (0 fastest, 31 slowest) |
| 0x4 | trim | 4:0 | RO | 15 | pump trim in use |
| 0x5 | k_lo | 7:0 | RW | 0xe6 | K[7:0]; K = 230 at reset |
| 0x6 | k_hi | 1:0 | RW | 0 | K[9:8] |
| 0x7 | cl_lo | 7:0 | RO | 0 | C_L[7:0], feedback edges in 256 reference cycles at VL, last GAIN |
| 0x8 | cl_hi | 3:0 | RO | 0 | C_L[11:8] |
| 0x9 | ch_lo | 7:0 | RO | 0 | C_H[7:0], feedback edges in 256 reference cycles at VH, last GAIN |
| 0xa | ch_hi | 3:0 | RO | 0 | C_H[11:8] |
| 0xb | lolcnt | 7:0 | RO, WC | 0 | entries into LOST, saturating at 255 |

K is used only when GAIN computes the trim; write both halves before a gain
request. C_L and C_H change only in GAIN.

## 5. Sequencer

| state | en | rstb | pre | sel | leaves |
|---|---|---|---|---|---|
| OFF | 0 | 0 | 0 | 00 | to BIAS when enable is 1; GAIN is then pending |
| BIAS | 1 | 0 | 1 | 00 | after BIAS_CYCLES (64) |
| VCO_ON | 1 | 1 | 1 | 00 | after VCO_CYCLES (2048) |
| SEARCH | 1 | 1 | 1 | 00 | to GAIN if pending, else ACQUIRE |
| GAIN | 1 | 1 | 1 | 01, 10, 00 | to ACQUIRE |
| ACQUIRE | 1 | 1 | 0 | 00 | to LOCKED on lock; after ACQ_WINDOWS (8) windows of 64 cycles without lock, to SEARCH once, and after the second time-out cal_err, staying in ACQUIRE |
| LOCKED | 1 | 1 | 0 | 00 | to LOST on loss of lock; to GAIN on request |
| LOST | 1 | 1 | 0 | 00 | to SEARCH, one cycle |

enable = 0 leads to OFF from every state; a new NDIV or a recalibration
leads to SEARCH from SEARCH to LOST, and restores the budget of one
recalibration, as do LOST, every GAIN, and lock.

SEARCH (217 reference cycles): precharge at Vmid for SETTLE_GAIN (16)
cycles, then five trials MSB first from band 0. A trial sets the bit,
waits SETTLE_SEARCH (8) cycles and counts feedback edges over 32 cycles;
the bit stays if the count is 32 or more. GAIN (579 cycles in
`make -C rtl ctrl`): VL, 16 cycles, C_L over 256; VH, 16 cycles, C_H over
256; then the trim (about 18 cycles) and Vmid for 16 cycles. Power-up in
`make -C rtl ctrl`: BIAS 64, VCO_ON 2048, SEARCH 217, GAIN 579 cycles, and
ACQUIRE 258 cycles on the bench's behavioural ring (tests/cases/vco_model.sv),
which says nothing of the transistor loop's settling.

The feedback count reaches the counting logic 2.5 reference cycles after
the edges (falling-edge sample, second flop, binary register), so each
window of counted edges starts 2.5 cycles before the edge that opens it, and
the thermometer lags the band register by one cycle. A band trial therefore
settles 4.5 cycles (180 ns) before its first counted edge, a precharge
level 13.5 cycles (540 ns; the precharge reaches 1.44 mV of VTAP in 0.5 us
at ss, -40 C, benches/lpf_pre.sp).

## 6. Trim rule (trimcalc)

    C_H <= C_L:  cal_err, trim unchanged
    q    = floor((2 K (C_H + C_L) + 64 (C_H - C_L)) / (128 (C_H - C_L)))
    trim = clamp(q - 1, 0, 31)

Shift-and-add product over the ten bits of K, then restoring division for
quotient bits 5..0 on one 27-bit adder; q of 32 or more gives 31 at once.
`make -C rtl unit`: 18 known answers worked by hand (rounding ties at
x = 0.5, 1.5, 16.5 and 31.5 with K one below, saturation, K = 0, the
12-bit ends, C_H below and equal to C_L) and 894 vectors against the rule
in 64-bit integers (both sides of every half-integer of
K (C_H + C_L) / (64 (C_H - C_L)) for eight count pairs, 400 seeded
random), all equal.

## 7. Lock detector (lockdet)

Runs in ACQUIRE and LOCKED, its windows of 64 reference cycles aligned to
their entry. The change of the ref-minus-fb count over a window is 64 minus
the feedback edges counted in it. Locked after 4 windows in a row with no
change; lost when the count has moved by 2 or more since lock (a single
window's change of 2, or two single slips at any distance). The falling-edge
sample lies half a reference period from the locked feedback edge, so a
locked window reads 64, never 63 or 65.

## 8. Tracking (track)

In LOCKED with track = 1: ABOVE for 4 consecutive reference cycles steps one
band faster (band - 1), BELOW for 4 one band slower (band + 1); each step is
followed by 64 cycles of blanking. At band 0 wanting faster, or 31 wanting
slower, the band holds and out_of_range is set. Tracking keeps VCTRL inside
VL..VH; it does not return to the band the search would pick.

## 9. Checks run

| check | command | result |
|---|---|---|
| lint | `make -C rtl lint` (Verilator 5.046, -Wall) | no warning |
| synthesis | `make -C rtl synth` (Yosys 0.69, read_slang, `synth -top climb_ctrl`) | 1984 generic cells, 396 flip-flops, no latch |
| trim rule, decoder, feedback count | `make -C rtl unit` | 1914 checks, 0 failed; the count is exact within one edge at 3.1, 24.9, 25, 110 and 145 MHz |
| directed checks | `make -C rtl ctrl` (tests/cases/ctrl_tb.sv around tests/cases/vco_model.sv) | 58 checks, 0 failed |
| reset test | `bash benches/logic.sh` (also `make -C rtl reset-test`) | reset_unknown_outputs = 0 |
| planted fault | `make -C rtl test-reset-x` (tests/faults/reset_x.patch: trim register without reset) | reset_unknown_outputs = 5, the target passes |

The reset test holds fb low through reset, releases reset between edges,
and checks all 56 output bits at both edges of every reference cycle from
the reset's assertion. Case run walks OFF, BIAS, VCO_ON, SEARCH, GAIN,
ACQUIRE, LOCKED, a new N, a refused N, tracking under a slow drift, a gain
request, a loss of lock, and off and on again. Case stopped holds fb low
throughout: C_L = C_H = 0 gives cal_err, then two ACQUIRE time-outs and
cal_err again. Either case stopping past its cycle limit, or a compile
error, fails the script. It prints reset_unknown_outputs (bits unknown in
either case, each once), wall_s and cpu_s.
