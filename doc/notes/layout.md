# Drawn core mixer_lo, routed

This note describes the second and third cuts' layout script, which routed the core on a grid. It has been replaced by a drawing with hand-listed wires (doc/notes/layout_drawing.md), and doc/mixer_lo.png now shows that drawing.

mixer_lo holds one lo_buffer and one mixer in a single cell, drawn by layout/core.py from the
kit's PCells (SG13_dev). The script reads every device and size from cells/mixer_lo.spice,
cells/lo_buffer.spice and cells/mixer.spice, places the devices in rows, and routes every net on
a Metal3/Metal4 grid. `make gds` writes build/gds/mixer_lo.gds, and `make picture` writes
doc/mixer_lo.png from it.

The picture of this layout (from `make picture` on the cells of commit 3e92e19) is no longer in the repository.

## Floorplan

The cell is symmetric about a vertical axis, with the p-side devices on the left and their
n-side twins mirrored on the right. From the top:

- LO input: the DC blocks at the outer corners with lop and lon above them, the 50 ohm
  terminations, and the two decoupling capacitors of the tap and the follower rail.
- The LO tail sink, turned across the axis, directly above the pair that it feeds.
- The LO row: pair at the centre, loads, followers and isolation resistors outwards, so the
  pair collectors reach the follower bases inside one row. The two LO sinks stand beside the
  rows below, as tall columns at the cell edges.
- The coupling capacitors, left and right of the axis, with their quad-side plates facing
  down onto the quad.
- The quad as a 2 by 2 common-centroid array (quad1 and quad2 above, quad4 and quad3 below), so
  each quad-base net joins two diagonal devices. The quad-base bias resistors sit beside it, and
  the mixer loads with their IF filter capacitors outwards, with ifp and ifn at the cell edges.
- The RF pair and its degeneration resistors, mirrored, with rfp and rfn labelled on the bases.
- The mixer tail sink across the axis, between the two base-bias decoupling capacitors.
- The base-bias strings, and a last row of small mirrors, the PMOS feeds and taps. A device that
  no row names is placed in further rows at the bottom and routed like any other.

Every transistor carries its own substrate tie, and each PMOS its own well tie. Every port is a
Metal3 pin in the top cell. lobp, lobn, rfp and rfn are labelled on the net next to the
devices, because the level above reaches them there; the others sit on the cell edge.

## Routing

- Every pin is lifted to a Metal3 pad (Metal4 for the capacitor plates), and the router joins the
  pins of each net on a 0.65 um grid, Metal3 horizontal and Metal4 vertical.
- The LO path, quad bases and emitters, RF pair and IF outputs are routed first and pay a cost
  for running beside another net. Supplies go last and are widened to 2 um where the room
  allows, at least 2 um from those nets.
- No other net passes over or under a capacitor, to keep the Metal5 plates of the coupling and
  DC-block capacitors free of coupling.
- Twin nets (basep and basen, lop and lon, the follower emitters, the RF pair emitters, ifp and
  ifn, the LO sinks) are routed as mirror images. The quad bases and the pair collectors cross
  the axis, so they cannot be mirrored and are routed on their own. Their extracted
  capacitance differs by about 1 fF between the two sides.
- A pin's pad keeps every grid node near it for its own net, except nodes that already hold
  another net's pin, which stay open to that net.
- The script stops with an error, and `make gds` fails, when a net cannot be routed or a pin
  finds no free grid node.

## Configuration

signoff/mixer_lo.toml lists mixer_lo as its only cell, with its three schematic files, the GDS
and a capacitance-only extraction, and includes the locked limits of the core. The core bench
also needs lna, balun, if_amp and bias. They reach every simulation through the [spice] include
list as their own cell files, so they stay schematic and are not cells of this configuration,
which would ask for their layouts. The layout fault rebuilds the GDS with `make gds` and must
fail LVS.

## Results

