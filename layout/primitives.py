import os

import pya

LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
PIN = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2), "Metal5": (67, 2), "TopMetal1": (126, 2)}


class LayoutError(Exception):
    pass


def micron(value):
    return "%gu" % value


class Drawing:
    """One top cell of the kit's technology, with boxes, PCells, pins and a tie ring."""

    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.index = {layer: self.layout.layer(*spec) for layer, spec in LAYERS.items()}
        self.pin_index = {layer: self.layout.layer(*spec) for layer, spec in PIN.items()}

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.index[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def pcell(self, name, params, x, y, flip=False):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise LayoutError("PCell %s not found: is KLAYOUT_PATH the kit's libs.tech/klayout?" % name)
        # flip mirrors about the vertical axis through x
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DCplxTrans(1, 180 if flip else 0, flip, x, y)))
        return cell

    def fingers(self, kind, size, ng, x, y, flip, width):
        """A MOS PCell part with ng fingers of size's l; its Metal1 strip centres and gate edges, read back from
        the PCell and checked against ng and the expected active width."""
        w = size["w"] / size["parts"]
        cell = self.pcell(kind, {"w": micron(w), "l": micron(size["l"]), "ng": ng}, x, y, flip)
        dbu = self.layout.dbu

        def shapes(layer):
            region = pya.Region(cell.begin_shapes_rec(self.index[layer])).merged()
            return sorted((p.bbox().left * dbu, p.bbox().right * dbu) for p in region.each())

        strips = [(left + right) / 2 for left, right in shapes("Metal1")]
        gates = shapes("GatPoly")
        drawn = pya.Region(cell.begin_shapes_rec(self.index["Activ"])).bbox().right * dbu
        if len(strips) != ng + 1 or len(gates) != ng or abs(drawn - width) > 1e-6:
            raise LayoutError("%s PCell drew %d strips, %d gates, %.3f um for ng=%d" % (kind, len(strips), len(gates), drawn, ng))
        return strips, gates, drawn

    def label(self, net, layer, x, y):
        self.top.shapes(self.pin_index[layer]).insert(pya.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
        self.top.shapes(self.pin_index[layer]).insert(pya.DText(net, pya.DTrans(x, y)))

    def tie_ring(self, half, height, width):
        """Substrate ties around the cell, joined on Metal1 at the corners."""
        for y in (0, height - width):
            self.pcell("ptap1", {"w": micron(2 * half), "l": micron(width)}, -half, y)
        for x in (-half, half - width):
            self.pcell("ptap1", {"w": micron(width), "l": micron(height - 2 * width - 1.0)}, x, width + 0.5)
            self.box("Metal1", x + 0.08, 0.5, x + width - 0.08, height - 0.5)

    def save(self, gds, picture, pixels):
        """The GDS and a picture of the whole cell, pixels wide and high; prints the cell's size."""
        os.makedirs(os.path.dirname(gds), exist_ok=True)
        self.layout.write(gds)
        view = pya.LayoutView()
        view.show_layout(self.layout, False)
        view.max_hier()
        if os.path.exists(LYP):
            view.load_layer_props(LYP)
        view.set_config("background-color", "#ffffff")
        view.set_config("grid-visible", "false")
        view.zoom_fit()
        os.makedirs(os.path.dirname(picture), exist_ok=True)
        view.save_image(picture, *pixels)
        box = self.top.dbbox()
        print("%s: %.1f x %.1f um, %s, %s" % (self.top.name, box.width(), box.height(), gds, picture))


# SCHEMATIC
# Sizes are read from the block's schematic, so that a slip planted there lands in the drawing too.
LENGTH_SCALE = {"f": 1e-9, "p": 1e-6, "n": 1e-3, "u": 1.0, "m": 1e3}


def microns(text):
    """A SPICE length (64u, 0.5u, 3.24e-6) in um."""
    text = text.strip().lower()
    if text[-1] in LENGTH_SCALE:
        return float(text[:-1]) * LENGTH_SCALE[text[-1]]
    return float(text) * 1e6


def read_subckt(path, name):
    """The instance lines of one subcircuit: name, nets, model and parameters, in file order."""
    lines = []
    with open(path) as source:
        for raw in source:
            line = raw.split("$")[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    devices, inside = [], False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == name
            continue
        if not inside:
            continue
        if words[0].lower() == ".ends":
            return devices
        if words[0].startswith("."):
            continue
        params = dict(word.split("=", 1) for word in words if "=" in word)
        plain = [word for word in words if "=" not in word]
        devices.append({"name": plain[0], "nets": plain[1:-1], "model": plain[-1],
                        "params": {key.lower(): value for key, value in params.items()}})
    raise LayoutError("no .subckt %s in %s" % (name, path))


def read_subcircuit(path, name):
    """The same by lowercase instance name, lengths in um and plain numbers as numbers: '10u' is 10.0, 'ng=4' 4.0."""
    def number(text):
        return microns(text) if text.strip().lower()[-1] in LENGTH_SCALE else float(text)

    return {device["name"].lower(): dict(device, params={key: number(value) for key, value in device["params"].items()})
            for device in read_subckt(path, name)}
