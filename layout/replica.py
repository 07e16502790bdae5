import math
import os
import sys

import pya

# The drawing primitives lie beside this script, which klayout runs from anywhere.
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from primitives import Drawing, LayoutError, micron, read_subcircuit  # noqa: E402

SCHEMATIC = "spice/replica.spice"
CELL = "celtam_replica"
GDS = "build/gds/celtam_replica.gds"
PICTURE = "doc/replica_layout.png"
TEXT = (30, 25)
STACK = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}
# probed by the benches; the two drain nodes are alike to LVS and take their names from these labels
INNER_LABELS = ["replica_node", "SREF", "replica_drain1", "replica_drain2"]

# PLACEMENT
# Bottom up: the PMOS unit row, the NMOS row with the resistors, the PMOS row with the loop pair's own well, and
# the half-quad block on the top edge, which faces the core in the macro. Each row's pins rise on Metal4 to Metal3
# tracks in the channel above it; nets that leave a channel run on Metal5 spines in a column right of the upper
# rows, and the Miller capacitor stands right of the spines, above the unit row, which is the longest.
NMOS_ROW = ["xr4", "xm50", "xm1", "xr1", "xm2", "xr2", "xm3", "xr3", "xm7", "xr7", "xm51", "xm31", "xm32", "xr32",
            "xr9", "xm52", "xm20", "xm21", "xm53", "xr24", "xm22"]
# the I_X sink fills the top row left of the half-quad block
TOP_ROW = ["xm42", "xm43"]
PMOS_ROW = ["xm4", "xm54", "xm40", "xm41", "xm55", "xm56"]
# Loop pair parts A B B A between dummies, in the well on tail.
PAIR = ["xm18", "xm19"]
PAIR_SLOTS = [None, 0, 1, 1, 0, None]
PAIR_DUMMY_FINGERS = 2
# PMOS units, interdigitated about the centre unit: every device's units share one centroid.
UNIT_MASTER = "xm5"
UNIT_SLOTS = [None, "xm23", "xm17", "xm8", "xm5", "xm6", "xm23", "xm30", "xm33", "xm8", "xm17", "xm23", None]
# Half-quad row: quad-type parts left to right, the right half the mirror image of the left, so that every device
# (two parts each) is centred; g are the X generator's diodes in turn.
QUAD_LEFT = ["g", "g", "g", "xm10", "g", "g", "xm11", "g", "g", "g"]
DIODES = ["xm9", "xm9b", "xm9c", "xm9d", "xm9e", "xm9f", "xm9g", "xm9h"]
# Columns of bleed resistor, bleed sink and follower, as in the core: drain1 left, drain2 right.
COLUMNS = [("xr14", "xm14", "xm12"), ("xr15", "xm15", "xm13")]
NODE_SINK = ("xr16", "xm16")

# RULES AND PITCHES
WIRE = 0.3
PAD = 0.38
VIA = 0.095
GATE_REACH = 0.9
SOURCE_REACH = 0.6
ITEM_GAP = 1.0
RESISTOR_MARGIN = 0.4  # pSD of the rppd 0.18 beyond its body
LYING = 8.0  # resistors longer than the row's devices are tall lie along it
FINGER_LIMIT = 10.0
PTAP_GAP = 1.0
PTAP_HEIGHT = 0.6
TIE_GAP = 0.5
TIE_HEIGHT = 0.6
WELL_TIE = 0.24  # NW.e
WELL_ACTIVE = 0.31  # NW.c
WELL_SPACE = 2.5  # NW.b1 is 1.80 between wells of different nets
TIE_REACH = 1.2
CHANNEL_GAP = 1.2
TRACK_PITCH = 0.8
ROW_GAP = 1.5
SPINE_PITCH = 0.8
CAP_SPINE_PITCH = 1.3  # the TopVia1 pad on the compensation spine is 0.62 wide
CAP_GAP = 2.5  # M5.f: 0.6 beside the 64 um plate
RING_WIDTH = 1.0
MARGIN = 3.0
COLUMN_GAP = 2.0
QUAD_GAP = 0.54
BLEED_RISE = 1.43
FOLLOWER_RISE = 1.45
TOP_VIA = 0.42
TOP_PAD = 0.62
TOP_WIDTH = 1.64


