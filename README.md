# climb-tile

A per-tile clock PLL IP for a many-core accelerator on SKY130 (sky130A), 1.8 V
(1.71 to 1.89 V), -40 to 125 C. The tile's power manager steps its clock from
400 to 800 MHz in 25 MHz steps off a 25 MHz reference (integer N = 16..32),
and the loop stays locked while the die heats and cools under it. A
current-starved three-stage ring VCO with a 31-unit thermometer capacitor bank
is retuned band by band for process and temperature; a TSPC pulse-swallow
divider, a tri-state PFD, a switched-source charge pump with a 5-bit trim, a
third-order passive filter, a window comparator on the control voltage and a
tapered output buffer complete the loop. What sets it apart is a ratio-set
bandwidth: one V/R reference feeds the pump and the ring's fixed current, and
a gain count taken at power-up sets the pump's trim, so the loop gain is the
reference frequency times resistor ratios times a count.

Every analog block is a hand-written SPICE subcircuit of the kit's devices
(circuits/), each with its own ngspice bench (benches/). The control logic
(SystemVerilog), the C++ loop model, the drawn VCO and the C bring-up
routines are not built yet: they stand on the pending list
(signoff/pending), with the rules they must keep in doc/design.md.

```
 ref 25M ->+-----+ up/dn +----+  +-------------+ vctrl +-----------------+ osc_o  +--------+
           | pfd |------>| cp |->| lpf R2 C1 C2 |------>| vco: 3-stage    |------->| outbuf |-> clk 400-800M
 fb ------>+-----+       +----+  |  R3 C3, pre  |      | starved ring,   |        +--------+    into 1 pF
  ^              trim[4:0]^  ^ ir +------^------+       | graded bank     |
  |                       |  |           | vtap         +-----------------+ osc_d
  |  +--------+ +-------+ |  +--- bias: beta multiplier, V/R ref (ir) ------------+
  +--| pcount |<|presc45|<+--------------------------------------------------------+
     | scount |>| (MC)  |       wcomp: ABOVE/BELOW on the filter, precharge tap VTAP (SEL)
     +--------+ +-------+       --> climb_ctrl (SystemVerilog, 25 MHz; not built yet)
         ^ P[3:0], S[1:0]
```

## Results

Every figure is from the schematic (kit devices with junction areas and
estimated wire loads, ngspice 45), unless it says estimate; nothing is drawn
yet, so no figure is from an extracted layout. Each names the run that made
it. Corners: tt (1.8 V, 27 C), ss (1.71 V, 125 C, res and cap high), ff
(1.89 V, -40 C, res and cap low).

### Loop at 800 MHz (N = 32), transistors, two-run form (`bash benches/loop.sh CORNER`)

The whole transistor loop runs at about 10 minutes of one thread per
microsecond here, and settling takes 3 to 8 us, so the loop is shown in the
specification's two-run form (doc/review.md, R7): a settling run with
transistor bias, PFD, pump, filter and comparators around an oscillator and
divider fitted at the corner to the transistor VCO (benches/loop_settle.sp),
and ten reference cycles with every block on transistors, started in lock
(benches/loop.sp). Each figure names its run. The table is the sign-off
run's (`signoff run signoff/climb.toml`, bench `loop`, 2026-12-20, on a clean
clone); hand runs of the same script (`bash benches/loop.sh tt|ss|ff`) gave
the same figures but the spur, which read -70.9 / -71.9 / -66.4 dBc there: a
ten-cycle record resolves the sidebands only to a few dB at this level. The lock time counts from the release at Vmid with
the reference's first edge 2-5 ns off; the transistor run starts 447 ps
from lock, and its error passes zero and runs on to -261..-398 ps in ten
cycles while the VCO's frequency still creeps after its start (doc/review.md,
O5).

| figure | tt | ss | ff | run |
|---|---|---|---|---|
| band, trim (binary search at Vmid; trim = round(K/dC) - 1, K = 902) | 6, 7 | 0, 9 | 15, 6 | calibration on the transistor VCO |
| gain count dC (W = 256) | 116.5 | 94.4 | 129.9 | same |
| locked (both runs) | 1 | 1 | 1 | both |
| lock time from Vmid with a phase error, us | 5.01 | 8.09 | 3.37 | settling run |
| VCO cycles between feedback edges | 32 in all 9 periods | 32 in all 9 | 32 in all 9 | transistor run |
| the pump's charge per cycle against the phase error (the correction's sign) | rises 0.026 fC/ps (r^2 0.99); static offset -30 ps | 0.023 fC/ps (0.99); -56 ps | 0.032 fC/ps (1.00); -20 ps | transistor run |
| reference spur, dBc (row -33, stretch -40) | -71.5 | -72.1 | -73.2 | transistor run |
| power at 800 MHz with the 1 pF load, mW (row 28, tt) | 8.07 | 6.92 | 9.95 | transistor run |

![lock transient at tt](doc/plots/loop_tt.png)

Loop analysis at tt (estimate, build/bin/loopcalc with Kvco 561.8 MHz/V and
Icp 25 uA from the tt calibration, and the filter as drawn from
benches/lpf.sp at tt: R2 9.40 kOhm, C1 132.1 pF, C2 5.32 pF, R3 31.3 kOhm,
C3 1.04 pF): crossover 0.62 MHz, closed-loop bandwidth 1.13 MHz (row
0.8-1.6), phase margin 54.3 deg with the PFD's sampling lag (58.7 without;
row 45), peaking 1.6 dB. The model's sweep over every N, band and corner is
not built.

### Output range, transistor VCO bench (`bash benches/vco.sh CORNER TEMP`)

