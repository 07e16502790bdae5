import os
import sys

# The drawing primitives lie beside this script, which klayout runs from anywhere.
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from primitives import Drawing, LayoutError  # noqa: E402

# DEVICE SIZES
# Totals as in spice/buffer.spice; each device is drawn in two parts and LVS merges them.
SIZES = {
    "follower": {"w": 420.0, "l": 0.2, "ng": 42, "parts": 2},
    "source": {"w": 210.0, "l": 0.75, "ng": 28, "parts": 2},
    "pullup": {"w": 0.15, "l": 0.13, "ng": 1, "parts": 1},
}

GDS = "build/gds/celtam_buffer.gds"
PICTURE = "doc/buffer_layout.png"
# PLACEMENT
# Both rows hold their parts OUTP OUTN OUTN OUTP, common-centroid about the centre line, each current source
# part under its follower part.
SLOTS = ["OUTP", "OUTN", "OUTN", "OUTP"]
GATES = {"OUTP": "A", "OUTN": "B"}
# Follower parts alternate in orientation, so the gate risers of A and B share the two gaps beside the centre
# and their tracks come out equally long. The rows stay mirror images about the centre line.
FOLLOWER_FLIPS = [False, True, False, True]
SOURCE_FLIPS = [False, False, True, True]

# RULES
WELL_ACTIVE = 0.31  # NW.c
WELL_TIE = 0.24  # NW.e
WELL_SPACE = 1.85  # NW.b1 is 1.80 between wells of different nets
TIE_GAP = 0.5
TIE_HEIGHT = 0.6
SOURCE_GAP = 0.8  # keeps the parts' pSD 0.44 apart (pSD.b)
GATE_REACH = 0.6
RING_WIDTH = 1.0
RING_GAP = 0.6
TRACK_PITCH = 0.6
GATE_PITCH = 1.2  # A and B carry opposite signals: at 0.6 um their 31 um tracks coupled 5 fF, now 1.4 fF
WIRE = 0.3
PAD = 0.38
VIA = 0.095
# The PCell widens a finger under 0.3 um to 0.3 um square contact pads at both ends.
PULLUP_PAD = 0.3
PULLUP_WIDTH = 0.87
PULLUP_PITCH = 1.2  # keeps A's pSD 0.15 from B's tie (pSD.d1)
PULLUP_RISE = 0.8


def on_grid(value):
    """The nearest point of the 5 nm drawing grid."""
    return round(value / 0.005) * 0.005


def device_width(size):
    return size["ng"] // size["parts"] * (size["l"] + 0.38) + 0.3


