# Jitter by source: design notes

Random jitter at 800 MHz (N 32, 25 MHz reference), integrated from 10 kHz
to 12.5 MHz. Every figure here is an **estimate from simulated
sensitivities and device noise**: ngspice has no periodic noise analysis
and its devices are silent in a transient, so no transient here carries
noise and none is read as random jitter. Sections 3 (but its last
row), 5.1 and 5.2 are from the schematic (kit devices, junction areas,
estimated wire loads); sections 5.3 and 5.4 are from the extracted
VCO (Magic's extraction of the drawn VCO, its fingers merged; the other
blocks schematics).

`bash benches/model.sh [tt|ss|ff]` (bench `model`) fits the loop model at
the corner (doc/notes/model-fit.md), runs loopsim, and then
`benches/jitter.sh` on the same fit, which prints `jitter_ps` (the
specification's row: at most 15 ps, stretch 11 ps) and adds its CPU to
`cpu_s`. Its log lines start `model.sh: jitter:`.

## 1. Method

### 1.1 Lock point

`build/bin/loopsim --fit FIT cal 32 T` on the corner's fit at the corner's
temperature: the logic's band search, gain counts and trim rule (K 290),
the lock point VCTRL in that band and IRP there (the fit's monotone cubic
through its levels, doc/notes/model.md, section 3.4). The loop at that point: Kvco the fitted curve's
slope, Icp the pump table at the logic's trim, the filter at the corner's
temperature, N 32, G(s) with the PFD's sampling lag (model/loopcalc.hpp).

### 1.2 The ring's own devices: ISF and frozen instants

The impulse sensitivity function (ISF) h_n(theta), in rad per coulomb, from
one transient at the lock point (benches/jitter_isf.sp: bias, a copy of
the VCO with its tap loads as benches/vco.sh builds them, 200 time steps a
cycle, trap): after the settle (tt 45 ns, ss 60 ns, ff 40 ns) and 5
kick-free cycles, 56 triangular charge kicks of 5 fC (20 ps base) 2.0
cycles apart (3.0 where the kicked node changes), 24 on na, 16 on pa, 16
on qa, each at its own place in the cycle. The settle is a run of its own
(the run-in, the same bench without kicks, 50 time steps a cycle, from
na held low); every node voltage at its end, the bench's source-held
nodes aside, starts the 200-step run through `.ic`. The kick-free cycles
take the restart's first cycle, the edges' places and the frozen
instants. The three stages are identical: stage b at phase theta is stage a
at theta - 2/3, stage c at theta - 1/3 (nb rises 2/3 of a cycle after na,
nc 1/3), so the kicks on stage a give all nine nodes; used for every
device of stages b and c and checked by hand on stage b (section 3).

Each kick's jump J comes from the interpolated crossings of na, nb and nc,
rising and falling (six edges a cycle, each at its place p_e in the cycle
read over the kick-free lead), fitted from one cycle after the kick before
to the kick and from one cycle after the kick to the next:

    t = a + b x + c x^2 + J [after],   x = phase - its mean,
    h = 2 pi f0 (-J) / q               (edges earlier: phase gained)

The c term takes the ring's slow drift. The kick's phase is read from the
same edges. Between kicks h is linear, the cycle closed.

The devices' noise at the cycle's bias points (benches/jitter_frz.sp,
ngspice's own sparse solver; KLU breaks .noise): a copy of the VCO with na,
nb, nc, pa, pb, pc, qa, qb, qc and the gate lines vbp, vbn held through
1 Ohm noiseless sense resistors at their values at 16 instants of the
lead's last cycle; the output is the sense currents summed with the ISF's
weights at that instant (E sources of the bench copy, not of the IP):

    w9 = sum_n h_n(t_k) i_n   (rad/s)

so that each device's contribution is |h_d(t_k)| sqrt(S_d(t_k)), h_d its
effective ISF, whatever nodes its current lands on. `wrdata ... all` of the
noise plot lists every device by its whole name with its flicker part
(`.1overf`, `_1overf`); the white part is the total less the flicker, the
flicker's slope is fitted over 100 kHz, 1 MHz, 10 MHz. Combined
cyclostationarily per device d:

    white    S_phi(f) = <h_d^2 W_d> / (2 pi f)^2
    flicker  S_phi(f) = <h_d sqrt(F_d)>^2 (f1 / f)^alpha / (2 pi f)^2

with the sign of h_d from the ISF for the twelve ring devices, each found
by its connections (section 2) and signed by its role: P starver h_p (its
current into p), P inverter h_n - h_p (from p into n), N inverter h_n -
h_q (from n into q), N starver h_q, on its stage's nodes (XPa: h_pa; XIap:
h_na - h_pa; XIan: h_na - h_qa; XNa: h_qa; b and c alike). A role's
several instances (fingers not merged) each take the role's sign; a device
drawn with drain and source swapped turns every instant's sign alike,
which leaves <h_d sqrt(F_d)>^2 as it is. Any other device on the ring's
nodes takes the bound <|h_d| sqrt(F_d)>^2.

### 1.3 Static sources

Everything that reaches the starvers' gate lines or VCTRL: the V/R
reference and bias, the fixed-current path and its filter, the V-to-I
with Rd and its degeneration, the I_ctrl mirrors, the sum diode and its
copy. benches/jitter_sta.sp: bias and a copy of the VCO with na held by a
source (the ring static), band and VCTRL at the lock point; output

    jo = kp v(vbp) + kn v(vbn)    (Hz)

so that noise common to both lines adds with its sign. kp and kn, the
ring's static gain on each gate line, come from the ISF transient: a 0 V
source in series with each line's starver gates (bench copy) steps by
+5 mV and -5 mV, 6 cycles each, after the kicks; per whole cycle the
frequency and the gate voltages' means, cycles within 1.5 cycles after a
step left out, and f = f0 + kp dVp + kn dVn fitted. The twelve ring devices
(by the same connections) and the bench's own elements are left out of
this sum (the former count in 1.2). Each device's share at 1 and 10 MHz is in the log and, for every
device, in `jitter/sta_shares.csv` of the run. S_phi = S_f / f^2.

### 1.4 Loop sources

- Pump (benches/jitter_pump.sp): the VCO's IRP stage fed with 12 IRP / 2
  from an ideal source, the pump at the logic's trim with UP and DN on,
  OUT held at the lock point through a 1 Ohm noiseless sense. Gated by the
  reset overlap t_on (pfd_reset_s of the fit) once a reference period:
  white times t_on fref, flicker times (t_on fref)^2.
- Filter R2 and R3: 4 k T R at the corner's temperature, R from the fit.
  R2's emf drives node A with the Norton current e s C1 / (1 + s R2 C1);
  R3's reaches VCTRL through (1/s C3) / (R3 + 1/s C3 + Z_A'), Z_A' node A
  without R3-C3.
