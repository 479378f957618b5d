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
6. Bench: every operating point of benches/cp.sp took about 1000 Newton
   steps (gmin stepping at each point), 25 min for 160 points. Cause: the
   stacks of the side that is off carry no current, so their nodes are
   held only by leakage. Fix: `rshunt=1e10` in the bench (10 GOhm a node);
   the currents move by under 0.05% (code 8, tt, against a run without),
   and the EN-low supply figure gains about 0.2 nA a node.
7. Bench: the settling figure of the down pump repeated the up pump's.
   Cause: `if $sg = up` compared with the node vector v(up). Fix: the loop
   runs over numbers.
8. Static phase offset -14 / -24 / -12 ps (tt / ss / ff, trim 15, IRP
   feed), -51 ps at ss with code 8 and IR 2.5 uA. Cause: up outlasted down
   in every reset; the up switch takes UPB and its clamp takes UP, UPB
   leads UP by 16-63 ps, and a 0.5 um clamp let the source node keep the
   up devices on. Tried first: a wider DN switch (worse) and a narrower UP
   switch (overshoot, about +23 ps). Fix: up clamps 1.2 um; +3.5 / +4.0 /
   +0.3 ps. Left: +18.6 ps at ff 125 C, 1.71 V, and a spread of -24 to
   +16 ps over codes 8-31 at ss.
9. Bench: a current copied into a floating 1 pF charge counter left a
   wrong operating point, and OUT ran away by 8 fC a cycle. Fix: 1 GOhm to
   ground on the counter node.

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
11. Bench: with the duty-reference fault the ss run stopped with no figure
    after its 18 ns runs were shortened. Cause: the faulty loop settles far
    from the table's vc and still moved 0.15% after one run more. Fix: the
    bench goes on from the last cycle up to four runs more (43.38% at ss).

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
8. After a start the frequency crept up 0.17% over 1.4 us (band 6, tt).
   Cause: a switched-off unit's lower plate floated on its switch's
   junction. Fix: the off switch's gate rests at a replica bias vk, so the
   switch itself leaks ~40 nA per um and holds the plate (settling ~10 ns).
9. Keepers on the plates cost reach: a PMOS across each MIM (gate T) slowed
   band 0 by 8%, an NMOS from each plate to VSS (gate on IB) by 12% (ss
   125 C). Cause: their gate capacitance loads the plate in triode, and the
   second one clamped the plate's low swing. Fix: no device on the plate
   (item 8).
10. IRP read 7% low. Cause: the replica sinks were single fingers of a
   different width (W 4 against W 8), in another of the kit's width bins.
   Fix: every ratio in the sum and its replica made of identical fingers.
11. IRP as a 1/12 copy of the sum diode would mismatch by ~10% (sigma).
   Cause: the diode is lvt at L 0.7 to match the starvers, and a 5 uA copy
   of it is a sliver. Fix: the sum rebuilt at half scale in a replica
   branch into a long lvt diode (L 12), mirrored 1:6; 3 sigma 1.6%.
12. Band 0 at VH short of 960 MHz at ss 125 C (894). Cause: the starvers
   left saturation at the top of the swing, and a fixed current of 28% of
   I_sum narrowed the span. Fix: starvers 1.5 x wider, I_fix down to 11%.
   The band-0 step then grew to 4.6-5.2%; fixed by regrading (item 13).
13. Loading the smallest units by a wider switch did less than planned:
   the band-0 step stayed 4.6% at ss -40 C. Cause: the switch's junction is
   about 0.8 fF per um of width, not 1.24 as first assumed. Fix: measured,
   then regraded in two passes against the ss -40 C steps (4.27% worst).
14. VCO power 4.42 mW at 800 MHz after the reach fix. Cause: the band-0 node
   capacitance, held by the step limit, then needed more current. Fix: the
   smallest units' steps made smaller (item 13), the fixed MIM and the
   current cut 15%: 3.88 mW.
15. The frequency was still 33% low 100 ns after EN (tt). Cause: the OTA
   slews M1's gate from VDD with 10 uA into 1.5 pF. Fix: Miller
   compensation (0.23 pF, oa to x) and a smaller native pair: the ring
   starts ~70 ns after EN, 0.027% from final at 100 ns (open, Section 6 of
   the notes).
16. Bench: a cold-start run's branch current was 15% off its DC value at
   200 us with every node still. Cause: trap integration rings on the stiff
   bias nodes at 50 ns steps. Fix: gear in benches/vco_start.sp.
17. Bench: the tuning run at ss 125 C took 128 s of CPU in 67 s of wall
   time (two threads). Cause: benches/run rewrites the shared start-up
   file for every run, and a run starting during the rewrite most likely
   read no num_threads. Fix: benches/run writes the file aside and renames
   it.
18. Bench CPU: several points a transient with band steps saved nothing.
   Cause: at ss 125 C a step of ten units settles as slowly as a start
   (0.77 % off 38 ns after it), and the step limit follows the fastest
   band. Not adopted. Fix instead: the range run with KLU and 40 steps a
   cycle, 36 % less CPU with its figures within 0.2 % (notes, 10.1).
19. The current chain's noise: 157 Hz/rtHz of frequency noise at 1 MHz
   (tt, 800 MHz; 136 nV/rtHz at vbp referred to VCTRL). Cause: a 1:20
   copy into the ring behind seven mirror devices; the N sum diode MNS
   alone gave 55 % of the power, most of it 1/f of a 2.9 um2 nfet_01v8.
   Fix: the chain below, attempts 20-23 (notes, section 13).
20. First chain (attempt 1): 35.4 Hz at tt, 41.6 Hz at ss 125 C. M1
   carries I_sum (MF sinks I_fix at x), M1b feeds MNS directly, MNP copies
   it into MPS; 1:5 into the ring; N starvers and diodes lvt (a tenth of
   the 1/f power). Cause: MNS's thermal noise, 54 % at tt, enters both
   lines. Fix: MNS at twice I_sum (M1b 8 units, MNS 1:2.5 to the starvers).
21. Attempt 2: 28.6 / 35.5 / 25.7 Hz (tt / ss / ff). Cause at ss: the
   OTA's bias noise (MB1, IB) passed as 20 % of the power; MN5 and MN6
   (W 2 / L 8) ran at 0.65 V overdrive and MN6 sat at the edge of
   saturation, so the common mode was not cancelled. A 2 pF MIM on vbo
   did nothing and delayed the start by 300 ns (removed). Fix: MN5, MN6
   W 4 / L 4: 29.0 / 32.0 / 25.9 Hz.
22. Attempt 3: the other temperature ends read 34.2 Hz (tt 125 C, ff
   125 C). Fix: OTA tail 80 uA (native pair 8 x 10 / 0.9): 27.9 / 30.8
   Hz at tt and ss, 32.8 / 33.0 Hz at tt 125 C and ff 125 C.
