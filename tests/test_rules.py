import importlib.util
import pathlib
import subprocess
import sys

import pytest

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rules.py"
SPEC = importlib.util.spec_from_file_location("rules", SCRIPT)
rules = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(rules)

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL1, METAL2, TOPMETAL2 = (8, 0), (10, 0), (134, 0)


# DRAWING
def draw(path, boxes):
    """boxes: (layer, datatype, x1, y1, x2, y2) in um, all in one top cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for (layer, datatype), x1, y1, x2, y2 in boxes:
        top.shapes(layout.layer(layer, datatype)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return str(path)


def tie(x, y):
    return [(ACTIV, x, y, x + 1, y + 1), (PSD, x - 0.1, y - 0.1, x + 1.1, y + 1.1)]


def counts(path):
    result = rules.measure(path)
    return len(result["LU.b"]), {rule: len(places) for rule, places in result["wide"].items()}


# LATCH-UP
@pytest.mark.parametrize("gap, expected", [(19.5, 0), (20.5, 1)])
def test_latchup_distance(tmp_path, gap, expected):
    # N+ active 1 um square whose far edge lies gap um right of the tie
    path = draw(tmp_path / "lu.gds", tie(0, 0) + [(ACTIV, gap, 0, 1 + gap, 1)])
    assert counts(path)[0] == expected


def test_latchup_diagonal_is_euclidean(tmp_path):
    # 15 um across and 15 um up from the tie's corner is 21.2 um away, though each axis is under 20
    path = draw(tmp_path / "lu.gds", tie(0, 0) + [(ACTIV, 16, 16, 17, 17)])
    assert counts(path)[0] == 1


def test_latchup_counts_every_part(tmp_path):
    # a strip that starts near the tie but runs 30 um away fails, where an interacting test would pass it
    path = draw(tmp_path / "lu.gds", tie(0, 0) + [(ACTIV, 2, 0, 32, 1)])
    assert counts(path)[0] == 1


def test_latchup_ignores_nwell_and_ties(tmp_path):
    # P+ active far away and N+ active inside an NWell are no LU.b cases
    boxes = tie(0, 0) + [(ACTIV, 40, 0, 41, 1), (PSD, 39.9, -0.1, 41.1, 1.1),
                         (ACTIV, 60, 0, 61, 1), (NWELL, 59, -1, 62, 2)]
    assert counts(draw(tmp_path / "lu.gds", boxes))[0] == 0


# WIDE METAL
@pytest.mark.parametrize("space, expected", [(0.20, 1), (0.23, 0)])
def test_metal1_beside_wide(tmp_path, space, expected):
    # a 0.4 um line beside a 0.2 um line over 2 um
    boxes = [(METAL1, 0, 0, 0.4, 2), (METAL1, 0.4 + space, 0, 0.6 + space, 2)]
    assert counts(draw(tmp_path / "m1.gds", boxes))[1]["M1.e"] == expected


def test_metal1_narrow_or_short_run(tmp_path):
    # two 0.3 um lines (not wider than 0.3) at 0.2 um, and a wide line over a 0.9 um run
    boxes = [(METAL1, 0, 0, 0.3, 2), (METAL1, 0.5, 0, 0.8, 2),
             (METAL1, 5, 0, 5.4, 2), (METAL1, 5.6, 1.1, 5.8, 2.0)]
    assert counts(draw(tmp_path / "m1.gds", boxes))[1]["M1.e"] == 0


@pytest.mark.parametrize("space, expected", [(0.22, 1), (0.25, 0)])
def test_metal2_beside_wide(tmp_path, space, expected):
    boxes = [(METAL2, 0, 0, 0.5, 2), (METAL2, 0.5 + space, 0, 0.7 + space, 2)]
    assert counts(draw(tmp_path / "m2.gds", boxes))[1]["M2.e"] == expected


@pytest.mark.parametrize("space, expected", [(0.5, 1), (0.65, 0)])
def test_metal2_beside_very_wide(tmp_path, space, expected):
    # 12 um wide plate beside a line over a 12 um run
    boxes = [(METAL2, 0, 0, 12, 12), (METAL2, 12 + space, 0, 12.3 + space, 12)]
    assert counts(draw(tmp_path / "m2.gds", boxes))[1]["M2.f"] == expected


@pytest.mark.parametrize("space, run, expected", [(4.0, 60, 1), (5.5, 60, 0), (4.0, 40, 0)])
def test_topmetal2(tmp_path, space, run, expected):
    boxes = [(TOPMETAL2, 0, 0, 6, run), (TOPMETAL2, 6 + space, 0, 8 + space, run)]
    assert counts(draw(tmp_path / "tm2.gds", boxes))[1]["TM2.bR"] == expected


# COMMAND
def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *args], capture_output=True, text=True)


def test_command_counts_and_fails(tmp_path):
    path = draw(tmp_path / "bad.gds", tie(0, 0) + [(ACTIV, 25, 0, 26, 1), (METAL1, 0, 5, 0.4, 7), (METAL1, 0.6, 5, 0.8, 7)])
    result = run(path)
    assert result.returncode == 1
    assert "LU.b violations = 1" in result.stdout
    assert "wide_metal_spacing violations = 1" in result.stdout


def test_command_passes_clean(tmp_path):
    path = draw(tmp_path / "good.gds", tie(0, 0) + [(ACTIV, 5, 0, 6, 1)])
    result = run(path)
    assert result.returncode == 0
    assert "LU.b violations = 0" in result.stdout


def test_missing_gds_fails(tmp_path):
    result = run(str(tmp_path / "none.gds"))
    assert result.returncode == 2
    assert "no GDS" in result.stderr


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 3)
    assert run(str(path)).returncode == 2


def test_empty_gds_fails(tmp_path):
    assert run(draw(tmp_path / "empty.gds", [])).returncode == 2
