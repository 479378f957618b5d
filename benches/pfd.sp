pfd bench: reset width, UP/UPB alignment and (UP - DN) on-time against phase error, loaded by the pump
* REF and FB: 25 MHz square waves, 100 ps edges, through 500 Ohm source
* resistances. FB lags REF by the phase error ph (ps): positive ph means REF
* leads and UP is the longer pulse. The PFD drives the real pump (cp at trim
* 15, 50 uA nominal, IR from the real bias), its OUT on 100 pF
* starting at Vmid.
* For each ph in -1000, -100, -20, -5, 0, 5, 20, 100, 1000 ps: 5 reference
* cycles; the waveform file pfd_<ph> (no extension) is written for
* build/bin/meas (benches/pfd.sh reads the edges from 45 ns on: 4 cycles).
* ngspice also prints the pump's net charge per cycle for each ph (design
* aid: 100 pF times OUT's change over the last 3 cycles, tails included).

.param ph=0
Vdd vdd 0 {vdd}
Vr r0 0 pulse(0 {vdd} 10n 100p 100p 19.9n 40n)
Rr r0 ref 500
Vf f0 0 pulse(0 {vdd} {10n+ph*1e-12} 100p 100p 19.9n 40n)
Rf f0 fb 500
Xp vdd 0 ref fb up upb dn dnb pfd
* start both flip-flops idle (Y high, X armed): a PFD powers up in either
* state, and a flop set at t = 0 would read a 1 ns lag as a 39 ns lead
.ic v(xp.uy)={vdd} v(xp.dy)={vdd} v(xp.ux)={vdd} v(xp.dx)={vdd}

* the pump and its bias
Xb vdd 0 vdd ib1 ib2 ib3 irc irv bias
XLb1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLb3 ib3 ib3 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLv irv irv 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Vt0 t0 0 {vdd}
Vt1 t1 0 {vdd}
Vt2 t2 0 {vdd}
Vt3 t3 0 {vdd}
Vt4 t4 0 0
Xc vdd 0 vdd up upb dn dnb t0 t1 t2 t3 t4 irc out cp
* OUT on 100 pF (initial Vmid through 10 GOhm): the net charge per cycle is
* 100 pF times the voltage step, the simulator's own charge bookkeeping
Cout out 0 100p
Rout out vmid 10g
Vmid vmid 0 {0.5*vdd}
.ic v(out)={0.5*vdd}

.option method=gear
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
foreach p -1000 -100 -20 -5 0 5 20 100 1000
  alterparam ph=$p
  reset
  tran 20p 210n
  meas tran va find v(out) at=89n
  meas tran vb find v(out) at=209n
  let qc = (vb - va) * 100e-12 / 3 * 1e15
  echo "QNET ph_ps $p q_fc_per_cycle $&qc"
  wrdata pfd_$p v(ref) v(fb) v(up) v(upb) v(dn) v(dnb) v(out)
end
.endc
.end