class Buffer(Drawing):
    def __init__(self):
        super().__init__("celtam_buffer")

    # DRAWING
    def via_row(self, via, x1, x2, y):
        count = max(1, int((x2 - x1 - 2 * VIA) / 0.41) + 1)
        start = on_grid((x1 + x2) / 2 - (count - 1) * 0.205)
        for k in range(count):
            self.square(via, start + 0.41 * k, y, VIA)

    def riser(self, x, y1, y2):
        """Metal1 at y1 to a Metal3 track at y2, on a Metal2 riser."""
        self.square("Metal1", x, y1, PAD / 2)
        self.square("Via1", x, y1, VIA)
        self.box("Metal2", x - PAD / 2, y1 - PAD / 2, x + PAD / 2, y2 + PAD / 2)
        self.square("Via2", x, y2, VIA)

    def tie(self, x1, x2, y):
        """An n-well tie under a row of active from x1 to x2 whose lower edge is y, its Metal1 on top."""
        top, bottom = y - TIE_GAP, y - TIE_GAP - TIE_HEIGHT
        self.box("Activ", x1, bottom, x2, top)
        self.box("Metal1", x1, bottom, x2, top)
        count = int((x2 - x1 - 0.3) / 0.34) + 1
        start = on_grid((x1 + x2) / 2 - (count - 1) * 0.17)
        for k in range(count):
            self.square("Cont", start + 0.34 * k, (top + bottom) / 2, 0.08)

    # DEVICES
    def mos(self, x, y, size, flip, strap_top, reach=None):
        """One pmos part: sources down to the tie below, gate bar above, drains on Metal2 straps up to strap_top.
        x, y is the active area's outer lower corner (left, or right when flipped)."""
        w, ng = size["w"] / size["parts"], size["ng"] // size["parts"]
        side = -1.0 if flip else 1.0
        finger = w / ng
        strips, gates, width = self.fingers("pmos", size, ng, x, y, flip, device_width(size))

        def gx(local):
            return x + side * local

        sources, drains = strips[0::2], strips[1::2]
        # SOURCES
        for strip in sources:
            self.box("Metal1", gx(strip - 0.08), y - TIE_GAP, gx(strip + 0.08), y)
        # GATE BAR
        self.box("GatPoly", gx(gates[0][0] - 0.1), y + finger + 0.10, gx(gates[-1][1] + 0.1), y + finger + 0.50)
        for left, right in gates:
            centre = (left + right) / 2
            self.box("Cont", gx(centre - 0.08), y + finger + 0.26, gx(centre + 0.08), y + finger + 0.42)
        end = gates[-1][1] + 0.1 if reach is None else width + reach
        self.box("Metal1", gx(gates[0][0] - 0.1), y + finger + 0.21, gx(end), y + finger + 0.47)
        # DRAIN STRAPS
        row = finger - 0.35
        for strip in drains:
            self.square("Metal1", gx(strip), y + row, 0.145)
            self.square("Via1", gx(strip), y + row, VIA)
            self.box("Metal2", gx(strip - 0.145), y + row - 0.145, gx(strip + 0.145), strap_top)
        xs = sorted([gx(0), gx(width)])
        drain_xs = sorted([gx(drains[0] - 0.145), gx(drains[-1] + 0.145)])
        return {"left": xs[0], "right": xs[1], "drains": drain_xs, "top": y + finger,
                "gate": (gx(width + (reach or 0)), y + finger + 0.34)}

    def pullup(self, x, y, track, gate_x):
        """One minimum pmos whose active starts at x, y: source down to a tie below, gate bar left to gate_x, drain
        on a Metal2 riser to the track at y = track."""
        size = SIZES["pullup"]
        strips, gates, _ = self.fingers("pmos", size, size["ng"], x, y, False, PULLUP_WIDTH)
        source, drain = x + strips[0], x + strips[1]
        left, right = x + gates[0][0], x + gates[0][1]
        top = y + PULLUP_PAD
        # SOURCE
        # The PCell's strips stop 0.02 um inside the pads, so the Metal1 to the tie overlaps them.
        self.box("Metal1", source - 0.08, y - TIE_GAP, source + 0.08, y + PULLUP_PAD / 2)
        # GATE BAR
        self.box("GatPoly", left - 0.1, top + 0.10, right + 0.1, top + 0.50)
        self.box("Cont", (left + right) / 2 - 0.08, top + 0.26, (left + right) / 2 + 0.08, top + 0.42)
        self.box("Metal1", gate_x, top + 0.21, right + 0.1, top + 0.47)
        # DRAIN RISER
        centre = y + PULLUP_PAD / 2
        self.box("Metal1", drain - 0.145, y - 0.02, drain + 0.145, top + 0.02)  # M1.d
        self.square("Via1", drain, centre, VIA)
        self.box("Metal2", drain - PAD / 2, centre - PAD / 2, drain + PAD / 2, track + PAD / 2)
        self.square("Via2", drain, track, VIA)
        return {"drain": drain, "gate": (top + 0.21, top + 0.47)}

    def row(self, size, flips, y, gap, strap_top, reach=None):
        """Four parts centred on x = 0 at the given gap between active areas."""
        width = device_width(size)
        pitch = width + gap
        parts = []
        for slot, flip in enumerate(flips):
            centre = (slot - 1.5) * pitch
            x = centre + width / 2 if flip else centre - width / 2
            parts.append(self.mos(x, y, size, flip, strap_top, reach))
        return parts


