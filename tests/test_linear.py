import re
import subprocess

import numpy as np
import pytest

from celtam import linear
from celtam.measure import MeasurementError


def fake_ngspice(shape):
    """Stands in for ngspice: writes the pins and outputs of a multiplier whose gain follows shape(ax)."""

    def run(argv, cwd, stdout, stderr):
        deck = (cwd / argv[-1]).read_text()
        ax = float(re.search(r"\.param ax=(\S+)", deck).group(1))
        data = re.search(r"wrdata (\S+)", deck).group(1)
        time = np.linspace(0, 40e-9, 4001)
        x = ax * np.cos(2 * np.pi * linear.FX * time)
        y = 0.05 * np.cos(2 * np.pi * linear.FY * time)
        out = 4.0 * shape(ax) * ax * 0.05 * np.cos(2 * np.pi * 100e6 * time)
        columns = [x, -x, y, -y, 0.7 + out / 2, 0.7 - out / 2]
        rows = [" ".join(f"{time[k]:.9e} {c[k]:.9e}" for c in columns) for k in range(time.size)]
        (cwd / data).write_text("\n".join(rows) + "\n")
        return subprocess.CompletedProcess(argv, 0)

    return run


def first_crossing(shape):
    grid = np.linspace(0.025, 0.25, 4501)
    signed = shape(grid) / shape(0.025) - 1
    return grid[np.argmax(np.abs(signed) > 0.1)]


def test_search_finds_expansion_edge(tmp_path):
    # gain rises 12 % by 140 mV and falls back after, as followers with too little gm make it do
    shape = lambda ax: 1 + 0.12 * np.exp(-((ax - 0.14) / 0.05) ** 2)
    sweep = linear.Sweep(tmp_path, "header.spice", "cells.spice", run=fake_ngspice(shape))
    edge, reached = linear.search(sweep)
    assert reached
    assert edge == pytest.approx(first_crossing(shape), abs=0.003)


def test_search_stops_on_failed_run(tmp_path):
    failing = lambda argv, cwd, stdout, stderr: subprocess.CompletedProcess(argv, 1)
    sweep = linear.Sweep(tmp_path, "header.spice", "cells.spice", run=failing)
    with pytest.raises(MeasurementError):
        linear.search(sweep)


# TWO-TONE DECK

SIM = """Celtam two-tone test deck
.lib cornerMOSlv.lib mos_tt
.include ../spice/quad.spice
.include ../spice/celtam.spice
.param ax=0.05 ay=0.05 fx=4.0e9 fy=3.9e9
vxp sourcexp 0 dc 0 sin(0 {2*ax} {fx})
.control
tran 2.5p 40n 0 2.5p
wrdata sim.txt v(xp) v(outp)
.endc
.end
"""


def test_two_tone_deck_fills_header_tones_and_data():
    deck = linear.two_tone_deck(SIM, "/run/header.spice", "/run/cells.spice", 0.15, 0.04, 4.1e9, 4.0e9, "point.txt",
                                folder="/project/benches")
    lines = deck.splitlines()
    assert lines[1:4] == [".include /run/header.spice", ".include /run/cells.spice", ".include /project/spice/celtam.spice"]
    assert ".lib" not in deck and "../spice" not in deck and "quad.spice" not in deck
    assert ".param ax=0.15 ay=0.04 fx=4.1e+09 fy=4e+09" in lines
    assert "wrdata point.txt v(xp) v(outp)" in lines
    assert "sim.txt" not in deck


@pytest.mark.parametrize("broken", [
    "",
    SIM.replace(".param ax=0.05 ay=0.05 fx=4.0e9 fy=3.9e9\n", ""),
    SIM.replace(" fy=3.9e9", ""),
    SIM.replace("wrdata sim.txt v(xp) v(outp)\n", ""),
    SIM.replace(".lib cornerMOSlv.lib mos_tt\n.include ../spice/quad.spice\n.include ../spice/celtam.spice\n", ""),
])
def test_two_tone_deck_without_filled_lines_fails(broken):
    with pytest.raises(MeasurementError):
        linear.two_tone_deck(broken, "h", "n", 0.1, 0.05, 4e9, 3.9e9, "d.txt")


def test_sweep_fills_the_sim_bench(tmp_path):
    shape = lambda ax: np.ones_like(ax)
    sweep = linear.Sweep(tmp_path, "/run/header.spice", "/run/cells.spice", run=fake_ngspice(shape))
    sweep.output(0.1)
    deck = (tmp_path / "linear_100.00mv.sp").read_text()
    assert ".param ax=0.1 ay=0.05 fx=4e+09 fy=3.9e+09" in deck.splitlines()
    assert "wrdata linear_100.00mv.txt " in deck
    assert deck.splitlines()[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]


def test_search_finds_the_crossing_in_four_runs(tmp_path):
    # a curve that compresses with ax^2, as the extracted core's does, needs the reference, 150 mV and one pair
    shape = lambda ax: 1 - 4.2 * ax ** 2
    sweep = linear.Sweep(tmp_path, "header.spice", "cells.spice", run=fake_ngspice(shape))
    edge, reached = linear.search(sweep)
    assert reached
    assert edge == pytest.approx(first_crossing(shape), abs=0.0002)
    assert len(sweep.points) == 4


@pytest.mark.parametrize("shape", [
    lambda ax: 1 - 0.1 * (ax / 0.16) ** 2,
    lambda ax: 1 - 0.1 * (ax / 0.12) ** 2,
    lambda ax: 1 - 0.1 * (ax / 0.17) ** 4,
    lambda ax: 1 + 0.1 * (ax / 0.19) ** 2,
])
def test_search_finds_edges_below_and_above_the_first_probe(tmp_path, shape):
    sweep = linear.Sweep(tmp_path, "header.spice", "cells.spice", run=fake_ngspice(shape))
    edge, reached = linear.search(sweep)
    assert reached
    assert edge == pytest.approx(first_crossing(shape), abs=0.0002)
    assert len(sweep.points) <= linear.MOST


def test_search_stops_at_the_ceiling_without_a_crossing(tmp_path):
    shape = lambda ax: 1 - 0.01 * ax
    sweep = linear.Sweep(tmp_path, "header.spice", "cells.spice", run=fake_ngspice(shape))
    edge, reached = linear.search(sweep)
    assert not reached
    assert edge == pytest.approx(linear.CEILING, abs=0.001)
