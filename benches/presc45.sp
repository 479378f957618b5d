presc45 bench: division and maximum toggle frequency of the 4/5 prescaler, by MC
* ----------------------------------------------------------------------------
* presc45.sp  Prescaler division and toggle frequency by MC
* ----------------------------------------------------------------------------
* CLK: pulse, 40 ps edges, 200 Ohm, two kit inverters, 8 fF
* POUT load: pcount and scount in reset, 9 fF
* MC: DC behind 1 kOhm
* Sweep: 0.1 to 4.0 GHz, 13 points, MC = 0 and 1
* Needed (design review R11): 1.6 GHz tt, 1.4 ss, 2.0 ff
* Records: presc45-fNN-mcM.dat, for benches/presc45.sh
* Set-up and figures: doc/notes/divider.md, section 4.1.

.csparam vddc = {vdd}
Vdd vdd 0 {vdd}
* driver and counters' supply: i(vdd) is the prescaler's alone
Vdrv vdrv 0 {vdd}
Vclk c0 0 pulse(0 {vdd} 0 40p 40p 460p 1n)
Rs c0 c1 200
XD1 c1 c2 vdrv 0 presc45_bench_inv wn=0.84 rr=2
XD2 c2 clk vdrv 0 presc45_bench_inv wn=1 rr=2
Cwo clk 0 8f
Vmc mcs 0 0
Rmc mcs mc 1k
Xdut vdd 0 clk mc pout presc45
* POUT's next stage: both counters, held in reset (their clock buffers toggle)
Xpc vdrv 0 pout 0 0 0 0 0 tcl pcount
Xsc vdrv 0 pout 0 0 tcl 0 mcl scount
CwPOUT pout 0 9f

.subckt presc45_bench_inv a y vdd vss wn=1 rr=2
XN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w={wn*rr} l=0.15 ad={0.29*wn*rr} as={0.29*wn*rr} pd={2*(wn*rr+0.29)} ps={2*(wn*rr+0.29)}
.ends

.option method=trap
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
let fl = vector(13)
let fl[0] = 0.1
let fl[1] = 0.4
let fl[2] = 0.8
let fl[3] = 1.2
let fl[4] = 1.4
let fl[5] = 1.6
let fl[6] = 1.8
let fl[7] = 2
let fl[8] = 2.4
let fl[9] = 2.8
let fl[10] = 3.2
let fl[11] = 3.6
let fl[12] = 4
let nf = 13
let vdd_v = vddc
let vm = vdd_v/2
let vlo = 0.1*vdd_v
let vhi = 0.9*vdd_v
let fmax0 = 0
let fmax1 = 0
let run0 = 1
let run1 = 1
let tr_clk_ps = 0
let tf_clk_ps = 0
let p_uw_800 = 0
let fails = 0
let m = 0
while m < 2
  alter vmc dc = m*vdd_v
  let i = 0
  while i < nf
    let fg = fl[i]
    let per = 1e-9/fg
    let pw = per/2 - 40p
    alter @vclk[pulse] = [ 0 $&vdd_v 0 40p 40p $&pw $&per ]
    let ts = per/50
    let tst = 80*per
    tran $&ts $&tst
    * sentinels: a failed measurement leaves its old value, so clear first
    let t4 = -1
    let t12 = -1
    let pmin = vdd_v
    let pmax = 0
    * count POUT's rising crossings first, so that no measurement can fail
    let vv = v(pout)
    let nv = length(vv)
    let x0 = vv[0,nv-2]
    let x1 = vv[1,nv-1]
    let upx = (x0 lt vm) * (x1 ge vm)
    let nup = floor(mean(upx)*length(upx) + 0.5)
    if nup >= 12
      meas tran t4 when v(pout)=vm rise=4
      meas tran t12 when v(pout)=vm rise=12
    end
    let ratio = 0
    let swing_ok = 0
    let ok = 0
    if t4 > 0
      if t12 > t4
        let ratio = (t12 - t4)/8/per
        meas tran pmin min v(pout) from=$&t4 to=$&t12
        meas tran pmax max v(pout) from=$&t4 to=$&t12
        if pmin < vlo
          if pmax > vhi
            let swing_ok = 1
          end
        end
        if abs(ratio - 4 - m) < 0.01
          let ok = swing_ok
        end
      end
    end
    echo "f_ghz = $&fg  mc = $&m  ratio = $&ratio  swing_ok = $&swing_ok  ok = $&ok"
    if ok = 0
      if i = 0
        let fails = fails + 1
      end
    end
    * running maximum: the highest frequency reached with no failure below it
    if m = 0
      if run0 = 1
        if ok = 1
          let fmax0 = fg
        else
          let run0 = 0
        end
      end
    else
      if run1 = 1
        if ok = 1
          let fmax1 = fg
        else
          let run1 = 0
        end
      end
    end
    if m = 0
      if fg = 2.0
        let c20a = 0.1*vdd_v
        let c80a = 0.9*vdd_v
        meas tran tra when v(clk)=c20a rise=20
        meas tran trb when v(clk)=c80a rise=20
        meas tran tfa when v(clk)=c80a fall=20
        meas tran tfb when v(clk)=c20a fall=20
        let tr_clk_ps = (trb - tra)*1e12
        let tf_clk_ps = (tfb - tfa)*1e12
      end
      if fg = 0.8
        let ta = 20*per
        let tb = 80*per
        meas tran iavg avg i(vdd) from=$&ta to=$&tb
        let p_uw_800 = -iavg*vdd_v*1e6
      end
    end
    let fx = 10*fg
    set fn = "presc45-f{$&fx}-mc{$&m}.dat"
    wrdata $fn v(clk) v(pout)
    let i = i + 1
  end
  let m = m + 1
end
echo "fmax_mc0_ghz = $&fmax0"
echo "fmax_mc1_ghz = $&fmax1"
echo "tr_clk_ps = $&tr_clk_ps"
echo "tf_clk_ps = $&tf_clk_ps"
echo "p_uw_800 = $&p_uw_800"
echo "low_point_failures = $&fails"
.endc
.end
