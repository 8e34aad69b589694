# Bench run times

CPU time of each bench at tt, from single `signoff sim signoff/bermix.toml BENCH --corner tt`
runs on the cells of commit 341be8c, on this project's 8-core machine (one ngspice thread a
run), timed with `time`.

| Bench | CPU time at tt | Plan's budget |
|---|---|---|
| chain (15 ns long range and 5 ns short range) | 3 min 58 s | 5 min |
| step | 3.2 s | 10 s |
| sparam | 2.7 s | 30 s |
| noise | 4.1 s | 30 s |
| stability | 9.9 s | 30 s |
| startup | 16.5 s | none set |

A whole `signoff run signoff/bermix.toml` at the four corners took 7 min of wall time and
24 CPU minutes at commit 341be8c. The whole .ci/run of commit 733db20 on a clean clone, with
the package installs and the tests, took 7 min 41 s of wall time and 26 CPU minutes. The chain bench sets the wall time, because signoff runs the corners side by
side. The offset and model benches are not built yet, so the plan's estimate of about
170 CPU minutes for the finished project has not been checked.
