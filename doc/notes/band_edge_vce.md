# LNA headroom at the band edges

The LNA's second cascode carries the output swing on top of its share of the local rail. At 3.63 V
and -40 C the rail is tallest, and at ff with wcs passives the LNA's gain peaks toward 81 GHz, so
in short range at -28 dBm this cascode had the largest VCE of the chain. We moved the cascode
bases from 52% to 54% of the rail, which gives the gain devices 2% more of the rail and the
second cascode 2% less. The two peaks then sit near 1.45 V together. The split is a resistor
ratio, so it holds over the resistor corners.

Every figure here comes from short-range chain runs of 2.5 ns at -28 dBm with the LO at 77 or
81 GHz, `signoff sim crossed/crossed.toml chain --corner ff_passive_wcs --at vdd=3.63 --at
temp=-40 --at long=0 --at short_ns=2.5 --at lo_ghz=77,81 -j 2`, with the VCE of each LNA device
read from the run's raw file. "Extracted" means that mixer_lo is simulated as its extraction
(routed layout of fa9ff42), and "schematic" that the run had `--schematic`.

## Results

| Figure at ff_passive_wcs, 3.63 V, -40 C | 52% (fa9ff42) | 54% |
|---|---|---|
| second cascode, largest VCE at 77 GHz (V) | 1.4579 | 1.4125 |
| second cascode, largest VCE at 81 GHz (V) | 1.5011 | 1.4549 |
| second cascode at 81 GHz, after the first 1 ns (V) | 1.4681 | 1.4230 |
| second gain device, largest VCE at 77 and 81 GHz (V) | 1.3945, 1.3895 | 1.4425, 1.4374 |
| largest DC VCE of any HBT (V) | 1.3503 | 1.3977 |

All extracted. At ss_cold (`signoff sim signoff/bermix.toml chain --corner ss_cold,ss_hot --at
long=0 --at short_ns=2.5 -j 2`, extracted) the cascodes' DC VCE is 0.868 V (stage 1) and
0.853 V (stage 2), against 0.888 V on the stages in the note on the LNA bias from ratios (aec9a92), and the gain devices 1.000 and 0.996 V. The
sparam bench at the four locked corners (extracted) reads S11 of -12.37, -13.78, -12.04 and
-11.05 dB and an LNA and balun gain at 77 GHz of 25.27, 21.31, 24.00 and 27.32 dB (tt, ss_hot,
ss_cold, ff_cold), against -12.37, -13.75, -12.04 and -11.05 dB and 25.2, 21.3, 24.0 and
27.2 dB in the .ci/run of 94f9cc2.
The noise bench (`signoff sim signoff/bermix.toml noise --corner tt,ss_hot -j 2`, extracted)
gives an LNA noise figure of 3.76 and 5.90 dB and a DSB estimate of 4.63 and 7.82 dB at tt and
ss_hot, against 3.77 and 5.91 dB and 4.64 and 7.85 dB in that run.

The second cascode still misses the 1.45 V design target by 5 mV at 81 GHz at this crossing,
while the specification's 1.5 V is met with 45 mV to spare. It stays in signoff/pending with
its figure. At -24 dBm the swing is 4 dB larger, so the cascode's VCE there stays over 1.5 V
(vce_at_p1db_floor in signoff/pending).

## The peak comes at the RF onset

The largest VCE comes in the first nanosecond after the RF source starts. With the RF start
delayed by 1 ns behind the LO (a scratch copy of the extracted 81 GHz deck at 52%), the second
cascode peaks at 1.5010 V in the first 0.5 ns after the RF onset, 1.4808 V in the next 1 ns and
1.4503 V in the last 1 ns. The LO start is therefore not the cause. We suspect the second
stage's base bias, which is fed through 1.2 kohm and carries the 1 pF interstage capacitor, so
it takes about a nanosecond to settle to the larger base current of a large signal. The chain
judges the whole run, onset included.

## Attempts

Attempts 1 to 3 let RANGE reduce the LNA's output swing in short range, and were dropped
because the ratio that they add between the ranges moves over the corners. The figure is the
LNA and balun gain at 77 GHz in long range less the same in short range, from the sparam bench
with a second copy in short range (schematic core, not committed).