23. The V-to-I rang after attempt 3: 80-90 % overshoot on a 20 mV VCTRL
   step. Cause: the pair's gm rose 8 x, taking the loop's crossover near
   the pole at x (Rd with about 0.5 pF, 80 MHz). A larger Miller capacitor
   alone (up to 2 pF) left 58 %; 10 pF from oa to VDD gave 6-9 % at a
   large area. Fix: Miller 1.9 pF with a 2.6 k nulling resistor: 0-9 %
   overshoot, within 1 % in 10-25 ns.
24. M1 units of W 16 / L 4: VSG 1.24 V, M1 in triode at VH and the copy
   ratio 19 % high there. Fix: W 24 / L 1, then W 32 / L 1 (3.2-4.0 %
   from VL to VH, as before).
25. Reach with the new chain: band 0 at VH 1002 MHz at ss 125 C (aim
   1025). Cause: the lvt N starvers run 1.3 % slower on the same current.
   Fix: 4.9 % more current at every VCTRL (Rd 3.77 k, I_fix 1.5 IR):
   1034.5 MHz.
26. IRP 12 % over its old value at the lock points with IRP = I_sum / 48.
   Cause: the ring's current at a given VCTRL rose 12.8 % (items 20, 25),
   so the chain carries 4.5 x the old sum, not 4 x. Fix: IRP = I_sum / 54
   (replica diode 9 units, its copy 4): 4.94 uA at Vmid, tt (4.96 before).
27. Bench: the native pair at L 2 found no model (the nvt bins end at
   L 0.9). Fix: L 0.9, eight fingers.
28. Bench: ff -40 C's .noise gave NaN for the tail switch XST's channel
   noise (W 8, VDS near 0). Fix: XST as four fingers of W 4; meas noise
   fails on a NaN, so the run stopped rather than passed.
29. The jitter estimate at ss 125 C was 18.1 ps against an aim of 14 ps
   (row 15 ps). Attempts 30-34 sized the current chain and the starvers
   for less noise at the same power; none is adopted and the netlist is
   unchanged. Figures are estimates from simulated sensitivities and device
   noise on the schematic. Each attempt ran in its own copy of the tree,
   with the folder named beside it (build/run/ of that copy). Reference
   runs: `bash benches/model.sh ss` on the present netlist (folder
   model-ss): 18.08 ps; static 13.81, filter R2 R3 8.64, ring devices
   7.59, pump 1.91 ps; MNS 8.79, MNP 5.41, Rs1 3.89, MPS 3.44, M1 3.32 ps.
   Chain at tt: notes, section 13.2 (182.6 / 52.4 / 26.7 / 25.3 Hz/rtHz at
   10 kHz / 100 kHz / 1 MHz / 10 MHz).
