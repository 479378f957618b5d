# Notes: bring-up routines (fw/)

The bring-up routines are C99 in fw/ and reach the PLL through its register
port alone. The port is two functions, `reg_read(addr)` and
`reg_write(addr, data)` (fw/climb_hal.h), which the product maps to its bus;
addresses and fields are in fw/climb_regs.h, as the register map gives
them (Control logic climb_ctrl, ports and registers, sections 3 and 4).
Every routine returns a status, and every poll is bounded by a count of register reads.
On the bench the routines are compiled from source and linked with the loop
model (Notes: event-driven loop model) through a register-bus shim, so that
the Verilated logic and the fitted loop answer every access. Every figure
in this note is from that model on a fit of the schematic blocks; none is
from a layout.

## 1. Routines

Each routine is called from the state given and returns when its work is
done or has failed. The table lists them.

| routine | called in | does | returns ok when |
|---|---|---|---|
| climb_power_up(n) | OFF | clears the flags, writes N and checks it, sets enable, polls | LOCKED is read |
| climb_calibrate(&cal) | LOCKED | requests a band search and gain counts, polls, reads the codes | LOCKED again, C_H > C_L |
| climb_set_freq(n) | LOCKED | writes N and checks it, polls | LOCKED again at the new N |
| climb_track(on) | enable set | sets or clears track, keeps enable | CTRL reads back as written |
| climb_monitor(reads, &w) | any | reads STATUS and BAND in turn, counts band changes | no flag in `reads` reads |
| climb_power_down() | any | clears enable and the flags, polls | OFF is read |

climb_wait_state, climb_wait_leave and climb_read_cal are the parts the
routines share, and are public. K keeps its reset value (290); the
routines never write the request bits gain and recal except in
climb_calibrate, and never write CTRL's reserved bits.

## 2. Status

A status holds a cause in bits 7:0 and a detail in bits 15:8
(`CLIMB_CAUSE`, `CLIMB_DETAIL`); climb_status_text() gives its text. The
causes are listed below.

| cause | detail | text |
|---|---|---|
| CLIMB_OK | | ok |
| CLIMB_TIMEOUT | state last read | timeout in SEARCH |
| CLIMB_CAL_ERR | state | cal_err in ACQUIRE |
| CLIMB_OUT_OF_RANGE | band | out of range at band 31 |
| CLIMB_REFUSED | N written | refused N 33 |
| CLIMB_LOST | LOLCNT | lock lost (count 2) |
| CLIMB_NOT_READY | state at entry | not ready in OFF |
| CLIMB_READBACK | address | readback of 0x1 differs |
| CLIMB_GAIN_ORDER | | gain counts C_H <= C_L |

A routine that fails leaves the PLL as it stands; the caller decides
whether to power it down. A refused N is the only failure a routine cleans
up after, by clearing the cal_err that the refusal set.

## 3. Sequences

Each access takes one reference cycle (40 ns at 25 MHz). A read returns the
register as it stood at the edge that sampled the address, so a state
change caused by a write shows in the second read after it. The tables
give each routine's accesses in order; "poll" is a loop of STATUS reads.

climb_power_up(n):

| step | access | check |
|---|---|---|
| 1 | read STATUS | state OFF, else NOT_READY |
| 2 | write STATUS 0x70 | flags cleared (W1C) |
| 3 | write NDIV n | |
| 4 | read STATUS | cal_err set: write STATUS 0x10, REFUSED n |
| 5 | read NDIV | N field equals n, else READBACK 0x1 |
| 6 | write CTRL 0x01 | enable |
| 7 | read CTRL | bits 1:0 equal 01, else READBACK 0x0 |
| 8 | poll, at most CLIMB_POLL_POWER_UP reads | cal_err: CAL_ERR; LOCKED: ok |

STATUS is read before NDIV in steps 4 and 5 because the refusal sets
cal_err at the write's edge and keeps the old N, so the read of NDIV alone
would report a readback error and not a refusal.

climb_set_freq(n):

| step | access | check |
|---|---|---|
| 1 | read STATUS | state LOCKED, else NOT_READY; a stale cal_err is cleared (write STATUS 0x10) |
| 2 | read NDIV | already n: ok, nothing written |
| 3-5 | write NDIV n, read STATUS, read NDIV | as power-up, steps 3-5 |
| 6 | poll, at most CLIMB_POLL_LEAVE reads | state leaves LOCKED |
| 7 | poll, at most CLIMB_POLL_CHANGE reads | cal_err: CAL_ERR; LOCKED: ok |

