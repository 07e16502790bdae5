import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from celtam import measure
from celtam.measure import MeasurementError

REFERENCE = 0.025
COARSE = (0.025, 0.100, 0.150, 0.200, 0.250)
CURVE = tuple(round(0.025 + 0.0125 * k, 4) for k in range(19))
CURVE_JOBS = 4
STEP = 0.010
LIMIT = 0.10
AY = 0.05
FX = 4.0e9
FY = 3.9e9

DECK = Path(__file__).resolve().parent.parent / "benches/sim.sp"
TONES = ("ax", "ay", "fx", "fy")
# The top level is no listed cell (a listed parent would hide the core's layout), so the netlist lacks it.
TOP_LEVEL = "celtam.spice"


def swap_includes(lines, header, netlist, folder=DECK.parent):
    """A deck's lines with signoff's header and netlist in place of its .lib and .include lines.

    The top level's include stays, made absolute, since no listed cell holds it."""
    made = []
    placed = False
    for line in lines:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword in (".lib", ".include"):
            if not placed:
                made += [f".include {header}", f".include {netlist}"]
                placed = True
            if keyword == ".include" and len(words) > 1 and Path(words[1]).name == TOP_LEVEL:
                made.append(f".include {(Path(folder) / words[1]).resolve()}")
            continue
        made.append(line)
    if not placed:
        raise MeasurementError("the deck has no .lib or .include lines to put the header in place of")
    return made


def two_tone_deck(text, header, netlist, ax, ay, fx, fy, data, folder=DECK.parent):
    """The two-tone sim deck for a command bench: signoff's header and netlist, the tones, and its own wrdata file."""
    lines = text.splitlines()
    if not lines:
        raise MeasurementError("the two-tone deck is empty")
    made = [f"{lines[0]}; filled with ax={ax:.9g} ay={ay:.9g} fx={fx:.9g} fy={fy:.9g}"]
    tones = written = False
    for line in swap_includes(lines[1:], header, netlist, folder):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".param" and re.search(r"(?i)\bax\s*=", line):
            if tones:
                raise MeasurementError("the two-tone deck sets ax on more than one .param line")
            names = _assigned(line)
            missing = [name for name in TONES if name not in names]
            if missing:
                raise MeasurementError(f"the two-tone .param line lacks {', '.join(missing)}")
            values = dict(zip(TONES, (ax, ay, fx, fy)))
            line = ".param " + " ".join(f"{name}={values[name]:.9g}" if name in values else f"{name}={value}"
                                        for name, value in names.items())
            tones = True
        if keyword == "wrdata":
            if written:
                raise MeasurementError("the two-tone deck has more than one wrdata line")
            if len(words) < 3:
                raise MeasurementError(f"the wrdata line names no file and vectors: {line.strip()!r}")
            line = " ".join(["wrdata", str(data), *words[2:]])
            written = True
        made.append(line)
    if not tones:
        raise MeasurementError("the two-tone deck has no .param line with ax, ay, fx and fy")
    if not written:
        raise MeasurementError("the two-tone deck has no wrdata line")
    return "\n".join(made) + "\n"


def _assigned(line):
    """Names and values of a .param line, in order."""
    pairs = {}
    for word in line.split()[1:]:
        name, equals, value = word.partition("=")
        if not equals or not name or not value:
            raise MeasurementError(f"a .param word is not name=value: {word!r} in {line.strip()!r}")
        pairs[name.lower()] = value
    return pairs


