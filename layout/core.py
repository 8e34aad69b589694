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
LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "tgo": (44, 0), "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0),
    "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0), "boundary": (189, 4),
}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1"]
CUTS = ["via1", "via2", "via3", "via4", "topvia1"]
PINS = {"metal3": (30, 2), "metal4": (50, 2), "metal5": (67, 2), "topmetal1": (126, 2)}
PAD = 0.40
VIA = 0.19
GAP = 2.0

# FLOORPLAN
# Rows from the top. Each entry is a device on the axis, or a left and a right device placed
# outwards from the axis, the right one drawn as the mirror image of the left, and may name its
# own orientation. The LO input n
# side is on the left, so that each half of the LO buffer drives the quad bases on its own side.
ROWS = [
    ("input", "R0", 3.0, [("xlo.xtapdecouple", "xlo.xraildecouple", "MX"), ("xlo.xblockn", "xlo.xblockp")]),
    ("termination", "R0", 4.0, [("xlo.xtermn", "xlo.xtermp"), ("xlo.xtapdrop", "xlo.xrail"),
                                ("xlo.xsinktap", "xlo.xdiode")]),
    ("losinks", "R90", 4.0, [("xlo.xsinkp", "xlo.xsinkn")]),
    ("lotail", "R90", 5.0, ["xlo.xtail"]),
    ("lopair", "R0", 4.0, [("xlo.xpairn", "xlo.xpairp"), ("xlo.xfollowerp", "xlo.xfollowern"),
                           ("xlo.xloadp", "xlo.xloadn"), ("xlo.xisolatep", "xlo.xisolaten")]),
    ("coupling", "R0", 3.0, [("xlo.xcouplep", "xlo.xcouplen")]),
    ("quad", "MX", 9.0, [("xmixer.xquad1", "xmixer.xquad4"), ("xmixer.xquad3", "xmixer.xquad2"),
                         ("xmixer.xbiasp", "xmixer.xbiasn", "R0"), ("xmixer.xloadp", "xmixer.xloadn"),
                         ("xmixer.xfilterp", "xmixer.xfiltern")]),
    ("rf", "R0", 4.0, [("xmixer.xrfp", "xmixer.xrfn"), ("xmixer.xrfsp", "xmixer.xrfsn")]),
    ("degeneration", "MX", 5.0, [("xmixer.xdegenerationp", "xmixer.xdegenerationn"),
                                 ("xmixer.xdegenerationsp", "xmixer.xdegenerationsn")]),
    ("tail", "R90", 5.0, ["xmixer.xtail", ("xmixer.xdecouplequad", "xmixer.xdecouplerf")]),
    ("tailshort", "R90", 7.0, ["xmixer.xtailshort", ("xmixer.xdropquad", "xmixer.xdroprf")]),
    ("bias", "R0", 6.0, [("xmixer.xreplicaquad", "xmixer.xreplicarf"), ("xmixer.xtopquad", "xmixer.xtoprf"),
                         ("xmixer.xsinkquad", "xmixer.xsinkquadshort"), ("xmixer.xdiode", "xmixer.xfeed"),
                         ("xmixer.xpquad", "xmixer.xprf"), ("xmixer.xpdiode", None)]),
    ("switches", "R0", 4.0, [("xmixer.xpasslong", "xmixer.xpassshort"), ("xmixer.xofflong", "xmixer.xoffshort")]),
    ("rfsink", "R90", 2.0, ["xmixer.xsinkrf"]),
]


def stop(message):
    # KLayout ends a script quietly and with status 0 on SystemExit, so say it and exit here.
    sys.stderr.write(f"layout/core.py: {message}\n")
    sys.stderr.flush()
    sys.exit(1)


def snap(coordinate, step=0.005):
    return round(round(coordinate / step) * step, 4)


def box(x1, y1, x2, y2):
    x1, y1, x2, y2 = (snap(item) for item in (x1, y1, x2, y2))
    return pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def square(x, y, size):
    x, y = snap(x), snap(y)
    return pya.DBox(x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk]?)[a-z]*", text.lower())
    if not match:
        raise ValueError(f"cannot read {text!r}")
    number, suffix = match.groups()
    return float(number) * scale.get(suffix, 1.0)


# NETLIST
def flat_devices():
    texts = [(ROOT / path).read_text() for path in SCHEMATICS]
    subcircuits = netlist.read_subcircuits(texts)
    params = {}
    for text in texts:
        owner = None
        for line in netlist.logical_lines(text):
            words = line.split()
            if words[0].lower() == ".subckt":
                owner = words[1].lower()
            elif words[0].lower().startswith("x") and owner:
                pairs = re.findall(r"(\w+)\s*=\s*(\S+)", line)
                params[(owner, words[0].lower())] = {key.lower(): item for key, item in pairs}
    top = subcircuits[TOP]
    devices = {}

    def walk(cell, prefix, mapping):
        for instance in cell["instances"]:
            nodes = [mapping.get(node, prefix + node) for node in instance["nodes"]]
            if instance["model"] in subcircuits:
                child = subcircuits[instance["model"]]
                walk(child, prefix + instance["name"] + ".", dict(zip(child["ports"], nodes)))
            else:
                devices[prefix + instance["name"]] = {
                    "name": prefix + instance["name"], "model": instance["model"], "nodes": nodes,
                    "params": params[(cell["name"], instance["name"])]}

    walk(top, "", {port: port for port in top["ports"]})
    return top["ports"], devices


