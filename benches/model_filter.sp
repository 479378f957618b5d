model filter bench: filter values, precharge, comparators, fixed-current filter
* ----------------------------------------------------------------------------
* model_filter.sp  Filter, precharge, comparator and fixed-current figures
* ----------------------------------------------------------------------------
.include model_filter_params.spice
* static thresholds by design: the ladder's taps, 0.0111 VDD apart
.param vhn={(0.68+0.00556)*vdd} vhf={(0.68-0.00556)*vdd}
.param vln={(0.32-0.00556)*vdd} vlf={(0.32+0.00556)*vdd}
Vdd vdd 0 {vdd}

* ---- filter from its pins, PRE = 0 (benches/lpf.sp) ----
Vfpre fpre 0 0
Vfpreb fpreb 0 {vdd}
Vfin fin 0 dc 0.9 ac 1
Vfvc fvc 0 dc 0.9 ac 0
Xf 0 fin fvc fpre fpreb ftap lpf
Vft ftap 0 {0.68*vdd} $ VTAP at the keeper's level, as wcomp holds it

* ---- precharge: bias, wcomp's ladder and the filter (benches/lpf_pre.sp) ----
Ven en0 0 {vdd}
XE1 en0 en1 vdd 0 model_filter_inv
XE2 en1 en vdd 0 model_filter_inv
Xbp vdd 0 en ibp_cmp ibp_cp ibp_vco irp_cp irp_vco bias
XLp1 ibp_cp ibp_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLp2 ibp_vco ibp_vco 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLp3 irp_cp irp_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLp4 irp_vco irp_vco 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 m=6 mult=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
* PRE high, SEL at VL, the filter released from VH at t = 0
Vpre pre0 0 {vdd}
XD1 pre0 prem vdd 0 model_filter_inv
XD2 prem pre vdd 0 model_filter_inv
XD3 pre pre_b vdd 0 model_filter_inv
* SEL1 SEL0: VL (01) to 1.5 us, Vmid (00) to 3 us, then VH (10)
Vs0 s00 0 pwl(0 {vdd} 1.5u {vdd} 1.5001u 0)
Vs1 s10 0 pwl(0 0 3u 0 3.0001u {vdd})
XD4 s00 s0m vdd 0 model_filter_inv
XD5 s0m sel0 vdd 0 model_filter_inv
XD6 s10 s1m vdd 0 model_filter_inv
XD7 s1m sel1 vdd 0 model_filter_inv
Xlpf 0 in vctrl pre pre_b vtap lpf
Xwp vdd 0 en in ibp_cmp pre sel0 sel1 ap bp vtap wcomp
Cpump in 0 15f $ pump's off output
Cvco vctrl 0 33f $ VCO input and route
Cwvt vtap 0 15f $ VTAP route, 100 um
XLpa ap nap vdd 0 model_filter_inv
XLpb bp nbp vdd 0 model_filter_inv
.ic v(xlpf.top1)={0.68*vdd} v(in)={0.68*vdd} v(vctrl)={0.68*vdd}

* ---- comparators: VCTRL ramped through both thresholds (benches/wcomp.sp) ----
Xbc vdd 0 en ibc_cmp ibc_cp ibc_vco irc_cp irc_vco bias
XLc1 ibc_cp ibc_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLc2 ibc_vco ibc_vco 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLc3 irc_cp irc_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLc4 irc_vco irc_vco 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 m=6 mult=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
* fast to 15 mV short of each threshold, then 20 mV/us through it
Vr vr 0 pwl(0 {0.5*vdd}
+ 1u {vhn-15m} 2.5u {vhn+15m} 4.5u {vhf+15m} 6u {vhf-15m}
+ 8u {vln+15m} 9.5u {vln-15m} 11.5u {vlf-15m} 13u {vlf+15m})
Rs vr vcin 50k
Cs vcin 0 0.4p
Xwc vdd 0 en vcin ibc_cmp 0 0 0 above below vtc wcomp
Cwvc vtc 0 15f $ VTAP route, 100 um
XLA above na vdd 0 model_filter_inv
XLB below nb vdd 0 model_filter_inv

