import os
import sys

# The drawing primitives lie beside this script, which klayout runs from anywhere.
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from primitives import Drawing, LayoutError, micron  # noqa: E402

# DEVICE SIZES
# As in spice/inbias.spice.
CAP = {"w": 74.0, "l": 74.0}
TERMINATION = {"w": 10.0, "l": 1.66}
BIAS = {"w": 0.5, "l": 10.0}

GDS = "build/gds/celtam_inbias.gds"
PICTURE = "doc/inbias_layout.png"
STACK = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4", "Metal5": "TopVia1"}
# via size, pad of the metal above it
VIA_SIZE = {"Via1": 0.19, "Via2": 0.19, "Via3": 0.19, "Via4": 0.19, "TopVia1": 0.42}
PAD = {"Metal2": 0.38, "Metal3": 0.38, "Metal4": 0.38, "Metal5": 0.62, "TopMetal1": 1.64}
FIELD_PITCH = 0.5

# FLOOR PLAN
# The N half is placed at x > 0 and the P half is its mirror image about x = 0. From the bottom up: the tie ring,
# the VSS strap, the terminations under the inner corners of the caps, the caps, the bias resistors and the gate
# pins. The terminations sit side by side at the centre, so the ground strap between them is short.
RING_WIDTH = 1.0
PLATE_GAP = 3.0
TERMINATION_X = 4.0
TERMINATION_Y = 4.0
PIN_PAD = 4.0
CAP_Y = 11.0
STRAP_WIDTH = 2.0
BIAS_X = 9.0
BIAS_Y = 88.5
TOP_GAP = 2.0


class Inbias(Drawing):
    def __init__(self):
        super().__init__("celtam_inbias")

    # DRAWING
    def stack(self, x, y, bottom, top):
        """Vias from bottom up to top at one point, with pads on the layers above bottom."""
        first, last = STACK.index(bottom), STACK.index(top)
        for level in range(first, last):
            via, above = VIAS[STACK[level]], STACK[level + 1]
            self.square(via, x, y, VIA_SIZE[via] / 2)
            self.square(above, x, y, PAD[above] / 2)

    def field(self, via, x1, y1, x2, y2):
        """A via array filling a box, 0.1 um inside its edges."""
        size = VIA_SIZE[via]
        x1, x2 = sorted((x1, x2))
        columns = int((x2 - x1 - 0.2 - size) / FIELD_PITCH) + 1
        rows = int((y2 - y1 - 0.2 - size) / FIELD_PITCH) + 1
        x0 = (x1 + x2) / 2 - (columns - 1) * FIELD_PITCH / 2
        y0 = (y1 + y2) / 2 - (rows - 1) * FIELD_PITCH / 2
        for i in range(columns):
            for j in range(rows):
                self.square(via, x0 + i * FIELD_PITCH, y0 + j * FIELD_PITCH, size / 2)
        return columns * rows

    # HALF
    def half(self, side, pin, gate):
        """One pin's network at x > 0 (side 1) or mirrored to x < 0 (side -1)."""
        flip = side < 0

        def box(layer, x1, y1, x2, y2):
            self.box(layer, side * x1, y1, side * x2, y2)

        # TERMINATION
        # rppd body from TERMINATION_Y up; its lower bar goes down to the VSS strap, its upper bar is the pin end.
        w, l = TERMINATION["w"], TERMINATION["l"]
        self.pcell("rppd", {"w": micron(w), "l": micron(l), "b": "0"}, side * TERMINATION_X, TERMINATION_Y, flip)
        x1, x2 = TERMINATION_X + 0.02, TERMINATION_X + w - 0.02
        pad_bottom, pad_top = TERMINATION_Y + l + 0.13, TERMINATION_Y + l + 0.13 + PIN_PAD
        # PIN END
        # A few ohms here would stand in series with 50 ohm, so the upper bar climbs to the plate through a full
        # via field on every level.
        for level in STACK[:4]:
            box(level, x1, pad_bottom, x2, pad_top)
            self.field(VIAS[level], side * x1, pad_bottom, side * x2, pad_top)
        box("Metal5", x1, pad_bottom, x2, CAP_Y)
        self.label(pin, "Metal5", side * (TERMINATION_X + w / 2), (pad_bottom + pad_top) / 2)

        # CAPACITOR
        # MIM from CAP_Y, its Metal5 bottom plate (MINUS) on the pin, its TopMetal1 top plate (PLUS) on the gate.
        cap_x = PLATE_GAP + 0.6
        self.pcell("cmim", {"w": micron(CAP["w"]), "l": micron(CAP["l"])}, side * cap_x, CAP_Y, flip)
        plate_top = CAP_Y + CAP["l"] + 0.6

        # GATE WIRE
        strap_x1, strap_x2 = cap_x + 0.46, cap_x + 0.46 + STRAP_WIDTH
        gate_top = BIAS_Y + BIAS["l"] + TOP_GAP
        box("TopMetal1", strap_x1, CAP_Y + CAP["l"] - 2.0, strap_x2, gate_top)
        self.label(gate, "TopMetal1", side * (strap_x1 + strap_x2) / 2, gate_top - 1.0)

        # BIAS RESISTOR
        # Lower bar on the gate through a via stack, upper bar on the BIAS rail.
        self.pcell("rppd", {"w": micron(BIAS["w"]), "l": micron(BIAS["l"]), "b": "0"}, side * BIAS_X, BIAS_Y, flip)
        centre = BIAS_X + BIAS["w"] / 2
        low, high = BIAS_Y - 0.28, BIAS_Y + BIAS["l"] + 0.28
        if low - PAD["Metal5"] / 2 < plate_top + 2.0:
            raise LayoutError("gate stack too close to the bottom plate")
        self.stack(side * centre, low, "Metal1", "TopMetal1")
        box("TopMetal1", strap_x1, low - PAD["TopMetal1"] / 2, centre + PAD["TopMetal1"] / 2, low + PAD["TopMetal1"] / 2)
        self.stack(side * centre, high, "Metal1", "Metal2")
        box("Metal2", 0.0, high - 0.2, centre + PAD["Metal2"] / 2, high + 0.2)
        return {"right": cap_x + CAP["w"] + 0.6, "top": gate_top}

    def ground(self):
        """VSS strap under both terminations, from the ring up to their lower bars, on Metal1 and Metal2."""
        x = TERMINATION_X + TERMINATION["w"] - 0.02
        y1, y2 = 0.07, TERMINATION_Y - 0.13
        for level in ("Metal1", "Metal2"):
            self.box(level, -x, y1, x, y2)
        self.field("Via1", -x, y1, x, y2)
        self.label("VSS", "Metal1", 0.0, (y1 + y2) / 2)


def build():
    cell = Inbias()
    extent = cell.half(1, "N", "GATEN")
    cell.half(-1, "P", "GATEP")
    cell.label("BIAS", "Metal2", 0.0, BIAS_Y + BIAS["l"] + 0.28)
    cell.ground()
    half = extent["right"] + TOP_GAP + RING_WIDTH
    cell.tie_ring(half, extent["top"] + 0.5 + RING_WIDTH, RING_WIDTH)
    return cell


def main():
    build().save(GDS, PICTURE, (800, 520))


main()