- Both, then, through the transimpedance into VCTRL, Kvco/s and 1/(1+G).

### 1.5 Reference input, PFD, divider, output path (a stated method)

benches/jitter_edge.sp: an inverter at the PFD's logic size (N 0.84 / P
1.68) driving four of itself and 5 fF, its output held at VDD/2 through a
1 Ohm noiseless sense, the input at one rail then the other: op gives the
charging current I, ac at 100 MHz the node's C, noise the driving device's
current noise. Per transition

    sigma^2 = W t_w / (2 I^2) + k T C / I^2,   t_w = C (VDD/2) / I
    S_tau,fl(f) = (t_w / I)^2 F(f)

(white noise integrated on the node while it slews to the crossing, and
the node's k T / C when it leaves the rail; flicker as a slow change of
the delay). An edge taken once a reference period: S_tau = 2 sigma^2 /
fref + S_tau,fl, times the transitions of its path, stated from the
netlists: reference input 4 (REF to UP), PFD 4 (FB to DN), divider 13
(the VCO's OSC_D tap 2, presc45's clock buffer 2, its TSPC stage 2, POUT
driver 2, pcount's clock buffer 2, its TSPC stage 2, FB 1). Through
(2 pi fout)^2 |T|^2. The output path (the OSC_O tap 2, outbuf 4) is outside
the loop: (2 pi fout)^2 S_tau, taken once an output period. The output
buffer's duty loop: its vc moves the edges by 400 ps/V (the skew
actuator's range in circuits/outbuf.spice at tt: -9..+7 % of duty over vc
0.8-1.3 V, 16 % of a period over 0.5 V; ss's is 1.5 times, ff's 0.75),
vc's noise taken as 2 k T / 160 fF (Ci, the OTA's four devices counted
twice) spread over a 32 MHz first-order band (the loop settles in 20 ns).

### 1.6 Shaping and integration

VCO sources times |1/(1+G)|^2; reference-side sources (2 pi fout)^2
S_tau |T|^2; pump and resistors as in 1.4. Each source integrated over
10 kHz to 12.5 MHz (200 points a decade, trapezoids in ln f):

    sigma = sqrt(integral of S_phi df) / (2 pi 800 MHz)

