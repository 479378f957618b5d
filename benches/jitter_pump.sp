jitter pump bench: the pump's output current noise with UP and DN on
* ----------------------------------------------------------------------------
* jitter_pump.sp  Pump noise at the logic's trim and the lock point
* ----------------------------------------------------------------------------
* jitter_pump_params.spice (benches/jitter.sh): isum (12 IRP at the lock
* point), vout (VCTRL there), the trim lines Vt0..Vt4
.include jitter_pump_params.spice
Vdd vdd 0 {vdd}
* the VCO's IRP stage fed with half the sum, as MF2 and MNc3 sink it
Isum ps 0 {isum/2}
.include irp_feed.spice
Xirp vdd ps irp irp_feed $ the VCO's diode, one unit out: I_sum / 12
Cw_irp irp 0 23f $ 150 um
* UP and DN on together, as in the reset overlap at lock
Xc vdd 0 vdd vdd 0 vdd 0 t0 t1 t2 t3 t4 irp out cp
Cw_cp out 0 8f $ 50 um
* OUT held at the lock point through a 1 Ohm noiseless sense
Vo ho 0 dc {vout} ac 1
Ro ho out 1 noisy=0
.option sparse
.control
set wr_singlescale
set wr_vecnames
set numdgt=10
op
let iout = i(vo)
echo "pump_net_a = $&iout"
noise v(ho,out) vo dec 10 1e4 2e7 1
setplot noise1
wrdata pump all
rusage all
.endc
.end