30. Area against 1/f, the whole N side at the same W/L (MNS 2 x 38.4 /
   1.2, MNP 38.4 / 1.2, N starvers 192 / 1.2), alone and with the P side
   (MPS 57.6 / 1.4, P starvers 288 / 1.4, MK 0.84 / 1.4). The ring ran at
   1625 MHz in band 9 at tt (805 MHz before; a 60 ns transient of the
   chain bench's deck, folder trchk), its nodes swinging 0.27-1.34 V
   instead of 0.09-1.65 V. `bash benches/vco_chain_noise.sh tt` stopped at
   the band search (under 50 steps a cycle) and `bash benches/vco.sh ss
   125` likewise (folders vco-chain-tt-T27, vco-ss-T125). The lvt models at
   L 1-2 um are another bin (vbn 0.716 V against 0.742 V at the same DC
   current), and the starvers spend much of the cycle in triode, where the
   long bin carries more; not settled further. Not adopted.
31. The N side at twice the length and the same W (starvers 96 / 1.2,
   diodes 19.2 / 1.2; W/L halved, so gm/I 0.71 x): the ring ran at 1005 MHz
   in band 9 at tt for 5.7 % more supply current (3.56 against 3.37 mA in
   the same deck). The chain, band 15 (748.8 MHz; `bash
   benches/vco_chain_noise.sh tt 27 15`): 175.6 / 52.0 / 27.8 / 26.6
   Hz/rtHz, no better: the gain on vbn fell from 4.74 to 3.00 /V and the
   gain on vbp rose from -1.43 to -1.89 /V, so the P line took the N
   line's share. The bands would move up by about six, f_low at ff -40 C
   over 385 MHz. Not adopted.
32. Diode area only, at L 0.9 (MNS 2 x 28.8 / 0.9, MNP 28.8 / 0.9; the
   starvers at L 0.6): chain at tt, band 7 (802.8 MHz): 154.2 / 47.1 /
   27.4 / 26.9 Hz/rtHz, the 1/f part 10-15 % lower, the white part 3-6 %
   higher (vbn gain 5.09 /V); band 9 read 748.7 MHz, 7 % slow, as the
   L 0.9 diode copies less into an L 0.6 starver. With MPS 40.32 / 0.98
   too: 146.9 / 44.7 / 26.2 / 25.9 Hz/rtHz (band 8, 793.2 MHz). With MNS
   and MNP at W 27 to give the ratio back: band 0 at VH 1024.1 MHz at ss
   125 C (aim 1025; 1034.5 before), band 31 at VL 171.5 MHz, and the
   jitter at ss 18.83 ps (static 14.02, ring 8.27, filter 9.26 ps; the
   ring slower, the lock point higher). MNS and MNP at W 26 with MPS
   40.32 / 0.98: band 0 at VH 1054.7 MHz and band 31 at VL 181.5 MHz at ss
   125 C (the ring 1-2 % faster: the L 0.98 diode copies more into the
   L 0.7 P starvers), jitter at ss 17.90 ps (static 13.30, ring 7.81,
   filter 8.87 ps): 0.18 ps, for more ring current (power not run). Not
   adopted.
33. More current in the N diode (M1b 12 units with Rs2, MNS 3 units, so 3
   I_sum, the ring's current unchanged): jitter at ss 17.53 ps, static
   12.98 ps, MNS 7.38 ps, for about 0.49 mW more (I_sum 269.7 uA at tt
   times 1.8 V; power not run), over the 6 mW budget. Not adopted.
34. Cause of all of 30-33: at 1-12.5 MHz, where the loop passes the VCO's
   noise, the chain's noise is white (its 1/f part 2-15 % of the power at
   1 and 10 MHz) and spread over ten devices, each near its own floor of
   kT over its drop and current: MNS 37 %, MNP 13 %, Rs1 10 %, M1 7 %, Rd,
   Rs2, MPS, MF and the pair 3-6 % each (ss, 1 MHz). Area cuts only the
   1/f part; current buys 0.55 ps for 0.5 mW. The budget at ss: with no
   static source at all the estimate would be 11.7 ps; 14 ps needs the
   static group at 7.7 ps, 31 % of its power; a noiseless MNS alone would
   leave 15.8 ps. The aim is out of reach of sizing inside the VCO at 6 mW.
   What would reach it: a smaller share of the ring's current through the
   V-to-I. The bands overlap by at least 16-55 % where the row asks 3 %, so a lower
   Kvco (a fixed, filtered current in part of the starvers, the pump's
   current raised to keep the loop's bandwidth) would cut the static and
   the filter's share together; that changes the VCO's gain, the pump and
   the filter, not the VCO alone.
35. The drawn VCO missed its reach: band 0 at VH read 768.2 MHz at ss
   125 C on the extraction (signoff sim signoff/vco.toml reach --corner ss,
   layout at its 02:11 state), against 800, and 874.5 at tt 125 C where the
   schematic read 1292.3. Cause: each drawn ring node carries 80-110 fF of
   wiring (to VSS, VDD, its neighbours and its own stage's source nodes),
   where the schematic estimated 23 fF, on top of the 36 fF fixed node MIM
   that set the band 0 step. Fix: the fixed MIMs XC0a-c leave the schematic
   and the layout, the wiring taking their place; the same extraction with
   them cut out read 894.6 MHz at ss 125 C (990.7 at tt 125 C). The
   estimated wire loads Cw* leave the schematic, as the extraction carries
   the drawn ones.
36. The loop's bandwidth reached 1.64-1.78 MHz at ff 125 C with the lock
   point at VH (limit 1.6; trim 12-13). Cause: M1 (4 units of 32 / 1 on
   2.54 kOhm bars, 0.24 V across them at VH) went into triode near VH at
   the hot corners (VDS 0.35 V, VDSAT 0.39 V at 1.30 V, ff 125 C), while
   M1b and M1c, their drains at diodes, stayed saturated: the copy ratio
   rose from 1.03 at 1.25 V to 1.05 at 1.30 V and dI_sum / dVCTRL by 47 %,
   so Kvco and IRP rose together. The model's parabola through VL, Vmid
   and VH did not follow the rise, its sweep stopped at VH and took the
   trim at the operating N; with five levels, lock points to the
   comparators' thresholds and every power-up's trim it read bandwidth_high
   1.623 / 1.612 / 1.716 MHz and phase_margin 41.97 deg at ss (signoff sim,
   bench model, extracted VCO). Tried (DC sweeps to 1.34 V, schematic;
   the jitter on the extraction with the devices scaled, tt): twice the
   width alone, rise still 17-18 %; half the bars alone, 13-17 %; four
   times the width, 5 % and 16.25 ps, no better than twice. Fix: M1's
   family twice as wide on bars of half the length (8 / 16 / 2 units,
   1.41 kOhm bars): rise 7-9 %. The same bench on its extraction:
   bandwidth 0.923-1.363 / 0.933-1.432 / 0.951-1.376 MHz, phase margin
   51.1 / 45.8 / 53.4 deg, jitter 16.20 / 17.91 / 13.98 ps against
   15.77 / 17.50 / 13.60 before (tt / ss / ff).

## divider
1. A half-changed N caught at the reload gave one period of 35. Cause: S
   was sampled ~110 ps before P at the same edge. Fix: P and S through the
   same gate and flip-flop cell on clock buffers of equal delay.
2. Bench: a measure past the last edge printed an error line. Fix: the
   decks count the edges first.
3. Open: a change of P and S landing within ~10 ps of the reload edge can
   leave a TSPC stage at a mid level for one period (one period of 39 seen
   at tt). The design's rule (P and S launched on the reference's falling
   edge, half a period from the reload) keeps the logic away from it;
   doc/design.md.
4. The loop settled with FB's mid-level crossing 29 ps (tt), 56 ps (ss),
   20 ps (ff) before REF's. Cause: FB came from one N 1 / P 2 inverter on a
   TSPC stage-3 output, so it rose in 285 ps (10-90%, tt) against REF's
   80 ps, and the PFD's flip-flop fires about 0.66 VDD up a slow edge. Fix:
   TC buffered by three inverters, the last N 3 / P 6: FB 76-116 ps over
   the corners (doc/notes/loop.md, section 3).

## meas
1. The spur's output frequency failed on a record that starts on the level.
   Fix: taken from the crossings inside the window.
2. Real ngspice data refused: repeated printed times at XSPICE events. Fix:
   a repeated time replaces the row before; a time going back still fails.

## jitter (benches/jitter.sh)
1. The gate lines' gain read from a settled +-5 mV step had the wrong sign.
   Cause: the starvers' gates load vbp, which recovers in about 4 ns. Fix:
   the frequency of each cycle fitted against the gates' own voltage.
2. Alters inside an ngspice `foreach` stopped with "no default parameter"
   for the E sources' gains, since `$n[...]` reads as a list index. Fix:
   the alters written out one by one.
3. `.noise` was refused: ngspice 45 takes KLU by default. Fix:
   `.option sparse` in the noise decks.
4. The first estimate read 75.5 / 63.0 / 83.4 ps (tt / ss / ff) against
   15 ps. Cause: the VCO's current chain, 96-98 % of the variance, the N
   sum diode MNS alone 41-67 % (the N gate line moves the ring 1.6-3.9
   times as much as the P line). Fix: the chain redesigned (vco, 19-28);
   15.8 / 18.1 / 13.7 ps after it.
5. Still over 15 ps at tt and ss with the new chain. Cause: white
   frequency noise from the chain (27-31 Hz/rtHz) and from R3 (about
   17 Hz/rtHz through Kvco) is passed above the loop's bandwidth, and the
   chain sits near its floor at 6 mW (vco, 29-34). Not fixed: the lever
   left is a lower Kvco with a filtered fixed part of the ring's current
   outside the chain, and less resistance in the filter, which changes the
   band plan, the pump and the loop (signoff/pending, jitter).

6. The jitter bench still held the output-buffer tap's duty-loop level of
   the first chain (1.068 / 1.102 / 0.990 V), a copy that the VCO's new
   chain had changed in benches/vco.sh and model.sh only. Fix: the level
   and the guide frequency in one sourced file, benches/vco_guide.sh;
   tt then read 15.7884 ps against 15.7885 (build/run/g-model-tt).
7. On the extracted VCO the ring's twelve devices took the flicker bound
   <|h| sqrt(F)>^2, not their signed ISF: 16.003 ps at tt, the ring 6.150
   ps. Cause: build/bin/jitter knew them by the schematic's names (XPa ..
   XIcn), which the extraction renumbers; the bench copies already found
   them by connection. Fix: the copies write each device's stage and role
   (ring.map), which build/bin/jitter reads and checks; 15.727 ps, the ring
   5.389 ps (build/sim-model-tt; Jitter by source, section 5.4).

## loop
1. The first transistor run from lock drifted 0.7% off frequency. Cause: the
   oscillator of the settling run is fitted on the VCO bench, whose taps and
   time step differ from the whole loop's. Fix: benches/loop.sh reads the
   transistor VCO's frequency inside the loop (short passes of the same deck
   up to the first FB edge) and moves the filter's nodes by the frequency
   error over Kvco before the run.
