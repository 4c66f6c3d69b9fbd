# cicada-hop

cicada-hop is a fast-hopping carrier generator for the ultra-wideband ranging front end of a
presence and distance sensing chip, built at transistor level on SKY130. It divides a 1056 MHz
clock into 528 MHz quadrature, mixes it with a 3960 MHz quadrature LO in one single-sideband
mixer, and gives the three Band Group 1 carriers (3432, 3960 and 4488 MHz) on a differential
output. A hop between carriers is to settle within 3 ns. The hop bench gives 2.56 ns at tt and
3.04 ns at the slow corners with hop_logic's standard cells simulated from the kit's netlists,
which carry no junction areas or wiring and so understate the hop at the slow corners. The
image sideband is held down by matching in the quadrature paths and by a phase and gain trim on
the LO, whose one code for both bands is chosen by an error model built from short block
simulations.

```
 LOI±, LOQ± ──► quad_buffer ──LO_I±, LO_Q±──► ┌────────── mixer_core ──────────┐
 3960 MHz        PH[3:0], GN[3:0]             │ ssb_mixer: two Gilbert cells,   │
                                              │   R_LO and R_RF degeneration    ├─TANK±─► out_buffer ─► OUT±
 CK± ──────────► divider ─────IF_I±, IF_Q±──► │ band_bank: MIM units, switches  │    │     (100 fF a side)
 1056 MHz        clockwise, counter-clockwise └────────────────────────────────┘    │
                 or DC by tail steering                 ▲  CAP_A, CAP_B        load_inductor
 BAND[1:0], HOP, RST_N ─► hop_logic ─ DIV_CW, DIV_CCW, DIV_DC ──┘                   (2 nH, Q 8)
 IREF (100 µA) ─► bias_tree ─► every tail current
```

The divider's phase sequence picks the sideband: clockwise gives 4488 MHz, counter-clockwise
3432 MHz, and its DC mode passes the LO itself (3960 MHz). The band bank retunes the tank for
each carrier.

## Results

mixer_core (the two Gilbert cells and the band bank) is drawn. Every whole-circuit bench
(bands, hop, trim, headroom) simulates its C-only extraction, and the divider bench and the
model's block decks load their blocks with it too. The other blocks are simulated from their
schematics, and hop_logic also runs as RTL and through the stock OpenROAD flow. All figures
below come from the `signoff run signoff/cicada_hop.toml` inside one clean-clone `.ci/run` of
commit 976ade1 in ngspice 45, at the four locked corners (tt, ss_cold, ss_hot, ff_cold), with
mismatch over the fixed draws 1 to 20 where a row says so. The core's own row comes from
`signoff run signoff/mixer_core.toml` in the same run.

| Row of the specification | Limit | Result | Where | Bench | Status |
|---|---|---|---|---|---|
| Bands produced at their carrier | 3 | 3 | every corner | bands | met |
| Differential output swing, worst band | at least 400 mVpp | 421 mVpp (788 at tt) | ss_hot, band 1 | bands | met |
| Power from VDD | at most 42 mW | 39.23 mW | tt | bands | met |
| Hop settling, worst of 6 hops | at most 3 ns | 3.038 ns\* (2.561 at tt) | ss_cold | hop | missed |
| Divider quadrature error, clockwise, sigma of 20 draws | at most 0.8 deg | 0.459 deg | ss_cold | divider | met |
| Divider quadrature error, counter-clockwise, sigma of 20 draws | at most 0.8 deg | 0.473 deg | ss_cold | divider | met |
| Image before trim, worst band, worst of 20 draws (model) | at most -38 dBc | -42.09 dBc (-46.28 at tt) | ff_cold, draw 2 | model | met |
| Image after the model's one code, worst band, 20 draws (transistors) | at most -42 dBc | -51.42 dBc | tt, draw 2 | trim | met |
| Model against transistors, worse band, every draw and corner | at most 3 dB | 14.35 dB (30 of 80 draws over) | ss_cold, draw 1 | trim | missed |
| Highest other spur, worst of 20 draws | at most -26 dBc | -27.96 dBc (LO in band 3) | ss_hot, draw 3 | trim | met |
| Model yield after trim, 200 draws (stretch) | at least 0.99 below -45 dBc | 1.00 (worst -45.89 dBc) | tt | model | met |
| LO feedthrough, worst of 20 draws (stretch) | at most -40 dBc | -35.80 dBc | tt, draw 12 | trim | missed |
| Logic testbench failures | 0 | 0 of 219 checks | RTL | logic | met |
| Unknown outputs after reset (Icarus) | 0 | 0 of 504 samples | RTL | logic | met |
| Setup slack, slow and fast Liberty, 5 % derate | at least 0 ns | -0.732 ns | ss_n40C_1v60 | flow | missed |
| Hold slack, slow and fast Liberty, 5 % derate | at least 0 ns | +0.079 ns | ff_n40C_1v95 | flow | met |
| Routing and antenna violations | 0 | 0 | routed | flow | met |

\* hop_logic's standard cells are simulated from the kit's netlists, which carry no junction
areas and no wiring. These understate the logic's delay, and so the hop, at the slow corners.

The project's own rows guard the review's cases. All use the extracted core except
divider_hd3, which comes from the divider bench, and trim_centre, which comes from the model.

