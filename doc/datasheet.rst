==============================================
climb-tile: per-tile clock PLL, datasheet
==============================================

SKY130 (sky130A), 1.8 V (1.71 to 1.89 V), -40 to 125 C. 400 to 800 MHz in
25 MHz steps from a 25 MHz reference, into a 1 pF tile clock net.

1. Description
==============

climb-tile is a clock PLL for one tile of a many-core accelerator. The
tile's power manager steps its clock from 400 to 800 MHz in 25 MHz steps
(integer N = 16 to 32) through an 8-bit register port, and the loop stays
locked while the die heats and cools under it. A current-starved
three-stage ring VCO with three banks of 31 graded MIM units is retuned
band by band for process and temperature; a TSPC pulse-swallow divider, a
tri-state PFD, a switched-source charge pump with a 5-bit trim, a
third-order passive filter, a window comparator on the filter and a
tapered output buffer with a duty-cycle loop complete the loop. The
control logic, climb_ctrl, runs on the reference: a start-up sequencer,
band search and gain count, band tracking with a dithered step, lock
detection and the registers. C bring-up routines drive it through the
register port alone.

2. Technique
============

The loop's gain is set by ratios and a count, not by the corner. The ring's
starving current is I_sum = I_fix + VCTRL / Rd; the pump's reference is a
copy of that sum, IRP = I_sum / 54, and Icp = (IRP / 4)(trim + 1). With
Kvco = gamma f / (Rd I_sum), at lock

    Icp Kvco / N = (trim + 1) gamma fref / (48 Rd)

so band, N, lock point and corner drop out, leaving gamma, the ring's
d ln f / d ln I. The logic measures gamma at power-up: it counts feedback
edges with the filter held at VL and at VH (C_L, C_H, 256 reference cycles
each) and sets trim + 1 = K (C_H + C_L) / (64 (C_H - C_L)), K = 290. The
closed-loop bandwidth then stays within 0.92-1.43 MHz, with a phase
margin of at least 45.8 deg, over every N, band, lock point between the
comparators' thresholds, corner and temperature end, at every trim that a
power-up at either temperature end and any N can leave (section 7), with
one pump and one filter.

3. Block diagram
================

::

   ref 25M ->+-----+ up/dn +----+  +-------------+ vctrl +-----------------+ osc_o  +--------+
             | pfd |------>| cp |->| lpf R2 C1 C2 |------>| vco: 3-stage    |------->| outbuf |-> CLK 400-800M
   fb ------>+-----+       +----+  |  R3 C3, pre  |      | starved ring,   |        +--------+    into 1 pF
    ^              trim[4:0]^  ^ irp+------^------+       | graded bank     |
    |                       |  |           | vtap         +-----------------+ osc_d
    |  +--------+ +-------+ |  +--- irp = I_sum/54 (vco) ;  bias: V/R ref, beta ---+
    +--| pcount |<|presc45|<+--------------------------------------------------------+
       | scount |>| (MC)  |       wcomp: ABOVE/BELOW on the filter, precharge tap VTAP (SEL)
       +--------+ +-------+       --> climb_ctrl (SystemVerilog, 25 MHz) <-> register port
           ^ P[3:0], S[1:0]

Blocks: bias, pfd, cp, lpf, vco, presc45, pcount, scount, wcomp, outbuf
(circuits/, one block a file, SPICE subcircuits of kit devices), climb_ctrl
(rtl/), fw/ (C). The block table with ports and budgets is in the design
document, section 2.

4. Pins
=======

4.1 Pins of the IP
------------------

.. list-table::
   :header-rows: 1
   :widths: 12 6 8 74

   * - pin
     - dir
     - bits
     - function
   * - VDD, VSS
     - supply
     - 1, 1
     - 1.8 V (1.71-1.89 V) and ground
   * - REF
     - in
     - 1
     - 25 MHz reference: the PFD's reference and the logic's clock (refclk)
   * - CLK
     - out
     - 1
     - tile clock, 400-800 MHz, into up to 1 pF
   * - rst_n
     - in
     - 1
     - reset, active low, asynchronous; released inside on the second rising edge of REF
   * - addr
     - in
     - 4
     - register address, sampled on REF's rising edge
   * - wdata
     - in
     - 8
     - write data, sampled with we
   * - we
     - in
     - 1
     - write strobe, one cycle a write
   * - rdata
     - out
     - 8
     - register at addr, one cycle after addr