2. The first-cut filter (C1 65 pF, R2 15 kOhm) was sized for Kvco
   228 MHz/V; the VCO measures 543 MHz/V. Fix: the filter redesigned from
   the measured gain (circuits/lpf.spice), Icp 25 uA (trim 7).
3. Without the 200 ns pre-run, FB ran 2.2 ns late in ten cycles (tt). Cause:
   the divider was released 2 ns after the VCO's start and the frequency read
   over 12-33 ns, while the ring still settled from 853 MHz (4-8 ns) to
   793.2 MHz (from ~40 ns): the retune aimed 0.9% high. Fix: the divider is
   released at 48 ns (now 80 ns) and the frequency read from there to the
   first FB edge.
4. The loop gain ran 2:1 across the window (F1): bandwidth
   0.72-1.66 MHz and phase margin down to 41 deg at ss. Cause: the pump's
   current came from a fixed V/R reference while Kvco/f fell from 1.00 to
   0.49 /V between VL and VH, and one trim from the chord could not follow.
   Fix: the pump's reference is the ring's own summed current (IRP =
   I_sum / 12), and the trim corrects the ring's gamma from the two gain
   counts. The window sweep (doc/notes/loop-analysis.md) now spans the
   bandwidth rows with margin.
5. The band-step kick missed its 20% margin (F2): a whole bank unit
   switched at once gave a peak phase error of 114-119 deg at the narrowest
   bandwidth (estimate), against 96 deg. Fix: the logic dithers the step
   over 64 reference cycles (rtl item 8); 68.3 deg worst, estimate
   (doc/notes/loop-analysis.md, section 6).
6. The transistor run at tt left the lock criterion (phase error -62.5 ps
   in cycle 7) after starting at +12.6 ps. Cause: the pump's inner nodes
   started from the operating point, so its first two pulses carried 4 fC
   too much and lifted VCTRL 0.35 mV for 100 ns. Fix: the run starts the
   pump's inner nodes at the settling run's values before a reference edge.
7. Without the shunt the ff operating point of the whole loop went
   unsolved (gmin and source stepping failed; over 28 min of one thread).
   Cause: the ring's hold, node na at 0 V; why that one fails at ff alone
   was not traced. Fix: the hold on nc, which converges at once. Started unheld, the
   ring's start time moved with the filter's preset, and the main run's
   first FB edge missed its prediction by 42 ps (tt) and 304 ps (ss).
8. Bench: started with REF and FB together, the ff run's phase error stayed
   within 5 ps, and the charge-against-error fit read r^2 0.80, under the
   0.9 that shows the correction's sign. Fix: REF 20 ps ahead of FB at the
   start, as the specification's two-run form asks (a phase error). The fit
   from the fourth cycle still read 0.65 at ff (errors 2-11 ps); since the
   pump now starts from its cyclic state only the first cycle is left out,
   and the fit reads 0.914.
9. Bench, not adopted: with the band from the guide and the loop's fit at
   that band alone (about 200 CPU-s a corner less), the transistor VCO
   inside the loop ran 0.21-0.23% off the fit (tt, ss), a second frequency
   pass ran each time, and the main run's phase error drifted to -42.6
   and -50.1 ps. With the first pass scaling the settling run's
   oscillator, no retune was left but the drift stayed (-38.8, -49.3 ps),
   and at ff (band 13, the logic's 16) the correction's fit read r^2
   0.849: locked 0. Cause of the drift: the settling run's end, 1.8 us
   after lock at ss, leaves the pump's slow nodes unsettled; band 13 left
   the ff errors too little spread. Fix: the logic's search on the
   three-band fit and the transistor gain run kept (doc/notes/loop.md,
   section 6).
10. The clean-clone run on 4cb04ea failed lock at ff: the correction's
   fit read r^2 0.883 (errors 20.3 to -1.8 ps; the second cycle still
   0.2 fC over the line), against 0.945 in the run on 5c55a0d. Cause:
   REF 20 ps ahead gives the ff loop, the fastest to correct, too little
   spread of error against its numerical scatter, and the divider released
   at 50 ns (80 ns in the run on 5c55a0d). REF 40 ps ahead alone read 0.900
   (build/run/lead-v4). Fix: REF 40 ps ahead (inside the lock criterion's
   50 ps), and the divider at ff released at 80 ns again.
11. Bench: with the VCO's current chain the tt loop stopped at "the main
   run starts off 800 MHz by more than 0.02%" (799.82 MHz; the pass read
   799.91 MHz and its carried figure 799.89). Cause: the pass starts with
   IN = VCTRL, the main run with IN 95 uV under VCTRL from the settling
   run; VCTRL shares its charge with C2 through R3 within the read (-79 uV,
   -0.008 %), which the carry left out, and the margin had held by chance.
   Fix: the carry takes (C3 VCTRL + C2 IN) / (C2 + C3).
12. The agreement row read 38.9 / 50.6 / 27.8 % (tt / ss / ff) in the
   last clean-clone run against 20 %. Cause: the measure divided the worst
   difference of the errors themselves by e(1), 18-47 ps, while the run's
   own start drifted by as much; on a 1 ns lead the same bench read 1.95 %
   (tt). Fix: two runs from one state, the second with REF a further 1 ns
   ahead; their difference, the step response, against the model's
   (doc/notes/loop.md, section 6).
13. The run's drift, attempt 1: the VCO's current chain (vf, ps, ic)
   started from the end of the frequency pass: drift 24.2 / 19.8 / 18.2 ps
   (tt / ss / ff), unchanged. Cause: the chain was not the source; the
   held ring at the operating point draws the same summed current, so ps
   and ic start at their running values anyway. Kept (no cost).
14. The run's drift, attempt 2: the pump's vbn, vbp and vcn from the
   frequency pass: 20.6 / 19.7 ps (ss / ff). Cause: the pass holds the
   pump idle; vbn walked from its idle 0.7118 V back to the settling run's
   cyclic 0.7132 V. Not adopted.
15. The run's drift, attempt 3: the filter left unrested by the settling
   run (IN 148 uV under top1 at ss); IN's relaxation through R2 lifted
   VCTRL by 0.12 mV and ran FB about 20 ps early in six cycles. Fix: the
   transistor runs start with the filter's three nodes at their
   charge-weighted level: ss N 32 drift 6.8 ps. It exposed the next one:
   tt then started 0.018 % slow, inside the 0.02 % that needed no retune,
   and its error stayed at 39-33 ps (charge fit r^2 0.863, locked 0).
