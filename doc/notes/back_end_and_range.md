# Back end set by ratios, and RANGE ahead of the IF amplifier

This cut sets the back end's swings and drops by the reference current and rppd ratios, and lets
RANGE act on the mixer's RF stage, where short range has no noise row to meet. It follows rule 1
and rule 2 under "Status of the second cut" in the BERMIX architecture.

## Design

**Ratio current.** The bias cell adds one current source fed from the reference: two stacked HBT
diodes put 2 VBE across an rppd and a degenerated HBT mirror copies VBE/R, and a Widlar pair
(Nx=1 against Nx=8 over an rppd) gives dVBE/R. Their sum is flat within 1% from -40 to 125 C and
moves with the rppd sheet as R^-0.78 (93 uA at wcs, 110 uA at bcs, 100 uA at typ). NMOS cascodes
whose gates sit on the diode stack hold every HBT of the source near 0.8 V of VCE at any supply.
Neither half is a loop, so nothing has to start up.

- ib_mix is this current. The mixer's tail, its base-bias strings and its load drop are then a
  current times rppd, so the drops, the RF pairs' linear range and the transconductance into the
  loads no longer move with the sheet.
- ib_lo is half this current and half a plain mirror of the reference, 106 uA at tt. At 77 GHz the
  LO swing at the quad is partly set by capacitance and grows only as about R^0.3 at a fixed
  current, so a whole ratio current would have turned the sheet dependence around (swing 1.4%
  and 2.7% under the second cut's at ss_hot and ss_cold). Half and half leaves the swing within a
  few percent of flat in the sheet.

**RF pairs.** The mixer has two RF pairs on the same bases and quad emitters, and RANGE picks one
by switching the gate of its tail sink between the mirror and vss. No switch sits on an RF node.

| Pair | Devices | Degeneration | Tail | On in |
|---|---|---|---|---|
| long range | 2 x npn13G2 Nx=4 | 14 ohm a side | 6 mA | long range (RANGE high or open) |
| short range | 2 x npn13G2 Nx=1 | 47 ohm a side | 6 mA | short range |

Both pairs carry the same tail current, so the loads, the quad and the IF amplifier keep one
operating point in both ranges, and the held step bench sees the quad as it converts. The tail
fell from 8 to 6 mA and the loads rose from 130 to 175 ohm (the IF amplifier's input resistors
with them), which refers less of the IF amplifier's noise to the mixer current and saves 1 mA.
In short range a 20 uA sink lowers the quad bases by 0.09 V, because the small short-range pair
runs at a higher VBE and would otherwise sit that much higher in VCE.

**IF amplifier.** The input pair and the long-range switch are twice as wide, for noise. The
feedback string is 175, 190 and 423 ohm, which cuts the long-range IF gain by 4 dB and leaves an
IF step of about 8.5 dB. The long-range Miller capacitor grew to 1.35 pF with a 410 ohm nulling
resistor, and the short-range one to 0.6 pF more. The select lines leave if_amp as ports and enter
mixer_lo as ports; the RANGE pin, its inverters and its pull-up stay in if_amp.

| Port added | Cell | Direction | Function |
|---|---|---|---|
| long_select | if_amp | output | high in long range |
| short_select | if_amp | output | high in short range |
| long_select | mixer, mixer_lo | input | gates the long-range tail on |
| short_select | mixer, mixer_lo | input | gates the short-range tail on |

## Step bench

In this cut the step bench took the whole chain's step as the product of two ratios between the ranges,
each with the quad held switched: the 50 MHz ratio from the quad's emitters (quadp, quadn) to the
IF output, driven at the RF pair's bases, and the 77 GHz ratio from RFIN (50 ohm, through the LNA
and balun) to the quad's emitters. The two parts meet at the quad's emitters, so nothing is counted
twice. It prints range_step_db, both parts (if_step_db, rf_step_db) and the held gain of each range.

That held step missed what the switching quad does in each range, and the bench now takes the
step with the LO running (doc/notes/range_step.md).

## Results

Figures on the extraction of mixer_lo, with lna, balun, if_amp and bias as schematics. The
circuit is the one of commit 3654ab2; the later commits up to b6d7e5e change only the
stability and noise benches' operating-point aids and the notes.

**Core bench**, `signoff sim signoff/mixer_lo.toml core --corner tt,ss_hot,ss_cold,ff_cold -j 1`
on 3654ab2, against the same bench on the second cut (3e92e19):

| Corner | LO swing at the quad, 76 / 77 / 81 GHz (V) | second cut (V) | Largest core VCE (V) | second cut (V) |
|---|---|---|---|---|
| tt | 0.606 / 0.596 / 0.567 | 0.542 / 0.549 / 0.519 | 1.320 | 1.355 |
| ss_hot | 0.455 / 0.447 / 0.416 | 0.435 / 0.427 / 0.396 | 1.282 | 1.346 |
| ss_cold | 0.547 / 0.536 / 0.508 | 0.520 / 0.513 / 0.493 | 1.389 | 1.442 |
| ff_cold | 0.703 / 0.691 / 0.664 | 0.603 / 0.607 / 0.525 | 1.384 | 1.392 |