4.2 Between the loop and its logic
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 16 10 6 68

   * - signal
     - from, to
     - bits
     - function
   * - EN
     - logic, loop
     - 1
     - enables bias, pump, VCO and comparators; low, these four draw no static current. The output buffer has no enable and keeps its duty loop biased; the divider can draw current at fast, hot corners once its clock stops
   * - RSTB
     - logic, divider
     - 1
     - divider reset, low in OFF and BIAS
   * - P[3:0], S[1:0]
     - logic, divider
     - 6
     - N = 4P + S, launched together on REF's falling edge
   * - T[4:0]
     - logic, pump
     - 5
     - pump trim, Icp = (IRP / 4)(trim + 1)
   * - B1..B31
     - logic, VCO bank
     - 31
     - band thermometer, band b sets B1..Bb (band 0 fastest)
   * - PRE, PREB, SEL[1:0]
     - logic, filter and comparator
     - 4
     - filter precharge to VTAP; SEL 00 Vmid, 01 VL, 10 VH
   * - FB
     - divider, PFD and logic
     - 1
     - divided clock, one rising edge every N VCO cycles
   * - ABOVE, BELOW
     - comparator, logic
     - 2
     - the filter's IN node above 0.68 VDD, below 0.32 VDD

5. Registers
============

Eight-bit registers on a synchronous port clocked by REF. Access: RW read
and write; RO read only; WSC write one to request, self-clearing; W1C set by
the logic, cleared by writing one; WC cleared by any write.

5.1 Map
-------

.. list-table::
   :header-rows: 1
   :widths: 8 10 16 8 58

   * - addr
     - name
     - access
     - reset
     - content
   * - 0x0
     - CTRL
     - RW, bits 2-3 WSC
     - 0x00
     - enable, track, gain request, recalibrate
   * - 0x1
     - NDIV
     - RW, checked
     - 0x20
     - N, 16..32
   * - 0x2
     - STATUS
     - RO, bits 4-6 W1C
     - 0x00
     - state, locked, cal_err, out_of_range, lost
   * - 0x3
     - BAND
     - RO
     - 0x10
     - band
   * - 0x4
     - TRIM
     - RO
     - 0x0f
     - pump trim
   * - 0x5, 0x6
     - K_LO, K_HI
     - RW
     - 0x22, 0x01
     - K[7:0], K[9:8] (K = 290)
   * - 0x7, 0x8
     - CL_LO, CL_HI
     - RO
     - 0x00
     - C_L[11:0], feedback edges in 256 reference cycles at VL
   * - 0x9, 0xa
     - CH_LO, CH_HI
     - RO
     - 0x00
     - C_H[11:0], the same at VH
   * - 0xb
     - LOLCNT
     - RO, WC
     - 0x00
     - entries into LOST, saturating at 255
   * - 0xc-0xf
     - reserved
     - RO
     - 0x00
     - read 0

5.2 Fields
----------

.. list-table::
   :header-rows: 1
   :widths: 8 12 6 8 66

   * - addr
     - field
     - bits
     - access
     - meaning
   * - 0x0
     - enable
     - 0
     - RW
     - 1 runs the power-up sequence; 0 goes to OFF at once
   * - 0x0
     - track
     - 1
     - RW
     - band tracking in LOCKED
   * - 0x0
     - gain
     - 2
     - WSC
     - run GAIN (gain counts and trim)
   * - 0x0
     - recal
     - 3
     - WSC
     - band search again
   * - 0x1
     - n
     - 5:0
     - RW
     - N. A write of N +- 1 in LOCKED or ACQUIRE keeps band and trim and re-acquires; a window exit after it steps the band, never searching. Another value of 16..32 searches. Any other value is refused: N is kept and cal_err set
   * - 0x2
     - state
     - 2:0
     - RO
     - 0 OFF, 1 BIAS, 2 VCO_ON, 3 SEARCH, 4 GAIN, 5 ACQUIRE, 6 LOCKED, 7 LOST
   * - 0x2
     - locked
     - 3
     - RO
     - 1 in LOCKED
   * - 0x2
     - cal_err
     - 4
     - W1C
     - C_H <= C_L, a second failed ACQUIRE, or a refused NDIV
   * - 0x2
     - out_of_range
     - 5
     - W1C
     - tracking wanted a band beyond 0 or 31
   * - 0x2
     - lost
     - 6
     - W1C
     - LOST entered
   * - 0x3
     - band
     - 4:0
     - RO
     - band in use, 0 fastest
   * - 0x4
     - trim
     - 4:0
     - RO
     - pump trim in use

