import math
import re
import subprocess

import numpy as np
import pytest

from celtam import model
from celtam.measure import MeasurementError


def ideal(gain=8.0, cubic=0.0, density=1e-9, **paths):
    """Flat paths of unity gain, no output pole and white output noise, unless told otherwise."""
    values = dict(x_gain=1.0, x_pole=math.inf, x_zero=math.inf, x_delay=0.0, y_gain=1.0, y_pole=math.inf,
                  y_zero=math.inf, y_delay=0.0, output_pole=math.inf)
    values.update(paths)
    return model.Parameters(gain=gain, cubic=cubic, noise_frequency=(1e6, 300e6), noise_density=(density, density),
                            **values)


# PATH FITS

def single_pole(frequency, gain, pole):
    return gain / (1 + 1j * frequency / pole)


def test_pole_fit_known_path():
    frequency = np.linspace(3.5e9, 4.5e9, 41)
    gain, pole = model.fit_pole(frequency, single_pole(frequency, 0.65, 10e9))
    assert gain == pytest.approx(0.65, rel=1e-6)
    assert pole == pytest.approx(10e9, rel=1e-6)


def test_pole_fit_tells_a_pole_from_half_of_it():
    frequency = np.linspace(3.5e9, 4.5e9, 41)
    _, pole = model.fit_pole(frequency, single_pole(frequency, 0.65, 5e9))
    assert pole == pytest.approx(5e9, rel=1e-6)


def test_path_fit_flat_path_has_no_pole_or_zero():
    frequency = np.linspace(3.5e9, 4.5e9, 41)
    gain, pole, zero = model.fit_path(frequency, 0.99 * (1 + 0.0001 * (frequency - 4e9) / 1e9))
    assert gain == pytest.approx(0.99, rel=1e-3)
    assert pole == math.inf and zero == math.inf


def test_path_fit_rising_path_gets_a_zero():
    frequency = np.linspace(3.5e9, 4.5e9, 41)
    gain, pole, zero = model.fit_path(frequency, model.path(frequency, 0.25, math.inf, 12e9))
    assert gain == pytest.approx(0.25, rel=1e-6)
    assert zero == pytest.approx(12e9, rel=1e-6)
    assert pole == math.inf
    with pytest.raises(MeasurementError):
        model.fit_pole(frequency, model.path(frequency, 0.25, math.inf, 12e9))


def test_path_fit_peaked_path_fails():
    frequency = np.linspace(3.5e9, 4.5e9, 41)
    with pytest.raises(MeasurementError):
        model.fit_path(frequency, 1 - 0.2 * ((frequency - 4e9) / 1e9) ** 2)


def test_excess_delay_of_a_pure_pole_is_zero_and_of_a_delay_is_the_delay():
    frequency = np.linspace(3.5e9, 4.5e9, 41)
    response = single_pole(frequency, 0.7, 8e9)
    assert model.excess_delay(frequency, response, 8e9) == pytest.approx(0, abs=1e-16)
    delayed = response * np.exp(-2j * np.pi * frequency * 12e-12)
    assert model.excess_delay(frequency, delayed, 8e9) == pytest.approx(12e-12, rel=1e-3)
    leading = model.path(frequency, 0.25, math.inf, 12e9, delay=-3e-12)
    assert model.excess_delay(frequency, leading, math.inf, 12e9) == pytest.approx(-3e-12, rel=1e-3)


# CUBIC FIT

@pytest.mark.parametrize("sign", [1, -1])
def test_cubic_fit_known_curve_and_sign(sign):
    amplitudes = np.array(model.FIT_AX)
    outputs = sign * 0.2 * amplitudes * (1 - 4.0 * amplitudes ** 2)
    slope, relative = model.fit_cubic(amplitudes, outputs)
    assert slope == pytest.approx(sign * 0.2, rel=1e-9)
    assert relative == pytest.approx(-4.0, rel=1e-9)


def test_cubic_fit_needs_three_points():
    with pytest.raises(MeasurementError):
        model.fit_cubic([0.025, 0.1], [0.005, 0.02])


# MODEL EQUATIONS

@pytest.mark.parametrize("sign", [1, -1])
def test_model_known_product_and_flipped_sign(sign):
    # K x y with K = 8 V^-1 gives A_out = K Ax Ay / 2, a gain of 20 log10(4) dBV^-1, whatever K's sign
    parameters = ideal(gain=sign * 8.0)
    time, x, y = model.tone_record(0.05, 0.05, 4.0e9, 3.9e9, 200e-9)
    out = model.run(parameters, x, y)
    result = model.measure.conversion(time, x, -x, y, -y, out / 2, -out / 2, 4.0e9, 3.9e9, 10e-9)
    assert result["gain_db"] == pytest.approx(20 * math.log10(4.0), abs=0.01)
    assert result["sign"] == sign