The cell is 120.6 by 268.9 um, 32,426 um2 (mixer_lo.area_um2). It has zero DRC errors in the
kit's KLayout deck and matches in netgen (53 devices and 13 ports). The Magic extraction,
capacitance only, holds 131 devices (81 sg13_hv_nmos and 10 sg13_hv_pmos fingers, 14 npn13G2,
16 rppd, 10 cap_cmim) and 1253 fF of wiring capacitance (mixer_lo.wiring_fF). The layout fault
is caught by LVS. These figures come from `signoff run signoff/mixer_lo.toml --only
lock,drc,lvs,pex,faults` at commit e06a390.

The LO buffer was then resized for its swing on the extraction (note on the LO swing), and the
drawn cell at commit 3e92e19 is 138.8 by 268.9 um, 37,319 um2. Its own configuration passed
whole (DRC, LVS, extraction, core bench at four corners and the layout fault) in the .ci/run on
a clean clone of that commit. The tables below are from before that resize.

The cell is taller than the first cut (235.7 um) mainly because the 1 mA RF base-bias sink
(xmixer.xsinkrf, four 50 um fingers) now stands in the last row of small devices.

The draft LO buffer of commit 7b04173 (Nx=4 followers at 6 mA with 633 um sinks, Nx=3 pair, new
termination and rail sizes) was drawn by the same script in a scratch copy, with that
cells/lo_buffer.spice and every other file as at commit e06a390. `make gds` and `signoff run
signoff/mixer_lo.toml --only drc,lvs,pex` gave:

| Figure | Present cells | Draft LO buffer |
|---|---|---|
| Size (um) | 120.6 x 268.9 | 138.8 x 268.9 |
| Area, mixer_lo.area_um2 (um2) | 32,426 | 37,319 |
| DRC errors | 0 | 0 |
| LVS | match, 53 devices | match, 53 devices |
| Wiring capacitance, mixer_lo.wiring_fF (fF) | 1253 | 1369 |

The wider sinks of the draft widen the two edge columns, which sets the larger width.

The core bench runs the extraction with the LNA, balun, bias and IF amplifier as schematics, LO
at 0 dBm from 100 ohm, RF at -28 dBm available at RFIN and 100 MHz above the LO, in short range.
The core gain is taken from the RF pair bases (rfp - rfn at the RF tone) to the core outputs
(mixp - mixn at 100 MHz), loaded by the IF amplifier. LO swings are differential amplitudes
across lobp and lobn. The extraction column is from `signoff sim signoff/mixer_lo.toml core
--corner tt` and the schematic column from the same command with `--schematic`, both at commit
e06a390 with the present cells.

| Figure at tt | Extraction | Schematic |
|---|---|---|
| Largest HBT VCE, all three runs (V) | 1.250 | 1.317 |
| LO swing at 76 GHz (V) | 0.412 | 0.580 |
| LO swing at 77 GHz (V) | 0.412 | 0.575 |
| LO swing at 81 GHz (V) | 0.390 | 0.564 |
| Core gain at 77 GHz (dB) | 3.11 | 3.77 |

The lower core gain than in the first cut (6.33 dB on the extraction) is already on the
schematic, so it comes from the resized mixer and IF amplifier and not from the layout. The
wiring still takes about 0.16 V of LO swing at 77 GHz, as in the first cut. The corners ss_hot,
ss_cold and ff_cold were not run on the resized cells, and the whole `signoff run
signoff/mixer_lo.toml` was not run.

## Run times

- Core bench at tt on the extraction: 163 s of CPU time (`/usr/bin/time signoff sim
  signoff/mixer_lo.toml core --corner tt`, commit e06a390). The first cut took 145 s at commit
  0663b10.
- DRC, LVS, extraction and the fault take 16 s of wall time (`signoff run
  signoff/mixer_lo.toml --only lock,drc,lvs,pex,faults`, commit e06a390).
- `make gds` takes about 6 s.

## Failures met

