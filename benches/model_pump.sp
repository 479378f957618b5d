model pump bench: every code up and down, IR and OUT stepped, read at rest
* ----------------------------------------------------------------------------
* model_pump.sp  Pump current against code, IR and OUT
* ----------------------------------------------------------------------------
* model_pump_steps.spice (benches/model.sh): the PWL of OUT, I_sum and T0..T4
.include model_pump_steps.spice
Vdd vdd 0 {vdd}
* IR feed: the VCO's kind of source, a 1:12 lvt mirror per leg (benches/cp.sp)
XMS vs vs vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.04 l=0.7 ad=1.46 as=1.46 pd=10.6 ps=10.6
.subckt model_pump_leg vdd vs vo up upb dn dnb t0 t1 t2 t3 t4
XMO irp vs vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.7 ad=0.12 as=0.12 pd=1.42 ps=1.42
Cwirp irp 0 23f $ IRP route, 150 um
Vir irp ir 0
Xcp vdd 0 vdd up upb dn dnb t0 t1 t2 t3 t4 ir out cp
Vo vo out 0
.ends model_pump_leg
* up leg: UP held on; down leg: DN held on
Xu vdd vs vo vdd 0 0 vdd t0 t1 t2 t3 t4 model_pump_leg
Xd vdd vs vo 0 vdd vdd 0 t0 t1 t2 t3 t4 model_pump_leg
* Each point is held 2 us and read at its end: a slow staircase, not DC
* sweeps, whose Newton steps fail at nearly every point on the off
* stacks' floating nodes (doc/notes/model-fit.md, section 3).
.option method=gear rshunt=1e10 klu
.control
set wr_singlescale
set wr_vecnames
set numdgt=10
save v(vo) v.xu.vir#branch v.xu.vo#branch v.xd.vir#branch v.xd.vo#branch
foreach tc -40 125
  option temp=$tc
  tran 0.1u $&tstop 0 0.5u
  wrdata pump_T$tc v(vo) v.xu.vir#branch v.xu.vo#branch v.xd.vir#branch v.xd.vo#branch
  destroy all
end
rusage all
.endc
.end