def test_model_gain_follows_paths_and_cubic():
    parameters = ideal(gain=8.0, cubic=-3.0, x_gain=0.9, y_gain=0.6, y_pole=8e9)
    expected = parameters.tone_output(0.1, 0.05, 4.3e9, 4.2e9) / (0.1 * 0.05)
    assert model.model_gain_db(parameters, 0.1, 0.05, 4.3e9, 4.2e9) == pytest.approx(20 * math.log10(expected),
                                                                                      abs=0.01)
    # the describing function of the cubic at the gate amplitude 0.09 V
    by_hand = 4.0 * 0.9 * 0.6 / math.sqrt(1 + (4.2 / 8) ** 2) * (1 - 0.75 * 3.0 * 0.09 ** 2)
    assert expected == pytest.approx(by_hand, rel=1e-9)


@pytest.mark.parametrize("cubic", [-4.0, 4.0])
def test_range_edge_of_a_known_cubic(cubic):
    parameters = ideal(cubic=cubic)
    edge = parameters.range_edge()
    # (1 + 3/4 c A^2) / (1 + 3/4 c Ar^2) = 1 -+ 0.1, with the sign of c
    reference = 1 + 0.75 * cubic * model.REFERENCE ** 2
    target = (1.1 if cubic > 0 else 0.9) * reference
    assert edge == pytest.approx(math.sqrt((target - 1) / (0.75 * cubic)), abs=2e-5)


def test_range_edge_beyond_the_search_fails():
    with pytest.raises(MeasurementError):
        ideal(cubic=-0.01).range_edge()


def test_dynamic_range_of_a_known_tone_and_white_noise():
    parameters = ideal(gain=8.0, density=100e-9)
    dr_db, signal, noise = model.dynamic_range(parameters, 0.15, length=4e-6)
    # the tone's bin also holds one bin of noise, about 50 uV here
    assert signal == pytest.approx(4.0 * 0.15 * 0.05 / math.sqrt(2), rel=0.01)
    assert noise == pytest.approx(100e-9 * math.sqrt(249e6), rel=0.03)
    assert dr_db == pytest.approx(20 * math.log10(signal / (100e-9 * math.sqrt(249e6))), abs=0.3)


def test_dynamic_range_record_is_seeded():
    parameters = ideal(density=100e-9)
    assert model.dynamic_range(parameters, 0.15, length=1e-6) == model.dynamic_range(parameters, 0.15, length=1e-6)


def test_band_ratio_needs_whole_periods():
    with pytest.raises(MeasurementError):
        model.band_ratio(np.cos(2 * np.pi * 100e6 * np.arange(1001) / model.RATE), 100e6)


@pytest.mark.parametrize("sign", [1, -1])
def test_correlation_peaks_at_the_path_delay_with_the_product_sign(sign):
    parameters = ideal(gain=sign * 8.0, x_delay=20e-12)
    delays = np.arange(-100e-12, 101e-12, 5e-12)
    values = model.correlation(parameters, delays)
    peak = np.argmax(sign * values)
    # the template is late by 20 ps in its path, so the pulse matches it when it comes 20 ps late as well
    assert delays[peak] == pytest.approx(20e-12, abs=2.5e-12)
    assert sign * values[peak] > 0


# TRANSISTOR RUNS

KNOWN = dict(gain=13.5, cubic=-5.0, x_gain=0.99, x_pole=math.inf, y_gain=0.69, y_pole=10e9, y_zero=math.inf,
             output_pole=1.2e9,
             density=5e-9)


def fake_ngspice(sign=1, known=KNOWN, noise_temp=model.NOISE_TEMP):
    """Stands in for ngspice: writes what the model's decks ask for, from a multiplier of known parameters."""
    parameters = ideal(gain=sign * known["gain"], cubic=known["cubic"], x_gain=known["x_gain"],
                       x_pole=known["x_pole"], y_gain=known["y_gain"], y_pole=known["y_pole"], y_zero=known["y_zero"],
                       output_pole=known["output_pole"], density=known["density"])

    def rows(columns):
        return "\n".join(" ".join(f"{value:.12e}" for value in row) for row in zip(*columns)) + "\n"

    def run(argv, cwd, stdout, stderr):
        deck = (cwd / argv[-1]).read_text()
        stdout.write("Using SPARSE 1.3 as Direct Linear Solver\n")
        if "wrdata noise.txt" in deck:
            stdout.write(f"Doing analysis at TEMP = {noise_temp:.6f} and TNOM = 27.000000\n")
            frequency = np.geomspace(1e6, 300e6, 100)
            density = parameters.density(frequency)
            (cwd / "noise.txt").write_text(rows([frequency, density]))
        elif "wrdata paths_x.txt" in deck:
            frequency = np.linspace(3.5e9, 4.5e9, 41)
            for name, response in (("x", parameters.x_path), ("y", parameters.y_path)):
                h = response(frequency)
                (cwd / f"paths_{name}.txt").write_text(rows([frequency, h.real, h.imag, frequency,
                                                             np.ones_like(frequency), np.zeros_like(frequency)]))
            frequency = np.geomspace(1e6, 3e9, 140)
            z = 680 * parameters.output_path(frequency)
            (cwd / "paths_output.txt").write_text(rows([frequency, z.real, z.imag]))
        else:
            ax, fx, fy = (float(re.search(rf"\.param .*\b{name}=(\S+)", deck).group(1)) for name in ("ax", "fx", "fy"))
            data = re.search(r"wrdata (\S+)", deck).group(1)
            time, x, y = model.tone_record(ax, 0.05, fx, fy, 40e-9, rate=400e9)
            out = model.run(parameters, x, y, rate=400e9)
            (cwd / data).write_text(rows([time, x, time, -x, time, y, time, -y, time, 0.7 + out / 2, time,
                                          0.7 - out / 2]))
        return subprocess.CompletedProcess(argv, 0)

    return run


