# cicada-hop

cicada-hop is a fast-hopping carrier generator for the ultra-wideband ranging front end of a
presence and distance sensing chip, built at transistor level on SKY130. It divides a 1056 MHz
clock into 528 MHz quadrature, mixes it with a 3960 MHz quadrature LO in one single-sideband
mixer, and gives the three Band Group 1 carriers (3432, 3960 and 4488 MHz) on a differential
output. A hop between carriers takes under 3 ns. The image sideband is held down by matching in
the quadrature paths and by a phase and gain trim on the LO.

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

All figures below are from the transistor-level schematic, simulated in ngspice 45 by the
bench named in the table, at every corner of the locked limits (tt, ss_cold, ss_hot, ff_cold).
Nothing here comes from an extracted layout or from the model yet: neither exists so far.

| Row of the specification | Limit | Result | Where | Bench |
|---|---|---|---|---|
| Bands produced at their carrier | 3 | 3 | every corner | bands |
| Differential output swing, worst band | at least 400 mVpp | 537 mVpp (985 at tt) | ss_hot, band 1 | bands |
| Power from VDD | at most 42 mW | 30.7 mW | tt | bands |
| Hop settling, worst of 12 hops | at most 3 ns | 2.96 ns (2.20 at tt) | ss_hot | hop |
| Divider quadrature error, clockwise, sigma of 20 draws | at most 0.8 deg | 0.54 deg | ss_hot | divider |
| Divider quadrature error, counter-clockwise, sigma of 20 draws | at most 0.8 deg | 0.55 deg | ss_hot | divider |
| Highest other spur, worst of 20 draws | at most -26 dBc | -26.4 dBc (2376 MHz, band 3) | ff_cold | trim |
| LO feedthrough, worst of 20 draws (stretch) | at most -40 dBc | -34.1 dBc, missed | tt | trim |
| Image before trim, worst of 20 draws (model) | at most -38 dBc | not built: the model does not exist yet | | model |
| Image after trim (transistors, extracted) | at most -42 dBc | not built: needs the model's code | | trim |
| Model against transistors | at most 3 dB | not built | | trim |
| Logic bench, reset test, slack and routing | | not built: no RTL yet | | logic, flow |

For reference, the untrimmed image that the trim bench measures on the transistors at code
(8, 8) is -39.2 dBc at tt and -36.8 dBc at ss_hot (worst of 20 draws at the output), and the
project's own row on the output's third carrier harmonic gives -33.6 dBc at ff_cold against
-26 dBc. All of it is from the `signoff run` of the commit that carries this table, on the
schematic (no layout is drawn yet).

Rows not yet met or not yet built are listed in `signoff/pending`, which CI prints.

## Getting started

The project needs ngspice, Magic, netgen and the SKY130 PDK under `$PDK_ROOT`, and `signoff`,
the project's sign-off command, on the PATH. Only a last line of `SIGNOFF PASS` from `signoff run`
is signed off; `SIGNOFF OPEN` means every failure is on the pending list.

```
make setup            # Python packages: numpy, pytest, matplotlib
make typical test     # whole circuit at tt, bands 1, 2 and 3; then the tests
```

`make typical` runs the `bands` bench at the typical corner and prints its figures (bands
produced, output swing, power, each band's tank amplitude and highest spur). `make test` runs the
measurement tests (`python3 -m pytest -q tests`). `make tables` rebuilds the gm/ID and delay
tables in `build/tables`, `make hop`, `make divider` and `make trim` run the other benches at tt,
and `make signoff` runs the whole sign-off, which is what CI does (`.ci/run`).

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuit/` | one SPICE subcircuit a block, and `cicada_hop.spice`, the whole circuit |
| `benches/` | ngspice testbenches: `bands`, `hop`, `divider` |
| `cicada/` | measurement code (coherent DFT, settling, quadrature error) and the bench scripts |
| `sizing/` | the gm/ID and CML delay table generator |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | measurement tests, test inputs (`cases/`) and planted faults (`faults/`) |
| `doc/` | datasheet, design review, design failures and the plot script |