16. The run's drift, attempt 4: a carried frequency 0.002 % off is
   retuned: tt N 32 drift 8.9 ps and locked, ff N 32 13.1 ps (20.7).
   ff N 16 17.9 ps and locked (0.849 and locked 0 before). Left: tt N 16
   (17.7 ps), ss N 16 (36.2 ps), ff N 32 (13.1 ps), ff N 16 (17.9 ps).
   The chain from the operating point instead (ss N 16, a scratch copy):
   32.7 ps, so not the chain. Suspect: the pump's cyclic state taken
   from the settling run, whose IRP is a fitted replica; not traced.
17. On the extracted VCO the loop bench read locked 0 at ss (`.ci/run` on
   a clean clone of ebaf29a, bench loop): the settling run's phase error was
   still 41-104 ps over its last 25 cycles at 8 us (limit 50). Cause: at
   ss 125 C the extracted ring locks at band 0 with Kvco 635 MHz/V, 44 mV
   above Vmid, and the filter's slow tail (R2 C1 = 1.24 us) takes 7.6 us
   from the start's cycle slips. Fix: the settling run 14 us long; by hand
   on the CI's netlist (SIGNOFF_* set as signoff sets them, /tmp run
   folder): settling locked at 7.6 us, 5.1 ps over the last 25 cycles,
   locked 1, spur -59.3 dBc, agreement 2.33 %. Run A's phase error still
   walks from 35 to 200 ps over ten cycles (drift 117 ps): the start's
   drift of review G6, open.
18. The run's drift on the extracted VCO, attempt 5: at ss (band 0, all 93
   bank units off) run A's ring ran 3.4 % fast at its start and 0.1 % fast
   at 80 ns, settling with tau about 60 ns (by hand, build/sim-loop-ss,
   the VCO's frequency read in 20 ns windows against VCTRL). Cause: from
   the held start (nc at 0, nb low) the off plates on nb and nc sit at
   0 V, ride up with their rising node and come down only by the switch's
   leakage; those on na are clamped into place by the switch's junction
   in about 40 ns. Fix: pass 1 writes the plates; each starts later runs
   on the line that its unit's plate on na follows, at its own node's held
   value, and a second pass always reads the frequency from that start
   (50911ae). By hand (`signoff sim signoff/climb.toml loop --corner C`,
   build/sim-loop-C-3): drift 21.1 / 25.1 / 9.8 ps (tt / ss / ff), the
   ring's frequency flat from 40 ns; tt was 2.8 before. Left: the filter's
   nodes part by up to 0.13 mV before the first REF edge (the pump's
   cyclic state, read 1 ns before an edge, idles 110 ns), open.
19. In that run and in `.ci/run` on a clean clone of fff1138 the ff
   settling run's operating point failed (dynamic and true gmin stepping
   and source stepping) and ngspice started from its own, VCTRL at 0.18 V
   against the 0.945 V preset: settle_locked 0, loop locked 0 at ff. Cause:
   the bias block's resistors at w 1.41 um (by hand in /tmp, the ff deck of
   that CI with ngbehavior=hsa: the old bias converges, the new one does
   not; the filter's R2 width makes no difference). A `.nodeset` of the
   filter resistors' inner nodes, tried first, was tested without the
   project's ngspice settings and does nothing with them; it was taken out.
   Fix: `.option rshunt=1e12` in benches/loop_settle.sp (1 TOhm from every
   node to ground, under 2 pA): the ff operating point converges by dynamic
   gmin stepping (the same by-hand deck; gmin 1e-11 also converged).