# DEVICE CELLS
# Each device lifts its terminals to Metal3 pads (a capacitor's to its Metal5 and TopMetal1
# tabs) and names them: c b e for an HBT, d g s for a MOS, a b for a resistor, top and bottom
# for a capacitor, and tie for the substrate or well tie.
TERMINALS = {"npn13g2": "c b e tie", "rppd": "a b", "cap_cmim": "top bottom",
             "sg13_hv_nmos": "d g s tie", "sg13_hv_pmos": "d g s tie"}


class Device:
    def __init__(self, layout, spec):
        self.layout = layout
        self.spec = spec
        self.cell = layout.create_cell("dev_" + spec["name"].replace(".", "_"))
        self.pins = {}
        names = TERMINALS.get(spec["model"])
        if names is None:
            stop(f"{spec['name']}: no layout for model {spec['model']}")
        self.nets = dict(zip(names.split(), spec["nodes"]))
        getattr(self, spec["model"])(spec["params"])

    def shape(self, layer, shape):
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(shape)

    def pcell(self, name, params, at=pya.DTrans()):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            stop(f"PCell {name} not found (KLAYOUT_PATH)")
        self.cell.insert(pya.DCellInstArray(cell.cell_index(), at))
        return cell

    def boxes(self, cell, layer):
        index = self.layout.layer(*LAYERS[layer]) if isinstance(layer, str) else self.layout.layer(*layer)
        region = pya.Region(cell.begin_shapes_rec(index)).merged()
        return sorted((polygon.bbox().to_dtype(self.layout.dbu) for polygon in region.each()),
                      key=lambda item: (item.left, item.bottom))

    def pin(self, name, x, y, bottom="metal1", top="metal3"):
        stack(self.shape, x, y, bottom, top)
        self.pins[name] = (snap(x), snap(y), top, top)

    def npn13g2(self, params):
        cell = self.pcell("npn13G2", {"Nx": int(params.get("nx", 1))})
        collector, base = sorted(self.boxes(cell, (8, 2)), key=lambda item: -item.center().y)
        emitter = self.boxes(cell, (10, 2))[0]

        # collector pad at the left end, base pad at the right end, emitter between
        spots = {"c": (collector.left + 0.2, collector.center().y, -0.1, 0.36),
                 "b": (base.right - 0.2, base.center().y, -0.36, 0.1),
                 "e": (emitter.center().x, emitter.center().y, 0, 0)}
        for name, (x, y, low, high) in spots.items():
            if name != "e":
                self.shape("via1", square(x, y, VIA))
                self.shape("metal2", box(x - 0.2, y + low, x + 0.2, y + high))
            self.shape("via2", square(x, y, VIA))
            self.shape("metal3", square(x, y, PAD))
            self.pins[name] = (snap(x), snap(y), "metal3", "metal3")
        self.tap(self.cell.dbbox().left - 1.0, emitter.center().y)

    def rppd(self, params):
        cell = self.pcell("rppd", {"w": params["w"], "l": params["l"]})
        heads = sorted(self.boxes(cell, (8, 2)), key=lambda item: item.center().y)
        for name, head in zip("ab", heads):
            self.pin(name, head.center().x, head.center().y)

    def cap_cmim(self, params):
        width, length = value(params["w"]) * 1e6, value(params["l"]) * 1e6
        self.pcell("cmim", {"w": params["w"], "l": params["l"]})
        centre = width / 2

        # bottom plate: Metal5 tab below the plate
        self.shape("metal5", box(centre - 0.6, -2.2, centre + 0.6, 0))
        stack(self.shape, centre, -1.6, "metal4", "metal5")
        self.pins["bottom"] = (centre, -1.6, "metal4", "metal5")

        # top plate: TopMetal1 tab above the plate, down to a Metal4 pad
        self.shape("topmetal1", box(centre - 0.82, length - 1.0, centre + 0.82, length + 3.4))
        stack(self.shape, centre, length + 2.5, "metal4", "topmetal1")
        self.pins["top"] = (centre, length + 2.5, "metal4", "topmetal1")

    def sg13_hv_nmos(self, params, name="nmosHV"):
        cell = self.pcell(name, {"w": params["w"], "l": params["l"], "ng": int(params.get("ng", 1))})
        fingers = self.boxes(cell, "metal1")
        gates = self.boxes(cell, "gatpoly")
        active = self.boxes(cell, "activ")[0]
        top, bottom = active.top, active.bottom

        # drains on Metal2 above the active, sources on Metal1 below the gate bar
        for index, finger in enumerate(fingers):
            centre = finger.center().x
            self.shape("metal1", box(centre - 0.15, bottom, centre + 0.15, top))
            if index % 2:
                self.shape("metal2", box(centre - 0.15, bottom, centre + 0.15, top + 1.4))
                count = max(2, int((top - bottom - 0.3) / 1.0))
                for step in range(count):
                    self.shape("via1", square(centre, bottom + 0.25 + step * (top - bottom - 0.5) / (count - 1), VIA))
            else:
                self.shape("metal1", box(centre - 0.15, bottom - 2.8, centre + 0.15, top))
        left, right = fingers[0].center().x, fingers[-1].center().x
        drains = [finger.center().x for index, finger in enumerate(fingers) if index % 2]
        self.shape("metal2", box(min(drains) - 0.15, top + 0.8, max(drains) + 0.15, top + 1.4))
        self.shape("metal1", box(left - 0.15, bottom - 3.1, right + 0.15, bottom - 2.5))

        # gate bar in poly below the active, one contact a finger
        self.shape("gatpoly", box(gates[0].left, bottom - 1.05, gates[-1].right, bottom - 0.45))
        for item in gates:
            self.shape("gatpoly", box(item.left, bottom - 0.5, item.right, item.bottom + 0.01))
            self.shape("cont", square(item.center().x, bottom - 0.75, 0.16))
            self.shape("metal1", square(item.center().x, bottom - 0.75, PAD))
            self.shape("via1", square(item.center().x, bottom - 0.75, VIA))
        self.shape("metal2", box(gates[0].center().x - 0.2, bottom - 0.95, gates[-1].center().x + 0.2, bottom - 0.55))
        self.shape("tgo", box(active.left - 0.62, bottom - 1.4, active.right + 0.62, top + 0.62))

        # The drain pad sits at the first drain, so a turned sink offers it at its lower end.
        self.pin("d", drains[0], top + 1.1, "metal2")
        self.pin("g", gates[len(gates) // 2].center().x, bottom - 0.75, "metal2")
        self.pin("s", fingers[::2][-1].center().x, bottom - 2.8)
        if name == "pmosHV":
            x, y = snap(active.right + 1.8, 0.01), snap((top + bottom) / 2, 0.01)
            self.pcell("ntap1", {"w": "1u", "l": "1u"}, pya.DTrans(pya.DVector(x - 0.5, y - 0.5)))
            self.shape("nwell", box(active.left - 0.62, bottom - 1.4, x + 1.12, top + 0.62))
            self.pin("tie", x, y)
        else:
            self.tap(active.left - 1.6, bottom - 2.8)

    def sg13_hv_pmos(self, params):
        self.sg13_hv_nmos(params, "pmosHV")

    def tap(self, x, y):
        x, y = snap(x, 0.01), snap(y, 0.01)
        self.pcell("ptap1", {"w": "0.78u", "l": "0.78u"}, pya.DTrans(pya.DVector(x - 0.39, y - 0.39)))
        self.pin("tie", x, y)


def stack(draw, x, y, bottom, top):
    """Vias and landing pads at one point from one metal up to another."""
    low, high = METALS.index(bottom), METALS.index(top)
    for level in range(low, high):
        cut = CUTS[level]
        size, land = (0.42, (1.0, 1.64)) if cut == "topvia1" else (VIA, (PAD, PAD))
        draw(cut, square(x, y, size))
        draw(METALS[level], square(x, y, land[0]))
        draw(METALS[level + 1], square(x, y, land[1]))


# PLACEMENT
ORIENTATIONS = {"R0": pya.DTrans.R0, "R90": pya.DTrans.R90, "MX": pya.DTrans.M0}


def place(layout, top, devices):
    """Packs every row outwards from the axis by the devices' own extents."""
    placed, rows = {}, {}
    y = 0.0
    for row, orientation, gap, entries in ROWS:
        base = pya.DTrans(ORIENTATIONS[orientation])
        built = {}
        for entry in entries:
            for name in (entry,) if isinstance(entry, str) else entry[:2]:
                if name is None:
                    continue
                if name not in devices:
                    stop(f"row {row}: {name} is no device of {TOP}")
                built[name] = Device(layout, devices[name])
        turns = {name: pya.DTrans(ORIENTATIONS[entry[2]]) for entry in entries if len(entry) == 3 for name in entry[:2]}
        height = max(item.cell.dbbox().transformed(turns.get(name, base)).height() for name, item in built.items())
        middle = y - height / 2
        cursor = GAP / 2
        for entry in entries:
            if isinstance(entry, str):
                bounds = built[entry].cell.dbbox().transformed(base)
                placed[entry] = (built[entry], pya.DTrans(pya.DVector(snap(-bounds.center().x, 0.01), snap(middle - bounds.center().y, 0.01))) * base)
                cursor = bounds.width() / 2 + GAP
                continue
            width = 0.0
            for name, side in zip(entry[:2], (-1, 1)):
                if name is None:
                    continue
                turn = turns.get(name, base)
                turn = turn if side > 0 else pya.DTrans(pya.DTrans.M90) * turn
                bounds = built[name].cell.dbbox().transformed(turn)
                edge = cursor if side > 0 else -cursor - bounds.width()
                shift = pya.DVector(snap(edge - bounds.left, 0.01), snap(middle - bounds.center().y, 0.01))
                placed[name] = (built[name], pya.DTrans(shift) * turn)
                width = max(width, bounds.width())
            cursor += width + GAP
        rows[row] = (y, y - height)
        y -= height + gap
    missing = sorted(set(devices) - set(placed))
    if missing:
        stop(f"devices in no row: {', '.join(missing)}")
    for item, trans in placed.values():
        top.insert(pya.DCellInstArray(item.cell.cell_index(), trans))
    return placed, rows


# DRAWING
class Drawing:
    def __init__(self, layout, top, placed, rows):
        self.layout, self.top, self.placed, self.rows = layout, top, placed, rows
        self.shapes = {}
        self.lengths = {}
        self.labels = []

    def pin(self, ref):
        name, terminal = ref.rsplit(".", 1)
        if name not in self.placed or terminal not in self.placed[name][0].pins:
            stop(f"no terminal {ref}")
        device, trans = self.placed[name]
        x, y, low, high = device.pins[terminal]
        point = trans * pya.DPoint(x, y)
        return snap(point.x), snap(point.y), low, high, device.nets[terminal]

    def below(self, row, offset):
        return self.rows[row][1] - offset

    def above(self, row, offset):
        return self.rows[row][0] + offset

    def add(self, net, layer, shape, twin=None):
        self.shapes.setdefault((net, layer), []).append(shape)
        if twin:
            mirrored = shape.transformed(pya.DTrans(pya.DTrans.M90))
            self.shapes.setdefault((twin, layer), []).append(mirrored)

    def point(self, net, item, layer, twin):
        """A terminal reached on a layer gets its stack; a plain point is taken as it is."""
        if isinstance(item, tuple):
            return item
        x, y, low, high, owner = self.pin(item)
        if owner != net:
            stop(f"{item} is on {owner}, not on {net}")
        if not METALS.index(low) <= METALS.index(layer) <= METALS.index(high):
            bottom, top = (layer, low) if METALS.index(layer) < METALS.index(low) else (high, layer)
            stack(lambda cut, shape: self.add(net, cut, shape, twin), x, y, bottom, top)
        return x, y

    def wire(self, net, layer, width, *items, twin=None):
        """A path of straight pieces on one layer, at 0, 45 or 90 degrees."""
        points = [self.point(net, item, layer, twin) for item in items]
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            if abs(x1 - x2) > 1e-6 and abs(y1 - y2) > 1e-6:
                if abs(abs(x1 - x2) - abs(y1 - y2)) > 1e-6:
                    stop(f"{net}: piece ({x1}, {y1}) to ({x2}, {y2}) is neither straight nor at 45 degrees")
                rise = snap(width / 2 * 2 ** 0.5)
                polygon = pya.DPolygon([pya.DPoint(x1, y1 - rise), pya.DPoint(x2, y2 - rise),
                                        pya.DPoint(x2, y2 + rise), pya.DPoint(x1, y1 + rise)])
                self.add(net, layer, polygon, twin)
                for x, y in ((x1, y1), (x2, y2)):
                    self.add(net, layer, square(x, y, width + 0.2), twin)
            else:
                self.add(net, layer, box(x1, y1, x2, y2).enlarged(width / 2, width / 2), twin)
            length = ((x1 - x2) ** 2 + (y1 - y2) ** 2) ** 0.5
            for name in (net, twin):
                if name:
                    self.lengths.setdefault(name, []).append((layer, round(length, 3)))

    def via(self, net, x, y, bottom, top, twin=None):
        stack(lambda cut, shape: self.add(net, cut, shape, twin), x, y, bottom, top)

    def bus(self, net, y, *refs, layer="metal3", width=0.4, riser="metal4", reach=(), twin=None):
        """A straight bar at y, and a riser from each terminal onto it."""
        xs = list(reach)
        for ref in refs:
            x, pin_y = self.pin(ref)[:2]
            xs.append(x)
            if abs(pin_y - y) < 1e-6:
                self.wire(net, layer, width, ref, (x, y), twin=twin)
                continue
            self.wire(net, riser, PAD, ref, (x, y), twin=twin)
            low, high = sorted((riser, layer), key=METALS.index)
            self.via(net, x, y, low, high, twin)
        self.wire(net, layer, width, (min(xs), y), (max(xs), y), twin=twin)

    def label(self, net, layer, x, y):
        self.labels.append((net, layer, snap(x), snap(y)))

    def write(self):
        dbu = self.layout.dbu
        for (net, layer), shapes in self.shapes.items():
            region = pya.Region()
            for shape in shapes:
                region.insert(shape.to_itype(dbu))
            self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(region.merged())
        for net, layer, x, y in self.labels:
            pin = self.layout.layer(*PINS[layer])
            self.top.shapes(pin).insert(square(x, y, PAD))
            self.top.shapes(pin).insert(pya.DText(net, pya.DTrans(pya.DVector(x, y))))


# NETS
# LO and RF wires run on Metal5 and TopMetal1, supplies on wide Metal3 rails joined by edge
# spines, and the bias nets on Metal3 bars with Metal4 risers. A net of the left half given a
# twin is drawn once and mirrored onto the twin.
def draw_lo(d):
    # input: DC blocks down to the pair bases on Metal5, across the rails that span the cell
    across = d.below("termination", 1.3)
    block, base = d.pin("xlo.xblockn.bottom"), d.pin("xlo.xpairn.b")
    d.wire("xlo.basen", "metal5", 1.0, "xlo.xblockn.bottom", (block[0], across), (base[0], across), "xlo.xpairn.b", twin="xlo.basep")
    d.wire("xlo.basen", "metal5", 1.0, (base[0], across), (d.pin("xlo.xtermn.a")[0], across), "xlo.xtermn.a", twin="xlo.basep")
    for net, ref in (("lon", "xlo.xblockn.top"), ("lop", "xlo.xblockp.top")):
        d.label(net, "topmetal1", *d.pin(ref)[:2])

    # termination tap, follower rail and their decoupling
    track = d.above("termination", 1.5)
    d.bus("xlo.tap", track, "xlo.xtermn.b", "xlo.xtermp.b", "xlo.xtapdecouple.top", "xlo.xsinktap.d")
    joint = (d.pin("xlo.xtermn.b")[0], d.pin("xlo.xtapdrop.b")[1])
    d.wire("xlo.tap", "metal3", 0.4, "xlo.xtapdrop.b", joint)
    d.via("xlo.tap", *joint, "metal3", "metal4")

    # The rail reaches both followers down two mirrored risers, clear of the pair-base wires.
    top, rail_y = d.above("termination", 2.3), d.above("lopair", 2.2)
    riser = (d.pin("xlo.xfollowern.c")[0] + d.pin("xlo.xrail.b")[0]) / 2
    d.bus("xlo.rail", top, "xlo.xraildecouple.top", "xlo.xrail.b", reach=(-riser, riser))
    d.bus("xlo.rail", rail_y, "xlo.xfollowerp.c", "xlo.xfollowern.c", width=1.0, reach=(-riser, riser))
    d.wire("xlo.rail", "metal4", 1.0, (riser, top), (riser, rail_y), twin="xlo.rail")
    for y in (top, rail_y):
        d.via("xlo.rail", riser, y, "metal3", "metal4", twin="xlo.rail")

    # reference mirror
    d.bus("ib_lo", d.below("termination", 2.8), "xlo.xsinkp.g", "xlo.xsinkn.g", "xlo.xsinktap.g",
          "xlo.xdiode.g", "xlo.xdiode.d", "xlo.xtail.g")
    d.label("ib_lo", "metal3", d.pin("xlo.xdiode.g")[0], d.below("termination", 2.8))

    # pair, tail and loads
    d.bus("xlo.tail", d.above("lopair", 3.8), "xlo.xpairn.e", "xlo.xpairp.e", "xlo.xtail.d")
    level = d.pin("xlo.xloadp.b")[1]
    d.wire("xlo.collectorp", "metal3", 0.4, "xlo.xpairn.c", (d.pin("xlo.xpairn.c")[0], level),
           (d.pin("xlo.xfollowerp.b")[0], level), "xlo.xfollowerp.b", twin="xlo.collectorn")
    d.wire("xlo.collectorp", "metal3", 0.4, "xlo.xloadp.b", (d.pin("xlo.xfollowerp.b")[0], level), twin="xlo.collectorn")

    # followers to the isolation resistors and their sinks
    emitter = d.pin("xlo.xfollowerp.e")
    isolate = d.pin("xlo.xisolatep.a")
    d.wire("xlo.emitterp", "metal4", 0.4, "xlo.xfollowerp.e", (isolate[0], emitter[1]), "xlo.xisolatep.a", twin="xlo.emittern")
    sink_y = d.below("losinks", 1.5)
    d.wire("xlo.sinkp", "metal4", 0.4, "xlo.xsinkp.d", (d.pin("xlo.xsinkp.d")[0], sink_y), twin="xlo.sinkn")
    d.via("xlo.sinkp", d.pin("xlo.xsinkp.d")[0], sink_y, "metal3", "metal4", twin="xlo.sinkn")
    d.wire("xlo.sinkp", "metal3", 0.4, (d.pin("xlo.xsinkp.d")[0], sink_y), (isolate[0], sink_y), twin="xlo.sinkn")
    d.via("xlo.sinkp", isolate[0], sink_y, "metal3", "metal4", twin="xlo.sinkn")
    d.wire("xlo.sinkp", "metal4", 0.4, (isolate[0], sink_y), "xlo.xisolatep.b", twin="xlo.sinkn")

    # follower emitters straight down to the coupling capacitors on TopMetal1
    cap = d.pin("xlo.xcouplep.top")
    turn = d.below("lopair", 2.0)
    d.wire("xlo.emitterp", "topmetal1", 1.64, "xlo.xfollowerp.e", (emitter[0], turn), (cap[0], turn), "xlo.xcouplep.top", twin="xlo.emittern")

    # coupling capacitors straight down to the quad bases on Metal5
    bases = d.pin("xmixer.xquad1.b")[1]
    d.wire("lobp", "metal5", 1.0, "xlo.xcouplep.bottom", (cap[0], bases), twin="lobn")
    d.wire("lobp", "metal5", 1.0, "xmixer.xbiasp.b", (d.pin("xmixer.xbiasp.b")[0], bases), "xmixer.xquad3.b", "xmixer.xquad1.b", twin="lobn")
    d.label("lobp", "metal5", cap[0], bases)
    d.label("lobn", "metal5", -cap[0], bases)


def draw_mixer(d):
    # quad emitters: one crossover at the axis, quadp on Metal3 and quadn on Metal4
    upper, lower = d.below("quad", 4.2), d.below("quad", 7.2)
    step = (upper - lower) / 2
    for net, inner, outer in (("xmixer.quadp", "xmixer.xquad1.e", "xmixer.xquad2.e"),
                              ("xmixer.quadn", "xmixer.xquad4.e", "xmixer.xquad3.e")):
        side = 1 if d.pin(inner)[0] > 0 else -1
        d.wire(net, "metal4", PAD, inner, (d.pin(inner)[0], upper))
        d.wire(net, "metal4", PAD, outer, (d.pin(outer)[0], lower))
        d.via(net, d.pin(inner)[0], upper, "metal3", "metal4")
        d.via(net, d.pin(outer)[0], lower, "metal3", "metal4")
        d.wire(net, "metal3", 0.4, (d.pin(inner)[0], upper), (side * step, upper))
        d.wire(net, "metal3", 0.4, (-side * step, lower), (d.pin(outer)[0], lower))
    d.wire("xmixer.quadp", "metal3", 0.4, (-step, upper), (step, lower))
    d.via("xmixer.quadn", step, upper, "metal3", "metal4")
    d.via("xmixer.quadn", -step, lower, "metal3", "metal4")
    d.wire("xmixer.quadn", "metal4", 0.4, (step, upper), (-step, lower))

    # quad emitters down to both RF pairs
    rf_y = d.above("rf", 2.5)
    x = d.pin("xmixer.xrfp.c")[0]
    d.wire("xmixer.quadp", "metal4", PAD, (x, upper), "xmixer.xrfp.c", twin="xmixer.quadn")
    d.via("xmixer.quadp", x, upper, "metal3", "metal4", twin="xmixer.quadn")
    d.bus("xmixer.quadp", rf_y, "xmixer.xrfsp.c", reach=(x,), twin="xmixer.quadn")
    d.via("xmixer.quadp", x, rf_y, "metal3", "metal4", twin="xmixer.quadn")

    # quad collectors: ifp and ifn change tracks in a second crossover at the axis, and ifp
    # runs on to the mirror image of ifn's outer collector
    upper, lower = d.below("quad", 1.2), d.below("quad", 2.4)
    step = (upper - lower) / 2
    outer = d.pin("xmixer.xquad2.c")[0]
    d.bus("ifp", upper, "xmixer.xquad1.c", "xmixer.xloadp.b", "xmixer.xfilterp.top", reach=(-step,))
    d.bus("ifp", lower, "xmixer.xquad4.c", reach=(step, outer))
    d.bus("ifn", upper, "xmixer.xquad2.c", "xmixer.xloadn.b", "xmixer.xfiltern.top", reach=(step,))
    d.bus("ifn", lower, "xmixer.xquad3.c", reach=(-step,))
    d.wire("ifp", "metal3", 0.4, (-step, upper), (step, lower))
    d.via("ifn", step, upper, "metal3", "metal4")
    d.via("ifn", -step, lower, "metal3", "metal4")
    d.wire("ifn", "metal4", 0.4, (step, upper), (-step, lower))
    d.label("ifp", "metal3", d.pin("xmixer.xloadp.b")[0], upper)
    d.label("ifn", "metal3", d.pin("xmixer.xloadn.b")[0], upper)

    # RF inputs on Metal5, labelled on the bases
    base = d.pin("xmixer.xrfp.b")
    d.wire("rfp", "metal5", 1.0, "xmixer.xrfsp.b", "xmixer.xrfp.b", twin="rfn")
    d.label("rfp", "metal5", base[0], base[1])
    d.label("rfn", "metal5", -base[0], base[1])

    # degeneration and tails
    for emitter, resistor in (("xmixer.xrfp.e", "xmixer.xdegenerationp.a"), ("xmixer.xrfsp.e", "xmixer.xdegenerationsp.a")):
        net = d.pin(emitter)[4]
        twin = net[:-1] + "n"
        end = (d.pin(emitter)[0], d.pin(resistor)[1])
        d.wire(net, "metal4", PAD, emitter, end, twin=twin)
        d.via(net, end[0], end[1], "metal3", "metal4", twin=twin)
        d.wire(net, "metal3", 0.4, end, resistor, twin=twin)
    d.bus("xmixer.tail", d.below("degeneration", 2.6), "xmixer.xdegenerationp.b", "xmixer.xdegenerationn.b", "xmixer.xtail.d")
    drain = d.pin("xmixer.xtailshort.d")
    beside = drain[0] - 1.3
    d.wire("xmixer.tailshort", "metal3", 0.4, "xmixer.xtailshort.d", (beside, drain[1]))
    d.bus("xmixer.tailshort", d.below("degeneration", 3.8), "xmixer.xdegenerationsp.b", "xmixer.xdegenerationsn.b", reach=(beside,))
    d.via("xmixer.tailshort", beside, drain[1], "metal3", "metal4")
    d.wire("xmixer.tailshort", "metal4", PAD, (beside, drain[1]), (beside, d.below("degeneration", 3.8)))
    d.via("xmixer.tailshort", beside, d.below("degeneration", 3.8), "metal3", "metal4")

    # quad bias: a Metal5 bar under the quad, down the left edge to its decoupling capacitor
    bar = d.pin("xmixer.xquad1.c")[1] - 4.0
    cap = d.pin("xmixer.xdecouplequad.top")
    beside = cap[0] + 1.2
    d.bus("xmixer.quadbias", bar, "xmixer.xbiasp.a", "xmixer.xbiasn.a", layer="metal5", width=1.0, reach=(beside,))
    d.via("xmixer.quadbias", beside, bar, "metal4", "metal5")
    d.wire("xmixer.quadbias", "metal4", PAD, (beside, bar), (beside, cap[1]), "xmixer.xdecouplequad.top")


def draw_bias(d):
    tracks = [d.below("tailshort", 0.9 + 0.85 * index) for index in range(6)]

    # base-bias strings and their mirrors
    d.bus("xmixer.quadlevel", tracks[0], "xmixer.xsinkquad.d", "xmixer.xsinkquadshort.d", "xmixer.xreplicaquad.e", "xmixer.xdropquad.b")
    d.bus("xmixer.rflevel", tracks[1], "xmixer.xsinkrf.d", "xmixer.xdroprf.b", "xmixer.xreplicarf.e")
    d.bus("xmixer.feedgate", tracks[2], "xmixer.xfeed.d", "xmixer.xpdiode.d", "xmixer.xpdiode.g", "xmixer.xpquad.g", "xmixer.xprf.g")
    for net, shift, top, drop, pmos, replica, cap in (
            ("xmixer.quadbias", "xmixer.shiftquad", "xtopquad", "xdropquad", "xpquad", "xreplicaquad", "xdecouplequad"),
            ("rfcm", "xmixer.shiftrf", "xtoprf", "xdroprf", "xprf", "xreplicarf", "xdecouplerf")):
        d.bus(shift, tracks[4], f"xmixer.{top}.e", f"xmixer.{drop}.a")
        x, y = d.pin(f"xmixer.{cap}.top")[:2]
        outside = x + (1.1 if x > 0 else -1.1)
        d.bus(net, tracks[3], f"xmixer.{pmos}.d", f"xmixer.{replica}.c", f"xmixer.{replica}.b", reach=(outside,))
        d.wire(net, "metal4", PAD, f"xmixer.{cap}.top", (outside, y), (outside, tracks[3]))
        d.via(net, outside, tracks[3], "metal3", "metal4")
    d.label("rfcm", "metal3", d.pin("xmixer.xprf.d")[0], tracks[3])

    # reference mirror and range switches
    lower = [d.below("bias", 0.95 + 0.9 * index) for index in range(3)]
    d.wire("ib_mix", "metal3", 0.4, "xmixer.xdiode.g", "xmixer.xsinkquad.g")
    d.bus("ib_mix", lower[0], "xmixer.xdiode.g", "xmixer.xdiode.d", "xmixer.xpasslong.d", "xmixer.xpassshort.d",
          "xmixer.xfeed.g", "xmixer.xsinkrf.g")
    d.label("ib_mix", "metal3", d.pin("xmixer.xpasslong.d")[0], lower[0])
    gate = d.pin("xmixer.xtail.g")
    beside = gate[0] + 3.5
    d.wire("xmixer.gatelong", "metal3", 0.4, "xmixer.xtail.g", (beside, gate[1]))
    d.via("xmixer.gatelong", beside, gate[1], "metal3", "metal4")
    d.wire("xmixer.gatelong", "metal4", PAD, (beside, gate[1]), (beside, lower[1]))
    d.via("xmixer.gatelong", beside, lower[1], "metal3", "metal4")
    d.bus("xmixer.gatelong", lower[1], "xmixer.xofflong.d", "xmixer.xpasslong.s", reach=(beside,))
    d.bus("xmixer.gateshort", lower[2], "xmixer.xtailshort.g", "xmixer.xoffshort.d", "xmixer.xpassshort.s", "xmixer.xsinkquadshort.g")

    select = [d.below("switches", 1.3 + 1.0 * index) for index in range(2)]
    d.bus("long_select", select[0], "xmixer.xpasslong.g", "xmixer.xoffshort.g")
    d.bus("short_select", select[1], "xmixer.xofflong.g", "xmixer.xpassshort.g")
    d.label("long_select", "metal3", d.pin("xmixer.xpasslong.g")[0], select[0])
    d.label("short_select", "metal3", d.pin("xmixer.xpassshort.g")[0], select[1])


# SUPPLIES
# Every row has its own vss and vdd rails, 0.8 um Metal3, joined by 1.6 um spines at both cell
# edges, vss on Metal4 and vdd on Metal5.
def draw_supplies(d, half):
    spines = {"vss": ("metal4", half + 1.0), "vdd": ("metal5", half + 3.2)}
    ends = {"vss": [], "vdd": []}

    def rail(net, y, *refs):
        layer, x = spines[net]
        d.bus(net, y, *refs, width=0.8, reach=(-x, x))
        for side in (-x, x):
            d.via(net, side, y, "metal3", layer)
        ends[net].append(y)

    def side(net, *refs):
        """Terminals at the cell edge join the spine at their own height."""
        layer, x = spines[net]
        for ref in refs:
            px, py, low = d.pin(ref)[:3]
            edge = x if px > 0 else -x
            d.wire(net, low if low != "metal5" else "metal4", 0.8 if low == "metal3" else PAD, ref, (edge, py))
            d.via(net, edge, py, low if low != "metal5" else "metal4", layer)
            ends[net].append(py)

    rail("vss", d.above("input", 1.5), "xlo.xtapdecouple.bottom", "xlo.xraildecouple.bottom")
    rail("vss", d.below("termination", 0.7), "xlo.xsinktap.s", "xlo.xsinktap.tie", "xlo.xdiode.s", "xlo.xdiode.tie")
    rail("vdd", d.below("termination", 1.8), "xlo.xtapdrop.a", "xlo.xrail.a")
    side("vss", "xlo.xsinkp.s", "xlo.xsinkp.tie", "xlo.xsinkn.s", "xlo.xsinkn.tie", "xlo.xtail.s", "xlo.xtail.tie")
    rail("vss", d.below("lopair", 0.8), "xlo.xpairn.tie", "xlo.xpairp.tie", "xlo.xfollowerp.tie", "xlo.xfollowern.tie")
    rail("vdd", d.below("lopair", 3.0), "xlo.xloadp.a", "xlo.xloadn.a")
    rail("vss", d.above("quad", 2.1), "xmixer.xquad1.tie", "xmixer.xquad2.tie", "xmixer.xquad3.tie", "xmixer.xquad4.tie",
         "xmixer.xfilterp.bottom", "xmixer.xfiltern.bottom")
    rail("vdd", d.above("quad", 1.0), "xmixer.xloadp.a", "xmixer.xloadn.a")
    rail("vss", d.below("rf", 1.0), "xmixer.xrfp.tie", "xmixer.xrfn.tie", "xmixer.xrfsp.tie", "xmixer.xrfsn.tie")
    side("vss", "xmixer.xtail.s", "xmixer.xtail.tie", "xmixer.xtailshort.s", "xmixer.xtailshort.tie",
         "xmixer.xdecouplequad.bottom", "xmixer.xdecouplerf.bottom", "xmixer.xsinkrf.s", "xmixer.xsinkrf.tie")
    rail("vdd", d.below("bias", 3.7), "xmixer.xtopquad.c", "xmixer.xtopquad.b", "xmixer.xtoprf.c", "xmixer.xtoprf.b",
         "xmixer.xpquad.s", "xmixer.xpquad.tie", "xmixer.xprf.s", "xmixer.xprf.tie", "xmixer.xpdiode.s", "xmixer.xpdiode.tie")
    rail("vss", d.below("bias", 4.9), "xmixer.xreplicaquad.tie", "xmixer.xreplicarf.tie", "xmixer.xtopquad.tie",
         "xmixer.xtoprf.tie", "xmixer.xsinkquad.s", "xmixer.xsinkquad.tie", "xmixer.xsinkquadshort.s",
         "xmixer.xsinkquadshort.tie", "xmixer.xdiode.s", "xmixer.xdiode.tie", "xmixer.xfeed.s", "xmixer.xfeed.tie")
    rail("vss", d.below("switches", 3.3), "xmixer.xpasslong.tie", "xmixer.xpassshort.tie", "xmixer.xofflong.s",
         "xmixer.xofflong.tie", "xmixer.xoffshort.s", "xmixer.xoffshort.tie")

    for net, (layer, x) in spines.items():
        for edge in (-x, x):
            d.wire(net, layer, 1.6, (edge, max(ends[net])), (edge, min(ends[net])))
        d.label(net, layer, -x, max(ends[net]))


# TOP
def main():
    ports, devices = flat_devices()
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(TOP)
    placed, rows = place(layout, top, devices)
    half = max(abs(x) for item, trans in placed.values() for x in (item.cell.dbbox().transformed(trans).left, item.cell.dbbox().transformed(trans).right))

    drawing = Drawing(layout, top, placed, rows)
    draw_lo(drawing)
    draw_mixer(drawing)
    draw_bias(drawing)
    draw_supplies(drawing, half)
    check_crossover(drawing)
    drawing.write()

    labelled = {net for net, *_ in drawing.labels}
    missing = [port for port in ports if port not in labelled]
    if missing:
        stop(f"ports without a label: {', '.join(missing)}")
    bounds = top.dbbox()
    top.shapes(layout.layer(*LAYERS["boundary"])).insert(bounds)
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUTPUT))
    print(f"{TOP}: {len(devices)} devices, {bounds.width():.1f} x {bounds.height():.1f} um, {bounds.width() * bounds.height():.0f} um2")


def check_crossover(d):
    """The two branches of each pair that crosses the axis must match in length."""
    for first, second in (("xmixer.quadp", "xmixer.quadn"), ("ifp", "ifn")):
        totals = []
        for net in (first, second):
            sums = {}
            for layer, length in d.lengths.get(net, []):
                sums[layer] = round(sums.get(layer, 0.0) + length, 3)
            totals.append(sums)
        if sum(totals[0].values()) == 0 or abs(sum(totals[0].values()) - sum(totals[1].values())) > 0.01:
            stop(f"{first} and {second} differ in length: {totals[0]} against {totals[1]}")
        print(f"{first} and {second}: {sum(totals[0].values()):.2f} um each, {totals[0]} against {totals[1]}")


if __name__ != "probe":
    main()
