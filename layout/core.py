import heapq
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
LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "tgo": (44, 0), "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0),
    "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0), "metal3pin": (30, 2), "boundary": (189, 4),
}

# ROUTING GRID
PITCH = 0.65
WIRE = 0.24
PAD = 0.40
VIA = 0.19
SPACE = 0.21
ROUTE_LAYERS = ("metal3", "metal4")
PREFERRED = {"metal3": "x", "metal4": "y"}
MARGIN = 4.0
# Supplies are widened into the free room beside their routes, up to this width
WIDE = {"vdd": 2.0, "vss": 2.0}
WIDE_SPACE = 0.3
RADIO_SPACE = 2.0  # widened supplies keep this far from the LO and RF nets
# Nets of the left half whose twin on the right is routed as their mirror image
TWINS = {
    "xlo.basen": "xlo.basep", "lon": "lop", "xlo.emittern": "xlo.emitterp", "lobn": "lobp",
    "xlo.collectorn": "xlo.collectorp", "rfn": "rfp", "xmixer.emittern": "xmixer.emitterp", "ifn": "ifp",
    "xlo.sinkn": "xlo.sinkp", "xmixer.emittersn": "xmixer.emittersp", "xmixer.basesn": "xmixer.basesp",
}

# FLOORPLAN
# Rows from the top of the cell; a name that no row holds is placed in the last rows. Devices
# right of the axis are mirrored, so each p-side device and its n-side twin are drawn alike.
ROWS = [
    ["xlo.xblockp", "xlo.xtermp", "xlo.xtapdecouple", "xlo.xraildecouple", "xlo.xtermn", "xlo.xblockn"],
    ["xlo.xtail"],
    ["xlo.xisolatep", "xlo.xfollowerp", "xlo.xloadp", "xlo.xpairp", "xlo.xpairn", "xlo.xloadn", "xlo.xfollowern", "xlo.xisolaten"],
    ["xlo.xcouplep", "xlo.xcouplen"],
    ["xmixer.xfilterp", "xmixer.xloadp", "xmixer.xbiasp", "xmixer.xquad1", "xmixer.xquad2", "xmixer.xbiasn", "xmixer.xloadn", "xmixer.xfiltern"],
    ["xmixer.xquad4", "xmixer.xquad3"],
    ["xmixer.xbasesp", "xmixer.xrfsp", "xmixer.xrfp", "xmixer.xrfn", "xmixer.xrfsn", "xmixer.xbasesn"],
    ["xmixer.xdegenerationsp", "xmixer.xdegenerationp", "xmixer.xdegenerationn", "xmixer.xdegenerationsn"],
    ["xmixer.xdecouplequad", "xmixer.xtail", "xmixer.xdecouplerf"],
    ["xmixer.xtailshort"],
    ["xmixer.xtopquad", "xmixer.xreplicaquad", "xmixer.xdropquad", "xmixer.xdroprf", "xmixer.xreplicarf", "xmixer.xtoprf"],
    ["xmixer.xpdiode", "xmixer.xpquad", "xmixer.xprf", "xmixer.xfeed", "xmixer.xdiode", "xmixer.xsinkquad", "xmixer.xsinkrf", "xlo.xdiode", "xlo.xtapdrop", "xlo.xsinktap", "xlo.xrail"],
]
# Tall devices beside the rows, top-aligned with a row, clear of every row they pass
SIDES = {"xlo.xsinkp": (2, "left"), "xlo.xsinkn": (2, "right")}
# The tails lie across the axis next to the pair that they feed.
TURNED = {"xlo.xtail", "xmixer.xtail", "xmixer.xtailshort"}
GAP = 2.0
ROW_GAP = 3.0
TAIL_ROW_WIDTH = 100.0