def device_width(l, ng):
    return ng * (l + 0.38) + 0.3


class Replica(Drawing):
    def __init__(self):
        super().__init__(CELL)
        self.devices = read_subcircuit(SCHEMATIC, CELL)
        self.ports = self.read_ports()
        self.text_index = self.layout.layer(*TEXT)
        self.rows = []
        self.drawn = []

    def read_ports(self):
        with open(SCHEMATIC) as spice:
            for line in spice:
                words = line.split()
                if words and words[0].lower() == ".subckt" and words[1] == CELL:
                    return words[2:]
        raise LayoutError("no .subckt %s" % CELL)

    # SCHEMATIC
    def size(self, name):
        params = self.devices[name]["params"]
        return params["w"], params["l"], int(params.get("ng", 1))

    def nets(self, name):
        return self.devices[name]["nets"]

    def mark(self, *names):
        self.drawn.extend(names)

    def check_drawn(self):
        counts = {name: self.drawn.count(name) for name in self.devices}
        wrong = ["%s drawn %d times" % (name, count) for name, count in counts.items() if count != 1]
        if wrong:
            raise LayoutError("; ".join(wrong))

    def parts(self, name, count):
        """One device as count equal parts: the part's w, l and ng."""
        w, l, ng = self.size(name)
        if ng % count and ng >= count:
            raise LayoutError("%s: ng=%d does not split in %d parts" % (name, ng, count))
        return w / count, l, max(1, ng // count)

    def group(self, prefix):
        """Parallel fingers xmNN, xmNNa, ... as one device: summed w and ng, one l."""
        names = [name for name in self.devices if name == prefix or (name.startswith(prefix) and name[len(prefix):].isalpha())]
        self.mark(*names)
        sizes = [self.size(name) for name in names]
        if len({size[1] for size in sizes}) != 1 or len({tuple(self.nets(name)) for name in names}) != 1:
            raise LayoutError("%s fingers differ in l or nets" % prefix)
        return sum(size[0] for size in sizes), sizes[0][1], sum(size[2] for size in sizes)

    # ROWS
    def start_row(self):
        self.rows.append({"pins": [], "top": -1e9})

    def pin(self, net, x, y, layer):
        self.rows[-1]["pins"].append((net, x, y, layer))

    def reach(self, top):
        self.rows[-1]["top"] = max(self.rows[-1]["top"], top)

    # DRAWING
    def stack(self, x, y, bottom, top):
        """Vias from bottom up to top at one point, with pads on the layers between."""
        first, last = STACK.index(bottom), STACK.index(top)
        for level in range(first, last):
            self.square(VIAS[STACK[level]], x, y, VIA)
            if level > first:
                self.square(STACK[level], x, y, PAD / 2)
        if top != "Metal4":
            self.square(top, x, y, PAD / 2)

    def via_row(self, via, x1, x2, y):
        count = max(1, int((x2 - x1 - 0.2) / 0.6) + 1)
        start = (x1 + x2) / 2 - (count - 1) * 0.3
        for k in range(count):
            self.square(via, start + 0.6 * k, y, VIA)

    # DEVICES
    def mos(self, kind, w, l, ng, x, y, tie=None, dummy=False, source="inside"):
        """One MOS part, its active area's lower left corner at x, y: gate bar and drain bar above. Its sources go
        down to a tie strip whose top is at tie, or else to a source bar below, with the source pin on its first
        strip (inside) or left of the part (left)."""
        finger = w / ng
        width = device_width(l, ng)
        strips, gates, _ = self.fingers(kind, {"w": w, "l": l, "parts": 1}, ng, x, y, False, width)
        sources, drains = strips[0::2], strips[1::2]
        pins = {"width": width, "top": y + finger + 1.0}
        # SOURCES
        # strips overlap the tie strip's Metal1 by 0.1 um
        bottom = y - 0.3 if tie is None else tie - 0.1
        for strip in (strips if dummy else sources):
            self.box("Metal1", x + strip - 0.08, bottom, x + strip + 0.08, y)
        if tie is None:
            left = x - SOURCE_REACH if source == "left" else x + sources[0] - 0.18
            right = x + (width + GATE_REACH if dummy else strips[-1] + 0.18)
            self.box("Metal1", left, y - 0.6, right, y - 0.3)
            pins["source"] = (x - SOURCE_REACH + 0.15 if source == "left" else x + sources[0], y - 0.45)
        # GATE BAR
        self.box("GatPoly", x + gates[0][0] - 0.1, y + finger + 0.10, x + gates[-1][1] + 0.1, y + finger + 0.50)
        for g1, g2 in gates:
            centre = (g1 + g2) / 2
            self.box("Cont", x + centre - 0.08, y + finger + 0.26, x + centre + 0.08, y + finger + 0.42)
        self.box("Metal1", x + gates[0][0] - 0.1, y + finger + 0.21, x + width + GATE_REACH, y + finger + 0.47)
        if dummy:
            low = y - 0.6 if tie is None else tie - 0.1
            self.box("Metal1", x + width + GATE_REACH - 0.28, low, x + width + GATE_REACH, y + finger + 0.47)
            pins["top"] = y + finger + 0.47
            return pins
        # DRAIN STRAPS
        row = finger - 0.35
        for strip in drains:
            self.square("Metal1", x + strip, y + row, 0.145)
            self.square("Via1", x + strip, y + row, VIA)
            self.box("Metal2", x + strip - 0.145, y + row - 0.145, x + strip + 0.145, y + finger + 1.0)
        self.box("Metal2", x + drains[0] - 0.145, y + finger + 0.7, x + drains[-1] + 0.145, y + finger + 1.0)
        pins["drain"] = (x + drains[0], y + finger + 0.85)
        pins["gate"] = (x + width + GATE_REACH - 0.15, y + finger + 0.34)
        return pins

    def rppd(self, x, y, w, l):
        """An rppd whose body runs from x, y up; its two contacts' centres."""
        self.pcell("rppd", {"w": micron(w), "l": micron(l)}, x, y)
        return (x + w / 2, y - 0.28), (x + w / 2, y + l + 0.28)

    def ptap(self, x1, x2, top, to_ring=False):
        """A substrate tie strip; the PCell's Metal1 is only 0.26 um high at this height, so it is widened. Its
        active stays 0.4 um off the ring, whose contacts it would crowd, and its Metal1 runs on to the ring."""
        self.pcell("ptap1", {"w": micron(x2 - x1), "l": micron(PTAP_HEIGHT)}, x1, top - PTAP_HEIGHT)
        self.box("Metal1", RING_WIDTH / 2 if to_ring else x1 + 0.07, top - PTAP_HEIGHT + 0.03, x2 - 0.07, top - 0.03)

    def ntap(self, x1, x2, top):
        """An n-well tie strip, its Metal1 on top."""
        bottom = top - TIE_HEIGHT
        self.box("Activ", x1, bottom, x2, top)
        self.box("Metal1", x1, bottom, x2, top)
        count = int((x2 - x1 - 0.3) / 0.34) + 1
        start = round(((x1 + x2) / 2 - (count - 1) * 0.17) / 0.005) * 0.005
        for k in range(count):
            self.square("Cont", start + 0.34 * k, (top + bottom) / 2, 0.08)

    # ROW ITEMS
    def nmos_item(self, name, x, y):
        """A schematic NMOS at x, y; its source on the row's tie strip when it is VSS. Returns its right end."""
        drain, gate, source, body = self.nets(name)
        if body != "VSS":
            raise LayoutError("%s: an NMOS body other than VSS needs an isolated well" % name)
        w, l, ng = self.size(name)
        # A finger taller than the row's ties reach for LU.b is folded into as many fingers as keep it short.
        ng *= math.ceil(w / ng / FINGER_LIMIT)
        self.mark(name)
        tied = source == "VSS"
        left = not tied and l + 0.38 < 0.6
        x0 = x + SOURCE_REACH if left else x
        pins = self.mos("nmos", w, l, ng, x0, y, tie=y - PTAP_GAP if tied else None, source="left" if left else "inside")
        self.pin(drain, *pins["drain"], "Metal2")
        self.pin(gate, *pins["gate"], "Metal1")
        if not tied:
            self.pin(source, *pins["source"], "Metal1")
        self.reach(pins["top"])
        return x0 + pins["width"] + GATE_REACH

    def resistor_item(self, name, x, y):
        """A schematic rppd standing from y: first net on its upper contact, second on its lower one, which goes
        down to the row's tie strip when it is VSS and else out to a pin on its left."""
        upper_net, lower_net, _ = self.nets(name)
        params = self.devices[name]["params"]
        self.mark(name)
        w, l = params["w"], params["l"]
        tied = lower_net == "VSS"
        if l > LYING:
            return self.lying_resistor(x, y, w, l, upper_net, lower_net)
        x0 = x + RESISTOR_MARGIN if tied else x + 0.8
        lower, upper = self.rppd(x0, y, w, l)
        if tied:
            self.box("Metal1", x0 + 0.02, y - PTAP_GAP - 0.1, x0 + w - 0.02, y - 0.13)
        else:
            self.box("Metal1", x, y - 0.43, x0 + 0.5, y - 0.13)
            self.pin(lower_net, x + 0.15, lower[1], "Metal1")
        self.pin(upper_net, *upper, "Metal1")
        self.reach(upper[1] + 0.3)
        return x0 + w + RESISTOR_MARGIN

    def lying_resistor(self, x, y, w, l, left_net, right_net):
        """An rppd turned to lie along x from x, its body from y up to y + w: first net on its left contact, second
        on its right one, which goes down to the tie strip when it is VSS."""
        end = l + 0.61
        cell = self.layout.create_cell("rppd", "SG13_dev", {"w": micron(w), "l": micron(l)})
        if cell is None:
            raise LayoutError("PCell rppd not found")
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DCplxTrans(1, 90, False, x + end, y)))
        middle = y + w / 2
        self.pin(left_net, x + 0.61 - 0.28, middle, "Metal1")
        right = x + end + 0.28
        if right_net == "VSS":
            self.box("Metal1", right - 0.15, y - PTAP_GAP - 0.1, right + 0.15, y + 0.02)
        else:
            self.pin(right_net, right, middle, "Metal1")
        self.reach(y + w + 0.2)
        return x + end + 0.61

    def pmos_group(self, parts, x, y, tie_net):
        """PMOS parts side by side in one well on tie_net, their sources down to its tie strip; parts are
        (name or None for a dummy, w, l, ng). Returns the well's right edge."""
        cursor, tops = x, []
        for name, w, l, ng in parts:
            pins = self.mos("pmos", w, l, ng, cursor, y, tie=y - TIE_GAP, dummy=name is None)
            if name is not None:
                drain, gate, source, body = self.nets(name)
                if source != tie_net or body != tie_net:
                    raise LayoutError("%s: source and body must be %s in this well" % (name, tie_net))
                self.pin(drain, *pins["drain"], "Metal2")
                self.pin(gate, *pins["gate"], "Metal1")
            tops.append(y + w / ng)
            self.reach(pins["top"])
            cursor += pins["width"] + GATE_REACH + ITEM_GAP
        right = cursor - ITEM_GAP
        tie_top = y - TIE_GAP
        self.ntap(x - TIE_REACH, right, tie_top)
        self.pin(tie_net, x - TIE_REACH + 0.3, tie_top - TIE_HEIGHT / 2, "Metal1")
        self.box("NWell", x - TIE_REACH - WELL_TIE, tie_top - TIE_HEIGHT - WELL_TIE, right + WELL_ACTIVE,
                 max(tops) + WELL_ACTIVE)
        return right + WELL_ACTIVE

    # ROWS
    def nmos_row(self, x, y):
        self.start_row()
        cursor = x
        for name in NMOS_ROW:
            if name.startswith("xr"):
                cursor = self.resistor_item(name, cursor, y) + ITEM_GAP
            else:
                cursor = self.nmos_item(name, cursor, y) + ITEM_GAP
        self.ptap(RING_WIDTH + 0.4, cursor, y - PTAP_GAP, True)
        return cursor - ITEM_GAP

    def pmos_row(self, x, y):
        self.start_row()
        right = self.pmos_group([(name,) + self.size(name) for name in PMOS_ROW], x, y, "VDD")
        self.mark(*PMOS_ROW, *PAIR)
        pair = [self.parts(name, 2) for name in PAIR]
        if pair[0] != pair[1]:
            raise LayoutError("loop pair parts differ: %s" % (pair,))
        w, l, ng = pair[0]
        dummy = (w / ng * PAIR_DUMMY_FINGERS, l, PAIR_DUMMY_FINGERS)
        parts = [(PAIR[slot],) + pair[0] if slot is not None else (None,) + dummy for slot in PAIR_SLOTS]
        start = right + WELL_SPACE + WELL_TIE + TIE_REACH
        return self.pmos_group(parts, start, y, "tail")

    def unit_row(self, x, y):
        self.start_row()
        unit = self.size(UNIT_MASTER)
        counts = {}
        for name in UNIT_SLOTS:
            if name is not None:
                counts[name] = counts.get(name, 0) + 1
        self.mark(*counts)
        parts = []
        for name in UNIT_SLOTS:
            if name is None:
                parts.append((None,) + unit)
                continue
            w, l, ng = self.size(name)
            if abs(w / counts[name] - unit[0]) > 1e-6 * unit[0] or l != unit[1]:
                raise LayoutError("%s is not %d units of %s" % (name, counts[name], UNIT_MASTER))
            parts.append((name,) + self.parts(name, counts[name]))
        return self.pmos_group(parts, x, y, "VDD")

    def column_half(self):
        bleed = self.size(COLUMNS[0][1])
        resistor = self.devices[COLUMNS[0][0]]["params"]["w"]
        return max(resistor / 2 + RESISTOR_MARGIN, device_width(bleed[1], bleed[2]) / 2 + GATE_REACH + 0.2)

    def half_quad_width(self):
        w, l, ng = self.parts("xm10", 2)
        sink = self.parts(NODE_SINK[1], 2)
        resistor = self.devices[NODE_SINK[0]]["params"]["w"]
        pitch = device_width(l, ng) + GATE_REACH + QUAD_GAP
        sink_width = device_width(sink[1], sink[2]) + GATE_REACH
        return (4 * self.column_half() + 2 * COLUMN_GAP + resistor + 2 * RESISTOR_MARGIN + 2 * sink_width
                + 3 * ITEM_GAP + pitch * (2 * len(QUAD_LEFT) + 2) - QUAD_GAP)

    def column(self, x0, y, names):
        """Bleed resistor, bleed sink and follower centred on x0, as in the core's columns."""
        resistor, bleed, follower = names
        params = self.devices[resistor]["params"]
        self.mark(resistor, bleed)
        bw, bl, bng = self.size(bleed)
        fw, fl, fng = self.group(follower)
        bleed_width, follower_width = device_width(bl, bng), device_width(fl, fng)
        bleed_finger = bw / bng
        bleed_y = y + params["l"] + BLEED_RISE
        follower_y = bleed_y + bleed_finger + FOLLOWER_RISE
        _, upper = self.rppd(x0 - params["w"] / 2, y, params["w"], params["l"])
        self.box("Metal1", x0 - params["w"] / 2 + 0.02, y - PTAP_GAP - 0.1, x0 + params["w"] / 2 - 0.02, y - 0.13)
        if self.nets(resistor)[0] != self.nets(bleed)[2]:
            raise LayoutError("%s does not sit under %s" % (resistor, bleed))
        b = self.mos("nmos", bw, bl, bng, x0 - bleed_width / 2, bleed_y)
        # bleed source bar onto the resistor's upper contact
        self.box("Metal1", x0 - bleed_width / 2 + 0.07, upper[1] - 0.15, x0 + bleed_width / 2 - 0.07, bleed_y - 0.3)
        f = self.mos("nmos", fw, fl, fng, x0 - follower_width / 2, follower_y)
        # DRAIN NODE
        # bleed drain bar on Metal2 under the follower's source bar on Metal1
        self.box("Metal2", x0 - bleed_width / 2 + 0.07, bleed_y + bleed_finger + 0.7, x0 + bleed_width / 2 - 0.07,
                 follower_y - 0.3)
        self.via_row("Via1", x0 - follower_width / 2 + 0.1, x0 + follower_width / 2 - 0.1, follower_y - 0.45)
        drain_x = follower_width / 2 + GATE_REACH + 1.0
        if drain_x + PAD / 2 > bleed_width / 2 - 0.07:
            raise LayoutError("drain riser off the drain bar")
        follower_nets, bleed_nets = self.nets(follower), self.nets(bleed)
        if follower_nets[2] != bleed_nets[0]:
            raise LayoutError("%s and %s do not share a drain node" % (follower, bleed))
        self.pin(bleed_nets[0], x0 - drain_x, (bleed_y + bleed_finger + 0.7 + follower_y - 0.3) / 2, "Metal2")
        self.pin(bleed_nets[1], *b["gate"], "Metal1")
        self.pin(follower_nets[0], *f["drain"], "Metal2")
        self.pin(follower_nets[1], *f["gate"], "Metal1")
        self.reach(f["top"])
        return bleed_y, follower_y

    def top_row(self, x, y, right):
        """The top row's NMOS from x, then the half-quad block ending at right."""
        self.start_row()
        cursor = x
        for name in TOP_ROW:
            cursor = self.nmos_item(name, cursor, y) + ITEM_GAP
        start = right - self.half_quad_width()
        if start < cursor + COLUMN_GAP:
            raise LayoutError("top row NMOS run into the half-quad block")
        self.half_quad(start, y)

    def half_quad(self, x, y):
        """The replica node at the core's sizes: a column each side, the node sink and its resistor inside them,
        and the row of quad-type parts (the replica's two devices among the diodes) between dummies."""
        half = self.column_half()
        bleed_y, follower_y = self.column(x + half, y, COLUMNS[0])
        cursor = x + 2 * half + COLUMN_GAP
        # NODE SINK
        resistor, sink = NODE_SINK
        params = self.devices[resistor]["params"]
        cursor = self.resistor_item(resistor, cursor, y) + ITEM_GAP
        sink_size = self.parts(sink, 2)
        drain, gate, source, _ = self.nets(sink)
        self.mark(sink, *DIODES, "xm10", "xm11")

        def sink_part(at):
            pins = self.mos("nmos", *sink_size, at, bleed_y)
            self.pin(drain, *pins["drain"], "Metal2")
            self.pin(gate, *pins["gate"], "Metal1")
            self.pin(source, *pins["source"], "Metal1")
            return at + pins["width"] + GATE_REACH

        if self.nets(resistor)[0] != source:
            raise LayoutError("%s does not sit under %s" % (resistor, sink))
        cursor = sink_part(cursor) + ITEM_GAP
        # QUAD-TYPE ROW
        w, l, ng = self.parts("xm10", 2)
        pitch = device_width(l, ng) + GATE_REACH + QUAD_GAP
        slots = [None] + QUAD_LEFT + QUAD_LEFT[::-1] + [None]
        diodes = iter(DIODES + DIODES[::-1])
        for slot, name in enumerate(slots):
            at = cursor + pitch * slot
            if name is None:
                pins = self.mos("nmos", w, l, ng, at, follower_y, dummy=True)
                self.pin("VSS", *pins["source"], "Metal1")
                continue
            if name == "g":
                name = next(diodes)
            if self.parts(name, 2) != (w, l, ng):
                raise LayoutError("%s is not of the quad's size" % name)
            pins = self.mos("nmos", w, l, ng, at, follower_y)
            drain_net, gate_net, source_net, _ = self.nets(name)
            self.pin(drain_net, *pins["drain"], "Metal2")
            self.pin(gate_net, *pins["gate"], "Metal1")
            self.pin(source_net, *pins["source"], "Metal1")
            self.reach(pins["top"])
        cursor += pitch * len(slots) - QUAD_GAP + ITEM_GAP
        cursor = sink_part(cursor) + COLUMN_GAP
        self.column(cursor + half, y, COLUMNS[1])
        right = cursor + 2 * half
        # the tie strip runs out to the ring's left side, as the NMOS row's does
        self.ptap(RING_WIDTH + 0.4, right + 0.5, y - PTAP_GAP, True)
        return right

    # WIRING
    def channels(self, bases):
        """Tracks of each row's nets in the channel above it; returns each channel's net to track y."""
        tables = []
        for row, base in zip(self.rows, bases):
            nets = []
            for net, *_ in row["pins"]:
                if net not in nets:
                    nets.append(net)
            tables.append({net: base + TRACK_PITCH * k for k, net in enumerate(nets)})
            xs = sorted(x for _, x, _, _ in row["pins"])
            for a, b in zip(xs, xs[1:]):
                if b - a < 0.6:
                    raise LayoutError("risers at %.3f and %.3f too close" % (a, b))
        return tables

    def wire(self, tables, spines, cap):
        text_done = set()
        labelled = set()
        for row, table in zip(self.rows, tables):
            points = {}
            for net, x, y, layer in row["pins"]:
                ty = table[net]
                self.stack(x, y, layer, "Metal4")
                self.box("Metal4", x - WIRE / 2, y - 0.19, x + WIRE / 2, ty + 0.19)
                self.square("Via3", x, ty, VIA)
                points.setdefault(net, []).append(x)
            for net, ty in table.items():
                xs = points[net]
                if net in spines:
                    sx = spines[net]
                    xs = xs + [sx]
                    self.square("Via3", sx, ty, VIA)
                    self.square("Metal4", sx, ty, PAD / 2)
                    self.square("Via4", sx, ty, VIA)
                if net == "VSS":
                    # down onto the ring's left side
                    xs = xs + [RING_WIDTH / 2]
                    self.stack(RING_WIDTH / 2, ty, "Metal1", "Metal3")
                self.box("Metal3", min(xs) - 0.19, ty - WIRE / 2, max(xs) + 0.19, ty + WIRE / 2)
                at = min(points[net])
                if net in self.ports and net not in labelled:
                    self.label(net, "Metal3", at, ty)
                    labelled.add(net)
                elif net in INNER_LABELS and net not in text_done:
                    self.top.shapes(self.text_index).insert(pya.DText(net, pya.DTrans(at, ty)))
                    text_done.add(net)
        # SPINES
        for net, sx in spines.items():
            ys = [table[net] for table in tables if net in table] + cap.get(net, [])
            self.box("Metal5", sx - WIRE / 2, min(ys) - 0.19, sx + WIRE / 2, max(ys) + 0.19)
        return labelled

    def capacitor(self, x, y, spines):
        """The Miller capacitor with its lower left corner at x, y: bottom plate on a Metal5 bar from its spine,
        top plate on TopMetal1 over that spine to a TopVia1 on its own. Returns the spines' extra points."""
        name = "xc24"
        top_net, bottom_net = self.nets(name)[:2]
        params = self.devices[name]["params"]
        w, l = params["w"], params["l"]
        self.pcell("cmim", {"w": micron(w), "l": micron(l)}, x, y)
        bottom_y = y + l / 2 - 8.0
        self.box("Metal5", spines[bottom_net] - WIRE / 2, bottom_y - 0.5, x, bottom_y + 0.5)
        top_y = y + l / 2 + 8.0
        tx = spines[top_net]
        self.box("TopMetal1", tx - TOP_WIDTH / 2, top_y - TOP_WIDTH / 2, x + 2.0, top_y + TOP_WIDTH / 2)
        self.square("TopVia1", tx, top_y, TOP_VIA / 2)
        self.square("Metal5", tx, top_y, TOP_PAD / 2)
        return {bottom_net: [bottom_y], top_net: [top_y]}

    def ring(self, width, height):
        """Substrate ties around the cell, joined on Metal1 at the corners."""
        for y in (0, height - RING_WIDTH):
            self.pcell("ptap1", {"w": micron(width), "l": micron(RING_WIDTH)}, 0.0, y)
        for x in (0.0, width - RING_WIDTH):
            self.pcell("ptap1", {"w": micron(RING_WIDTH), "l": micron(height - 2 * RING_WIDTH - 1.0)}, x, RING_WIDTH + 0.5)
            self.box("Metal1", x + 0.08, 0.5, x + RING_WIDTH - 0.08, height - 0.5)