| Own row | Limit | Result | Where | Bench | Status |
|---|---|---|---|---|---|
| LO path error at the untrimmed code, nominal | at most 0.5 deg | 0.108 deg | tt | model | met |
| Third carrier harmonic at the output | at most -26 dBc | -37.34 dBc | ff_cold | bands | met |
| Mixer Vds - Vdsat, lowest instant | at least 0.05 V | 0.082 V | ss_hot | headroom | met |
| VDD less the IREF pin voltage | at least 0.35 V | 0.864 V | ss_cold | bands | met |
| Start-up, band 2 within 0.1 dB | at most 8 ns | 11.38 ns (8.39 to 11.38) | ss_hot | bands | missed |
| Tank amplitude spread over the bands | at most 1.5 dB | 5.07 dB (3.77 to 5.07) | ss_cold | bands | missed |
| Rise of any line from TANK to OUT | at most 1 dB | 15.31 dB (13464 MHz) | ff_cold, band 3 | bands | missed |
| Steady period ripple, worst band | at most 0.5 % | 0.743 % | ff_cold, band 1 | hop | missed |
| IF third harmonic at the RF port, worst of 20 draws | at most -28 dBc | -27.88 dBc | ff_cold, draw 15 | divider | missed |
| Hop settling on the 20 draws, five HOP offsets | at most 3 ns | 3.403 ns\* (35 of 80 draws over) | ss_hot, draw 10 | trim | missed |
| Highest other spur, 3 dB margin | at most -29 dBc | -27.96 dBc | ss_hot, draw 3 | trim | missed |
| mixer_core image under exact quadrature drive | at most -90 dBc | -86.31 dBc | ss_hot | core | missed |

\* As in the first table, from the kit's cell netlists without junction areas or wiring.

The model chose PH codes 7 to 9 and GN codes 3 to 12 over the 80 draws. It agrees with the
transistors within 3 dB on 50 of the 80 draws. The 30 misses are draws trimmed to between -52
and -70 dBc, where the gap is 0.04 to 0.47 deg of vector error against the model's 0.03 deg
budget, and the design failures note explains why the block decks cannot follow there. Its
phase-noise floor, an estimate from .noise, has medians of -148.5 to -154.8 dBc/Hz at 100 MHz
offset over the corners and bands. mixer_core
passes DRC in the kit's KLayout deck and in Magic, LVS in netgen and its extraction, and its
layout fault fails LVS as it must. The four planted faults (two in circuits, one of them moving
the model's trim_centre figure, one in the layout and one in the logic) are each caught. The
failure notes in `doc/failures.rst` hold the attempts behind each miss.

Each block's shortest bench was also run once at five crossed corners (ss at 85 C with
resistors and capacitors low, ff at -40 C with them high, ff at 85 C and 1.71 V, tt at -40 C and
at 85 C; `make crossed` on commit 976ade1's circuit and benches). All three bands come out at
each of them. What misses there is on the pending list: mixer headroom 0.0393 V at ss_hot with
low resistors and capacitors, power 42.38 and 42.94 mW at the two hot corners, the core's image
at four of the five, and the own rows that also miss at the locked corners.

The whole `.ci/run` took 29.9 minutes in a clean clone here, with an empty HOME, on 8 cores
(217 CPU minutes). By bench: 261 model runs at about 19 s, 80 trim runs at about 72 s (each
with its own model run), 80 divider runs at about 16 s, 4 hop runs at about 120 s, 4 bands runs
at about 90 s, 4 headroom runs at about 16 s, one flow run of about 91 s on two cores, the
logic bench under a second, and 89 s of fault reruns. These are wall times a run, with all
cores busy.

Everything not yet met is in `signoff/pending`, which CI prints. Only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on that list.

## Getting started

The project needs ngspice, Magic, netgen, KLayout, Yosys, OpenROAD-flow-scripts under
`$FLOW_HOME`, Icarus Verilog, Verilator and the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the
project's sign-off command, on the PATH. signoff is a needed tool: it runs the benches, DRC, LVS
and extraction, and judges every row. Only a last line of `SIGNOFF PASS` is signed off.

```
make setup            # Python packages: numpy, pytest, matplotlib, gdstk
make typical test     # draws mixer_core, runs the whole circuit at tt (bands 1, 2 and 3), then the tests
```

`make typical` writes `build/gds/mixer_core.gds`, then runs the `bands` bench at the typical
corner on the extracted core and prints its figures (bands produced, output swing, power, each
band's tank amplitude and worst line, start-up). `make test` runs the unit tests
(`python3 -m pytest -q tests`). `make hop`, `make divider`, `make model`, `make trim` and
`make headroom` run the other benches at tt, `make logic` runs hop_logic's testbench and reset
test, `make flow` takes hop_logic through the stock OpenROAD flow, `make core-signoff` checks
the drawn core, `make crossed` runs the crossed corners, and `make signoff` runs the whole
sign-off. CI (`.ci/run`) installs what it needs, runs the tests and signs off every
configuration in `signoff/`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuit/` | one SPICE subcircuit a block, and `cicada_hop.spice`, the whole circuit |
| `rtl/` | hop_logic in SystemVerilog, with the pins, decode and reset of `circuit/hop_logic.spice` |
| `flow/` | the stock OpenROAD flow's configuration and constraints for hop_logic |
| `layout/` | `mixer_core.py`, the gdstk script that draws mixer_core, and its plot script |
| `benches/` | ngspice testbenches (`bands`, `hop`, `divider`, the model's block decks, the core's deck) and the logic's testbenches |
| `cicada/` | measurement code, the error and noise model, and the command benches (model, trim, headroom, logic, flow) |
| `sizing/` | the gm/ID and CML delay table generator |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `corners/` | the crossed corners, run outside CI |
| `tests/` | unit tests, test inputs (`cases/`) and planted faults (`faults/`) |
| `doc/` | datasheet, design review, design failures, plots and the plot script |