import math
import os
import sys
from pathlib import Path

import numpy as np

from celtam import measure
from celtam.measure import MeasurementError

SETTLE = measure.SETTLE
FLAT_CENTRES_MHZ = (3750, 3875, 4000, 4125, 4250)
QUADRANT_PAIRS = {"plusplus": (1, 1), "plusminus": (1, -1), "minusplus": (-1, 1), "minusminus": (-1, -1)}


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    return Path(folder)


def conversion_of(path, fx, fy):
    time, pins = measure.read_wrdata(path, 6)
    return measure.conversion(time, *pins, fx, fy, SETTLE)


# BENCHES

def sim(folder):
    result = conversion_of(folder / "sim.txt", 4.0e9, 3.9e9)
    return {"ax_mv": result["ax"] * 1e3, "ay_mv": result["ay"] * 1e3,
            "out_mv": result["a_out"] * 1e3, "gain_db": result["gain_db"]}


def flat(folder):
    gains = {}
    figures = {}
    for megahertz in FLAT_CENTRES_MHZ:
        centre = megahertz * 1e6
        result = conversion_of(folder / f"flat_{megahertz}", centre + 50e6, centre - 50e6)
        gains[centre] = result["gain_db"]
        figures[f"gain_{megahertz}_db"] = result["gain_db"]
    figures["dev_db"] = measure.flatness(gains)
    figures["lowest_gain_db"] = min(gains.values())
    return figures


def quadrant(folder):
    def level(name):
        time, (outp, outn) = measure.read_wrdata(folder / f"quadrant_{name}", 2)
        return measure.tone_phasors(time, outp - outn, [4.0e9, 8.0e9], SETTLE)[0]

    no_tone = level("none")
    pairs = {signs: level(name) for name, signs in QUADRANT_PAIRS.items()}
    figures = {f"shift_{name}_mv": (pairs[signs] - no_tone) * 1e3
               for name, signs in QUADRANT_PAIRS.items()}
    figures["correct"] = measure.quadrants(no_tone, pairs)
    return figures


def noise(folder):
    log = (folder / "run.log").read_text() if (folder / "run.log").is_file() else ""
    if "SPARSE" not in log.upper():
        raise MeasurementError("the noise run does not name the Sparse solver in run.log")
    frequency, (density,) = measure.read_wrdata(folder / "noise.txt", 1)
    return {"out_uvrms": measure.integrated_noise(frequency, density, 1e6, 250e6) * 1e6}


def loop(folder):
    frequency, (v1, i1) = measure.read_wrdata_complex(folder / "loop_voltage.txt", 2)
    again, (v2, i2) = measure.read_wrdata_complex(folder / "loop_current.txt", 2)
    if len(again) != len(frequency):
        raise MeasurementError("the two probe runs have different sweeps")
    gain = measure.tian_loop_gain(v1, i1, v2, i2)
    margin, unity = measure.phase_margin(frequency, gain)
    return {"pm_deg": margin, "unity_mhz": unity / 1e6, "dc_gain_db": 20 * math.log10(abs(gain[0]))}


def refloop(folder):
    frequency, (v1, i1) = measure.read_wrdata_complex(folder / "refloop_voltage.txt", 2)
    again, (v2, i2) = measure.read_wrdata_complex(folder / "refloop_current.txt", 2)
    if len(again) != len(frequency) or not np.allclose(again, frequency, rtol=1e-9, atol=0):
        raise MeasurementError("the two probe runs have different sweeps")
    gain = measure.tian_loop_gain(v1, i1, v2, i2)
    margin, unity = measure.phase_margin(frequency, gain)
    return {"pm_deg": margin, "unity_mhz": unity / 1e6, "dc_gain_db": 20 * math.log10(abs(gain[0]))}


def started_row(path, names):
    """The started operating point: one row of wrdata pairs, one pair for each name."""
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) != 1 or len(rows[0]) != 2 * len(names):
        raise MeasurementError(f"{path}: expected one row of {2 * len(names)} columns")
    try:
        values = [float(field) for field in rows[0][1::2]]
    except ValueError:
        raise MeasurementError(f"{path}: not a number in {' '.join(rows[0])!r}") from None
    if not all(math.isfinite(v) for v in values):
        raise MeasurementError(f"{path}: a value is not finite")
    return dict(zip(names, values))


