# Drawn core mixer_lo

layout/core.py draws mixer_lo (one lo_buffer and one mixer) from the kit's PCells as a fixed
drawing. There is no router. The script reads every device and size from cells/mixer_lo.spice,
cells/lo_buffer.spice and cells/mixer.spice, packs the devices in rows from their own extents, and
draws each net as a short list of wire pieces between named device terminals. `make gds` writes
build/gds/mixer_lo.gds and `make picture` writes doc/mixer_lo.png.

![mixer_lo](../mixer_lo.png)

## Floorplan

The cell is symmetric about a vertical axis. Every row of the table ROWS is an ordered list of
devices with its orientation, placed outwards from the axis. A pair entry puts the left device
and its right twin at the same distance from the axis, the right one as the mirror image of the
left, so a resized device moves the devices outside it and its twin moves with it. A device on
the axis (the tails and the RF bias sink) is centred. A new device needs one entry in a row.

The LO input's n side is on the left. lon drives the left pair device (xpairn), whose collector
(collectorp) drives the left follower, coupling capacitor and the quad bases of lobp. The LO path
therefore stays on its own side from the port to the quad, and the right side is its mirror.

From the top:

- DC blocks with lon and lop on their TopMetal1 tabs, and the tap and rail decoupling.
- Terminations, tap and rail drops, the tap sink and the LO mirror diode.
- The LO tail sink, turned, above the pair.
- The LO row: pair at the axis, then followers, loads and isolation resistors.
- The coupling capacitors, below the followers and above the quad.
- The quad in one row, in the order quad3, quad1 | quad4, quad2, turned so that the bases face the
  coupling capacitors. lobp joins quad3 and quad1 on the left and lobn quad4 and quad2 on the right.
  The quad-base bias resistors, the mixer loads and the IF filter capacitors sit outwards.
- The RF pairs (long-range pair inside, short-range pair outside), the short-range pair's base
  resistors, turned, outside them, and the degeneration.
- The base-bias decoupling capacitors and, below them, the drop resistors.
- The base-bias replicas, mirrors and feeds, the range switches and the RF bias sink.

The two follower sinks and the two RF tails stand upright in a column at each side, the left
device the mirror image of the right one. The follower sinks sit beside the DC blocks and the LO
rows, and the RF tails below them, beside the quad, the RF pairs and the bias rows. The table
COLUMNS gives each pair and the row at whose top its column starts. A column is placed just
outside every row beside it.

Every HBT has a substrate tie beside its emitter, and every PMOS a well tie. Every NMOS has a
0.78 um substrate-tie strip (ptap1) along the whole length of its active, on the side of its
first source finger, so the 107 and 118 um fingers of the sinks and tails are tied along their
length. The three NMOS whose active is wider than 10 um (the LO tail and the two RF tails) are
ringed on three sides, with a strip under the source bar and one up the far side, joined on
Metal1. The drain side stays open for the drain bars. This keeps every part of the N+ Activ
within the 20 um of the kit's latch-up rule LU.b.

## Wires

| Nets | Layer and width |
|---|---|
| Pair bases from the DC blocks, quad bases from the coupling capacitors, RF pair bases | Metal5, 1 um, straight |
| Follower emitters to the coupling capacitors | TopMetal1, 1.64 um |
| Quad emitters and collectors, LO and mixer tails, bias nets | Metal3 bars with Metal4 risers, 0.4 um |
| Follower rail | Metal3 and Metal4, 1 um |
| vss and vdd | 0.8 um Metal3 rails, one or two a row, and 1.6 um spines at both edges (vss on Metal4, vdd on Metal5) |

A net drawn once on the left and mirrored onto its twin is matched by construction: the pair
bases, pair collectors, follower emitters, follower sinks, quad bases (lobp and lobn), RF
inputs, the short-range pair's bases (basesp and basesn), RF pair emitters and the two
quad-emitter drops to the RF pairs. Their runs were chosen
so that what lies beside or under them is mirrored too, or is a rail that spans the cell. The
exception is the turned tail sinks, which are not symmetric inside. The LO tail's bar runs out
to the mirror image of the tail's drain, so it is symmetric too.

