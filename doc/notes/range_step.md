# Range step with the LO running

## Step bench

The step bench (`python3 -m bermix.step`) takes the whole chain's step with the LO running, as
the specification defines it. A direct run needs 25 ns in each range at 50 MHz IF, so the bench
splits the step in IF frequency instead:

- the chain bench's own deck, with the LO at 77 GHz and RF at -40 dBm, runs in each range at
  200 MHz IF, where one IF period is 5 ns. It settles for 3 ns and one period is fitted, so each
  range takes 8 ns of transient;
- an AC run of the IF part with the quad held (the held deck in benches/step.sp) gives the ratio
  between the ranges from the quad's emitters to the IF output at 50 and at 200 MHz;
- range_step_db is the LO-on step at 200 MHz plus the IF part's ratio at 50 MHz less its ratio
  at 200 MHz.

The bench prints each part (cg_long_if_db, cg_short_if_db, step_lo_on_db, the two held IF
ratios and carry_db). The quad's emitters are found in the simulated netlist from the quad
devices' terminals, because the extraction renames inner nets. A split at the quad's emitters
was not used: the LO leak and the image that the 154 GHz ripple makes sit next to the RF tone
there.

The split stands only where it matches direct 50 MHz runs at tt, ss_hot and ff_cold within
0.1 dB. `make step-direct` runs both and writes the comparison to doc/notes/step_direct.md.
The direct run is the same bench with `--at if_mhz=50 --at settle_ns=5 --at window_ns=20`,
where the carry is zero.

The settling time was read from the tt run of the first circuit below (5 ns settling, fit from
5 to 10 ns): fitted from 2, 3, 4 and 5 ns the LO-on step is 16.847, 16.835, 16.826 and
16.825 dB, so 3 ns of settling reads 0.01 dB high.

## Terms of the spread

All figures in this section are with the core as its schematic (`--schematic`).

**Process.** With the old held bench (the deck benches/step.sp of fa9ff42, in a scratch
configuration that adds corner sets to signoff/bermix.toml), ss_cold and ff_cold read 16.80 and
17.88 dB. Moving one part of ss_cold to its ff_cold setting at a time:

| Changed from ss_cold | Held step (dB) | Change (dB) |
|---|---|---|
| none | 16.80 | |
| hbt bcs | 17.60 | +0.80 |
| res bcs | 16.97 | +0.18 |
| cap bcs | 16.90 | +0.10 |
| MOS ff | 16.87 | +0.07 |
| 3.63 V | 16.93 | +0.14 |
| all (ff_cold) | 17.88 | +1.09 |

The process term is the HBT corner, and it sits in the 77 GHz part (RFIN to the quad's
emitters). The HBT corners scale re by 1.27 and 0.73, which would move the step the other way,
so re is not the cause. At 77 GHz the pairs' current gain is only fT/f, and fT spans 230 GHz
(ss_hot) to 470 GHz (ff_cold) at the pairs' densities in the sweep tables. The base-side
impedance divided by that current gain adds to each pair's emitter impedance. The long pair
has 14 ohm of degeneration, so the term is a large part of its impedance, while the short pair
has 47 ohm. The long-range gain therefore follows fT, and the short-range gain much less. The
same term makes most of the temperature spread, because fT falls with temperature. Across the
held runs the long pair's 77 GHz gain moves 4 to 5 dB from ss_hot to ff_cold and the short
pair's only 2 to 3 dB.

**Density.** The short pair carried 3 mA in Nx=1 (46.5 mA/um2). The extended sweep tables show
that this is past the fT peak at VCE 0.7 V at every corner (the peak is at 34 mA/um2 at tt,
25 mA/um2 at ss_hot), and at ss_hot fT falls to 185 GHz and the maximum gain to 5.0 dB at
VCE 0.7 V. Nx=2 puts it at 23.8 mA/um2, under the knee. In the chain, though, Nx=2 did not
remove the difference between the held and the LO-on step at ff_cold (+0.79 dB with Nx=1,
+0.90 dB with Nx=2), and it made the process term worse (attempt 1), because the larger device
has less base impedance of its own.

**LO on against held.** The LO-on step less the held step, same circuit, is about +0.1 dB at
tt, -0.2 dB at ss_hot and +0.8 to +1.0 dB at ff_cold (attempts 0, 2 and 4), where the LO swing
at the quad is largest. Its source was not found. It is now the largest term left, so the held
bench must not be used to judge the step.

**Temperature through re.** The pairs' re against the nearly flat rppd degeneration moves the
ratio by about 0.9 dB over temperature by hand. It was not separated from the fT term in
simulation.

## Attempts

Held: the old held bench as above, schematic. LO-on: the step bench, schematic, `signoff sim
signoff/bermix.toml step --corner CORNERS --schematic -j 2`, with the step bench of 650c734
(attempt 0 with 5 ns of settling). Attempt 0 is the circuit of fa9ff42, attempt 3 is ffccf72 and
attempt 4 is 62706ed. Attempts 1 and 2 were not committed. They differ from fa9ff42 only in the
short pair named here, and attempt 2 also in a 12 uA short-range quad sink.

