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


# REFERENCE START-UP AND LOOP

def started_file(folder, y, output, ptat):
    # wrdata after an operating point: each vector as a pair of scale and value on one row
    folder.joinpath("started.txt").write_text(f" 1 {y:.9e} 1 {output:.9e} 1 {ptat:.9e}\n")


def startup_files(folder, y_final, output_final, y_tau=150e-9, output_tau=300e-9):
    time = np.linspace(0, 3e-6, 3001)
    y = y_final * (1 - np.exp(-time / y_tau))
    output = output_final * (1 - np.exp(-time / output_tau))
    write(folder / "startup.txt", time, y, output, np.full(time.size, 0.055))


def test_startup_settles_to_started_value(tmp_path):
    started_file(tmp_path, 0.65, 14e-6, 0.055)
    startup_files(tmp_path, 0.65, 14e-6)
    figures = post.startup(tmp_path)
    # 1 % of an exponential is reached after ln(100) time constants
    assert figures["settle_ns"] == pytest.approx(150 * np.log(100), abs=2)
    assert figures["reference_settle_ns"] == pytest.approx(300 * np.log(100), abs=2)


# A reference resting at half its started current, as a core held in its dead zone would, and Y held at the supply,
# as with the core off, each give the record's length; the other figure settles as usual.
@pytest.mark.parametrize("y_final, output_final, stuck, settled, tau", [
    (0.65, 7e-6, "reference_settle_ns", "settle_ns", 150),
    (1.2, 14e-6, "settle_ns", "reference_settle_ns", 300),
])
def test_startup_stuck_gives_the_record_length(tmp_path, y_final, output_final, stuck, settled, tau):
    started_file(tmp_path, 0.65, 14e-6, 0.055)
    startup_files(tmp_path, y_final, output_final)
    figures = post.startup(tmp_path)
    assert figures[stuck] == pytest.approx(3000)
    assert figures[settled] == pytest.approx(tau * np.log(100), abs=2)


def test_startup_unstarted_operating_point_fails(tmp_path):
    started_file(tmp_path, 0.65, 1e-9, 0.0)
    startup_files(tmp_path, 0.65, 1e-9)
    with pytest.raises(MeasurementError):
        post.startup(tmp_path)


def test_startup_missing_or_garbled_started_point_fails(tmp_path):
    startup_files(tmp_path, 0.65, 14e-6)
    with pytest.raises(MeasurementError):
        post.startup(tmp_path)
    tmp_path.joinpath("started.txt").write_text(" 1 0.65 1 nan-ish 1 0.055\n")
    with pytest.raises(MeasurementError):
        post.startup(tmp_path)


# POWER-DOWN

def wake_record(path, since, y_tau=200e-9, drop_tau=400e-9, y_final=0.65, drop_final=0.2, output_step=0.0, end=3.5e-6):
    # Everything held at zero in power-down until since, then rising to its final value
    time = np.linspace(0, end, 3501)
    rise = lambda tau: np.where(time < since, 0.0, 1 - np.exp(-np.clip(time - since, 0, None) / tau))
    output = output_step * np.where(time < since, 0.0, np.exp(-np.clip(time - since, 0, None) / 100e-9))
    write(path, time, y_final * rise(y_tau), drop_final * rise(drop_tau), output)


def wake_started(folder, drop=0.2):
    folder.joinpath("started.txt").write_text(f" 1 0.65 1 {drop:.9e} 1 0.0\n")


def test_wake_counts_from_release(tmp_path):
    wake_started(tmp_path)
    # a 10 mV differential step at release, within 1 mV after ln(10) of its 100 ns
    wake_record(tmp_path / "wake.txt", post.WAKE_RELEASE, output_step=0.01)
    figures = post.wake(tmp_path)
    assert figures["y_ns"] == pytest.approx(200 * np.log(100), abs=2)
    assert figures["reference_ns"] == pytest.approx(400 * np.log(100), abs=2)
    assert figures["output_ns"] == pytest.approx(100 * np.log(10), abs=2)
    assert figures["wake_ns"] == figures["reference_ns"]
    assert figures["y_down_v"] == pytest.approx(0.0, abs=1e-9)


def test_wake_stuck_reference_gives_the_record_length(tmp_path):
    wake_started(tmp_path)
    # a core held in its zero state after release: the drop across R_A stays at half its started value
    wake_record(tmp_path / "wake.txt", post.WAKE_RELEASE, drop_final=0.1)
    assert post.wake(tmp_path)["wake_ns"] == pytest.approx(2500)


