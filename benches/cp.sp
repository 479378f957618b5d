cp bench: pump current against code and IR from a PMOS mirror, mismatch, compliance, settling, pulses, power
* ----------------------------------------------------------------------------
* cp.sp  Charge pump against code and mirror-fed IR
* ----------------------------------------------------------------------------
* Lines DC, COMP, SETTLE, TRAN and RESULT carry the figures (benches/cp.sh).

.param u=1 d=0 b0=0 b1=0 b2=0 b3=0 b4=0 en=1 isum=72u pw=0.9n bw=0.15n rhold=1k sup2=0 st2=1 pul=0
Vdd vdd 0 {vdd}

* ---- IR feed: the VCO's kind of source ----
* A PMOS lvt diode carries the ring's summed current I_sum (the bench's
* stimulus), and a 1:12 lvt mirror output of the same length sources into
* the pump's IR pin, as the VCO's IRP output does. The pin never sees an
* ideal source. At tt I_sum 30..130 uA gives IR about 3.0..11.2 uA.
XMS vs vs vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.04 l=0.7 ad=1.46 as=1.46 pd=10.6 ps=10.6
Isum vs 0 {isum}
XMO irp vs vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.7 ad=0.12 as=0.12 pd=1.42 ps=1.42
Cwirp irp 0 30f   $ IRP route from the VCO, 200 um
* IR sense of copy X1
Vsir irp ir 0
Vt0 t0 0 {b0*vdd}
Vt1 t1 0 {b1*vdd}
Vt2 t2 0 {b2*vdd}
Vt3 t3 0 {b3*vdd}
Vt4 t4 0 {b4*vdd}

* ---- part 1: static UP and DN, OUT held ----
Vup up 0 {u*vdd}
Vupb upb 0 {(1-u)*vdd}
Vdn dn 0 {d*vdd}
Vdnb dnb 0 {(1-d)*vdd}
Vsc1 vdd vddc1 0
Ven1 en1 0 {en*vdd}
X1 vddc1 0 en1 up upb dn dnb t0 t1 t2 t3 t4 ir out1 cp
Vout1 out1 0 {0.5*vdd}

* ---- part 2: bias settling on an IR step ----
* Parts 2 and 3 run from vdd2, which is 0 V during part 1 (sup2 = 0), so
* their copies add little to the operating points; st2 and pul hold each
* part's stimulus still while the other runs.
* Two more copies, UP held on in XSU and DN in XSD, code 15, OUT at Vmid,
* with their own mirror outputs of one diode whose I_sum steps 54 -> 92 uA
* (IR about 5.1 -> 8.3 uA at tt) in 20 ns and back.
Vdd2 vdd2 0 {sup2*vdd}
XMSS vsst vsst vdd2 vdd2 sky130_fd_pr__pfet_01v8_lvt w=5.04 l=0.7 ad=1.46 as=1.46 pd=10.6 ps=10.6
Isums vsst 0 pulse({54u*sup2} {(54u+38u*st2)*sup2} 100n 20n 20n 1.5u 4u)
XMOU iru vsst vdd2 vdd2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.7 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMOD ird vsst vdd2 vdd2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.7 ad=0.12 as=0.12 pd=1.42 ps=1.42
Vhi hi 0 {sup2*vdd}
Vlo lo 0 0
XSU vdd2 0 hi hi lo lo hi hi hi hi hi lo iru osu cp
XSD vdd2 0 hi lo hi hi lo hi hi hi hi lo ird osd cp
Vosu osu 0 {0.5*sup2*vdd}
Vosd osd 0 {0.5*sup2*vdd}

