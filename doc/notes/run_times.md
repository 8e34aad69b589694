# Run times

## CI, range-switched mixer and ratio bias

The last .ci/run, on a clean clone of commit 94f9cc2 with an empty HOME and nothing else
running, took 22 min 0 s of wall time and 126 CPU minutes (user 126 min 5 s):
`signoff run signoff/bermix.toml` 800 s (782 s the spec check, 17 s the fault) and
`signoff run signoff/mixer_lo.toml` 509 s (497 s the core bench). Its chain bench has the
operating-point aids of 81c1e06. The run before it, on 270dd58, is below.

The .ci/run on a clean clone of commit 270dd58 with an empty HOME took 28 min 1 s of wall
time and 160 CPU minutes (user 159 min 47 s) on this project's 8-core machine, timed with
`time`, with nothing else running. It is near the specification's aim of 30 minutes.

| Step | Wall time |
|---|---|
| `make gds`, `make check` (92 tests) | under 1 min |
| `signoff run signoff/bermix.toml` | 1014 s (993 s of it the spec check, 21 s the fault) |
| `signoff run signoff/mixer_lo.toml` | 656 s (639 s of it the core bench at four corners) |

The chain and core benches grew most. Single runs, one ngspice thread each, on 853d2da with
other runs on the remaining cores and no core shared:

| Bench | Netlist of the core | CPU time | Run |
|---|---|---|---|
| chain at tt (15 ns long range, 5 ns short range) | extracted | 10 min 56 s | `signoff sim signoff/bermix.toml chain --corner tt` |
| core at tt (three LO frequencies) | extracted | 6 min 42 s | `signoff sim signoff/mixer_lo.toml core --corner tt` |
| noise, one crossing | extracted | about 2 min | `signoff sim crossed/crossed.toml noise --corner tt --at temp=-40,125 --at vdd=2.97 -j 2` with the decks of b6d7e5e |

The chain bench's time-out is now 25 minutes (it was 15): in a .ci/run made while
`make crossed` ran beside it, on 6f4277f, every chain stopped at 15 minutes. Why the
chain and the core bench take two to three times their second-cut CPU time was not searched
for; both stay step-limited at 0.5 ps (11,269 points in 5 ns of short range at tt).

## CI, second cut

The .ci/run on a clean clone of commit 3e92e19 (next cut, drawn core simulated as its
extraction) took 14 min 51 s of wall time and 71.5 CPU minutes on this project's 8-core
machine, timed with `time`. The crossed-corner sweep ran beside it with three simulations at
once, so the wall times are longer than on an idle machine.

| Step | Wall time |
|---|---|
| `make gds`, `make check` (74 tests) and the package installs | under 1 min |
| `signoff run signoff/bermix.toml` | 602 s (577 s of it the spec check, 24 s the fault) |
| `signoff run signoff/mixer_lo.toml` | 282 s (276 s of it the core bench at four corners) |

The plan's estimate of about 170 CPU minutes for the finished project counts the model bench
and its fault, which are not built yet.

## Benches

CPU time of single runs, one ngspice thread a run.

| Bench | Netlist of the core | CPU time | Run |
|---|---|---|---|
| chain at ff_cold (15 ns long range, 5 ns short range) | extracted, first cut | 5 min 52 s | `signoff sim signoff/bermix.toml chain --corner ff_cold` on 94605ad with the first layout (ecdec31) in a scratch clone |
| chain at tt | schematic, first cut | 2 min 33 s | `signoff sim signoff/bermix.toml chain --corner tt` on 94605ad |
| core, one corner (three LO frequencies) | extracted | 145 to 163 s | layout note |
| noise, one corner | schematic | 31 to 45 s | noise referral note |
| offset, one sample | schematic / extracted | about 35 s / 81 s | offset note |
| step, sparam, stability, startup at tt | schematic, first cut | 3 to 17 s | `signoff sim` at tt on 341be8c |

The extracted chain at ff_cold was timed before the rest of the work on the extraction, as
the plan asks. It stays within the chain bench's time-out of 15 minutes.

## Sweeps outside CI

| Target | Run | Wall time | CPU time |
|---|---|---|---|
| `make crossed JOBS=8` | 270dd58, extracted, 160 runs, eight at once, beside up to three other runs for its last half hour | 73 min 55 s | 477 min |
| `make crossed JOBS=2` for ff_cold, 3.63 V, 125 C alone | 81c1e06, extracted, 8 runs, beside the sweep above | 24 min 46 s | 27 min |
| `make compression JOBS=2` | 3654ab2, extracted, 12 runs, beside other sweeps | not timed | not timed |
| `make sensitivity JOBS=1` | 0da714b, 7 sparam runs | not timed | not timed |
| `make crossed` | 3e92e19, extracted, 60 runs, three at once | 43 min 16 s | 115 min |
| `make compression` | 3e92e19, extracted, 12 runs, two at once | 24 min 47 s | 45 min |
