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
clean clone of commit 0ab8d22 on 2026-12-24, with an empty HOME and nothing else running, the
two configurations side by side: 19 min 59 s of wall time and 99.5 CPU minutes, `signoff run
signoff/bermix.toml` 1175 s (its spec check 767 s, its faults 407 s) and `signoff run
signoff/mixer_lo.toml` 222 s (doc/notes/run_times.md). Every row of both configurations was met
there. bermix ended in SIGNOFF OPEN, with only its model fault (below) open, and mixer_lo in
SIGNOFF PASS. Every figure equals that of the .ci/run of 08cfa88, on the drawing before the
core's substrate ties, except the mismatch offset, whose fixed-seed samples follow the order of
the extracted devices (doc/notes/offset.md). The datasheet (doc/datasheet.md) gives every figure with its source and run. The drawn core mixer_lo (lo_buffer and mixer) was simulated as its
Magic extraction, capacitance only, in every bench, and lna, balun, if_amp and bias as
schematics. signoff's own table marks every row "schematic", because the blocks around the core
are. The noise figure is an estimate from .noise (Friis, with the quad held switched and the
back end referred to the conversion gain measured with the LO on), as ngspice has no periodic
noise analysis.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Bench | Netlist of the core |
|---|---|---|---|---|---|---|---|
| Conversion gain (voltage), long range (dB) | 28 min | 39.02 | 32.72 | 36.98 | 43.29 | chain | extracted |
| Range step, whole chain, LO running (dB) | 14 to 18 | 16.24 | 14.77 | 15.69 | 17.23 | step | extracted |
| S11, worst over 76 to 81 GHz (dB) | -8 max (-10 stretch) | -12.37 | -13.78 | -12.04 | -11.05 | sparam | extracted (RF pair load) |
| DSB noise figure at 77 GHz, estimate (dB) | 10 max (8 stretch at tt) | 4.68 | 7.99 | 4.85 | 2.84 | noise | extracted |
| Input P1dB, short range (dBm) | -28 min | -20.60 | -15.79 | -19.98 | -24.76 | model | extracted |
| Phase margin, long range (deg) | 55 min | 72.9 | 79.5 | 71.0 | 65.7 | stability | extracted |
| Phase margin, short range (deg) | 55 min | 68.0 | 73.7 | 67.3 | 61.0 | stability | extracted |
| Phase margin, common mode (deg) | 55 min | 78.3 | 81.1 | 80.5 | 75.2 | stability | extracted |
| Supply power (mW) | 175 max at tt | 166.7 | 152.1 (not judged) | 132.9 (not judged) | 187.1 (not judged) | chain | extracted |
| Largest HBT VCE, four runs (V) | 1.5 max | 1.342 | 1.301 | 1.410 | 1.449 | chain | extracted |
| Model against transistors (dB) | 1 max | 0.49 | 0.22 | 0.62 | 0.22 | model | extracted |
| IF offset from mismatch, 20 samples at tt (mV) | reported | sigma 22.1, mean -7.8 | | | | offset | extracted |

The model bench (bermix/model_bench.py) fits Rapp curves to held-quad block runs of the LNA and
the short-range RF pair, takes the mixer gain in each range from LO-on runs and the IF amplifier
from AC, and solves the short-range P1dB with bermix/model.py. Its long-range gain meets its own
15 ns chain transient within 0.62 dB at every corner (the model note). Its planted fault, the
short-range tail drawn 3 um long, moves the P1dB to -29.18 dBm at ff_cold, but at ss_hot and
ss_cold the faulted curves miss a Rapp curve by more than the fit's 0.1 dB, so the bench stops
there and signoff counts the row as an error, not a catch.

The range step is taken with the LO running. The step bench runs the whole chain in each range
at a 200 MHz IF (2 ns of settling, one IF period fitted) and carries that step to 50 MHz by the
ratio between the ranges of the held IF part (quad emitters to IF output, AC) at 50 and 200
MHz. That split matches direct 50 MHz runs of the whole chain (25 ns a range, `make step-
direct` on a5ddd4b, same circuit) within 0.05 dB at tt, ss_hot and ff_cold (16.22, 14.74 and
17.18 dB direct, doc/notes/range_step.md). The four chain runs are 15 ns in long range at -40
dBm, then 1.5 ns in short range at -28 dBm with the LO at 77 GHz, and 1.5 ns each at 76 and 81
GHz.