* ---- part 3: pulses through the PFD's output stages, OUT on 100 pF ----
* XPU 1 ns UP pulses, XPD 1 ns DN pulses, XPB both for ~0.25 ns (the PFD's
* reset width), one every 40 ns; each copy has its own mirror output
Vpn pn 0 pulse({sup2*vdd} {(1-pul)*sup2*vdd} 10n 100p 100p {pw} 40n)
Vpp pp 0 pulse(0 {pul*sup2*vdd} 10n 100p 100p {pw} 40n)
Vbn bn 0 pulse({sup2*vdd} {(1-pul)*sup2*vdd} 10n 100p 100p {bw} 40n)
Vbp bp 0 pulse(0 {pul*sup2*vdd} 10n 100p 100p {bw} 40n)
Vqn qn 0 {sup2*vdd}
Vqp qp 0 0
* PFD output stages: UP, DN 4/2; UPB, DNB 12/6
.subckt drv in out vdd
XP out in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN out in 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends drv
.subckt drv3 in out vdd
XP out in vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XN out in 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends drv3
XMSP vsp vsp vdd2 vdd2 sky130_fd_pr__pfet_01v8_lvt w=5.04 l=0.7 ad=1.46 as=1.46 pd=10.6 ps=10.6
Isump vsp 0 {isum*sup2}
XMOP1 irpu vsp vdd2 vdd2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.7 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMOP2 irpd vsp vdd2 vdd2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.7 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMOP3 irpb vsp vdd2 vdd2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.7 ad=0.12 as=0.12 pd=1.42 ps=1.42
* XPU: UP pulses, DN held off
XUa pn uu vdd2 drv
XUb pp uub vdd2 drv3
XUc qn ud vdd2 drv
XUd qp udb vdd2 drv3
XPU vdd2 0 vdd2 uu uub ud udb t0 t1 t2 t3 t4 irpu uo cp
CU uo 0 100p
RU uo vo {rhold}
* XPD: DN pulses, UP held off
XDa qn du vdd2 drv
XDb qp dub vdd2 drv3
XDc pn dd vdd2 drv
XDd pp ddb vdd2 drv3
XPD vdd2 0 vdd2 du dub dd ddb t0 t1 t2 t3 t4 irpd do cp
CD do 0 100p
RD do vo {rhold}
* XPB: both, reset-width pulses
XBa bn bu vdd2 drv
XBb bp bub vdd2 drv3
XBc bn bd vdd2 drv
XBd bp bdb vdd2 drv3
XPB vdd2 0 vdd2 bu bub bd bdb t0 t1 t2 t3 t4 irpb bo cp
CB bo 0 100p
RB bo vo {rhold}
Vo vo 0 {0.5*sup2*vdd}
.ic v(uo)={0.5*sup2*vdd} v(do)={0.5*sup2*vdd} v(bo)={0.5*sup2*vdd}

* rshunt: 10 GOhm from every node to ground. The stacks of the side that is
* off hold no current, and without it each operating point took ~1000
* Newton steps (gmin stepping at every point); with it the currents move
* by under 0.05 % (code 8, VL..VH, tt, against a run without).
.option method=gear rshunt=1e10
.control
set numdgt=7
op
let vd = v(vdd)
let vlo = 0.32*vd
let vhi = 0.68*vd
let vst = 0.18*vd
set vls = "$&vlo"
set vhs = "$&vhi"
set vss = "$&vst"
set vds = "$&vd"
echo "RESULT vdd_v $&vd"
destroy all
* part 1: every code, up then down, OUT at VL, Vmid and VH (the inner
* sweep) at I_sum 30, 55, 80, 105 and 130 uA; one DC line per point
set codes = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 )
set ilo = 30u
set ihi = 130u
set ist = 25u
foreach pass 1
  foreach c $codes
    let code = $c
    let bb0 = code - 2*floor(code/2)
    let bb1 = floor(code/2) - 2*floor(code/4)
    let bb2 = floor(code/4) - 2*floor(code/8)
    let bb3 = floor(code/8) - 2*floor(code/16)
    let bb4 = floor(code/16)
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
    alterparam u=1
    alterparam d=0
    reset
    dc vout1 $vls $vhs $vss isum $ilo $ihi $ist
    let iu = i(vout1)
    let iru = i(vsir)
    set pu = "$curplot"
    alterparam u=0
    alterparam d=1
    reset
    dc vout1 $vls $vhs $vss isum $ilo $ihi $ist
    let iup = {$pu}.iu
    let irup = {$pu}.iru
    let idn = -i(vout1)
    let ird = i(vsir)
    let k = 0
    while k < length(idn)
      let vf = 0.32 + 0.18*(k - 3*floor(k/3))
      let a = iup[k]
      let b = idn[k]
      let r1 = irup[k]
      let r2 = ird[k]
      echo "DC code $c vfrac $&vf ir_up $&r1 iup $&a ir_dn $&r2 idn $&b"
      let k = k + 1
    end
    destroy all
  end
end
* output compliance: code 31 at I_sum 130 uA (the largest current, so the
* largest saturation voltages); the up current over OUT 0.9 V..VDD and the
* down current over 0..0.9 V, in 10 mV steps
alterparam b0=1
alterparam b1=1
alterparam b2=1
alterparam b3=1
alterparam b4=1
alterparam isum=130u
alterparam u=1
alterparam d=0
reset
dc vout1 0.9 $vds 0.01
let iu = i(vout1)
let vo = v(out1)
let k = 0
while k < length(iu)
  let a = iu[k]
  let x = vo[k]
  echo "COMP up vout $&x i $&a"
  let k = k + 1
end
* the highest OUT at which the up current is within 2 % of its value at Vmid
let i0 = iu[0]
let k = 0
while vo[k] lt 0.5*$vds
  let k = k + 1
  let i0 = iu[k]
end
let ok = iu ge 0.98*i0
let vup = vecmax(ok*vo)
echo "RESULT compliance_up_v $&vup"
destroy all
alterparam u=0
alterparam d=1
reset
dc vout1 0 0.9 0.01
let idn = -i(vout1)
let vo = v(out1)
let k = 0
while k < length(idn)
  let a = idn[k]
  let x = vo[k]
  echo "COMP dn vout $&x i $&a"
  let k = k + 1
