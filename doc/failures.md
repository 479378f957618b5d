# climb-tile: design failures

Each design failure met on the way, with its cause and fix, in short. The
runs and figures behind each are in the block's notes (doc/notes/). All are
from schematic simulation (ngspice, the kit's models).

## bias
1. The V/R loop rang at start-up (+23% / -14%). Cause: a Miller capacitor
   alone across the output device. Fix: a nulling resistor in series; phase
   margin 95 deg, start-up goes over once and does not ring.

## cp
1. DN almost dead at trim 31. Cause: trim transmission gates on the gate
   lines isolated them from the decoupled bias line; each pulse kicked them
   off for ~5 ns. Fix: static trim switches in series with the pulse
   switches; every gate stays on the decoupled line.
2. Up charge 140 fC for 100 fC per 1 ns pulse. Cause: a floating source node
   kept the source device in subthreshold after the switch opened. Fix:
   clamps on the source nodes, driven by the complements.
3. Mismatch 11% at code 0 at ff, 125 C, 1.71 V. Cause: 31 disabled up units
   with floating sources leaked ~13 nA each. Fix: L 1 um source devices and
   static rail holds on disabled segments.
4. 5.7% mismatch across the window with L 0.5 um PMOS sources (ss, -40 C).
   Fix: L 1 um (2.3%).
5. No start: two bias lines held each other at zero. Fix: a 0.3 uA start
   leak into one diode.

## pfd
1. Net charge -3.5 fC a cycle at zero phase (~75 ps static offset, outside
   the lock criterion). Cause: a slow UPB stage swung the 32 up switches
   late. Fix: stronger UPB and DNB stages on both sides; |net| <= 0.41 fC.
2. UPB had UP's polarity (three inversions on both paths). Fix: a
   transmission gate in place of one inverter.
3. Reset width 470 ps at tt, then 160 ps at ff, then 370 ps at ss. Cause:
   delay of minimum inverters moves 2x over the corners. Fix: sized delay
   chain, 204-332 ps over the corners and crossings.
4. Bench: a 1 ns lag read as a 39 ns lead. Cause: the operating point left
   a flip-flop set. Fix: the benches start both flip-flops idle (.ic); the
   loop benches do the same.

## lpf, wcomp, outbuf
1. VH comparator offset -16 mV. Cause: a regular long PMOS load left the
   NMOS pair no Vds at VH. Fix: lvt load; 0.2 mV.
2. ABOVE and BELOW both high mid-window. Cause: logic nets named like the
   comparator outputs (a short). Fix: renamed.
3. Precharge missed 5 mV by 20 mV at ss, -40 C, 1.71 V. Cause: regular
   transmission gates nearly off at mid-rail there. Fix: lvt gates.
4. With PRE low VTAP floated to VDD at ff, 125 C, 1.71 V, and the filter's
   lvt PMOS gates leaked ~1 uA into C1. Fix: a 250 kOhm keeper holds VTAP
   at VH; <= 10 nA.
5. Output buffer duty sigma 0.65% with a 0.5/1.2 um first stage. Fix:
   1/2.4 um; 0.35%.
6. Multi-finger devices written with m= alone had one finger's mismatch,
   fully correlated. Fix: m=n mult=n throughout.
7. Duty 46.0% at ss, 44.2% in the worst of 20 samples. Cause: the VCO
   tap's first inverter slices the slow ring edge at 0.87-0.88 V at every
   corner while the ring's mid-swing follows VDD. Fix: a duty loop in the
   output buffer; 49.5-50.7% at tt, ss and ff with 20 samples.
8. The first duty loop rang for over 30 ns. Cause: two equal sense
   sections loading each other (slow pole near 0.3 Grad/s). Fix: unequal
   sections and a smaller pair.
9. Duty loop 0.5% low at ff. Cause: a regular OTA pair left its tail in
   triode, so the sense ripple modulated the tail current. Fix: lvt pair.
10. Duty 48.7% at 400 MHz. Cause: the OTA rectified 0.8 V of sense ripple.
    Fix: a larger sense capacitor; 49.7%.

## vco
1. V-to-I input pair dead in part of the window at ss, -40 C, 1.71 V (R6).
   Cause: no 1.8 V pair covers 0.55-1.16 V there. Fix: a native NMOS pair
   (nfet_03v3_nvt) in a folded cascode.
2. First ring at 210 MHz on 0.6 mA. Cause: regular PMOS starvers with
   |Vth| ~1.2 V pushed the bias sinks out of saturation. Fix: lvt starvers.
3. Frequency ignored VCTRL. Cause: a mirror node named like a ring node
   (a short). Fix: renamed.
4. Bands 1-3 stepped 7-11%. Cause: a bench node named like the T10 line.
   Fix: renamed.
5. Span only 14-19% at ss, 125 C, band 0. Cause: the inverters, not the
   starvers, limited the edges at 1 GHz. Fix: larger, then lvt inverters.
6. Band 0 missed 880 MHz at ss, -40 C; f went as VDD^1.3. Cause: a regular
   PMOS inverter starts each rising edge only ~1 V below VDD. Fix: lvt
   inverters (0.25%/% supply).
7. Frequency settled slowly after start (4% high at 10 ns). Cause: 1.5 pF
   decoupling on the bias lines. Fix: removed; within 0.2% by 15 ns.
8. Open: after a start the frequency creeps up 0.17% over 1.4 us (band 6,
   tt). Cause: a switched-off unit's lower plate floats on its switch's
   junction and finds its DC level only through that junction. Fix to make:
   a high-value resistor from each plate to VDD/2 (doc/review.md, O5).

## divider
1. A half-changed N caught at the reload gave one period of 35. Cause: S
   was sampled ~110 ps before P at the same edge. Fix: P and S through the
   same gate and flip-flop cell on clock buffers of equal delay.
2. Bench: a measure past the last edge printed an error line. Fix: the
   decks count the edges first.
3. Open: a change of P and S landing within ~10 ps of the reload edge can
   leave a TSPC stage at a mid level for one period (one period of 39 seen
   at tt). The plan's rule (P and S launched on the reference's falling
   edge, half a period from the reload) keeps the logic away from it;
   doc/design.md.