The core bench's cg_core_db (RF pair bases to core outputs at 77 GHz, short range) now reads
-1.97, -2.81, -2.27 and -1.64 dB, against 3.72, 2.84, 3.62 and 4.06 dB, because short range
now runs on the Nx=1 pair with 47 ohm. The LO swing still falls at ss_hot, where the HBTs'
own capacitance and fT set it more than the rppd loads do.

**Short-range compression**, `make compression` on 3654ab2 (doc/notes/compression.md):

| Corner | Compression at -28 dBm (dB) | at -24 dBm (dB) | Largest VCE up to -24 dBm (V) | second cut, at -28 / -24 dBm (dB) |
|---|---|---|---|---|
| tt | 0.09 | 0.29 | 1.357 | |
| ss_hot | 0.04 | 0.17 | 1.281 | |
| ss_cold | 0.08 | 0.30 | 1.387 | 0.49 / 1.59 |
| ff_cold | 0.19 | 0.45 | 1.579 | 0.48 / 1.63 |

The short-range P1dB on transistors is therefore above -24 dBm at every locked corner: at
-24 dBm no corner has compressed by half a decibel. At ff_cold and -24 dBm the LNA's second
cascode (xlna.xcascode2) swings to 1.579 V, over the specification's 1.5 V; at -28 dBm the
largest VCE there is 1.450 V. See "Design failures".

## Crossed combinations

`make crossed JOBS=8` on 270dd58 ran every bench at the twenty combinations (doc/notes/crossed.md,
73 min 55 s of wall time, 477 CPU minutes). The chain's three runs at ff_cold, 3.63 V, 125 C lost
their operating point there (see "Design failures"), and `make crossed JOBS=2 CROSSED="--corners
ff_cold --supplies 3.63 --temperatures 125 --output doc/notes/crossed_ff_cold_hot.md"` on 81c1e06
holds that combination whole (doc/notes/crossed_ff_cold_hot.md). Figures on the extraction of
mixer_lo, the rest schematic. Over the twenty combinations:

| Figure | Row | Target | Worst, where | Met |
|---|---|---|---|---|
| long-range gain | 28 dB min | 31 to 45 dB | 32.96 dB (ss_passive_bcs, 2.97 V, 125 C) to 44.07 dB (ff_passive_wcs, 3.63 V, -40 C), spread 11.11 dB; 40.09 dB at ff_cold, 3.63 V, 125 C | row and target |
| DSB noise figure, estimate | 10 dB max | 9.5 dB max | 7.92 dB, ss_passive_bcs, 2.97 V, 125 C (was 10.98 dB) | row and target |
| back end's DSB noise figure | none | 16 dB floor | 18.53 dB, ss_passive_bcs, 3.63 V, 125 C; over 16 dB at all ten 125 C combinations (17.39 to 18.53 dB), 13.94 to 15.10 dB at -40 C | no (signoff/pending, back_end_floor) |
| compression at -28 dBm, short range | 1 dB max | 1 dB max | 0.20 dB, ff_cold, 2.97 V, -40 C (was 3.05 dB at ff_passive_wcs, 3.63 V, -40 C) | row and target |
| largest VCE | 1.5 V max | 1.45 V max | 1.454 V, ff_passive_wcs, 3.63 V, -40 C, short range at -28 dBm (was 1.555 V) | row; target missed by 4 mV (signoff/pending, crossed_vce_target) |
| S11 | -8 dB max | -9 dB max | -10.44 dB, ff_passive_wcs, 3.63 V, -40 C | row and target |
| band flatness | -3 dB min | none | -0.65 dB, ss_hot, 2.97 V, 125 C | row |
| range step, whole chain | 14 to 18 dB | 14 to 18 dB | 14.80 to 17.85 dB | row and target |
| phase margins | 55 deg min | 58 deg min | 60.29 deg, short range, ss_passive_bcs, 2.97 V, -40 C | row and target |
| start-up | 50 mV max | none | 2.6e-5 mV | row |

The long-range gain's spread over the twenty combinations narrowed from 18.5 dB to 11.11 dB.
At the lowest-gain combination, ss with bcs passives at 2.97 V and 125 C, the chain gives
33.02 dB at 76 GHz and 32.21 dB at 81 GHz (32.96 dB at 77 GHz), and at ss_hot, 2.97 V, 125 C
33.73 and 32.78 dB, with `signoff sim crossed/crossed.toml chain --corner ss_hot,ss_passive_bcs
--at temp=125 --at vdd=2.97 --at lo_ghz=76,81 --at short_ns=2 -j 2` on c081550 (the circuit of
270dd58).

