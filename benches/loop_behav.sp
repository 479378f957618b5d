loop_behav: the loop on behavioural blocks (XSPICE PFD, divider and oscillator, ideal pump)
* ----------------------------------------------------------------------------
* loop_behav.sp  Behavioural loop, polarities and lock criterion
* ----------------------------------------------------------------------------
* no product circuitry; first-cut filter and pump (doc/notes/loop.md, section 1)
* run: benches/run benches/loop_behav.sp tt, then
*   build/bin/meas lock build/run/loop_behav-tt/loop_behav.dat v(outa) v(ref) v(fba) --n 32 --fref 25e6
.param n=32 fref=25e6 icp=50u kvco=250e6 f0=800e6 vmid=0.9
.param r2=15k c1=65p c2=2.6p r3=50k c3=0.45p
vdd vdd 0 {vdd}
* reference: 25 MHz, 100 ps edges
vref ref 0 pulse(0 1.8 5n 100p 100p {0.5/fref-100p} {1/fref})
aref [ref] [refd] adcb
.model adcb adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)
* PFD: two DFFs with data high, reset by UP & DN after 200 ps
aup  one refd nul rst up upb dff
adn  one fbd  nul rst dn dnb dff
.model dff d_dff(clk_delay=10e-12 set_delay=10e-12 reset_delay=10e-12 rise_delay=10e-12 fall_delay=10e-12)
aone one pull1
.model pull1 d_pullup
anul nul pull0
.model pull0 d_pulldown
aand [up dn] rst and1
.model and1 d_and(rise_delay=200e-12 fall_delay=10e-12)
aupa [up dn] [upa dna] dacb
.model dacb dac_bridge(out_low=0 out_high=1.8 t_rise=20e-12 t_fall=20e-12)
* pump: Icp into IN when up, out when down
bcp 0 in i = {icp}*(v(upa)-v(dna))/1.8
* filter
c2 in 0 {c2}
r2 in m {r2}
c1 m 0 {c1}
r3 in vc {r3}
c3 vc 0 {c3}
* VCO: digital oscillator, f = f0 + kvco (v - vmid)
avco vc osc vco
.model vco d_osc(cntl_array=[0 1.8] freq_array=[{f0-kvco*vmid} {f0+kvco*(1.8-vmid)}] duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)
adiv osc fbd div
.model div d_fdiv(div_factor={n} high_cycles={n/2} i_count=0 rise_delay=1e-12 fall_delay=1e-12)
aout [osc fbd] [outa fba] dacb
* start 0.5% fast (control above the lock point) 
.ic v(in)=0.916 v(m)=0.916 v(vc)=0.916
.tran 20p 8u uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata loop_behav.dat v(ref) v(fba) v(outa) v(vc)
.endc
.end
