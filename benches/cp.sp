cp bench: pump current per trim code at VL, Vmid, VH, up/down mismatch, charge per 1 ns pulse
* IR comes from the real bias (IR_CP, 12.5 uA nominal at tt); the other bias
* outputs load their receivers' diodes. The pump's unit is IR/4, so each
* current is also printed as a ratio to IR/4 x (trim+1).
*
* Part 1 (operating points): copy X1 of cp, UP/DN and the trim held by DC
* sources, OUT held at VL = 0.32 VDD, Vmid = 0.5 VDD, VH = 0.68 VDD. Every
* code 0..31, up (UP = 1, DN = 0) and down (UP = 0, DN = 1).
* Part 2 (transient): three more copies of cp (with their own bias) fed by
* kit inverters (the PFD's output stages) from 100 ps edges: XPU gets
* 1 ns UP pulses, XPD 1 ns DN pulses, XPB both at once, every 40 ns. Each OUT
* is on 100 pF starting at VL, Vmid or VH; the charge per pulse is 100 pF
* times OUT's step per cycle over cycles 2..4 (tails included), which is the
* simulator's own charge bookkeeping. Codes 0, 15, 31.
* Part 3: supply power at code 31, and EN low (UP, DN on): supply and OUT
* current.
* Lines "DCUP/DCDN/TRAN/RESULT" carry the figures; benches/cp.sh tabulates
* them. cp_pulses holds the code-31 Vmid waveforms.

.param u=1 d=0 frac=0.5 b0=0 b1=0 b2=0 b3=0 b4=0 en=1
Vdd vdd 0 {vdd}
Xbias vdd 0 vdd ib1 ib2 ib3 irc irv bias
XLb1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLb3 ib3 ib3 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLv irv irv 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* IR sense of copy X1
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
Ven1 en1 0 {en*vdd}
X1 vddc1 0 en1 up upb dn dnb t0 t1 t2 t3 t4 ir out1 cp
Vout1 out1 0 {frac*vdd}

* ---- part 2: 1 ns pulses through inverters, OUT on 100 pF ----
* three copies, each with its own bias: XPU pulses UP alone, XPD DN alone,
* XPB both together; one 1 ns pulse every 40 ns (25 MHz). Inverter inputs: *_n
* low while the pump signal is to be high, *_p the complement.
Vpn pn 0 pulse({vdd} 0 10n 100p 100p 0.9n 40n)
Vpp pp 0 pulse(0 {vdd} 10n 100p 100p 0.9n 40n)
Vqn qn 0 {vdd}
Vqp qp 0 0
* drive stages: kit inverters W 4/2 (the PFD's output stage), 12/6 for UPB
.subckt drv in out vdd
XP out in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN out in 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends drv
* UPB's stage, as in the PFD: 3x (it drives the 32 up switches)
.subckt drv3 in out vdd
XP out in vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XN out in 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends drv3
* XPU: UP pulses, DN held off
XUa pn uu vdd drv
XUb pp uub vdd drv3
XUc qn ud vdd drv
XUd qp udb vdd drv
XQU vdd 0 vdd ub1 ub2 ub3 uir uv bias
XKU uv uv 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPU vdd 0 vdd uu uub ud udb t0 t1 t2 t3 t4 uir uo cp
CU uo 0 100p
RU uo vo 10g
* XPD: DN pulses, UP held off
XDa qn du vdd drv
XDb qp dub vdd drv3
XDc pn dd vdd drv
XDd pp ddb vdd drv
XQD vdd 0 vdd db1 db2 db3 dir dv bias
XKD dv dv 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPD vdd 0 vdd du dub dd ddb t0 t1 t2 t3 t4 dir do cp
CD do 0 100p
RD do vo 10g
* XPB: both
XBa pn bu vdd drv
XBb pp bub vdd drv3
XBc pn bd vdd drv
XBd pp bdb vdd drv
XQB vdd 0 vdd bb1 bb2 bb3 bir bv bias
XKB bv bv 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPB vdd 0 vdd bu bub bd bdb t0 t1 t2 t3 t4 bir bo cp
CB bo 0 100p
RB bo vo 10g
Vo vo 0 {frac*vdd}
.ic v(uo)={frac*vdd} v(do)={frac*vdd} v(bo)={frac*vdd}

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
* part 2: pulses at codes 0, 15, 31; charge per pulse = 100 pF x OUT's step
* per cycle, over cycles 2..4 (the first settles the tails)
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
    tran 50p 170n
    meas tran u1 find v(uo) at=49n
    meas tran u2 find v(uo) at=169n
    meas tran d1 find v(do) at=49n
    meas tran d2 find v(do) at=169n
    meas tran b1 find v(bo) at=49n
    meas tran b2 find v(bo) at=169n
    let qu = (u2 - u1) * 100e-12 / 3 * 1e15
    let qd = (d1 - d2) * 100e-12 / 3 * 1e15
    let qb = (b2 - b1) * 100e-12 / 3 * 1e15
    echo "TRAN code $c vo $vo q_up_fc $&qu q_dn_fc $&qd q_both_fc $&qb"
    if $c = 31
      if $vo = 0.5
        wrdata cp_pulses v(uu) v(uub) v(dd) v(ddb) v(uo) v(do) v(bo) v(xpu.su4) v(xpd.sd4) v(xpu.vbp) v(xpd.vbn)
      end
    end
  end
end
* the pump's own supply power at code 31: idle, and UP and DN both held on at Vmid
alterparam frac=0.5
alterparam u=0
alterparam d=0
reset
op
let pw0 = i(vsc1) * v(vdd)
echo "RESULT power_idle_uw_code31 $&pw0"
alterparam u=1
alterparam d=1
reset
op
let pw1 = i(vsc1) * v(vdd)
echo "RESULT power_both_on_uw_code31 $&pw1"
* EN low with UP and DN held on at code 31: the pump's supply current and
* OUT's current (leakage only; the bias copy still sources IR into the pin)
alterparam en=0
reset
op
let ioff = i(vsc1) * 1e9
let iout = i(vout1) * 1e9
echo "RESULT en_low_idd_na $&ioff"
echo "RESULT en_low_iout_na $&iout"
.endc
.end
