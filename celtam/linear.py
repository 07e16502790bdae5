import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from celtam import measure
from celtam.measure import MeasurementError

REFERENCE = 0.025
# SEARCH
# The first probe is the specification's limit; the search stops on an inside and an outside run BRACKET apart,
# which leaves under 0.02 mV of interpolation error on the measured curves. From one inside run it extrapolates with
# the growth of those curves: the deviation went as (ax^2 - REFERENCE^2) to the power 1.07 to 1.39 at the five
# corners (doc/sweeps/linear.csv).
FIRST = 0.150
CEILING = 0.250
BRACKET = 0.005
GROWTH = 1.25
NUDGE = 0.0005
MOST = 10
CURVE = tuple(round(0.025 + 0.0125 * k, 4) for k in range(19))
CURVE_JOBS = 4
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
        result = measure.conversion(time, *pins, FX, FY, measure.SETTLE)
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
    """The crossing that an inside point predicts if the deviation grows as (ax^2 - REFERENCE^2)^GROWTH, or None."""
    deviation = abs(sweep.signed(ax))
    if deviation == 0:
        return None
    return (REFERENCE ** 2 + (LIMIT / deviation) ** (1 / GROWTH) * (ax ** 2 - REFERENCE ** 2)) ** 0.5


def extrapolated(sweep, lower, upper):
    """The crossing on the secant of the signed deviation against ax^2 through two inside runs, or None where that
    secant does not head for the band's edge."""
    low, high = sweep.signed(lower), sweep.signed(upper)
    if high == 0 or high == low or (high - low) * high <= 0:
        return None
    edge = LIMIT if high > 0 else -LIMIT
    return (upper ** 2 + (edge - high) * (upper ** 2 - lower ** 2) / (high - low)) ** 0.5


def bracket(sweep):
    """The lowest run outside the band and the highest inside run below it (None where there is none)."""
    outside = min((ax for ax in sweep.points if ax != REFERENCE and sweep.outside(ax)), default=None)
    inside = max(ax for ax in sweep.points if outside is None or ax < outside)
    return inside, outside


def excess(sweep, ax, sign):
    """How far the signed deviation lies past the band's edge on the side of sign; negative inside."""
    return sweep.signed(ax) * sign - LIMIT


def search(sweep):
    """The 10 % crossing: the reference and FIRST, then a secant on the signed deviation against ax^2 until an
    inside and an outside run lie at most BRACKET apart, or MOST runs are spent.

    Each probe in a bracket is aimed a little past the secant's crossing toward the bracket's nearer end, so that
    the next bracket is narrow whichever side it lands on. A secant step that did not halve the bracket is
    followed by a halving, so a curve far from ax^2 still converges."""
    sweep.output(REFERENCE)
    sweep.output(FIRST)
    widths = []
    while len(sweep.points) < MOST:
        inside, outside = bracket(sweep)
        if outside is None:
            if inside >= CEILING:
                break
            runs = sorted(ax for ax in sweep.points if ax > REFERENCE)
            guess = extrapolated(sweep, *runs[-2:]) if len(runs) > 1 else None
            if guess is None and inside > REFERENCE:
                guess = predicted(sweep, inside)
            probe = CEILING if guess is None else min(max(guess + NUDGE, inside + NUDGE), CEILING)
        elif outside - inside <= BRACKET + 1e-9:
            break
        else:
            widths.append(outside - inside)
            sign = 1 if sweep.signed(outside) > 0 else -1
            low, high = excess(sweep, inside, sign), excess(sweep, outside, sign)
            guess = (inside ** 2 + (outside ** 2 - inside ** 2) * -low / (high - low)) ** 0.5
            if outside - guess <= BRACKET - NUDGE:
                probe = guess - NUDGE
            elif guess - inside <= BRACKET - NUDGE:
                probe = guess + NUDGE
            else:
                probe = guess
            stalled = len(widths) > 1 and widths[-1] > widths[-2] / 2
            if stalled or not inside < round(probe, 5) < outside:
                probe = (inside + outside) / 2
        sweep.output(round(probe, 5))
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
        curve.write(f"# written by celtam/linear.py (make linear), drawn blocks extracted, the top level as a schematic, corner {corner}\n")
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