* ---- fixed-current filter: copy of the VCO's MD, Rf, Cf, MF (benches/vco_start.sp) ----
Xbf vdd 0 en ibf_cmp ibf_cp ibf_vco irf_cp irf_vco bias
XLf1 ibf_cmp ibf_cmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLf2 ibf_cp ibf_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLf3 irf_cp irf_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLf4 ibf_vco ibf_vco 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Iac 0 irf_vco dc 0 ac 1n $ small-signal probe only
XMD irf_vco irf_vco 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 mult=6 m=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRf1 irf_vco rf1 0 sky130_fd_pr__res_high_po w=0.35 l=106.4
XRf2 rf1 rf2 0 sky130_fd_pr__res_high_po w=0.35 l=106.4
XRf3 rf2 rf3 0 sky130_fd_pr__res_high_po w=0.35 l=106.4
XRf4 rf3 rf4 0 sky130_fd_pr__res_high_po w=0.35 l=106.4
XRf5 rf4 rf5 0 sky130_fd_pr__res_high_po w=0.35 l=106.4
XRf6 rf5 rf6 0 sky130_fd_pr__res_high_po w=0.35 l=106.4
XRf7 rf6 rf7 0 sky130_fd_pr__res_high_po w=0.35 l=106.4
XRf8 rf7 rf8 0 sky130_fd_pr__res_high_po w=0.35 l=106.4
XRf9 rf8 rf9 0 sky130_fd_pr__res_high_po w=0.35 l=106.4
XRf10 rf9 rf10 0 sky130_fd_pr__res_high_po w=0.35 l=106.4
XRf11 rf10 rf11 0 sky130_fd_pr__res_high_po w=0.35 l=106.4
XRf12 rf11 vf 0 sky130_fd_pr__res_high_po w=0.35 l=106.4
XCf1 vf 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCf2 vf 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCf3 vf 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCf4 vf 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XMF nf vf 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 mult=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMF2 nf2 vf 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ IRP replica's unit
XSF vbpf en nf 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSF2 vbpf en nf2 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPS vbpf vbpf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.2 l=0.7 ad=2.088 as=2.088 pd=14.98 ps=14.98

.subckt model_filter_inv a y vdd vss
XN y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends

.option method=trap
.control
set wr_singlescale
set wr_vecnames
set numdgt=10
op
let vd = v(vdd)
set vdval = "$&vd"
echo "vdd_v = $&vd"
destroy all
* filter values at both temperature ends (benches/lpf.sp)
foreach tc -40 125
  option temp=$tc
  alter vfin ac = 1
  alter vfvc ac = 0
  ac dec 1 1k 100meg
  let w = 2*3.14159265*frequency
  let r3_a = 1/real(i(vfvc)[5])
  let r2 = 1/(-real(i(vfin)[5]) - 1/r3_a)
  let c2p = -imag(i(vfin)[5])/w[5]
  let c1 = -imag(i(vfin)[0])/w[0] - c2p
  echo "FILTER $tc r2 $&r2 c1 $&c1 c2 $&c2p"
  alter vfin ac = 0
  alter vfvc ac = 1
  ac dec 1 1k 100meg
  let w = 2*3.14159265*frequency
  let r3 = -1/real(i(vfvc)[5])
  let c3p = -imag(i(vfvc)[5])/w[5]
  echo "FILTER $tc r3 $&r3 c3 $&c3p"
  destroy all
end
option temp=$&tcorner
alter vfvc ac = 0
* precharge from VH to VL, the taps, then the comparators' ramps
tran 10n 14.5u 0 50n
wrdata pre.dat v(xlpf.top1) v(vtap)
wrdata cmp.dat v(vcin) v(above) v(below) v(xwc.vhhi) v(xwc.vhlo) v(xwc.vllo) v(xwc.vlhi)
destroy all
* fixed-current filter, small signal
ac dec 10 1k 1meg
let h = v(vf)/v(irf_vco)
let w = 2*3.14159265*frequency
let tau = -imag(h)/real(h)/w
wrdata ifix.dat tau
destroy all
.endc
.end