Rows of the project's own, from the same run:

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Bench |
|---|---|---|---|---|---|---|
| LNA and balun gain, 76 to 81 GHz against 77 GHz (dB) | -3 min | -0.21 | -0.56 | -0.12 | -0.27 | sparam |
| Worst conversion gain plus worst band flatness (dB) | 28 min | 32.16 (goal over all corners) | | | | chain, sparam |
| IF common mode after a supply ramp, against the operating point (mV) | 50 max | <0.001 | <0.001 | <0.001 | <0.001 | startup |

The drawn core has its own configuration, signoff/mixer_lo.toml, whose run in the same
.ci/run ended in SIGNOFF PASS: zero DRC errors, an LVS match, the layout fault caught, and
core_vce_max met at every corner on the extraction. The cell is 160.2 by 255.6 um
(40,961 um2), drawn by layout/core.py with hand-listed wires, a mirrored half and one
equal-length crossover at the axis (doc/notes/layout_drawing.md).

![mixer_lo, drawn core](doc/mixer_lo.png)

| Core bench, extraction | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Largest HBT VCE of the core (V, row core_vce_max, 1.5 max) | 1.339 | 1.300 | 1.410 | 1.389 |
| LO swing at the quad bases, 76, 77 and 81 GHz, fitted from 1.5 to 2.5 ns (V) | 0.664, 0.656, 0.624 | 0.499, 0.491, 0.457 | 0.601, 0.592, 0.560 | 0.765, 0.758, 0.728 |

Other figures of the bermix run:

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| LNA NF at 77 GHz (dB) | 3.76 | 5.90 | 3.70 | 2.45 |
| LNA and balun available gain (dB) | 18.5 | 14.7 | 16.6 | 21.7 |
| Back end DSB NF, referred to the LO-on gain (dB) | 16.08 | 18.59 | 15.29 | 14.14 |
| Switching efficiency, LO-on gain over held gain (2/pi is ideal) | 0.575 | 0.493 | 0.539 | 0.607 |
| LNA and balun gain at 77 GHz (dB) | 24.7 | 20.9 | 23.3 | 27.1 |
| Whole chain at 200 MHz IF with the LO running, long and short range (dB) | 38.41, 22.63 | 31.54, 17.34 | 36.33, 21.05 | 43.05, 26.21 |
| Step parts: LO-on step at 200 MHz, held IF ratio at 50 and 200 MHz (dB) | 15.79, 8.83, 8.38 | 14.20, 8.91, 8.33 | 15.28, 8.80, 8.40 | 16.84, 9.00, 8.61 |
| IF loop crossover, long and short range (MHz) | 308, 304 | 213, 225 | 366, 347 | 399, 393 |
| IF output DC offset with no mismatch, LO running (mV) | -3.35 | -1.55 | -2.66 | -4.88 |

The smallest DC VCE of the chain (vce_dc_min_v, 0.61, 0.49, 0.59 and 0.66 V) is on an HBT that
no row judges: the off short-range pair in long range, or the bias cell's ratio-current copies.
At ff_cold the largest VCE is on the LNA's second gain device since its cascode bases moved to
54% of the rail (doc/notes/band_edge_vce.md).

Every locked row that has a bench is met at every locked corner on the extraction of the core.
The supply power has 8.3 mW of margin at tt. The drawn core brought the IF output's DC offset
with no mismatch from -32.5 to -3.3 mV at tt and from -48.1 to -4.9 mV at ff_cold, and more LO
at the quad at every corner, at a cost of about 0.9 dB of long-range gain. The range step,
taken with the LO running, spans 14.77 to 17.23 dB.

`make crossed JOBS=7` ran whole on 67866a7, the circuit of this CI run, at all twenty
combinations (doc/notes/crossed.md): every row is met wherever it judges, the step spans 14.77 to
17.23 dB, and the largest VCE is 1.449 V (ff_cold, 3.63 V, -40 C, LO at 76 GHz), within the 1.45 V
design target. `make compression JOBS=2` on the same commit gives at most 0.28 dB of compression
at -28 dBm and 0.73 dB at -24 dBm over the locked corners, with 1.499 V as the largest VCE, at
ff_cold and -24 dBm (doc/notes/compression.md). What is still missed or not built is listed in
signoff/pending with its figures:

