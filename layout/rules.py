import argparse
import math
import os
import sys
import xml.etree.ElementTree as ElementTree

try:
    import klayout.db as db
except ImportError:
    import pya as db

LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# RULES
LATCHUP_REACH = 20.0
# layer, width above which a line is wide, spacing beside it, parallel run above which it applies
WIDE_METAL = [
    ("M1.e", "Metal1.drawing", 0.3, 0.22, 1.0),
    ("M1.f", "Metal1.drawing", 10.0, 0.6, 10.0),
    ("M2.e", "Metal2.drawing", 0.39, 0.24, 1.0),
    ("M2.f", "Metal2.drawing", 10.0, 0.6, 10.0),
    ("M3.e", "Metal3.drawing", 0.39, 0.24, 1.0),
    ("M3.f", "Metal3.drawing", 10.0, 0.6, 10.0),
    ("M4.e", "Metal4.drawing", 0.39, 0.24, 1.0),
    ("M4.f", "Metal4.drawing", 10.0, 0.6, 10.0),
    ("M5.e", "Metal5.drawing", 0.39, 0.24, 1.0),
    ("M5.f", "Metal5.drawing", 10.0, 0.6, 10.0),
    ("TM2.bR", "TopMetal2.drawing", 5.0, 5.0, 50.0),
]
LATCHUP_LAYERS = ["Activ.drawing", "pSD.drawing", "nSD.block", "NWell.drawing", "PWell.block"]


class InputError(Exception):
    pass


def layer_table(path=LYP):
    """Layer name to (layer, datatype) from the kit's layer properties."""
    if not os.path.exists(path):
        raise InputError("kit layer table not found: %s" % path)
    table = {}
    for properties in ElementTree.parse(path).getroot().iter("properties"):
        name, source = properties.findtext("name"), properties.findtext("source")
        if not name or not source:
            continue
        layer, _, datatype = source.split("@")[0].partition("/")
        table[name.strip()] = (int(layer), int(datatype))
    needed = LATCHUP_LAYERS + sorted({rule[1] for rule in WIDE_METAL})
    missing = [name for name in needed if name not in table]
    if missing:
        raise InputError("kit layer table lacks %s" % ", ".join(missing))
    return table


def read(path, top=None):
    if not os.path.isfile(path):
        raise InputError("no GDS at %s" % path)
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise InputError("unreadable GDS %s: %s" % (path, str(error).splitlines()[0]))
    if top:
        cell = layout.cell(top)
        if cell is None:
            raise InputError("no cell %s in %s" % (top, path))
    else:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            raise InputError("%d top cells in %s; name one with --top" % (len(tops), path))
        cell = tops[0]
    if cell.bbox().empty():
        raise InputError("cell %s in %s is empty" % (cell.name, path))
    return layout, cell


def region(layout, cell, table, name):
    index = layout.find_layer(*table[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def disc(radius, points=256):
    """A polygon inside the circle of this radius (database units), so that reach is never overstated."""
    return db.Polygon([db.Point(int(radius * math.cos(2 * math.pi * k / points)), int(radius * math.sin(2 * math.pi * k / points)))
                       for k in range(points)])


def latchup(layout, cell, table):
    """LU.b: the parts of N+ active outside NWell that lie farther than 20 um from every substrate tie."""
    dbu = layout.dbu
    activ = region(layout, cell, table, "Activ.drawing")
    psd = region(layout, cell, table, "pSD.drawing")
    block = region(layout, cell, table, "nSD.block")
    pwell = db.Region(cell.bbox()) - region(layout, cell, table, "NWell.drawing") - region(layout, cell, table, "PWell.block")
    nactive = (activ - psd - block) & pwell
    ties = activ & psd & pwell
    reach = db.Region()
    shape = disc(LATCHUP_REACH / dbu)
    for tie in ties.each():
        reach.insert(tie.minkowski_sum(shape, True))
    far = (nactive - reach.merged()).merged()
    return [polygon.bbox().to_dtype(dbu) for polygon in far.each()]


def wide_spacing(layout, cell, table):
    """Spacing beside wide metal: each rule's pairs of edges closer than its limit over a longer run."""
    dbu = layout.dbu
    found = {}
    for rule, name, width, space, run in WIDE_METAL:
        metal = region(layout, cell, table, name)
        half = int(round(width / 2 / dbu))
        wide = metal.sized(-half).sized(half)
        pairs = metal.separation_check(wide, int(round(space / dbu)), False, db.Metrics.Euclidian, None,
                                       int(round(run / dbu)) + 1, None)
        found[rule] = [pair.bbox().to_dtype(dbu) for pair in pairs.each()]
    return found


def measure(path, top=None, lyp=LYP):
    table = layer_table(lyp)
    layout, cell = read(path, top)
    return {"LU.b": latchup(layout, cell, table), "wide": wide_spacing(layout, cell, table)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing of the IHP SG13G2 kit on one GDS")
    parser.add_argument("gds")
    parser.add_argument("--top")
    args = parser.parse_args(argv)
    try:
        result = measure(args.gds, args.top)
    except InputError as error:
        print("rules: %s" % error, file=sys.stderr)
        return 2
    wide = sum(len(places) for places in result["wide"].values())
    for place in result["LU.b"][:10]:
        print("  LU.b: N+ active beyond %g um of a tie at %s" % (LATCHUP_REACH, place))
    for rule, places in result["wide"].items():
        for place in places[:10]:
            print("  %s: spacing beside wide metal at %s" % (rule, place))
    print("LU.b violations = %d" % len(result["LU.b"]))
    print("wide_metal_spacing violations = %d" % wide)
    return 1 if result["LU.b"] or wide else 0


if __name__ == "__main__":
    sys.exit(main())