20. The run's drift, attempt 6 (by hand, `signoff sim signoff/climb.toml
   loop --corner C`, extracted VCO): the filter held at its preset by
   switches until 1 ns before the first REF edge, so that the idle pump
   could not move it: 22.6 / 19.6 / 12.6 ps (tt / ss / ff). The first REF
   edge still gave 1.3-1.9 fC where its error's charge is 0.44-0.5 fC:
   left idle for the 110 ns to that edge, the pump was not in its cyclic
   state. Kept, with attempts 7 and 8.
21. Attempt 7: the pump's inner nodes held the same way at the settling
   run's state 1 ns before an edge. The first edge's charge then follows
   the error (0.44-0.73 fC); drift 15.9 / 8.0 / 13.3 ps. Held too, the
   static inverters of EN and the trim bits stalled the ff start
   (timestep too small at 12.5 fs); they are left free. Left: each pulse
   lifts IN by about 0.29 mV and the pump's tail draws IN below top1 by
   the next edge, which a start at rest lacks.
22. Attempt 8: the filter starts at the settling run's state at the pump's
   instant, top1 and IN and VCTRL by their gaps to top1 there (IN -101 to
   -163 uV, VCTRL -27 to -40 uV); the frequency passes hold all three at
   top1, VCTRL's mean over a cycle. Drift 10.5 / 1.2 / 1.9 ps at N 32 and
   2.8 / 1.7 / 2.3 ps at N 16, every run locked, agreement 0.44-1.17 %.
   Left: tt N 32, 0.5 ps over the aim; there run A's error falls about
   2.5 ps a cycle faster than its step response over the first cycles.
   The divider released at 80 ns in place of 50 ns gave 10.6 ps there:
   not the ring's start.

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
8. A tracking step switched a whole bank unit at once: up to 4.5% of the
   VCO's frequency in one edge, a peak PFD error of 119 deg at the least
   bandwidth against the 96 deg target (F2). Fix: the one line that
   differs between the two bands is dithered by a first-order sigma-delta
   over 64 reference cycles, a ramp of 2.56 us (doc/notes/logic.md,
   section 8).
9. Bench: the dither's unit check read every transition one cycle late (22
   failures). Cause: the bench held the step request over the edge
   that started the transition and began sampling at the edge after. Fix:
   sampling starts at the edge that takes the request.
10. Bench: the reset test's drift made no tracking step (its band stayed
    put), so the test never reached the dither's states. Cause: a 10% drift
    at N = 16 kept VCTRL inside the window. Fix: a 25% drift, three steps,
    and the case fails if the band does not move.
11. Bench: the window-exit check read 9663 cycles in place of 33. Cause:
    the mark of the first flag sample was cleared when the state left
    ACQUIRE. Fix: the mark holds until the next entry into ACQUIRE.
12. Bench: the fb-stopped check read ABOVE after SEARCH had precharged
    VCTRL back to Vmid. Fix: the exit is compared with the cycle of the
    first flag.
13. After a one-step NDIV write, a window exit made one band step and a
    second exit in the same ACQUIRE searched. The loop model's staircase
    on the tt fit still searched three times in 64 writes (N 24 -> 25 at
    -40 and 125 C, N 17 -> 16 at -40 C): one band step left the lock point
    outside the window or inside the comparator's hysteresis. Fix: every
    exit in an ACQUIRE entered by a one-step write makes a dithered band
    step, until band 0 or 31; no SEARCH in the staircase.
14. Bench: the directed bench's ramp check read a band step after a
    one-step write as a step slower with no line moving. Cause: it took
    the direction from the ring's comparator, and the forced ABOVE had
    ended before the transition began. Fix: the direction of a band step
    in ACQUIRE comes from the step itself; the step count includes them.

## model
1. A band change applied together with EN set a band-step decay from the
   reset band 16, so the ring began at band 16's frequency. Fix: a step
   only when EN was already high; the free-run test checks the ring's
   first frequency.
2. The Verilated logic's outputs read 0 before the first edges. Cause:
   rst_n low from the first evaluation gives no falling edge, so the
   asynchronous resets never acted. Fix: rst_n high, then low, and one
   clock cycle in reset before time zero.
3. The first linear-kick test read 56% of the kick. Cause: the test looked
   for the peak from 1 us after the band step, past it. Fix: from the step.
4. The comparators watched VCTRL, the circuit's wcomp watches IN (the pump's
   node, C2). A one-step write's pump pulse lifts IN by about 51 mV for
   about 50 ns and VCTRL by a third of that, so a lock point inside the
   hysteresis tripped ABOVE in the circuit and not in the model (review
   G4). Fix: the model's comparators watch node A (IN), as the circuit.

## model fit (benches/model.sh)
1. Pump table by DC sweeps: Newton failed at nearly every point and fell
   back on gmin stepping (1.4-1.9 s a code). Cause: the off stacks' nodes
   float, held by leakage alone. Fix: a slow staircase in one transient
   (benches/model_pump.sp), each point held 2 us and read at its end.
2. Comparator thresholds by DC sweeps: the output jumped between its two
   states inside the hysteresis band from point to point. Cause: both
   states are DC solutions there. Fix: the thresholds are the ladder's
   taps that each comparator compares against; the delay is read on a
   20 mV/us ramp through them.
3. Pump temperatures read 27 C. Cause: `reset` after `option temp` brings
   back the netlist's temperature. Fix: no reset after `option temp`.
4. IRP at Vmid and VH read below VL. Cause: the offset source in series
   with VCTRL subtracts. Fix: its sign.
5. The 45-point grid read band 16 at VL 0.5 % over its own cycles (tt
   -40 C, 431.8 MHz against 429.3-429.9). Cause: `meas freq` takes the
   phase at the window's end inside the cycle that straddles it, and the
   band stepped at that end. Fix: each read window ends 1.3 cycles before
   the next step.
6. A grid that started each level at band 0 read up to 3.3 % high at
   band 0 (tt 125 C, Vmid: 1030 MHz at 28 ns, still falling). Cause: from
   an operating point every off plate is lifted by the first swings and
   leaks down at about 4 mV/ns. Fix: start at band 31, where no plate is
   off (not yet rerun).
7. Band 0 after 16 units switched off at once read +0.7 % after 8 ns (tt
   -40 C, VL, 800 MHz and falling). Cause: the plates start at VSS and
   need more than the few cycles they take for one unit. Fix: 12 ns after
   a band step (not yet rerun).
8. The pump table with two IR levels and 1 / 1.5 us holds differs from the
   2 us table by up to 5.3 % at the same points (tt). Cause: an IR step
   settles with vbn's 7.2 pF, and an OUT step kicks vbp through the
   sources' gate-drain capacitance; neither hold is settled. Open: a DC
   point at one code decides the hold.
9. Source stepping for the grid's operating points (`gminsteps=0`) took
   986 Newton iterations against 1514 at tt, -40 C, but failed at ss,
   42.5 C, VH and at 125 C, where ngspice fell back to its transient
   operating point: the run had used about 600 s of CPU by its seventh
   transient (274 s for all nine before). Fix: gmin stepping kept; the
   separate operating points are gone instead (IRP read at each
   transient's first point).
10. The VCO grid could not be brought to 55 % of its CPU with its
   frequencies within 0.05 %. Cause: every read window sits on a
   settling tail (0.05-0.2 % a cycle), and ngspice keeps one step limit a
   transient, so band 0's limit paces the start and band 31 too. Fix: no
   separate operating points, two vectors saved, and, judged by the
   model's rows (within 2 %), 25 steps a cycle, 24 / 10 ns settles and
   two temperatures at ss and ff (doc/notes/model-fit.md, section 2.6).
11. Bench loop's one-band fit: `loopsim --fit DIR agree` stopped with
   "vco.csv: the grid needs bands 0 and 31" (tt, build/run/lfit-loop-tt).
   Cause: the fit directory's check (model/fit.cpp) takes only the
   contract's bands, and LoopSim's constructor reads IRP at Vmid from band
   16. The tt, ss and ff runs were made with both taking it. The one-band
   fit was not adopted (loop 9), and the change was withdrawn.
12. Bench loop's grid at ss failed its VH read: the record ended 40 fs
   before the read window (46.37090 against 46.37094 ns). Cause: the
   deck's `$&` gives the stop to `tran` with six digits. Fix in that
   attempt: the stop 0.1 ns past the window (withdrawn with it, loop 9).
13. Bench loop on its one-band fit needed a second frequency pass at tt
   (band 6 from the guide, the ring 0.21 % over the fitted lock point,
   0.07 % at band 7) and at ss (band 0, 0.23 % under, 0.08 % on the gain
   run's points), retuned the filter by 2.0 and 3.1 mV against 0.65 and
   1.1 mV, and its phase error ran to -42.6 and -50.1 ps in ten cycles
   (agreement 195 and 190 % against 84 and 110 %; at ss the spur's
   stretch left the lock criterion by 0.02 ps). Cause: not traced. At ss
   the grid's deck reads Vmid 0.15 % over vco.sh's (VCTRL behind 500 Ohm
   against 50 kOhm); at tt band 6 locks 52 mV under Vmid, where the
   three-point curve interpolates further. Not adopted (loop 9).

## logic bench (build/bin/logic_bench)
1. The first ramp made no band step: its lock point was chosen 60 mV inside
   the window and the prediction tested VH, not ABOVE's threshold, so the
   hot lock point sat under the comparator. Fix: one-step changes until
   30 mV inside, a prediction 20 mV past the tripping threshold, and the
   check fails when no step is due.
2. The first target beyond every band scaled the ring by 0.5 and 2; the
   model's ring reaches past VL..VH towards the rails, so the loop locked
   there after cal_err. Fix: the window cases accept a lock after cal_err
   and check that calibration stops; a third case keeps the strict check.
3. The phase sweep printed the same PFD error for every phase: it paired a
   REF edge with the feedback edge before the placed one. Fix: the pair
   whose feedback edge is the placed one.
4. The first planted fault (the comparison turned round) stopped the reset
   test. Fix: an off-by-one in the comparison, which the reset test
   survives, and a search check at every N and both temperature ends.
5. PFD offset read -24 ps at tt against +3.5 ps of benches/pfd.sh. Cause:
   the charge was read over cycles 1 and 2, which still carry +0.5 fC a
   cycle of the pump's start from its operating point. Fix: 210 ns runs,
   charge over cycles 3 and 4 (+1.6 ps; steps up to 100 ps, 15 s of CPU).
6. Tracking blanking of 64 cycles: the comparator delay and the
   synchroniser kept BELOW visible past the blanking's end, so the logic
   bench's ramp_cooling_24 stepped the band twice, 70 cycles apart, on the
   tt fit. Fix: blanking of 192 cycles, from the measured settling plus the
   comparator delay (doc/notes/logic.md, section 7.1).
7. The one-step change's check asked for SEARCH when the new lock point
   lay outside the window. With the band step after a one-step write
   (doc/notes/logic.md, section 3.4) that is now wrong. Fix: the check asks
   for ACQUIRE with no SEARCH and a band moved the right way; the
   staircase cases check it over 32 writes at each end of the range.

## crossings (make crossings)
1. The vco bench stopped at ff devices with res and cap high: its first
   point's run was sized from a guide that the ring there reaches only at
   0.57-0.72, so 1.72 cycles were read where 2 are asked. Fix: the first
   point's margin 0.5 of the guide (benches/vco.sh); rerun: f_low 179.6,
   f_high 1265.0 MHz.
2. The planted duty-reference fault was not caught at ss: the duty loop,
   started at the nominal balance, was still moving in the window (34.2%
   then 34.4%), so the bench stopped with no figure. Fix: a duty still
   moving runs once more at the same point, started from the run's own
   loop level, and fails only if still moving then; the fault is a
   reference 0.43 VDD (lower resistor 80 um): tt 43.4%, ss 43.3%, ff 44.0%.
3. The duty bench stopped at ff-hot after the VCO's current chain changed:
   its ff point (band 18 at 0.50 VDD, from ff -40 C 1.89 V) gave one edge
   in the frequency probe. Fix: a first point for ff-hot in
   benches/crossings.sh (band 12, 0.464 VDD): 800.1 MHz, duty 50.2%.

## layout, bank block (layout/vco_bank.tcl, Magic full rules, netgen)
1. Magic's full DRC flagged two rules on the first build. The well enclosed
   the VDD rail's n-tap by less than 0.18 um at the east end (diff/tap.10),
   because it stopped 0.5 um short of the rail's end, and the met3 on the
   vbp via2 was no taller than the via (met3.4). Fix: every tap strip ends
   1 um inside its rail, the well 0.5 um inside the outline, and the vbp
   met3 is 0.34 um high; 0 errors, hierarchical and flattened.
2. Neighbouring ring nodes coupled 1.39 fF (na to nb) and 1.26 fF (nb to
   nc) in the first extraction. Cause: each 0.9 um trunk overhung its top
   plates' edge and ran 155 um parallel to the next row's. Fix: a 0.4 um
   trunk inside the top plates' edge and 0.5 um risers: 0.11 and 0.41 fF.
3. The extraction listed the plate-bias replica XMKd as 120 devices of
   w 1 (four a column), 120 of the drawn VCO's 793 instances, and
   every bench on the extraction pays ngspice's CPU by the instance. Fix:
   30 devices of w 4 (one a column, turned), schematic w=4 m=30, still 120
   um and inside the switches' 0.88-5.5 um: 703 instances; DRC 0, LVS match.

## layout (layout/vco.tcl, the VCO's top cell)
1. The first extraction left one source strip of XMIRP open. Cause: a via1
   centred off the 5 nm grid was drawn 0.255 um tall, and Magic writes no
   cut into a via1 under 0.26 um. Fix: every via and track is drawn about a
   centre on the grid with exact half-sizes (crect); match.
2. Metal1 spacing (met1.2, 752 places) on the first DRC. Cause: the via1
   pads on the gate straps came 0.115 um from the source and drain strips,
   whose metal1 reaches the diffusion's edge. Fix: the vias sit on the
   strap itself (0.26 um tall, 0.33 um or longer); 0 errors.
3. MIM spacing (capm.11, capm.2b_a) at the column-top MIMs, then wide-metal
   spacing (m3.3cd) and capm.11 again at the node MIMs. Cause: tracks ended
   1.0 um from a plate; a VSS track carried into a bottom plate became wide
   metal beside its 0.36 um neighbour, and the bridge's own edges lay within
   1.34 um of the cap. Fix: 2.0 um from every plate to unrelated metal3;
   bottom plates reach VSS on their own metal4 strips.
4. A reordering of the ring tracks left two node MIMs' bottom plates open,
   and a reach run on that unchecked extraction reported a singular matrix
   and 604 MHz at ss -40 C. Fix: the plates on metal4 to VSS; every
   simulated extraction is a matching one (signoff extract first).
5. The V-to-I settled at ss -40 C with x at 0.971 V against VCTRL 1.163 V
   (fa 0.60 V, its input pair in triode, the cascodes off): reach 658-701
   MHz. Cause: XMC1/2, XMB0, XMB1 and XMB2 were fingered at half their
   schematic width, which moved vcas from 0.265 to 0.248 V and fa down;
   the schematic with those widths does the same, each change alone does
   not (a margin of the folding cascode at that corner). Fix: those
   devices drawn as the schematic's single fingers; x = VCTRL again.
6. Once the bank block was sourced, the node MIMs' VSS row ran from x 7 um
   and shorted the ring nodes to VSS. Cause: the bank block's namespace
   code set the global xv (Tcl resolves `set xv` in `namespace eval` to an
   existing global). Fix: the bank block is drawn before any global of
   layout/vco.tcl exists.
7. reach_high missed at ss 125 C on the extraction: 678 MHz on the first
   full cell (against 1035.7 MHz on the schematic). Causes, by the runs of
   `signoff sim signoff/vco.toml reach --corner ss`: metal2 rows across
   whole columns, ring nodes run down through the channel to the bank's top
   edge (about 85 um of track and 45 um of jog a node), tracks side by side
   with their neighbours, and the bank's unit plates (VCO layout: design
   notes, section 4: 17 % of the frequency). Fixes, in turn: rows cut to
   each device's span (720 MHz), the V-to-I at its schematic widths (719),
   the bank turned beside the ring with the node rows straight into its
   pins (752), one-sided gate pads and merged wells (761), contacts on the
   middle of the ring strips (768), the bank block's final version (772),
   an empty slot beside each ring track (787), the inverter pair adjacent
   (789), the ring tracks on the bank's side (792), the MIM gap narrowed
   (793), one-sided pads on single fingers (796), the ring's N inverter in
   4 x 8 um (804) and P inverter in 4 x 12 um (814), the inverters'
   contacts back to 60 % (810). Met at all six points, 1.2 % over at ss
   125 C.

## layout, bias
1. Magic's full rules flagged metal3 spacing (met3.2 and met3.3d, 221
   places each) and MIM to metal3 spacing (capm.11, 109), the KLayout deck
   m3.3cd once, when the tap filter MIM XCf moved from the ladder's column
   onto the OTA's. Cause: a MIM is drawn from its top plate's track, which was the
   column's last, so the 20 um plate ran 2.1 um past the column's edge,
   0.2 um from the Miller MIM XCc beside it. Fix: each MIM's two plate
   tracks are its column's first, which keeps the plate inside the column;
   0 errors (`signoff run -j 2 signoff/vco.toml --only drc,lvs,pex`).
2. A Magic DRC run by hand on that layout reported 0 errors. Cause: the
   script read bias.gds from the wrong folder, and Magic checked the empty
   new cell it made in its place, with no error. Fix: the check prints the
   cell's outline before it counts, and was trusted only once it caught
   the errors of failure 1 on that layout.
3. The bias block's Rs, R_R and Rz (and the filter's R2) were set at w =
   1 um, which is not one of the kit's drawn widths for res_high_po (0.35,
   0.69, 1.41, 2.85, 5.73 um); the first bias layout drew them from a copy
   of the 1.41 generator's drawing at w 1, which neither DRC deck flags.
   Cause: the widths were chosen in the schematic for matching R_R's
   width, before any resistor was drawn. Fix: all at w 1.41 um, lengths
   for the same resistance at tt 27 C (Rs 17.37, R_R 42.19, Rz 127.38 um;
   R2 from the filter's formula, about 40 um), drawn by the kit's 1.41
   generator; the bias bench's currents within 0.72 % of before at the six
   corner-temperature points (schematic, build/run/bias-w141-*).

## bring-up
1. The unreachable case on a 50 MHz reference (N 32, 1.6 GHz) locked. Cause:
   band 0 reaches 1.86 GHz with VCTRL at the supply (tt fit, 27 C), and
   after the second failed ACQUIRE the sequencer's lock detector keeps
   running, so STATUS read LOCKED with cal_err set. The routines, which test
   cal_err first, still returned cal_err; the planted bug that reads cal_err
   on the wrong bit returned ok, not the timeout its test expected. Fix: a
   100 MHz reference (3.2 GHz), and the case checks the target 5% past
   band 0 at VDD, not at VH, before it runs (Notes: bring-up routines,
   section 10).
2. climb_power_down after that case returned cal_err in OFF. Cause: the
   W1C flag outlives the run, and the poll tests cal_err before the state.
   Fix: power-down writes STATUS 0x70 with enable clear, as OFF sets no flag.
3. A ramp's watch ran 21 calls of 2500 reads where 20 cover 2 ms. Cause:
   the loop compared the model's time with the ramp's end, which the 20th
   call reached a rounding short. Fix: a count of calls.

## flow
1. The asynchronous inputs (rst_n, above, below) carried only a max delay
   from the port and no input delay, so OpenSTA started no path at them:
   three inputs without a delay and the synchronisers' two first stages
   unconstrained, while every figure of the first run passed. Fix: an input
   delay of 0 on refclk with the max delay ignoring clock latency, and the
   script fails when check_setup finds anything.
2. The report script's first form wrote its path reports through
   `sta::with_output_to_variable` with the wrong arguments: the files held
   only "invalid command name" and nothing failed. Fix: the reports go
   through `sta::redirect_file_begin`, and the check_setup count parsed
   from its file must be zero.
3. The first floorplan (40 % utilisation, density 0.60) left a quarter of
   the core empty: die 252.8 um square. Fix: 55 % and 0.65, die 216.7 um
   square, slacks within 0.03 ns and no violation.

## extraction (benches on the drawn VCO)
1. Duty bench, first run on the extraction at tt: `meas freq` found one
   rising edge in the probe. Cause: the schematic's start (band 9) runs the
   extracted ring at 630 MHz, and the 2.5 ns probe held two cycles only at
   800 MHz. Fix: without the extraction's own tables, the band and level
   come from the extraction's guide (band 0, 0.516 VDD at tt) and the probe
   is 4 ns; then the extraction's tables (benches/duty_ext.sh, from
   `bash benches/duty.sh tables`).
2. Model bench, PFD run on the extraction: `@m.xirp.xmirp` not found.
   Cause: model_pfd.sp and pfd.sp read the pump reference by the device
   name that irp_feed.sh copied from the schematic; the extraction's copy
   has renumbered fingers. Fix: irp_feed.sh puts the copy's drain on a
   sensing source `Virp`; the decks read `i(v.xirp.virp)`.
3. Loop bench on the extraction at tt: vco_irp.sp divided by a summed
   current of zero. Cause: the sum of the N diode's eight fingers counted
   the four drawn with drain and source swapped negative, taken for
   terminal currents; ngspice's `id` is the channel's, the same for either
   orientation (checked on one NMOS drawn both ways: 66.95 uA each). Fix:
   `vco_id_sum` adds every finger.
4. The duty tables' generator, on its second corner, kept the first
   corner's state table by its first line only (grep), and the file no
   longer parsed. Cause: a state table runs over continuation lines. Fix:
   the kept corners are read by sourcing the file and written again whole.
5. The guide's ratio on layout D at ss came out NaN. Cause: band 31 runs
   0.7-0.9 % above the schematic's guide there (ratio 1.009) while band 0
   runs below it, and the form 1 / (1 + k q^b) then takes a root of a
   negative number. Fix: with the two ratios either side of 1, the ratio
   is taken straight in band between them; found before a run used it.
6. The ISF run from the run-in's state (benches/jitter.sh) aborted at its
   start: "KLU mode cannot create a new element ... for .ic". Cause: the
   state set `.ic` on every node, among them the bench's spare supply
   `vdl`, held by its source alone, which has no diagonal element in the
   matrix. Fix: nodes that the bench's own sources set to ground (vdd,
   vdl, vcs, lvc, the band lines' t1s..t31s) are left out of the state.
7. CI read 200.7 and 224.6 CPU-minutes of simulation and 47-58 minutes
   (`.ci/run` on clean clones of 506de29 and f860f1a, 8 cores). Cause:
   load. Six benches of signoff/climb.toml and two of signoff/vco.toml ran
   at once, each with up to four ngspice runs side by side, so up to
   twenty runs shared eight cores; the loop bench at tt read 692 CPU-s
   beside one other bench against about 2180 a corner there. Fix: each
   ngspice run holds one of the machine's cores (benches/run's slots).
8. The first CI run with the slots ran one ngspice run at a time: the
   slots' count came from nproc, which reads signoff's OMP_NUM_THREADS=1
   as one core. Fix: the count is nproc with OMP_NUM_THREADS and
   OMP_THREAD_LIMIT unset; that run was stopped after 3 minutes.
