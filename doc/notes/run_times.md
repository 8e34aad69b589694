# Run times

## Where the extracted chain's time goes

The chain bench now ends each transient with `rusage all`, so its chain.log holds ngspice's own
statistics. The figures below are from `signoff sim signoff/bermix.toml chain --corner tt` on
fa9ff42 (the chain as it was, extraction of mixer_lo), run beside four to six simulations of
other worktrees on the 8-core machine, so its times are longer than in CI.

| Run | Accepted points | Rejected points | Newton iterations | Analysis | Device load | Factor and solve |
|---|---|---|---|---|---|---|
| 15 ns long range | 48,173 | 21,070 | 254,589 | 772 s | 623 s | 109 s |
| 5 ns short range | 11,246 | 1,949 | 53,147 | 137 s | 111 s | 18 s |

The circuit has 2,104 equations. Its netlist holds 194 sg13_hv instances, 120 of them in the
extracted core (110 sg13_hv_nmos and 10 sg13_hv_pmos), where the core's schematic has 20. Magic
extracts every drawn finger as its own device, so the two mixer tails (24 fingers each), the LO
tail (16) and the two follower sinks (12 each) alone gave 88 PSP instances. The core also brings
371 capacitors and 16 npn13G2.

Two causes stand out:

- Device load is four fifths of the time. A deck of the operating point and 2 ns of long range
  at tt took 110 s on the extraction and 48 s with the core as its schematic (1,379 equations),
  with the same number of time points, so the extraction's cost is its extra MOS fingers.
- The step is set by the truncation error, not by the 0.5 ps maximum step. At reltol 1e-4 and
  the default trtol of 7 the accepted points come about 0.31 ps apart, and a third of all points
  are rejected and computed again.

## The cut

Two changes, in the cells and in the chain deck:

- **Fewer, wider sink fingers.** The large sinks of the core are drawn with half their fingers
  or fewer. A wide finger carries less current a micron than a narrow one, so each width was
  trimmed on the extraction until every sink's current in the chain's operating point matched
  the old one. The diodes and the small sinks (the LO tap sink and the quad-level sink) keep
  their fingers, because wider single fingers there moved their currents by 2.9% and 1.4% at
  ff_cold after the trim at tt.
- **Truncation-error tolerance.** The chain deck sets `.options trtol=70`, ten times the
  default, and its maximum step is 0.4 ps (it was 0.5 ps). The maximum step then sets every
  step, and no point is rejected.

| Sink | Before | After |
|---|---|---|
| xlo.xtail (8.8 mA) | 928 um in 16 fingers | 945.44 um in 8 |
| xlo.xsinkp, xlo.xsinkn (6 mA each) | 633 um in 12 | 645.3 um in 6 |
| xmixer.xtail, xmixer.xtailshort (6 mA each) | 1248 um in 24 | 1280.52 um in 12 |
| xmixer.xsinkrf (1 mA) | 200 um in 4 | 205.36 um in 2 |
| xmixer.xpquad, xmixer.xprf (80 and 200 uA, PMOS) | 16 and 40 um in 4 | 16.41 and 40.42 um in 1 |

The core now extracts to 68 sg13_hv fingers (was 120) and the chain to 1,698 equations. The cell
grew from 138.8 by 313.6 um to 199.2 by 333.2 um (66,364 um2), because the layout script turns
the tails across the axis and their fingers are now 107 um long. It passes DRC and LVS in
`signoff run signoff/mixer_lo.toml --only drc,lvs` on the cut. The drawing that replaced the
routed script then stood the follower sinks and the RF tails upright in mirrored columns at the
cell's sides, which brought the cell back to 157.4 by 254.5 um (40,065 um2,
doc/notes/layout_drawing.md).

Sink currents in the chain's operating point, extraction, before and after (a deck of the
chain's operating point with a 0 V probe in every MOS drain of the core):

