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

The figures below come from the `signoff run` of each configuration that .ci/run made on a
clean clone of commit 94f9cc2 on 2026-12-21, with an empty HOME (green, 22 min 0 s of wall
time). The drawn core mixer_lo (lo_buffer and mixer) was simulated as its Magic extraction,
capacitance only, in every bench, and lna, balun, if_amp and bias as schematics. signoff's
own table marks every row "schematic", because the blocks around the core are. The noise
figure is an estimate from .noise (Friis, with the quad held switched and the back end
referred to the conversion gain measured with the LO on), as ngspice has no periodic noise
analysis.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Bench | Netlist of the core |
|---|---|---|---|---|---|---|---|
| Conversion gain, long range (dB) | 28 min | 39.94 | 33.66 | 38.25 | 43.85 | chain | extracted |
| Range step, whole chain (dB) | 14 to 18 | 16.88 | 14.80 | 16.42 | 17.85 | step | extracted |
| S11, worst over 76 to 81 GHz (dB) | -8 max (-10 stretch) | -12.37 | -13.75 | -12.04 | -11.05 | sparam | none (LNA and balun) |
| DSB noise figure at 77 GHz, estimate (dB) | 10 max (8 stretch at tt) | 4.64 | 7.85 | 4.76 | 2.83 | noise | extracted |
| Input P1dB, short range (dBm) | -28 min | not built | | | | model | |
| Phase margin, long range (deg) | 55 min | 72.9 | 79.5 | 71.0 | 65.7 | stability | extracted |
| Phase margin, short range (deg) | 55 min | 68.5 | 74.4 | 68.1 | 61.5 | stability | extracted |
| Phase margin, common mode (deg) | 55 min | 78.3 | 81.2 | 80.5 | 75.3 | stability | extracted |
| Supply power (mW) | 175 max at tt | 166.7 | 151.7 (not judged) | 133.2 (not judged) | 187.5 (not judged) | chain | extracted |
| Largest HBT VCE, both runs (V) | 1.5 max | 1.319 | 1.280 | 1.387 | 1.452 | chain | extracted |
| Model against transistors (dB) | 1 max | not built | | | | model | |
| IF offset, sigma of 20 samples at tt (mV) | reported | 18.9 | | | | offset | extracted |

The range step is the product of the step bench's two ratios between the ranges, each with
the quad held: 50 MHz from the quad's emitters to the IF output, and 77 GHz from RFIN to the
quad's emitters, because RANGE now also picks the mixer's RF pair.

Rows of the project's own, from the same run:

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Bench |
|---|---|---|---|---|---|---|
| LNA and balun gain, 76 to 81 GHz against 77 GHz (dB) | -3 min | -0.26 | -0.65 | -0.16 | -0.31 | sparam |
| Worst conversion gain plus worst band flatness (dB) | 28 min | 33.0 (goal over all corners) | | | | chain, sparam |
| IF common mode after a supply ramp, against the operating point (mV) | 50 max | <0.001 | <0.001 | <0.001 | <0.001 | startup |

The drawn core has its own configuration, signoff/mixer_lo.toml, whose run in the same
.ci/run ended in SIGNOFF PASS: zero DRC errors, an LVS match and core_vce_max met at every
corner on the extraction. The cell is 138.8 by 313.6 um (43,528 um2), drawn by
layout/core.py.

![mixer_lo, drawn core](doc/mixer_lo.png)

| Core bench, extraction | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Largest HBT VCE of the core (V, row core_vce_max, 1.5 max) | 1.320 | 1.282 | 1.389 | 1.384 |
| LO swing at the quad bases, 76, 77 and 81 GHz (V) | 0.606, 0.596, 0.567 | 0.455, 0.447, 0.416 | 0.547, 0.536, 0.508 | 0.703, 0.691, 0.664 |
| Core gain, RF pair bases to core outputs at 77 GHz, short-range pair (dB) | -1.97 | -2.81 | -2.27 | -1.64 |

