import os
import sys

import pya

# The drawing primitives lie beside this script, which klayout runs from anywhere.
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from primitives import Drawing, LayoutError, micron  # noqa: E402

# DEVICE SIZES
# Totals as in spice/quad.spice and spice/load.spice; parts are drawn side by side and LVS merges them.
SIZES = {
    "quad": {"w": 10.0, "l": 0.25, "ng": 4, "parts": 2},
    "follower": {"w": 80.0, "l": 0.13, "ng": 16, "parts": 1},
    "bleed": {"w": 72.0, "l": 0.5, "ng": 18, "parts": 1},
    "bleed_resistor": {"w": 18.0, "l": 3.5},
    "sink": {"w": 4.0, "l": 0.5, "ng": 1, "parts": 2},
    "sink_resistor": {"w": 1.0, "l": 3.5},
    # each 96u gate resistor in two 48u segments in series, which LVS merges
    "gate_resistor": {"w": 0.5, "l": 48.0, "segments": 2},
    "coupling": {"w": 26.0, "l": 26.0},
}

GDS = "build/gds/celtam_core.gds"
PICTURE = "doc/core_layout.png"
TEXT = (30, 25)
STACK = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}
PORTS = ["GXP", "GXN", "GYP", "GYN", "A", "B", "NB", "OUTP", "OUTN", "VDD", "VSS"]

# PLACEMENT
# Quad parts left to right: dummy, M1 M2 M3 M4 | M4 M3 M2 M1, dummy. Each device is centred, and A (M1, M3)
# and B (M2, M4) alternate, so both nodes span the row alike.
QUAD_SLOTS = [None, "m1", "m2", "m3", "m4", "m4", "m3", "m2", "m1", None]
QUAD_NETS = {
    "m1": {"gate": "GXP", "source": "A", "drain": "drain1"},
    "m2": {"gate": "GXN", "source": "B", "drain": "drain2"},
    "m3": {"gate": "GXN", "source": "A", "drain": "drain3"},
    "m4": {"gate": "GXP", "source": "B", "drain": "drain4"},
}
# Sink units A B B A under the middle quad slots.
SINK_SLOTS = [(3, "A"), (4, "B"), (5, "B"), (6, "A")]
SINK_OFFSET = 1.45
# Columns of follower, bleed sink and bleed resistor, outer to inner: A-side drains left, mirrored right.
COLUMNS = [
    {"drain": "drain1", "gate": "GYP", "side": -1, "rank": 1},
    {"drain": "drain3", "gate": "GYN", "side": -1, "rank": 0},
    {"drain": "drain4", "gate": "GYN", "side": 1, "rank": 0},
    {"drain": "drain2", "gate": "GYP", "side": 1, "rank": 1},
]
# Metal3 tracks above the devices, bottom up; A and B run on their own tracks under the quad.
TRACKS = ["VSS", "GYN", "GYP", "GXN", "GXP", "drain3", "drain4", "drain1", "drain2"]

GATE_REACH = 0.9
GAP = 2.0
RING_WIDTH = 1.0
RESISTOR_Y = 2.5
TRACK_PITCH = 1.2
# cross drive band under the core: coupling capacitors at the ends, gate resistors between them
BAND = 31.0
SEGMENT_PITCH = 2.0
# NB rail cut at the gaps beside the quad, so that the sink gates in between can take gate_a and gate_b
RAIL_CUT = 16.0
DESCENT_Y = 9.0
WIRE = 0.3
PAD = 0.38


