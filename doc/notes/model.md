# Model bench

The chain model (bermix/model.py) is a cascade of three stages: the LNA with its balun, the
mixer, and the IF amplifier. Each stage has a linear gain and a Rapp curve, and the IF
amplifier also has a single pole. The command bench `model` (bermix/model_bench.py) simulates
the blocks at its corner, fits the stages, solves the short-range input P1dB, and compares the
model's long-range conversion gain with its own 15 ns transient of the whole chain. The core
mixer_lo is simulated as its extraction and the other blocks as schematics, as in every bench.

## Block runs

| Run | Circuit | Analysis | Parameters |
|---|---|---|---|
| Held AC | one copy a range: 50 ohm source, LNA, balun, mixer_lo with the quad held (0.6 V across the quad bases through 50 ohm each), IF amplifier with 10 kohm and 2 pF a side, wire estimates | AC at 76, 77, 77.1 and 81 GHz from the source; AC of a differential current into the mixer outputs at 1, 50, 100 and 250 MHz | G_lna in each range, IF gain and pole in each range, mixer output impedance |
| Large signal | the short-range copy of the held circuit | transient at 77 GHz, RF at -40, -30, -27, -24, -21 and -18 dBm, 24 RF periods of settling, then 40 periods a level, fitted over the last 16 | LNA and balun curve, RF pair curve |
| IF overdrive | the short-range copy, RF source off | transient of a 100 MHz differential current into the mixer outputs, six levels for 0.3 to 2.8 V of linear output, two IF periods a level, fitted over the second | IF output limit |
| LO-on chain | the chain bench's circuit and starting values, LO at 0 dBm and 77 GHz from 100 ohm | 15 ns in long range at -40 dBm and 100 MHz IF, fitted over the last 10 ns; then 6 ns in short range at 250 MHz IF, fitted from 2 to 6 ns | cg_chain_db, G_mix in each range |
| Noise | the noise bench's LNA and back-end decks | .noise at 77 GHz and at 10 MHz, AC of the held back end at 100 MHz | LNA noise figure and available gain, back-end noise factor, held gain from the RF pair's bases |

Notes on the choices:

- cg_chain_db is taken exactly as the chain bench takes cg_long_db, from the same deck lines
  (bermix/chain.py), so the bench prints the chain's gain at its corner beside the model's.
- G_mix is the mixer's differential output at the IF amplifier's input over the RF pair's
  differential base voltage, both read from the LO-on runs.
- The RF pair's curve is read across the short-range pair's degeneration resistors (emitter
  to emitter), not at the quad emitters. With the quad held, each quad emitter feeds one
  device that is on, so its voltage is the logarithm of the RF current. At -18 dBm it swings
  about four thermal voltages, and a first run at ff_cold read an expansion of 0.4 dB followed
  by compression, which no Rapp curve follows. The bench finds the pair's emitters in the
  simulated netlist from the quad's emitters and the pair's bases, which sit behind the base
  resistors.
- A level whose gain moves by more than 0.15 dB between its last two 16-period windows fails
  the bench. The LNA and balun gain still rises within a level at the top levels (0.10 dB at
  -18 dBm at ff_cold), because its bias recovers over nanoseconds.
- Each curve is fitted over the levels within 2 dB of compression, and never over fewer than
  the four lowest. The LNA and balun's curve misses a Rapp curve by 0.101 dB at ff_cold with
  its -18 dBm level (2.9 dB compressed) included, which is over the model's 0.1 dB fit limit.
- The short range converts at 250 MHz to keep its run at 6 ns. Its G_mix is carried to 100 MHz
  by the ratio of the held mixer output impedance at 100 and 250 MHz, because the IF
  amplifier's input impedance rises with frequency.
- The noise figure uses the noise bench's decks. The back end is referred to its LO-on gain
  from the RF pair's bases (G_mix in long range times the IF gain at 100 MHz) against its held
  gain from the same bases at 100 MHz.

## Figures at ff_cold

`signoff sim signoff/bermix.toml model --corner ff_cold -j 1` on commit 41d7f41, extraction of
mixer_lo, schematics of lna, balun, if_amp and bias.

| Figure | Value | Source |
|---|---|---|
| Short-range input P1dB (p1db_short_dbm) | -24.76 dBm | model |
| LNA, mixer and IF amplifier compression at that level | 0.79, 0.21 and 0.00 dB | model |
| Model compression at -28 dBm in short range | 0.41 dB | model |
| Long-range conversion gain, 77.1 GHz RF, 100 MHz IF (cg_model_db) | 43.50 dB | model |
| Same, from the bench's 15 ns chain transient (cg_chain_db) | 43.29 dB | extraction |
| Difference (cg_error_db) | 0.22 dB | model against extraction |
| Range step at 50 MHz (step_model_db) | 17.57 dB | model |
| DSB noise figure at 77 GHz, estimate (nf_model_db) | 2.76 dB | model |
| IF roll-off at 100 MHz, long and short range | -0.67 and -0.10 dB | model |