end
* the lowest OUT at which the down current is within 2 % of its value at
* Vmid (the sweep's top, 0.9 V, is Vmid at 1.8 V; the nearest point below)
let k = length(idn) - 1
while vo[k] gt 0.5*$vds
  let k = k - 1
end
let i0 = idn[k]
let ok = idn ge 0.98*i0
let vdn = vecmin(ok*vo + (1 - ok)*10)
echo "RESULT compliance_dn_v $&vdn"
destroy all
alterparam u=0
alterparam d=0
alterparam isum=72u
alterparam sup2=1
* part 2: settling of XSU's and XSD's currents after the IR step (rise at
* 100 ns, fall at 1.62 us): the last time each is off its final value by
* more than 1% of the step
reset
tran 1n 3.2u 0 5n
let tm = time
let iu = i(vosu)
let id = -i(vosd)
foreach sg 1 2
  if $sg = 1
    let sig = iu
    set nm = up
  else
    let sig = id
    set nm = dn
  end
  let a0 = sig[0]
  let k1 = 0
  while tm[k1] lt 1.6u
    let k1 = k1 + 1
  end
  let a1 = sig[k1]
  let a2 = sig[length(sig) - 1]
  let bd = 0.01*abs(a1 - a0)
  let outr = (abs(sig - a1) gt bd) * (tm gt 100n) * (tm lt 1.6u)
  let outf = (abs(sig - a2) gt bd) * (tm gt 1.62u)
  let tsr = (vecmax(outr*tm) - 100n)*1e9
  let tsf = (vecmax(outf*tm) - 1.62u)*1e9
  let i0 = a0*1e6
  let i1 = a1*1e6
  echo "SETTLE $nm from_ua $&i0 to_ua $&i1 rise_ns $&tsr fall_ns $&tsf"
end
destroy all
* part 3: charge per pulse, 100 pF x OUT's step per cycle over cycles 2..3
* (tails included); code 8 at I_sum 30 uA, 15 at 72 uA, 31 at 130 uA.
* The 1 kOhm holds on the three OUTs (for the operating points) become 10 GOhm.
alterparam rhold=10g
alterparam st2=0
alterparam pul=1
foreach cs 8 15 31
  alterparam b0=1
  alterparam b1=1
  alterparam b2=1
  alterparam b3=1
  alterparam b4=0
  alterparam isum=72u
  if $cs = 8
    alterparam b0=0
    alterparam b1=0
    alterparam b2=0
    alterparam isum=30u
  end
  if $cs = 31
    alterparam b4=1
    alterparam isum=130u
  end
  reset
  option reltol=1e-4
  tran 20p 130n
  meas tran u1 find v(uo) at=49n
  meas tran u2 find v(uo) at=129n
  meas tran d1 find v(do) at=49n
  meas tran d2 find v(do) at=129n
  meas tran q1 find v(bo) at=49n
  meas tran q2 find v(bo) at=129n
  meas tran irr find i(vsir) at=5n
  let qu = (u2 - u1) * 100e-12 / 2 * 1e15
  let qd = (d1 - d2) * 100e-12 / 2 * 1e15
  let qb = (q2 - q1) * 100e-12 / 2 * 1e15
  let irua = irr*1e6
  echo "TRAN code $cs ir_ua $&irua q_up_fc $&qu q_dn_fc $&qd q_both_fc $&qb"
  destroy all
end
* part 4: the pump's own supply power (X1, OUT at Vmid): idle and both on,
* at code 15 with I_sum 72 uA and code 31 with 130 uA; then EN low with
* UP and DN held on at code 31 (leakage only; rshunt's 10 GOhm resistors
* add ~0.18 nA a node at VDD to the supply figure)
foreach cs 15 31
  alterparam b0=1
  alterparam b1=1
  alterparam b2=1
  alterparam b3=1
  alterparam b4=0
  alterparam isum=72u
  if $cs = 31
    alterparam b4=1
    alterparam isum=130u
  end
  alterparam u=0
  alterparam d=0
  reset
  op
  let pw0 = i(vsc1) * v(vdd) * 1e6
  let irr = i(vsir) * 1e6
  echo "RESULT power_idle_uw_code$cs $&pw0"
  echo "RESULT power_ir_ua_code$cs $&irr"
  alterparam u=1
  alterparam d=1
  reset
  op
  let pw1 = i(vsc1) * v(vdd) * 1e6
  echo "RESULT power_both_uw_code$cs $&pw1"
  destroy all
end
alterparam en=0
reset
op
let ioff = i(vsc1) * 1e9
let iout = i(vout1) * 1e9
echo "RESULT en_low_idd_na $&ioff"
echo "RESULT en_low_iout_na $&iout"
.endc
.end
