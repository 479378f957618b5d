cp bench: pump current per trim code at VL, Vmid, VH, up/down mismatch, charge per 1 ns pulse
* IR comes from the real bias (IR_CP, 12.5 uA nominal at tt); the other bias
* outputs load their receivers' diodes. The pump's unit is IR/4, so each
* current is also printed as a ratio to IR/4 x (trim+1).
*
* Part 1 (operating points): copy X1 of cp, UP/DN and the trim held by DC
* sources, OUT held at VL = 0.32 VDD, Vmid = 0.5 VDD, VH = 0.68 VDD. Every
* code 0..31, up (UP = 1, DN = 0) and down (UP = 0, DN = 1).
* Part 2 (transient): copy X2 of cp, fed by kit inverters (W 4/2, the PFD's
* output stage) from 100 ps edges, OUT held at VL, Vmid, VH through a source:
* at 20 ns UP alone for 1 ns, at 60 ns DN alone for 1 ns, at 100 ns both for
* 1 ns; the charge of each event is the integral of the source current over
* 15 ns from its start (tails included). Codes 0, 15, 31.
* Lines "RESULT ..." are the figures; cp.dat holds the transient waveforms of
* the last case (code 31, VH) for build/bin/meas and plots.

.param u=1 d=0 frac=0.5 b0=0 b1=0 b2=0 b3=0 b4=0
Vdd vdd 0 {vdd}
Xb vdd 0 vdd ib1 ib2 ib3 irc irv bias
XLb1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLb3 ib3 ib3 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLv irv irv 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* IR sense; the bias copy feeds X1 (DC) and a second bias copy feeds X2
Vsir irc ir 0
Vt0 t0 0 {b0*vdd}
Vt1 t1 0 {b1*vdd}
Vt2 t2 0 {b2*vdd}
Vt3 t3 0 {b3*vdd}
Vt4 t4 0 {b4*vdd}

* ---- part 1: static UP/DN ----
Vup up 0 {u*vdd}
Vupb upb 0 {(1-u)*vdd}
Vdn dn 0 {d*vdd}
Vdnb dnb 0 {(1-d)*vdd}
Vsc1 vdd vddc1 0
X1 vddc1 0 vdd up upb dn dnb t0 t1 t2 t3 t4 ir out1 cp
Vout1 out1 0 {frac*vdd}

* ---- part 2: pulsed UP/DN through inverters ----
Xb2 vdd 0 vdd jb1 jb2 jb3 irc2 jrv bias
XKb1 jb1 jb1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XKb3 jb3 jb3 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XKv jrv jrv 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Vsir2 irc2 ir2 0
* inverter inputs: iu_n low while UP is to be high, iu_p its complement, etc.
Viu_n iu_n 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 21n 0 21.1n {vdd} 100n {vdd} 100.1n 0 101n 0 101.1n {vdd})
Viu_p iu_p 0 pwl(0 0 20n 0 20.1n {vdd} 21n {vdd} 21.1n 0 100n 0 100.1n {vdd} 101n {vdd} 101.1n 0)
Vid_n id_n 0 pwl(0 {vdd} 60n {vdd} 60.1n 0 61n 0 61.1n {vdd} 100n {vdd} 100.1n 0 101n 0 101.1n {vdd})
Vid_p id_p 0 pwl(0 0 60n 0 60.1n {vdd} 61n {vdd} 61.1n 0 100n 0 100.1n {vdd} 101n {vdd} 101.1n 0)
XA1p up2 iu_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XA1n up2 iu_n 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XA2p upb2 iu_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XA2n upb2 iu_p 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XA3p dn2 id_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XA3n dn2 id_n 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XA4p dnb2 id_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XA4n dnb2 id_p 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vsc2 vdd vddc2 0
X2 vddc2 0 vdd up2 upb2 dn2 dnb2 t0 t1 t2 t3 t4 ir2 out2 cp
Vout2 out2 0 {frac*vdd}

.option method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
* part 1: every code, up and down, at three OUT levels
let code = 0
while code < 32
  let bb0 = code - 2*floor(code/2)
  let bb1 = floor(code/2) - 2*floor(code/4)
  let bb2 = floor(code/4) - 2*floor(code/8)
  let bb3 = floor(code/8) - 2*floor(code/16)
  let bb4 = floor(code/16)
  let cc = code
  set c = "$&cc"
  set s0 = "$&bb0"
  set s1 = "$&bb1"
  set s2 = "$&bb2"
  set s3 = "$&bb3"
  set s4 = "$&bb4"
  alterparam b0=$s0
  alterparam b1=$s1
  alterparam b2=$s2
  alterparam b3=$s3
  alterparam b4=$s4
  foreach vo 0.32 0.5 0.68
    alterparam frac=$vo
    alterparam u=1
    alterparam d=0
    reset
    op
    let iu = i(vout1)
    let iref = i(vsir)
    echo "DCUP code $c vo $vo i $&iu iref $&iref"
    alterparam u=0
    alterparam d=1
    reset
    op
    let idn = -i(vout1)
    let iref = i(vsir)
    echo "DCDN code $c vo $vo i $&idn iref $&iref"
  end
  setplot const
  let code = code + 1
end
alterparam u=0
alterparam d=0
* part 2: pulses at codes 0, 15, 31
foreach c 0 15 31
  if $c = 0
    alterparam b0=0
    alterparam b1=0
    alterparam b2=0
    alterparam b3=0
    alterparam b4=0
  end
  if $c = 15
    alterparam b0=1
    alterparam b1=1
    alterparam b2=1
    alterparam b3=1
  end
  if $c = 31
    alterparam b4=1
  end
  foreach vo 0.32 0.5 0.68
    alterparam frac=$vo
    reset
    tran 5p 140n
    meas tran qup integ i(vout2) from=19n to=34n
    meas tran qdn integ i(vout2) from=59n to=74n
    meas tran qboth integ i(vout2) from=99n to=114n
    meas tran qidle integ i(vout2) from=2n to=17n
    meas tran iref avg i(vsir2) from=2n to=17n
    echo "TRAN code $c vo $vo qup $&qup qdn $&qdn qboth $&qboth qidle $&qidle iref $&iref"
  end
end
wrdata cp.dat v(up2) v(upb2) v(dn2) v(dnb2) i(vout2) v(x2.sua) v(x2.sda) v(x2.vbn) v(x2.vbp)
* the pump's own supply power at code 31: idle, and UP and DN both held on at Vmid
alterparam frac=0.5
alterparam u=0
alterparam d=0
reset
op
let pw0 = i(vsc1) * v(vdd)
alterparam u=1
alterparam d=1
reset
op
let pw1 = i(vsc1) * v(vdd)
echo "RESULT power_idle_uw_code31 $&pw0"
echo "RESULT power_both_on_uw_code31 $&pw1"
.endc
.end