The register document (Control logic climb_ctrl, ports and registers)
gives every field with its reset value and corner cases.

6. Programming
==============

The routines in fw/ (C99) reach the PLL through reg_read and reg_write
alone. Every access takes one reference cycle; every poll is bounded by a
count of reads, and a routine returns a status: ok, or its cause (timeout
with the state last read, cal_err, out of range, refused N, readback, lock
lost, not ready, gain order).

6.1 Power-up (climb_power_up)
-----------------------------

1. Read STATUS: state OFF.
2. Write STATUS 0x70: flags cleared.
3. Write NDIV n; read STATUS (cal_err set: refused); read NDIV (n).
4. Write CTRL 0x01 (enable); read CTRL back.
5. Poll STATUS, at most 5186 reads (BIAS 64, VCO_ON 2048, SEARCH, GAIN,
   ACQUIRE, and one recalibration): LOCKED is ok, cal_err a failure.

6.2 Frequency change (climb_set_freq)
-------------------------------------

1. Read STATUS: LOCKED (a stale cal_err cleared).
2. Write NDIV n; read STATUS and NDIV as at power-up.
3. Poll until the state leaves LOCKED (at most 4 reads), then until LOCKED
   again (at most 22302 reads). A step of one keeps the band; a larger
   change searches.

6.3 Calibration (climb_calibrate)
---------------------------------

From LOCKED: write CTRL with enable, track, gain and recal set; poll until
the state leaves LOCKED and returns (at most 2546 reads); read BAND, TRIM,
C_L and C_H. C_H <= C_L is a failure.

6.4 Tracking and monitoring (climb_track, climb_monitor)
--------------------------------------------------------

climb_track sets or clears CTRL.track with enable kept and reads it back.
climb_monitor reads STATUS and BAND in turn for a given number of reads:
cal_err ends it at once; out_of_range and lost end it after clearing the
flag, with BAND or LOLCNT as the detail.

6.5 Power-down (climb_power_down)
---------------------------------

Write CTRL 0 and STATUS 0x70; poll for OFF (at most 4 reads).

7. Electrical characteristics
=============================

Every row of the specification, at its worst corner, from the sign-off run
`.ci/run` on a clean clone of commit f36e573 (2026-12-23) unless the row
says otherwise. Source: "extracted VCO" means the drawn VCO's Magic
extraction (capacitance only) with every other block as its schematic;
"model" is the event-driven loop model on a fit of those benches at the
corner; the jitter is an estimate from simulated sensitivities and device
noise. Corners: tt (1.8 V, 27 C), ss (1.71 V, 125 C, res and cap high), ff
(1.89 V, -40 C, res and cap low); the vco bench runs each at -40 and 125 C.