# PORTS
# Cell side of each port pin, across from the centroid of its net
PORT_SIDES = {
    "lop": "top", "lon": "top", "ifp": "left", "ifn": "right", "rfcm": "right",
    "vdd": "top", "vss": "bottom", "ib_lo": "bottom", "ib_mix": "bottom", "long_select": "left",
    "short_select": "right",
}
# The quad bases and RF inputs are reached by the level above, so their ports sit on the net.
ON_NET = {"lobp", "lobn", "rfp", "rfn"}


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
    devices = []

    def walk(cell, prefix, mapping):
        for instance in cell["instances"]:
            nodes = [mapping.get(node, prefix + node) for node in instance["nodes"]]
            if instance["model"] in subcircuits:
                child = subcircuits[instance["model"]]
                walk(child, prefix + instance["name"] + ".", dict(zip(child["ports"], nodes)))
            else:
                devices.append({
                    "name": prefix + instance["name"],
                    "model": instance["model"],
                    "nodes": nodes,
                    "params": params[(cell["name"], instance["name"])],
                })

    walk(top, "", {port: port for port in top["ports"]})
    return top["ports"], devices


# DEVICE CELLS
class Device:
    def __init__(self, layout, spec):
        self.layout = layout
        self.spec = spec
        self.cell = layout.create_cell("dev_" + spec["name"].replace(".", "_"))
        self.access = []
        self.keepout = []
        self.build()

    def shape(self, layer, shape):
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(shape)

    def pcell(self, name, params):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            stop(f"PCell {name} not found (KLAYOUT_PATH)")
        self.cell.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans()))
        return cell

    def boxes(self, cell, layer):
        index = self.layout.layer(*LAYERS[layer]) if isinstance(layer, str) else self.layout.layer(*layer)
        region = pya.Region(cell.begin_shapes_rec(index)).merged()
        return sorted((polygon.bbox().to_dtype(self.layout.dbu) for polygon in region.each()),
                      key=lambda item: (item.left, item.bottom))

    def stack(self, x, y, bottom, net, top="metal3"):
        """Vias from a pin on metal1 or metal2 up to a routing pad, which the router reaches."""
        order = ["metal1", "metal2", "metal3"]
        cuts = {"metal1": "via1", "metal2": "via2"}
        for layer in order[order.index(bottom):order.index(top)]:
            self.shape(cuts[layer], square(x, y, VIA))
            self.shape(layer, square(x, y, PAD))
            above = order[order.index(layer) + 1]
            self.shape(above, square(x, y, PAD))
        self.access.append((net, snap(x), snap(y), top))

    def mos_straps(self, cell, drain, gate, source):
        fingers = self.boxes(cell, "metal1")
        gates = self.boxes(cell, "gatpoly")
        active = self.boxes(cell, "activ")[0]
        top, bottom = active.top, active.bottom

        # drains on metal2 above the active, sources on metal1 below the gate bar
        for index, finger in enumerate(fingers):
            centre = finger.center().x
            self.shape("metal1", box(centre - 0.15, bottom, centre + 0.15, top))
            if index % 2:
                self.shape("metal2", box(centre - 0.15, bottom, centre + 0.15, top + 1.4))
                count = max(2, int((top - bottom - 0.3) / 1.0))
                for step in range(count):
                    y = bottom + 0.25 + step * (top - bottom - 0.5) / (count - 1)
                    self.shape("via1", square(centre, y, VIA))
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
            centre = item.center().x
            self.shape("cont", square(centre, bottom - 0.75, 0.16))
            self.shape("metal1", square(centre, bottom - 0.75, PAD))
            self.shape("via1", square(centre, bottom - 0.75, VIA))
        self.shape("metal2", box(gates[0].center().x - 0.2, bottom - 0.95, gates[-1].center().x + 0.2, bottom - 0.55))
        self.shape("tgo", box(active.left - 0.62, bottom - 1.4, active.right + 0.62, top + 0.62))

        middle = (left + right) / 2
        self.stack(nearest(drains, middle), top + 1.1, "metal2", drain)
        self.stack(nearest([item.center().x for item in gates], middle), bottom - 0.75, "metal2", gate)
        self.stack(middle, bottom - 2.8, "metal1", source)

    def build(self):
        spec = self.spec
        model = spec["model"]
        params = spec["params"]
        nodes = spec["nodes"]
        if model == "npn13g2":
            nx = int(params.get("nx", 1))
            cell = self.pcell("npn13G2", {"Nx": nx})
            pins = self.boxes(cell, (8, 2))
            emitter = self.boxes(cell, (10, 2))[0]
            collector = max(pins, key=lambda item: item.center().y)
            base = min(pins, key=lambda item: item.center().y)
            x = emitter.center().x
            self.shape("via1", square(x, collector.center().y, VIA))
            self.shape("metal2", box(x - 0.2, collector.center().y - 0.1, x + 0.2, collector.center().y + 0.36))
            self.shape("via1", square(x, base.center().y, VIA))
            self.shape("metal2", box(x - 0.2, base.center().y - 0.36, x + 0.2, base.center().y + 0.1))
            for net, pin_y in ((nodes[0], collector.center().y), (nodes[1], base.center().y), (nodes[2], emitter.center().y)):
                self.shape("via2", square(x, pin_y, VIA))
                self.shape("metal3", square(x, pin_y, PAD))
                self.access.append((net, snap(x), snap(pin_y), "metal3"))
            self.tap(nodes[3], x, emitter.center().y)
        elif model == "rppd":
            cell = self.pcell("rppd", {"w": params["w"], "l": params["l"]})
            heads = self.boxes(cell, (8, 2))
            for net, head in zip(nodes[:2], sorted(heads, key=lambda item: item.center().y)):
                self.stack(head.center().x, head.center().y, "metal1", net)
        elif model == "cap_cmim":
            width, length = value(params["w"]) * 1e6, value(params["l"]) * 1e6
            self.pcell("cmim", {"w": params["w"], "l": params["l"]})
            centre = width / 2
            self.keepout.append((box(-1.1, -1.1, width + 1.1, length + 1.1), set(nodes[:2])))

            # bottom plate: metal5 tab below the plate
            self.shape("metal5", box(centre - 0.6, -2.2, centre + 0.6, 0))
            self.shape("via4", square(centre, -1.6, VIA))
            self.shape("metal4", square(centre, -1.6, PAD))
            self.access.append((nodes[1], centre, -1.6, "metal4"))

            # top plate: topmetal1 tab above the plate, down to a metal5 island
            self.shape("topmetal1", box(centre - 0.82, length - 1.0, centre + 0.82, length + 3.4))
            self.shape("topvia1", square(centre, length + 2.5, 0.42))
            self.shape("metal5", square(centre, length + 2.5, 1.0))
            self.shape("via4", square(centre, length + 2.5, VIA))
            self.shape("metal4", square(centre, length + 2.5, PAD))
            self.access.append((nodes[0], centre, length + 2.5, "metal4"))
        elif model in ("sg13_hv_nmos", "sg13_hv_pmos"):
            name = "nmosHV" if model == "sg13_hv_nmos" else "pmosHV"
            cell = self.pcell(name, {"w": params["w"], "l": params["l"], "ng": int(params.get("ng", 1))})
            self.mos_straps(cell, nodes[0], nodes[1], nodes[2])
            active = self.boxes(cell, "activ")[0]
            if model == "sg13_hv_pmos":
                self.well_tap(nodes[3], active)
            else:
                self.tap(nodes[3], active.left - 1.6, active.bottom - 2.8)
        else:
            stop(f"{spec['name']}: no layout for model {model}")

    def tap(self, net, x, y):
        # substrate tie beside the transistor
        bounds = self.cell.dbbox()
        if self.spec["model"] == "npn13g2":
            x, y = bounds.left - 1.0, y
        x, y = snap(x, 0.01), snap(y, 0.01)
        cell = self.layout.create_cell("ptap1", "SG13_dev", {"w": "0.78u", "l": "0.78u"})
        self.cell.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x - 0.39, y - 0.39))))
        self.stack(x, y, "metal1", net)

    def well_tap(self, net, active):
        x = snap(active.right + 1.8, 0.01)
        y = snap((active.top + active.bottom) / 2, 0.01)
        cell = self.layout.create_cell("ntap1", "SG13_dev", {"w": "1u", "l": "1u"})
        self.cell.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x - 0.5, y - 0.5))))
        self.shape("nwell", box(active.left - 0.62, active.bottom - 1.4, x + 0.5 + 0.62, active.top + 0.62))
        self.stack(x, y, "metal1", net)


