import math
import os
import sys

import pya

# The drawing primitives lie beside this script, which klayout runs from anywhere.
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from primitives import Drawing, LayoutError, micron, microns, read_subckt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPICE = os.path.join(ROOT, "spice/reference.spice")
GDS = "build/gds/celtam_reference.gds"
PICTURE = "doc/reference_layout.png"
TEXT = (30, 25)
PORTS = ["X", "GENERATOR", "DRIVE", "GATE", "BIAS", "DOWN", "ACTIVE", "VDD", "VSS"]
PROBED = ["single_node", "ratio_node", "ratio_emitter", "kick"]
# Wired beside its devices and off the bus, since the start-up's weak pull-up charges it: the bus tracks beside it
# gave it 36 fF.
LOCAL = "kick"
STACK = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}

# START-UP NETS
# Drawn from this table, not from the schematic, so that a fault patch plants the same slip in both.
STARTUP_NETS = {
    "xm12": {"drain": "startup_tail", "gate": "BIAS", "source": "startup_degeneration"},
    "xr12": {"top": "startup_degeneration", "bottom": "VSS"},
    "xm13": {"drain": "kick", "gate": "ratio_node", "source": "startup_tail"},
    "xm14": {"drain": "startup_mirror", "gate": "ratio_emitter", "source": "startup_tail"},
    "xm15": {"drain": "startup_mirror", "gate": "startup_mirror", "source": "VDD"},
    "xm16": {"drain": "kick", "gate": "startup_mirror", "source": "VDD"},
    "xm17": {"drain": "kick", "gate": "DOWN", "source": "VDD"},
    "xm18": {"drain": "VDD", "gate": "kick", "source": "single_node"},
}

# JUNCTION ARRAY
# Unit junctions in rows, single_node nearest the centre, a ring of shorted dummies around them. Seven rows make
# the array about as wide as the PMOS row.
JUNCTION_ROWS = 7
JUNCTION_PITCH = (6.7, 7.11)
# npn13G2 PCell, about its origin: base and collector bars on Metal1, emitter on Metal2
NPN_HALF = (3.35, 3.33, 3.78)
JOIN = (-0.925, -0.6)
# Each net leaves its cells on its own side, from the collector bar up or the base bar down, so that the two
# nodes' tracks lie over 5 um apart.
TRACK_ROWS = {"ratio_emitter": -2.3, "single_node": 3.0}

# RATIO RESISTORS
# Chains by instance prefix. R_A and R_1 share the centre of the middle row; the others alternate around them.
CHAINS = [("R_A", "xra"), ("R_1", "xr1_"), ("R_2", "xr2_"), ("R_2'", "xr3_"), ("R_3", "xr4_")]
CENTRE = ["R_A", "R_1"]
RESISTOR_ROWS = 3
RESISTOR_SPACE = 1.0
TRACK_PITCH = 0.6

# MOS ROWS
# PMOS row left to right: the start-up's and the power-down switch, then groups of equal units, each interleaved
# symmetrically with a dummy at each end; the amplifier's mirror last, above the amplifier.
UNIT_GROUPS = [["xm1", "xm2", "xm3", "xm4", "xm19", "xm22", "xm23"], ["xm10", "xm11"]]
PMOS_SINGLES = ["xm17", "xm16", "xm15", "xm27"]
# NMOS row left to right: start-up, threshold cell, amplifier. The amplifier pair in halves A B B A,
# and its degeneration in two segments each, A B B A. The start-up is shifted right so that the kick devices lie
# under the pull-ups' drains, which sit at the far end of the long xm17.
NMOS_ROW = ["xm12", "xr12", "xm14", "xm13", "xm18", "xm28", "xm20", "xm21", "xm24", "xm25", "xm26", "xm7", "xr7",
            ("xr8", 0), ("xr9", 0), ("xr9", 1), ("xr8", 1), ("xm8", 0), ("xm9", 0), ("xm9", 1), ("xm8", 1)]
PAIR_PARTS = 2

GATE_REACH = 0.9
DEVICE_GAP = 2.2
UNIT_GAP = 0.7  # pSD.b between the units
RING_WIDTH = 1.0
GAP = 2.5
WIRE = 0.3
PAD = 0.38
SPINE_PITCH = 0.9
JUMPERS = 16
JUMPER_PITCH = 0.8
RISER_SPACE = 0.75


def on_grid(value):
    return round(value / 0.005) * 0.005


def measure(kind, w, l, ng):
    """Active width and Metal1 strip centres of a MOS PCell, drawn in a scratch layout."""
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    cell = layout.create_cell(kind, "SG13_dev", {"w": micron(w), "l": micron(l), "ng": ng})
    if cell is None:
        raise LayoutError("PCell %s not found: is KLAYOUT_PATH the kit's libs.tech/klayout?" % kind)
    active = pya.Region(cell.begin_shapes_rec(layout.layer(1, 0))).bbox()
    metal1 = pya.Region(cell.begin_shapes_rec(layout.layer(8, 0))).merged()
    strips = sorted((p.bbox().left + p.bbox().right) / 2 * layout.dbu for p in metal1.each())
    return active.right * layout.dbu, strips