.. list-table::
   :header-rows: 1
   :widths: 26 10 11 12 11 18 12

   * - row
     - limit
     - figure
     - margin
     - worst
     - source
     - run
   * - output range, low end (range_low)
     - <= 400 MHz
     - 334.7 MHz
     - 65.3 MHz (16 %)
     - ff -40 C
     - extracted VCO, bias schematic
     - bench vco
   * - output range, high end (range_high)
     - >= 800 MHz
     - 960.1 MHz
     - 160.1 MHz (20 %)
     - ss 125 C
     - extracted VCO
     - bench vco
   * - band overlap (band_overlap), a lower bound
     - >= 3 %
     - 22.4 %
     - 19.4 points
     - ss -40 C
     - extracted VCO
     - bench vco
   * - 25 MHz step within a band (step_settle)
     - <= 5 us
     - 3.92 us
     - 1.08 us
     - ss
     - model on the extracted fit
     - bench model
   * - full-range change (full_settle)
     - <= 20 us
     - 12.76 us
     - 7.24 us
     - ff
     - model
     - bench model
   * - cycle slips over the ramps (ramp_slips)
     - 0
     - 0
     - 
     - all
     - model
     - bench model
   * - phase error at a band step (ramp_phase)
     - < 120 deg
     - 48.9 deg
     - 71.1 deg
     - ss
     - model
     - bench model
   * - frequency error over 1 us (ramp_freq_error)
     - < 0.2 %
     - 0.0077 %
     - 0.19 points
     - tt
     - model
     - bench model
   * - closed-loop bandwidth, least (bandwidth_low)
     - >= 0.8 MHz
     - 0.923 MHz
     - 0.123 MHz (15 %)
     - tt
     - model
     - bench model
   * - closed-loop bandwidth, greatest (bandwidth_high)
     - <= 1.6 MHz
     - 1.432 MHz
     - 0.168 MHz (11 %)
     - ss
     - model
     - bench model
   * - phase margin (phase_margin)
     - >= 45 deg
     - 45.8 deg
     - 0.8 deg
     - ss
     - model
     - bench model
   * - random jitter (jitter), an estimate
     - <= 15 ps
     - 17.91 ps
     - missed by 2.91 ps
     - ss
     - estimate on the extracted VCO
     - bench model
   * - random jitter, stretch (jitter_stretch)
     - <= 11 ps
     - 17.91 ps
     - missed
     - ss
     - estimate
     - bench model
   * - bring-up routines failed (bringup)
     - 0
     - 0
     - 
     - all
     - model, C routines
     - bench model
   * - lock, typical (lock_typical)
     - >= 1
     - 1
     - 
     - tt
     - transistors, extracted VCO
     - bench loop
   * - lock (lock)
     - >= 1
     - 1
     - 
     - ss
     - transistors, extracted VCO
     - bench loop
   * - reference spur (spur)
     - <= -33 dBc
     - -59.8 dBc
     - 26.8 dB
     - ff
     - transistors, extracted VCO
     - bench loop
   * - reference spur, stretch (spur_stretch)
     - <= -40 dBc
     - -59.8 dBc
     - 19.8 dB
     - ff
     - transistors
     - bench loop
   * - power at 800 MHz, 1 pF load (power)
     - <= 28 mW
     - 10.03 mW
     - 17.97 mW
     - tt
     - transistors, extracted VCO
     - bench loop
   * - model against transistors (model_agreement)
     - <= 20 %
     - 1.02 %
     - 18.98 points
     - tt
     - transistors and model
     - bench loop
   * - duty, least (duty_low)
     - >= 45 %
     - 50.24 %
     - 5.24 points
     - ss
     - extracted VCO, outbuf schematic
     - bench duty
   * - duty, greatest (duty_high)
     - <= 55 %
     - 50.52 %
     - 4.48 points
     - ff
     - same
     - bench duty
   * - duty under mismatch, least (duty_mismatch_low)
     - >= 45 %
     - 49.73 %
     - 4.73 points
     - ss sample 13
     - same, 20 samples a corner
     - bench duty
   * - duty under mismatch, greatest (duty_mismatch_high)
     - <= 55 %
     - 51.38 %
     - 3.62 points
     - tt sample 8
     - same
     - bench duty
   * - logic bench failed checks (logic_bench)
     - 0
     - 0
     - 
     - tt fit
     - RTL around the model
     - bench logic
   * - outputs unknown after reset (logic_reset)
     - 0
     - 0
     - 
     - 
     - RTL, Icarus
     - bench logic
   * - routed logic violations (flow_violations)
     - 0
     - 0
     - 
     - slow and fast
     - routed layout
     - bench flow
   * - setup slack, slow (slack_slow_setup)
     - >= 0 ns
     - 2.277 ns
     - 2.277 ns
     - ss 100 C 1.60 V
     - routed layout, OpenSTA
     - bench flow
   * - hold slack, slow (slack_slow_hold)
     - >= 0 ns
     - 0.295 ns
     - 0.295 ns
     - same
     - same
     - bench flow
   * - setup slack, fast (slack_fast_setup)
     - >= 0 ns
     - 6.544 ns
     - 6.544 ns
     - ff -40 C 1.95 V
     - same
     - bench flow
   * - hold slack, fast (slack_fast_hold)
     - >= 0 ns
     - 0.108 ns
     - 0.108 ns
     - same
     - same
     - bench flow
   * - drawn VCO reach (reach_high, signoff/vco.toml)
     - >= 800 MHz
     - 961.1 MHz
     - 161.1 MHz (20 %)
     - ss 125 C
     - extracted VCO and bias
     - bench reach

8. Area by block
================

.. list-table::
   :header-rows: 1
   :widths: 14 18 68

   * - block
     - area, um2
     - source
   * - vco
     - 61 037
     - drawn (layout/vco.tcl, 289.8 x 210.7 um), ``signoff run signoff/vco.toml``: DRC 0, LVS match
   * - bias
     - 13 884
     - drawn (layout/bias.tcl, 96.3 x 144.2 um), ``signoff run signoff/vco.toml``: DRC 0, LVS match
   * - climb_ctrl
     - 46 972 (cells 26 248)
     - the stock OpenROAD flow's routed block, 216.7 x 216.7 um, 2473 cells (bench flow)
   * - lpf
     - at least 69 200
     - not drawn: an estimate from its capacitors alone (C1 132 pF, C2 5.3 pF, C3 1.06 pF at 2 fF/um2 of MIM)
   * - pfd, cp, presc45, pcount, scount, wcomp, outbuf
     - not given
     - not drawn; no figure is claimed

