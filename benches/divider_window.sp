divider_window bench: a change 31 -> 32 swept through the reload edge
* ----------------------------------------------------------------------------
* divider_window.sp  Change of N swept through the reload edge
* ----------------------------------------------------------------------------
* Set-up as benches/divider.sp, CLK at 800 MHz
* First run: N = 31, finds the second reload edge
* Then 25 runs: 31 -> 32 at that edge + offset, -20..+100 ps, 5 ps steps
* wild = 1: per_a neither 31 nor 32, or per_b not 32
* A design check, not a pass or fail of the block
* Method and figures: doc/notes/divider.md, section 4.3.

.csparam vddc = {vdd}
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}
Vclk c0 0 pulse(0 {vdd} 10n 40p 40p 585p 1.25n)
Rs c0 c1 200
XD1 c1 c2 vdrv 0 divwin_bench_inv wn=0.84 rr=2
XD2 c2 clk vdrv 0 divwin_bench_inv wn=1 rr=2
Cwo clk 0 8f
Vrst rs 0 pwl(0 0 20n 0 20.1n {vdd})
Rrst rs rstb 1k
* 31 -> 32 at tch (pulse V1 -> V2, held to the end)
Vdn dn 0 pulse({vdd} 0 1 80p 80p 1 2)
Vup up 0 pulse(0 {vdd} 1 80p 80p 1 2)
Rp0 dn p0 1k
Rp1 dn p1 1k
Rp2 dn p2 1k
Rp3 up p3 1k
Rs0 dn s0 1k
Rs1 dn s1 1k
Xdiv vdd 0 clk rstb p0 p1 p2 p3 s0 s1 fb divider
Xpfd vdrv 0 0 fb upl upbl dnl dnbl pfd
Cwfb fb 0 15f
.include circuits/divider.spice

.subckt divwin_bench_inv a y vdd vss wn=1 rr=2
XN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w={wn*rr} l=0.15 ad={0.29*wn*rr} as={0.29*wn*rr} pd={2*(wn*rr+0.29)} ps={2*(wn*rr+0.29)}
.ends

.option method=trap
.control
set numdgt=12
let vdd_v = vddc
let vm = vdd_v/2
let per = 1.25n
let ts = per/50
let tst = 120n
let off = 0
let tch = 0
let trl = 0
let nw = 0
let wfrom = -1
let wto = -1
let j = 0
let na = 0
let nb = 0
let wild = 0
* --- find the reload edge at N = 31 ---
tran $&ts $&tst 0 $&ts
let tf2 = -1
meas tran tf2 when v(fb)=vm fall=2
let vv = v(xdiv.pout)
let nv = length(vv)
let tt = time[1,nv-1]
let x0 = vv[0,nv-2]
let x1 = vv[1,nv-1]
let upx = (x0 lt vm) * (x1 ge vm) * (tt lt tf2)
let kre = mean(upx)*length(upx)
let trel = -1
if kre > 0
  meas tran trel when v(xdiv.pout)=vm rise=$&kre
end
let trl = trel
echo "reload_edge_ns = $&trl"
let tst = trl + 85n
* --- sweep the change through it ---
while j < 25
  let off = -20p + j*5p
  let tch = trl + off
  alter @vdn[pulse] = [ $&vdd_v 0 $&tch 80p 80p 1 2 ]
  alter @vup[pulse] = [ 0 $&vdd_v $&tch 80p 80p 1 2 ]
  tran $&ts $&tst 0 $&ts
  let vv = v(fb)
  let nv = length(vv)
  let x0 = vv[0,nv-2]
  let x1 = vv[1,nv-1]
  let upx = (x0 lt vm) * (x1 ge vm)
  let nup = floor(mean(upx)*length(upx) + 0.5)
  let r2 = -1
  let r3 = -1
  let r4 = -1
  if nup >= 4
    meas tran r2 when v(fb)=vm rise=2
    meas tran r3 when v(fb)=vm rise=3
    meas tran r4 when v(fb)=vm rise=4
  end
  let na = (r3 - r2)/per
  let nb = (r4 - r3)/per
  let offp = off*1e12
  let wild = 0
  if nup < 4
    let wild = 1
  end
  if abs(na - 31) > 0.01
    if abs(na - 32) > 0.01
      let wild = 1
    end
  end
  if abs(nb - 32) > 0.01
    let wild = 1
  end
  echo "offset_ps = $&offp  per_a = $&na  per_b = $&nb  wild = $&wild"
  if wild = 1
    let nw = nw + 1
    if wfrom < 0
      let wfrom = offp
    end
    let wto = offp
  end
  let j = j + 1
end
echo "wild_runs = $&nw"
echo "wild_from_ps = $&wfrom"
echo "wild_to_ps = $&wto"
.endc
.end
