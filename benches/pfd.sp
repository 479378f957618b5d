pfd bench: PFD into the pump at trim 15, IR from the VCO's IRP at Vmid
* ----------------------------------------------------------------------------
* pfd.sp  PFD into the pump against phase error
* ----------------------------------------------------------------------------
* pfd_params.spice, written by benches/pfd.sh: ips
.include pfd_params.spice
.param ph=0
Vdd vdd 0 {vdd}

* REF and FB, 25 MHz, FB late by ph ps
Vr r0 0 pulse(0 {vdd} 10n 100p 100p 19.9n 40n)
Rr r0 ref 500
Cw_ref ref 0 15f $ 100 um
Vf f0 0 pulse(0 {vdd} {10n+ph*1e-12} 100p 100p 19.9n 40n)
Rf f0 fb 500
Cw_fb fb 0 15f $ 100 um

Xp vdd 0 ref fb up upb dn dnb pfd
Cw_up up 0 5f $ 30 um
Cw_upb upb 0 5f $ 30 um
Cw_dn dn 0 5f $ 30 um
Cw_dnb dnb 0 5f $ 30 um
* both flip-flops idle at t = 0
.ic v(xp.uy)={vdd} v(xp.dy)={vdd} v(xp.ux)={vdd} v(xp.dx)={vdd}

* the VCO's IRP at Vmid
Ips ps 0 {ips} $ six IRP units, as MNc3 sinks them
.include irp_feed.spice
Xirp vdd ps irp irp_feed $ the VCO's diode, one unit out: I_sum / 48
Cw_irp irp 0 23f $ 150 um

* pump at trim 15
Vt0 t0 0 {vdd}
Vt1 t1 0 {vdd}
Vt2 t2 0 {vdd}
Vt3 t3 0 {vdd}
Vt4 t4 0 0
Xc vdd 0 vdd up upb dn dnb t0 t1 t2 t3 t4 irp out cp
Cw_cp out 0 8f $ 50 um
* OUT on 100 pF from Vmid
Cout out 0 100p
Rout out vmid 10g
Vmid vmid 0 {0.5*vdd}
.ic v(out)={0.5*vdd}

.option method=gear
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
op
let ipump = abs(i(v.xirp.virp))
let vpin = v(irp)
echo "irp_a = $&ipump"
echo "v_ir_v = $&vpin"
destroy all
foreach p -1000 -100 -20 -5 0 5 20 100 1000
  alterparam ph=$p
  reset
  tran 20p 210n
  wrdata pfd_$p v(ref) v(fb) v(up) v(upb) v(dn) v(dnb) v(out)
end
.endc
.end