(S_phi one-sided; the same as sqrt(2 integral of L df)). A source's share
in % is its part of the total variance; its ps, its own sigma. The
free-running VCO's phase noise at 1 MHz is (S_phi,ring + S_phi,static)/2;
its flicker corner is where the flicker parts (ring and static) equal the
white parts.

## 2. Runs, files and code

| part | deck | run folder (under the model run's) | CPU, s (tt / ss / ff) |
|---|---|---|---|
| ISF, gate-line gain | benches/jitter_isf.sp | jitter/isf | 83.5 / 87.7 / 85.3 |
| ring frozen at 16 instants | benches/jitter_frz.sp | jitter/frz | 7.4 / 8.4 / 10.0 |
| static sources | benches/jitter_sta.sp | jitter/sta | 1.2 / 1.5 / 1.4 |
| pump | benches/jitter_pump.sp | jitter/pump | 0.5 / 0.6 / 0.5 |
| logic edge | benches/jitter_edge.sp | jitter/edge | 0.2 / 0.2 / 0.2 |
| the whole estimate (ngspice and build/bin/jitter) | benches/jitter.sh | jitter | 93.3 / 98.6 / 97.7 |

The ISF row is the run-in and the 200-step run together (jitter/isf/runin
and jitter/isf); the CPU figures above are the schematic's with the
settle at 200 steps a cycle and kicks 2.5 cycles apart; section 5.3 gives
the extraction's. Three runs at most at once (run-in then ISF, pump,
edge; then frozen and static). The VCO's copies are made at run time from
the netlist in use (`$SIGNOFF_NETLIST`, the extraction or the schematic)
by awk in benches/jitter.sh, which finds the devices by their connections,
never by their names, as benches/vco_nets.sh does for the other benches:
a P starver is a PMOS gated by vbp between VDD and pa, pb or pc, an N
starver an NMOS gated by vbn between VSS and qa, qb or qc, an inverter a
device gated by one ring node that drives another from its stage's rail.
Every stage must have each, else the script fails. The copy renames the
subcircuit, puts the starvers' gates on vbp_s and vbn_s where the bench
steps them, and adds the bench's sources and E sources before `.ends`.
The nets na nb nc, pa pb pc, qa qb qc, vbp and vbn are named in both
netlists. Stage x (a, b, c) has four roles, found by connection alone:

| role | device | gate | between |
|---|---|---|---|
| p | PMOS | vbp | VDD and px |
| ip | PMOS | the stage before's node | px and nx |
| in | NMOS | the stage before's node | qx and nx |
| n | NMOS | vbn | VSS and qx |

(a follows c, b follows a, c follows b; drain and source either way). Each
copy writes `ring.map` beside its deck, a line a device, `INSTANCE
STAGE:ROLE` (the extraction's `xm66 a:ip`, the schematic's `xiap a:ip`);
a device found twice, or a stage without one of its roles, stops the
script. `build/bin/jitter total` reads the frozen copy's map for the
signed ISF of section 1.2 and the static copy's for section 1.3; it fails
on a garbled map, an instance listed twice, a stage missing a role, or a
mapped device missing from a noise table. Its log lists each role's
instances (`ring XIap: xm66`), and the shares are by role (`ring XIap`),
so the schematic and the extraction read alike.

Code: model/jitter.hpp, model/jitter.cpp (the equations above),
model/jitter_main.cpp (`build/bin/jitter isf DIR`, `build/bin/jitter total
DIR --fit FIT --cal CAL`), model/test_jitter.cpp (`make -C model test`: 125
checks: a known ISF with a known white density and with a 1/f density, a
first-order loop's closed form, the filter's transfers, shares in both
orders, an ISF from synthetic edges with drift in both signs, the gate
gain, the stage rotation, the ring map read right (a role in two
instances) and refused when missing, garbled, with a device twice or a
stage without a role, a device of each role with a known ISF and known
white and flicker noise giving its closed-form jitter (the signs of a
swapped combination or stage read 15 % or more apart), the bound off the
map, missing and garbled inputs, the command).
Plot: tools/plot_phase_noise.py.

## 3. Checks by hand (tt, on the committed fit tests/cases/fit-tt, with the first current chain)