The quad cannot be mirrored as a whole, because lobp joins quads 1 and 3, quadp quads 1 and 2 and
ifp quads 1 and 4. With lobp and lobn each on its own side, the quad emitters and the quad
collectors both cross the axis. Each such pair crosses once, in a crossover at the axis: two
tracks under the quad, the inner quads on one and the outer quads on the other, and two 45 degree
branches between them, the first on Metal3 and the second on Metal4. quadp and quadn are then
mirror images except for the branch's metal. ifp joins the two inner quads and ifn the two outer
ones, so ifp's lower track runs on to the mirror image of ifn's outer quad to reach the same
length. The script sums each net's pieces and stops with an error when quadp and quadn, or ifp
and ifn, differ by more than 0.01 um (84.23 um and 91.29 um each now).

## Results

`signoff run signoff/mixer_lo.toml` on 402cacb ended in SIGNOFF PASS: zero DRC errors in the
kit's KLayout deck, an LVS match, core_vce_max met at the four corners on the extraction (1.4093 V
at worst, ss_cold), and the layout fault caught by LVS. The cell is 129.8 by 305.4 um
(mixer_lo.area_um2 39,650) and its extraction holds 1639 fF of wiring capacitance
(mixer_lo.wiring_fF). The routed cell's extraction, from `signoff extract` in the clone below,
holds 1658 fF.

Both layouts below are on the same cells (those of commit fa9ff42, where the cells are as in
94f9cc2). The routed layout is the grid-routed script of fa9ff42, drawn in a clone of that commit.
The drawn layout is the script of 0b69e2b; commits 3d34a81 and later write the same GDS
(`strmxor`, no differences). Capacitances come from `signoff extract signoff/mixer_lo.toml`
(Magic, capacitance only) and are summed from its wiring capacitors: to ground is the capacitance
to vss, and total is every wiring capacitor on the net.

| Net pair | Routed, to ground (fF) | Routed, total (fF) | Drawn, to ground (fF) | Drawn, total (fF) |
|---|---|---|---|---|
| lobp, lobn | 7.87, 6.57 | 13.32, 14.42 | 7.09, 7.09 | 10.67, 10.67 |
| quadp, quadn | 3.68, 3.27 | 9.58, 7.11 | 5.24, 5.22 | 13.98, 14.05 |
| ifp, ifn | 10.77, 12.25 | 14.94, 16.00 | 8.80, 8.96 | 13.88, 13.83 |
| LO pair bases (basep, basen) | 11.85, 11.16 | 16.77, 16.78 | 12.87, 12.84 | 18.83, 18.90 |
| LO pair collectors (collectorp, collectorn) | 2.92, 2.99 | 8.99, 8.87 | 3.34, 3.49 | 6.19, 6.24 |
| Follower emitters (emitterp, emittern) | 5.85, 5.70 | 11.76, 11.84 | 6.21, 6.22 | 11.06, 11.06 |
| RF pair emitters (emitterp, emittern of the mixer) | 3.10, 3.15 | 6.48, 6.51 | 3.20, 3.20 | 5.59, 5.59 |

The LO pair's emitters are one node (the LO tail), so the table gives the pair's bases instead.
Every drawn pair is within 0.2 fF, the largest difference being 0.16 fF (ifp and ifn to ground)
and 0.15 fF (the pair collectors to ground).

| Coupling (fF) | Routed | Drawn |
|---|---|---|
| quadp to lobp, to lobn | 0.68, 1.35 | 0.38, 0.43 |
| quadn to lobp, to lobn | 0.92, 0.46 | 0.43, 0.38 |

LO swing at the quad bases (differential amplitude, V) from the core bench on the extraction.
The routed figures are from the CI run of 94f9cc2. The drawn ones are from the whole `signoff
run signoff/mixer_lo.toml` on 402cacb, whose figures at tt and ff_cold equal those of `signoff sim
signoff/mixer_lo.toml core --corner tt` (and `--corner ff_cold`) on the same drawing. The drawn
core gives more LO swing at every frequency and corner. Its largest core VCE is 1.340, 1.298,
1.409 and 1.394 V at tt, ss_hot, ss_cold and ff_cold (routed: 1.320, 1.282, 1.389 and 1.384 V),
and its core gain at 77 GHz -2.13, -3.25, -2.66 and -1.65 dB (routed: -1.97, -2.81, -2.27 and
-1.64 dB).