@pytest.mark.parametrize("sign", [1, -1])
def test_known_multiplier_is_fitted_and_agrees(tmp_path, sign):
    runs = model.Runs(tmp_path, "/run/header.spice", "/run/cells.spice", run=fake_ngspice(sign))
    parameters, figures = model.evaluate(runs.all())
    assert parameters.gain == pytest.approx(sign * KNOWN["gain"], rel=0.005)
    assert parameters.cubic == pytest.approx(KNOWN["cubic"], rel=0.02)
    assert parameters.y_pole == pytest.approx(KNOWN["y_pole"], rel=1e-3)
    assert parameters.output_pole == pytest.approx(KNOWN["output_pole"], rel=1e-3)
    assert figures["gain_error_db"] < 0.02
    edge = parameters.range_edge()
    signal = abs(parameters.tone_output(edge, 0.05, *model.FIT_TONES)) / math.sqrt(2)
    noise = model.measure.integrated_noise(np.geomspace(1e6, 300e6, 100),
                                           parameters.density(np.geomspace(1e6, 300e6, 100)), *model.BAND)
    assert figures["dr_db"] == pytest.approx(20 * math.log10(signal / noise), abs=0.3)
    assert sign * figures["pulse_output_mv"] > 0


def test_noise_at_the_wrong_temperature_fails(tmp_path):
    runs = model.Runs(tmp_path, "/run/header.spice", "/run/cells.spice", run=fake_ngspice(noise_temp=27))
    with pytest.raises(MeasurementError):
        runs.noise()


def test_noise_deck_sets_85_c_after_the_header(tmp_path):
    runs = model.Runs(tmp_path, "/run/header.spice", "/run/cells.spice", run=fake_ngspice())
    runs.noise()
    lines = (tmp_path / "noise.sp").read_text().splitlines()
    assert lines.index(".temp 85") > lines.index(".include /run/header.spice")


def test_missing_raw_file_fails(tmp_path):
    silent = lambda argv, cwd, stdout, stderr: subprocess.CompletedProcess(argv, 0)
    runs = model.Runs(tmp_path, "/run/header.spice", "/run/cells.spice", run=silent)
    with pytest.raises(MeasurementError):
        runs.paths()
    with pytest.raises(MeasurementError):
        runs.two_tone(0.1, *model.CHECK_TONES)


def test_garbled_raw_file_fails(tmp_path):
    (tmp_path / "paths_x.txt").write_text("4.0e9 0.99 0.0 4.0e9 1.0 zero\n4.1e9 0.99 0.0 4.1e9 1.0 0.0\n")
    with pytest.raises(MeasurementError):
        model.ac_response(tmp_path / "paths_x.txt", 2)


def test_failed_ngspice_run_fails(tmp_path):
    failing = lambda argv, cwd, stdout, stderr: subprocess.CompletedProcess(argv, 1)
    runs = model.Runs(tmp_path, "/run/header.spice", "/run/cells.spice", run=failing)
    with pytest.raises(MeasurementError):
        runs.all()


def test_main_without_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert model.main() == 1


def test_rising_y_path_is_fitted_with_a_zero_and_agrees(tmp_path):
    # followers starved of bleed current give a y path that rises through the band, as the nb_master_width fault does
    rising = dict(KNOWN, y_gain=0.25, y_pole=math.inf, y_zero=12e9)
    runs = model.Runs(tmp_path, "/run/header.spice", "/run/cells.spice", run=fake_ngspice(known=rising))
    parameters, figures = model.evaluate(runs.all())
    assert parameters.y_zero == pytest.approx(12e9, rel=1e-3)
    assert parameters.y_pole == math.inf
    assert figures["gain_error_db"] < 0.02