| check | run | finding |
|---|---|---|
| kick size: 5 against 10 fC | `KICK_Q=10e-15 FIT_DIR=tests/cases/fit-tt bash benches/jitter.sh tt build/run/jit-lin-tt` against build/run/jit-try-tt | ISF rms on na, pa, qa within 0.4 %, 0.04 %, 0.6 %; point by point within 0.05e12 rad/C (peaks 7.5e12) except one point on a steep flank (0.18e12); jitter 75.24 against 75.25 ps |
| symmetry: 8 kicks on nb | `KICKS_NB=8 ... build/run/jit-sym-tt` | nb against na 2/3 of a cycle earlier: within 0.1-5 % at six points, 11 % and 18 % at two on the ISF's steep flanks, where linear interpolation between na's 24 points sets the difference |
| gap after a kick | scratch deck, 12 kicks 4 cycles apart (build/run/jit-dev/r2) | the jump moves 0.25 ps from a gap of 0.5 to 0.75 cycles, 0.06 ps to 1.0, 0.02-0.05 ps to 1.25 and beyond (of 7 ps): gap 1 cycle, its error about 1 % |
| settle | scratch decks, 60-80 ns (build/run/jit-dev/r0, r0ss, r0ff) | frequency within 1e-4 of final by 45 ns (tt), 60 ns (ss), 40 ns (ff); the fit's c term takes what remains |
| run-in at 50 steps a cycle, kicks 2.0 cycles apart (extraction, tt) | section 5.3 | the ring's frequency within 4.3e-5 of the 200-step settle's, the largest residual 0.035 ps (0.041 before), the jitter within the method's 1.4 % |
| gate-line steps | the ISF runs | the starvers' gates load vbp for about 4 ns after a step (1/gm of the sum diode into 2.5 pF): read against the gates' own voltage per cycle, not a settled level |

## 4. Approximations

1. Quasi-static noise: each device's noise at an instant is that of its
   bias frozen there (held nodes), as the cyclostationary method takes it.
2. The ISF: 24/16/16 points, linear between them; stage b and c by the
   stages' symmetry; kicks of 5 fC, linear (section 3).
3. The flicker of devices other than the twelve ring devices on the ring's
   nodes is bounded (mean of |h| sqrt(F)), not signed; they are under
   0.01 % of the total (0.0032 % on the extraction at tt, section 5.4).
4. White parts read at 100 kHz to 10 MHz are taken flat up to the ring's
   harmonics (the kit's thermal noise is).
5. The static gain on each gate line is the ring's response within a
   cycle; the sources reach the ring far below its frequency.
6. The pump's noise is gated by the reset overlap alone; the static offset
   (a few ps) is left out.
7. The reference-side edges and the output path are counted from a
   representative logic stage (section 1.5), not from each gate.
8. The loop is linear at its lock point.

## 5. Results

### 5.1 The current chain (`.ci/run` on clean clones of 3c0a212 and 8eb2e0c, bench model, 2026-12-21 and 22, schematic; the same figures)

An estimate from simulated sensitivities and device noise. Run folders
build/signoff/climb/spec/model/CORNER/jitter of that clone.

| corner | jitter, ps (row 15) | free-running VCO at 1 MHz, dBc/Hz (aim -98) | its flicker corner (aim 300 kHz) | ring's own devices at 1 MHz, dBc/Hz; their flicker corner | static sources' frequency noise at 1 / 10 MHz, Hz/rtHz | loop: band, VCTRL, Kvco, Icp, bandwidth, margin |
|---|---|---|---|---|---|---|
| tt 27 C | 15.79 | -93.4 | 246 kHz | -100.8; 57.6 kHz | 27.2 / 28.3 | 9, 0.896 V, 765 MHz/V, 17.1 uA, 1.060 MHz, 54.7 deg |
| ss 125 C | 18.08 | -92.2 | 153 kHz | -98.1; 22.6 kHz | 29.6 / 32.6 | 1, 0.853 V, 699 MHz/V, 16.5 uA, 1.099 MHz, 51.7 deg |
| ff -40 C | 13.72 | -94.2 | 348 kHz | -102.8; 100.9 kHz | 25.4 / 24.8 | 17, 0.914 V, 846 MHz/V, 19.5 uA, 1.107 MHz, 55.1 deg |

Each group's share, ps and % of the variance (the bench's log):