def channel_height(row):
    return TRACK_PITCH * (len({pin[0] for pin in row["pins"]}) - 1)


def spine_column(row, start, width):
    """The first place from start for a column of spines width wide that no riser of the row crosses."""
    x0 = start
    for x in sorted(pin[1] for pin in row["pins"]):
        if x0 - 0.6 < x < x0 + width + 0.6:
            x0 = x + 0.6
    return x0


def build():
    cell = Replica()
    left = RING_WIDTH + MARGIN
    well_left = left + TIE_REACH + WELL_TIE

    # FLOOR PLAN
    # Each row is drawn, then its channel sized by its nets, and the next row placed above.
    bases = []
    y = RING_WIDTH + MARGIN + TIE_GAP + TIE_HEIGHT + WELL_TIE
    unit_right = cell.unit_row(well_left, y)
    bases.append(cell.rows[-1]["top"] + CHANNEL_GAP)
    y = bases[-1] + channel_height(cell.rows[-1]) + ROW_GAP + PTAP_GAP + PTAP_HEIGHT
    rights = [cell.nmos_row(left, y)]
    bases.append(cell.rows[-1]["top"] + CHANNEL_GAP)
    y = bases[-1] + channel_height(cell.rows[-1]) + ROW_GAP + TIE_GAP + TIE_HEIGHT + WELL_TIE
    rights.append(cell.pmos_row(well_left, y))
    bases.append(cell.rows[-1]["top"] + CHANNEL_GAP)
    y = bases[-1] + channel_height(cell.rows[-1]) + ROW_GAP + PTAP_GAP + PTAP_HEIGHT
    # the half-quad block ends where the rows below it end, so its tracks to the spines stay short
    right = max(rights)
    cell.top_row(left, y, right)
    bases.append(cell.rows[-1]["top"] + CHANNEL_GAP)
    tables = cell.channels(bases)

    # SPINES
    # Nets in more than one channel, then the capacitor's two, Y outermost beside the plate; the column stands
    # between two risers of the unit row, whose channel it reaches.
    capacitor_nets = cell.nets("xc24")[:2]
    shared = []
    for table in tables:
        for net in table:
            if net != "VSS" and net not in shared and net not in capacitor_nets and sum(net in t for t in tables) > 1:
                shared.append(net)
    span = SPINE_PITCH * (len(shared) - 1) + CAP_SPINE_PITCH * len(capacitor_nets) + TOP_PAD / 2
    start = spine_column(cell.rows[0], right + 2.0, span)
    spines = {net: start + SPINE_PITCH * k for k, net in enumerate(shared)}
    edge = start + SPINE_PITCH * (len(shared) - 1)
    for net in capacitor_nets:
        edge += CAP_SPINE_PITCH
        spines[net] = edge
    cap_x = edge + WIRE / 2 + CAP_GAP + 0.6
    cap_y = max(tables[0].values()) + ROW_GAP + 0.6
    cap_points = cell.capacitor(cap_x, cap_y, spines)
    cell.mark("xc24")
    cell.check_drawn()
    cell.wire(tables, spines, cap_points)

    # RING
    width = max(cap_x + cell.devices["xc24"]["params"]["w"] + 0.6, unit_right) + MARGIN + RING_WIDTH
    height = max(tables[-1].values()) + MARGIN + RING_WIDTH
    if cap_y + cell.devices["xc24"]["params"]["l"] + 0.6 > height - RING_WIDTH - MARGIN:
        raise LayoutError("capacitor above the ring")
    cell.ring(width, height)
    cell.label("VSS", "Metal1", width / 2, RING_WIDTH / 2)
    return cell


def main():
    cell = build()
    box = cell.top.dbbox()
    pixels = 800
    cell.save(GDS, PICTURE, (pixels, int(pixels * box.height() / box.width()) + 1))


main()
