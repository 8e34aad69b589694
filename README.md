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

All figures are schematic (no block is drawn yet), from `signoff run signoff/bermix.toml` at
commit 341be8c on 2026-12-20. The .ci/run of commit 733db20 on a clean clone gave the same
figures, and the LO swing below. The noise figure is an estimate from .noise (Friis, with the
quad held switched and referred to the DSB conversion gain), as ngspice has no periodic noise
analysis.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Bench |
|---|---|---|---|---|---|---|
| Conversion gain, long range (dB) | 28 min | 42.9 | 35.3 | 44.5 | 46.0 | chain |
| Range step at 50 MHz (dB) | 14 to 18 | 16.01 | 16.08 | 16.06 | 15.98 | step |
| S11, worst over 76 to 81 GHz (dB) | -8 max (-10 stretch) | -13.7 | -14.5 | -13.8 | -11.7 | sparam |
| DSB noise figure at 77 GHz, estimate (dB) | 10 max (8 stretch at tt) | 5.67 | **11.32** | 4.93 | 2.97 | noise |
| Input P1dB, short range (dBm) | -28 min | not built | | | | model |
| Phase margin, long range (deg) | 55 min | 69.0 | 73.3 | 69.7 | 64.7 | stability |
| Phase margin, short range (deg) | 55 min | 70.2 | 78.8 | 73.1 | 62.4 | stability |
| Phase margin, common mode (deg) | 55 min | 67.0 | 68.0 | 69.0 | 65.7 | stability |
| Supply power (mW) | 175 max at tt | 125.9 | 108.3 | 109.3 | 144.5 | chain |
| Largest HBT VCE, both runs (V) | 1.5 max | 1.293 | 1.244 | 1.403 | **1.524** | chain |
| Model against transistors (dB) | 1 max | not built | | | | model |
| IF offset, 20 samples (mV) | reported | not built | | | | offset |

Rows of the project's own:

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Bench |
|---|---|---|---|---|---|---|
| LNA and balun gain, 76 to 81 GHz against 77 GHz (dB) | -3 min | -0.52 | -0.84 | -0.47 | -0.49 | sparam |
| Worst conversion gain plus worst band flatness (dB) | 28 min | 34.4 (goal over all corners) | | | | chain, sparam |
| IF common mode after a supply ramp, against the operating point (mV) | 50 max | <0.001 | <0.001 | <0.001 | <0.001 | startup |

Two rows are missed and stand in signoff/pending. The noise figure at ss_hot misses because
the LNA keeps only 10.7 dB of available gain there (18.0 dB at tt) and the back end sees a
balun output of 17 ohm. The largest VCE misses at ff_cold in the short-range run at -28 dBm,
on the second LNA cascode. Other figures of the same run:

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| LNA NF at 77 GHz (dB) | 3.66 | 6.60 | 3.45 | 2.15 |
| LNA and balun available gain (dB) | 18.0 | 10.7 | 17.0 | 23.2 |
| Back end DSB NF, quad held (dB) | 19.4 | 20.2 | 16.6 | 18.6 |
| LNA and balun gain at 77 GHz (dB) | 23.6 | 18.2 | 25.1 | 26.1 |
| Held gain, long and short range (dB) | 23.6, 7.5 | 22.8, 6.7 | 23.8, 7.8 | 24.0, 8.0 |
| IF loop crossover, long and short range (MHz) | 148, 203 | 107, 159 | 154, 215 | 191, 256 |
| LO swing at the quad bases, 77 GHz, differential amplitude (V) | 0.519 | 0.384 | 0.497 | 0.590 |

The blocks draw 126 mW at tt against the plan's 128 mW. The LO buffer takes 16.7 mA, above
its 14 mA budget, because with 3 mA followers only 0.41 V of LO reached the quad, and the
LNA takes 6.9 mA of its 10 mA. Design failures met on the way, and what is still open in
each block, are in doc/notes/.

## Getting started

Two commands do all set-up on a fresh machine with the kit and tools of this project
(ngspice 45, the IHP SG13G2 kit under PDK_ROOT, python3 and signoff).

| Command | What it does |
|---|---|
| `make chain` | installs the Python packages and runs the whole chain at the typical corner, printing its conversion gain (about 5 minutes) |
| `make check` | installs the Python packages and runs the tests (pytest); .ci/run calls it |

Other targets: `make sim BENCH=step CORNER=ss_hot` runs one bench at one corner,
`make tables` regenerates the device tables, and `make signoff` runs the sign-off on every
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
| tests/ | pytest, with its own cases in tests/cases/ |

## Not built or not run yet

- The Python model and its bench (P1dB in short range, agreement with the chain).
- The offset bench, a fixed-seed mismatch run of 20 samples. No mismatch sample has been run.
- The drawn core of lo_buffer and mixer, with its DRC, LVS and extraction. Every figure above
  is schematic with estimated wire loads.
- The planted faults, and the datasheet.
- The LO swing at 76 and 81 GHz in the chain bench (it prints 77 GHz only).

signoff/pending lists each of these, and each missed row with its figure.
