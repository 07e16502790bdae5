import os
import sys

# The drawing primitives lie beside this script, which klayout runs from anywhere.
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from primitives import Drawing, LayoutError, micron, microns, read_subckt  # noqa: E402

SCHEMATIC = "spice/power.spice"
GDS = "build/gds/celtam_power.gds"
PICTURE = "doc/power_layout.png"

# PLACEMENT
# Left to right: the input inverter (PD to ACTIVE), then the output inverter (ACTIVE to DOWN), each NMOS under
# its PMOS. The gates and drains of each pair join in the gap between the rows.
INVERTERS = [{"input": "PD", "output": "ACTIVE"}, {"input": "ACTIVE", "output": "DOWN"}]

# RULES
WELL_ACTIVE = 0.31  # NW.c, and NW.d to the N+ active below
WELL_TIE = 0.24  # NW.e
TIE_HEIGHT = 0.6
TIE_GAP = 0.5
DEVICE_GAP = 0.4
PAD = 0.29  # Metal1 and Metal2 around a Via1, 0.05 on every side
VIA = 0.095
CONT = 0.08
GATE_POLY = 0.15  # poly around the gate contact, 0.07 over it
METAL_SPACE = 0.21  # M2.b, and 0.03 over M1.b
STRIP = 0.08  # half the PCell's Metal1 strips
BAR_CLEAR = 0.195  # M1.b between the bars in the gap and the strips' ends
GATE_REACH = 0.05  # a PAD square alone is 0.084 um2, under M1.d
SELECT = (0.18, 0.3)  # the PMOS PCell's pSD beyond its active, across and along the fingers


def on_grid(value):
    """The nearest point of the 5 nm drawing grid."""
    return round(value / 0.005) * 0.005


# SCHEMATIC SIZES
def read_sizes(path=SCHEMATIC):
    """Each inverter's nmos and pmos sizes from the schematic, keyed by the inverter's input net."""
    devices = {}
    for device in read_subckt(path, "celtam_power"):
        drain, gate, source, body = device["nets"]
        kind = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}.get(device["model"])
        if kind is None:
            raise LayoutError("%s: %s is no thin-oxide MOS" % (path, device["name"]))
        params = device["params"]
        devices[(gate, kind)] = {"drain": drain, "source": source, "body": body,
                                 "w": microns(params["w"]), "l": microns(params["l"]),
                                 "ng": int(params.get("ng", "1")), "parts": 1}
    for inverter in INVERTERS:
        for kind, rail in (("nmos", "VSS"), ("pmos", "VDD")):
            device = devices.get((inverter["input"], kind))
            if device is None or (device["drain"], device["source"], device["body"]) != (inverter["output"], rail, rail):
                raise LayoutError("%s: no %s from %s to %s on %s" % (path, kind, inverter["input"], inverter["output"], rail))
    if len(devices) != 2 * len(INVERTERS):
        raise LayoutError("%s: %d devices, the layout draws %d" % (path, len(devices), 2 * len(INVERTERS)))
    return devices


def device_width(size):
    return size["ng"] * (size["l"] + 0.38) + 0.3


class Power(Drawing):
    def __init__(self):
        super().__init__("celtam_power")

    # DRAWING
    def via(self, x, y):
        """Metal1 to Metal2 at one point, with pads on both."""
        self.square("Metal1", x, y, PAD / 2)
        self.square("Via1", x, y, VIA)
        self.square("Metal2", x, y, PAD / 2)

    def well_tie(self, x1, x2, y1, y2):
        """An n+ tie with its Metal1 and a row of contacts."""
        self.box("Activ", x1, y1, x2, y2)
        self.box("Metal1", x1, y1, x2, y2)
        count = int((x2 - x1 - 0.3) / 0.34) + 1
        start = on_grid((x1 + x2) / 2 - (count - 1) * 0.17)
        for k in range(count):
            self.square("Cont", start + 0.34 * k, (y1 + y2) / 2, CONT)

    # INVERTER
    def inverter(self, x, nmos, pmos, nmos_y, pmos_y, bar, vss_top, vdd_bottom):
        """One inverter whose actives start at x: sources to the rails, gates joined on a poly bar in the gap, with
        its contact at the left, and drains on a Metal1 bar to the right of it, at the gap's middle."""
        strips_n, gates_n, _ = self.fingers("nmos", nmos, nmos["ng"], x, nmos_y, False, device_width(nmos))
        strips_p, gates_p, _ = self.fingers("pmos", pmos, pmos["ng"], x, pmos_y, False, device_width(pmos))
        top_n = nmos_y + nmos["w"] / nmos["ng"]
        # SOURCES
        for strip in strips_n[0::2]:
            self.box("Metal1", x + strip - STRIP, vss_top, x + strip + STRIP, nmos_y)
        for strip in strips_p[0::2]:
            self.box("Metal1", x + strip - STRIP, pmos_y + pmos["w"] / pmos["ng"], x + strip + STRIP, vdd_bottom)
        # DRAINS
        drains = [x + strip for strip in strips_n[1::2] + strips_p[1::2]]
        for strip in strips_n[1::2]:
            self.box("Metal1", x + strip - STRIP, top_n, x + strip + STRIP, bar)
        for strip in strips_p[1::2]:
            self.box("Metal1", x + strip - STRIP, bar, x + strip + STRIP, pmos_y)
        drain_bar = (min(drains) - PAD / 2, max(drains) + PAD / 2)
        self.box("Metal1", drain_bar[0], bar - PAD / 2, drain_bar[1], bar + PAD / 2)
        # GATES
        gate_x = on_grid(drain_bar[0] - METAL_SPACE - PAD / 2)
        for left, right in gates_n:
            self.box("GatPoly", x + left, top_n, x + right, bar + GATE_POLY)
        for left, right in gates_p:
            self.box("GatPoly", x + left, bar - GATE_POLY, x + right, pmos_y)
        right = x + max(g[1] for g in gates_n + gates_p)
        self.box("GatPoly", gate_x - GATE_POLY, bar - GATE_POLY, right, bar + GATE_POLY)
        self.square("Cont", gate_x, bar, CONT)
        self.box("Metal1", gate_x - PAD / 2 - GATE_REACH, bar - PAD / 2, gate_x + PAD / 2, bar + PAD / 2)
        return {"gate": gate_x, "drains": drain_bar, "bar": bar,
                "right": x + max(device_width(nmos), device_width(pmos))}


