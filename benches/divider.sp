divider bench: cycle counts of the pulse-swallow divider, and a change 31 <-> 32
* ----------------------------------------------------------------------------
* divider.sp  Divider counts, overspeed, and a change 31 <-> 32
* ----------------------------------------------------------------------------
* DUT: circuits/divider.spice on its own supply
* CLK: pulse, 40 ps edges, 200 Ohm, two kit inverters, 8 fF
* FB load: the PFD's FB input and 15 fF
* RSTB: released at 20 ns through 1 kOhm, 100 ps edge
* P, S: 1 kOhm each, 80 ps edges
* Part A: N = 16, 23, 32 at 800 and 400 MHz
* Part A2: N = 19 at 1.4, 1.6, 2.0 GHz (design review R11), not in counts_all_ok
* Part B: P and S switched 31 <-> 32 every 97.3 ns (design review S4)
* FB and MC must stay below 10% of VDD while RSTB is low.
* Records: divider-nNN-fMMM.dat, divider-chg.dat, for benches/divider.sh
* Set-up and figures: doc/notes/divider.md, section 4.2.

.csparam vddc = {vdd}
Vdd vdd 0 {vdd}
* driver and PFD supply: i(vdd) is the divider's alone
Vdrv vdrv 0 {vdd}
Vclk c0 0 pulse(0 {vdd} 10n 40p 40p 585p 1.25n)
Rs c0 c1 200
XD1 c1 c2 vdrv 0 divider_bench_inv wn=0.84 rr=2
XD2 c2 clk vdrv 0 divider_bench_inv wn=1 rr=2
Cwo clk 0 8f
Vrst rs 0 pwl(0 0 20n 0 20.1n {vdd})
Rrst rs rstb 1k
* program pins: pulse(V1 V2 ...) with V1 = V2 for a fixed N (Part A)
Vp0 a0 0 pulse(0 0 1 80p 80p 1 2)
Vp1 a1 0 pulse(0 0 1 80p 80p 1 2)
Vp2 a2 0 pulse(0 0 1 80p 80p 1 2)
Vp3 a3 0 pulse(0 0 1 80p 80p 1 2)
Vs0 b0 0 pulse(0 0 1 80p 80p 1 2)
Vs1 b1 0 pulse(0 0 1 80p 80p 1 2)
Rp0 a0 p0 1k
Rp1 a1 p1 1k
Rp2 a2 p2 1k
Rp3 a3 p3 1k
Rs0 b0 s0 1k
Rs1 b1 s1 1k
Xdiv vdd 0 clk rstb p0 p1 p2 p3 s0 s1 fb divider
* FB's next stage: the PFD's FB input (REF low) and the route
Xpfd vdrv 0 0 fb upl upbl dnl dnbl pfd
Cwfb fb 0 15f
.include circuits/divider.spice

.subckt divider_bench_inv a y vdd vss wn=1 rr=2
XN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w={wn*rr} l=0.15 ad={0.29*wn*rr} as={0.29*wn*rr} pd={2*(wn*rr+0.29)} ps={2*(wn*rr+0.29)}
.ends

