import os

import pya

# DEVICE SIZES
# As in spice/inbias.spice.
CAP = {"w": 74.0, "l": 74.0}
TERMINATION = {"w": 10.0, "l": 1.66}
BIAS = {"w": 0.5, "l": 10.0}

GDS = "build/gds/celtam_inbias.gds"
PICTURE = "doc/inbias_layout.png"
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

LAYERS = {
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
PIN = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal5": (67, 2), "TopMetal1": (126, 2)}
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


class LayoutError(Exception):
    pass


def micron(value):
    return "%gu" % value


class Inbias:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("celtam_inbias")
        self.index = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.pin_index = {name: self.layout.layer(*spec) for name, spec in PIN.items()}

    # DRAWING
    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.index[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def pcell(self, name, params, x, y, flip=False):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise LayoutError("PCell %s not found: is KLAYOUT_PATH the kit's libs.tech/klayout?" % name)
        # flip mirrors about the vertical axis through x
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DCplxTrans(1, 180 if flip else 0, flip, x, y)))
        return cell

    def stack(self, x, y, bottom, top):
        """Vias from bottom up to top at one point, with pads on the layers above bottom."""
        first, last = STACK.index(bottom), STACK.index(top)
        for level in range(first, last):
            via, above = VIAS[STACK[level]], STACK[level + 1]
            self.square(via, x, y, VIA_SIZE[via])
            self.square(above, x, y, PAD[above])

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
                self.square(via, x0 + i * FIELD_PITCH, y0 + j * FIELD_PITCH, size)
        return columns * rows

    def label(self, net, layer, x, y):
        self.top.shapes(self.pin_index[layer]).insert(pya.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
        self.top.shapes(self.pin_index[layer]).insert(pya.DText(net, pya.DTrans(x, y)))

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

    # TIES
    def ring(self, half, height):
        """Substrate ties around the cell, joined on Metal1 at the corners."""
        width = RING_WIDTH
        for y in (0, height - width):
            self.pcell("ptap1", {"w": micron(2 * half), "l": micron(width)}, -half, y)
        for x in (-half, half - width):
            self.pcell("ptap1", {"w": micron(width), "l": micron(height - 2 * width - 1.0)}, x, width + 0.5)
            self.box("Metal1", x + 0.08, 0.5, x + width - 0.08, height - 0.5)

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
    cell.ring(half, extent["top"] + 0.5 + RING_WIDTH)
    return cell


def picture(layout, path):
    view = pya.LayoutView()
    view.show_layout(layout, False)
    view.max_hier()
    if os.path.exists(LYP):
        view.load_layer_props(LYP)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image(path, 800, 520)


def main():
    cell = build()
    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    cell.layout.write(GDS)
    box = cell.top.dbbox()
    os.makedirs(os.path.dirname(PICTURE), exist_ok=True)
    picture(cell.layout, PICTURE)
    print("celtam_inbias: %.1f x %.1f um, %s, %s" % (box.width(), box.height(), GDS, PICTURE))


main()