def nearest(values, target):
    return min(values, key=lambda item: abs(item - target))


# PLACEMENT
def place(layout, top, devices):
    built = {spec["name"]: Device(layout, spec) for spec in devices}
    named = [name for row in ROWS for name in row] + list(SIDES)
    rows = [[name for name in row if name in built] for row in ROWS]
    spare = [name for name in built if name not in named]
    while spare:
        row, width = [], 0.0
        while spare and (not row or width < TAIL_ROW_WIDTH):
            name = spare.pop(0)
            row.append(name)
            width += built[name].cell.dbbox().width() + GAP
        rows.append(row)

    def footprint(name):
        bounds = built[name].cell.dbbox()
        return bounds.transformed(pya.DTrans(pya.DTrans.R90)) if name in TURNED else bounds

    def put(name, left, middle):
        bounds = footprint(name)
        if name in TURNED:
            rotation = pya.DTrans.R90
        elif left + bounds.width() / 2 > 1e-6:
            rotation = pya.DTrans.M90
        else:
            rotation = pya.DTrans.R0
        probe = pya.DTrans(rotation, pya.DVector())
        moved = built[name].cell.dbbox().transformed(probe)
        shift = pya.DVector(snap(left - moved.left, 0.01), snap(middle - moved.center().y, 0.01))
        trans = pya.DTrans(rotation, shift)
        top.insert(pya.DCellInstArray(built[name].cell.cell_index(), trans))
        placed[name] = (built[name], trans)

    placed = {}
    spans = []
    y = 0.0
    for index, row in enumerate(rows):
        if not row:
            spans.append((y, y, 0.0))
            continue
        widths = [footprint(name).width() for name in row]
        height = max(footprint(name).height() for name in row)
        x = -(sum(widths) + GAP * (len(row) - 1)) / 2
        for name, width in zip(row, widths):
            put(name, x, y - height / 2)
            x += width + GAP
        spans.append((y, y - height, x - GAP))
        y -= height + ROW_GAP

    for name, (anchor, side) in SIDES.items():
        if name not in built:
            continue
        bounds = footprint(name)
        row_top = spans[anchor][0]
        row_bottom = row_top - bounds.height()
        clear = max(half for top_y, bottom_y, half in spans if bottom_y < row_top and top_y > row_bottom)
        left = -clear - GAP - bounds.width() if side == "left" else clear + GAP
        put(name, left, row_top - bounds.height() / 2)
    return placed