def device_width(size):
    ng = max(1, size["ng"] // size["parts"])
    return ng * (size["l"] + 0.38) + 0.3


class Core(Drawing):
    def __init__(self):
        super().__init__("celtam_core")
        self.text_index = self.layout.layer(*TEXT)
        self.risers = []
        self.nodes = {"A": [], "B": []}
        self.sink_gates = {}

    # DRAWING
    def stack(self, x, y, bottom, top):
        """Vias from bottom up to top at one point, with pads on the layers between."""
        first, last = STACK.index(bottom), STACK.index(top)
        for level in range(first, last):
            self.square(VIAS[STACK[level]], x, y, 0.095)
            if level > first:
                self.square(STACK[level], x, y, PAD / 2)
        if top != "Metal4":
            self.square(top, x, y, PAD / 2)

    def riser(self, net, x, y, layer):
        """A pin stacked up to Metal4, which rises to the net's track."""
        self.stack(x, y, layer, "Metal4")
        self.risers.append((net, x, y))

    # DEVICES
    def mos(self, x, y, size, flip=False, dummy=False):
        """One nmos part: source bar below, gate bar and drain bar above. x, y is the active area's outer
        lower corner (left, or right when flipped)."""
        w, ng = size["w"] / size["parts"], max(1, size["ng"] // size["parts"])
        side = -1.0 if flip else 1.0
        finger = w / ng
        strips, gates, width = self.fingers("nmos", size, ng, x, y, flip, device_width(size))

        def gx(local):
            return x + side * local

        sources, drains = strips[0::2], strips[1::2]
        # SOURCE BAR
        for strip in (strips if dummy else sources):
            self.box("Metal1", gx(strip - 0.08), y - 0.3, gx(strip + 0.08), y)
        self.box("Metal1", gx(sources[0] - 0.18), y - 0.6, gx(width + GATE_REACH if dummy else strips[-1] + 0.18), y - 0.3)
        # GATE BAR
        self.box("GatPoly", gx(gates[0][0] - 0.1), y + finger + 0.10, gx(gates[-1][1] + 0.1), y + finger + 0.50)
        for left, right in gates:
            centre = (left + right) / 2
            self.box("Cont", gx(centre - 0.08), y + finger + 0.26, gx(centre + 0.08), y + finger + 0.42)
        self.box("Metal1", gx(gates[0][0] - 0.1), y + finger + 0.21, gx(width + GATE_REACH), y + finger + 0.47)
        if dummy:
            self.box("Metal1", gx(width + GATE_REACH - 0.28), y - 0.6, gx(width + GATE_REACH), y + finger + 0.47)
            return {"source": (gx(sources[0]), y - 0.45)}
        # DRAIN STRAPS
        # One via row at the top keeps the Metal2 straps short and off the source strips.
        row = finger - 0.35
        for strip in drains:
            self.square("Metal1", gx(strip), y + row, 0.145)
            self.square("Via1", gx(strip), y + row, 0.095)
            self.box("Metal2", gx(strip - 0.145), y + row - 0.145, gx(strip + 0.145), y + finger + 1.0)
        self.box("Metal2", gx(drains[0] - 0.145), y + finger + 0.7, gx(drains[-1] + 0.145), y + finger + 1.0)
        return {
            "source": (gx(sources[0]), y - 0.45),
            "drain": (gx(drains[0]), y + finger + 0.85),
            "gate": (gx(width + GATE_REACH - 0.15), y + finger + 0.34),
            "width": width,
        }

    def rppd(self, x, y, size):
        """An rppd centred on x with its body from y up, its lower end tied down to the ring."""
        w, l = size["w"], size["l"]
        self.pcell("rppd", {"w": micron(w), "l": micron(l)}, x - w / 2, y)
        self.box("Metal1", x - w / 2, RING_WIDTH / 2, x + w / 2, y - 0.13)
        return (y + l + 0.13, y + l + 0.43)

    def segment(self, x, y):
        """A gate resistor segment lying along x from x to x + l, its upper edge at y; returns its two end pads."""
        size = SIZES["gate_resistor"]
        cell = self.layout.create_cell("rppd", "SG13_dev", {"w": micron(size["w"]), "l": micron(size["l"])})
        if cell is None:
            raise LayoutError("PCell rppd not found")
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DCplxTrans(1, 270, False, x, y)))
        middle = y - size["w"] / 2
        return (x - 0.9, middle), (x + size["l"] + 0.9, middle)

    def end_pad(self, x, y, inward):
        """Metal1 from a resistor contact out to a via point at x, y."""
        self.box("Metal1", x - 0.4 * inward, y - 0.23, x + 0.8 * inward, y + 0.23)

    def via_row(self, via, x1, x2, y):
        count = max(1, int((x2 - x1 - 0.2) / 0.6) + 1)
        start = (x1 + x2) / 2 - (count - 1) * 0.3
        for k in range(count):
            self.square(via, start + 0.6 * k, y, 0.095)

    # BLOCKS
    def column(self, spec, x0, bleed_y, follower_y):
        bleed, follower = SIZES["bleed"], SIZES["follower"]
        flip = spec["side"] > 0
        inward = -spec["side"]
        top = self.rppd(x0, RESISTOR_Y, SIZES["bleed_resistor"])
        bleed_width, follower_width = device_width(bleed), device_width(follower)
        self.mos(x0 - inward * bleed_width / 2, bleed_y, bleed, flip)
        # bleed source bar onto the resistor's upper end
        self.box("Metal1", x0 - bleed_width / 2 + 0.07, top[0], x0 + bleed_width / 2 - 0.07, bleed_y - 0.3)
        pins = self.mos(x0 - inward * follower_width / 2, follower_y, follower, flip)
        # DRAIN NODE
        # bleed drain bar on Metal2 under the follower's source bar on Metal1
        finger = bleed["w"] / bleed["ng"]
        self.box("Metal2", x0 - bleed_width / 2 + 0.07, bleed_y + finger + 0.7, x0 + bleed_width / 2 - 0.07, follower_y - 0.3)
        self.via_row("Via1", x0 - follower_width / 2 + 0.1, x0 + follower_width / 2 - 0.1, follower_y - 0.45)
        drain_x = follower_width / 2 + GATE_REACH + 1.0
        if drain_x + PAD / 2 > bleed_width / 2 - 0.07:
            raise LayoutError("drain riser off the drain bar")
        self.riser(spec["drain"], x0 + inward * drain_x, (bleed_y + finger + 0.7 + follower_y - 0.3) / 2, "Metal2")
        self.riser(spec["gate"], *pins["gate"], "Metal1")

    def quad(self, y, pitch):
        size = SIZES["quad"]
        left = -pitch * len(QUAD_SLOTS) / 2
        for slot, name in enumerate(QUAD_SLOTS):
            x = left + pitch * slot
            if name is None:
                self.riser("VSS", *self.mos(x, y, size, dummy=True)["source"], "Metal1")
                continue
            pins = self.mos(x, y, size)
            nets = QUAD_NETS[name]
            self.square("Via1", *pins["source"], 0.095)
            self.nodes[nets["source"]].append(pins["source"])
            self.riser(nets["drain"], *pins["drain"], "Metal2")
            self.riser(nets["gate"], *pins["gate"], "Metal1")

    def load(self, y, gate_y, pitch):
        """Sink units A B B A under the middle quad slots, their two resistors below."""
        size = SIZES["sink"]
        left = -pitch * len(QUAD_SLOTS) / 2
        sources = {"A": [], "B": []}
        for slot, net in SINK_SLOTS:
            x = left + pitch * slot + SINK_OFFSET - (size["l"] + 0.38 + 0.15)
            pins = self.mos(x, y, size)
            if abs(pins["gate"][1] - gate_y) > 1e-6:
                raise LayoutError("sink gate bar off the NB rail")
            self.nodes[net].append(pins["drain"])
            sources[net].append(pins["source"])
            self.sink_gates.setdefault("gate_" + net.lower(), []).append(pins["gate"])
        # SINK SOURCES
        # A on a low Metal2 bar down to the right resistor, B on a higher one and Metal1 across A to the left
        resistor = SIZES["sink_resistor"]
        top_a = self.rppd(1.5, RESISTOR_Y, resistor)
        top_b = self.rppd(-1.0, RESISTOR_Y, resistor)
        bars = {"A": y - 1.7, "B": y - 1.1}
        for net, bar in bars.items():
            for sx, sy in sources[net]:
                self.square("Via1", sx, sy, 0.095)
                self.box("Metal2", sx - 0.145, bar - 0.15, sx + 0.145, sy + 0.19)
            xs = [s[0] for s in sources[net]]
            self.box("Metal2", min(xs) - 0.145, bar - 0.15, max(xs) + 0.145, bar + 0.15)
        middle = (top_a[0] + top_a[1]) / 2
        self.box("Metal2", 1.5 - 0.19, middle - 0.19, 1.5 + 0.19, bars["A"] + 0.15)
        self.square("Via1", 1.5, middle, 0.095)
        self.box("Metal2", -1.0 - 0.19, bars["B"] - 0.19, -1.0 + 0.19, bars["B"] + 0.15)
        self.square("Via1", -1.0, bars["B"], 0.095)
        self.box("Metal1", -1.0 - 0.15, top_b[0], -1.0 + 0.15, bars["B"] + 0.19)

    def node_tracks(self, quad_y):
        """A and B on Metal3 just under the quad: A level with the quad's source bars, B below it."""
        rows = {"A": quad_y - 0.45, "B": quad_y - 1.35}
        for net, ty in rows.items():
            for x, y in self.nodes[net]:
                if abs(y - (quad_y - 0.45)) < 1e-6:
                    # quad source: Metal2 from its source bar down to the track
                    self.box("Metal2", x - PAD / 2, ty - PAD / 2, x + PAD / 2, y + PAD / 2)
                else:
                    # sink drain strap: up or down to the track on Metal2
                    self.box("Metal2", x - 0.145, min(y, ty) - 0.15, x + 0.145, max(y, ty) + 0.15)
                self.square("Via2", x, ty, 0.095)
            xs = [x for x, _ in self.nodes[net]]
            self.box("Metal3", min(xs) - 0.19, ty - WIRE / 2, max(xs) + 0.19, ty + WIRE / 2)
            self.label(net, "Metal3", min(xs), ty)

    def ring(self, half, height, bottom):
        """Substrate ties around the core and across it above the band, joined on Metal1 at the corners."""
        width = RING_WIDTH
        for y in (bottom, 0, height - width):
            self.pcell("ptap1", {"w": micron(2 * half), "l": micron(width)}, -half, y)
        for x in (-half, half - width):
            for y1, y2 in ((bottom + width + 0.5, -0.5), (width + 0.5, height - width - 0.5)):
                self.pcell("ptap1", {"w": micron(width), "l": micron(y2 - y1)}, x, y1)
            self.box("Metal1", x + 0.08, bottom + 0.5, x + width - 0.08, height - 0.5)

    def cross_drive(self, half, bottom, gate_y):
        """The band under the core: a coupling capacitor at each end, bottom plate on the opposite output, top
        plate on a sink gate, and the two gate resistors to NB in two segments each between them."""
        coupling = SIZES["coupling"]
        size = SIZES["gate_resistor"]
        # SEGMENTS
        # rows bottom up: gate_a, NB | NB, gate_b, joined in pairs at the right end
        x0 = -size["l"] / 2
        rows = [bottom + RING_WIDTH + GAP + 2.0 + k * SEGMENT_PITCH for k in range(4)]
        ends = [self.segment(x0, y) for y in rows]
        for k in (0, 2):
            self.end_pad(ends[k][1][0], ends[k][1][1], -1)
            self.end_pad(ends[k + 1][1][0], ends[k + 1][1][1], -1)
            self.box("Metal1", ends[k][1][0] - 0.4, ends[k][1][1] - 0.23, ends[k][1][0] + 0.1, ends[k + 1][1][1] + 0.23)
        for k in range(4):
            self.end_pad(ends[k][0][0], ends[k][0][1], 1)
        via_x = ends[0][0][0]
        gate_a_y, gate_b_y = ends[0][0][1], ends[3][0][1]
        nb_y = (ends[1][0][1] + ends[2][0][1]) / 2
        self.box("Metal1", via_x - 0.4, ends[1][0][1] - 0.23, via_x + 0.8, ends[2][0][1] + 0.23)
        self.stack(via_x, gate_a_y, "Metal1", "Metal4")
        self.stack(via_x, nb_y, "Metal1", "Metal5")
        self.stack(via_x, gate_b_y, "Metal1", "Metal3")

        # CAPACITORS
        # The top plate leaves on TopMetal1 to an island beside the plate, which drops to the gate wire.
        cap_y = bottom + RING_WIDTH + GAP + 0.6
        islands = {}
        for net, side, output, wire_y in (("gate_a", -1, "OUTN", gate_a_y), ("gate_b", 1, "OUTP", gate_b_y)):
            outer = side * (half - RING_WIDTH - GAP - 0.6)
            cap_x = outer if side < 0 else outer - coupling["w"]
            self.pcell("cmim", {"w": micron(coupling["w"]), "l": micron(coupling["l"])}, cap_x, cap_y)
            inner = cap_x + coupling["w"] if side < 0 else cap_x
            island = inner - side * 2.9
            self.box("TopMetal1", inner + side * 0.4, wire_y - 1.0, island - side * 1.0, wire_y + 1.0)
            self.box("Metal5", island - 1.0, wire_y - 1.0, island + 1.0, wire_y + 1.0)
            self.square("TopVia1", island - side * 0.3, wire_y, 0.21)
            self.square("Via4", island + side * 0.5, wire_y, 0.095)
            self.square("Metal4", island + side * 0.5, wire_y, PAD / 2)
            islands[net] = island + side * 0.5
            self.label(output, "Metal5", cap_x + coupling["w"] / 2, cap_y + coupling["l"] / 2)
        self.square("Via3", islands["gate_b"], gate_b_y, 0.095)
        self.square("Metal3", islands["gate_b"], gate_b_y, PAD / 2)

        # GATE WIRES
        # gate_a on Metal4 and gate_b on Metal3 along the band, each sink gate dropping to its wire on Metal4
        self.box("Metal4", islands["gate_a"] - 0.19, gate_a_y - WIRE / 2,
                 max(x for x, _ in self.sink_gates["gate_a"]) + WIRE / 2, gate_a_y + WIRE / 2)
        self.box("Metal3", via_x - 0.19, gate_b_y - WIRE / 2, islands["gate_b"] + 0.19, gate_b_y + WIRE / 2)
        for net, wire_y in (("gate_a", gate_a_y), ("gate_b", gate_b_y)):
            for x, y in self.sink_gates[net]:
                self.square("Via1", x, y, 0.095)
                self.box("Metal2", x - 0.145, DESCENT_Y - 0.19, x + 0.145, y + 0.19)
                self.square("Via2", x, DESCENT_Y, 0.095)
                self.square("Metal3", x, DESCENT_Y, PAD / 2)
                self.square("Via3", x, DESCENT_Y, 0.095)
                self.box("Metal4", x - WIRE / 2, wire_y - 0.19, x + WIRE / 2, DESCENT_Y + 0.19)
                if net == "gate_b":
                    self.square("Via3", x, wire_y, 0.095)
                    self.square("Metal3", x, wire_y, PAD / 2)

        # NB
        # The rail is cut beside the quad; its halves join on Metal5 above the sinks, and NB drops to the resistors.
        for x in (-RAIL_CUT, RAIL_CUT):
            self.stack(x, gate_y, "Metal1", "Metal5")
        self.box("Metal5", -RAIL_CUT - 0.19, gate_y - 0.19, RAIL_CUT + 0.19, gate_y + 0.19)
        self.box("Metal5", -RAIL_CUT - 0.19, nb_y - 0.19, -RAIL_CUT + 0.19, gate_y + 0.19)
        self.box("Metal5", via_x - 0.19, nb_y - 0.19, -RAIL_CUT + 0.19, nb_y + 0.19)

    def tracks(self, bottom, half):
        """Each riser climbs on Metal4 to its net's Metal3 track above the devices."""
        rows = {net: bottom + TRACK_PITCH * k for k, net in enumerate(TRACKS)}
        points = {}
        for net, x, y in self.risers:
            if net not in rows:
                raise LayoutError("no track for net %s" % net)
            self.box("Metal4", x - WIRE / 2, y - 0.19, x + WIRE / 2, rows[net] + 0.19)
            self.square("Via3", x, rows[net], 0.095)
            points.setdefault(net, []).append(x)
        xs = sorted(x for _, x, _ in self.risers)
        for a, b in zip(xs, xs[1:]):
            if b - a < WIRE + 0.21:
                raise LayoutError("Metal4 risers at %.2f and %.2f too close" % (a, b))
        for net, ty in rows.items():
            if net not in points:
                raise LayoutError("track %s has no riser" % net)
            x1, x2 = min(points[net]) - 0.19, max(points[net]) + 0.19
            if net == "VSS":
                # VSS track down onto the ring at both ends
                x1, x2 = -half + 0.3, half - 0.3
                for x in (-half + 0.5, half - 0.5):
                    self.stack(x, ty, "Metal1", "Metal3")
            self.box("Metal3", x1, ty - WIRE / 2, x2, ty + WIRE / 2)
            if net in PORTS:
                self.label(net, "Metal3", min(points[net]), ty)
            else:
                self.top.shapes(self.text_index).insert(pya.DText(net, pya.DTrans(min(points[net]), ty)))
        return rows


