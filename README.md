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

The figures below come from the `signoff run signoff/bermix.toml` that .ci/run made on a clean
clone of commit 3e92e19 on 2026-12-21. The drawn core mixer_lo (lo_buffer and mixer) was
simulated as its Magic extraction, capacitance only, in every bench, and lna, balun, if_amp
and bias as schematics. signoff's own table marks every row "schematic", because the blocks
around the core are. The noise figure is an estimate from .noise (Friis, with the quad held
switched and the back end referred to the conversion gain measured with the LO on), as
ngspice has no periodic noise analysis.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Bench | Netlist of the core |
|---|---|---|---|---|---|---|---|
| Conversion gain, long range (dB) | 28 min | 41.71 | 36.85 | 42.98 | 42.13 | chain | extracted |
| Range step at 50 MHz (dB) | 14 to 18 | 15.69 | 15.74 | 15.72 | 15.69 | step | extracted |
| S11, worst over 76 to 81 GHz (dB) | -8 max (-10 stretch) | -14.10 | -16.20 | -14.09 | -11.80 | sparam | extracted |
| DSB noise figure at 77 GHz, estimate (dB) | 10 max (8 stretch at tt) | 4.66 | 8.37 | 4.24 | 3.02 | noise | extracted |
| Input P1dB, short range (dBm) | -28 min | not built | | | | model | |
| Phase margin, long range (deg) | 55 min | 72.3 | 77.9 | 73.1 | 66.3 | stability | extracted |
| Phase margin, short range (deg) | 55 min | 70.4 | 69.4 | 63.2 | 65.3 | stability | extracted |
| Phase margin, common mode (deg) | 55 min | 68.3 | 69.6 | 70.2 | 66.7 | stability | extracted |
| Supply power (mW) | 175 max at tt | 169.2 | 150.9 | 142.3 | 186.6 (not judged) | chain | extracted |
| Largest HBT VCE, both runs (V) | 1.5 max | 1.352 | 1.343 | 1.439 | 1.434 | chain | extracted |
| Model against transistors (dB) | 1 max | not built | | | | model | |
| IF offset, sigma of 20 samples at tt (mV) | reported | 35.2 | | | | offset | extracted |

Rows of the project's own, from the same run:

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Bench |
|---|---|---|---|---|---|---|
| LNA and balun gain, 76 to 81 GHz against 77 GHz (dB) | -3 min | -0.50 | -0.93 | -0.50 | -0.46 | sparam |
| Worst conversion gain plus worst band flatness (dB) | 28 min | 35.9 (goal over all corners) | | | | chain, sparam |
| IF common mode after a supply ramp, against the operating point (mV) | 50 max | <0.001 | <0.001 | <0.001 | <0.001 | startup |

The drawn core has its own configuration, signoff/mixer_lo.toml, whose run in the same
.ci/run ended in SIGNOFF PASS: zero DRC errors, an LVS match and core_vce_max met at every corner
on the extraction. The cell is 138.8 by 268.9 um (37,319 um2), drawn by layout/core.py.

![mixer_lo, drawn core](doc/mixer_lo.png)

| Core bench, extraction | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Largest HBT VCE of the core (V, row core_vce_max, 1.5 max) | 1.355 | 1.346 | 1.442 | 1.392 |
| LO swing at the quad bases, 76, 77 and 81 GHz (V) | 0.542, 0.549, 0.519 | 0.435, 0.427, 0.396 | 0.520, 0.513, 0.493 | 0.603, 0.607, 0.525 |
| Core gain, RF pair bases to core outputs at 77 GHz, short range (dB) | 3.72 | 2.84 | 3.62 | 4.06 |

Other figures of the bermix run:

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| LNA NF at 77 GHz (dB) | 3.61 | 6.04 | 3.40 | 2.36 |
| LNA and balun available gain (dB) | 18.4 | 12.8 | 17.4 | 21.2 |
| Back end DSB NF, referred to the LO-on gain (dB) | 16.49 | 17.42 | 14.26 | 15.83 |
| Switching efficiency, LO-on gain over held gain (2/pi is ideal) | 0.595 | 0.531 | 0.571 | 0.618 |
| LNA and balun gain at 77 GHz (dB) | 23.8 | 20.6 | 25.3 | 23.6 |
| Held gain, long and short range (dB) | 22.0, 6.3 | 21.4, 5.7 | 22.1, 6.4 | 22.3, 6.6 |
| IF loop crossover, long and short range (MHz) | 263, 378 | 185, 329 | 293, 467 | 341, 431 |
| Smallest DC VCE of any HBT (V) | 0.780 | 0.671 | 0.853 | 0.760 |

