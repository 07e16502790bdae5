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


def startup(folder):
    # the started operating point is one row of wrdata pairs: Y, half of I_X and the R_1 drop
    path = folder / "started.txt"
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) != 1 or len(rows[0]) != 6:
        raise MeasurementError(f"{path}: expected one row of six columns")
    try:
        started_y, started_output, started_ptat = (float(field) for field in rows[0][1::2])
    except ValueError:
        raise MeasurementError(f"{path}: not a number in {' '.join(rows[0])!r}") from None
    if not all(math.isfinite(v) for v in (started_y, started_output, started_ptat)):
        raise MeasurementError(f"{path}: a value is not finite")
    # The drop across R_1 exists only when the junctions conduct: under 30 mV the operating point has not started.
    if started_ptat < 0.03:
        raise MeasurementError(f"the started operating point has {started_ptat * 1e3:.1f} mV across R_1, so it has not started")

    time, (y, output, ptat) = measure.read_wrdata(folder / "startup.txt", 3)

    def settle(value, target, name, tolerance=0.01, final_window=100e-9):
        """Last entry into the band of tolerance about the started value, which it must hold to the end.

        A value still outside the band in the final window has not started within the record, so the record's
        length is given, which no settle limit shorter than the record passes."""
        if time[-1] - time[0] < 2 * final_window:
            raise MeasurementError("record too short for its final window")
        outside = np.flatnonzero(np.abs(value - target) > tolerance * abs(target))
        if outside.size == 0:
            return time[0]
        if time[outside[-1]] >= time[-1] - final_window:
            print(f"note: {name} ends at {value[-1]:.4g}, not within 1 % of its started {target:.4g}; "
                  f"the record's length is given", file=sys.stderr)
            return time[-1]
        return time[outside[-1] + 1]

    return {"settle_ns": settle(y, started_y, "Y") * 1e9,
            "reference_settle_ns": settle(output, started_output, "the reference's output current") * 1e9,
            "y_final_v": float(y[-1]), "y_started_v": started_y,
            "output_final_ua": float(output[-1]) * 1e6, "output_started_ua": started_output * 1e6,
            "ptat_final_v": float(ptat[-1]), "ptat_started_v": started_ptat}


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
           "refloop": refloop, "startup": startup, "supply": supply, "correlation": correlation}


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