| Parameter | Long range | Short range |
|---|---|---|
| LNA and balun gain at 76, 77 and 81 GHz, held quad (dB) | 26.88, 27.16, 28.37 | 25.95, 26.17, 27.22 |
| G_mix, LO on | 2.096 (6.43 dB) | 0.971 (-0.25 dB), 1.016 at 250 MHz before the carry |
| IF gain (dB) and pole (MHz) | 10.56, 244.9 | 0.50, 658.4 |
| LNA and balun Rapp curve (V at the source, smoothness) | | 0.0338, 1.17 (covered up to -21 dBm) |
| RF pair Rapp curve (V at the bases, smoothness) | | 0.625, 1.92 (covered up to -18 dBm) |
| IF output limit (V, smoothness) | | 1.645, 4.62 |

The model's long-range gain is 0.22 dB above the chain's. Almost all of it is the LNA and
balun: from the bench's own chain run, the gain from the source to the RF pair's bases is
26.97 dB with the LO running against 27.18 dB by AC with the quad held, and the IF part agrees
within 0.01 dB. The model's step, 17.57 dB, uses the held AC gains of the LNA and balun in each range, and the step bench reads 17.22 dB at ff_cold in the .ci/run of d9a99d6. The noise figure of the noise bench at ff_cold is 2.84 dB in the .ci/run of
d9a99d6, against the model's 2.76 dB here.

At tt (`signoff sim signoff/bermix.toml model --corner tt -j 1` on 12c7a35, the bench as on
41d7f41 apart from the order of its printed lines) the bench gives:

| Figure | tt | Source |
|---|---|---|
| p1db_short_dbm | -20.77 dBm (LNA 0.62 dB, mixer 0.38 dB) | model |
| Compression at -28 dBm | 0.14 dB | model |
| cg_model_db, cg_chain_db, cg_error_db | 39.51, 39.01 and 0.49 dB | model, extraction |
| step_model_db | 17.01 dB (the step bench reads 16.21 dB in the .ci/run of d9a99d6) | model |
| nf_model_db | 4.54 dB (the noise bench reads 4.68 dB there) | model |
| IF roll-off at 100 MHz, long and short range | -1.22 and -0.32 dB | model |

The model's step is 0.8 dB above the step bench at tt and 0.35 dB above it at ff_cold. Its
split multiplies held AC gains of the LNA in each range with LO-on mixer gains, and has not
been compared with direct 50 MHz runs.

## Compression with the LO running

The short-range large-signal runs hold the quad, which leaves the short-range pair 0.11 V
higher in VCE and without the LO ripple. We ran the whole chain with the LO running, once and
outside CI, at ff_cold:
`signoff sim signoff/bermix.toml chain --corner ff_cold --at short_dbm=-40,-28 --at short_ns=15 --at long=0 -j 1`
(extraction, circuit of 41d7f41; the chain bench and the cells are unchanged since 88da18a).

| Figure | Chain, LO running | Model |
|---|---|---|
| Short-range gain at -40 dBm (dB) | 26.19 | 26.35 |
| Short-range gain at -28 dBm (dB) | 25.92 | |
| Compression at -28 dBm (dB) | 0.28 | 0.41 |

The model compresses 0.13 dB more than the chain at -28 dBm, so its P1dB is on the low side. The
held runs read the LNA's gain before its bias has recovered (see the drift above), and that
part dominates the compression at ff_cold.

The same chain run splits the short-range gain at 100 MHz. Its IF part, mixer output to IF
output, is 0.402 dB against the model's 0.401 dB. The gain from the source to the mixer output
is 25.79 dB. The model gives 25.95 dB for it with G_mix carried to 100 MHz, and 26.33 dB with
G_mix taken at 250 MHz without the carry (first run at ff_cold). With the gain from the source to the bases that the
short-range run itself reads with the LO on (26.07 dB), the chain's split gives a G_mix of
-0.27 dB at 100 MHz, against -0.25 dB carried from 250 MHz.

## Fault

tests/faults/short_tail_length.patch draws the short-range tail 3 um long instead of 1 um, so
the short-range pair runs at about a third of its current. It is listed in signoff/bermix.toml
with build = "make gds", because the drawn core follows the cells. Applied to a copy of the
worktree, with `make gds` and the model bench at ff_cold in that copy, it gives:

