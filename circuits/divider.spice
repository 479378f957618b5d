* divider: the pulse-swallow feedback divider, N = 4 P + S (a level above the
* leaf blocks presc45, pcount and scount, which it instantiates by name).
* Ports: VDD VSS CLK RSTB P0 P1 P2 P3 S0 S1 FB
*   CLK  the VCO's divider tap OSC_D.   RSTB low holds the counters.
*   P3..P0 = N >> 2 (4..8), S1 S0 = N & 3; both read only at terminal count.
*   FB   pcount's TC: rises once every N CLK periods, high for one POUT period
*        (4 or 5 CLK periods).
.subckt divider VDD VSS CLK RSTB P0 P1 P2 P3 S0 S1 FB
Xpre VDD VSS CLK MC POUT presc45
Xpc VDD VSS POUT P0 P1 P2 P3 RSTB FB pcount
Xsc VDD VSS POUT S0 S1 FB RSTB MC scount
* estimated wire loads between the three blocks
CwPOUT POUT VSS 9f $ prescaler to both counters, ~60 um at 0.15 fF/um
CwMC MC VSS 9f $ scount to prescaler, ~60 um
CwTC FB VSS 6f $ pcount to scount, ~40 um (the route to the PFD is the level above's)
.ends divider