def settle_time(time, value, target, name, tolerance, since=0.0, final_window=100e-9):
    """Last entry after since into the band of tolerance (absolute) about the started value, which it must hold
    to the end, counted from since.

    A value still outside the band in the final window has not settled within the record, so the record's length
    after since is given, which no settle limit shorter than the record passes."""
    if time[-1] - since < 2 * final_window:
        raise MeasurementError("record too short for its final window")
    after = time >= since
    outside = np.flatnonzero(after & (np.abs(value - target) > tolerance))
    if outside.size == 0:
        return 0.0
    if time[outside[-1]] >= time[-1] - final_window:
        print(f"note: {name} ends at {value[-1]:.4g}, not within {tolerance:.3g} of its started {target:.4g}; "
              f"the record's length is given", file=sys.stderr)
        return time[-1] - since
    return time[outside[-1] + 1] - since


def startup(folder):
    # Y, I_X and the R_1 drop
    started = started_row(folder / "started.txt", ("y", "output", "ptat"))
    # The drop across R_1 exists only when the junctions conduct: under 30 mV the operating point has not started.
    if started["ptat"] < 0.03:
        raise MeasurementError(f"the started operating point has {started['ptat'] * 1e3:.1f} mV across R_1, so it has not started")
    time, (y, output, ptat) = measure.read_wrdata(folder / "startup.txt", 3)
    start = time[0]
    return {"settle_ns": (settle_time(time, y, started["y"], "Y", 0.01 * abs(started["y"])) + start) * 1e9,
            "reference_settle_ns": (settle_time(time, output, started["output"], "the reference's output current",
                                                0.01 * abs(started["output"])) + start) * 1e9,
            "y_final_v": float(y[-1]), "y_started_v": started["y"],
            "output_final_ua": float(output[-1]) * 1e6, "output_started_ua": started["output"] * 1e6,
            "ptat_final_v": float(ptat[-1]), "ptat_started_v": started["ptat"]}


# POWER-DOWN
# Y and the reference's output current (the drop across R_A) within 1 %, the differential output within 1 mV.
WAKE_RELEASE = 1e-6
OUTPUT_BAND = 1e-3


def wake_times(time, record, started, since):
    """Settle times after since of Y, I_X and the differential output, against the started operating point."""
    y, drop, output = record
    if started["drop"] < 0.05:
        raise MeasurementError(f"the started operating point has {started['drop'] * 1e3:.1f} mV across R_A, so it has not started")
    return {"y": settle_time(time, y, started["y"], "Y", 0.01 * abs(started["y"]), since),
            "reference": settle_time(time, drop, started["drop"], "the drop across R_A", 0.01 * abs(started["drop"]), since),
            "output": settle_time(time, output, started["output"], "the differential output", OUTPUT_BAND, since)}


def wake(folder):
    started = started_row(folder / "started.txt", ("y", "drop", "output"))
    time, record = measure.read_wrdata(folder / "wake.txt", 3)
    times = wake_times(time, record, started, WAKE_RELEASE)
    held = time <= WAKE_RELEASE
    return {"wake_ns": max(times.values()) * 1e9, "y_ns": times["y"] * 1e9, "reference_ns": times["reference"] * 1e9,
            "output_ns": times["output"] * 1e9, "y_down_v": float(record[0][held][-1]),
            "drop_down_mv": float(record[1][held][-1]) * 1e3, "y_started_v": started["y"],
            "drop_started_mv": started["drop"] * 1e3, "output_started_mv": started["output"] * 1e3}


# Each case's last event: PD falling after its 50 ns pulse, PD falling after the supply ramp, IREF arriving.
MODE_CASES = {"pulse": 150e-9, "ramp": 300e-9, "iref": 400e-9}


def modes(folder):
    started = started_row(folder / "started.txt", ("y", "drop", "output"))
    figures = {}
    for case, since in MODE_CASES.items():
        time, record = measure.read_wrdata(folder / f"modes_{case}.txt", 3)
        times = wake_times(time, record, started, since)
        figures[f"{case}_ns"] = max(times.values()) * 1e9
        figures.update({f"{case}_{name}_ns": value * 1e9 for name, value in times.items()})
    figures["slowest_ns"] = max(figures[f"{case}_ns"] for case in MODE_CASES)
    return figures