.option method=trap
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
let vdd_v = vddc
let vm = vdd_v/2
let nl = vector(9)
let fl = vector(9)
let nl[0] = 16
let nl[1] = 23
let nl[2] = 32
let nl[3] = 16
let nl[4] = 23
let nl[5] = 32
let nl[6] = 19
let nl[7] = 19
let nl[8] = 19
let fl[0] = 800
let fl[1] = 800
let fl[2] = 800
let fl[3] = 400
let fl[4] = 400
let fl[5] = 400
let fl[6] = 1400
let fl[7] = 1600
let fl[8] = 2000
let p_mw_800_n32 = 0
let all_ok = 1
* ---------------- Part A: fixed N ----------------
let c = 0
while c < 9
  let n = nl[c]
  let fm = fl[c]
  let per = 1e-6/fm
  let pw = per/2 - 40p
  * 400 MHz: CLK held high while stopped; otherwise held low
  if fm ne 400
    alter @vclk[pulse] = [ 0 $&vdd_v 10n 40p 40p $&pw $&per ]
  else
    alter @vclk[pulse] = [ $&vdd_v 0 10n 40p 40p $&pw $&per ]
  end
  let pp = floor(n/4)
  let sv = n - 4*pp
  let v0 = vdd_v*(pp - 2*floor(pp/2))
  let v1 = vdd_v*(floor(pp/2) - 2*floor(pp/4))
  let v2 = vdd_v*(floor(pp/4) - 2*floor(pp/8))
  let v3 = vdd_v*floor(pp/8)
  let w0 = vdd_v*(sv - 2*floor(sv/2))
  let w1 = vdd_v*floor(sv/2)
  alter @vp0[pulse] = [ $&v0 $&v0 1 80p 80p 1 2 ]
  alter @vp1[pulse] = [ $&v1 $&v1 1 80p 80p 1 2 ]
  alter @vp2[pulse] = [ $&v2 $&v2 1 80p 80p 1 2 ]
  alter @vp3[pulse] = [ $&v3 $&v3 1 80p 80p 1 2 ]
  alter @vs0[pulse] = [ $&w0 $&w0 1 80p 80p 1 2 ]
  alter @vs1[pulse] = [ $&w1 $&w1 1 80p 80p 1 2 ]
  let ts = per/50
  let tst = 20n + (35 + 4.3*n)*per
  tran $&ts $&tst 0 $&ts
  echo "case: n_set = $&n  f_mhz = $&fm"
  let ok = 1
  * in reset (RSTB low to 20 ns, clock stopped to 10 ns): FB and MC stay low
  meas tran fbrst max v(fb) from=0 to=19.9n
  meas tran mcrst max v(xdiv.mc) from=0 to=19.9n
  if fbrst > 0.1*vdd_v
    let ok = 0
  end
  if mcrst > 0.1*vdd_v
    let ok = 0
  end
  echo "fb_max_in_reset_v = $&fbrst  mc_max_in_reset_v = $&mcrst"
  let k = 1
  let tprev = -1
  let tfirst = -1
  let tlast = -1
  let nper = 0
  * count FB's rising crossings first (rounded: mean x length is not exact),
  * so that no measurement can fail
  let vv = v(fb)
  let nv = length(vv)
  let x0 = vv[0,nv-2]
  let x1 = vv[1,nv-1]
  let upx = (x0 lt vm) * (x1 ge vm)
  let nup = floor(mean(upx)*length(upx) + 0.5)
  while k <= nup
    let tk = -1
    meas tran tk when v(fb)=vm rise=$&k
    if tk <= tprev
      break
    end
    if tprev > 0
      let cyc = (tk - tprev)/per
      echo "fb_period_cycles = $&cyc"
      let nper = nper + 1
      if abs(cyc - n) > 0.01
        let ok = 0
      end
    else
      let tfirst = tk
      let tkn = tk*1e9
      echo "first_fb_ns = $&tkn"
    end
    let tlast = tk
    let tprev = tk
    let k = k + 1
  end
  if nper < 3
    let ok = 0
  end
  if c < 6
    echo "n_ok = $&ok  periods = $&nper"
    if ok = 0
      let all_ok = 0
    end
  else
    echo "overspeed_ok = $&ok  periods = $&nper"
  end
  if n = 32
    if fm = 800
      if nper > 0
        meas tran iavg avg i(vdd) from=$&tfirst to=$&tlast
        let p_mw_800_n32 = -iavg*vdd_v*1e3
      end
    end
  end
  set fn = "divider-n{$&n}-f{$&fm}.dat"
  wrdata $fn v(clk) v(fb) v(xdiv.pout) v(xdiv.mc) v(p3)
  let c = c + 1
end
echo "p_mw_800_n32 = $&p_mw_800_n32"
echo "counts_all_ok = $&all_ok"
* ---------------- Part B: 31 <-> 32 ----------------
let fm = 800
let per = 1e-6/fm
let pw = per/2 - 40p
alter @vclk[pulse] = [ 0 $&vdd_v 10n 40p 40p $&pw $&per ]
* 31 = P 0111 S 11 (V1), 32 = P 1000 S 00 (V2); first change at 120 ns
let hi = vdd_v
let tch = 120n
let tw = 97.3n - 80p
let tp = 2*97.3n
alter @vp0[pulse] = [ $&hi 0 $&tch 80p 80p $&tw $&tp ]
alter @vp1[pulse] = [ $&hi 0 $&tch 80p 80p $&tw $&tp ]
alter @vp2[pulse] = [ $&hi 0 $&tch 80p 80p $&tw $&tp ]
alter @vp3[pulse] = [ 0 $&hi $&tch 80p 80p $&tw $&tp ]
alter @vs0[pulse] = [ $&hi 0 $&tch 80p 80p $&tw $&tp ]
alter @vs1[pulse] = [ $&hi 0 $&tch 80p 80p $&tw $&tp ]
let ts = per/50
let tst = 120n + 10*97.3n + 90n
tran $&ts $&tst 0 $&ts
echo "case: change 31 <-> 32 every 97.3 ns from 120 ns, f_mhz = 800"
let bad = 0
let k = 1
let tprev = -1
let nper = 0
* count FB's rising crossings first (rounded: mean x length is not exact),
  * so that no measurement can fail
let vv = v(fb)
let nv = length(vv)
let x0 = vv[0,nv-2]
let x1 = vv[1,nv-1]
let upx = (x0 lt vm) * (x1 ge vm)
let nup = floor(mean(upx)*length(upx) + 0.5)
while k <= nup
  let tk = -1
  meas tran tk when v(fb)=vm rise=$&k
  if tk <= tprev
    break
  end
  if tprev > 0
    let cyc = (tk - tprev)/per
    echo "fb_period_cycles = $&cyc"
    let nper = nper + 1
    if abs(cyc - 31) > 0.01
      if abs(cyc - 32) > 0.01
        let bad = bad + 1
      end
    end
  end
  let tprev = tk
  let k = k + 1
end
if nper < 20
  let bad = bad + 1
end
echo "chg_periods = $&nper"
echo "chg_bad = $&bad"
wrdata divider-chg.dat v(clk) v(fb) v(xdiv.pout) v(xdiv.mc) v(p3)
.endc
.end
