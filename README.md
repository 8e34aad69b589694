# BERMIX

BERMIX is one receive channel of a 76 to 81 GHz FMCW radar in IHP SG13G2. A two-stage
npn13G2 cascode LNA takes the antenna signal from a 50 ohm port, a lumped balun turns it
differential, and a Gilbert mixer driven by an HBT LO buffer converts it to an IF of 1 to
100 MHz. A fully differential sg13_hv amplifier gives the IF gain, and the RANGE pin switches
its feedback ratio between a long-range and a short-range gain. The chip runs from one
2.97 to 3.63 V supply from -40 to 125 C, and every bias current is mirrored from a 50 uA
reference.

```
             +-----+   +-------+   +--------+   +---------+
 RFIN  ----->| lna |-->| balun |==>| mixer  |==>| if_amp  |==> IFP, IFN
  50 ohm     +-----+   +-------+   |  quad  |   |  RANGE  |    10k diff, 2 pF each
 LOP, LON ===>[ lo_buffer ]=======>|  bases |   +---------+
  100 ohm                          +--------+
 IREF ----> bias ----> ib_lna  ib_lo  ib_mix  ib_if
```

The LNA is sized by its noise measure. bermix/sweep.py tabulates fT, maximum gain, NFmin, the
optimum noise source impedance and the noise measure of npn13G2 against current density at
77 GHz for every corner (bermix/tables/). Each stage runs at the density of minimum noise
measure, and its emitter size is chosen so that the real part of the optimum source
impedance is 50 ohm (Nx=7, 51 ohm at 6.3 mA/um2 in the tt table). The emitter coil is
50 ohm over 2 pi fT.

![npn13G2 at tt](doc/npn13g2_tt.png)

## Results

All figures are schematic (no block is drawn yet), from the `signoff run signoff/bermix.toml`
that .ci/run made on a clean clone of commit d2ae7f4 on 2026-12-20. The noise figure is an
estimate from .noise (Friis, with the quad held switched and referred to the DSB conversion
gain), as ngspice has no periodic noise analysis.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Bench |
|---|---|---|---|---|---|---|
| Conversion gain, long range (dB) | 28 min | 43.6 | 37.1 | 45.2 | 45.4 | chain |
| Range step at 50 MHz (dB) | 14 to 18 | 16.01 | 16.08 | 16.06 | 15.98 | step |
| S11, worst over 76 to 81 GHz (dB) | -8 max (-10 stretch) | -14.1 | -15.7 | -14.1 | -11.9 | sparam |
| DSB noise figure at 77 GHz, estimate (dB) | 10 max (8 stretch at tt) | 5.45 | 9.85 | 4.71 | 3.16 | noise |
| Input P1dB, short range (dBm) | -28 min | not built | | | | model |
| Phase margin, long range (deg) | 55 min | 69.0 | 73.3 | 69.7 | 64.7 | stability |
| Phase margin, short range (deg) | 55 min | 70.2 | 78.8 | 73.1 | 62.4 | stability |
| Phase margin, common mode (deg) | 55 min | 67.0 | 68.0 | 69.0 | 65.7 | stability |
| Supply power (mW) | 175 max at tt | 134.9 | 118.0 | 116.2 | 153.1 | chain |
| Largest HBT VCE, both runs (V) | 1.5 max | 1.302 | 1.274 | 1.425 | 1.443 | chain |
| Model against transistors (dB) | 1 max | not built | | | | model |
| IF offset, 20 samples (mV) | reported | not built | | | | offset |

Rows of the project's own:

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Bench |
|---|---|---|---|---|---|---|
| LNA and balun gain, 76 to 81 GHz against 77 GHz (dB) | -3 min | -0.53 | -1.38 | -0.44 | -0.50 | sparam |
| Worst conversion gain plus worst band flatness (dB) | 28 min | 35.7 (goal over all corners) | | | | chain, sparam |
| IF common mode after a supply ramp, against the operating point (mV) | 50 max | <0.001 | <0.001 | <0.001 | <0.001 | startup |