**Supply power in the table of 270dd58.** That table marks the tt process at 3.63 V as missing
the 175 mW row (179.2 mW at -40 C, 199.9 mW at 125 C). bermix/crossed.py then judged a row
limited to the corner tt at every supply and temperature of that process. The specification
sets supply power at the typical corner, tt at 3.3 V and 27 C, which no crossing is; there the
.ci/run of 270dd58 gives 166.61 mW. The script now judges a corner-limited row at that corner's
own supply and temperature only (6fc53d0); the table of 270dd58 was not made again. The supply
current at tt and -40 C rises by about 6 % from 2.97 to 3.63 V (46.4 to 49.4 mA), so power rises
by 30 %; it reaches 213.3 mW at ss_passive_bcs, 3.63 V, 125 C, reported and not judged.

## Attempts

Read from the commits of this cut and their messages, in order. The runs behind them were
not kept beyond what the messages say.

| # | Commit | Change | Why |
|---|---|---|---|
| 1 | 8cbc434 | two RF pairs picked by their tails, ratio current for ib_mix and half of ib_lo, 175 ohm loads on a 6 mA tail, IF input pair twice as wide, step bench in two parts | rules 1 and 2 of the BERMIX architecture, "Status of the second cut"; the IF step fell to about 7.6 dB |
| 2 | 0478d5f | IF feedback string 175, 190 and 423 ohm, for an IF step of about 8.5 dB | the message gives a whole-chain step of 14.4 to 17.7 dB at the crossings after it |
| 3 | 4fe56dc | 1 kohm under each side of the ratio current's VBE mirror; quad bases 0.11 V lower in short range; the Miller fault patch remade on the resized capacitors | the stability bench lost its operating point at tt (gmin stepping sent the copy into saturation) |
| 4 | 6a8a15a | start-up bench gmin ten times the default | its operating point failed at ff, 3.63 V and 125 C |
| 5 | f7210d7 | ratio-current cascodes wider; quad drop and short-range quad sink trimmed | HBTs of the ratio current under 0.7 V at 2.97 V and -40 C; 0.85 V on the quad and the short-range pair at ff, 2.97 V, -40 C |

## Design failures

- **Stability, noise and chain benches lost their operating point** at ff_cold, 3.63 V, 125 C
  (and the noise bench's back end also at tt, 2.97 V, 125 C) once the bias cell had the ratio
  current. Cause: gmin stepping from the default gmin met the HBTs' self-heating NaN, as in the
  step and start-up benches before; the chain met it even from its 27 C starting values. Fix:
  1 Gohm shunts and a gmin ten times the default in those decks (stability f8c8e89, noise
  b6d7e5e, chain 81c1e06). The note on the stability bench's operating point has its runs. The
  chain's fix came after `make crossed` on 270dd58 had run, so that table shows the chain's
  three runs at this crossing as failed, and a second table, made by `make crossed` for this
  crossing alone on 81c1e06, holds them (see "Crossed combinations"). At tt the chain gives
  cg_long_db 39.938 and pdc_mw 166.65 with the fix, against 39.91 and 166.61 in the .ci/run of
  270dd58, with the same largest VCE (`signoff sim signoff/bermix.toml chain --corner tt` on
  81c1e06). The smallest DC VCE, that of the off short-range pair, whose emitters float with
  no current, moved from 0.410 to 0.607 V.
- **LNA output cascode over 1.5 V at -24 dBm, ff_cold.** Cause: the long-range LNA gain at
  ff_cold (the LNA and balun give about 25 dB there) puts about 0.39 V of swing on the second
  cascode's collector at -24 dBm, over its 1.19 V of DC VCE. The range switch acts only in the
  mixer, so the LNA sees the same drive in both ranges. Not mended in this cut: the local rail
  cannot drop another VBE without saturating the stack at 2.97 V and -40 C, and the fix that
  would hold is a range action that lowers the LNA's output swing in short range. It stays in
  signoff/pending (vce_at_p1db_floor) with its figure.
- **vce_dc_min_v reads the off RF pair.** The chain prints the smallest DC VCE of every HBT in
  the long-range operating point, and there the short-range pair is off: its emitters float up
  to its collectors (0.055 V at ff_cold, -0.022 V at ss_cold, with no current). The figure is
  not a row; the on pairs' DC VCE is in the chain's table of every HBT.
- **The test case of the extracted core** still had the 13 ports of the old mixer_lo, so
  tests/test_netlist.py failed on it; the case now has the two select ports (3654ab2).

## Not run

- No mismatch sample of the new RF pairs or of the ratio current; the offset bench at tt is in
  CI.
- The back end's noise figure against its 16 dB floor is listed under "Crossed combinations";
  it stays over the floor at 125 C, and no attempt on it was made after the ratio current.