- The model's fault is caught at ff_cold only.
- The back end's DSB noise figure against its 16 dB floor: over it at every 125 C combination,
  18.92 dB at worst.
- layout/core.py is 574 lines against about 400 aimed at.
- CI took 212.8 and 203.3 CPU minutes with the model on 08cfa88 and ff71802, over the 180
  allowed, and 146.6, 99.5 and 103.0 on 2644111, 0ab8d22 and ddb6979 with the same benches
  (116.3 before the model, on 30e5991).

The cuts, their attempts and the design failures met on the way are in doc/notes/: the drawn
core against the routed one, the range step with the LO running and its terms, the LNA's
headroom at the band edges, the run times, and the notes of the earlier cuts.

## Getting started

Two commands do all set-up on a fresh machine with the kit and tools of this project
(ngspice 45, KLayout, Magic, netgen, the IHP SG13G2 kit under PDK_ROOT, python3 and signoff).

| Command | What it does |
|---|---|
| `make chain` | installs the Python packages, draws the core and runs the whole chain at the typical corner on its extraction, printing its conversion gain (about 6 minutes) |
| `make check` | installs the Python packages and runs the tests (pytest); .ci/run calls it |

Other targets: `make sim BENCH=step CORNER=ss_hot` runs one bench at one corner,
`make tables` regenerates the device tables, `make gds` draws the core (KLayout with the kit's
PCells), `make picture` renders doc/mixer_lo.png from it, `make plots` draws the datasheet's
plots into doc/ (its model plots read the model bench's run folders of the last `signoff run`,
and it fails without them), and `make signoff` runs
the sign-off on every configuration in signoff/. Four sweeps are too long for CI and write their tables
into doc/notes/, with `JOBS=N` simulations at once:

| Target | What it runs | Table |
|---|---|---|
| `make crossed` | the chain (long range, short range and the two band-edge runs), the noise bench, the short-range chain at -40 and -28 dBm (15 ns), sparam, the step with the LO running, stability and start-up at the 20 combinations of tt, ss_hot, ff_cold and the two passive crossings of crossed/crossed.toml with 2.97 and 3.63 V and -40 and 125 C (160 runs); `CROSSED="--corners tt --output build/crossed.md"` runs a part | doc/notes/crossed.md |
| `make compression` | the short-range chain at -40, -28 and -24 dBm at the four locked corners | doc/notes/compression.md |
| `make step-direct` | the whole chain's step from direct 50 MHz runs with the LO (25 ns a range) against the step bench's split, at tt, ss_hot and ff_cold | doc/notes/step_direct.md (its last run did not complete in one piece, and its figures are in doc/notes/range_step.md) |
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
| bermix/ | device sweep, measurement code (sine fit, noise arithmetic), the chain model, the chain, step, noise, core and model command benches and post scripts, the compression, direct-step and crossed-corner sweeps |
| signoff/ | configuration, the locked limits copy and the pending list |
| doc/ | design review, notes on design failures and runs, plots |
| layout/ | the script that draws the core mixer_lo, and its picture |
| tests/ | pytest, with its own cases in tests/cases/ and the planted faults in tests/faults/ |

## Not built or not run yet

- The model's planted fault is caught at ff_cold only; at ss_hot and ss_cold the bench stops on
  its fit (signoff/pending).
- CI with the model and its fault took 212.8 CPU minutes and 43.6 minutes on 8 cores on 08cfa88,
  over the 180 CPU minutes allowed and the 35 minutes aimed at, 146.6 CPU minutes and 28.6
  minutes on 2644111, and 99.5 and 103.0 CPU minutes and about 20 minutes on 0ab8d22 and
  ddb6979. The item stays open until the spread between runs is understood.
- The conversion gain at 76 and 81 GHz on transistors is not a bench of CI. The datasheet's band
  plot is the model's, and the last chain runs at the band edges are on 270dd58's circuit.
- Mismatch was run only by the offset bench, 20 samples at tt. No mismatch sample of the core
  bench or of the chain.
- No check in CI measures the distance from each part of the core's N+ Activ to a substrate tie
  (latch-up rule LU.b), which the kit's deck judges on whole Activ shapes only. It was measured
  once outside the repository, 9.8 um at most (doc/notes/layout_drawing.md).
- Wire resistance of the core, antenna and density rules were not run (capacitance-only
  extraction).

signoff/pending lists each of these, and each missed figure.
