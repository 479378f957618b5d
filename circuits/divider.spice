* ----------------------------------------------------------------------------
* divider.spice  Pulse-swallow feedback divider, N = 4P + S
* ----------------------------------------------------------------------------
* CLK: the VCO's divider tap OSC_D
* RSTB low: counters held
* P3..P0: P = N >> 2 (4..8), read at terminal count
* S1 S0: S = N & 3, read at terminal count
* FB: pcount's TC, once every N CLK periods, one POUT period wide
* Blocks and timing: doc/notes/divider.md, How it works.
.subckt divider VDD VSS CLK RSTB P0 P1 P2 P3 S0 S1 FB
Xpre VDD VSS CLK MC POUT presc45
Xpc VDD VSS POUT P0 P1 P2 P3 RSTB FB pcount
Xsc VDD VSS POUT S0 S1 FB RSTB MC scount
* estimated wire loads between the three blocks
CwPOUT POUT VSS 9f $ prescaler to both counters, ~60 um at 0.15 fF/um
CwMC MC VSS 9f $ scount to prescaler, ~60 um
CwTC FB VSS 6f $ pcount to scount, ~40 um (the route to the PFD is the level above's)
.ends divider