| Attempt | Short pair | Held step, tt / ss_hot / ss_cold / ff_cold (dB) | LO-on step, tt / ss_hot / ss_cold / ff_cold (dB) | Long-range gain, LO on at 200 MHz, tt (dB) |
|---|---|---|---|---|
| 0 | Nx=1, 47 ohm | 17.13 / 15.22 / 16.79 / 17.88 | 17.24 / not run / not run / 18.67 | 39.11 |
| 1 | Nx=2, 61 ohm | 16.75 / 13.86 / 15.63 / 18.29 | 16.34 / not run / not run / not run | 39.30 |
| 2 | Nx=2, 47 ohm, 170 ohm base resistors | 17.24 / 15.72 / 16.55 / 17.77 | 17.39 / 15.56 / 16.54 / 18.67 | 37.50 |
| 3 | Nx=1, 36 ohm, 85 ohm base resistors | not run | 17.07 / 15.29 / not run / 18.11 | 38.80 |
| 4 | Nx=1, 29 ohm, 85 ohm base resistors | 16.26 / 15.06 / 15.99 / 16.39 | 16.55 / 14.95 / 15.99 / 17.41 | 38.80 |

The held row of attempt 0 is with the short-range quad sink of attempt 2, which moves only the
short-range operating point. Other held runs of the same search, at tt / ss_hot / ss_cold /
ff_cold: Nx=2 with 61 ohm and base resistors of 85, 170 and 330 ohm gave 16.95 / 14.85 / 15.96 /
18.16, 17.91 / 16.18 / 17.12 / 18.72 and 19.82 / 18.22 / 19.17 / 20.29 dB; Nx=2 with 30 ohm and
330 or 650 ohm gave 18.76 / 17.48 / 18.25 / 18.74 and 21.92 / 20.37 / 21.29 / 21.93 dB; Nx=1
with 47 ohm and 85 or 170 ohm gave 17.58 / 15.96 / 17.10 / 18.12 and 18.28 / 16.80 / 17.71 /
18.64 dB. The base resistors narrow the spread, but through the off pair's junctions they load
the RF input in long range. At tt the held 77 GHz gain of the long range falls from 17.15 dB
(Nx=1, none) to 16.86 and 16.48 dB with 85 and 170 ohm, and to 15.74 dB with Nx=2 and 170 ohm,
where the LO-on long-range gain fell by 1.8 dB. Attempt 2 was dropped for that loss, which the
noise figure and the 31 dB gain floor at ss_hot cannot take.

Attempt 3 (ffccf72) narrowed the LO-on spread from 3.1 dB (attempt 2) to 2.8 dB between ss_hot
and ff_cold, at 0.31 dB of long-range gain at tt (38.80 against 39.11 dB) and 0.08 dB at ff_cold
(43.08 against 43.16 dB). It was still over the row at ff_cold (18.11 dB split, 18.18 dB
direct). Attempt 4 lowers the short pair's degeneration to 29 ohm. That moves the step down and
also narrows the held spread to 1.33 dB, because the short pair's base impedance then makes a
larger share of its impedance. With the LO running it gives 14.95 to 17.41 dB over the four locked corners (spread
2.46 dB, centre 16.18 dB), inside the 14.5 to 17.5 dB target on the schematic core. ff_cold ran
in a scratch configuration that includes signoff/bermix.toml (`signoff sim
build/scratch/held.toml step --corner ff_cold --schematic`), the rest as above. The long-range
gain at 200 MHz IF is 38.80 dB at tt, 32.35 dB at ss_hot, 37.07 dB at ss_cold and 43.08 dB at
ff_cold.

The DC VCE of attempt 4, from the chain's operating point (long range) and the first point of
its short-range transient (`signoff sim build/scratch/held.toml chain --corner ss_cold,ff_cold
--at long=0 --at short_ns=0.2 --schematic`):

| Corner | Quad, long / short range (V) | Long pair (V) | Short pair, short range (V) |
|---|---|---|---|
| ss_cold | 0.912 / 1.021 | 0.875 | 0.885 |
| ff_cold | 0.801 / 0.906 | 0.923 | 0.904 |

The quad's VCE in long range is that of fa9ff42, because the RF pairs do not set it.

## Split against direct runs

The direct runs of attempt 3 (ffccf72), schematic core:

| Corner | Direct, long / short at 50 MHz (dB) | Direct step (dB) | Split step (dB) | Split less direct (dB) |
|---|---|---|---|---|
| ss_hot | 34.11 / 18.82 | 15.28 | 15.29 | +0.005 |
| ff_cold | 43.54 / 25.36 | 18.18 | 18.11 | -0.067 |
| tt | stopped by the bench's 30-minute time-out in its short-range half | | 17.07 | |

The split stands at ss_hot and ff_cold, within 0.1 dB. It was not checked at tt, where the
direct run was stopped by the bench's time-out, then 30 minutes and now 60.