bias + VCO + its tap loads, 32 bands at VL, Vmid, VH (0.32, 0.50, 0.68 VDD),
by hand; the sign-off run of 2026-12-20 (bench `vco`) gave the same figures.

| point | f_low MHz (row <= 400) | f_high MHz (row >= 800) | least overlap % (row >= 3) | largest step % | Kvco at Vmid, band near 800 MHz, MHz/V |
|---|---|---|---|---|---|
| tt 27 C | 251.5 | 1233.4 | 50.0 | 3.78 | 543 |
| tt -40 C | 264.7 | 1339.2 | 48.1 | 3.93 | 538 |
| tt 125 C | 229.9 | 1099.0 | 52.4 | 3.71 | 548 |
| ss -40 C | 196.5 | 1055.4 | 41.1 | 4.45 | 497 |
| ss 125 C | 177.8 | 893.9 | 43.7 | 4.07 | 479 |
| ff -40 C | 353.2 | 1671.3 | 59.3 | 3.65 | 577 |
| ff 125 C | 303.2 | 1397.5 | 58.7 | 3.57 | 586 |

Band 16 at Vmid drifts +-8.1% over -40..125 C at tt (`bash benches/vco.sh
drift`). VCO power 3.97 mW with its taps at 771 MHz (benches/vco_tt.sp, tt).
[Tuning curves at tt](doc/plots/vco_tuning.png) (tools/plot_vco_tuning.py).

### Duty at 800 MHz into 1 pF (`signoff sim signoff/climb.toml duty`)

VCO + output buffer + 1 pF, untrimmed: 47.88-48.06% (tt), 45.96-46.16% (ss),
49.50-49.63% (ff); 20 mismatch samples at tt 46.40-49.24% (row 45-55).

### Blocks (each block's bench at tt, ss, ff and the crossings; doc/notes/)

| block | figure | run |
|---|---|---|
| bias | IR_VCO 20.01 uA, IR_CP 12.51 uA, IB 10.1 uA at tt; IR/VDD flat within 0.2% over 1.71-1.89 V; start-up <= 0.49 us; <= 237 uW | benches/bias.sh |
| cp | Icp 3.115-99.69 uA over the 32 codes (tt); up/down mismatch over VL..VH <= 2.29%; <= 275 uW | benches/cp.sh |
| pfd | reset pulse 204-332 ps over the corners; gain 1.03-1.04 over +-100 ps, no dead zone to 5 ps | benches/pfd.sh |
| lpf + wcomp | precharge within 1.44 mV of VTAP 0.5 us after each SEL step (C1 132 pF, worst ss -40 C) | benches/lpf_pre.sp |
| wcomp | thresholds within 0.45 mV of 0.32/0.68 VDD, hysteresis 19.6-26 mV, offset 3 sigma 8.0/9.5 mV (60 samples), <= 73 uW | benches/wcomp.sp |
| presc45 | counts to 2.0 GHz at ss -40 C (slowest point), 3.6 GHz at tt and ff | benches/presc45.sh |
| divider | N = 16, 23, 32 exact at 400 and 800 MHz; 31 <-> 32 changes all 31 or 32; 0.145 mW at 800 MHz | benches/divider.sh |
| outbuf | duty 50.1% (tt), 48.7-51.0% over corners, 3.4-4.1 mW into 1 pF | benches/outbuf.sp |

### Not built yet

The loop model (settling, ramps, bandwidth and margin over every N, band and
corner, jitter, bring-up, agreement with the transistors), the control
logic, its flow, the drawn VCO and the bring-up routines: on
signoff/pending.

## Commands

Two commands do all the set-up on a fresh Debian machine of this kind (as
root; the kit under $PDK_ROOT, ngspice and the `signoff` command are the
machine's own):

    apt-get update && apt-get install -y g++ make python3 && make loop
        # the main job: builds meas/ and model/, then the transistor loop at
        # tt (benches/loop.sh), printing its figures (about 15 minutes)
    apt-get update && apt-get install -y g++ make python3 && make test
        # the tests: unit tests of meas/ and model/, then
        # `signoff run signoff/climb.toml`, whole (about 25 minutes on 8 cores)

The test command is `make test`.

`.ci/run` installs what it uses (g++, make, python3 from Debian), builds
everything from source, runs `make test` and prints signoff/pending.

Other targets: `make bench B=cp C=ss` (one block bench, benches/cp.sp, at one
corner), `make vco C=ff T=125` (the VCO's tuning bench at a corner and
temperature), `make duty C=ss`, `make corners` (the VCO at all six
corner-temperature points).

## Sign-off

The project needs the machine's sign-off command, `signoff` (`signoff help`):
`make test` runs `signoff run signoff/climb.toml` over every row of the
specification's locked limits (signoff/climb.limits.toml, a copy that is never
edited). Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed stands on signoff/pending, with its reason; that
is where the project stands now.

## Layout of the repository

- circuits/: one leaf block a file (bias, pfd, cp, lpf, vco, presc45,
  pcount, scount, wcomp, outbuf) and the levels above (divider.spice,
  pll.spice). doc/blocks.md: the ports, currents and codes between them.
- benches/: plain ngspice decks, run by `benches/run DECK CORNER [TEMP]
  [VDD]` (benches/header writes a corner's model lines); the sign-off
  benches vco.sh, duty.sh and loop.sh.
- meas/: the C++ measurements (edges, fractional-cycle frequency, duty, PFD
  phase error, lock, spur, tuning figures, mean, count) with their tests.
- model/: loopcalc, the small-signal loop analysis, with its tests.
- signoff/: climb.toml, the locked limits' copy, pending.
- doc/: review.md (the project's review table), failures.md (design
  failures, cause and fix), design.md (rules for the parts not built yet),
  notes/ (each block's design notes with its measured figures), plots/.