| # | Change | Gain step, tt, ss_hot, ss_cold, ff_cold (dB) | Other figures |
|---|---|---|---|
| 1 | an Nx=4 device beside the second cascode, its base switched to the cascode bias in short range, so it takes 4/14 of stage 2's current to the rail | 3.86, 2.84, 3.46, 3.88 | second cascode at 81 GHz 1.378 V (schematic, from 1.464 V); DC split 0.72 of the current at tt, 0.74 at ss_hot |
| 2 | the same device AC-coupled to middle2 through 1 pF, on its own Nx=3 sink mirrored from stage 2's reference, so the second cascode keeps its current | 3.71, 3.05, 3.34, 3.84 | second cascode current 3.95 and 3.91 mA in the two ranges at tt |
| 3 | the second cascode split into Nx=7 and Nx=3, the Nx=3 share replaced by an equal device into the rail in short range | 4.08, 2.61, 3.57, 4.23 | long-range gain 0.95 dB higher at tt, because Nx=7 and Nx=3 in parallel are not the card's Nx=10 |
| 4 | cascode bases at 54% of the rail (kept) | none | the Results above |

In all three, the short-range response is shifted in frequency against the long-range one (at
ss_hot in attempt 1 the long range peaks at 77 GHz and the short range near 80 GHz). At 77 GHz
the HBTs' current gain is only about 3, so a device's emitter impedance depends on what its
collector drives, and a device into the rail takes more of the signal than a cascode into the
tank. The ratio is then set by the output tank's tuning at each corner, low at ss_hot and high at
ff_cold. That is the direction of the range step's own spread, which must narrow to fit its row,
so we kept RANGE out of the LNA.

## On the final circuit

The chain bench now runs short range at -28 dBm with the LO at 76 and 81 GHz too (2.5 ns each),
and the vce_max row judges all four runs. On the circuit of d9a99d6 (drawn core, extraction)
the largest VCE of each run is:

| Where | Long range | Short range, 77 GHz | 76 GHz | 81 GHz | Run |
|---|---|---|---|---|---|
| tt | 1.339 | 1.339 | 1.342 | 1.330 | .ci/run of d9a99d6 |
| ss_hot | 1.296 | 1.297 | 1.301 | 1.286 | same |
| ss_cold | 1.407 | 1.407 | 1.410 | 1.398 | same |
| ff_cold | 1.406 | 1.448 | 1.449 | 1.443 | same |
| tt, 2.97 and 3.63 V, -40 C | not run | 1.398, 1.417 | 1.401, 1.418 | 1.392, 1.412 | crossed chain runs |
| ss_hot, 2.97 and 3.63 V, -40 C | not run | 1.407, 1.422 | 1.410, 1.424 | 1.398, 1.412 | same |
| ff_cold, 2.97 and 3.63 V, -40 C | not run | 1.394, 1.448 | 1.394, 1.449 | 1.391, 1.443 | same |
| ff_passive_wcs, 3.63 V, -40 C | not run | 1.442 | 1.443 | 1.437 | same |

The crossed chain runs are `signoff sim crossed/crossed.toml chain --corner CORNERS --at
vdd=2.97,3.63 --at temp=-40 --at long=0 --at edges=1 --at short_ns=2.5 -j 2`, stopped for lack
of time after the rows above, and ff_passive_wcs alone through a copy of crossed/crossed.toml
under another name (for its own run folder). At ff_cold the largest VCE is now on the LNA's
second gain device, not on its cascode. The crossings with bcs passives on the ss process and
every 125 C crossing were not run on this circuit.

`make crossed JOBS=7` on 67866a7 (extraction) then ran the chain at all twenty combinations. The
largest VCE of every chain run there is 1.449 V, at ff_cold, 3.63 V and -40 C with the LO at 76 GHz,
within the 1.45 V target, and 1.444 V at ff with wcs passives, 2.97 V and -40 C. Every 125 C
combination stays at 1.430 V or below (doc/notes/crossed.md). At -24 dBm, outside the row, `make
compression` on the same commit reached 1.499 V at ff_cold.