| group | tt | ss | ff |
|---|---|---|---|
| static sources (the VCO's current chain and bias) | 12.68, 64.5 % | 13.81, 58.4 % | 11.31, 67.9 % |
| of which MNS, the N diode | 8.73, 30.6 % | 8.79, 23.6 % | 8.11, 35.0 % |
| filter R2 and R3 | 7.49, 22.5 % | 8.64, 22.8 % | 6.43, 22.0 % |
| of which R3 | 6.69, 17.9 % | 7.74, 18.3 % | 5.73, 17.5 % |
| ring's own devices | 5.52, 12.2 % | 7.59, 17.6 % | 4.23, 9.5 % |
| pump | 1.39, 0.78 % | 1.91, 1.11 % | 1.06, 0.60 % |
| reference input, PFD, divider | 0.13 | 0.17 | 0.16 |
| output path and duty loop | 0.06 | 0.08 | 0.06 |

Phase noise by source at tt: doc/plots/phase_noise_tt.png
(`python3 tools/plot_phase_noise.py doc/plots/phase_noise_tt.png TITLE
PN_CSV` on the tt run's jitter/pn.csv of the clone of 8eb2e0c; an
estimate). The output's phase
noise is flat near -85 to -95 dBc/Hz from 10 kHz to 1 MHz: the chain's
flicker frequency noise, high-passed by the loop, below the bandwidth, and
its white part together with R3's near and above it.

### 5.2 The first current chain (`bash benches/model.sh CORNER`, run folders build/run/fit-model-CORNER, on fce10cd, 2026-12-21, schematic)

An estimate from simulated sensitivities and device noise.

| corner | jitter, ps (row 15) | free-running VCO at 1 MHz, dBc/Hz (aim -98) | its flicker corner (aim 300 kHz) | ring's own devices at 1 MHz, dBc/Hz; their flicker corner | static sources' frequency noise at 1 / 10 MHz, Hz/rtHz | loop: band, VCTRL, Kvco, Icp, bandwidth |
|---|---|---|---|---|---|---|
| tt 27 C | 75.54 | -79.2 | 2.65 MHz | -97.2; 512 kHz | 153.9 / 90.3 | 7, 0.879 V, 760 MHz/V, 18.1 uA, 1.116 MHz |
| ss 125 C | 63.00 | -81.1 | 915 kHz | -96.4; 77 kHz | 123.3 / 81.8 | 0, 0.865 V, 664 MHz/V, 16.8 uA, 1.064 MHz |
| ff -40 C | 83.37 | -78.1 | 5.81 MHz | -97.0; 1.87 MHz | 174.6 / 92.1 | 16, 0.943 V, 803 MHz/V, 20.2 uA, 1.086 MHz |

Gate-line gain (kp on vbp, kn on vbn): tt -1351 / 3649 MHz/V, ss -1400 /
2243, ff -1240 / 4896. The ring over the run-in (before the first kick): 799.22 (tt), 797.09 (ss),
799.12 MHz (ff): the fit's lock point lands within 0.4 % of 800 MHz.

Each source's share, ps and % of the variance (`build/bin/jitter total` on
each run's folder; the log lists the same):

| source | tt | ss | ff |
|---|---|---|---|
| **static sources, all** | **74.67 ps, 97.7 %** | **61.70 ps, 95.9 %** | **82.64 ps, 98.2 %** |
| static: MNS (the N sum diode, 4.8/0.6) | 57.84, 58.6 % | 40.56, 41.4 % | 68.28, 67.1 % |
| static: MNc2 (I_ctrl into the sum) | 26.21, 12.0 % | 25.09, 15.9 % | 26.69, 10.3 % |
| static: MNc (I_ctrl diode) | 25.89, 11.7 % | 24.75, 15.4 % | 26.31, 9.96 % |
| static: MPS (the sum diode) | 16.86, 4.98 % | 16.63, 6.97 % | 16.25, 3.80 % |
| static: MPS2 | 10.91, 2.09 % | 8.56, 1.84 % | 12.02, 2.08 % |
| static: MF | 7.74, 1.05 % | 7.73, 1.50 % | 7.45, 0.80 % |
| static: M1b, M1 | 7.33, 0.94 %; 7.32, 0.94 % | 8.04, 1.63 %; 8.02, 1.62 % | 6.41, 0.59 %; 6.37, 0.58 % |
| static: MN6, MN5 | 6.91, 0.84 %; 6.86, 0.82 % | 7.64, 1.47 %; 7.58, 1.45 % | 5.87, 0.50 %; 5.82, 0.49 % |
| static: Rs2, Rs1 | 6.71, 0.79 %; 6.70, 0.79 % | 7.36, 1.36 %; 7.35, 1.36 % | 5.73, 0.47 %; 5.73, 0.47 % |
| static: MA, MBx (native pair) | 4.97, 0.43 %; 4.95, 0.43 % | 5.94, 0.89 %; 5.92, 0.88 % | 3.97, 0.23 %; 3.95, 0.23 % |
| static: MP4, MP3 | 4.51, 0.36 %; 4.48, 0.35 % | 5.14, 0.67 %; 5.12, 0.66 % | 3.73, 0.20 %; 3.69, 0.20 % |
| static: Rd1..Rd4, each | 2.40, 0.10 % | | |
| static: every other device | 0.10 % together | | |
| **ring devices, all** | **8.71 ps, 1.33 %** | **9.46 ps, 2.25 %** | **9.13 ps, 1.20 %** |
| ring: XNa, XNb, XNc (N starvers) | 4.62, 4.60, 4.58 (0.37 % each) | 4.52, 4.39, 4.37 (0.48-0.52 %) | 5.18, 5.02, 5.04 (0.36-0.39 %) |
| ring: XPa, XPb, XPc (P starvers) | 1.45, 1.42, 1.42 (0.035 %) | 1.89, 1.88, 1.86 (0.09 %) | 1.04, 1.05, 1.03 (0.016 %) |
| ring: XIan, XIbn, XIcn | 1.20, 1.08, 1.08 (0.02-0.025 %) | 1.98, 1.93, 1.85 (0.09-0.10 %) | 0.78, 0.80, 0.73 (0.008-0.009 %) |
| ring: XIap, XIbp, XIcp | 0.90, 0.94, 0.92 (0.015 %) | 1.74, 1.71, 1.73 (0.075 %) | 0.57, 0.56, 0.59 (0.005 %) |
| ring: other devices on its nodes | 0.11, 0.0002 % | 0.21, 0.001 % | 0.07, 0.0001 % |
| filter R3 | 6.53, 0.75 % | 7.43, 1.39 % | 5.48, 0.43 % |
| filter R2 | 3.29, 0.19 % | 3.70, 0.35 % | 2.79, 0.11 % |
| pump | 1.42, 0.036 % | 1.86, 0.087 % | 1.03, 0.015 % |
| divider | 0.10, 0.0002 % | 0.13, 0.0004 % | 0.13, 0.0002 % |
| PFD | 0.06, 0.0001 % | 0.07, 0.0001 % | 0.07, 0.0001 % |
| reference input | 0.06, 0.0001 % | 0.07, 0.0001 % | 0.07, 0.0001 % |
| output path | 0.04, 0.00003 % | 0.06, 0.0001 % | 0.05, 0.00003 % |
| output buffer's duty loop | 0.04, 0.00003 % | 0.05, 0.0001 % | 0.04, 0.00002 % |

Phase noise by source at tt: doc/plots/phase_noise_tt.png
(`python3 tools/plot_phase_noise.py doc/plots/phase_noise_tt.png TITLE
build/run/fit-model-tt/jitter/pn.csv`, from the tt run above; an
estimate). The output's phase noise peaks near -70 dBc/Hz at 200-300 kHz,
inside the loop's bandwidth, where the static sources' flicker frequency
noise (about 900 Hz/rtHz at 10 kHz falling as 1/f^0.85 in power) is not
yet taken away by the loop.

### 5.3 The ISF run's CPU on the extraction (tt, layout D, 2026-12-22)

The ISF run is the estimate's largest part on the extracted VCO (1685
wiring capacitors). Two cuts, each measured at tt on the same fit (the
model bench's fit of run A, copied to build/sig/fit-ci) with sign-off's tt
header and netlist (the extraction), by hand: a copy of
benches/jitter.sh that runs its decks one after another,
`FIT_DIR=build/sig/fit-ci bash COPY tt DIR`; all figures are
from the extracted layout, and jitter and phase noise are estimates from
simulated sensitivities and device noise:

- run-in: the 45 ns settle at 50 steps a cycle in a run of its own, its
  end state (334 node voltages) the 200-step run's `.ic`; kick-free
  cycles 3 to 5 (the restart's first cycle and four whole ones);
- spacing: kicks 2.0 cycles apart where they were 2.5, one cycle more
  where the kicked node changes (a node's kicks walk the cycle forward,
  so its last and the next node's first stood s - 1 apart: with 2.0 alone
  that pair left one edge to fit, and `build/bin/jitter isf` failed, run
  build/x/j2). Counts kept: 24 on na, 16 on pa, 16 on qa.

| figure | A: before (bench model, clean-clone sign-off run of ebaf29a) | B: before, settle 45.05 ns (build/x/j0b) | run-in (build/x/j1) | run-in and spacing (build/x/j3) |
|---|---|---|---|---|
| ISF time points (run-in + ISF run) | 41,714 | 41,722 | 1,811 + 34,914 | 1,811 + 29,814 |
| ISF ngspice CPU-s (run-in + ISF run) | 406.6 | 298.6 | 18.5 + 263.6 | 15.1 + 161.7 |
| the estimate's CPU-s (`cpu_s`) | 452.8 | 328.8 | 324.3 | 215.4 |
| ring over the run-in, MHz | 812.3816 | 812.3816 | 812.3464 | 812.3464 |
| largest jump; largest fit residual, ps | 6.328; 0.0406 | 6.359; 0.0428 | 6.287; 0.0354 | 6.330; 0.0354 |
| gate-line gain vbp; vbn, MHz/V | -1162.1; 3849.2 | -1159.6; 3848.6 | -1160.5; 3849.9 | -1158.6; 3847.9 |
| ISF na rms; mean, 1e12 rad/C | 3.744; -0.146 | 3.726; -0.135 | 3.749; -0.183 | 3.687; -0.132 |
| ISF pa rms; mean | 1.911; 0.399 | 1.936; 0.384 | 1.520; 0.267 | 1.874; 0.313 |
| ISF qa rms; mean | 1.982; -1.039 | 1.911; -0.756 | 2.361; -0.762 | 2.447; -0.748 |
| free-running VCO at 1 MHz, dBc/Hz (ring's devices) | -93.2 (-99.8) | -93.4 (-100.4) | -93.2 (-99.8) | -93.3 (-100.2) |
| jitter, ps | 16.197 | 15.976 | 16.159 | 16.005 |
| static sources; filter R2 R3; ring, ps | 12.660; 7.520; 6.599 | 12.647; 7.520; 6.064 | 12.654; 7.520; 6.519 | 12.641; 7.520; 6.152 |
| pump; reference, PFD, divider; output path, ps | 1.398; 0.126; 0.061 | the same | the same | the same |

The bench as committed, `signoff sim signoff/climb.toml model --corner tt
--out build/final` (extraction): the same figures as the last column to
the digit (jitter 16.005 ps, row missed at 15), every other row of the
model as in A (step_settle 3.24 us, full_settle 11.8 us, ramp_slips 0,
ramp_phase 45.31 deg, ramp_freq_error 0.0081 %, bandwidth 0.940-1.347
MHz, phase margin 51.3 deg, bringup_failures 0); ISF 17.2 + 195.3 CPU-s
against A's 406.6, the estimate 242.4 against 452.8, the bench 541.4
against 738.7 (its fit 293.1 against 280.4, unchanged, gives the load's
part), 351 s wall.

CPU of the same tree moves by a third with the machine's load (A ran
beside a full sign-off run); the time points are the steadier count: the
run-in cuts the ISF's by 12 %, the spacing by 12 % more (24 % in all).

The noise of the method: A and B differ only in where the kicks land
(0.04 of a cycle later in B). Kicks 2.5 cycles apart on a ring at 812
MHz land in five clusters a node (each kick 0.60 of a cycle on), so the
ISF on pa and qa, whose flanks are steep, is read at five places; A
against B moves the jitter by 1.4 %, the ring's share by 8 %, na's rms by
0.5 %, the means of qa by 27 %. The run-in alone moved the clusters by
0.04 of a cycle the other way, and pa's and qa's rms by 20 %: the ISF of
the last run (kicks 2.0 cycles apart spread over the whole cycle, 0.07
to 0.09 of a cycle apart) resampled at each run's own kick phases (linear
and closed, as build/bin/jitter reads it; by hand) gives pa 1.76 / 1.86
/ 1.51 and qa 1.94 / 1.88 / 2.11 at A's, B's and the run-in's phases,
near each run's own figure: one ISF read at different places, not a
different ring. Tolerances taken: the ring's frequency within 1e-4 (the
settle's own criterion, section 3), the largest residual no larger, the
gate gains within 0.5 %, na's rms within 2 %, the jitter within 1.5 %
(A against B); all hold. pa and qa keep 16 kicks: their figures now come
from kicks spread over the cycle. Tried and not taken: 12 kicks each on
pa and qa (build/x/j4, with the run-in and the spacing): 26,532 time
points (11 % fewer), jitter 16.088 ps, but qa's rms 2.611 (+6.7 %) and
pa's mean 0.284 (-9 %) against 16 kicks: outside the 2 % held for na.

### 5.4 The ring's devices by connection on the extraction (tt, 2026-12-22)

An estimate from simulated sensitivities and device noise on the
extracted VCO (build/layout/vco_ext.spice after `make tools layout
extract`; the other blocks schematics). Both runs `signoff sim
signoff/climb.toml model --corner tt --out build/sim-model-tt`, on the
same layout: before, on the tree of f317ebc (run in a copy of it), with
the ring's devices known by their schematic names (none of which the extraction keeps, so all twelve took
the bound of section 1.2); after, with the map of section 2. The
extraction's map: XPa..XPc xm31, xm34, xm3; XIap..XIcp xm66, xm23, xm42;
XIan..XIcn xm154, xm78, xm89; XNa..XNc xm8, xm53, xm6 (one instance a
role, the fingers merged). The ISF run, its 56 kicks and the gate-line
gains are the same in both (the copies are the same decks).