class Sweep:
    """Runs the whole macro at one x amplitude at a time, in the run folder signoff gives."""

    def __init__(self, folder, header, netlist, run=subprocess.run, deck=DECK):
        self.folder = Path(folder)
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.run = run
        self.template = Path(deck).read_text()
        self.points = {}

    def output(self, ax):
        if ax in self.points:
            return self.points[ax]
        name = f"linear_{ax * 1e3:.2f}mv"
        deck = self.folder / f"{name}.sp"
        data = self.folder / f"{name}.txt"
        deck.write_text(two_tone_deck(self.template, self.header, self.netlist, ax, AY, FX, FY, data.name))
        with open(self.folder / f"{name}.log", "w") as log:
            done = self.run(["ngspice", "-b", deck.name], cwd=self.folder, stdout=log, stderr=subprocess.STDOUT)
        if done.returncode != 0:
            raise MeasurementError(f"ngspice failed on {deck.name} (exit {done.returncode})")
        time, pins = measure.read_wrdata(data, 6)
        result = measure.conversion(time, *pins, FX, FY, 10e-9)
        self.points[ax] = (result["ax"], result["a_out"])
        return self.points[ax]

    def measured(self):
        pairs = sorted(self.points.values())
        return [p[0] for p in pairs], [p[1] for p in pairs]

    def signed(self, ax):
        amplitudes, outputs = self.measured()
        _, signed = measure.deviation(amplitudes, outputs, REFERENCE)
        return signed[amplitudes.index(self.points[ax][0])]

    def outside(self, ax):
        return abs(self.signed(ax)) > LIMIT


def predicted(sweep, ax):
    """The crossing that an inside point predicts if the deviation grows with ax^2 - REFERENCE^2, or None."""
    deviation = abs(sweep.signed(ax))
    if deviation == 0:
        return None
    return ((REFERENCE ** 2 + LIMIT / deviation * (ax ** 2 - REFERENCE ** 2)) ** 0.5)


def search(sweep):
    """The 10 % crossing: coarse points first, each inside one followed by a pair STEP apart about the crossing
    that it predicts where that lies before the next coarse point, then halving the bracket to at most STEP."""
    sweep.output(REFERENCE)
    inside = REFERENCE
    bracket = None
    for k, ax in enumerate(COARSE[1:], 1):
        sweep.output(ax)
        if sweep.outside(ax):
            bracket = inside, ax
            break
        inside = ax
        guess = predicted(sweep, ax)
        following = COARSE[k + 1] if k + 1 < len(COARSE) else None
        if guess is None or following is None or not ax < guess < following:
            continue
        lower = max(round(guess - STEP / 2, 5), ax)
        probes = [value for value in (lower, round(lower + STEP, 5)) if ax < value < following]
        for probe in probes:
            sweep.output(probe)
            if sweep.outside(probe):
                bracket = inside, probe
                break
            inside = probe
        if bracket:
            break
    if bracket:
        low, high = bracket
        while high - low > STEP + 1e-9:
            middle = round((low + high) / 2, 5)
            sweep.output(middle)
            if sweep.outside(middle):
                high = middle
            else:
                low = middle
    amplitudes, outputs = sweep.measured()
    return measure.linear_range(amplitudes, outputs, REFERENCE, LIMIT)


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        sweep = Sweep(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        print(f"error: {missing} is not set", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"error: the two-tone deck can not be read: {error}", file=sys.stderr)
        return 1
    try:
        if os.environ.get("CELTAM_LINEAR_CURVE"):
            # the whole curve is for make linear and make sweeps, outside CI, so its points run four at a time
            with ThreadPoolExecutor(max_workers=CURVE_JOBS) as pool:
                list(pool.map(sweep.output, CURVE))
        edge, reached = search(sweep)
        amplitudes, outputs = sweep.measured()
        amplitudes, signed = measure.deviation(amplitudes, outputs, REFERENCE)
    except (MeasurementError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    with open(Path(folder) / "linear_curve.csv", "w") as curve:
        corner = os.environ.get("SIGNOFF_CORNER", "unknown")
        curve.write(f"# written by celtam/linear.py (make linear), drawn blocks extracted, other blocks as schematics, corner {corner}\n")
        curve.write("ax_mv,deviation_pct\n")
        for ax, value in zip(amplitudes, signed):
            curve.write(f"{ax * 1e3:.2f},{value * 100:.3f}\n")
            print(f"point {ax * 1e3:7.2f} mV  {value * 100:+7.2f} %")
    if not reached:
        print(f"note: no point left the 10 % band up to {edge * 1e3:.1f} mV, the largest run")
    print(f"runs = {len(sweep.points)}")
    print(f"range_mv = {edge * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
