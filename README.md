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
(signoff/pending), with the rules they must keep in docs/design.md.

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

RESULTS_TABLE

## Commands

Two commands do all the set-up on a fresh Debian machine of this kind (the
kit under $PDK_ROOT, ngspice, and the `signoff` command on the PATH):

    make loop      # the main job: the transistor loop at tt, printing its figures
    make test      # the tests: unit tests of meas/ and model/, then
                   # `signoff run signoff/climb.toml`, whole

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
  pll.spice). docs/blocks.md: the ports, currents and codes between them.
- benches/: plain ngspice decks, run by `benches/run DECK CORNER [TEMP]
  [VDD]` (benches/header writes a corner's model lines); the sign-off
  benches vco.sh, duty.sh and loop.sh.
- meas/: the C++ measurements (edges, fractional-cycle frequency, duty, PFD
  phase error, lock, spur, tuning figures, mean, count) with their tests.
- model/: loopcalc, the small-signal loop analysis, with its tests.
- signoff/: climb.toml, the locked limits' copy, pending.
- docs/: review.md (the project's review table), failures.md (design
  failures, cause and fix), design.md (rules for the parts not built yet),
  notes/ (each block's design notes with its measured figures), plots/.