def middle_drain(strips):
    drains = strips[1::2]
    return drains[len(drains) // 2]


class Reference(Drawing):
    def __init__(self):
        super().__init__("celtam_reference")
        self.text_index = self.layout.layer(*TEXT)
        self.risers = []
        self.reach = 0.0
        self.emitter_bars = []
        self.local_pins = []

    # DRAWING
    def stack(self, x, y, bottom, top):
        """Vias from bottom up to top at one point, with pads on the layers above bottom."""
        first, last = STACK.index(bottom), STACK.index(top)
        for level in range(first, last):
            self.square(VIAS[STACK[level]], x, y, 0.095)
            self.square(STACK[level + 1], x, y, PAD / 2)

    def riser(self, net, x, y, layer, side):
        """A pin stacked up to Metal4, which runs to its net's bus track; side is 'below' or 'above' the bus.
        A pin of the local net only gets a Metal2 pad, for its own wiring."""
        if net == LOCAL:
            if layer == "Metal1":
                self.square("Via1", x, y, 0.095)
                self.square("Metal2", x, y, PAD / 2)
            self.local_pins.append((x, y, side))
            return
        if layer != "Metal4":
            self.stack(x, y, layer, "Metal4")
        self.risers.append((net, x, y, side))

    def text(self, net, layer, x, y):
        if net in PORTS:
            self.label(net, layer, x, y)
        else:
            self.top.shapes(self.text_index).insert(pya.DText(net, pya.DTrans(x, y)))

    # DEVICES
    def mos(self, kind, w, l, ng, x, y, nets, mirrored=False, rail=None, dummy=False, inner=False):
        """One MOS PCell with its active's lower left corner at x, y (upper left when mirrored): source bar
        outward, gate bar and drain bar inward, toward the bus. nets gives source, drain and gate; a source on
        rail joins the rail 1.1 um outward. An inner gate rises from the middle of its single finger, so that
        the gate bar stays within the device. Returns the width and the distance to the next device."""
        s = -1.0 if mirrored else 1.0
        cell = self.layout.create_cell(kind, "SG13_dev", {"w": micron(w), "l": micron(l), "ng": ng})
        if cell is None:
            raise LayoutError("PCell %s not found: is KLAYOUT_PATH the kit's libs.tech/klayout?" % kind)
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DCplxTrans(1, 0, mirrored, x, y)))
        dbu = self.layout.dbu

        def shapes(layer):
            region = pya.Region(cell.begin_shapes_rec(self.index[layer])).merged()
            return sorted((p.bbox().left * dbu, p.bbox().right * dbu) for p in region.each())

        active = pya.Region(cell.begin_shapes_rec(self.index["Activ"])).bbox()
        width, top = active.right * dbu, active.top * dbu
        strips = [(a + b) / 2 for a, b in shapes("Metal1")]
        gates = shapes("GatPoly")
        if len(strips) != ng + 1 or len(gates) != ng:
            raise LayoutError("%s PCell drew %d strips and %d gates for ng=%d" % (kind, len(strips), len(gates), ng))

        def box(layer, u1, v1, u2, v2):
            self.box(layer, x + u1, y + s * v1, x + u2, y + s * v2)

        def point(u, v):
            return x + u, y + s * v

        sources, drains = strips[0::2], strips[1::2]
        side = "above" if mirrored else "below"
        # SOURCE BAR
        for strip in (strips if dummy else sources):
            box("Metal1", strip - 0.08, -0.3, strip + 0.08, min(top, 0.3))
        left = sources[0] - 0.18 if rail else -0.6
        box("Metal1", left, -0.6, strips[-1] + 0.18 if dummy else sources[-1] + 0.18, -0.3)
        if rail:
            box("Metal1", sources[0] - 0.18, -1.3, sources[0] + 0.18, -0.3)
        else:
            self.riser(nets["source"], *point(-0.45, -0.45), "Metal1", side)
        # GATE BAR
        for a, b in gates:
            box("GatPoly", a, top - 0.02, b, top + 0.5)
            box("Cont", (a + b) / 2 - 0.08, top + 0.26, (a + b) / 2 + 0.08, top + 0.42)
        box("GatPoly", gates[0][0] - 0.1, top + 0.10, gates[-1][1] + 0.1, top + 0.50)
        if inner and (ng != 1 or l < 1.0):
            raise LayoutError("an inner gate needs one finger at least 1 um long")
        if dummy:
            reach = strips[-1] + 0.08 - width
        else:
            reach = gates[-1][1] + 0.1 - width if inner else GATE_REACH
        box("Metal1", gates[0][0] - 0.1, top + 0.21, width + reach, top + 0.47)
        self.reach = max(self.reach, top + 1.0)
        if dummy:
            # gate onto the last strip, which the source bar holds
            box("Metal1", strips[-1] - 0.08, top - 0.1, strips[-1] + 0.08, top + 0.47)
            return width, width + max(reach, 0.0)
        gate_u = (gates[0][0] + gates[0][1]) / 2 if inner else width + reach - 0.15
        self.riser(nets["gate"], *point(gate_u, top + 0.34), "Metal1", side)
        # DRAIN STRAPS
        row = top - 0.35 if top >= 0.8 else top / 2
        for strip in drains:
            if top < 0.8:
                box("Metal1", strip - 0.145, -0.02, strip + 0.145, top + 0.02)
            else:
                box("Metal1", strip - 0.145, row - 0.145, strip + 0.145, row + 0.145)
            box("Via1", strip - 0.095, row - 0.095, strip + 0.095, row + 0.095)
            box("Metal2", strip - 0.145, row - 0.145, strip + 0.145, top + 1.0)
        box("Metal2", drains[0] - 0.145, top + 0.7, drains[-1] + 0.145, top + 1.0)
        middle = drains[len(drains) // 2]
        self.riser(nets["drain"], *point(middle, top + 0.85), "Metal2", side)
        return width, width + max(reach, 0.0)

    def rppd(self, w, l, x, y, nets):
        """A vertical rppd with its body from y up; bottom pin on the rail below or a riser, top pin a riser."""
        self.pcell("rppd", {"w": micron(w), "l": micron(l)}, x, y)
        self.reach = max(self.reach, l + 0.43)
        if nets["bottom"] == "VSS":
            self.box("Metal1", x + 0.02, y - 1.3, x + w - 0.02, y - 0.13)
        else:
            self.riser(nets["bottom"], x + 0.3, y - 0.28, "Metal1", "below")
        self.riser(nets["top"], x + w - 0.3 if w >= 1.0 else x + w / 2, y + l + 0.28, "Metal1", "below")


# PLANS
def junction_plan(devices):
    """Grid of unit junctions: net per cell, dummies (None) on the edge ring and in spare cells."""
    units = {}
    for device in devices:
        if device["model"] != "npn13G2":
            continue
        c, b, e, s = device["nets"]
        if c != b or e != "VSS" or s != "VSS":
            raise LayoutError("%s is not a diode-connected unit on VSS" % device["name"])
        units.setdefault(c, []).append(device)
    if set(units) != {"single_node", "ratio_emitter"}:
        raise LayoutError("junction nets %s" % sorted(units))
    inner, outer = len(units["single_node"]), len(units["ratio_emitter"])
    rows = JUNCTION_ROWS
    columns = int(math.ceil((inner + outer) / rows))
    cx, cy = (columns - 1) / 2, (rows - 1) / 2
    # Nearest first, in pairs about the centre, so that any even count of single_node units is point symmetric.
    def order(place):
        dx, dy = place[0] - cx, place[1] - cy
        return (round(dx * dx + dy * dy, 6), abs(dx), abs(dy), dx * dy < 0, (dx, dy) < (0, 0))

    places = sorted(((i, j) for i in range(columns) for j in range(rows)), key=order)
    grid = [[None] * (rows + 2) for _ in range(columns + 2)]
    for k, (i, j) in enumerate(places):
        if k < inner:
            grid[i + 1][j + 1] = "single_node"
        elif k < inner + outer:
            grid[i + 1][j + 1] = "ratio_emitter"
    return grid, {net: len(group) for net, group in units.items()}


def chain_order(segments):
    """The segments of one series chain from its first terminal to its last, as (device, net in, net out)."""
    count = {}
    for device in segments:
        for net in device["nets"][:2]:
            count[net] = count.get(net, 0) + 1
    start = [d for d in segments if count[d["nets"][0]] == 1]
    if len(start) != 1:
        raise LayoutError("chain of %s is not one series string" % segments[0]["name"])
    order, net, left = [], start[0]["nets"][0], list(segments)
    while left:
        step = [d for d in left if net in d["nets"][:2]]
        if len(step) != 1:
            raise LayoutError("chain breaks at %s" % net)
        device = step[0]
        left.remove(device)
        out = device["nets"][1] if device["nets"][0] == net else device["nets"][0]
        order.append((device, net, out))
        net = out
    return order


def read_chains(devices):
    chains, size = {}, None
    for name, prefix in CHAINS:
        segments = [d for d in devices if d["name"].startswith(prefix) and d["name"][len(prefix):].isdigit()]
        if not segments:
            raise LayoutError("no segments of %s (%s*)" % (name, prefix))
        for d in segments:
            if d["model"] != "rppd":
                raise LayoutError("%s is not an rppd" % d["name"])
            this = (microns(d["params"]["w"]), microns(d["params"]["l"]))
            if size and abs(this[0] - size[0]) + abs(this[1] - size[1]) > 1e-9:
                raise LayoutError("%s is %s, not the segment %s" % (d["name"], this, size))
            size = this
        chains[name] = chain_order(segments)
    return chains, size


def interleave(counts, names):
    """Names in a sequence where each keeps its share all along."""
    total = sum(counts[n] for n in names)
    given = {n: 0 for n in names}
    sequence = []
    for t in range(total):
        best = max(names, key=lambda n: (counts[n] * (t + 1) / total - given[n], -names.index(n)))
        given[best] += 1
        sequence.append(best)
    return sequence


def resistor_plan(chains):
    """Grid rows of segment places: each chain's places in its series order, dummies at the row ends."""
    counts = {name: len(order) for name, order in chains.items()}
    total = sum(counts.values())
    per_row = int(math.ceil(total / RESISTOR_ROWS))
    middle = RESISTOR_ROWS // 2
    centre = interleave(counts, CENTRE)
    if len(centre) > per_row:
        raise LayoutError("R_A and R_1 do not fit in one row")
    start = 1 + (per_row - len(centre)) // 2
    places = {name: [] for name in counts}
    for k, name in enumerate(centre):
        places[name].append((middle, start + k))
    taken = {(middle, start + k) for k in range(len(centre))}
    snake = []
    for r in range(RESISTOR_ROWS):
        columns = range(1, per_row + 1) if r % 2 == 0 else range(per_row, 0, -1)
        snake += [(r, k) for k in columns if (r, k) not in taken]
    others = [name for name, _ in CHAINS if name not in CENTRE]
    for place, name in zip(snake, interleave(counts, others)):
        places[name].append(place)
    return places, per_row + 2


class Router:
    """Metal3 tracks in the channels between resistor rows, allotted by intervals."""

    def __init__(self):
        self.intervals = {}

    def add(self, channel, x1, x2, item):
        self.intervals.setdefault(channel, []).append((min(x1, x2), max(x1, x2), item))

    def assign(self):
        tracks = {}
        for channel, items in self.intervals.items():
            ends = []
            for x1, x2, item in sorted(items, key=lambda t: t[0]):
                for k, end in enumerate(ends):
                    if end < x1 - 1.0:
                        ends[k] = x2
                        break
                else:
                    k = len(ends)
                    ends.append(x2)
                tracks[(channel, item)] = k
            tracks[channel] = len(ends)
        return tracks


# BLOCKS
def draw_junctions(cell, grid, x0, y0):
    """Junction cells from x0, y0 (outer lower left); returns each net's track points and the array's box."""
    px, py = JUNCTION_PITCH
    columns, rows = len(grid), len(grid[0])
    tracks = {}
    for j in range(rows):
        oy = y0 + NPN_HALF[1] + j * py
        for i in range(columns):
            ox = x0 + NPN_HALF[0] + i * px
            net = grid[i][j]
            cell.pcell("npn13G2", {"Nx": 1}, ox, oy)
            # BASE AND COLLECTOR
            cell.box("Metal1", ox + JOIN[0], oy - 1.26, ox + JOIN[1], oy + 1.25)
            if net is None:
                cell.square("Via1", ox + on_grid(sum(JOIN) / 2), oy, 0.095)
                continue
            ty = oy + TRACK_ROWS[net]
            side = 1.0 if ty > oy else -1.0
            cell.box("Metal1", ox + 0.3, oy + side * 1.01, ox + 0.9, oy + side * 2.0)
            cell.square("Via1", ox + 0.6, oy + side * 1.75, 0.095)
            pad = oy + side * 1.75
            cell.box("Metal2", ox + 0.6 - PAD / 2, min(pad, ty) - PAD / 2, ox + 0.6 + PAD / 2, max(pad, ty) + PAD / 2)
            cell.square("Via2", ox + 0.6, ty, 0.095)
            tracks.setdefault((net, ty), []).append(ox + 0.6)
        # EMITTERS
        cell.emitter_bars.append((oy - 0.3, oy + 0.3))
    return tracks, (x0, y0, x0 + columns * px, y0 + rows * py)


def build():
    devices = read_subckt(SPICE, "celtam_reference")
    table = {d["name"]: d for d in devices}
    cell = Reference()

    def size(name):
        p = table[name]["params"]
        return microns(p["w"]), microns(p["l"]), int(p.get("ng", "1"))

    def nets(name):
        if name in STARTUP_NETS:
            return STARTUP_NETS[name]
        d = table[name]
        if d["model"] == "rppd":
            return {"top": d["nets"][0], "bottom": d["nets"][1]}
        drain, gate, source, _ = d["nets"]
        return {"drain": drain, "gate": gate, "source": source}

    # PLANS
    grid, _ = junction_plan(devices)
    chains, (seg_w, seg_l) = read_chains(devices)
    places, row_columns = resistor_plan(chains)

    # LEFT MARGIN
    # One Metal4 spine per net from the arrays up to the bus, outside the resistor detour columns; no two
    # junction nodes side by side.
    spine_nets = ["single_node", "X", "ratio_emitter", "GENERATOR", "threshold_node", "ratio_node"]
    ring_x = 0.0
    spines = {net: ring_x + RING_WIDTH + 1.5 + k * SPINE_PITCH for k, net in enumerate(spine_nets)}
    detour_left = max(spines.values()) + 1.5
    array_x = detour_left + JUMPERS * JUMPER_PITCH + 2.5

    # JUNCTIONS
    y = RING_WIDTH + GAP
    junction_tracks, junction_box = draw_junctions(cell, grid, array_x, y)
    for (net, ty), xs in junction_tracks.items():
        cell.box("Metal3", spines[net] - 0.19, ty - WIRE / 2, max(xs) + 0.19, ty + WIRE / 2)
        cell.square("Via3", spines[net], ty, 0.095)
    spine_low = {}
    for (net, ty) in junction_tracks:
        spine_low[net] = min(spine_low.get(net, 1e9), ty)

    # RATIO RESISTORS
    # Each chain's ends: a strap in the channel the two ends share, or out to an edge column and across.
    pitch = seg_w + RESISTOR_SPACE
    res_x = array_x + 1.0

    def place_x(r, k):
        return res_x + k * pitch + (pitch / 2 if r % 2 else 0.0) + seg_w / 2

    array_right = place_x(1, row_columns - 1) + seg_w / 2 + 1.0
    router = Router()
    pins = []  # (channel, x, item)
    detours = []  # (item, channel a, channel b, side)
    exits = []  # (item, channel, x, net)
    straps = 0
    for name, order in chains.items():
        best = None
        for first in ("bottom", "top"):
            plan, ins, detour_count = [], first, 0
            for j, (r, k) in enumerate(places[name]):
                if j:
                    pr, _ = places[name][j - 1]
                    out_channel = pr + (1 if plan[-1][1] == "top" else 0)
                    options = {"bottom": r, "top": r + 1}
                    ins = min(options, key=lambda s: abs(options[s] - out_channel))
                    detour_count += options[ins] != out_channel
                plan.append((ins, "top" if ins == "bottom" else "bottom"))
            if best is None or detour_count < best[1]:
                best = (plan, detour_count)
        plan = best[0]
        for j, ((r, k), (ins, outs)) in enumerate(zip(places[name], plan)):
            device, net_in, net_out = order[j]
            x = place_x(r, k)
            channel_in = r + (1 if ins == "top" else 0)
            if j == 0:
                item = (name, "in")
                exits.append((item, channel_in, x, net_in))
                pins.append((channel_in, x, item, r))
            if j == len(order) - 1:
                item = (name, "out")
                channel_out = r + (1 if outs == "top" else 0)
                exits.append((item, channel_out, x, net_out))
                pins.append((channel_out, x, item, r))
            else:
                r2, k2 = places[name][j + 1]
                x2 = place_x(r2, k2)
                channel_a = r + (1 if outs == "top" else 0)
                ins2 = plan[j + 1][0]
                channel_b = r2 + (1 if ins2 == "top" else 0)
                item = (name, j)
                straps += 1
                pins.append((channel_a, x, item, r))
                if channel_a == channel_b:
                    router.add(channel_a, x, x2, item)
                    pins.append((channel_b, x2, item, r2))
                else:
                    side = "left" if x + x2 < res_x + array_right else "right"
                    detours.append((item, channel_a, channel_b, side, x, x2))
                    pins.append((channel_b, x2, (name, j, "b"), r2))
    # DUMMY SEGMENTS
    used = {place for name in places for place in places[name]}
    dummies = [(r, k) for r in range(RESISTOR_ROWS) for k in range(row_columns) if (r, k) not in used]
    for r, k in dummies:
        x = place_x(r, k)
        for end, channel in (("bottom", r), ("top", r + 1)):
            item = ("dummy", r, k, end)
            exits.append((item, channel, x, "VSS"))
            pins.append((channel, x, item, r))

    # edge columns for the detours, allotted by the channels they span
    columns = {"left": [], "right": []}
    detour_x = {}
    for item, a, b, side, x, x2 in detours:
        low, high = min(a, b), max(a, b)
        used_columns = columns[side]
        for k, spans in enumerate(used_columns):
            if all(high < s[0] or low > s[1] for s in spans):
                spans.append((low, high))
                break
        else:
            k = len(used_columns)
            used_columns.append([(low, high)])
        cx = detour_left + 1.0 + k * TRACK_PITCH if side == "left" else array_right + 1.0 + k * TRACK_PITCH
        if side == "left" and cx > array_x - 1.0:
            raise LayoutError("too many detour columns on the left")
        detour_x[item] = cx
        router.add(a, x, cx, item)
        router.add(b, x2, cx, (item[0], item[1], "b"))
    for item, channel, x, net in exits:
        if net == "VSS":
            router.add(channel, x, ring_x + RING_WIDTH / 2, item)
        else:
            router.add(channel, x, spines[net], item)
    tracks = router.assign()

    # rows and channels bottom up
    channel_y, row_y = {}, {}
    y = junction_box[3] + GAP
    for r in range(RESISTOR_ROWS + 1):
        count = tracks.get(r, 0)
        channel_y[r] = y + 0.6
        y += 0.6 + count * TRACK_PITCH + 0.6
        if r < RESISTOR_ROWS:
            row_y[r] = y + 0.43
            y = row_y[r] + seg_l + 0.43
    resistor_top = y

    def track_y(channel, item):
        return channel_y[channel] + tracks[(channel, item)] * TRACK_PITCH

    for r in range(RESISTOR_ROWS):
        for k in range(row_columns):
            cell.pcell("rppd", {"w": micron(seg_w), "l": micron(seg_l)}, place_x(r, k) - seg_w / 2, row_y[r])
    # stubs from the end pads to the tracks
    for channel, x, item, r in pins:
        ty = track_y(channel, item)
        pad_y = row_y[r] - 0.28 if channel == r else row_y[r] + seg_l + 0.28
        cell.square("Via1", x, pad_y, 0.095)
        cell.box("Metal2", x - PAD / 2, min(pad_y, ty) - PAD / 2, x + PAD / 2, max(pad_y, ty) + PAD / 2)
        cell.square("Via2", x, ty, 0.095)
    # straps, detours and exits on Metal3
    for channel, items in router.intervals.items():
        for x1, x2, item in items:
            ty = track_y(channel, item)
            cell.box("Metal3", x1 - 0.19, ty - WIRE / 2, x2 + 0.19, ty + WIRE / 2)
    for item, a, b, side, x, x2 in detours:
        cx = detour_x[item]
        ya, yb = track_y(a, item), track_y(b, (item[0], item[1], "b"))
        cell.square("Via3", cx, ya, 0.095)
        cell.square("Via3", cx, yb, 0.095)
        cell.box("Metal4", cx - WIRE / 2, min(ya, yb) - 0.19, cx + WIRE / 2, max(ya, yb) + 0.19)
    for item, channel, x, net in exits:
        ty = track_y(channel, item)
        if net == "VSS":
            cell.stack(ring_x + RING_WIDTH / 2, ty, "Metal1", "Metal3")
        else:
            cell.square("Via3", spines[net], ty, 0.095)
            spine_low[net] = min(spine_low.get(net, 1e9), ty)

    # CAPACITOR
    # Right of the resistors, its bottom plate on a tab down to the emitter bar of the junctions' top row.
    cap_w, cap_l = microns(table["xc1"]["params"]["w"]), microns(table["xc1"]["params"]["l"])
    cap_x = array_right + 1.0 + max(1, len(columns["right"])) * TRACK_PITCH + GAP
    cap_y = junction_box[3] + GAP + 0.6
    cell.pcell("cmim", {"w": micron(cap_w), "l": micron(cap_l)}, cap_x, cap_y)
    bar = sum(max(cell.emitter_bars)) / 2
    cell.box("Metal5", cap_x, bar - 0.5, cap_x + 4.0, cap_y)
    for k in range(3):
        cell.stack(cap_x + 0.8 + 1.2 * k, bar, "Metal2", "Metal5")
    resistor_top = max(resistor_top, cap_y + cap_l + 0.6)

    # NMOS ROW
    # Above its VSS rail and tie strip; every pin but the rail sources rises to the bus.
    rail_y = resistor_top + GAP
    base = rail_y + 2.2
    cell.reach = 0.0
    # START-UP SHIFT
    # The tallest NMOS device on the local net carries its vertical; it goes under the middle of the PMOS drains.
    x, drains = array_x, []
    for name in PMOS_SINGLES:
        w, l, ng = size(name)
        width, strips = measure("pmos", w, l, ng)
        if nets(name)["drain"] == LOCAL:
            drains.append(x + middle_drain(strips))
        x += width + GATE_REACH + DEVICE_GAP
    local = [name for name in NMOS_ROW if isinstance(name, str) and name in STARTUP_NETS
             and table[name]["model"].endswith("nmos") and nets(name)["drain"] == LOCAL]
    shift = 0.0
    if drains and local:
        aim = max(local, key=lambda name: size(name)[0] / size(name)[2])
        x = array_x
        for name in NMOS_ROW[:NMOS_ROW.index(aim)]:
            if table[name]["model"] == "rppd":
                x += microns(table[name]["params"]["w"]) + DEVICE_GAP
            else:
                width, _ = measure("nmos", *size(name))
                x += width + GATE_REACH + DEVICE_GAP
        w, l, ng = size(aim)
        shift = max(0.0, on_grid(sum(drains) / len(drains) - x - middle_drain(measure("nmos", w, l, ng)[1])))
    x = array_x + shift
    nmos_left = array_x
    parts = {}
    for entry in NMOS_ROW:
        name, part = entry if isinstance(entry, tuple) else (entry, None)
        d = table[name]
        n = nets(name)
        if d["model"] == "rppd":
            w, l = microns(d["params"]["w"]), microns(d["params"]["l"])
            if part is None:
                cell.rppd(w, l, x, base, n)
            else:
                # two segments in series, joined at their tops through a bus track
                middle = "%s_middle" % name
                ends = [{"bottom": n["top"], "top": middle}, {"bottom": n["bottom"], "top": middle}][part]
                cell.rppd(w, l / PAIR_PARTS, x, base, ends)
            x += w + DEVICE_GAP
            continue
        w, l, ng = size(name)
        if part is not None:
            if ng % PAIR_PARTS:
                raise LayoutError("%s has %d fingers, not a multiple of %d" % (name, ng, PAIR_PARTS))
            w, ng = w / PAIR_PARTS, ng // PAIR_PARTS
        rail = "VSS" if n["source"] == "VSS" else None
        _, extent = cell.mos("nmos", w, l, ng, x, base, n, rail=rail)
        x += extent + DEVICE_GAP
    nmos_right = x
    nmos_top = base + cell.reach
    cell.pcell("ptap1", {"w": micron(nmos_right - nmos_left + 2.0), "l": micron(1.0)}, nmos_left - 1.0, rail_y)
    cell.box("Metal1", ring_x, rail_y + 0.03, nmos_right + 1.0, rail_y + 0.97)

    # BUS
    # Two halves, so that no riser from below crosses one from above: the NMOS row's and the arrays' nets low,
    # the PMOS row's high, and a Metal4 jumper in the left margin for each net in both.
    pmos_names = [n for group in UNIT_GROUPS for n in group] + PMOS_SINGLES
    above = {"VDD"}
    for name in pmos_names:
        above.update(nets(name).values())
    above.discard("VSS")
    above.discard(LOCAL)
    below = {net for net, _, _, _ in cell.risers} | set(spine_low) | {"single_node"}
    # The two junction nodes at opposite ends of each half, so that no track couples them.
    ends = ["single_node", "ratio_node"]
    lower = [ends[0]] + sorted(below - set(ends)) + [ends[1]]
    upper = [ends[1]] + sorted(above - set(ends)) + [ends[0]]
    rows_low = {net: nmos_top + 1.5 + k * TRACK_PITCH for k, net in enumerate(lower)}
    rows_high = {net: nmos_top + 1.5 + (len(lower) + 1 + k) * TRACK_PITCH for k, net in enumerate(upper)}
    bus_top = max(rows_high.values())
    missing = [net for net in PROBED if net not in rows_low and net not in rows_high and net != LOCAL]
    if missing:
        raise LayoutError("no track to label %s" % ", ".join(missing))
    jumpers = sorted(above & below)
    jumper_x = {net: detour_left + 1.0 + k * JUMPER_PITCH for k, net in enumerate(jumpers)}
    if jumpers and max(jumper_x.values()) > array_x - 1.5:
        raise LayoutError("%d jumpers do not fit in the left margin" % len(jumpers))

    # PMOS ROW
    # Mirrored: sources up to the VDD rail, gates and drains down to the bus.
    unit_top = 0.0
    for group in UNIT_GROUPS:
        for name in group:
            w, l, ng = size(name)
            unit_top = max(unit_top, w / ng)
    for name in PMOS_SINGLES:
        w, l, ng = size(name)
        unit_top = max(unit_top, max(w / ng, 0.3))
    pbase = bus_top + 1.5 + unit_top + 1.2
    cell.reach = 0.0
    x = array_x
    pmos_left = x
    # start-up first, above the NMOS start-up
    for name in PMOS_SINGLES:
        w, l, ng = size(name)
        _, extent = cell.mos("pmos", w, l, ng, x, pbase, nets(name), mirrored=True, rail="VDD")
        x += extent + DEVICE_GAP
    for group in UNIT_GROUPS:
        unit = None
        counts = {}
        for name in group:
            w, l, ng = size(name)
            this = (round(w / ng, 6), round(l, 6))
            if unit and this != unit:
                raise LayoutError("%s units %s differ from %s" % (name, this, unit))
            unit = this
            counts[name] = ng
        half = {n: c // 2 for n, c in counts.items()}
        middle = [n for n, c in counts.items() if c % 2]
        side = interleave(half, [n for n in group if half[n]]) if any(half.values()) else []
        sequence = [None] + side + middle + side[::-1] + [None]
        for name in sequence:
            n = {"source": "VDD", "drain": "VDD", "gate": "VDD"} if name is None else nets(name)
            _, extent = cell.mos("pmos", unit[0], unit[1], 1, x, pbase, n, mirrored=True, rail="VDD",
                                 dummy=name is None, inner=name is not None)
            x += extent + UNIT_GAP
        x += DEVICE_GAP
    pmos_right = x
    # VDD rail and well tie
    vdd_y = pbase + 1.2
    cell.pcell("ntap1", {"w": micron(pmos_right - pmos_left + 1.0), "l": micron(1.0)}, pmos_left - 1.0, vdd_y)
    cell.box("Metal1", pmos_left - 1.0, vdd_y + 0.03, pmos_right, vdd_y + 0.97)
    cell.box("NWell", pmos_left - 1.5, pbase - unit_top - 1.3, pmos_right + 0.5, vdd_y + 1.5)
    cell.label("VDD", "Metal1", pmos_left, vdd_y + 0.5)
    # VDD down to its bus track beside the row
    cell.riser("VDD", pmos_left - 0.6, vdd_y + 0.5, "Metal1", "above")

    # CAPACITOR TOP PLATE
    # TopMetal1 out to an island clear of the NMOS row's risers, which rises to single_node.
    iy = cap_y + cap_l / 2
    below = [x for _, x, _, side in cell.risers if side == "below"]
    island = cap_x + cap_w + 3.0
    while any(abs(island - 0.5 - x) < RISER_SPACE for x in below):
        island += 0.1
    island = on_grid(island)
    cell.box("TopMetal1", cap_x + cap_w - 1.0, iy - 1.0, island + 1.0, iy + 1.0)
    cell.box("Metal5", island - 1.0, iy - 1.0, island + 1.0, iy + 1.0)
    cell.square("TopVia1", island + 0.3, iy, 0.21)
    cell.square("Via4", island - 0.5, iy, 0.095)
    cell.square("Metal4", island - 0.5, iy, PAD / 2)
    cell.risers.append(("single_node", island - 0.5, iy, "below"))

    # RING
    right = max(island + 3.0, pmos_right + 2.0, junction_box[2] + GAP)
    top = vdd_y + 1.0 + GAP
    cell.ring(ring_x, 0.0, right, top)
    # emitter bars onto the ring at both ends
    for y1, y2 in cell.emitter_bars:
        cell.box("Metal2", ring_x + 0.1, y1, right - 0.1, y2)
        for x in (ring_x + RING_WIDTH / 2, right - RING_WIDTH / 2):
            cell.square("Via1", x, (y1 + y2) / 2, 0.095)
    cell.label("VSS", "Metal1", ring_x + RING_WIDTH / 2, RING_WIDTH / 2)

    # SPINES
    for net, sx in spines.items():
        if net in spine_low:
            cell.risers.append((net, sx, spine_low[net], "below"))

    # BUS TRACKS
    low = [(net, x, y, side) for net, x, y, side in cell.risers if side == "below"]
    high = [(net, x, y, side) for net, x, y, side in cell.risers if side == "above"]
    for net in jumpers:
        low.append((net, jumper_x[net], rows_high[net], "below"))
        high.append((net, jumper_x[net], rows_low[net], "above"))
    cell.bus(low, rows_low)
    cell.bus(high, rows_high)
    draw_local(cell, rows_low, rows_high)
    return cell


def draw_local(cell, rows_low, rows_high):
    """The local net: a Metal2 track just above its NMOS pins, from it one Metal5 vertical across the bus, which
    it crosses at right angles, and a Metal5 track just below its PMOS pins, which rise to it on Metal2."""
    nmos = [(x, y) for x, y, side in cell.local_pins if side == "below"]
    pmos = [(x, y) for x, y, side in cell.local_pins if side == "above"]
    if not nmos or not pmos:
        raise LayoutError("%s has no pins in both rows" % LOCAL)
    low = max(y for _, y in nmos) + 1.0
    high = min(y for _, y in pmos) - 1.0
    column = max(nmos, key=lambda p: (p[1], p[0]))[0]
    # no bus riser beside the vertical
    for net, x, y, side in cell.risers:
        ty = rows_low[net] if side == "below" else rows_high[net]
        if abs(x - column) < 1.2 and min(y, ty) < high and max(y, ty) > low:
            raise LayoutError("riser of %s at %.2f beside the %s vertical at %.2f" % (net, x, LOCAL, column))
    for pins, track in ((nmos, low), (pmos, high)):
        for x, y in pins:
            cell.box("Metal2", x - WIRE / 2, min(y, track) - WIRE / 2, x + WIRE / 2, max(y, track) + WIRE / 2)
    xs = [x for x, _ in nmos] + [column]
    cell.box("Metal2", min(xs) - WIRE / 2, low - WIRE / 2, max(xs) + WIRE / 2, low + WIRE / 2)
    xs = [x for x, _ in pmos] + [column]
    cell.box("Metal5", min(xs) - WIRE / 2, high - WIRE / 2, max(xs) + WIRE / 2, high + WIRE / 2)
    for x, _ in pmos:
        cell.stack(x, high, "Metal2", "Metal5")
    cell.stack(column, low, "Metal2", "Metal5")
    cell.box("Metal5", column - WIRE / 2, low - WIRE / 2, column + WIRE / 2, high + WIRE / 2)
    # label on the stack's Metal3 pad, as the bus nets are labelled on Metal3
    cell.text(LOCAL, "Metal3", column, low)


def bus(self, risers, rows):
    """Each riser runs on Metal4 to its net's track; tracks span their risers."""
    points = {}
    for net, x, y, side in risers:
        if net == "VSS":
            raise LayoutError("VSS pin on the bus at %.2f, %.2f" % (x, y))
        ty = rows[net]
        self.box("Metal4", x - WIRE / 2, min(y, ty) - 0.19, x + WIRE / 2, max(y, ty) + 0.19)
        self.square("Via3", x, ty, 0.095)
        points.setdefault(net, []).append(x)
    spans = [(x, min(y, rows[net]), max(y, rows[net]), net) for net, x, y, _ in risers]
    spans.sort()
    for k, (x, y1, y2, net) in enumerate(spans):
        for x2, z1, z2, net2 in spans[k + 1:]:
            if x2 - x >= RISER_SPACE:
                break
            if net2 != net and not (z2 + 0.4 < y1 or z1 - 0.4 > y2):
                raise LayoutError("risers of %s at %.2f and %s at %.2f collide" % (net, x, net2, x2))
    for net, ty in rows.items():
        if net not in points:
            continue
        # at least 1 um long, for M3.d
        x1 = min(points[net]) - 0.19
        x2 = max(max(points[net]) + 0.19, x1 + 1.0)
        self.box("Metal3", x1, ty - WIRE / 2, x2, ty + WIRE / 2)
        self.text(net, "Metal3", min(points[net]), ty)


def ring(self, x1, y1, x2, y2):
    """Substrate ties around the cell, joined on Metal1 at the corners."""
    width = RING_WIDTH
    for y in (y1, y2 - width):
        self.pcell("ptap1", {"w": micron(x2 - x1), "l": micron(width)}, x1, y)
    for x in (x1, x2 - width):
        self.pcell("ptap1", {"w": micron(width), "l": micron(y2 - y1 - 2 * width - 1.0)}, x, y1 + width + 0.5)
        self.box("Metal1", x + 0.08, y1 + 0.5, x + width - 0.08, y2 - 0.5)


Reference.bus = bus
Reference.ring = ring


def main():
    cell = build()
    box = cell.top.dbbox()
    cell.save(GDS, PICTURE, (720, int(round(720 * box.height() / box.width()))))


main()