- **Drawing grid.** The first GDS had off-grid shapes on most layers, because pin centres of the
  PCells (the npn13G2 emitter centre sits at -7.5 nm) and row placement gave coordinates off the
  5 nm grid. Every coordinate is now snapped to 5 nm and every placement to 10 nm, and router
  boxes are rounded to the database unit rather than truncated.
- **Metal3 notches.** Slots under 0.21 um between a pin stub and a wire of the same net failed
  M3.b. Each net's own shapes are now closed by 0.11 um before they are written.
- **LO swing lost to wiring.** The first cut gave 0.400 V of LO swing at 77 GHz and tt in the
  core bench, against 0.587 V on the schematic. In scratch runs of 2.5 ns at tt, outside
  signoff, the extraction without its wiring capacitors gave the schematic's 0.584 V, so the
  devices were extracted faithfully and the loss was wiring. Removing one group of nets'
  capacitance at a time (2.5 ns runs at tt, outside signoff) pointed at the quad bases (17 fF
  each, +0.08 V), the pair collectors and the follower emitters. The LO tail had run down the
  whole cell beside the quad-base routes, and the pair collectors passed the tail sink to reach
  the followers. The tail sink now sits above the pair, the followers share the pair's row, no
  net runs under a capacitor, and widened supplies keep 2 um from the LO nets, which gives
  0.428 V.
- **Supply widening left islands.** Pieces of widened supply cut off from their net failed the
  Metal3 and Metal4 minimum area. Only pieces that touch the net and exceed 0.5 um2 are kept.
- **IF output in pieces after the mixer resize.** With the 1664 um RF tail, the 200 um RF bias
  sink and the other new mixer sizes, LVS found 39 nets against 35, with ifn split from its
  filter capacitor, the two quad collectors and its load. The pad of a pin attached later had
  reserved the grid node of an ifn collector pin for its own net, so ifn could no longer enter
  its own pin and was left unrouted. KLayout ends a script with status 0 on SystemExit, so `make
  gds` reported nothing. A pad now reserves only free nodes, and the script writes its error
  and exits with status 1.
- **Supply pieces corner to corner.** The same resize gave an M3.b error at (-19.965, -194.575).
  Cutting a thin neck out of the widened vdd beside a vss stub left two vdd pieces 0.17 um apart,
  corner to corner, which closing by 0.11 um does not bridge. Each net is now searched for gaps
  under 0.21 um within itself, and the widening next to such a gap is dropped, so the routed
  wire is all that remains there.

## What limits the LO swing now

About 8 fF of each quad-base net is the Metal5 bottom plate of its coupling capacitor, because the
schematic puts the follower emitter on the top plate. In a scratch run that moved the
bottom-plate capacitance of the coupling capacitors and DC blocks onto the other plate's net,
the swing changed by under 1 mV, so swapping the plates would not help. The coupling capacitors (18 by 18 um, about 0.49 pF) are more than ten
times the quad-base load, and their plates and fringes bring about 10 fF to each side. The DC
blocks' bottom plates add about 12 fF to each pair base. On the first-cut cells (extraction at commit 0663b10) the quad received 0.33 V at ss_hot,
where the schematic chain of commit d2ae7f4, with its former wire estimates, had 0.383 V.

## Not run or not done

- On the resized cells only the core bench at tt was run. The corners ss_hot, ss_cold and
  ff_cold, and the whole `signoff run signoff/mixer_lo.toml`, were not run.
- The draft LO buffer was checked for DRC, LVS and extraction only, without the fault or a bench.
- The last row could be lowered by about 40 um if the RF base-bias sink were turned or drawn with
  shorter fingers. This was not tried.
- Mismatch of the drawn core was not simulated, and wire resistance was not extracted
  (parasitics "c").
- Current density in the wires and vias is not checked. The supplies are widened, but each device
  pin joins its net through one via stack.
- No antenna or density check is run on this cell.
