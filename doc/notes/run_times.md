# Run times

## CI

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
| `make crossed` | 3e92e19, extracted, 60 runs, three at once | 43 min 16 s | 115 min |
| `make compression` | 3e92e19, extracted, 12 runs, two at once | 24 min 47 s | 45 min |