| Figure | Design | Fault |
|---|---|---|
| p1db_short_dbm (dBm) | -24.76 | -29.18 |
| Compression at -28 dBm (dB) | 0.41 | 1.38 |
| RF pair Rapp curve (V, smoothness) | 0.625, 1.92 | 0.310, 1.65 |
| cg_error_db (dB) | 0.22 | 0.22 |

A tenth of the short-range pair's degeneration (10 um wide resistors drawn 100 um wide) was
tried first. Its block runs at ff_cold gave a P1dB of -27.5 dBm, within the row, because the
pair's own emitter resistance and the LNA set most of the compression. That run was stopped
before its chain transient, and the P1dB was computed from its block runs with the design's
IF stage taken as linear, since it does not compress there.

## CPU time

All times are user CPU seconds from /usr/bin/time for the whole `signoff sim` command, on a
machine that was running other sweeps at the same time.

| Run | Commit | Total | 15 ns chain | 6 ns short range | Large signal | IF overdrive |
|---|---|---|---|---|---|---|
| Design, ff_cold, first complete run | 20ed854 with a 20 ps IF step | 841 | 449 | 177 | 72 | 56 |
| Fault, ff_cold | 41d7f41 with the patch | 699 | 394 | 150 | 91 | 28 |
| Design, ff_cold | 41d7f41 | 764 | 420 | 160 | 68 | 22 |
| Design, tt | 12c7a35 | 560 | 338 | 120 | 52 | 25 |

The bench takes 9 to 14 CPU minutes a corner against the 8 aimed at. The 15 ns chain
transient alone takes 6.5 to 7.5 minutes here, as in the chain bench, and the model needs it
for cg_chain_db.

## In CI

The .ci/run of 08cfa88 ran the bench at the four corners and met both rows: p1db_short -20.60,
-15.79, -19.98 and -24.76 dBm and cg_error_db 0.49, 0.22, 0.62 and 0.22 dB at tt, ss_hot, ss_cold
and ff_cold. Its fault, rerun at the four corners on the faulted copy, gave -25.09 dBm at tt and
-29.18 dBm at ff_cold, where the row is missed, but at ss_hot and ss_cold the faulted circuit's
curves missed a Rapp curve by 0.118 and 0.100 dB, over the fit's 0.1 dB, so the bench stopped
there. signoff counts a row that two runs could not give as an error, not as a catch, so the
fault is not caught and stands in signoff/pending. The fit's limit was not eased for it. With
the configurations side by side, the bench's own 15 ns chain run took 353 to 463 s of analysis.

## Levels at the slow corners

The first runs at ss_hot and ss_cold (`signoff sim signoff/bermix.toml model --corner
ss_hot,ss_cold -j 2` on 0409444's parent, extraction) met two failures:

- At ss_hot the bench stopped: the solved P1dB lay at 0.052 V of source amplitude (about -15.7
  dBm), where the LNA compresses 0.40 dB, above the -18 dBm top level of its runs. The slow, hot
  LNA has less gain and compresses later, so the covered-range test refused the figure, as it
  must. The levels now go on to -15 and -12 dBm.
- With the two new levels, ff_cold stopped on the settling test: at -12 dBm the LNA's gain still
  moved 0.200 dB between the last two windows of its level. That level is compressed far more
  than 2 dB and the fit leaves it out, so the settling test now judges a stage's levels only
  where the fit may use them (the four lowest, and every level within 2 dB of the lowest
  level's gain). tests/test_model_bench.py has a case on each side.

With both, on 08cfa88's bench (the same bench as the final CI run):

| Figure | ss_hot | ss_cold | ff_cold |
|---|---|---|---|
| p1db_short_dbm (dBm) | -15.79 | -20.24 | -24.76 |
| LNA and mixer compression at P1dB (dB) | 0.39, 0.61 | 0.73, 0.27 | 0.79, 0.21 |
| cg_model_db, cg_chain_db (dB) | 32.93, 32.72 | 37.60, 36.98 | 43.50, 43.29 |
| cg_error_db (dB) | 0.22 | 0.62 | 0.22 |
| step_model_db (dB) | 15.64 | 16.55 | 17.57 |

ss_cold is from the run with levels to -18 dBm, whose P1dB lay inside them. ss_hot and
ff_cold are from `signoff sim` runs with the levels to -12 dBm (ff_cold through a scratch copy
of the configuration, for its own run folder). The ff_cold run took 865 CPU seconds and ss_hot
about 500.

## Not run

- The model bench at the crossings. The fault was shown at ff_cold in a copy, and in CI at every
  corner.
- A short-range G_mix run at 100 MHz inside the bench. The carried 250 MHz figure was checked
  against the chain's 100 MHz split at ff_cold only.
- The LO-on compression comparison at corners other than ff_cold.