Other figures of the bermix run:

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| LNA NF at 77 GHz (dB) | 3.77 | 5.91 | 3.71 | 2.45 |
| LNA and balun available gain (dB) | 18.4 | 14.7 | 16.6 | 21.7 |
| Back end DSB NF, referred to the LO-on gain (dB) | 15.80 | 18.17 | 14.83 | 13.94 |
| Switching efficiency, LO-on gain over held gain (2/pi is ideal) | 0.595 | 0.520 | 0.571 | 0.623 |
| LNA and balun gain at 77 GHz (dB) | 25.2 | 21.3 | 24.0 | 27.2 |
| Held gain from the quad's emitters, long and short range (dB) | 18.8, 1.8 | 17.8, 1.1 | 19.0, 1.4 | 19.6, 2.3 |
| Step parts, IF and RF (dB) | 8.46, 8.43 | 8.66, 6.15 | 8.45, 7.96 | 8.63, 9.22 |
| IF loop crossover, long and short range (MHz) | 308, 298 | 213, 221 | 366, 340 | 399, 386 |
| Smallest DC VCE of a conducting HBT outside the bias cell (V) | 0.782 | 0.677 | 0.852 | 0.800 |

The smallest DC VCE leaves out the short-range RF pair, which is off in the long-range
operating point, and the bias cell; at ss_hot it is the mixer's quad-bias replica. The bias
cell's ratio-current copies (xvbe_copy, xdelta_copy) sit lowest at 0.68, 0.51 and 0.73 V at tt,
ss_hot and ss_cold, and at 0.82 V at ff_cold (the last from the same chain at ff_cold, 3.63 V,
-40 C in `make crossed` on 270dd58).

Every locked row that has a bench is met at every corner on the extraction of the core, and
the supply power has 8.3 mW of margin at tt. The twenty crossings of process, supply and
temperature are run by `make crossed` (doc/notes/crossed.md on 270dd58, and
doc/notes/crossed_ff_cold_hot.md on 81c1e06 for ff_cold at 3.63 V and 125 C, where the chain
first lost its operating point). Every row that they judge is met at every crossing: long-range
gain 32.96 to 44.07 dB, DSB noise estimate 7.92 dB at worst, short-range compression at
-28 dBm 0.20 dB at worst, largest VCE 1.454 V, S11 -10.44 dB at worst, range step 14.80 to
17.85 dB and phase margins 60.3 degrees and up. Supply power is judged at the typical corner
only; that table's marks on tt at 3.63 V come from an older judging in the script and are
explained in doc/notes/back_end_and_range.md. The budget's floors and design targets that are
still missed are listed in signoff/pending with their figures:

- The back end's DSB noise figure against its 16 dB floor: 18.17 dB at ss_hot here, and over
  16 dB at every 125 C crossing (17.39 to 18.53 dB).
- The largest VCE at ff with wcs passives, 3.63 V and -40 C is 1.454 V, 4 mV over the 1.45 V
  design target, and 1.452 V at ff_cold in this run (the row, 1.5 V, is met).
- At ff_cold and -24 dBm in short range the LNA's second cascode reaches 1.579 V
  (`make compression`), over the specification's 1.5 V; at -28 dBm the largest VCE there is
  1.450 V.

The short-range P1dB on transistors is now above -24 dBm at every locked corner: the
compression at -24 dBm is 0.45 dB at worst (ff_cold, doc/notes/compression.md). The
specification's row is -28 dBm, judged by the model once it exists.

The cuts, their attempts and the design failures met on the way are in doc/notes/: the LNA's
bias from ratios, the back end set by ratios and RANGE ahead of the IF amplifier, the
sensitivity table, the crossed corners and compression, the stability bench's operating
point, and the run times, beside the notes of the earlier cuts.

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
- The conversion gain at 76 and 81 GHz is not a bench of CI. It was run on the extraction at
  the two lowest-gain crossings, ss with bcs passives and ss_hot, both at 2.97 V and 125 C
  (33.02 and 32.21 dB, and 33.73 and 32.78 dB, at 76 and 81 GHz; doc/notes/back_end_and_range.md),
  not at the others.
- Mismatch was run only by the offset bench, 20 samples at tt. No mismatch sample of the core
  bench or of the chain.
- Wire resistance of the core, antenna and density rules were not run (capacitance-only
  extraction).

signoff/pending lists each of these, and each missed figure.
