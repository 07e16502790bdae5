import argparse
import re
import sys
from pathlib import Path

NPN = "npn13g2"
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
AREAS = ("as", "ad", "ps", "pd")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class ExtractionError(Exception):
    pass


def junction_parameters(schematic, cell, required=True):
    """The parameters that every npn13G2 of the cell's subcircuit carries, as {name: value}, lowercase."""
    found, inside = [], False
    for line in Path(schematic).read_text().splitlines():
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == cell
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and any(word.lower() == NPN for word in words):
            found.append(tuple(sorted(word.lower() for word in words if "=" in word)))
    if not found:
        if not required:
            return {}
        raise ExtractionError(f"{schematic}: no npn13G2 in .subckt {cell}")
    if len(set(found)) != 1:
        raise ExtractionError(f"{schematic}: the npn13G2 of {cell} differ in their parameters: {sorted(set(found))}")
    return dict(word.split("=", 1) for word in found[0])


# OWN EXTRACTION
# Magic's netlist rebuilds each npn13G2 with nx alone, so its junctions lose the schematic's selft=0 and self-heat:
# the power-down operating point, with every junction at zero current, then fails at fast_hot.
def restore(extracted, schematic, cell):
    """Magic's netlist text with each npn13G2 line carrying the schematic's junction parameters."""
    text = Path(extracted).read_text()
    if not re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\b", text):
        raise ExtractionError(f"{extracted}: no .subckt {cell}")
    parameters = junction_parameters(schematic, cell)
    lines, count = [], 0
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "Xx" and NPN in (word.lower() for word in words):
            given = dict(word.lower().split("=", 1) for word in words if "=" in word)
            for name, value in given.items():
                if name in parameters and parameters[name] != value:
                    raise ExtractionError(f"{extracted}: {words[0]} has {name}={value}, the schematic {parameters[name]}")
            line = " ".join([line.rstrip()] + [f"{name}={value}" for name, value in parameters.items()
                                               if name not in given])
            count += 1
        lines.append(line)
    if not count:
        raise ExtractionError(f"{extracted}: no npn13G2 line")
    return "\n".join(lines) + "\n", count


# FINGERS AND DUMMIES
# Magic writes every MOS finger as a device of its own: the replica's 75 instances became 309, which nearly doubled
# the sim bench's run time. Fingers in parallel, alike in length and finger width, become one device of as many
# fingers with their junction areas summed, as LVS merges them; a device with every terminal on one net is dropped.
# The kit draws a length error of 2 nm once an instance, unscaled by area, so only fingers of 1 um or longer merge,
# where it is 0.2 % or less; shorter ones (the followers, the quad-type devices) keep a draw each, as drawn.
MERGE_LENGTH = 1e-6
def value(text):
    text = text.lower()
    return float(text[:-1]) * SCALE[text[-1]] if text[-1] in SCALE else float(text)


def merge(text):
    """The netlist with parallel MOS fingers merged and shorted dummies dropped; the counts of both."""
    groups, order, out, dropped = {}, [], [], 0
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0] not in "Xx":
            out.append(line)
            continue
        plain = [word for word in words if "=" not in word]
        nets, model = plain[1:-1], plain[-1].lower()
        if len(set(nets)) == 1:
            dropped += 1
            continue
        params = dict(word.lower().split("=", 1) for word in words if "=" in word)
        if (model not in MOS or value(params.get("l", "0")) < MERGE_LENGTH
                or any(value(params.get(name, "0")) <= 0 for name in AREAS)):
            out.append(line)
            continue
        drain, gate, source, body = nets
        fingers = int(params.get("ng", "1"))
        # a finger with drain and source exchanged is the same device, its areas exchanged too
        if drain > source:
            drain, source = source, drain
            params["as"], params["ad"], params["ps"], params["pd"] = params["ad"], params["as"], params["pd"], params["ps"]
        others = tuple(sorted((k, v) for k, v in params.items() if k not in AREAS + ("w", "ng")))
        key = (model, drain, gate, source, body, value(params["w"]) / fingers, others)
        if key not in groups:
            groups[key] = {"name": plain[0], "fingers": 0, "w": 0.0, **{name: 0.0 for name in AREAS}}
            out.append(key)
        group = groups[key]
        group["fingers"] += fingers
        group["w"] += value(params["w"])
        for name in AREAS:
            group[name] += value(params[name])
    lines, merged = [], 0
    for item in out:
        if isinstance(item, str):
            lines.append(item)
            continue
        model, drain, gate, source, body, _, others = item
        group = groups[item]
        merged += group["fingers"] - 1
        areas = " ".join(f"{name}={group[name]:.6g}" for name in AREAS)
        rest = " ".join(f"{k}={v}" for k, v in others)
        lines.append(f"{group['name']} {drain} {gate} {source} {body} {model} {areas} w={group['w']:.6g} "
                     f"ng={group['fingers']} {rest}".rstrip())
    return "\n".join(lines) + "\n", merged, dropped


def main(argv=None):
    parser = argparse.ArgumentParser(description="the project's own extraction of a drawn block, from Magic's")
    parser.add_argument("cell")
    parser.add_argument("schematic")
    parser.add_argument("extracted", help="Magic's netlist, from signoff extract")
    parser.add_argument("output")
    options = parser.parse_args(argv)
    try:
        text = Path(options.extracted).read_text()
        count = 0
        if junction_parameters(options.schematic, options.cell, required=False):
            text, count = restore(options.extracted, options.schematic, options.cell)
        text, merged, dropped = merge(text)
    except (ExtractionError, OSError, ValueError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    output = Path(options.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(f"* written by layout/extraction.py from {options.extracted}; do not edit\n" + text)
    print(f"{output}: {count} junctions given the schematic's parameters, {merged} fingers merged, "
          f"{dropped} shorted dummies dropped")
    return 0


if __name__ == "__main__":
    sys.exit(main())