def test_wake_unstarted_operating_point_fails(tmp_path):
    wake_started(tmp_path, drop=0.001)
    wake_record(tmp_path / "wake.txt", post.WAKE_RELEASE)
    with pytest.raises(MeasurementError):
        post.wake(tmp_path)


def test_modes_each_case_from_its_last_event(tmp_path):
    wake_started(tmp_path)
    for case, since in post.MODE_CASES.items():
        wake_record(tmp_path / f"modes_{case}.txt", since, end=since + 2.5e-6)
    figures = post.modes(tmp_path)
    for case in post.MODE_CASES:
        assert figures[f"{case}_ns"] == pytest.approx(400 * np.log(100), abs=3)
    assert figures["slowest_ns"] == max(figures[f"{case}_ns"] for case in post.MODE_CASES)


def test_modes_missing_case_fails(tmp_path):
    wake_started(tmp_path)
    wake_record(tmp_path / "modes_pulse.txt", post.MODE_CASES["pulse"])
    with pytest.raises(MeasurementError):
        post.modes(tmp_path)


def pd_file(path, supply_ua, load_ua, end=200e-9):
    # i(vdd) and i(vcm) are negative while the sources deliver current
    time = np.linspace(0, end, 201)
    flat = lambda value: np.full(time.size, value)
    write(path, time, flat(-supply_ua * 1e-6), flat(-load_ua * 1e-6), flat(0.6), flat(0.6), flat(0.09), flat(0.016))


def test_pd_currents_and_levels(tmp_path):
    pd_file(tmp_path / "pd_off.txt", 0.04, -0.001)
    pd_file(tmp_path / "pd_on.txt", 0.05, -0.001)
    figures = post.pd(tmp_path)
    assert figures["idd_off_ua"] == pytest.approx(0.04)
    assert figures["idd_iref_ua"] == pytest.approx(0.05)
    assert figures["load_off_ua"] == pytest.approx(-0.001)
    assert figures["outp_off_v"] == pytest.approx(0.6)
    assert figures["mirror_gate_iref_v"] == pytest.approx(0.016)


def test_pd_short_record_fails(tmp_path):
    pd_file(tmp_path / "pd_off.txt", 0.04, 0.0, end=50e-9)
    pd_file(tmp_path / "pd_on.txt", 0.04, 0.0)
    with pytest.raises(MeasurementError):
        post.pd(tmp_path)


def refloop_files(folder, loop_gain, frequency):
    # With no current in the first run and no voltage in the second, the probe formula reduces to
    # T = -1 / (1 - 1 / v1), so v1 = T / (1 + T) gives back T.
    v1 = loop_gain / (1 + loop_gain)
    zero = np.zeros(frequency.size)
    for name, (v, i) in {"refloop_voltage.txt": (v1, zero), "refloop_current.txt": (zero, zero)}.items():
        rows = [f"{f:.9e} {a.real:.9e} {a.imag:.9e} {f:.9e} {b.real:.9e} {b.imag:.9e}"
                for f, a, b in zip(frequency, v, i)]
        folder.joinpath(name).write_text("\n".join(rows) + "\n")


def two_pole_margin(gain, first, second):
    # margin of gain / ((1 + jf/first)(1 + jf/second)) from its unity-gain frequency, solved on a fine grid
    f = np.geomspace(first, 1e3 * second, 200001)
    magnitude = gain / np.sqrt((1 + (f / first) ** 2) * (1 + (f / second) ** 2))
    unity = f[np.argmin(np.abs(magnitude - 1))]
    return 180 - np.degrees(np.arctan(unity / first) + np.arctan(unity / second))


def test_refloop_phase_margin_of_two_poles(tmp_path):
    frequency = np.geomspace(10, 1e10, 361)
    s = 1j * frequency
    loop_gain = 100 / ((1 + s / 1e5) * (1 + s / 1e7))
    refloop_files(tmp_path, loop_gain, frequency)
    figures = post.refloop(tmp_path)
    assert figures["pm_deg"] == pytest.approx(two_pole_margin(100, 1e5, 1e7), abs=0.5)
    assert figures["dc_gain_db"] == pytest.approx(40, abs=0.01)


