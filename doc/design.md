# climb-tile: design rules for the parts not built yet

The control logic (rtl/), the loop model (model/), the drawn VCO (layout/) and
the bring-up routines (fw/) are not written yet; they stand in
signoff/pending. These are the rules that they must keep, from the
architecture and from the project's own review (doc/review.md). Each rule
names the finding that it answers.

## Start-up sequencer (seq)
- OFF, BIAS, VCO_ON, SEARCH, GAIN (power-up or on request), ACQUIRE, LOCKED,
  LOST.
- VCO_ON holds until the ring's filtered fixed current has settled within
  0.2% at its slowest corner, before the first search trial counts (second
  review, case 1). The wait is a count of reference cycles set from the
  VCO's measured start-up from EN (benches/vco_start.sp when it lands), with
  margin for the slow corner; the model takes the same settling.
- ACQUIRE times out after at least 512 reference cycles: worst-case settling
  (about 100 cycles) plus four clean lock windows of 64 with room for one
  failed window (second review, case 3). One recalibration, then cal_err.
- NDIV outside 16..32 is refused with cal_err (R11).

## Gain measurement and trim (bandcal)
- Binary search at Vmid with W = 32; gain at VL and VH with W = 256;
  trim = round(K / dC) - 1, clamped to 0..31 (R2).
- K is the count that sets the loop's bandwidth: about 16 x 56 = 896 for
  trim 15 at the typical corner. An 8-bit K register (the architecture's
  register list) can't hold it: K is 10 bits, or the register holds K / 4.
  (Own finding O1.)
- The trim is kept from the last GAIN run; a temperature change after it
  moves the loop gain. The bandwidth and margin sweep runs with trim taken at
  the opposite temperature end and the lock point at each window edge
  (second review, case 2); the VCO's gain drift over temperature is designed
  so that 0.8-1.6 MHz holds there, or GAIN reruns on a band step.

## Divider program (regs to pcount, scount)
- P and S are launched together from registers clocked on the reference's
  falling edge, half a reference period from the locked reload edge; the
  counters sample P and S only at their terminal count (second review,
  case 4). The divider's ports: P and S must be stable from 2 ns before to
  2 ns after the reload at terminal count.

## Lock detector (lockdet, fbcount)
- fb-domain Gray counter, reset asserted asynchronously and released in step
  with fb (R12); sampled on the reference's falling edge (R10); locked after
  4 windows of 64 with no change, lost on a change of 2 or more.