9. Power by block
=================

At 800 MHz, typical corner. The whole is the transistor loop's run A
(extracted VCO, 1 pF load); the blocks come from their own benches on the
schematic, as named.

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - block
     - mW
     - source
   * - whole PLL, load included
     - 10.03
     - bench loop, run A, tt (row power, limit 28 mW)
   * - vco
     - 5.86
     - ``benches/vco_step.sh`` and design runs, schematic with estimated loads (limit 6 mW)
   * - outbuf, into 1 pF
     - 3.82
     - ``benches/outbuf.sp``, schematic
   * - divider (presc45, pcount, scount)
     - 0.147
     - ``bash benches/divider.sh tt``, schematic
   * - bias
     - 0.187
     - ``bash benches/bias.sh``, schematic
   * - wcomp
     - 0.069
     - static draw, ``benches/wcomp.sp``, schematic
   * - cp
     - 0.016-0.063
     - idle and both switches on, code 15, ``bash benches/cp.sh``, schematic
   * - climb_ctrl
     - not given
     - the flow's power report is not read

10. Plots
=========

- Tuning curves: doc/plots/vco_tuning.png (tools/plot_vco_tuning.py; schematic with estimated loads).
- Lock transient: doc/plots/loop_tt.png (tools/plot_loop.py; schematic, ``bash benches/loop.sh tt``).
- Phase noise by source at tt: doc/plots/phase_noise_tt.png (tools/plot_phase_noise.py; an estimate, schematic of 8eb2e0c).
- Layout of the VCO: doc/plots/vco_layout.png (tools/plot_layout.py on build/layout/vco.gds).
- The routed logic: doc/plots/flow_layout.png (``make flow``, flow/layout.tcl).

11. Not met, open and not built
===============================

signoff/pending holds every item; CI prints it.

- Random jitter: 16.20 / 17.91 / 13.98 ps at tt / ss / ff against
  15 ps, an estimate on the extracted VCO. The VCO's current chain, the
  filter's R2 and R3 and the ring's devices share it; the chain was
  redesigned and then sized against the estimate (attempts recorded in
  doc/failures.md, vco 19-34, jitter 4-5). What is left is a lower Kvco
  with a filtered fixed current outside the chain and less resistance in
  the filter, which changes the band plan, the pump and the loop.
- The transistor run's drift: the lock row is met at every corner, but run
  A drifts 10.5 ps against its own step response over six cycles at tt,
  N 32 (aim 10; review G6); 1.2 and 1.9 ps at ss and ff, and 1.7-2.8 ps
  at N 16 (by hand, doc/notes/loop.md, section 6.3).
- The VCO's start after EN (review F10): the fixed current settles through
  its filter, so the frequency is within 0.02 % of final only 42-53 us after
  EN (bias and fixed-current path, schematic, doc/notes/vco.md, section 7),
  against an aim of 0.02 % at 100 ns; the logic waits 2048 reference cycles.
- Not drawn: every block but the VCO and the bias block; no figure of area
  is claimed for them.

12. How the figures are made
============================

The sign-off command `signoff` judges two configurations: signoff/vco.toml
(the drawn VCO: DRC, LVS, extraction, reach, its layout fault) and
signoff/climb.toml (every row, the VCO from its extraction). Only a last
line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that
failed stands on signoff/pending. The benches are plain ngspice decks and
scripts in benches/; the measurements are C++ (meas/); the loop model,
its fit and its cases are C++ (model/). The review table
(doc/design_review.rst) gives each review finding with the run that shows
it absent, and doc/failures.md each design failure with its cause and fix.

The release check, where nothing may be open: signoff/vco.toml read
SIGNOFF PASS on 2b69fc3 (by hand, 2026-12-23; reach_high 961.1 MHz at ss
125 C, the layout fault caught). signoff/climb.toml was not run with
--release on this commit; its sign-off run reads the jitter row missed
(17.91 ps at ss), which a release cannot pass (on 3beb948 it read SIGNOFF
FAIL for that row alone, every fault caught).