The direct runs are `signoff sim signoff/bermix.toml step --corner CORNER --at if_mhz=50
--at settle_ns=5 --at window_ns=20 --schematic` (ss_hot with tt inside make step-direct, ff_cold
alone) and the split runs `signoff sim crossed/crossed.toml step --corner ff_cold,tt,ss_hot
--schematic -j 1` (the crossed configuration only to give the split its own run folder). The
direct figures were read from signoff's output, because later invocations emptied their run
folders. make step-direct did not complete in one piece, so doc/notes/step_direct.md has not
been generated yet.

## On the extraction

On the extracted core the step of attempt 4 read 0.6 to 0.7 dB lower than on the schematic
(15.82 dB at tt, 14.36 dB at ss_hot and 16.84 dB at ff_cold, `signoff sim signoff/bermix.toml
step --corner CORNER` on the merged branch before d9a99d6), which put ss_hot under the 14.5 dB
target. The IF amplifier's short-range tap then moved from 190 and 423 ohm to 201 and 412 ohm
(the string's total and the long-range gain stay), which raises the held IF part by 0.38 dB at
every corner (8.61 to 9.00 dB at ff_cold, from the held deck of that run with the two resistors
changed). The short-range phase margin falls by about 0.6 degrees (60.95 degrees at ff_cold).

Step bench in the .ci/run of d9a99d6 (extraction):

| Corner | LO-on step at 200 MHz (dB) | Held IF ratio at 50 and 200 MHz (dB) | range_step_db (dB) |
|---|---|---|---|
| tt | 15.76 | 8.83, 8.38 | 16.21 |
| ss_hot | 14.18 | 8.91, 8.33 | 14.75 |
| ss_cold | 15.27 | 8.80, 8.40 | 15.67 |
| ff_cold | 16.83 | 9.00, 8.61 | 17.22 |

The spread is 2.47 dB, centred at 15.98 dB, inside the 14.5 to 17.5 dB target at the four
locked corners. It matches direct 50 MHz runs of the whole chain with the LO (25 ns a range, fit
over the last 20 ns) within 0.1 dB at the three corners where the split was to be shown:

| Corner | Direct, long / short range at 50 MHz (dB) | Direct step (dB) | Split step, .ci/run (dB) | Split less direct (dB) |
|---|---|---|---|---|
| tt | 39.30 / 23.08 | 16.217 | 16.208 | -0.009 |
| ss_hot | 33.29 / 18.55 | 14.744 | 14.748 | +0.004 |
| ff_cold | 43.40 / 26.22 | 17.182 | 17.220 | +0.038 |

The direct runs are those of `make step-direct JOBS=2` on a5ddd4b, whose circuit is that of
d9a99d6 (extraction).

At the crossings, `make crossed JOBS=7` on 67866a7 (extraction, the step bench settling 2 ns in
place of 3) gives the step at all twenty combinations, 14.77 to 17.23 dB, inside the 14.5 to
17.5 dB target everywhere (doc/notes/crossed.md):

| Corner | 2.97 V, -40 C | 3.63 V, -40 C | 2.97 V, 125 C | 3.63 V, 125 C |
|---|---|---|---|---|
| tt | 16.40 | 16.60 | 15.69 | 15.86 |
| ss_hot (ss, wcs passives) | 15.69 | 15.85 | 14.77 | 14.95 |
| ff_cold (ff, bcs passives) | 16.85 | 17.23 | 16.32 | 16.39 |
| ss_passive_bcs | 16.24 | 16.41 | 15.33 | 15.57 |
| ff_passive_wcs | 16.36 | 16.65 | 15.82 | 15.78 |

With 2 ns of settling the split reads 16.236 dB at tt (`signoff sim signoff/bermix.toml step
--corner tt` on 67866a7), 14.771 dB at ss_hot and 17.229 dB at ff_cold (the crossings at their own
supply and temperature in the sweep above), so it stays within 0.05 dB of the direct runs:
+0.019, +0.027 and +0.047 dB. The direct runs were not repeated, because the circuit is the same.

## Run times

CPU time of one step run, one ngspice thread, schematic core, with other runs on the machine:

| Run | Transient | CPU time |
|---|---|---|
| split, attempt 0, tt, 5 ns settling | 2 x 10 ns | 9 min 33 s |
| split, attempt 0, ff_cold, 5 ns settling | 2 x 10 ns | 13 min 16 s |
| split, attempt 1, tt | 2 x 8 ns | 7 min 26 s |
| split, attempt 2, four corners | 4 x 2 x 8 ns | 33 min 36 s in all |
| direct, ss_hot and tt | 2 x 25 ns | about 30 min each |
| direct, ff_cold | 2 x 25 ns | 32 min 51 s |

On the extraction the step bench's 2 x 8 ns took 372 to 519 s of ngspice analysis time a corner
in the .ci/run of d9a99d6, under a load near 14 on 8 cores (doc/notes/run_times.md). That is
over the budget of about 4 CPU minutes a corner, and it was not timed on an idle machine.

## Compression

`make compression JOBS=2` on 67866a7 (extraction) gives at most 0.28 dB of short-range compression at
-28 dBm and 0.73 dB at -24 dBm over the locked corners, so the transistors' P1dB stays above -24 dBm
at every locked corner with the short pair's base resistors and degeneration. The largest VCE of
those runs is 1.499 V, at ff_cold and -24 dBm (doc/notes/compression.md).