| figure | before (names) | after (connections) |
|---|---|---|
| jitter, ps (row 15) | 16.003 | 15.727 |
| static sources (the VCO's current chain and bias), ps, % | 12.638, 62.4 % | 12.638, 64.6 % |
| filter R2 and R3, ps, % | 7.523, 22.1 % | 7.523, 22.9 % |
| ring's own devices, ps, % | 6.150, 14.8 % (all bounded) | 5.389, 11.7 % (signed) |
| of which N starvers XNa, XNb, XNc | | 2.620, 2.602, 2.585 |
| P starvers XPa, XPb, XPc | | 1.095, 1.097, 1.078 |
| N inverters XIan, XIbn, XIcn | | 1.056, 0.947, 0.948 |
| P inverters XIap, XIbp, XIcp | | 0.889, 0.842, 0.865 |
| other devices on the ring's nodes, bounded | in the row above | 0.089, 0.0032 % |
| pump; reference, PFD, divider; output path, ps | 1.398; 0.126; 0.061 | the same |
| ring's devices at 1 MHz: white; flicker, dBc/Hz; their flicker corner | -101.0; -108.0; 216 kHz | -101.0; -115.1; 59.2 kHz |
| free-running VCO at 1 MHz, dBc/Hz; its flicker corner | -93.3; 286 kHz | -93.5; 253 kHz |
| the estimate's CPU-s; the bench's wall, s | 119.2; 168 | 107.3; 147 |

Only the ring's flicker moves: the bound takes <|h_d| sqrt(F_d)>, the
signed form <h_d sqrt(F_d)>, and the white parts are the same. The signed
ring share, 5.39 ps, stands beside the schematic's 5.52 ps at tt (section
5.1, other lock point). The twelve devices also leave the static sum,
where they were 0.0001 % (the static group unchanged to the digit).
The row is still missed at tt, by 0.73 ps.

