import argparse
import re
import sys
from pathlib import Path

NPN = "npn13g2"


class ExtractionError(Exception):
    pass


def junction_parameters(schematic, cell):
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
        raise ExtractionError(f"{schematic}: no npn13G2 in .subckt {cell}")
    if len(set(found)) != 1:
        raise ExtractionError(f"{schematic}: the npn13G2 of {cell} differ in their parameters: {sorted(set(found))}")
    return dict(word.split("=", 1) for word in found[0])


# OWN EXTRACTION
# Magic's netlist rebuilds each npn13G2 with nx alone, so its junctions lose the schematic's selft=0 and self-heat:
# the power-down operating point, with every junction at zero current, then fails at fast_hot.
def restore(extracted, schematic, cell):
    """Magic's netlist text with each npn13G2 line carrying the schematic's junction parameters."""
    parameters = junction_parameters(schematic, cell)
    lines, count = [], 0
    for line in Path(extracted).read_text().splitlines():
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
    if not re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\b", "\n".join(lines)):
        raise ExtractionError(f"{extracted}: no .subckt {cell}")
    return "\n".join(lines) + "\n", count


def main(argv=None):
    parser = argparse.ArgumentParser(description="Magic's extraction with the schematic's junction parameters")
    parser.add_argument("cell")
    parser.add_argument("schematic")
    parser.add_argument("extracted", help="Magic's netlist, from signoff extract")
    parser.add_argument("output")
    options = parser.parse_args(argv)
    try:
        text, count = restore(options.extracted, options.schematic, options.cell)
    except (ExtractionError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    output = Path(options.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(f"* written by layout/extraction.py from {options.extracted}; do not edit\n" + text)
    print(f"{output}: {count} junctions given the schematic's parameters")
    return 0


if __name__ == "__main__":
    sys.exit(main())