# ROUTER
class Grid:
    def __init__(self, bounds):
        self.x0 = math.floor((bounds.left - MARGIN) / PITCH) * PITCH
        self.y0 = math.floor((bounds.bottom - MARGIN) / PITCH) * PITCH
        self.nx = int((bounds.right + MARGIN - self.x0) / PITCH) + 1
        self.ny = int((bounds.top + MARGIN - self.y0) / PITCH) + 1
        self.owner = {layer: {} for layer in ROUTE_LAYERS}
        self.blocked = {layer: {} for layer in ROUTE_LAYERS}
        self.stubs = {layer: [] for layer in ROUTE_LAYERS}

    def point(self, i, j):
        return snap(self.x0 + i * PITCH), snap(self.y0 + j * PITCH)

    def limit(self, layer, node, nets):
        current = self.blocked[layer].get(node)
        self.blocked[layer][node] = set(nets) if current is None else current & set(nets)

    def keep_out(self, area, nets):
        """Only the given nets may route over this area, on every routing layer."""
        for i in range(max(0, math.floor((area.left - self.x0) / PITCH)), min(self.nx, math.ceil((area.right - self.x0) / PITCH) + 1)):
            for j in range(max(0, math.floor((area.bottom - self.y0) / PITCH)), min(self.ny, math.ceil((area.top - self.y0) / PITCH) + 1)):
                if area.contains(pya.DPoint(*self.point(i, j))):
                    for layer in ROUTE_LAYERS:
                        self.limit(layer, (i, j), nets)

    def free(self, layer, node, net):
        owner = self.owner[layer].get(node)
        if owner is not None and owner != net:
            return False
        allowed = self.blocked[layer].get(node)
        return allowed is None or net in allowed

    def attach(self, net, x, y, layer, extent):
        """Join an off-grid pad to the nearest grid node that no other net can reach."""
        ci, cj = round((x - self.x0) / PITCH), round((y - self.y0) / PITCH)
        candidates = sorted(((i, j) for i in range(ci - 3, ci + 4) for j in range(cj - 3, cj + 4)),
                            key=lambda node: math.hypot(self.point(*node)[0] - x, self.point(*node)[1] - y))
        for node in candidates:
            if not (0 <= node[0] < self.nx and 0 <= node[1] < self.ny):
                continue
            if not self.free(layer, node, net):
                continue
            nodex, nodey = self.point(*node)
            stub = box(x, y, nodex, nodey).enlarged(extent / 2, extent / 2)
            stub += square(nodex, nodey, PAD)
            clear = all(other == net or not stub.enlarged(SPACE, SPACE).overlaps(shape)
                        for other, shape in self.stubs[layer])
            if not clear:
                continue
            self.stubs[layer].append((net, stub))
            self.owner[layer][node] = net
            halo = stub.enlarged(SPACE + PAD / 2 + 0.04, SPACE + PAD / 2 + 0.04)
            for i in range(node[0] - 3, node[0] + 4):
                for j in range(node[1] - 3, node[1] + 4):
                    px, py = self.point(i, j)
                    if self.owner[layer].get((i, j)) is not None:
                        continue
                    if halo.contains(pya.DPoint(px, py)):
                        self.limit(layer, (i, j), {net})
            return node, stub
        stop(f"no grid node free for {net} at ({x:.2f}, {y:.2f}) on {layer}")

    def crowded(self, layer, i, j, net):
        for di, dj in ((1, 0), (-1, 0), (0, 1), (0, -1)):
            owner = self.owner[layer].get((i + di, j + dj))
            if owner is not None and owner != net:
                return True
        return False

    def route(self, net, sources, targets, spaced=False):
        """A* from the tree of the net to one more pin node."""
        low_i = min(node[1] for node in targets)
        high_i = max(node[1] for node in targets)
        low_j = min(node[2] for node in targets)
        high_j = max(node[2] for node in targets)

        def estimate(node):
            return max(low_i - node[1], 0, node[1] - high_i) + max(low_j - node[2], 0, node[2] - high_j)

        queue = [(estimate(node), 0.0, node) for node in sources]
        heapq.heapify(queue)
        cost = {node: 0.0 for node in sources}
        before = {}
        targets = set(targets)
        while queue:
            _, spent, node = heapq.heappop(queue)
            if node in targets:
                path = [node]
                while path[-1] in before:
                    path.append(before[path[-1]])
                return path
            if spent > cost.get(node, math.inf):
                continue
            layer, i, j = node
            steps = []
            for di, dj in ((1, 0), (-1, 0), (0, 1), (0, -1)):
                along = "x" if di else "y"
                steps.append(((layer, i + di, j + dj), 1.0 if PREFERRED[layer] == along else 4.0))
            for other in ROUTE_LAYERS:
                if other != layer:
                    steps.append(((other, i, j), 3.0))
            for after, step in steps:
                _, ai, aj = after
                if not (0 <= ai < self.nx and 0 <= aj < self.ny):
                    continue
                if not self.free(after[0], (ai, aj), net):
                    continue
                if after[0] != layer and not self.free(layer, (i, j), net):
                    continue
                total = spent + step
                if spaced and self.crowded(after[0], ai, aj, net):
                    total += 2.0
                if total < cost.get(after, math.inf):
                    cost[after] = total
                    before[after] = node
                    heapq.heappush(queue, (total + estimate(after), total, after))
        return None