The same bench on the schematic (the committed circuits/vco.spice in
place of the extraction, sign-off's tt header, the fit above;
`SIGNOFF_HEADER=... SIGNOFF_NETLIST=build/run/cells_sch.spice
FIT_DIR=build/sim-model-tt/spec/model/tt/fit bash benches/jitter.sh tt
build/run/jit-sch-tt`) maps XPa..XNc to themselves, and its total read by
the name-based build/bin/jitter of the tree before gives the same
26.389 ps and every device's share to the digit. That run is a check of
the mapping, not a figure of the design: the extraction's lock point puts
the schematic's faster ring at 1157 MHz.

## 6. What it says, and what is open

1. With the first current chain the row was missed by 4-5 times (75.5 /
   63.0 / 83.4 ps): 96-98 % of the variance was the chain, above all the
   flicker of the N sum diode MNS. The N gate line's gain (2.2-4.9 GHz/V)
   is 1.6-4 times the P line's, so a measure on vbp alone understated it.
2. With the current chain (doc/notes/vco.md, section 2) the estimate reads
   15.8 / 18.1 / 13.7 ps: met at ff, missed at tt and ss. The chain still
   gives 58-68 % of the variance, the filter's R3 about 18 %, the ring's
   own devices 10-18 %.
3. A white frequency noise of about 17 Hz/rtHz (R3's 4kTR3 through Kvco)
   gives about 6.5 ps through this loop, since the loop passes the VCO's
   noise near and above its bandwidth with some peaking. The chain's 27-31
   Hz/rtHz from 1 to 12.5 MHz, its aim of 35 Hz/rtHz met, is therefore
   worth about 10 ps by itself, and its flicker below 1 MHz adds the rest.
4. Sizing the chain against this estimate at the VCO's 6 mW moved ss by
   0.6 ps at most (doc/failures.md, vco 29-34). What is left is outside
   the chain's sizes: a lower Kvco (the bands overlap by 16-55 % where 3 %
   is asked) with a filtered fixed part of the ring's current outside the
   chain, and less resistance in the filter with its capacitors and pump
   current scaled to keep the loop.
5. Not run: the ISF at more points (the flanks' interpolation, section 3),
   the reference-side edges gate by gate, a transistor check of the gate
   lines' gain against a settled DC step, the jitter at the lowest trimmed
   bandwidth (the row is at the logic's lock point for N 32).