| Corner | Routed, 76, 77, 81 GHz | Drawn, 76, 77, 81 GHz |
|---|---|---|
| tt | 0.606, 0.596, 0.567 | 0.662, 0.652, 0.621 |
| ss_hot | 0.455, 0.447, 0.416 | 0.496, 0.488, 0.454 |
| ss_cold | 0.547, 0.536, 0.508 | 0.601, 0.590, 0.560 |
| ff_cold | 0.703, 0.691, 0.664 | 0.769, 0.757, 0.730 |

DC offset of the IF output with no mismatch and the LO running: the mean of ifp - ifn over the
chain's fit window (5 to 15 ns of the long-range run), read from long.raw of `signoff sim
signoff/bermix.toml chain --corner CORNER` on the extraction. The routed runs are in the clone
of fa9ff42, the drawn ones on 0b69e2b (tt) and 3d34a81 (ff_cold), which write the same GDS.

| Figure | Routed | Drawn |
|---|---|---|
| DC offset at tt (mV) | -32.50 | -3.54 |
| DC offset at ff_cold (mV) | -48.09 | -5.04 |
| Long-range conversion gain at tt, ff_cold (dB, cg_long) | 39.94, 43.85 | 39.08, 43.16 |
| LO swing in the chain at 77 GHz, tt and ff_cold (V) | 0.590, 0.680 | 0.646, 0.745 |
| Largest HBT VCE of the chain at ff_cold (V, vce_max) | 1.452 | 1.445 |
| Size (um) | 138.8 x 313.6 | 129.8 x 305.4 |
| Area (um2) | 43,528 | 39,650 |

The DC offset at tt is within the 5 mV aimed at. The drawn core gives 0.86 dB less long-range
conversion gain at tt and 0.69 dB less at ff_cold, with more LO swing. We suspect the quad-emitter nodes, which carry 14 fF each against 7 and 10 fF routed, because the
crossover and the two RF pairs' collectors sit 9 um below the quad and the emitters reach them
through 13 to 16 um risers. No run has tested this, and the risers were not shortened. The
long-range gain row (28 dB) keeps its margin.

## Resizes

A scratch copy with the RF pairs at Nx=6 and Nx=2, the short-range degeneration at 12 by 2.2 um
and the RF bias sink in 8 fingers was drawn by the same script with no edit. It passed DRC and
LVS (`signoff run signoff/mixer_lo.toml --only drc,lvs`), at 129.8 by 311.6 um. With the
long-range tail in 16 fingers instead of 24 it passed DRC but failed LVS, with the quad bias
shorted to vss. The turned tail grows to 82.6 um, which moves the quad-bias decoupling
capacitor outwards, and the Metal5 quad-bias bar under the quad, which runs out to that
capacitor's riser, then reaches the bottom plate of the IF filter capacitor. The bar and its
riser should stay inside the quad's loads and reach the capacitor on Metal3. This is done in the
drawing on the merged cells below.

## Merged cells

The cells now have fewer and wider MOS fingers (LO tail 8, follower sinks 6, mixer tails 12, RF
bias sink 2), 85 ohm base resistors (xbasesp, xbasesn) between rfp and rfn and the short-range
pair's bases, and 36 ohm short-range degeneration. Commit e649d35 draws them with three changes:

- The base resistors are turned and placed as a mirrored pair outside the short-range pair in
  the RF row. rfp runs straight along the bases on Metal5, over the short pair's base pad, to
  above the resistor's outer head, and drops onto it with a 1.4 um Metal3 piece. An L-shaped
  Metal3 piece joins the short pair's base to the inner head. rfn and basesn are the mirror
  images.
- The quad-bias bar on Metal5 ends at the two quad-base bias resistors, inside the loads. A Metal4
  riser at the left bias resistor drops to a Metal3 track 5.6 um below the quad row, which runs
  out to the decoupling capacitor's riser. The track is drawn on both sides, so ifp and ifn see the
  same quad-bias metal. A wider or narrower tail only moves the capacitor's riser along the track.
- The LO tail's bar runs out to the mirror image of the tail's drain, which now sits 61 um from
  the axis.

`signoff run signoff/mixer_lo.toml --only drc,lvs,pex` on e649d35 gave zero DRC errors and an LVS
match. Scratch copies of e649d35 with the long-range tail in 8 and in 24 fingers (the cell
otherwise unchanged) also passed DRC and LVS (`--only drc,lvs`), at 237.9 by 286.8 um and
234.3 by 296.7 um.

Capacitances from `signoff extract signoff/mixer_lo.toml` on e649d35 (extraction), summed as in
the table above:

| Net pair | To ground (fF) | Total (fF) |
|---|---|---|
| lobp, lobn | 7.09, 7.09 | 10.67, 10.67 |
| quadp, quadn | 5.11, 5.09 | 13.91, 13.98 |
| ifp, ifn | 8.52, 8.57 | 13.69, 13.75 |
| LO pair bases (basep, basen) | 12.23, 12.21 | 17.40, 17.45 |
| LO pair collectors (collectorp, collectorn) | 3.29, 3.29 | 6.17, 6.17 |
| Follower emitters (emitterp, emittern) | 6.21, 6.21 | 11.06, 11.06 |
| RF pair emitters (emitterp, emittern of the mixer) | 3.19, 3.19 | 5.58, 5.58 |
| Short pair bases (basesp, basesn) | 0.87, 0.87 | 1.59, 1.59 |
| Short pair emitters (emittersp, emittersn) | 2.24, 2.24 | 3.51, 3.50 |

The largest difference is 0.07 fF (quadp and quadn in total). quadp couples 0.38 fF to lobp and
0.43 fF to lobn, and quadn the reverse.

The core bench on the extraction (`signoff sim signoff/mixer_lo.toml core --corner tt` on
e649d35) gives an LO swing at the quad of 0.664, 0.654 and 0.623 V at 76, 77 and 81 GHz, a core
gain of -1.69 dB and a largest core VCE of 1.339 V.

The whole `signoff run signoff/mixer_lo.toml` on 115b395 (the drawing of e649d35 and its
picture) ended in SIGNOFF PASS: zero DRC errors, an LVS match of 65 devices and 15 ports,
core_vce_max met at the four corners (1.4102 V at worst, ss_cold), and the layout fault caught by
LVS (ifp and ifn shorted). Its extraction holds 1778 fF of wiring capacitance
(mixer_lo.wiring_fF, 1639 fF before the merge). Its core bench, on the extraction:

| Corner | LO swing at 76, 77, 81 GHz (V) | Core gain at 77 GHz (dB) | Largest core VCE (V) |
|---|---|---|---|
| tt | 0.664, 0.654, 0.623 | -1.69 | 1.339 |
| ss_hot | 0.499, 0.491, 0.457 | -3.09 | 1.300 |
| ss_cold | 0.600, 0.590, 0.559 | -2.23 | 1.410 |
| ff_cold | 0.765, 0.754, 0.728 | -0.98 | 1.389 |

Against the drawing before the merge, the LO swing is 2 to 3 mV higher at tt and ss_hot, 0 to 1 mV
lower at ss_cold and 2 to 4 mV lower at ff_cold. The core gain is 0.16 to 0.67 dB higher at every
corner. Both changes come with the cell changes, and no run separates them from the drawing's.

The cell is 234.3 by 286.8 um (67,209 um2, against 39,650 um2 before the merge). Its width is set
by the two follower sinks, which are turned so that each of their 6 fingers of 107.5 um lies along
the row, and come to 112 um each. The LO tail (8 fingers of 118 um) is 123 um wide and the mixer
tails and the RF bias sink 107 to 111 um. The next section stands the follower sinks and the RF
tails upright, with the cells unchanged.

## Sinks in side columns

The follower sinks and the RF tails now stand upright, with the fingers vertical, in a column at
each side of the cell. The cells are unchanged. The follower sinks (11.2 by 112.2 um each) sit from
the top of the DC-block row down to the quad, 63.4 um from the axis and outside the turned LO tail.
The RF tails (19.5 by 111.3 um each, the long-range tail on the left and the short-range tail on
the right) sit below them, beside the quad, the RF pairs, the decoupling capacitors and the bias
rows, 55.2 um from the axis. Each column's source and substrate tie run straight out to the vss
spine. The LO tail and the RF bias sink stay turned in their rows, because at 123 and 107 um they
fit within the cell's width.

The wires changed as follows:

- Each follower sink's drain rises on Metal4 from the column's top to the isolation resistor's
  head and joins it on Metal3. The right side is the mirror image. The gates join the ib_lo bar
  of the termination row on Metal4 risers, as before.
- Each RF tail's drain drops on Metal4 to its bar below the degeneration, and each bar runs out
  to the mirror image of the other tail's drain, so that both bars span alike.
- The long-range tail's gate joins the gatelong bar below the bias row on a riser, in place of
  the offset riser.
- The decoupling capacitors, which now sit beside the axis, are turned the other way (R270), so
  that the quad-bias and rfcm tabs face outwards. Their vss tabs drop to a vss rail under the row.
- The turned LO tail has its source and substrate tie at its right end. Their vss runs now go out
  to both spines, so that they pass over both follower sinks.

The cell is 157.4 by 254.5 um (40,065 um2, mixer_lo.area_um2), against 234.3 by 286.8 um before
and 43,528 um2 for the routed cell. `signoff run signoff/mixer_lo.toml --only drc,lvs,pex` on
469b3c7 gave zero DRC errors and an LVS match of 65 devices and 15 ports, as it did on e844f15 and
21bfdb3 before the LO tail's vss runs were extended. The crossover fault patch was remade on the
new line numbers. Applied to a scratch copy of e844f15, it makes LVS fail with ifp and ifn shorted
(`signoff run signoff/mixer_lo.toml --only lvs`).

Capacitances from `signoff extract signoff/mixer_lo.toml` on 469b3c7 (extraction), summed as
above:

| Net pair | To ground (fF) | Total (fF) |
|---|---|---|
| lobp, lobn | 7.09, 7.09 | 10.67, 10.67 |
| quadp, quadn | 5.11, 5.09 | 13.91, 13.98 |
| ifp, ifn | 8.76, 8.81 | 13.78, 13.84 |
| LO pair bases (basep, basen) | 11.72, 11.70 | 16.39, 16.44 |
| LO pair collectors (collectorp, collectorn) | 3.30, 3.30 | 6.17, 6.17 |
| Follower emitters (emitterp, emittern) | 6.22, 6.22 | 11.06, 11.06 |
| RF pair emitters (emitterp, emittern of the mixer) | 3.20, 3.20 | 5.60, 5.60 |
| Short pair bases (basesp, basesn) | 0.87, 0.87 | 1.59, 1.59 |
| Short pair emitters (emittersp, emittersn) | 2.25, 2.25 | 3.52, 3.52 |

The largest difference is 0.07 fF (quadp and quadn in total). quadp couples 0.38 fF to lobp and
0.43 fF to lobn, and quadn the reverse. The pair bases carry 0.5 fF less to ground than on
e649d35, and the other pairs are within 0.25 fF of its values. The extraction holds 1717 fF of
wiring capacitance (mixer_lo.wiring_fF, 1778 fF on e649d35).

The core bench on the extraction (`signoff sim signoff/mixer_lo.toml core --corner tt,ff_cold
-j 2`, then `--corner ss_hot,ss_cold -j 2`, on 469b3c7) gives the same figures as on e649d35 to
within 1 mV and 0.01 dB. core_vce_max is met at the four corners (1.410 V at worst, ss_cold).

| Corner | LO swing at 76, 77, 81 GHz (V) | Core gain at 77 GHz (dB) | Largest core VCE (V) |
|---|---|---|---|
| tt | 0.664, 0.654, 0.624 | -1.69 | 1.339 |
| ss_hot | 0.500, 0.492, 0.458 | -3.09 | 1.300 |
| ss_cold | 0.601, 0.590, 0.560 | -2.23 | 1.410 |
| ff_cold | 0.766, 0.754, 0.728 | -0.98 | 1.389 |

On e844f15, before the LO tail's vss runs were extended, tt gave 0.664, 0.654 and 0.624 V. The
whole `signoff run signoff/mixer_lo.toml` was not run on this drawing.

## Failures met

- **45 degree branches.** The first crossover failed M3.a, M4.a and the acute-angle checks where
  each branch, drawn as a parallelogram with vertical ends, met its track. A square of the
  wire's width plus 0.2 um now covers each end of a 45 degree piece.
- **Rails too close.** The vss and vdd rails under the termination row were 0.2 um apart (M3.b).
  The vdd rail moved 0.1 um down.
- **Metal4 notch.** Two risers of the tap net, 0.5 um apart, left a 0.1 um notch (M4.b). The tap
  drop resistor now joins the tap by a Metal3 piece to the termination's riser.
- **Via1 size.** Vias whose centres were off the 5 nm grid were snapped edge by edge and came out
  0.185 or 0.195 um wide (V1.a). A square is now snapped at its centre.
- **Termination left open.** A Metal5 stub to the termination resistor started on no wire after
  the pair-base wire moved, and LVS found basep and basen split. The stub now leaves the
  pair-base wire.
- **Pair bases 2.3 fF apart.** The follower rail first ran down one riser at x = 11.6 um, 0.4 um
  from the Metal5 wire of basep, and the horizontal run of the pair-base wires crossed the rail
  and tap drop resistors, which are not twins. basep then had 2.58 fF to the rail against 0.11 fF
  on basen. The rail now reaches the followers down two mirrored risers, and the pair-base wires
  cross at the height of the rails that span the cell.
- **IF outputs 0.66 fF apart.** ifp and ifn first ran on two nested bars of equal length, ifp on
  the track nearer the quad, which left 0.66 fF between them to ground and 0.38 fF in total. They
  now change tracks in a crossover of their own, and differ by 0.16 and 0.05 fF.
- **IF outputs 0.44 fF apart.** The quad-bias track to the decoupling capacitor was first drawn on
  the left only, and shielded ifp from the substrate (8.52 fF to ground against 8.96 fF on ifn,
  0.67 against 0.36 fF to the quad bias). The track is now mirrored on the right.
- **LO collectors 0.21 fF apart.** With the LO tail's drain 61 um to the left, the tail's bar ran
  over the left half only, and collectorp had 0.21 fF more to ground than collectorn. The bar
  now reaches the mirror image of the drain too.

- **Quad bias shorted to the quad emitters.** With the RF tails gone from their row, the
  decoupling capacitors moved in beside the axis with their top tabs inwards. The quad-bias riser
  then ran up through the crossover, and LVS found quadbias, quadp and quadn as one net (with M4.b
  and M4.i errors at the axis). The capacitors are now turned the other way (R270).
- **rfcm shorted to vss.** Turned that way, both tabs lie on the capacitor's centre line, and the
  vss tab's straight run to the spine crossed the top tab's stack. The vss tabs now drop to a
  rail under the row.
- **Follower-sink drains 0.82 fF apart.** The turned LO tail's source and tie ran out to the right
  spine only, across the right-hand column, and sinkn had 33.10 fF to vss against 32.28 fF on
  sinkp (extraction of e844f15). The two runs now go out to both spines, and the drains carry
  33.08 and 33.10 fF.

## Layout fault

The routed script's fault (tests/faults/swapped_mim_plates.patch) does not apply to the new
script. Its replacement, tests/faults/crossover_one_layer.patch, leaves the crossover's second
branch on Metal3, so it crosses the first branch on the same metal and shorts ifp to ifn and
quadp to quadn. LVS reports ifp and ifn shorted. A plate swap in the new capacitor builder
(the names of the Metal5 tab and the TopMetal1 stack exchanged) was also tried, in a scratch copy
outside signoff's faults check. It fails LVS (ifp, ifn and rfcm shorted to vss) and DRC (Pin.g at
the lon and lop pins). Exchanging the nets of the two plates instead stops the script itself,
which checks that each terminal a wire reaches is on the wire's net. We kept the crossover slip,
because it aims at the part of the drawing that matching depends on.

## Final cells and the shortened script

The short-range pair's degeneration then moved to 29 ohm (commit 62706ed), which shrinks its two
resistors, so the cell on the final cells is 157.4 by 254.2 um (40,024 um2). The script was then
shortened from 594 to 566 lines (commits 937d8dc to 2388fe7) with the GDS unchanged: after every
step `strmxor` against the GDS of the unshortened script found no differences, and the labels and
cell names were compared by a scratch KLayout script. On the shortened script,
`signoff run signoff/mixer_lo.toml --only drc,lvs,faults` (2388fe7) passed DRC, LVS and the
crossover fault. The whole `signoff run signoff/mixer_lo.toml` of the .ci/run is in the README.

A second pass (commits 81618ce to 1442f05) restructured the script to 562 lines, again with the GDS
unchanged: after every step `strmxor` against the GDS of bd72259 found no differences, and a
scratch KLayout script found the same labels, cell names and instances. The two MOS kinds share one
builder and every model's PCell parameters come from one table. Rows name their block, so that the
row and bar tables list devices and terminals without it. A mirrored net finds its twin by swapping
the p or n at the end of its name, the quad emitters are drawn as bars like the quad collectors,
and the terminals are placed once in a table that the drawing reads. The 15 lines over 120 columns
were wrapped on the way, so the count fell by 4 lines only. The crossover fault patch was remade on
the new line numbers, and `signoff run signoff/mixer_lo.toml --only drc,lvs,faults -j 2` on 945dba9
passed DRC, LVS (65 devices and 15 ports) and the crossover fault (ifp and ifn shorted). The
extraction and the core bench were not run, because the GDS is the same.

The script stays over the 400 lines aimed at. With the substrate ties below it is 574 lines long,
and without blank and comment lines it holds 433 lines of code: 21 for the imports and layers, 22
for the row and column tables, 18 for the shape helpers, 17 for the netlist reader, 97 for the
device builders, 52 for the placement, 71 for the wire
primitives, 108 for the hand-listed nets and bars, 24 for the supplies and 27 for the top. Points
that name a terminal for their x or y were tried in the hand-listed nets and made the script two
lines longer, because the terminal names then fill the 120 columns.

## Substrate ties

With the tie strips and rings of the floorplan above (commit 966ff97), the cell is 160.2 by
255.6 um (40,961 um2, mixer_lo.area_um2). `signoff run signoff/mixer_lo.toml --only lock,drc,lvs,pex,faults` on 7c3cb10 (the same
GDS, with the crossover fault patch remade on the new line numbers) gave zero DRC errors, an LVS
match of 65 devices and 15 ports, 1717 fF of wiring capacitance (mixer_lo.wiring_fF, as before)
and the crossover fault caught (ifp and ifn shorted). The core bench on the extraction at ss_cold
(`signoff sim signoff/mixer_lo.toml core --corner ss_cold`, on the GDS of 966ff97) gives 0.6006, 0.5923 and 0.5596 V of LO swing at 76, 77 and 81 GHz and a largest core
VCE of 1.4104 V, within 1 mV of the drawing before.

The kit's KLayout deck judges LU.b on whole Activ shapes, so it passes a long active that has one
tie near one end, and the sign-off's DRC cannot show whether each part of an active is within
20 um. The largest distance from any part of the N+ Activ outside NWell to a substrate tie is
about 9.8 um. It was measured on the GDS of 966ff97 by sizing the ties (Activ with pSD outside
NWell) in KLayout and subtracting them from the N+ Activ, with a script outside the repository.
No check in CI covers this distance.

The strips were then placed by the helper that also places the single ties (commit 6c8c7bf and
later). `strmxor` against the GDS of 966ff97 found no differences, and the cell names are the
same.