## meas
1. The spur's output frequency failed on a record that starts on the level.
   Fix: taken from the crossings inside the window.
2. Real ngspice data refused: repeated printed times at XSPICE events. Fix:
   a repeated time replaces the row before; a time going back still fails.

## loop
1. The first transistor run from lock drifted 0.7% off frequency. Cause: the
   oscillator of the settling run is fitted on the VCO bench, whose taps and
   supply differ a little from the whole loop's. Fix: benches/loop.sh reads
   the transistor VCO's frequency inside the loop (a 60 ns run) and moves the
   filter's nodes by the frequency error over Kvco before the run.
2. The filter of the plan (C1 65 pF, R2 15 kOhm) was sized for Kvco
   228 MHz/V; the VCO measures 543 MHz/V. Fix: the filter redesigned from
   the measured gain (circuits/lpf.spice), Icp 25 uA (trim 7).

## rtl
1. The reference port could not be named `ref`: a SystemVerilog keyword.
   Fix: `refclk`.
2. The trim rule's first cut took 788 generic cells. Cause: separate
   adder, subtractor and comparator on 26 bits. Fix: one adder for the
   product and the division, the comparison from its carry; 721 cells.
3. Bench: the feedback count read 2-3 edges off in the first window after a
   rate change (tests/cases/unit_tb.sv). Cause: the count lags fb by 2.5
   reference cycles, so that window spans both rates. Fix: the bench waits
   8 cycles after each change; within one edge at 3.1 to 145 MHz.
4. Bench: an abrupt halving of the ring's frequency in lock ended in LOST,
   not in out_of_range (tests/cases/ctrl_tb.sv). Cause: the behavioural
   ring's lock level left the pump's range at once. Fix: the frequency is
   ramped, so tracking walks to band 0 and flags out_of_range.
5. Bench: after cooling, the band stayed 4 bands off the search's choice.
   Cause: tracking only keeps VCTRL within VL..VH, by design; the check was
   wrong. Fix: the check asks for VCTRL inside the window.
6. Bench: `cpu_s` read 0. Cause: bash's `times` inside a pipeline reports
   the subshell. Fix: `times` into a file from the script's own shell.
7. `make -C rtl test` took its status from the grep at the end of each
   pipeline, so a failing vvp could pass unseen (found on reading, before
   any such run). Fix: the Makefile runs bash with pipefail.