Every locked row that has a bench is met at every corner on the extraction of the core. The
supply power has 5.8 mW of margin at tt. The budget's floors that the next cut still misses
are listed in signoff/pending with their figures, from the same run or from the sweeps
below:

- Short-range P1dB on transistors near -26.2 dBm at ff_cold and -26.1 dBm at ss_cold
  (`make compression`), against the budget's -24 dBm floor. The specification's row is
  -28 dBm, judged by the model once it exists.
- The back end's DSB noise figure, 17.4 dB at ss_hot and 16.5 dB at tt, against its 16 dB
  floor.
- At ff with wcs resistors and capacitors, 3.63 V and -40 C, the RF pair reaches 1.555 V in
  the short-range run (`make crossed`), and at ff_cold and -24 dBm a core HBT reaches 1.527 V
  (`make compression`).

The next cut, its attempts and the design failures met on the way are in doc/notes/: the
next cut of the LNA, mixer and IF amplifier, the LO swing on the extracted core, the layout,
the noise referral, the offset, the crossed corners and compression, and the run times.

## Getting started

Two commands do all set-up on a fresh machine with the kit and tools of this project
(ngspice 45, KLayout, Magic, netgen, the IHP SG13G2 kit under PDK_ROOT, python3 and signoff).

| Command | What it does |
|---|---|
| `make chain` | installs the Python packages, draws the core and runs the whole chain at the typical corner on its extraction, printing its conversion gain (about 6 minutes) |
| `make check` | installs the Python packages and runs the tests (pytest); .ci/run calls it |

Other targets: `make sim BENCH=step CORNER=ss_hot` runs one bench at one corner,
`make tables` regenerates the device tables, `make gds` draws the core (KLayout with the kit's
PCells), `make picture` renders doc/mixer_lo.png from it, and `make signoff` runs the sign-off
on every configuration in signoff/. Three sweeps are too long for CI and write their tables
into doc/notes/, with `JOBS=N` simulations at once:

| Target | What it runs | Table |
|---|---|---|
| `make crossed` | the chain, the noise bench, the short-range chain at -40 and -28 dBm (15 ns), sparam, step, stability and start-up at the 20 combinations of tt, ss_hot, ff_cold and the two passive crossings of crossed/crossed.toml with 2.97 and 3.63 V and -40 and 125 C (160 runs); `CROSSED="--corners tt --output build/crossed.md"` runs a part | doc/notes/crossed.md |
| `make compression` | the short-range chain at -40, -28 and -24 dBm at the four locked corners | doc/notes/compression.md |
| `make sensitivity` | the LNA and balun gain at tt with the res, cap or hbt corner set alone at bcs and wcs | doc/notes/sensitivity.md |

## Sign-off

The project needs `signoff`, the sign-off tool installed on these machines (`signoff help`).
It runs the benches of signoff/bermix.toml at the four locked corners and holds each figure
to the specification's rows, which are in the locked signoff/bermix.limits.toml. The drawn
core has its own configuration, signoff/mixer_lo.toml, with DRC, LVS, extraction and the
locked signoff/mixer_lo.limits.toml. Only a
run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is listed in signoff/pending, which CI prints.

## Repository

| Folder | Contents |
|---|---|
| cells/ | one block a file, hand-written SPICE; cells/bermix.spice is the top level |
| benches/ | ngspice decks of the benches, and the circuit of the chain's command bench |
| bermix/ | device sweep, measurement code (sine fit, noise arithmetic), the chain, noise and core command benches and post scripts, the compression and crossed-corner sweeps |
| signoff/ | configuration, the locked limits copy and the pending list |
| doc/ | design review, notes on design failures and runs, plots |
| layout/ | the script that draws the core mixer_lo, and its picture |
| tests/ | pytest, with its own cases in tests/cases/ and the planted faults in tests/faults/ |

## Not built or not run yet

- The Python model and its bench (P1dB in short range, agreement with the chain), the circuit
  fault that moves a model figure, and the datasheet.
- The conversion gain at 76 and 81 GHz is not a bench of CI. It was run once at ss_hot on the
  extraction (36.7 and 35.5 dB, doc/notes/next_cut.md), not at the other corners.
- Mismatch was run only by the offset bench, 20 samples at tt. No mismatch sample of the core
  bench or of the chain.
- Wire resistance of the core, antenna and density rules were not run (capacitance-only
  extraction).

signoff/pending lists each of these, and each missed figure.