Step 6 matters. The state moves at the edge after the write, and the read
in step 4 still shows LOCKED, so a poll for LOCKED alone would return at
once with the old lock. A one-step N goes to ACQUIRE and keeps the band
and trim; any other N searches first (Notes: control logic, section 3.1).

climb_calibrate(&cal) reads STATUS (LOCKED, stale cal_err cleared) and
CTRL, writes CTRL with its enable and track bits and gain and recal set,
polls until the state leaves LOCKED and then until LOCKED again (at most
CLIMB_POLL_CALIBRATE reads), and reads BAND, TRIM, CL_LO, CL_HI, CH_LO and
CH_HI. climb_track(on) reads CTRL, returns NOT_READY with the state if
enable is clear, writes CTRL with track set or cleared and reads it back.
climb_monitor reads STATUS on even reads and BAND on odd ones. cal_err ends
it at once; out_of_range and lost end it after one write to clear the flag,
with BAND or LOLCNT read for the detail. climb_power_down writes CTRL 0 and
STATUS 0x70, then polls for OFF.

## 4. Bounds

A bound is the sequencer's longest path to the state polled for, or to
cal_err, counted in reference cycles and so in reads, a quarter over for
the window exit's count (35 cycles), the cycle of LOST and the read's lag.
The cycle counts are the logic's parameters and its measured SEARCH and
GAIN (Notes: control logic, sections 3-5). The bounds are listed below.

| constant | path | cycles | reads |
|---|---|---|---|
| CLIMB_POLL_LEAVE | the write's edge, then the read | 2 | 4 |
| CLIMB_POLL_POWER_UP | BIAS 64, VCO_ON 2048, SEARCH 217, GAIN 579, ACQUIRE 512 failed, SEARCH 217, ACQUIRE 512 | 4149 | 5186 |
| CLIMB_POLL_CALIBRATE | SEARCH, GAIN, failed ACQUIRE, SEARCH, ACQUIRE | 2037 | 2546 |
| CLIMB_POLL_CHANGE | 32 ACQUIREs of 512 (a band step after a one-step write restarts the windows), then SEARCH and ACQUIRE twice | 17842 | 22302 |

ACQUIRE's 512 cycles are its eight windows of 64 to the time-out; a window
exit ends it sooner. CLIMB_POLL_CHANGE covers a one-step write that steps
the band once for every band before it fails, which no case comes near:
the worst change seen takes 544 reads (section 7). At 25 MHz the bounds
are 0.21 ms, 0.10 ms and 0.89 ms.

## 5. The shim and the run

The shim (model/bringup_bus.cpp) holds climb_ctrl, Verilated from rtl/, as
the loop model's controller, and defines `reg_read` and `reg_write`. An
access is posted to the port and the loop model is run to the rising edge
that takes it: addr, wdata and we are driven at that edge, and a read
returns rdata as the edge registers it. The model then sits at that edge
until the routine's next access, so the routines advance the model's time
by one reference cycle an access and by nothing else. Accesses posted
during reset wait for the port to come up (six cycles from time zero). The
C code is built with -fexceptions, so that a fault of the model (a garbled
fit, a thermometer code that is not one) ends the run with its message.

