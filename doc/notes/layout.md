# Drawn core mixer_lo

mixer_lo holds one lo_buffer and one mixer in a single cell, drawn by layout/core.py from the
kit's PCells (SG13_dev). The script reads every device and size from cells/mixer_lo.spice,
cells/lo_buffer.spice and cells/mixer.spice, places the devices in rows, and routes every net on
a Metal3/Metal4 grid. `make gds` writes build/gds/mixer_lo.gds, and `make picture` writes
doc/mixer_lo.png from it.

![mixer_lo](../mixer_lo.png)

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

## Configuration

signoff/mixer_lo.toml lists mixer_lo as its only cell, with its three schematic files, the GDS
and a capacitance-only extraction, and includes the locked limits of the core. The core bench
also needs lna, balun, if_amp and bias. They reach every simulation through the [spice] include
list as their own cell files, so they stay schematic and are not cells of this configuration,
which would ask for their layouts. The layout fault rebuilds the GDS with `make gds` and must
fail LVS.

## Results

The cell is 120.9 by 235.7 um, 28,500 um2 (mixer_lo.area_um2). It has zero DRC errors in the
kit's KLayout deck and matches in netgen (66 devices and 35 nets on both sides). The Magic
extraction, capacitance only, holds 119 devices (73 sg13_hv_nmos and 6 sg13_hv_pmos fingers, 14
npn13G2, 16 rppd, 10 cap_cmim) and 1105 fF of wiring capacitance (mixer_lo.wiring_fF). These
figures come from `signoff run signoff/mixer_lo.toml --only lock,drc,lvs,pex,faults` at commit
0663b10.

The core bench runs the extraction with the LNA, balun, bias and IF amplifier as schematics, LO
at 0 dBm from 100 ohm, RF at -28 dBm available at RFIN and 100 MHz above the LO, in short range.
The core gain is taken from the RF pair bases (rfp - rfn at the RF tone) to the core outputs
(mixp - mixn at 100 MHz), loaded by the IF amplifier. LO swings are differential amplitudes
across lobp and lobn. Each figure below is from `signoff sim signoff/mixer_lo.toml core
--corner CORNER` at commit 0663b10 (extraction).

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Largest HBT VCE, all three runs (V) | 1.292 | 1.269 | 1.407 | 1.315 |
| LO swing at 76 GHz (V) | 0.434 | 0.334 | 0.406 | 0.482 |
| LO swing at 77 GHz (V) | 0.428 | 0.328 | 0.400 | 0.470 |
| LO swing at 81 GHz (V) | 0.406 | 0.305 | 0.381 | 0.451 |
| Core gain at 77 GHz (dB) | 6.33 | 5.30 | 6.36 | 6.32 |

The same bench on the schematic (`--schematic`, tt, deck and cells as committed in d6ce845)
gives 1.356 V, 0.588, 0.587 and 0.572 V of LO swing and 6.82 dB. The whole `signoff run
signoff/mixer_lo.toml` at commit c9b2b17, an earlier routing of the same floorplan, ended in
SIGNOFF PASS with the core_vce_max row at 1.292, 1.268, 1.404 and 1.329 V.

## Run times

- Core bench at tt on the extraction: 145 s of CPU time (`/usr/bin/time signoff sim
  signoff/mixer_lo.toml core --corner tt`, commit 0663b10). The first cut at commit ecdec31 took
  208 s.
- The whole `signoff run signoff/mixer_lo.toml` at the four corners, fault included: 700 s of CPU
  time and 210 s of wall time (`/usr/bin/time`, commit c9b2b17). The four corners of the core
  bench run side by side and take 204 s of it. DRC, LVS, extraction and the fault take under
  20 s.
- `make gds` takes about 5 s.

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

## What limits the LO swing now

About 8 fF of each quad-base net is the Metal5 bottom plate of its coupling capacitor, because the
schematic puts the follower emitter on the top plate. In a scratch run that moved the
bottom-plate capacitance of the coupling capacitors and DC blocks onto the other plate's net,
the swing changed by under 1 mV, so swapping the plates would not help. The coupling capacitors (18 by 18 um, about 0.49 pF) are more than ten
times the quad-base load, and their plates and fringes bring about 10 fF to each side. The DC
blocks' bottom plates add about 12 fF to each pair base. At ss_hot the quad receives 0.33 V,
where the schematic chain of commit d2ae7f4, with its former wire estimates, had 0.383 V.

## Not run or not done

- The chain, step, noise and stability benches of signoff/bermix.toml still simulate lo_buffer
  and mixer as schematics. The pending list keeps this open.
- Mismatch of the drawn core was not simulated, and wire resistance was not extracted
  (parasitics "c").
- Current density in the wires and vias is not checked. The supplies are widened, but each device
  pin joins its net through one via stack.
- No antenna or density check is run on this cell.
