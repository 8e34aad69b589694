# IF output offset

The mixer output is DC-coupled to the IF amplifier, so the IF output carries the mismatch of
the quad, the RF pair, the loads and the IF amplifier's input pair. The offset bench
(benches/offset.sp) holds bias, mixer_lo and if_amp in long range with its 10 kohm and 2 pF
load. The LO runs at 0 dBm from 100 ohm differential at 77 GHz, and the RF pair's inputs are
terminated with 25 ohm a side to rfcm. The bench runs a 7 ns transient and prints the mean
of the IF differential output from 4 to 7 ns as if_offset_mv. Until the run-time cut it ran
10 ns and averaged the last 3 ns (doc/notes/run_times.md), as in the figures below.

## Mismatch samples

signoff draws a sample by loading the kit's mismatch sections at the corner (mos_tt_mismatch
for both MOS libraries, res_typ_mismatch, cap_typ_mismatch and hbt_typ_mismatch) and setting
`.option seed=N` in the header, where N is the sample number from 1 to 20. The seeds are
fixed, so a rerun gives the same samples. The row if_offset takes the sigma of the 20 samples
at tt and has no limit.

## Results

All figures are schematic, from `signoff sim signoff/bermix.toml offset --corner tt -j 2` on
the deck of commit ff06e56 (the run was made before its comment was reworded).

| Figure | Value |
|---|---|
| Sigma of 20 samples (if_offset row) | 44.3 mV |
| Mean | 5.1 mV |
| Least and greatest sample | -62.3 mV (sample 6), 103.9 mV (sample 3) |
| Samples 1 and 2 | 20.18 mV, -11.43 mV |
| CPU time | 11 min 38 s for 20 samples, about 35 s a sample |

- Samples 1 and 2 differ by 32 mV, so every sample gets its own draw.
- A scratch copy of sample 1 averaged the output over 1 to 4, 4 to 7, 7 to 10 and 8.5 to
  10 ns, and read 32.1, 20.4, 20.2 and 20.1 mV. The offset from the balanced start has settled
  within 0.3 mV by 7 ns.
- A sigma of 44 mV is about a tenth of the 0.48 V differential IF amplitude that -40 dBm
  gives in long range at tt, with the chain's 43.6 dB.
  The specification has no trim.

## With the drawn core

Two samples ran on the extraction of mixer_lo, in a scratch merge of commit 50245f1 with the
drawn core (947fd44), as `signoff sim signoff/bermix.toml offset --corner tt --samples 2 -j 1`.
They gave -85.1 and 55.8 mV, in 2 min 42 s of CPU, about 81 s a sample with two chain runs
beside them. The extraction's devices take their own draws, so its samples are not those of
the schematic. The 20 samples on the extraction have not been run. At this rate they would
take about 27 CPU minutes, against the minute a run that the Benches section of the
architecture budgets.

The .ci/run on a clean clone of commit 3e92e19 then ran all 20 samples on the extraction of the
next cut's core, as row if_offset: a sigma of 35.2 mV.

A sample's draws follow the order of the devices in the netlist, and Magic orders the extracted
devices by their place in the drawing. A layout change that leaves every device and wire load
as it was can still hand the draws to other devices. The .ci/run of 0ab8d22, whose core has a
substrate tie along every NMOS, gave a sigma of 22.1 mV and a mean of -7.8 mV, against 25.3 and
-9.6 mV on the drawing of 08cfa88, with every other figure of the run unchanged. Both are 20
samples of the same spread, and a sigma from 20 samples carries about 16% of scatter.

## Design failure

The first run of 20 samples (commit aad5897) lost sample 10. Its operating point stopped with
"The temperature limiting function received NaN", gmin and source stepping failed, and the
transient operating point ended in "timestep too small". The other 19 samples gave the same
offsets as above within 0.03 mV. The deck now sets `.options rshunt=1e9`, 1 Gohm from every
node to ground, and sample 10 converges at -31.1 mV.