| Sink | tt before (mA) | tt after | ff_cold before | ff_cold after |
|---|---|---|---|---|
| xlo.xtail | 9.622 | 9.622 | 9.877 | 9.842 |
| xlo.xsinkp | 6.250 | 6.248 | 6.453 | 6.427 |
| xmixer.xtail (long range) | 5.897 | 5.893 | 6.458 | 6.433 |
| xmixer.xtailshort (short range, tt) | 5.792 | 5.788 | | |
| xmixer.xsinkrf | 0.953 | 0.953 | 1.043 | 1.039 |
| xmixer.xsinkquad | 0.211 | 0.211 | 0.234 | 0.234 |
| xlo.xsinktap | 0.227 | 0.227 | 0.243 | 0.243 |
| xmixer.xpquad | 0.085 | 0.085 | 0.095 | 0.094 |

Every sink holds its current within 0.12% at tt and 0.53% at ff_cold.

## Check of the step control

The change of step control was checked on the extraction of the old cells, at ff_cold, by
running the deck of `signoff sim signoff/bermix.toml chain --corner ff_cold` on fa9ff42 (with
the band-edge runs of this cut) once as it was and once with trtol=70 and a 0.4 ps maximum step,
so that only the step control differs. A first try with trtol=70 and the old 0.5 ps maximum step
read 0.052 dB more gain and 2.1 mV less LO swing there, just outside the 0.05 dB and 2 mV allowed,
so the maximum step was lowered to 0.4 ps.

| Figure at ff_cold | Default step control, 0.5 ps | trtol=70, 0.5 ps | trtol=70, 0.4 ps |
|---|---|---|---|
| cg_long_db | 43.848 | 43.900 | 43.867 |
| lo_swing_v | 0.6796 | 0.6775 | 0.6789 |
| pdc_mw | 187.48 | 187.48 | 187.48 |
| if_dc_offset_mv | -48.107 | -47.813 | -47.920 |
| vce_max_v, long range | 1.3826 | 1.3816 | 1.3818 |
| vce_max_v, short range, 77 GHz | 1.4522 | 1.4528 | 1.4511 |
| vce_max_v, 76 GHz | 1.4471 | 1.4481 | 1.4471 |
| vce_max_v, 81 GHz | 1.4852 | 1.4859 | 1.4837 |

The whole cut (new cells, trtol=70, 0.4 ps) against today's chain at both corners, extraction,
from `signoff sim signoff/bermix.toml chain` on fa9ff42 (today's; its tt run has no band-edge
runs, and its ff_cold run has them) and on the cut (cbb5f5b's chain and cells, ff_cold through a
scratch configuration that includes signoff/bermix.toml). At tt the step control alone was not
run apart from the new cells, and the whole cut stays within 0.023 dB and 1.4 mV of today. At
ff_cold the step control alone moves no figure by more than 0.02 dB or 1.5 mV (table above). The rest comes from the new cells and their larger
layout: 2.3 mV less LO swing at ff_cold, and the RF-level sink carries 0.37% less at ff_cold after
its trim at tt, which lowers the RF pairs' DC VCE by 9 mV there.

| Figure | tt today | tt cut | ff_cold today | ff_cold cut |
|---|---|---|---|---|
| cg_long_db | 39.938 | 39.961 | 43.848 | 43.813 |
| lo_swing_v | 0.5895 | 0.5892 | 0.6796 | 0.6773 |
| pdc_mw | 166.65 | 166.62 | 187.48 | 187.09 |
| if_dc_offset_mv | not run | -32.424 | -48.107 | -47.648 |
| vce_max_v, long range | 1.3185 | 1.3197 | 1.3826 | 1.3834 |
| vce_max_v, short range, 77 GHz | 1.3189 | 1.3203 | 1.4522 | 1.4511 |
| vce_max_v, 76 GHz | not run | 1.3220 | 1.4471 | 1.4472 |
| vce_max_v, 81 GHz | not run | 1.3090 | 1.4852 | 1.4838 |
| vce_dc_min_v | 0.6074 | 0.6064 | 0.6677 | 0.6592 |

At ff_cold the band-edge run at 81 GHz puts 1.484 V on the LNA's second cascode, under the row's
1.5 V and over the 1.45 V design target. It is the largest VCE of the chain at that corner.