def build():
    buffer = Buffer()
    follower, source = SIZES["follower"], SIZES["source"]
    follower_finger = follower["w"] / follower["ng"]
    source_finger = source["w"] / source["ng"]
    well_bottom = TIE_GAP + TIE_HEIGHT + WELL_TIE

    # FLOOR PLAN
    # Bottom up: ring, VDD tie, current sources, their drain bars and the output tracks, follower ties, followers,
    # the A and B tracks, and the VSS bar on the ring. The pull-ups stand in a column on the right.
    source_y = RING_WIDTH + RING_GAP + well_bottom
    drain_bar = source_y + source_finger + 0.7
    follower_y = source_y + source_finger + WELL_ACTIVE + WELL_SPACE + well_bottom
    output_rows = {"OUTP": drain_bar + 0.75, "OUTN": drain_bar + 0.75 + TRACK_PITCH}
    if output_rows["OUTN"] + PAD / 2 > follower_y - TIE_GAP - TIE_HEIGHT:
        raise LayoutError("output tracks above the follower ties")
    gate_rows = {"A": follower_y + follower_finger + 1.0, "B": follower_y + follower_finger + 1.0 + GATE_PITCH}
    ring_top = gate_rows["B"] + PAD / 2 + 0.8 - 0.08

    # DEVICES
    sources = buffer.row(source, SOURCE_FLIPS, source_y, SOURCE_GAP, drain_bar + 0.3)
    followers = buffer.row(follower, FOLLOWER_FLIPS, follower_y, 2 * WELL_ACTIVE + WELL_SPACE, ring_top + 0.5, GATE_REACH)
    left, right = sources[0]["left"], sources[-1]["right"]
    half = max(right, followers[-1]["right"]) + WELL_ACTIVE + RING_GAP + RING_WIDTH

    # CURRENT SOURCES
    # One well on VDD under all four parts, its tie the VDD rail, with Metal2 over it.
    buffer.tie(left, right, source_y)
    buffer.box("NWell", left - WELL_ACTIVE, source_y - well_bottom, right + WELL_ACTIVE, source_y + source_finger + WELL_ACTIVE)
    rail = source_y - TIE_GAP - TIE_HEIGHT / 2
    buffer.box("Metal2", left, rail - TIE_HEIGHT / 2, right, rail + TIE_HEIGHT / 2)
    buffer.via_row("Via1", left, right, rail)
    buffer.label("VDD", "Metal2", 0.0, rail)
    gate_y = source_y + source_finger + 0.34
    buffer.box("Metal1", left, gate_y - 0.13, right, gate_y + 0.13)
    buffer.label("PB", "Metal1", 0.0, gate_y)
    for part in sources:
        buffer.box("Metal2", part["drains"][0], drain_bar, part["drains"][1], drain_bar + 0.3)

    # FOLLOWERS
    # Each part in its own well on its source, tied under its source strips.
    outputs = {"OUTP": [], "OUTN": []}
    gates = {"A": [], "B": []}
    for net, part, below in zip(SLOTS, followers, sources):
        buffer.tie(part["left"], part["right"], follower_y)
        buffer.box("NWell", part["left"] - WELL_ACTIVE, follower_y - well_bottom,
                   part["right"] + WELL_ACTIVE, part["top"] + WELL_ACTIVE)
        gate = GATES[net]
        buffer.riser(part["gate"][0], part["gate"][1], gate_rows[gate])
        gates[gate].append(part["gate"][0])
        # OUTPUT NODE
        # The current source's drain bar rises on Metal2 to the follower's tie, at the end nearer the centre line.
        x1, x2 = max(part["left"], below["drains"][0]), min(part["right"], below["drains"][1])
        if x2 - x1 < 1.0:
            raise LayoutError("current source and follower of %s do not overlap" % net)
        x1, x2 = (x2 - 1.0, x2) if x1 + x2 < 0 else (x1, x1 + 1.0)
        tie_y = follower_y - TIE_GAP - TIE_HEIGHT / 2
        buffer.box("Metal2", x1, drain_bar, x2, tie_y + TIE_HEIGHT / 2)
        buffer.via_row("Via1", x1, x2, tie_y)
        buffer.square("Via2", (x1 + x2) / 2, output_rows[net], VIA)
        outputs[net].append((x1 + x2) / 2)

    # PULL-UPS
    # Both stand in a column of the current sources' well right of the followers, on one VDD riser from the rail.
    # B's is A's moved by PULLUP_PITCH and GATE_PITCH, so each drain rises the same length to its track.
    column = followers[-1]["right"] + WELL_ACTIVE + WELL_SPACE
    riser = (right - 0.85, right - 0.15)
    x = column + WELL_ACTIVE
    y = gate_rows["A"] - PULLUP_RISE - PULLUP_PAD / 2
    places = {"A": (x, y), "B": (x + PULLUP_PITCH, y + GATE_PITCH)}
    gate_x = x - 0.5
    pullups = {}
    for net, (px, py) in places.items():
        buffer.tie(px, riser[1], py)
        buffer.via_row("Via1", riser[0], riser[1], py - TIE_GAP - TIE_HEIGHT / 2)
        pullups[net] = buffer.pullup(px, py, gate_rows[net], gate_x)
    top = places["B"][1] + PULLUP_PAD + WELL_ACTIVE
    if top > ring_top - 0.24:
        raise LayoutError("pull-up well within NW.f of the ring")
    buffer.box("NWell", column, source_y, right + WELL_ACTIVE, top)
    buffer.box("Metal2", riser[0], rail - TIE_HEIGHT / 2, riser[1], places["B"][1] - TIE_GAP)
    buffer.box("Metal1", gate_x, pullups["A"]["gate"][0], gate_x + 0.26, pullups["B"]["gate"][1])
    buffer.label("ACTIVE", "Metal1", gate_x + 0.13, sum(pullups["A"]["gate"]) / 2)

    # TRACKS
    # A and B span the same length, out to the pull-ups, so both gates carry the same wiring; the outputs run only
    # between their parts.
    span = max(abs(x) for xs in gates.values() for x in xs) + PAD / 2
    end = max(pullup["drain"] for pullup in pullups.values()) + PAD / 2
    for net, ty in gate_rows.items():
        buffer.box("Metal3", -span, ty - WIRE / 2, end, ty + WIRE / 2)
        buffer.label(net, "Metal3", -span + 0.2 if net == "A" else span - 0.2, ty)
    for net, ty in output_rows.items():
        reach = max(abs(x) for x in outputs[net]) + 0.5
        buffer.box("Metal3", -reach, ty - WIRE / 2, reach, ty + WIRE / 2)
        buffer.label(net, "Metal3", 0.0, ty)

    # SUBSTRATE
    # The followers' drains join the ring's top side on a Metal2 bar.
    height = ring_top + RING_WIDTH
    buffer.tie_ring(half, height, RING_WIDTH)
    buffer.box("Metal2", -half + 0.08, ring_top + 0.08, half - 0.08, height - 0.08)
    buffer.via_row("Via1", -half + 0.3, half - 0.3, ring_top + RING_WIDTH / 2)
    buffer.label("VSS", "Metal1", 0.0, RING_WIDTH / 2)
    return buffer


def main():
    build().save(GDS, PICTURE, (1000, 400))


main()
