import os
import subprocess
import sys
from pathlib import Path

from celtam import measure
from celtam.measure import MeasurementError

REFERENCE = 0.025
COARSE = (0.025, 0.100, 0.150, 0.200, 0.250)
CURVE = tuple(round(0.025 + 0.0125 * k, 4) for k in range(19))
STEP = 0.010
LIMIT = 0.10
FX = 4.0e9
FY = 3.9e9

DECK = """Celtam linearity point, x at {ax_mv:.1f} mV
.include {header}
.include {netlist}
.param ax={ax} ay=0.05 fx={fx} fy={fy}
.option num_threads=1 method=gear reltol=1e-4
vdd vdd 0 {{vdd}}
iref vdd iref 100u
vxp sourcexp 0 dc 0 sin(0 {{2*ax}} {{fx}})
vxn sourcexn 0 dc 0 sin(0 {{-2*ax}} {{fx}})
vyp sourceyp 0 dc 0 sin(0 {{2*ay}} {{fy}})
vyn sourceyn 0 dc 0 sin(0 {{-2*ay}} {{fy}})
rxp sourcexp xp 50
rxn sourcexn xn 50
ryp sourceyp yp 50
ryn sourceyn yn 50
vcm cm 0 0.6
coutp outp 0 0.5p
coutn outn 0 0.5p
routp outp cm 10k
routn outn cm 10k
xdut xp xn yp yn outp outn iref vdd 0 celtam
.control
save v(xp) v(xn) v(yp) v(yn) v(outp) v(outn)
tran 2.5p 40n 0 2.5p
wrdata {data} v(xp) v(xn) v(yp) v(yn) v(outp) v(outn)
.endc
.end
"""


class Sweep:
    """Runs the whole macro at one x amplitude at a time, in the run folder signoff gives."""

    def __init__(self, folder, header, netlist, run=subprocess.run):
        self.folder = Path(folder)
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.run = run
        self.points = {}

    def output(self, ax):
        if ax in self.points:
            return self.points[ax]
        name = f"linear_{ax * 1e3:.2f}mv"
        deck = self.folder / f"{name}.sp"
        data = self.folder / f"{name}.txt"
        deck.write_text(DECK.format(ax_mv=ax * 1e3, header=self.header, netlist=self.netlist,
                                    ax=ax, fx=FX, fy=FY, data=data.name))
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

    def outside(self, ax):
        amplitudes, outputs = self.measured()
        _, signed = measure.deviation(amplitudes, outputs, REFERENCE)
        return abs(signed[amplitudes.index(self.points[ax][0])]) > LIMIT


def search(sweep):
    """The 10 % crossing: coarse points first, then halving the bracket to at most STEP."""
    sweep.output(REFERENCE)
    inside = REFERENCE
    for ax in COARSE[1:]:
        sweep.output(ax)
        if sweep.outside(ax):
            low, high = inside, ax
            while high - low > STEP:
                middle = round((low + high) / 2, 5)
                sweep.output(middle)
                if sweep.outside(middle):
                    high = middle
                else:
                    low = middle
            break
        inside = ax
    amplitudes, outputs = sweep.measured()
    return measure.linear_range(amplitudes, outputs, REFERENCE, LIMIT)


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        sweep = Sweep(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        print(f"error: {missing} is not set", file=sys.stderr)
        return 1
    try:
        if os.environ.get("CELTAM_LINEAR_CURVE"):
            for ax in CURVE:
                sweep.output(ax)
        edge, reached = search(sweep)
        amplitudes, outputs = sweep.measured()
        amplitudes, signed = measure.deviation(amplitudes, outputs, REFERENCE)
    except (MeasurementError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    with open(Path(folder) / "linear_curve.csv", "w") as curve:
        corner = os.environ.get("SIGNOFF_CORNER", "unknown")
        curve.write(f"# written by celtam/linear.py (make linear), schematic, corner {corner}\n")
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