def route_all(layout, top, pins, order, keepouts, radio):
    grid = Grid(top.dbbox())
    for area, nets in keepouts:
        grid.keep_out(area, nets)
    shapes = {}

    def add(net, layer, item):
        shapes.setdefault((net, layer), pya.Region()).insert(item.to_itype(layout.dbu))

    terminals = {}
    for net, x, y, layer, extent in pins:
        node, stub = grid.attach(net, x, y, layer, extent)
        add(net, layer, stub)
        terminals.setdefault(net, []).append((layer,) + node)

    def draw(net, path):
        for node in path:
            grid.owner[node[0]][(node[1], node[2])] = net
        for first, second in zip(path, path[1:]):
            ax, ay = grid.point(first[1], first[2])
            bx, by = grid.point(second[1], second[2])
            if first[0] == second[0]:
                add(net, first[0], box(ax, ay, bx, by).enlarged(WIRE / 2, WIRE / 2))
            else:
                add(net, "metal3", square(ax, ay, PAD))
                add(net, "metal4", square(ax, ay, PAD))
                add(net, "via3", square(ax, ay, VIA))

    # The grid is symmetric about the axis, so a net routed as the mirror image of its twin gets
    # the same wiring. Nets that cross the axis (quad bases, pair collectors) cannot be mirrored,
    # because both images would cross it at the same node, and are routed on their own.
    mirror_i = round(-2 * grid.x0 / PITCH)
    paths = {}
    failed = []
    for net in order:
        nodes = terminals.get(net, [])
        if len(nodes) < 2:
            continue
        twin = TWINS.get(net)
        if twin in paths:
            image = [[(layer, mirror_i - i, j) for layer, i, j in path] for path in paths[twin]]
            flipped = {(layer, mirror_i - i, j) for layer, i, j in terminals[twin]}
            usable = all(grid.free(layer, (i, j), net) for path in image for layer, i, j in path)
            if flipped == set(nodes) and usable:
                for path in image:
                    draw(net, path)
                paths[net] = image
                continue
        start = nodes[0]
        tree = {start}
        paths[net] = []
        remaining = sorted(nodes[1:], key=lambda item: abs(item[1] - start[1]) + abs(item[2] - start[2]))
        for target in remaining:
            if target in tree:
                continue
            path = grid.route(net, [target], list(tree), spaced=net in radio)
            if path is None:
                failed.append(net)
                break
            draw(net, path)
            tree.update(path)
            paths[net].append(path)

    # WIDE SUPPLIES
    dbu = layout.dbu
    added = {}
    for net, width in WIDE.items():
        forbidden = pya.Region()
        for area, nets in keepouts:
            if net not in nets:
                forbidden.insert(area.to_itype(dbu))
        for layer in ROUTE_LAYERS:
            own = shapes.get((net, layer))
            if own is None:
                continue
            others = pya.Region()
            signals = pya.Region()
            for (other, other_layer), region in list(shapes.items()) + list(added.items()):
                if other != net and other_layer == layer:
                    others += region
                if other in radio and other_layer in ROUTE_LAYERS:
                    signals += region
            grow = int(round((width - WIRE) / 2 / dbu))
            room = others.sized(int(round(WIDE_SPACE / dbu))) + signals.sized(int(round(RADIO_SPACE / dbu))) + forbidden
            grown = (own.sized(grow) - room).sized(-110).sized(110).merged()
            grown = grown.interacting(own).with_area(int(0.5 / dbu / dbu), None, False)
            added[(net, layer)] = (grown - own).merged()

    # SAME-NET GAPS
    # Slots under 0.21 um between a stub and a wire of one net are closed. Where the widening cut
    # a neck, two pieces of a supply can face each other corner to corner closer than that, so
    # the widening next to such a gap is dropped again, which leaves only the routed wire there.
    notch = int(round(SPACE / 2 / dbu)) + 5
    space = int(round(SPACE / dbu)) + 5
    for key, own in shapes.items():
        extra = added.get(key, pya.Region())
        region = own.merged()
        for _ in range(10):
            if key[1] != "via3":
                region = (own + extra).merged().sized(notch).sized(-notch)
            gaps = region.space_check(space)
            if gaps.is_empty() or extra.is_empty():
                break
            near = pya.Region([pair.bbox().enlarged(5, 5) for pair in gaps.each()])
            extra = extra.not_interacting(near)
        top.shapes(layout.layer(*LAYERS[key[1]])).insert(region.merged())
    mirrored = [net for net in TWINS if paths.get(net) and paths[net] == [
        [(layer, mirror_i - i, j) for layer, i, j in path] for path in paths.get(TWINS[net], [])]]
    print("routed as mirror images: " + ", ".join(mirrored))
    return failed


