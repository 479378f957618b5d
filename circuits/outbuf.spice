* outbuf: tapered inverter chain from the VCO's tap OSC_O (full-swing CMOS)
* into the 1 pF tile clock net, 400-800 MHz.
*
* Four stages, so OUT follows IN, each ~3.4x the one before, the last
* into ~4x: input ~4 fF (on the ring's tap) -> 1 pF: 1000 / 4 ~ 3.4^3 x 4.
* P/N = 2.4 in every stage: at tt a kit inverter's rise is ~10 ps slower
* than its fall at this ratio (equal only past 3.2, at 30% more input and
* switched capacitance); with the same ratio everywhere, each stage's skew
* is undone by the next one's, as the rising and falling edges take turns.
* The last stage: N 40 um, P 104 um (P/N 2.6: its load is the fixed 1 pF,
* not a next stage, and at 2.4 its slower rise cut the duty by 0.6% at tt;
* at 2.6 the bench reads 49.9%). 10-90% edges ~110-130 ps into 1 pF at tt,
* so that a 625 ps half period at 800 MHz is whole at ss too.
* Power at 800 MHz: (1 pF + ~0.35 pF of the chain) x VDD^2 x f ~ 3.5 mW,
* plus crowbar current (budget 8 mW).
.subckt outbuf VDD VSS IN OUT
* stage 1: N 1 / P 2.4 um: ~4 fF on the ring's tap. Not smaller: the kit's
* mismatch grows fast under 1 um (Vth sigma ~40 mV at 0.5 um), and a first
* stage of N 0.5 um moved the duty by +-1% (sigma 0.65%) over 20 samples.
XN1 n1 IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1 n1 IN VDD VDD sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
* stage 2: N 3.4 / P 8.2 um (x3.4)
XN2 n2 n1 VSS VSS sky130_fd_pr__nfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38
XP2 n2 n1 VDD VDD sky130_fd_pr__pfet_01v8 w=8.2 l=0.15 ad=2.378 as=2.378 pd=16.98 ps=16.98
* stage 3: N 11.6 / P 28 um (x3.4), two fingers each (m and mult: the
* kit scales its mismatch by the whole area)
XN3 n3 n2 VSS VSS sky130_fd_pr__nfet_01v8 w=5.8 l=0.15 m=2 mult=2 ad=1.682 as=1.682 pd=12.18 ps=12.18
XP3 n3 n2 VDD VDD sky130_fd_pr__pfet_01v8 w=14 l=0.15 m=2 mult=2 ad=4.06 as=4.06 pd=28.58 ps=28.58
* stage 4: N 40 / P 104 um (x3.4), eight fingers each
XN4 OUT n3 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=8 mult=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
XP4 OUT n3 VDD VDD sky130_fd_pr__pfet_01v8 w=13 l=0.15 m=8 mult=8 ad=3.77 as=3.77 pd=26.58 ps=26.58
* routes between stages (~15, 20, 40 um; 0.15 fF/um) and from the last
* stage's drains to the pin (~30 um, wide metal)
Cw1 n1 VSS 2f
Cw2 n2 VSS 3f
Cw3 n3 VSS 6f
Cw4 OUT VSS 5f
.ends outbuf
