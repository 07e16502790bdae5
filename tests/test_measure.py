import math

import numpy as np
import pytest

from celtam import measure
from celtam.measure import MeasurementError


# WRDATA FILES

def write_columns(path, scale, *vectors):
    rows = [" ".join(f"{value:.12e} {column[k]:.12e}" for value, column in ((scale[k], c) for c in vectors))
            for k in range(len(scale))]
    path.write_text("\n".join(" " + row for row in rows) + "\n")


def test_wrdata_reads_vectors(tmp_path):
    time = np.linspace(0, 1e-9, 5)
    write_columns(tmp_path / "a.txt", time, 2 * time, -time)
    scale, (first, second) = measure.read_wrdata(tmp_path / "a.txt", 2)
    assert np.allclose(scale, time)
    assert np.allclose(first, 2 * time)
    assert np.allclose(second, -time)


def test_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        measure.read_wrdata(tmp_path / "none.txt", 1)


def test_wrdata_garbled_file_fails():
    with pytest.raises(MeasurementError):
        measure.read_wrdata("tests/cases/garbled_wrdata.txt", 2)


def test_wrdata_wrong_column_count_fails(tmp_path):
    time = np.linspace(0, 1e-9, 5)
    write_columns(tmp_path / "a.txt", time, time)
    with pytest.raises(MeasurementError):
        measure.read_wrdata(tmp_path / "a.txt", 2)


# TONES AND GAIN

def product_run(gain_per_volt, ax, ay, fx=4.0e9, fy=3.9e9, sign=1, points=12001):
    time = np.linspace(0, 40e-9, points)
    x = ax * np.cos(2 * np.pi * fx * time)
    y = ay * np.cos(2 * np.pi * fy * time + 0.3)
    out = sign * 2 * gain_per_volt * x * y + 0.004
    return time, x, -x, y, -y, out / 2 + 0.7, -out / 2 + 0.7


def test_conversion_known_product():
    # K = 8 V^-1 gives A_out = K Ax Ay / 2, so the gain is 20 log10(4) = 12.04 dBV^-1
    time, *pins = product_run(4.0, 0.05, 0.05)
    result = measure.conversion(time, *pins, 4.0e9, 3.9e9, 10e-9)
    assert result["ax"] == pytest.approx(0.05, rel=1e-3)
    assert result["ay"] == pytest.approx(0.05, rel=1e-3)
    assert result["gain_db"] == pytest.approx(20 * math.log10(4.0), abs=0.01)


def test_conversion_catches_factor_of_two():
    time, *pins = product_run(8.0, 0.05, 0.05)
    result = measure.conversion(time, *pins, 4.0e9, 3.9e9, 10e-9)
    assert result["gain_db"] == pytest.approx(20 * math.log10(8.0), abs=0.01)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("tones", [(4.0e9, 3.9e9), (3.9e9, 4.0e9)])
def test_conversion_gives_the_product_sign(sign, tones):
    time, *pins = product_run(4.0, 0.05, 0.05, *tones, sign=sign)
    result = measure.conversion(time, *pins, *tones, 10e-9)
    assert result["sign"] == sign
    assert result["gain_db"] == pytest.approx(20 * math.log10(4.0), abs=0.01)


def test_tone_window_without_whole_periods():
    time = np.linspace(0, 37.3e-9, 9000)
    value = 0.03 * np.sin(2 * np.pi * 3.925e9 * time) + 0.01 * np.cos(2 * np.pi * 3.825e9 * time) + 0.2
    assert measure.tone_amplitude(time, value, 3.925e9, 5e-9, others=[3.825e9]) == pytest.approx(0.03, rel=1e-3)


def test_gain_rejects_zero_amplitude():
    with pytest.raises(MeasurementError):
        measure.gain_db(0.0, 0.05, 0.05)


# LINEAR RANGE

def test_linear_range_known_crossing():
    # compression crossing 10 % exactly at 160 mV
    amplitudes = np.array([0.025, 0.05, 0.1, 0.15, 0.17, 0.25])
    outputs = amplitudes * (1 - 0.1 * (amplitudes / 0.16) ** 2)
    outputs[0] = 0.025
    edge, reached = measure.linear_range(amplitudes, outputs)
    assert reached
    assert edge == pytest.approx(0.160, abs=0.003)


def test_linear_range_expanding_curve():
    # expansion peaks at +12 % near 125 mV, so the range ends on expansion near 110 mV
    amplitudes = np.arange(0.025, 0.2501, 0.005)
    signed = 0.12 * np.exp(-((amplitudes - 0.125) / 0.04) ** 2) - 0.12 * np.exp(-((0.025 - 0.125) / 0.04) ** 2)
    outputs = amplitudes * (1 + signed)
    edge, reached = measure.linear_range(amplitudes, outputs)
    crossing = amplitudes[np.argmax(np.abs(signed) > 0.1)]
    assert reached
    assert crossing - 0.005 <= edge <= crossing
    assert edge < 0.125


def test_linear_range_order_does_not_matter():
    amplitudes = np.array([0.025, 0.1, 0.2, 0.15])
    outputs = amplitudes * np.array([1.0, 1.0, 0.8, 0.95])
    assert measure.linear_range(amplitudes, outputs) == measure.linear_range(amplitudes[::-1], outputs[::-1])


def test_linear_range_needs_reference():
    with pytest.raises(MeasurementError):
        measure.linear_range([0.05, 0.1], [0.05, 0.1])


# FLATNESS