# PORTS
def port_pins(top, pins, ports):
    bounds = top.dbbox()
    found = []
    for port in ports:
        where = [(x, y) for net, x, y, _, _ in pins if net == port]
        if not where:
            stop(f"port {port} reaches no device")
        cx = snap(sum(x for x, _ in where) / len(where))
        cy = snap(sum(y for _, y in where) / len(where))
        if port in ON_NET:
            x, y = min(where, key=lambda item: abs(item[0] - cx) + abs(item[1] - cy))
            found.append((port, x, y, None))
            continue
        side = PORT_SIDES.get(port, "bottom")
        if side == "top":
            x, y = cx, snap(bounds.top + 2.0)
        elif side == "bottom":
            x, y = cx, snap(bounds.bottom - 2.0)
        elif side == "left":
            x, y = snap(bounds.left - 2.0), cy
        else:
            x, y = snap(bounds.right + 2.0), cy
        found.append((port, x, y, 1.0))
    return found


def label(layout, top, port, x, y, size, layer):
    pin = layout.layer(*LAYERS[layer + "pin"])
    top.shapes(pin).insert(square(x, y, size))
    top.shapes(pin).insert(pya.DText(port, pya.DTrans(pya.DVector(x, y))))


def main():
    ports, devices = flat_devices()
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(TOP)
    placed = place(layout, top, devices)

    pins = []
    keepouts = []
    for name, (device, trans) in placed.items():
        for net, x, y, layer in device.access:
            point = trans * pya.DPoint(x, y)
            pins.append((net, point.x, point.y, layer, PAD))
        keepouts += [(area.transformed(trans), nets) for area, nets in device.keepout]

    # ports on the cell edge, or on the net itself
    labels = []
    for port, x, y, size in port_pins(top, pins, ports):
        if size is None:
            labels.append((port, x, y, PAD, "metal3"))
            continue
        top.shapes(layout.layer(*LAYERS["metal3"])).insert(square(x, y, size))
        pins.append((port, x, y, "metal3", size))
        labels.append((port, x, y, size, "metal3"))

    nets = {pin[0] for pin in pins}
    radio = ["xlo.basep", "xlo.basen", "lop", "lon", "xlo.emitterp", "xlo.emittern", "lobp", "lobn",
             "xlo.collectorp", "xlo.collectorn", "xmixer.quadp", "xmixer.quadn", "rfp", "rfn",
             "xlo.tail", "xmixer.emitterp", "xmixer.emittern", "xmixer.emittersp", "xmixer.emittersn", "ifp", "ifn"]
    supplies = ["vss", "vdd"]
    order = [net for net in radio if net in nets]
    order += sorted(net for net in nets if net not in radio and net not in supplies)
    order += [net for net in supplies if net in nets]
    failed = route_all(layout, top, pins, order, keepouts, set(radio))
    for port, x, y, size, layer in labels:
        label(layout, top, port, x, y, size, layer)

    bounds = top.dbbox()
    top.shapes(layout.layer(*LAYERS["boundary"])).insert(bounds)
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUTPUT))
    print(f"{TOP}: {len(devices)} devices, {len(nets)} nets, {bounds.width():.1f} x {bounds.height():.1f} um")
    if failed:
        stop(f"unrouted nets: {', '.join(failed)}")


main()
