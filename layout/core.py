import collections
import math
import os
import pathlib
import re
import sys

import pya

ROOT = pathlib.Path(os.environ.get("BERMIX_ROOT", pathlib.Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(ROOT))
from bermix import netlist  # noqa: E402

TOP = "mixer_lo"
SCHEMATICS = ["cells/mixer_lo.spice", "cells/lo_buffer.spice", "cells/mixer.spice"]
OUTPUT = ROOT / "build" / "gds" / "mixer_lo.gds"

# LAYERS
LAYERS = {"activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "nwell": (31, 0), "tgo": (44, 0), "metal1": (8, 0),
          "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0),
          "via4": (66, 0), "metal5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0), "boundary": (189, 4)}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1"]
CUTS = ["via1", "via2", "via3", "via4", "topvia1"]
PINS = {"metal3": (30, 2), "metal4": (50, 2), "metal5": (67, 2), "topmetal1": (126, 2)}
WIDTHS = {"metal3": 0.4, "metal4": 0.4, "metal5": 1.0, "topmetal1": 1.64}  # TopMetal1's minimum
PAD, VIA, GAP = 0.40, 0.19, 2.0

# FLOORPLAN
# Rows from the top, each with its block, orientation and the gap below it. An entry is a device
# on the axis, or a left and a right device placed outwards from the axis, the right one the
# mirror image of the left, with an orientation of its own where given. The LO input's n side is
# on the left, so that each half of the LO buffer drives the quad bases of its own side.
ROWS = [
    ("input", "xlo", "R0", 3.0, [("xtapdecouple", "xraildecouple", "MX"), ("xblockn", "xblockp")]),
    ("termination", "xlo", "R0", 4.0, [("xtermn", "xtermp"), ("xtapdrop", "xrail"), ("xsinktap", "xdiode")]),
    ("lotail", "xlo", "R90", 5.0, ["xtail"]),
    ("lopair", "xlo", "R0", 4.0, [("xpairn", "xpairp"), ("xfollowerp", "xfollowern"), ("xloadp", "xloadn"),
                                  ("xisolatep", "xisolaten")]),
    ("coupling", "xlo", "R0", 3.0, [("xcouplep", "xcouplen")]),
    ("quad", "xmixer", "MX", 9.0, [("xquad1", "xquad4"), ("xquad3", "xquad2"), ("xbiasp", "xbiasn", "R0"),
                                   ("xloadp", "xloadn"), ("xfilterp", "xfiltern")]),
    ("rf", "xmixer", "R0", 4.0, [("xrfp", "xrfn"), ("xrfsp", "xrfsn"), ("xbasesp", "xbasesn", "R90")]),
    ("degeneration", "xmixer", "MX", 5.0, [("xdegenerationp", "xdegenerationn"),
                                           ("xdegenerationsp", "xdegenerationsn")]),
    ("decoupling", "xmixer", "R270", 5.0, [("xdecouplequad", "xdecouplerf")]),
    ("drops", "xmixer", "R90", 7.0, [("xdropquad", "xdroprf")]),
    ("bias", "xmixer", "R0", 6.0, [("xreplicaquad", "xreplicarf"), ("xtopquad", "xtoprf"),
                                   ("xsinkquad", "xsinkquadshort"), ("xdiode", "xfeed"), ("xpquad", "xprf"),
                                   ("xpdiode", None)]),
    ("switches", "xmixer", "R0", 4.0, [("xpasslong", "xpassshort"), ("xofflong", "xoffshort")]),
    ("rfsink", "xmixer", "R90", 2.0, ["xsinkrf"]),
]
# Long sinks stand upright in a column at each side, the left one mirrored, next to the rows
# that they feed. A column starts at the top of its row, or below the column above it.
COLUMNS = [("losinks", "xlo", "input", ("xsinkp", "xsinkn")), ("tails", "xmixer", None, ("xtail", "xtailshort"))]
ORIENTATIONS = {"R0": pya.DTrans.R0, "R90": pya.DTrans.R90, "R270": pya.DTrans.R270, "MX": pya.DTrans.M0}


def stop(message):
    # KLayout ends a script quietly and with status 0 on SystemExit, so say it and exit here.
    sys.stderr.write(f"layout/core.py: {message}\n")
    sys.stderr.flush()
    sys.exit(1)


def snap(coordinate, step=0.005):
    return round(round(coordinate / step) * step, 4)


def box(x1, y1, x2, y2):
    return pya.DBox(snap(x1), snap(y1), snap(x2), snap(y2))


def square(x, y, size):
    x, y = snap(x), snap(y)
    return pya.DBox(x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def stack(draw, x, y, bottom, top):
    for level in range(METALS.index(bottom), METALS.index(top)):
        size, lands = (0.42, (1.0, 1.64)) if CUTS[level] == "topvia1" else (VIA, (PAD, PAD))
        draw(CUTS[level], square(x, y, size))
        draw(METALS[level], square(x, y, lands[0]))
        draw(METALS[level + 1], square(x, y, lands[1]))


# NETLIST
def flat_devices():
    texts = [(ROOT / path).read_text() for path in SCHEMATICS]
    subcircuits, params, devices, owner = netlist.read_subcircuits(texts), {}, {}, None
    for words in (line.lower().split() for text in texts for line in netlist.logical_lines(text)):
        owner = words[1] if words[0] == ".subckt" else owner
        params[(owner, words[0])] = dict(re.findall(r"(\w+)\s*=\s*(\S+)", " ".join(words)))

    def walk(cell, prefix, mapping):
        for instance in cell["instances"]:
            name, nodes = prefix + instance["name"], [mapping.get(node, prefix + node) for node in instance["nodes"]]
            if instance["model"] in subcircuits:
                child = subcircuits[instance["model"]]
                walk(child, name + ".", dict(zip(child["ports"], nodes)))
            else:
                devices[name] = {"model": instance["model"], "nodes": nodes,
                                 "params": params[(cell["name"], instance["name"])]}

    walk(subcircuits[TOP], "", {port: port for port in subcircuits[TOP]["ports"]})
    return subcircuits[TOP]["ports"], devices


# DEVICE CELLS
# Each device lifts its terminals to Metal3 pads (a capacitor to its Metal5 and TopMetal1 tabs)
# and names them: c b e for an HBT, d g s for a MOS, a b for a resistor, top and bottom for a
# capacitor, and tie for the substrate or well tie.
MODELS = {"npn13g2": ("npn13G2", "Nx", "c b e tie"), "rppd": ("rppd", "w l", "a b"),  # PCell, parameters, terminals
          "cap_cmim": ("cmim", "w l", "top bottom"), "sg13_hv_nmos": ("nmosHV", "w l ng", "d g s tie"),
          "sg13_hv_pmos": ("pmosHV", "w l ng", "d g s tie")}


class Device:
    def __init__(self, layout, name, model, nodes, params):
        if model not in MODELS:
            stop(f"{name}: no layout for model {model}")
        kind, keys, terminals = MODELS[model]
        self.layout, self.pins, self.nets = layout, {}, dict(zip(terminals.split(), nodes))
        self.cell = layout.create_cell("dev_" + name.replace(".", "_"))
        values = {key: params[key] if key in ("w", "l") else int(params.get(key.lower(), 1)) for key in keys.split()}
        build = {"npn13G2": self.hbt, "rppd": self.resistor, "cmim": self.capacitor}.get(kind, self.mos)
        build(self.pcell(kind, values), params)

    def shape(self, layer, shape):
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(shape)

    def pcell(self, name, params, at=pya.DTrans()):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            stop(f"PCell {name} not found (KLAYOUT_PATH)")
        self.cell.insert(pya.DCellInstArray(cell.cell_index(), at))
        return cell

    def boxes(self, cell, layer):
        region = pya.Region(cell.begin_shapes_rec(self.layout.layer(*LAYERS.get(layer, layer)))).merged()
        return sorted((polygon.bbox().to_dtype(self.layout.dbu) for polygon in region.each()),
                      key=lambda item: (item.left, item.bottom))

    def pin(self, name, x, y, bottom="metal1"):
        stack(self.shape, x, y, bottom, "metal3")
        self.pins[name] = (snap(x), snap(y), "metal3", "metal3")

    def strip(self, x1, y1, x2, y2, name="ptap1"):
        self.pcell(name, {"w": f"{x2 - x1:g}u", "l": f"{y2 - y1:g}u"}, pya.DTrans(pya.DVector(x1, y1)))

    def tap(self, x, y, name="ptap1", size=0.78):
        x, y = snap(x, 0.01), snap(y, 0.01)
        self.strip(x - size / 2, y - size / 2, x + size / 2, y + size / 2, name)
        self.pin("tie", x, y)
        return x

    def hbt(self, cell, params):
        collector, base = sorted(self.boxes(cell, (8, 2)), key=lambda item: -item.center().y)
        emitter = self.boxes(cell, (10, 2))[0]

        # collector pad at the left end of its bar, base pad at the right end, emitter between
        for name, x, y, low, high in (("c", collector.left + 0.2, collector.center().y, -0.1, 0.36),
                                      ("b", base.right - 0.2, base.center().y, -0.36, 0.1)):
            self.shape("via1", square(x, y, VIA))
            self.shape("metal2", box(x - 0.2, y + low, x + 0.2, y + high))
            self.shape("via2", square(x, y, VIA))
            self.shape("metal3", square(x, y, PAD))
            self.pins[name] = (snap(x), snap(y), "metal3", "metal3")
        self.pin("e", emitter.center().x, emitter.center().y, "metal2")
        self.tap(self.cell.dbbox().left - 1.0, emitter.center().y)

    def resistor(self, cell, params):
        for name, head in zip("ab", sorted(self.boxes(cell, (8, 2)), key=lambda item: item.center().y)):
            self.pin(name, head.center().x, head.center().y)

    def capacitor(self, cell, params):
        width, length = (float(params[key].rstrip("u")) for key in ("w", "l"))

        # bottom plate by a Metal5 tab below it, top plate by a TopMetal1 tab above it
        self.shape("metal5", box(width / 2 - 0.6, -2.2, width / 2 + 0.6, 0))
        self.shape("topmetal1", box(width / 2 - 0.82, length - 1.0, width / 2 + 0.82, length + 3.4))
        for name, y, top in (("bottom", -1.6, "metal5"), ("top", length + 2.5, "topmetal1")):
            stack(self.shape, width / 2, y, "metal4", top)
            self.pins[name] = (width / 2, y, "metal4", top)

    def mos(self, cell, params):
        fingers = [item.center().x for item in self.boxes(cell, "metal1")]
        gates, active = self.boxes(cell, "gatpoly"), self.boxes(cell, "activ")[0]
        top, bottom, drains = active.top, active.bottom, fingers[1::2]

        # drains on Metal2 above the active, sources on Metal1 below the gate bar
        for index, x in enumerate(fingers):
            self.shape("metal1", box(x - 0.15, bottom - (0 if index % 2 else 2.8), x + 0.15, top))
            if index % 2:
                self.shape("metal2", box(x - 0.15, bottom, x + 0.15, top + 1.4))
                count = max(2, int((top - bottom - 0.3) / 1.0))
                for step in range(count):
                    self.shape("via1", square(x, bottom + 0.25 + step * (top - bottom - 0.5) / (count - 1), VIA))
        self.shape("metal2", box(drains[0] - 0.15, top + 0.8, drains[-1] + 0.15, top + 1.4))
        self.shape("metal1", box(fingers[0] - 0.15, bottom - 3.1, fingers[-1] + 0.15, bottom - 2.5))

        # gate bar in poly below the active, one contact a finger
        self.shape("gatpoly", box(gates[0].left, bottom - 1.05, gates[-1].right, bottom - 0.45))
        for item in gates:
            self.shape("gatpoly", box(item.left, bottom - 0.5, item.right, item.bottom + 0.01))
            self.shape("cont", square(item.center().x, bottom - 0.75, 0.16))
            stack(self.shape, item.center().x, bottom - 0.75, "metal1", "metal2")
        self.shape("metal2", box(gates[0].center().x - 0.2, bottom - 0.95, gates[-1].center().x + 0.2, bottom - 0.55))
        self.shape("tgo", box(active.left - 0.62, bottom - 1.4, active.right + 0.62, top + 0.62))

        # The drain pad sits at the first drain, so a turned sink offers it at its lower end.
        self.pin("d", drains[0], top + 1.1, "metal2")
        self.pin("g", gates[len(gates) // 2].center().x, bottom - 0.75, "metal2")
        self.pin("s", fingers[::2][-1], bottom - 2.8)
        if "pmos" in cell.name:
            x = self.tap(active.right + 1.8, (top + bottom) / 2, "ntap1", 1.0)
            self.shape("nwell", box(active.left - 0.62, bottom - 1.4, x + 1.12, top + 0.62))
        else:
            # Latch-up rule LU.b allows no N+ Activ farther than 20 um from a tie, so the tie runs along
            # the whole active. A wide device is ringed under its source bar and up its right side too.
            wide, left, right = active.width() > 10.0, snap(active.left - 1.99, 0.01), snap(active.right + 1.21, 0.01)
            low = snap(bottom - (4.2 if wide else 3.19), 0.01)
            self.strip(left, low, left + 0.78, top)
            if wide:
                self.strip(left + 0.78, low, right, low + 0.78)
                self.strip(right, low, right + 0.78, top)
                self.shape("metal1", box(left + 0.14, low + 0.14, right + 0.64, low + 0.64))  # across the joints
            self.pin("tie", left + 0.39, bottom - 2.8)


# PLACEMENT
Terminal = collections.namedtuple("Terminal", "x y low high net")


def place(layout, top, devices):
    built, placed, rows, y = {}, {}, {}, 0.0

    def build(group, names):
        if set(names) - set(devices):
            stop(f"{group}: {', '.join(sorted(set(names) - set(devices)))} in no cell of {TOP}")
        built.update((name, Device(layout, name, **devices[name])) for name in names)

    def put(name, turn, side, inner, level, hang=False):
        # outwards from inner on one side of the axis (0 centres it), centred on level or hung from it
        turn = pya.DTrans(pya.DTrans.M90) * turn if side < 0 else turn
        bounds = built[name].cell.dbbox().transformed(turn)
        left = {-1: -inner - bounds.width(), 0: -bounds.width() / 2, 1: inner}[side]
        edge = bounds.top if hang else bounds.center().y
        shift = pya.DVector(snap(left - bounds.left, 0.01), snap(level - edge, 0.01))
        placed[name] = (built[name], pya.DTrans(shift) * turn)
        return bounds.width()

    for row, block, orientation, gap, entries in ROWS:
        entries = [(entry,) if isinstance(entry, str) else entry for entry in entries]
        entries = [([f"{block}.{name}" if name else None for name in entry[:2]],
                    pya.DTrans(ORIENTATIONS[entry[2] if len(entry) == 3 else orientation])) for entry in entries]
        turns = {name: turn for names, turn in entries for name in names if name}
        build(f"row {row}", turns)
        height = max(built[name].cell.dbbox().transformed(turn).height() for name, turn in turns.items())
        middle, cursor = y - height / 2, GAP / 2
        for names, turn in entries:
            if len(names) == 1:
                cursor = put(names[0], turn, 0, 0, middle) / 2 + GAP
            else:
                cursor += max(put(name, turn, side, cursor, middle) for name, side in zip(names, (-1, 1)) if name) + GAP
        rows[row] = (y, y - height, list(turns), block)
        y -= height + gap

    # columns outside every row beside them
    for column, block, start, pair in COLUMNS:
        pair = [f"{block}.{name}" for name in pair]
        build(f"column {column}", pair)
        top_y = rows[start][0] if start else bottom_y - GAP
        bottom_y = top_y - max(built[name].cell.dbbox().height() for name in pair)
        beside = [bounds for bounds in (item.cell.dbbox().transformed(trans) for item, trans in placed.values())
                  if bounds.bottom < top_y and bounds.top > bottom_y]
        inner = max(max(-bounds.left, bounds.right) for bounds in beside) + GAP
        for name, side in zip(pair, (-1, 1)):
            put(name, pya.DTrans(), side, inner, top_y, hang=True)
        rows[column] = (top_y, bottom_y, pair, block)

    if set(devices) - set(placed):
        stop(f"devices in no row: {', '.join(sorted(set(devices) - set(placed)))}")
    terminals = {}
    for name, (device, trans) in placed.items():
        top.insert(pya.DCellInstArray(device.cell.cell_index(), trans))
        for terminal, (x, y, low, high) in device.pins.items():
            point = trans * pya.DPoint(x, y)
            terminals[f"{name}.{terminal}"] = Terminal(snap(point.x), snap(point.y), low, high, device.nets[terminal])
    return terminals, rows


# DRAWING
def twin(net):
    # p and n swap at the end of a name, and a net without either is its own twin
    return net[:-1] + {"p": "n", "n": "p"}[net[-1]] if net[-1] in "pn" else net


class Drawing:
    def __init__(self, layout, top, terminals, rows):
        self.layout, self.top, self.terminals, self.rows = layout, top, terminals, rows
        self.regions, self.lengths, self.labels = {layer: pya.Region() for layer in METALS + CUTS}, {}, []

    def pin(self, ref):
        if ref not in self.terminals:
            stop(f"no terminal {ref}")
        return self.terminals[ref]

    def at(self, row, offset):
        # above the row's top by a positive offset, below its bottom by a negative one
        return self.rows[row][0] + offset if offset > 0 else self.rows[row][1] + offset

    def add(self, layer, shape, mirror=False):
        for item in (shape, shape.transformed(pya.DTrans(pya.DTrans.M90))) if mirror else (shape,):
            self.regions[layer].insert(item.to_itype(self.layout.dbu))

    def via(self, x, y, bottom, top, mirror=False):
        stack(lambda cut, shape: self.add(cut, shape, mirror), x, y, bottom, top)

    def path(self, net, *items, mirror=False):
        """Straight pieces at 0, 45 or 90 degrees through terminals and points. A layer name
        changes layer at the last point with a stack of cuts, and a number sets the width."""
        layer, width, last = None, None, None
        for item in items:
            if item in METALS:
                if last and layer:
                    self.via(*last, *sorted((layer, item), key=METALS.index), mirror)
                layer, width = item, WIDTHS[item]
            elif isinstance(item, float):
                width = item
            else:
                if isinstance(item, str):
                    terminal = self.pin(item)
                    if terminal.net != net:
                        stop(f"{item} is on {terminal.net}, not on {net}")
                    reach = terminal.low if METALS.index(layer) < METALS.index(terminal.low) else terminal.high
                    self.via(terminal.x, terminal.y, *sorted((layer, reach), key=METALS.index), mirror)
                    item = (terminal.x, terminal.y)
                if last:
                    self.piece(net, layer, width, last, item, mirror)
                last = item

    def piece(self, net, layer, width, start, end, mirror):
        for name in (net, twin(net)) if mirror else (net,):
            self.lengths[name] = self.lengths.get(name, 0) + math.dist(start, end)
        (x1, y1), (x2, y2) = start, end
        if abs(x1 - x2) < 1e-6 or abs(y1 - y2) < 1e-6:
            self.add(layer, box(x1, y1, x2, y2).enlarged(width / 2, width / 2), mirror)
            return
        if abs(abs(x1 - x2) - abs(y1 - y2)) > 1e-6:
            stop(f"{net}: piece {start} to {end} is neither straight nor at 45 degrees")
        rise = snap(width / 2 * 2 ** 0.5)
        self.add(layer, pya.DPolygon([pya.DPoint(x1, y1 - rise), pya.DPoint(x2, y2 - rise),
                                      pya.DPoint(x2, y2 + rise), pya.DPoint(x1, y1 + rise)]), mirror)
        for x, y in (start, end):
            self.add(layer, square(x, y, width + 0.2), mirror)

    def bus(self, net, y, *refs, layer="metal3", width=0.4, reach=(), mirror=False):
        # a bar at y, and a Metal4 riser from each terminal onto it
        xs = list(reach) + [self.pin(ref).x for ref in refs]
        for ref in refs:
            self.path(net, "metal4", ref, (self.pin(ref).x, y), layer, mirror=mirror)
        self.path(net, layer, width, (min(xs), y), (max(xs), y), mirror=mirror)

    def label(self, net, layer, x, y, mirror=False):
        self.labels.append((net, layer, snap(x), snap(y)))
        if mirror:
            self.labels.append((twin(net), layer, snap(-x), snap(y)))

    def write(self):
        for layer, region in self.regions.items():
            self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(region.merged())
        for net, layer, x, y in self.labels:
            self.top.shapes(self.layout.layer(*PINS[layer])).insert(square(x, y, PAD))
            self.top.shapes(self.layout.layer(*PINS[layer])).insert(pya.DText(net, pya.DTrans(pya.DVector(x, y))))


# NETS
# A mirrored net of the left half is drawn once and mirrored onto its twin.

# Bars at an offset from a row (above its top when positive), with a riser from every terminal, named
# within the row's block. A port is labelled at its first terminal. A tail's bar also reaches the
# mirror image of every terminal, so that it runs out to the mirror image of its drain.
BARS = [
    ("xlo.tap", "termination", 1.5, "xtermn.b xtermp.b xtapdecouple.top xsinktap.d"),
    ("ib_lo", "termination", -2.8, "xdiode.g xsinkp.g xsinkn.g xsinktap.g xdiode.d xtail.g"),
    ("xlo.tail", "lopair", 3.8, "xpairn.e xpairp.e xtail.d", "mirrored"),
    ("xmixer.tail", "degeneration", -2.6, "xdegenerationp.b xdegenerationn.b xtail.d", "mirrored"),
    ("xmixer.tailshort", "degeneration", -3.8, "xdegenerationsp.b xdegenerationsn.b xtailshort.d", "mirrored"),
    ("xmixer.quadlevel", "drops", -0.9, "xsinkquad.d xsinkquadshort.d xreplicaquad.e xdropquad.b"),
    ("xmixer.rflevel", "drops", -1.75, "xsinkrf.d xdroprf.b xreplicarf.e"),
    ("xmixer.feedgate", "drops", -2.6, "xfeed.d xpdiode.d xpdiode.g xpquad.g xprf.g"),
    ("xmixer.shiftquad", "drops", -4.3, "xtopquad.e xdropquad.a"),
    ("xmixer.shiftrf", "drops", -4.3, "xtoprf.e xdroprf.a"),
    ("ib_mix", "bias", -0.95, "xpasslong.d xdiode.g xdiode.d xpassshort.d xfeed.g xsinkrf.g"),
    ("xmixer.gatelong", "bias", -1.85, "xofflong.d xpasslong.s xtail.g"),
    ("xmixer.gateshort", "bias", -2.75, "xtailshort.g xoffshort.d xpassshort.s xsinkquadshort.g"),
    ("long_select", "switches", -1.3, "xpasslong.g xoffshort.g"),
    ("short_select", "switches", -2.3, "xpassshort.g xofflong.g"),
]


def draw_bars(d):
    for net, row, offset, refs, *mirrored in BARS:
        refs, y = [f"{d.rows[row][3]}.{ref}" for ref in refs.split()], d.at(row, offset)
        d.bus(net, y, *refs, reach=[-d.pin(ref).x for ref in refs] if mirrored else ())
        if "." not in net:
            d.label(net, "metal3", d.pin(refs[0]).x, y)


def draw_lo(d):
    # DC blocks down to the pair bases on Metal5, across the rails that span the cell
    across, block = d.at("termination", -1.3), d.pin("xlo.xblockn.bottom").x
    base, termination = d.pin("xlo.xpairn.b").x, d.pin("xlo.xtermn.a").x
    d.path("xlo.basen", "metal5", "xlo.xblockn.bottom", (block, across), (base, across), "xlo.xpairn.b", mirror=True)
    d.path("xlo.basen", "metal5", (base, across), (termination, across), "xlo.xtermn.a", mirror=True)
    d.label("lon", "topmetal1", *d.pin("xlo.xblockn.top")[:2], mirror=True)

    # tap drop and follower rail, with its decoupling
    d.path("xlo.tap", "metal3", "xlo.xtapdrop.b", (d.pin("xlo.xtermn.b").x, d.pin("xlo.xtapdrop.b").y), "metal4")
    top, bottom = d.at("termination", 2.3), d.at("lopair", 2.2)
    riser = (d.pin("xlo.xfollowern.c").x + d.pin("xlo.xrail.b").x) / 2  # clear of the pair-base wires
    d.bus("xlo.rail", top, "xlo.xraildecouple.top", "xlo.xrail.b", reach=(-riser, riser))
    d.bus("xlo.rail", bottom, "xlo.xfollowerp.c", "xlo.xfollowern.c", width=1.0, reach=(-riser, riser))
    d.path("xlo.rail", "metal3", (riser, top), "metal4", 1.0, (riser, bottom), "metal3", mirror=True)

    # pair collectors to the loads and followers
    level, collector, base = d.pin("xlo.xloadp.b").y, d.pin("xlo.xpairn.c").x, d.pin("xlo.xfollowerp.b").x
    d.path("xlo.collectorp", "metal3", "xlo.xpairn.c", (collector, level), (base, level), "xlo.xfollowerp.b",
           mirror=True)
    d.path("xlo.collectorp", "metal3", "xlo.xloadp.b", (base, level), mirror=True)

    # followers to their isolation resistors and sinks
    emitter, isolate, head = d.pin("xlo.xfollowerp.e"), d.pin("xlo.xisolatep.a"), d.pin("xlo.xisolatep.b")
    d.path("xlo.emitterp", "metal4", "xlo.xfollowerp.e", (isolate.x, emitter.y), "xlo.xisolatep.a", mirror=True)
    d.path("xlo.sinkp", "metal4", "xlo.xsinkp.d", (d.pin("xlo.xsinkp.d").x, head.y), "metal3", "xlo.xisolatep.b",
           mirror=True)

    # follower emitters to the coupling capacitors on TopMetal1, and on to the quad bases on Metal5
    cap, turn, bases = d.pin("xlo.xcouplep.top").x, d.at("lopair", -2.0), d.pin("xmixer.xquad1.b").y
    d.path("xlo.emitterp", "topmetal1", "xlo.xfollowerp.e", (emitter.x, turn), (cap, turn), "xlo.xcouplep.top",
           mirror=True)
    d.path("lobp", "metal5", "xlo.xcouplep.bottom", (cap, bases), mirror=True)
    d.path("lobp", "metal5", "xmixer.xbiasp.b", (d.pin("xmixer.xbiasp.b").x, bases), "xmixer.xquad3.b",
           "xmixer.xquad1.b", mirror=True)
    d.label("lobp", "metal5", cap, bases, mirror=True)


def crossover(d, upper, lower, first, second):
    # first from upper left to lower right on Metal3, second from upper right to lower left on Metal4
    step = (upper - lower) / 2
    d.path(first, "metal3", (-step, upper), (step, lower))
    d.path(second, "metal3", (step, upper), "metal4", (-step, lower), "metal3")
    return step


def draw_mixer(d):
    # quad emitters: inner quads to the upper track, outer ones to the lower, crossing at the axis
    upper, lower = d.at("quad", -4.2), d.at("quad", -7.2)
    step = crossover(d, upper, lower, "xmixer.quadp", "xmixer.quadn")
    d.bus("xmixer.quadp", upper, "xmixer.xquad1.e", reach=(-step,))
    d.bus("xmixer.quadp", lower, "xmixer.xquad2.e", reach=(step,))
    d.bus("xmixer.quadn", upper, "xmixer.xquad4.e", reach=(step,))
    d.bus("xmixer.quadn", lower, "xmixer.xquad3.e", reach=(-step,))
    x, y = d.pin("xmixer.xrfp.c").x, d.at("rf", 2.5)
    d.path("xmixer.quadp", "metal3", (x, upper), "metal4", "xmixer.xrfp.c", mirror=True)
    d.bus("xmixer.quadp", y, "xmixer.xrfsp.c", reach=(x,), mirror=True)
    d.via(x, y, "metal3", "metal4", mirror=True)

    # quad collectors cross the same way, and ifp runs on to the mirror image of ifn's outer quad
    upper, lower = d.at("quad", -1.2), d.at("quad", -2.4)
    step = crossover(d, upper, lower, "ifp", "ifn")
    d.bus("ifp", upper, "xmixer.xquad1.c", "xmixer.xloadp.b", "xmixer.xfilterp.top", reach=(-step,))
    d.bus("ifp", lower, "xmixer.xquad4.c", reach=(step, d.pin("xmixer.xquad2.c").x))
    d.bus("ifn", upper, "xmixer.xquad2.c", "xmixer.xloadn.b", "xmixer.xfiltern.top", reach=(step,))
    d.bus("ifn", lower, "xmixer.xquad3.c", reach=(-step,))
    d.label("ifp", "metal3", d.pin("xmixer.xloadp.b").x, upper, mirror=True)

    # RF inputs on Metal5, labelled on the bases
    base, head = d.pin("xmixer.xrfp.b"), d.pin("xmixer.xbasesp.a")
    d.path("rfp", "metal5", "xmixer.xrfp.b", (head.x, base.y), "metal3", "xmixer.xbasesp.a", mirror=True)
    d.path("xmixer.basesp", "metal3", "xmixer.xrfsp.b", (d.pin("xmixer.xbasesp.b").x, base.y), "xmixer.xbasesp.b",
           mirror=True)
    d.label("rfp", "metal5", base.x, base.y, mirror=True)

    # degeneration
    for net, emitter, resistor in (("xmixer.emitterp", "xmixer.xrfp.e", "xmixer.xdegenerationp.a"),
                                   ("xmixer.emittersp", "xmixer.xrfsp.e", "xmixer.xdegenerationsp.a")):
        end = (d.pin(emitter).x, d.pin(resistor).y)
        d.path(net, "metal4", emitter, end, "metal3", resistor, mirror=True)

    # quad bias: a Metal5 bar between the bias resistors, out to its decoupling capacitor on Metal3
    bar, track, cap = d.pin("xmixer.xquad1.c").y - 4.0, d.at("quad", -5.6), d.pin("xmixer.xdecouplequad.top")
    d.bus("xmixer.quadbias", bar, "xmixer.xbiasp.a", "xmixer.xbiasn.a", layer="metal5", width=1.0)
    x = d.pin("xmixer.xbiasp.a").x
    d.path("xmixer.quadbias", "metal5", (x, bar), "metal4", (x, track), "metal3", (cap.x, track), mirror=True)
    d.path("xmixer.quadbias", "metal3", (cap.x, track), "metal4", "xmixer.xdecouplequad.top")

    # replica outputs to their decoupling capacitors, and the bias mirror
    track = d.at("drops", -3.45)
    for net, side in (("xmixer.quadbias", "quad"), ("rfcm", "rf")):
        x, y = d.pin(f"xmixer.xdecouple{side}.top")[:2]
        outside = x + (1.1 if x > 0 else -1.1)
        d.bus(net, track, f"xmixer.xp{side}.d", f"xmixer.xreplica{side}.c", f"xmixer.xreplica{side}.b",
              reach=(outside,))
        d.path(net, "metal4", f"xmixer.xdecouple{side}.top", (outside, y), (outside, track), "metal3")
    d.label("rfcm", "metal3", d.pin("xmixer.xprf.d").x, track)
    d.path("ib_mix", "metal3", "xmixer.xdiode.g", "xmixer.xsinkquad.g")


# SUPPLIES
# Every supply terminal of a row drops to that row's rail, or in the rows at the cell edges joins
# a spine directly. The turned LO tail has its source and tie at one end, so their runs go out to
# both spines, or they would pass over one follower sink only.
RAILS = [("vss", "input", 1.5), ("vss", "termination", -0.7), ("vdd", "termination", -1.8), ("vss", "losinks", None),
         ("vss", "lotail", "across"), ("vss", "lopair", -0.8), ("vdd", "lopair", -3.0), ("vss", "quad", 2.1),
         ("vdd", "quad", 1.0), ("vss", "rf", -1.0), ("vss", "decoupling", -1.0), ("vss", "tails", None),
         ("vdd", "bias", -3.7), ("vss", "bias", -4.9), ("vss", "switches", -3.3), ("vss", "rfsink", None)]


def draw_supplies(d, half):
    spines, ends = {"vss": ("metal4", half + 1.0), "vdd": ("metal5", half + 3.2)}, {"vss": [], "vdd": []}
    for net, row, offset in RAILS:
        layer, x = spines[net]
        refs = [ref for ref, terminal in d.terminals.items() if ref.rsplit(".", 1)[0] in d.rows[row][2]
                and terminal.net == net]
        if offset in (None, "across"):
            for ref in refs:
                terminal = d.pin(ref)
                for edge in (-x, x) if offset else (x if terminal.x > 0 else -x,):
                    d.path(net, terminal.low, 0.8 if terminal.low == "metal3" else PAD, ref, (edge, terminal.y), layer)
                ends[net].append(terminal.y)
        else:
            y = d.at(row, offset)
            d.bus(net, y, *refs, width=0.8, reach=(-x, x))
            d.via(-x, y, "metal3", layer, mirror=True)
            ends[net].append(y)
    for net, (layer, x) in spines.items():
        d.path(net, layer, 1.6, (-x, max(ends[net])), (-x, min(ends[net])), mirror=True)
        d.label(net, layer, -x, max(ends[net]))


# TOP
def main():
    ports, devices = flat_devices()
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(TOP)
    drawing = Drawing(layout, top, *place(layout, top, devices))
    draw_bars(drawing)
    draw_lo(drawing)
    draw_mixer(drawing)
    draw_supplies(drawing, max(-top.dbbox().left, top.dbbox().right))

    # the two nets of each pair that crosses the axis must be of one length
    for first, second in (("xmixer.quadp", "xmixer.quadn"), ("ifp", "ifn")):
        lengths = [drawing.lengths.get(net, 0) for net in (first, second)]
        if not lengths[0] or abs(lengths[0] - lengths[1]) > 0.01:
            stop(f"{first} and {second} differ in length: {lengths[0]:.3f} against {lengths[1]:.3f} um")
        print(f"{first} and {second}: {lengths[0]:.2f} um each")
    drawing.write()

    missing = set(ports) - {net for net, *_ in drawing.labels}
    if missing:
        stop(f"ports without a label: {', '.join(sorted(missing))}")
    bounds = top.dbbox()
    top.shapes(layout.layer(*LAYERS["boundary"])).insert(bounds)
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUTPUT))
    print(f"{TOP}: {len(devices)} devices, {bounds.width():.1f} x {bounds.height():.1f} um, "
          f"{bounds.width() * bounds.height():.0f} um2")


main()