def test_refloop_missing_run_fails(tmp_path):
    frequency = np.geomspace(10, 1e10, 361)
    refloop_files(tmp_path, 100 / (1 + 1j * frequency / 1e5), frequency)
    tmp_path.joinpath("refloop_current.txt").unlink()
    with pytest.raises(MeasurementError):
        post.refloop(tmp_path)


# PULSE CORRELATION

def stepped_record(period, slide, start, pulses, carrier, sigma, amplitude, phase, offset=0.5e-3):
    """Output difference that holds each period's known correlation value, on a constant offset."""
    delays = start + slide * np.arange(pulses)
    values = (amplitude * np.exp(-delays ** 2 / (4 * sigma ** 2))
              * np.cos(2 * np.pi * carrier * delays + np.radians(phase)))
    time = np.linspace(0, period * (pulses + 1), 200 * (pulses + 1) + 1)
    index = np.floor(time / period).astype(int) - 1
    difference = offset + np.where(index >= 0, values[np.clip(index, 0, pulses - 1)], 0.0)
    return time, difference, delays, values


@pytest.mark.parametrize("amplitude,phase", [(3e-3, 30.0), (-3e-3, 30.0), (2e-3, -75.0)])
def test_correlation_known_curve_and_flipped_sign(amplitude, phase):
    time, difference, delays, values = stepped_record(10e-9, 20e-12, -0.8e-9, 81, 4e9, 0.966e-9, amplitude, phase)
    found_delays, found = post.correlation_curve(time, difference, 10e-9, 20e-12, -0.8e-9, 81)
    assert np.allclose(found_delays, delays)
    assert np.allclose(found, values, atol=2e-5)
    peak, found_phase = post.correlation_phase(found_delays, found, 4e9, 0.966e-9)
    assert peak == pytest.approx(abs(amplitude), rel=0.01)
    expected = phase if amplitude > 0 else phase - 180
    assert (found_phase - expected + 180) % 360 - 180 == pytest.approx(0, abs=0.5)


def test_correlation_deck_parameters(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("title\n.param period=10n slide=20p start=-0.8n pulses=81 sigma=0.966n carrier=4.0e9\n")
    values = post.deck_parameters(deck, ("period", "slide", "start", "pulses", "sigma", "carrier"))
    assert values == pytest.approx({"period": 10e-9, "slide": 20e-12, "start": -0.8e-9, "pulses": 81,
                                    "sigma": 0.966e-9, "carrier": 4.0e9})


def test_correlation_deck_garbled_or_missing(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("title\n.param period=ten slide=20p\n")
    with pytest.raises(MeasurementError):
        post.deck_parameters(deck, ("period",))
    with pytest.raises(MeasurementError):
        post.deck_parameters(deck, ("carrier",))
    with pytest.raises(MeasurementError):
        post.deck_parameters(tmp_path / "none.sp", ("period",))


# FLAT

def flat_files(folder, gains_db, drop=None):
    time = np.arange(0, 40e-9, 2.5e-12)
    ax = ay = 0.05
    for megahertz, gain_db in zip(post.FLAT_CENTRES_MHZ, gains_db):
        fx, fy = (megahertz + 50) * 1e6, (megahertz - 50) * 1e6
        x = ax * np.cos(2 * np.pi * fx * time)
        y = ay * np.cos(2 * np.pi * fy * time)
        out = 10 ** (gain_db / 20) * ax * ay * np.cos(2 * np.pi * (fx - fy) * time)
        if megahertz != drop:
            write(folder / f"flat_{megahertz}", time, x, -x, y, -y, 0.6 + out / 2, 0.6 - out / 2)


@pytest.mark.parametrize("gains_db", [(12.6, 12.5, 12.4, 12.3, 12.1), (12.1, 12.3, 12.4, 12.5, 12.6)])
def test_flat_lowest_gain_in_either_order(tmp_path, gains_db):
    flat_files(tmp_path, gains_db)
    figures = post.flat(tmp_path)
    assert figures["lowest_gain_db"] == pytest.approx(12.1, abs=0.02)
    assert figures["dev_db"] == pytest.approx(0.3, abs=0.03)


def test_flat_missing_centre_fails(tmp_path):
    flat_files(tmp_path, (12.5,) * 5, drop=4125)
    with pytest.raises((MeasurementError, OSError)):
        post.flat(tmp_path)