Every row that has a bench is met at every corner. The margins are thin on the noise figure
at ss_hot (0.15 dB) and on the largest VCE at ff_cold (57 mV). Other figures of the same run:

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| LNA NF at 77 GHz (dB) | 3.62 | 6.13 | 3.40 | 2.23 |
| LNA and balun available gain (dB) | 18.3 | 12.2 | 17.4 | 22.5 |
| Back end DSB NF, quad held (dB) | 19.2 | 19.7 | 16.3 | 18.5 |
| LNA and balun gain at 77 GHz (dB) | 24.3 | 20.2 | 25.8 | 25.6 |
| Held gain, long and short range (dB) | 23.6, 7.5 | 22.8, 6.7 | 23.8, 7.8 | 24.0, 8.0 |
| IF loop crossover, long and short range (MHz) | 148, 203 | 107, 159 | 154, 215 | 191, 256 |
| LO swing at the quad bases, 77 GHz, differential amplitude (V) | 0.519 | 0.383 | 0.497 | 0.590 |

The blocks draw 135 mW at tt against the plan's 128 mW. The LO buffer takes 16.7 mA, above
its 14 mA budget, because with 3 mA followers only 0.41 V of LO reached the quad. The LNA
takes 9.5 mA of its 10 mA. The first whole run at the four corners, at commit 341be8c,
missed the noise figure at ss_hot (11.32 dB) and the largest VCE at ff_cold (1.524 V). The
LNA's second pass and the design failures met on the way, with what is still open in each
block, are in doc/notes/.

## Getting started

Two commands do all set-up on a fresh machine with the kit and tools of this project
(ngspice 45, the IHP SG13G2 kit under PDK_ROOT, python3 and signoff).

| Command | What it does |
|---|---|
| `make chain` | installs the Python packages and runs the whole chain at the typical corner, printing its conversion gain (about 5 minutes) |
| `make check` | installs the Python packages and runs the tests (pytest); .ci/run calls it |

Other targets: `make sim BENCH=step CORNER=ss_hot` runs one bench at one corner,
`make tables` regenerates the device tables, `make gds` draws the core (KLayout with the kit's PCells), `make picture` renders doc/mixer_lo.png from it, and `make signoff` runs the sign-off on every
configuration in signoff/.

## Sign-off

The project needs `signoff`, the sign-off tool installed on these machines (`signoff help`).
It runs the benches of signoff/bermix.toml at the four locked corners and holds each figure
to the specification's rows, which are in the locked signoff/bermix.limits.toml. Only a
run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is listed in signoff/pending, which CI prints.

## Repository

| Folder | Contents |
|---|---|
| cells/ | one block a file, hand-written SPICE; cells/bermix.spice is the top level |
| benches/ | ngspice decks of the benches |
| bermix/ | device sweep, measurement code (sine fit, noise arithmetic), the chain post script and the noise command bench |
| signoff/ | configuration, the locked limits copy and the pending list |
| doc/ | design review, notes on design failures and runs, plots |
| layout/ | the script that draws the core mixer_lo, and its picture |
| tests/ | pytest, with its own cases in tests/cases/ and the planted faults in tests/faults/ |

## Not built or not run yet

- The Python model and its bench (P1dB in short range, agreement with the chain).
- The offset bench, a fixed-seed mismatch run of 20 samples. No mismatch sample has been run.
- The chain and the other benches of the whole channel on the extraction of the drawn core.
  Every figure above is schematic with estimated wire loads. The core itself (mixer_lo, drawn
  by layout/core.py) is clean in DRC and LVS and has its own configuration and bench; its
  figures are in the layout note under doc/notes/.
- The planted circuit faults, and the datasheet.

signoff/pending lists each of these, and each missed row with its figure.