The cases (model/bringup_cases.cpp) check what the model shows, not what
the routines report: the ring's mean frequency over 2 us after a routine
returns, within 0.1% of N x fref, and STATUS and BAND read by the bench
through the same port at the logic's own addresses (model/ctrl.hpp), not
through fw/climb_regs.h.

    make -C model bringup                   (builds build/bin/bringup with fw/)
    build/bin/bringup --fit DIR [CASE...]   CASE: cold | cold:N | changes | track | unreachable
    bash benches/model.sh tt|ss|ff          (runs it on the corner's fit after loopsim)

Each routine call checked prints one line `bringup pass|FAIL NAME: ...`
with its status, its time in the model, its accesses, the states read and
what the model showed. The run ends with `model.bringup_failures = N` (the
lines marked FAIL), a line `case bringup` naming the failed calls, and
`bringup_cpu_s`. A missing or garbled fit, an unknown case, or a fault of
the model ends it with status 1 and no figure. benches/model.sh prints
`bringup_failures`, logs the lines, and adds the run's CPU to cpu_s.

## 6. Cases

Every case starts from cold: power-on reset, enable clear, and the
routines' first access at time zero. Each runs at the fit's own
temperature unless a ramp is named. The cases are listed below.

| case | routine calls | expected |
|---|---|---|
| cold N, N 16 to 32 | power_up(N), then calibrate, each its own cold start | ok, N x fref after each, the codes read back |
| changes | power_up(33), refused, then power_up(24); set_freq to 25, 26, 25, 24, 23 (one step each), 32, 31, 16, 17, 28, 20, 19, 32, 16; set_freq 33, 15, 0x50, 0; power_down | the first refused with the PLL still OFF; ok and the new N x fref; the four refused with their N, still LOCKED at 400 MHz with cal_err clear; OFF |
| track, fixed | power_up(16) at -40 C and power_up(32) at 125 C; track(1); ramp to the other end and back, 1 ms each way, watched in 20 monitor calls of 2500 reads | no flag, LOCKED, N x fref at the end |
| track, edge | power_up(N0) at one end, set_freq one step at a time to N while its lock point lies 30 mV inside the window; track(1); the ramp, watched | as fixed, and at least one band change read through BAND |
| track, band steps | | one band change or more over the ramps |
| unreachable | power_up(32) on a 100 MHz reference; power_down | cal_err, band 0, within CLIMB_POLL_POWER_UP reads; OFF |

The ramps drive the loop model's temperature input as the ramp case does,
with its profile and its choice of edge lock points (Notes: event-driven
loop model, section 5.1). The ramp case keeps both functions to itself, so
model/bringup_cases.cpp holds the same few lines. For heating and cooling
in turn the first N of 24, 28, 20, 32, 16 is run whose drift carries the
lock point 20 mV past the comparator. The unreachable case is a reference
of 100 MHz fitted where 25 MHz was meant. N 32 then asks 3.2 GHz, which
band 0 does not reach even with VCTRL at the supply (1.86 GHz at tt 27 C,
1.34 GHz at ss 125 C, 2.62 GHz at ff -40 C in the fits); the case checks
that margin, at least 5%, before it runs. A 50 MHz reference is not such a
case (section 10).

## 7. Results at tt, ss and ff

`bash benches/model.sh tt`, `ss` and `ff` (2026-12-22, the last of the
day's runs, folders build/run/fit-model-CORNER, the run's lines in
bringup.txt there), each on the fit that the same run made from the
schematic blocks; the figure is from the model. The table gives the figure and the times in the model.

| figure (model, fit of the schematic) | tt (27 C) | ss (125 C) | ff (-40 C) |
|---|---|---|---|
| model.bringup_failures | 0 of 62 | 0 of 62 | 0 of 62 |
| power_up from cold to LOCKED | 127.2-129.7 us | 127.2-129.7 us | 127.2-129.7 us |
| calibrate, LOCKED to LOCKED | 42.6-45.2 us | 42.6-45.2 us | 42.6-45.2 us |
| set_freq, one step | 10.5 us | 10.5 us | 10.5 us |
| set_freq, with a search | 19.2-21.8 us | 19.2-21.8 us | 19.2-21.8 us |
| frequency after a routine, worst | -0.0013 to +0.0023 % | -0.0015 to +0.0021 % | -0.0016 to +0.0020 % |
| unreachable: cal_err after (100 MHz, 10 ns an access) | 35.9 us (3587 accesses) | 35.2 us (3515) | 36.5 us (3644) |
| edge ramps, band changes read | heating N 24: 2; cooling N 24: 2 | heating N 28: 1; cooling N 24: 1 | heating N 32: 2; cooling N 20: 1 |
| fixed ramps N 16, N 32 | no flag, no band change | no flag, no band change | no flag, no band change |
| bringup CPU | 0.97 s | 1.05 s | 1.38 s |

The times are alike at every corner because the sequencer counts cycles:
LOCKED comes four windows of 64 after ACQUIRE is entered, and the loop
settles well inside them. The ring's start (VCO_ON, 82 us) is most of
power-up. A one-step write relocks in 263 reads; a jump spends the 217
cycles of SEARCH first. The unreachable case reaches cal_err after its
two ACQUIREs are each ended by ABOVE held, at 70% of its bound.

The band that calibrate found equalled the integer search on the fit
(loopsim's `cal`) or lay one band slower, as the model's notes report for
the logic's count: one slower at 6 of 17 N at tt, 10 at ss and 7 at ff.
Trim read 13-14 at tt, 14-16 at ss and 12 at ff.

The figure was 0 at each corner on every run of the day, with 61 calls
before the refused power-up was added to the changes case.

## 8. Tests

`make -C model test-bringup` (also part of `make -C model test`) builds
model/test_bringup.cpp with the routines from fw/ and one bring-up binary
for each planted bug, and runs them on tests/cases/fit-tt: 110 checks, 0
failed, 0.15 s of CPU with the mutants' runs. The checks are listed below.

| group | checks |
|---|---|
| shim | reset values of eleven registers through the port; a read and a write take exactly one reference cycle; a K_LO write read back through reg_write and reg_read; an address past 0xf, a second shim, and reg_read or reg_write with no model bound each fail |
| status | the text of every cause and of an unknown one; the cause and detail fields; the four bounds' values (5186, 2546, 22302, 4) |
| polls | a wait for LOCKED with enable clear returns timeout in OFF after exactly its 100 reads, a wait to leave OFF after its 50; a wait for OFF returns after one read |
| routines | track and set_freq in OFF are not ready; power_up(20) gives 500 MHz and BAND the band driven; power_up in LOCKED writes nothing; a one-step set_freq passes ACQUIRE with no SEARCH and keeps the band; the same N only reads; a jump searches; 33, 15 and 0x50 are refused with N kept and cal_err cleared; calibrate's C_L and C_H lie within 2 of 256 f / (N fref) at VL and VH on the fit; track on and off read back 0x03 and 0x01; monitor's reads and band; power_down gives OFF and EN low |
| commands | the product on cold:20 and unreachable: 0 failures; no arguments, a missing fit, an unknown case, cold:40 and a fit without pump.csv each end with no figure |
| lost | five feedback edges forced 4 ns apart through the model's own hook (a stimulus, not a case) move the ref-minus-fb count by two or more: the monitor returns lock lost (count 1) before its bound, clears the flag, and the logic's own search relocks at 600 MHz |
| out of range | band 0 at N 32 on a reference that puts the lock point 60% of the way from Vmid to VH at -40 C, tracking on, heated to 125 C over 1 ms: the monitor returns out of range at band 0 before its bound and clears the flag |
| planted bugs | each one fails the bring-up where it must show (below) |

Each planted bug is a patch in fw/mutants/ whose first lines say that it
is a deliberate test bug; model/Makefile applies it to a copy of fw/ in
build/obj/fw and links that copy into build/obj/model/bringup-mut-NAME.
The product's fw/ is never built with one. They are listed below.

| patch | bug | run | shows |
|---|---|---|---|
| ndiv_addr | NDIV at K_LO's address (0x5) | cold:20 | power_up returns ok, but the loop locks at the reset N 32 (800 MHz), so the frequency check fails; the readback passes because K_LO is RW |
| enable_bit | enable on CTRL bit 1 (track's) | cold:20 | timeout in OFF after 5186 reads |
| calerr_bit | cal_err read on STATUS bit 5 | unreachable | timeout in ACQUIRE; cal_err is never seen |

## 9. Run times

CPU of one thread (`/usr/bin/time` in benches/model.sh, -O2, machine
shared), the whole run of 62 routine calls on a corner's fit: 0.97 s at tt,
1.05 s at ss and 1.38 s at ff, under 1% of the model bench's cpu_s (193.5,
178.9 and 194.1 s in the same runs). The four ramps of 2 ms take most of
it. Building the routines takes under a second.

## 10. Behaviour met

1. After the second failed ACQUIRE the sequencer stays in ACQUIRE with
   cal_err set, and its lock detector keeps running. On a 50 MHz reference
   at N 32 (1.6 GHz) the tt fit's band 0 reaches the target with VCTRL
   above VH (1.86 GHz at the supply), so the loop locked there and STATUS
   read LOCKED with cal_err set. The routines test cal_err before the
   state in every poll, so power_up still returns cal_err; a routine that
   polled for LOCKED alone would report success. The logic bench met the
   same lock outside the window (Notes: the logic's self-checking bench).
2. A poll for LOCKED straight after a write of N returns on the old lock
   (section 3), hence climb_wait_leave first.

## 11. Open

- The figures are from the model on fits of the schematic blocks; none is
  from an extracted ring.
- climb_monitor ends on the first flag. A product loop that supervises for
  hours would call it in turn with its own handling of out_of_range (the
  band at its end) and lost (the logic searches again by itself).
- The routines keep K at its reset value; a routine that writes K_LO and
  K_HI before a gain request is not written.
