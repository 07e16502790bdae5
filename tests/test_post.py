import numpy as np
import pytest

from celtam import post
from celtam.measure import MeasurementError


def write(path, time, *columns):
    rows = [" ".join(f"{time[k]:.9e} {c[k]:.9e}" for c in columns) for k in range(time.size)]
    path.write_text("\n".join(rows) + "\n")


def quadrant_files(folder, product_sign):
    time = np.linspace(0, 20e-9, 2001)
    for name, (sx, sy) in {"none": (0, 0), **post.QUADRANT_PAIRS}.items():
        level = 0.011 * sx * sy * product_sign
        ripple = 0.002 * np.cos(2 * np.pi * 8e9 * time) * abs(sx * sy)
        write(folder / f"quadrant_{name}", time, 0.62 + level / 2 + ripple, 0.62 - level / 2 - ripple)


def test_quadrant_counts_correct_product(tmp_path):
    quadrant_files(tmp_path, 1)
    figures = post.quadrant(tmp_path)
    assert figures["correct"] == 4
    assert figures["shift_plusminus_mv"] == pytest.approx(-11.0, abs=0.05)


def test_quadrant_flipped_sign_counts_none(tmp_path):
    quadrant_files(tmp_path, -1)
    assert post.quadrant(tmp_path)["correct"] == 0


def test_quadrant_missing_run_fails(tmp_path):
    quadrant_files(tmp_path, 1)
    (tmp_path / "quadrant_minusplus").unlink()
    with pytest.raises(MeasurementError):
        post.quadrant(tmp_path)


def test_noise_needs_sparse_solver(tmp_path):
    frequency = np.geomspace(1e6, 3e8, 50)
    write(tmp_path / "noise.txt", frequency, np.full(50, 5e-9))
    (tmp_path / "run.log").write_text("Using KLU as Direct Linear Solver\n")
    with pytest.raises(MeasurementError):
        post.noise(tmp_path)
    (tmp_path / "run.log").write_text("Using SPARSE 1.3 as Direct Linear Solver\n")
    assert post.noise(tmp_path)["out_uvrms"] == pytest.approx(5e-9 * np.sqrt(249e6) * 1e6, rel=1e-3)


def test_supply_current_sign_and_offset(tmp_path):
    time = np.linspace(0, 50e-9, 501)
    # ngspice gives the current into the source's positive node, negative for a supply that delivers
    write(tmp_path / "supply.txt", time, np.full(501, 0.6200), np.full(501, 0.6170), np.full(501, -3.0e-3))
    figures = post.supply(tmp_path)
    assert figures["idd_ma"] == pytest.approx(3.0)
    assert figures["offset_mv"] == pytest.approx(3.0)


def test_main_fails_without_run_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["post", "sim"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