## Time after the cut

Each pair below was timed side by side in one call of a timing harness that runs the two decks
in turn (one run each, whole ngspice process, CPU seconds), on the 8-core machine beside four to
six simulations of other worktrees. Only the ratios carry over to CI.

| Bench, tt, extraction | Today (fa9ff42) | Cut (cbb5f5b) | Ratio |
|---|---|---|---|
| chain, whole deck (today 20 ns; cut 25 ns with the band-edge runs) | 1033 s | 467 s | 0.45 |
| chain, 15 ns long range alone (ngspice's analysis time in the same pair) | 838 s | 268 s | 0.32 |
| chain, first try (62 fingers, trtol=70, 0.5 ps), whole deck | 1034 s | 421 s | 0.41 |
| offset, sample 1 (today 10 ns; cut 7 ns) | 261 s and 208 s | 138 s and 127 s | 0.53 and 0.61 |

The second offset pair ran a deck with trtol=70 as well. It gave the same offset to 0.1 uV, because
that bench's step is already set by its 0.5 ps maximum, so the offset deck keeps the default.

Scaled by these ratios, the CI run of 94f9cc2 (in CPU minutes over the four corners: offset 45.8,
chain 41.2, core 28.4, noise 10.1) becomes about:

| Bench | Before (CI, 94f9cc2) | After, estimated | Budget |
|---|---|---|---|
| chain | 41.2 | about 19 (tt's ratio at every corner) | 20 |
| offset (20 samples) | 45.8 | 24 to 28 | 20 |
| core | 28.4 | about 23, not timed side by side | 16 |
| noise | 10.1 | about 7.5, from tt alone | 10 |

The long-range run alone took 4.5 CPU minutes at tt here. Today's chain took 15.2 CPU
minutes at tt here, against 10.3 a corner on average in CI, so this machine ran about 1.5 times
slower than CI. That would put the 15 ns run near 3 minutes in CI, an estimate that no CI
run has confirmed yet.

The core bench of the cut (`signoff sim signoff/mixer_lo.toml core --corner tt,ff_cold -j 1`,
extraction) took 17 min 26 s of CPU for both corners on this loaded machine, about 8.7 a corner
against 7.1 in CI for today's. It was not timed side by side with today's, its deck keeps the
default step control, and at this machine's 1.5 times CI's time it would come to about 23 CPU
minutes over four corners, over its 16. Its figures move by 3 mV at most:

| Core figure | tt, CI on 94f9cc2 | tt, cut | ff_cold, CI on 94f9cc2 | ff_cold, cut |
|---|---|---|---|---|
| LO swing at 76, 77 and 81 GHz (V) | 0.606, 0.596, 0.567 | 0.607, 0.596, 0.567 | 0.703, 0.691, 0.664 | 0.700, 0.689, 0.662 |
| Core gain (dB) | -1.97 | -1.97 | -1.64 | -1.65 |
| core_vce_max (V) | 1.320 | 1.321 | 1.384 | 1.386 |

The noise bench of the cut at tt (`signoff sim signoff/bermix.toml noise --corner tt`,
extraction) took 2 min 47 s of CPU on this loaded machine, about 1.9 minutes at CI's speed, and
gave nf_dsb_db 4.642 (CI on 94f9cc2: 4.64), nf_back_dsb_db 15.805 (15.80) and nf_lna_db 3.765
(3.77). It was not timed side by side, and not run at the other corners.

The offset bench misses its 20 minutes. Its 20 samples of 7 ns remain the largest single cost.
A 6 ns run averaged from 3 to 6 ns, or fewer samples, were not tried.

## CI on an idle machine

The .ci/run on a clean clone of commit 7a8e387 (the circuit of d9a99d6 with the shortened layout
script, whose GDS is the same), with an empty HOME and nothing else running, was green in 27 min
38 s of wall time and 158.3 CPU minutes (user and sys, `/usr/bin/time -v`): `signoff run
signoff/bermix.toml` 1007 s (SIGNOFF OPEN, only the two model rows open) and `signoff run
signoff/mixer_lo.toml` 608 s (SIGNOFF PASS). Every figure of
signoff's table for bermix equals that of the run below. ngspice's analysis time (seconds):

| Bench | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| chain, 15 ns long range | 353 | 354 | 405 | 495 |
| chain, 5 ns short range | 111 | 107 | 127 | 153 |
| chain, 2.5 ns at 76 and at 81 GHz | 53, 52 | 52, 58 | 63, 60 | 72, 82 |
| step, 2 x 8 ns with the LO at 200 MHz IF | 187 | 172 | 215 | 212 |

The step bench meets its budget of about 4 CPU minutes a corner, and the chain's 15 ns run
takes 5.9 CPU minutes at tt against the 4 aimed at.

## CI with the model bench

The .ci/run on a clean clone of commit 08cfa88 (the model bench and its fault, the offset bench at
a 1 ps step, the chain's short-range and band-edge runs of 1.5 ns), with an empty HOME and nothing
else running, took 43 min 35 s of wall time and 212.8 CPU minutes. Its two configurations ran side
by side: `signoff run signoff/bermix.toml` 2561 s (spec 1679 s, faults 881 s) and `signoff run
signoff/mixer_lo.toml` 512 s. It ended with exit 1, because the model's fault was not caught at
ss_hot and ss_cold (the model note), and every row of both configurations was met.

Side by side, with up to sixteen simulations on the 8 cores, every run took longer than in the
run of 30e5991: ngspice's analysis time of the chain's 15 ns long-range run was 568, 557, 634 and
690 s at tt, ss_hot, ss_cold and ff_cold, against 324 to 436 s there, and the model bench's own 15
ns run 353 to 463 s. The run-folder minutes, summed over the four corners, were chain 53.7, model
48.6, step 42.6, core 28.2, offset 20.5, noise 12.5 and 4.5 for the rest, and the fault's reruns
of the model bench came on top. The CPU time is over the 180 minutes allowed and the wall time
over the 35 minutes aimed at. Running the configurations one after the other, as before, would
lower the CPU time but lengthen the wall time, and was not run with the model.

The .ci/run of ff71802, the same code with the fault in signoff/pending, was green (exit 0) in 42
min 12 s and 203.3 CPU minutes: bermix SIGNOFF OPEN in 2488 s (spec 1701 s, faults 786 s) and
mixer_lo SIGNOFF PASS in 465 s, side by side.

The .ci/run of 2644111 (documents changed since ff71802, and the two bench commits 42b7b33 and
97bac1b), on a clean clone with an empty HOME and nothing else running, was green in 28 min 35 s
of wall time and 146.6 CPU minutes (user and sys, `/usr/bin/time -v`): bermix SIGNOFF OPEN in
1689 s (spec 1154 s, faults 534 s, only the model fault open) and mixer_lo SIGNOFF PASS in 325 s,
side by side. Every row's figure equals that of the run of 08cfa88. The clone sat outside the
project's folder, so signoff's lock item read N/A there, and `signoff lock` passed in the
checkout instead. The same benches took 203.3 and 212.8 CPU minutes in the two runs before. Every
part took 0.68 to 0.70 of its time in the run of ff71802 (spec 1154 against 1701 s, faults 534
against 786 s, mixer_lo 325 against 465 s), mixer_lo too, whose benches the two bench commits do
not touch, which points at the machine rather than the code. That was not confirmed, so one run
under 180 minutes does not yet close the CPU item.

The .ci/run of 0ab8d22 (the core with a substrate tie along every NMOS, same benches), on a
clean clone next to the project's folder with an empty HOME and nothing else running, was green
in 19 min 59 s of wall time and 99.5 CPU minutes (user and sys, `/usr/bin/time -v`): bermix
SIGNOFF OPEN in 1175 s (spec 767 s, faults 407 s, only the model fault open) and mixer_lo
SIGNOFF PASS in 222 s, side by side, with the lock item passed in both. Each part took 0.66 to
0.76 of its time in the run of 2644111 (spec 0.66, faults 0.76, mixer_lo 0.68). The .ci/run of
ddb6979 (the same GDS, the tie strips placed by one helper), run the same way, was green in 20 min
41 s and 103.0 CPU minutes (bermix 1211 s, mixer_lo 229 s), with every figure equal to that of
0ab8d22. The spread over the runs with the model, 99.5 to 212.8 CPU minutes on unchanged benches,
is still not traced, so the CPU item stays open.

## CI after the shorter runs

The .ci/run on a clean clone of commit 30e5991, with an empty HOME and nothing else running, was
green in 18 min 7 s of wall time and 116.3 CPU minutes (user and sys, `/usr/bin/time -v`):
`signoff run signoff/bermix.toml` 811 s (SIGNOFF OPEN, only the two model rows open) and `signoff
run signoff/mixer_lo.toml` 244 s (SIGNOFF PASS). Every figure of signoff's tables equals that of
the run of 7a8e387 except the step (at most 0.028 dB higher) and the offset (sigma 25.16 to 25.24
mV, mean -9.59 to -9.62 mV).

| Bench, minutes over the four corners | 7a8e387 | 30e5991 | Budget |
|---|---|---|---|
| chain | 44.8 | 38.9 | 20 |
| offset | 36.5 | 24.9 | 20 |
| step | 29.7 | 24.9 | 16 |
| core | 31.2 | 12.1 | 16 |
| noise | 9.9 | 9.2 | 10 |
| start-up, stability and sparam | 3.5 | 3.7 | 4 |
| all benches | 155.6 | 113.7 | 86 |

The minutes are those of each run folder, from its netlist to its last file, summed; each run had
a core to itself. ngspice's analysis time of the chain's 15 ns long-range run is 324, 356, 387 and
436 s at tt, ss_hot, ss_cold and ff_cold, so it stays over the 4 CPU minutes aimed at. The chain,
offset and step benches miss their budgets, and the whole run the 90 minutes aimed at before the
model.

## Shorter runs

The .ci/run of 7a8e387 on an idle machine spent, in minutes of its run folders summed over the
four corners (each run alone on a core, so close to CPU minutes): chain 44.8, offset 36.5, core
31.2, step 29.7, noise 9.9, start-up 2.2, stability 1.1 and sparam 0.2, 155.6 in all. Step control
and tolerance gave little more, so we shortened the runs where the figure does not need the length.

Two tolerance changes were timed on the decks of that run, side by side at tt, with eight to nine
simulations on the 8-core machine, and neither was taken:

| Change | Deck | CPU time, as it was | CPU time, changed | Figures moved |
|---|---|---|---|---|
| reltol 1e-3 in place of 1e-4 | chain, whole deck | 600 s | 531 s | not compared, too little gain |
| reltol 1e-3 | core, three LO frequencies | 438 s | 341 s | LO swing 2.0 mV at 76 GHz, core gain 0.033 dB |
| trtol=70 and a 0.4 ps step | core | 438 s | 431 s | VCE 2.7 mV |
| reltol 1e-3 | offset, sample 1 | 121 s | 118 s | 0.002 mV |

Newton iterations stay near four a time point with either tolerance (154,442 for the 37,508 points of
the 15 ns chain run at reltol 1e-4, 137,903 at 1e-3), so the cost is in the device evaluations, not
in the convergence test.

The runs that were shortened, each checked on the raw files of that CI run or on reruns of its decks:

- **Short-range chain run, 5 ns to 2.5 ns.** Its only figure is vce_max_v. Over the first 2.5 ns the
  largest VCE equals that of the whole 5 ns at all four corners (tt 1.3394, ss_hot 1.2973, ss_cold
  1.4073, ff_cold 1.4478 V).
- **Core bench, 13 ns at 77 GHz to 2.5 ns.** The largest VCE of the 77 GHz run over its first 2.5 ns
  equals that of 13 ns at all four corners (1.3372, 1.2972, 1.4082, 1.3882 V), and the core's row
  takes the largest of the three LO frequencies anyway. The LO swing at 77 GHz is now fitted from
  1.5 to 2.5 ns like the other two, which reads 0.6559, 0.4905, 0.5923 and 0.7578 V against
  0.6541, 0.4910, 0.5901 and 0.7534 V from 3 to 13 ns. The core's conversion gain needed the 10 ns window and
  is no longer printed; the chain's cg_long_db carries the core's gain through the whole chain.
- **Step bench, settling 3 ns to 2 ns.** Fitted from 2 to 7 ns on the same 200 MHz runs, the LO-on
  step moves by 0.028 dB at most (tt 15.785 against 15.757 dB, ss_hot 14.198 against 14.175,
  ss_cold 15.284 against 15.268, ff_cold 16.842 against 16.833). The carried step then stays within
  0.05 dB of the direct 50 MHz runs at tt, ss_hot and ff_cold (note "Range step").
- **Offset bench, 7 ns to 5 ns, averaged from 3 to 5 ns (154 LO periods).** Eight samples, run once
  to 7 ns with both windows, moved by 0.47 mV at most, their sigma from 18.94 to 19.09 mV (0.8%) and
  their mean from -2.99 to -2.91 mV. A window from 4 to 6 ns moved them by 0.09 mV at most, and
  one from 2 to 5 ns by 1.1 mV, so the offset still drifts slowly after the quad settles.
- **Offset bench, 0.5 ps step to 1 ps.** On the same eight samples, 5 ns averaged from 3 to 5 ns,
  the 1 ps step moved each offset by 0.48 mV at most, the sigma from 19.09 to 19.12 mV and the mean
  from -2.91 to -2.86 mV, and took 54 to 71 CPU seconds a sample with eight runs at once (7 ns at
  0.5 ps took 121 s with eight to nine). This came after the CI run below.
- **Short-range and band-edge chain runs, 2.5 ns to 1.5 ns.** On the raw files of the CI run
  below, the largest VCE of each of the three runs over its first 1.0, 1.5 and 2.0 ns equals that
  of its 2.5 ns at all four corners, to 0.1 mV, because the peak comes with the RF onset (note
  "VCE across the band").
- **Step bench at 500 MHz IF, tried and not taken.** Two 4 ns runs (2 ns of settling, one 2 ns
  window that holds whole periods of both tones) in place of two 7 ns runs at 200 MHz. Carried
  to 50 MHz it read 15.964, 14.650 and 16.676 dB at tt, ss_hot and ff_cold (`signoff sim
  signoff/bermix.toml step --at if_mhz=500 --at window_ns=2` on 69e7e18), 0.25, 0.09 and 0.51 dB
  under the direct runs, outside the 0.1 dB that the split must hold. A 400 MHz IF needs a 5 ns
  window to hold whole RF periods, and saves nothing.

## CI, drawn core and the step with the LO running

The .ci/run on a clean clone of commit d9a99d6, with an empty HOME, ran beside `make
step-direct` (two simulations) and parts of the crossed sweeps (two to five simulations), so
the machine's load stayed near 14 on its 8 cores, and every time below is longer than on an
idle machine. It took 44 min 28 s of wall time and 186.5 CPU minutes (user and sys of the whole
run, from `/usr/bin/time -v`): `signoff run signoff/bermix.toml` 1956 s (1928 s the spec check,
26 s the fault) and `signoff run signoff/mixer_lo.toml` 663 s (650 s the core bench). An earlier .ci/run of
a5ddd4b, under the same load, stopped the chain at ff_cold at its 25-minute time-out, so the
chain now has 40 minutes.

ngspice's own analysis time in that run (seconds, one thread a run, under that load):

| Bench | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| chain, 15 ns long range | 704 | 701 | 827 | 1050 |
| chain, 5 ns short range | 245 | 234 | 281 | 272 |
| step, 2 x 8 ns with the LO at 200 MHz IF | 386 | 372 | 447 | 519 |

The chain's 15 ns run took 268 s at tt when timed against the old deck with four to six other
runs beside it (below), against 704 s here, so the load of this run roughly doubled the CPU
time of each simulation. The CPU budget of about 90 minutes before the model is not shown met
by this run, and a .ci/run on an idle machine was not made.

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