def test_flatness_both_orders():
    low_high = {3.75e9: -0.4, 4.0e9: 0.0, 4.25e9: 0.7}
    high_low = {3.75e9: 0.7, 4.0e9: 0.0, 4.25e9: -0.4}
    assert measure.flatness(low_high) == pytest.approx(0.7)
    assert measure.flatness(high_low) == pytest.approx(0.7)


def test_flatness_needs_centre():
    with pytest.raises(MeasurementError):
        measure.flatness({3.75e9: 1.0})


# QUADRANTS

def test_quadrants_correct_product():
    pairs = {(1, 1): 0.01, (-1, -1): 0.01, (1, -1): -0.01, (-1, 1): -0.01}
    assert measure.quadrants(0.0, pairs) == 4


def test_quadrants_flipped_sign():
    pairs = {(1, 1): -0.01, (-1, -1): -0.01, (1, -1): 0.01, (-1, 1): 0.01}
    assert measure.quadrants(0.0, pairs) == 0


def test_quadrants_threshold():
    pairs = {(1, 1): 0.0026, (-1, -1): 0.0024, (1, -1): -0.0026, (-1, 1): -0.0024}
    assert measure.quadrants(0.0, pairs) == 2


def test_quadrants_need_four_pairs():
    with pytest.raises(MeasurementError):
        measure.quadrants(0.0, {(1, 1): 0.01})


# LOOP STABILITY

def two_pole_probe(frequency, dc_gain, pole1, pole2, r_out=1e3, z_load=1e4):
    """Tian probe runs around an amplifier with output resistance driving a resistive load."""
    s = 2j * np.pi * frequency
    a = dc_gain / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2)))
    # voltage injection
    vy1 = -1 / (a + 1 + r_out / z_load)
    v1, i1 = vy1 + 1, vy1 / z_load
    # current injection
    vy2 = 1 / ((1 + a) / r_out + 1 / z_load)
    v2, i2 = vy2, vy2 / z_load
    return a * z_load / (z_load + r_out), v1, i1, v2, i2


def test_tian_matches_loop_gain():
    frequency = np.geomspace(1e3, 1e10, 400)
    expected, v1, i1, v2, i2 = two_pole_probe(frequency, 1000, 1e5, 1e8)
    assert np.allclose(measure.tian_loop_gain(v1, i1, v2, i2), expected)


def test_phase_margin_two_poles():
    frequency = np.geomspace(1e3, 1e10, 2000)
    loop = 1000 / ((1 + 1j * frequency / 1e5) * (1 + 1j * frequency / 1e8))
    margin, unity = measure.phase_margin(frequency, loop)
    magnitude = np.abs(loop)
    expected_unity = frequency[np.argmin(np.abs(magnitude - 1))]
    expected = 180 - math.degrees(math.atan(expected_unity / 1e5) + math.atan(expected_unity / 1e8))
    assert unity == pytest.approx(expected_unity, rel=0.01)
    assert margin == pytest.approx(expected, abs=0.5)
    assert 45 < margin < 60


def test_phase_margin_without_crossing_fails():
    frequency = np.geomspace(1e3, 1e6, 50)
    with pytest.raises(MeasurementError):
        measure.phase_margin(frequency, 0.5 * np.ones(50))


# SETTLING

def test_settle_time_known_exponential():
    time = np.linspace(0, 2e-6, 20001)
    value = 0.7 * (1 - np.exp(-time / 100e-9))
    # within 1 % after 100 ns times ln(100)
    assert measure.settle_time(time, value) == pytest.approx(100e-9 * math.log(100), rel=0.01)


def test_settle_time_unsettled_fails():
    time = np.linspace(0, 2e-6, 2001)
    with pytest.raises(MeasurementError):
        measure.settle_time(time, 0.7 * time / 2e-6)


# NOISE

def test_integrated_white_noise():
    frequency = np.geomspace(1e5, 1e9, 200)
    density = np.full_like(frequency, 10e-9)
    expected = 10e-9 * math.sqrt(249e6)
    assert measure.integrated_noise(frequency, density, 1e6, 250e6) == pytest.approx(expected, rel=1e-3)


def test_integrated_noise_short_sweep_fails():
    frequency = np.geomspace(1e7, 1e9, 20)
    with pytest.raises(MeasurementError):
        measure.integrated_noise(frequency, np.ones(20), 1e6, 250e6)


def test_worst_both_orders():
    assert measure.worst({"tt": 12.5, "slow_cold": 11.0}) == ("slow_cold", 11.0)
    assert measure.worst({"slow_cold": 11.0, "tt": 12.5}) == ("slow_cold", 11.0)
    assert measure.worst({"tt": 1.0, "fast_hot": 3.0}, key=max) == ("fast_hot", 3.0)


def test_wrdata_complex_reads_ngspice_layout():
    scale, (first, second) = measure.read_wrdata_complex("tests/cases/ac_rc_wrdata.txt", 2)
    assert scale[0] == pytest.approx(1e3)
    # first-order RC of 1 kohm and 1 nF: v(b) = 1 / (1 + j w RC)
    expected = 1 / (1 + 1j * 2 * np.pi * scale * 1e-6)
    assert np.allclose(first, expected, rtol=1e-6)
    assert np.allclose(second, -(1 - expected) / 1e3, rtol=1e-5)


def test_window_mean_uneven_steps():
    time = np.array([0.0, 1.0, 1.5, 4.0])
    assert measure.window_mean(time, 2 * np.ones(4), 0.0) == pytest.approx(2.0)
    assert measure.window_mean(time, time, 0.0) == pytest.approx(2.0)