def build():
    sizes = read_sizes()
    cell = Power()
    pairs = [(sizes[(inverter["input"], "nmos")], sizes[(inverter["input"], "pmos")]) for inverter in INVERTERS]

    # FLOOR PLAN
    # Bottom up: the substrate tie under VSS, the NMOS row, the gate and drain bars, the PMOS row in one well on
    # VDD, and the well tie under VDD.
    finger_n = max(n["w"] / n["ng"] for n, _ in pairs)
    finger_p = max(p["w"] / p["ng"] for _, p in pairs)
    vss_top = TIE_HEIGHT
    nmos_y = vss_top + TIE_GAP
    pmos_y = on_grid(nmos_y + finger_n + max(2 * BAR_CLEAR + PAD, 2 * WELL_ACTIVE))
    bar = on_grid((nmos_y + finger_n + pmos_y) / 2)
    vdd_bottom = pmos_y + finger_p + TIE_GAP
    vdd_top = vdd_bottom + TIE_HEIGHT
    well_top = vdd_top + WELL_TIE

    # INVERTERS
    x = WELL_ACTIVE
    drawn = []
    for nmos, pmos in pairs:
        part = cell.inverter(x, nmos, pmos, nmos_y, pmos_y, bar, vss_top, vdd_bottom)
        drawn.append(part)
        x = on_grid(part["right"] + DEVICE_GAP)
    first, second = drawn
    width = on_grid(second["right"] + WELL_ACTIVE)
    if first["gate"] - PAD / 2 < 0:
        raise LayoutError("gate contact of the input inverter off the cell")

    # WELL AND TIES
    cell.box("NWell", 0.0, pmos_y - WELL_ACTIVE, width, well_top)
    # One pSD over both PMOS, since the PCells' own leave a 0.04 um notch between them (pSD.b).
    cell.box("pSD", WELL_ACTIVE - SELECT[0], pmos_y - SELECT[1], second["right"] + SELECT[0], pmos_y + finger_p + SELECT[1])
    cell.well_tie(WELL_TIE, width - WELL_TIE, vdd_bottom, vdd_top)
    cell.pcell("ptap1", {"w": micron(width - 0.06), "l": micron(TIE_HEIGHT - 0.06)}, 0.03, 0.03)

    # RAILS
    cell.box("Metal1", 0.0, 0.0, width, vss_top)
    cell.box("Metal1", 0.0, vdd_bottom, width, vdd_top)
    cell.label("VSS", "Metal1", width / 2, vss_top / 2)
    cell.label("VDD", "Metal1", width / 2, (vdd_bottom + vdd_top) / 2)

    # ACTIVE
    # The input inverter's drain bar runs on to the output inverter's gate contact; ACTIVE rises between them.
    cell.box("Metal1", first["drains"][0], first["bar"] - PAD / 2, second["gate"] + PAD / 2, first["bar"] + PAD / 2)
    active_x = on_grid((first["drains"][1] + second["gate"]) / 2)
    if active_x - PAD / 2 < first["gate"] + PAD / 2 + METAL_SPACE:
        raise LayoutError("ACTIVE riser too close to PD")

    # PORTS
    # PD drops on Metal2 to the bottom edge, ACTIVE and DOWN rise on Metal2 to the top edge.
    risers = [("PD", first["gate"], first["bar"], 0.0),
              ("ACTIVE", active_x, first["bar"], well_top),
              ("DOWN", on_grid(second["drains"][1] - PAD / 2), second["bar"], well_top)]
    for net, rx, ry, edge in risers:
        cell.via(rx, ry)
        cell.box("Metal2", rx - PAD / 2, ry, rx + PAD / 2, edge)
        cell.label(net, "Metal2", rx, edge + (0.1 if edge == 0.0 else -0.1))
    if risers[2][1] - risers[1][1] < PAD + METAL_SPACE:
        raise LayoutError("ACTIVE and DOWN risers too close")
    return cell


def main():
    build().save(GDS, PICTURE, (400, 900))


main()