def pd(folder):
    figures = {}
    for run, name in (("off", "pd_off.txt"), ("iref", "pd_on.txt")):
        time, (supply, load, outp, outn, pin, gate) = measure.read_wrdata(folder / name, 6)
        if time[-1] < 200e-9 * 0.999:
            raise MeasurementError(f"{name}: record ends at {time[-1]:.3g} s, short of 200 ns")
        window = time[-1] - 100e-9
        figures[f"idd_{run}_ua"] = -measure.window_mean(time, supply, window) * 1e6
        figures[f"load_{run}_ua"] = -measure.window_mean(time, load, window) * 1e6
        figures[f"outp_{run}_v"] = measure.window_mean(time, outp, window)
        figures[f"outn_{run}_v"] = measure.window_mean(time, outn, window)
        figures[f"iref_pin_{run}_v"] = measure.window_mean(time, pin, window)
        figures[f"mirror_gate_{run}_v"] = measure.window_mean(time, gate, window)
    return figures


def supply(folder):
    time, (outp, outn, current) = measure.read_wrdata(folder / "supply.txt", 3)
    keep = time >= 20e-9
    if keep.sum() < 10:
        raise MeasurementError("supply record is shorter than 20 ns")
    return {"idd_ma": -measure.window_mean(time, current, 20e-9) * 1e3,
            "offset_mv": measure.window_mean(time, outp - outn, 20e-9) * 1e3,
            "out_dc_v": measure.window_mean(time, (outp + outn) / 2, 20e-9)}


def deck_parameters(path, names):
    """Values of the named .param entries of a deck, in seconds, hertz or volts."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    found = {}
    for line in path.read_text().splitlines():
        if line.lower().startswith(".param"):
            for word in line.split()[1:]:
                name, _, value = word.partition("=")
                found[name.lower()] = value
    suffixes = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    values = {}
    for name in names:
        if name not in found:
            raise MeasurementError(f"{path}: no .param {name}")
        text = found[name].lower()
        scale = 1.0
        for suffix in sorted(suffixes, key=len, reverse=True):
            if text.endswith(suffix) and not text.endswith("e" + suffix[-1:]):
                text, scale = text[:-len(suffix)], suffixes[suffix]
                break
        try:
            values[name] = float(text) * scale
        except ValueError:
            raise MeasurementError(f"{path}: .param {name}={found[name]} is not a number") from None
    return values


def correlation_curve(time, difference, period, slide, start, pulses, settle=2e-9):
    """Mean output of each template period less the idle period's, against the pulse's delay from its template."""
    baseline = measure.window_mean(time, difference, settle, period)
    delays = start + slide * np.arange(int(pulses))
    values = np.array([measure.window_mean(time, difference, period * (k + 1), period * (k + 2)) - baseline
                       for k in range(int(pulses))])
    return delays, values


def correlation_phase(delays, values, carrier, sigma):
    """Amplitude and phase of R(tau) = A exp(-tau^2 / 4 sigma^2) cos(2 pi fc tau + phase), by least squares.

    The phase is the x path's less the y path's at the carrier, since the product's mean follows their difference."""
    envelope = np.exp(-np.asarray(delays) ** 2 / (4 * sigma ** 2))
    angle = 2 * np.pi * carrier * np.asarray(delays)
    basis = np.column_stack([envelope * np.cos(angle), envelope * np.sin(angle)])
    (a, b), *_ = np.linalg.lstsq(basis, np.asarray(values), rcond=None)
    return math.hypot(a, b), math.degrees(math.atan2(-b, a))


def correlation(folder):
    names = ("period", "slide", "start", "pulses", "sigma", "carrier")
    p = deck_parameters(folder / "run.sp", names)
    time, (outp, outn) = measure.read_wrdata(folder / "correlation.txt", 2)
    if time[-1] < p["period"] * (p["pulses"] + 1) * (1 - 1e-6):
        raise MeasurementError(f"the record ends at {time[-1]:g} s, before its last pulse period")
    delays, values = correlation_curve(time, outp - outn, p["period"], p["slide"], p["start"], p["pulses"])
    amplitude, phase = correlation_phase(delays, values, p["carrier"], p["sigma"])
    return {"peak_mv": amplitude * 1e3, "phase_deg": phase}


BENCHES = {"sim": sim, "flat": flat, "quadrant": quadrant, "noise": noise, "loop": loop,
           "refloop": refloop, "startup": startup, "supply": supply, "correlation": correlation,
           "pd": pd, "wake": wake, "modes": modes}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m celtam.post {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[1]](run_folder())
    except (MeasurementError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