def build():
    core = Core()
    bleed, follower, sink = SIZES["bleed"], SIZES["follower"], SIZES["sink"]
    bleed_finger = bleed["w"] / bleed["ng"]
    follower_finger = follower["w"] / follower["ng"]
    sink_finger = sink["w"] / sink["parts"] / sink["ng"]

    # FLOOR PLAN
    bleed_y = RESISTOR_Y + SIZES["bleed_resistor"]["l"] + 1.43
    follower_y = bleed_y + bleed_finger + 1.45
    gate_y = bleed_y + bleed_finger + 0.34
    vdd_y = follower_y + follower_finger + 1.0
    pitch = device_width(SIZES["quad"]) + GATE_REACH + 0.54
    column_half = max(SIZES["bleed_resistor"]["w"] / 2 + 0.2, device_width(bleed) / 2 + GATE_REACH)
    inner = pitch * len(QUAD_SLOTS) / 2 + GAP + column_half
    half = inner + 3 * column_half + GAP + GAP + RING_WIDTH

    # DEVICES
    for spec in COLUMNS:
        core.column(spec, spec["side"] * (inner + spec["rank"] * (2 * column_half + GAP)), bleed_y, follower_y)
    core.quad(follower_y, pitch)
    core.load(bleed_y + bleed_finger - sink_finger, gate_y, pitch)

    # RAILS
    rail = half - RING_WIDTH - GAP
    core.box("Metal1", -rail, gate_y - 0.13, -RAIL_CUT + 0.19, gate_y + 0.13)
    core.box("Metal1", RAIL_CUT - 0.19, gate_y - 0.13, rail, gate_y + 0.13)
    core.label("NB", "Metal1", -rail + 0.5, gate_y)
    core.box("Metal2", -rail, vdd_y, rail, vdd_y + 1.0)
    core.label("VDD", "Metal2", 0.0, vdd_y + 0.5)

    # WIRING
    core.node_tracks(follower_y)
    rows = core.tracks(vdd_y + 1.8, half)
    height = max(rows.values()) + 1.5
    core.cross_drive(half, -BAND, gate_y)
    core.ring(half, height, -BAND)
    core.label("VSS", "Metal1", 0.0, RING_WIDTH / 2)
    return core


def main():
    build().save(GDS, PICTURE, (1200, 640))


main()
