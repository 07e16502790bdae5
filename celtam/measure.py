import math
from pathlib import Path

import numpy as np


class MeasurementError(RuntimeError):
    pass


# Where the 4 GHz tone runs are measured: from 5 ns to the end of their 15 ns record, one period of the 100 MHz
# difference. Read over 10 to 40 ns, the gain was within 0.002 dB of this at the five corners (doc/notes/ci-time.md).
SETTLE = 5e-9


# WRDATA FILES

def _table(path, columns):
    """Rows of numbers from an ngspice wrdata file, each with the given number of columns."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if len(values) != columns:
            raise MeasurementError(f"{path}:{number}: {len(values)} columns, expected {columns}")
        rows.append(values)
    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than two rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: a value is not finite")
    return data


def read_wrdata(path, vectors):
    """Columns of an ngspice wrdata file: the scale, then one column for each named vector."""
    data = _table(path, 2 * vectors)
    scale = data[:, 0]
    for k in range(1, vectors):
        if not np.allclose(data[:, 2 * k], scale, rtol=0, atol=1e-15 + 1e-9 * np.max(np.abs(scale))):
            raise MeasurementError(f"{path}: vector {k + 1} has its own scale")
    return scale, [data[:, 2 * k + 1] for k in range(vectors)]


def read_wrdata_complex(path, vectors):
    """Columns of an ac wrdata file: the frequency, then a complex column for each named vector."""
    data = _table(path, 3 * vectors)
    frequency = data[:, 0]
    for k in range(1, vectors):
        if not np.allclose(data[:, 3 * k], frequency, rtol=1e-9, atol=0):
            raise MeasurementError(f"{path}: vector {k + 1} has its own frequencies")
    return frequency, [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(vectors)]


def window_mean(time, value, start, stop=None):
    """Time average of a possibly unevenly sampled record over start..stop."""
    time = np.asarray(time, float)
    value = np.asarray(value, float)
    stop = time[-1] if stop is None else stop
    keep = (time >= start) & (time <= stop)
    if keep.sum() < 2:
        raise MeasurementError(f"fewer than two points between {start} and {stop}")
    return float(np.trapezoid(value[keep], time[keep]) / (time[keep][-1] - time[keep][0]))


# TONES

def tone_phasors(time, value, frequencies, start, stop=None):
    """Complex amplitudes of the given tones and of DC, fitted by least squares over start..stop.

    The fit takes every listed tone at once, so a window that holds no whole number of periods
    does not bias the result as a single-bin DFT would.
    """
    time = np.asarray(time, float)
    value = np.asarray(value, float)
    stop = time[-1] if stop is None else stop
    keep = (time >= start) & (time <= stop)
    if keep.sum() < 4 * len(frequencies) + 4:
        raise MeasurementError(f"only {keep.sum()} points between {start} and {stop}")
    t = time[keep]
    v = value[keep]
    if np.any(np.diff(t) <= 0):
        raise MeasurementError("time does not increase")

    # weight each point by its share of the window
    edges = np.concatenate(([t[0]], (t[1:] + t[:-1]) / 2, [t[-1]]))
    weight = np.sqrt(np.diff(edges))

    columns = [np.ones_like(t)]
    for f in frequencies:
        columns += [np.cos(2 * np.pi * f * t), np.sin(2 * np.pi * f * t)]
    basis = np.column_stack(columns)
    solution, *_ = np.linalg.lstsq(basis * weight[:, None], v * weight, rcond=None)
    phasors = [complex(solution[1 + 2 * k], -solution[2 + 2 * k]) for k in range(len(frequencies))]
    return solution[0], phasors


def tone_amplitude(time, value, frequency, start, stop=None, others=()):
    """Amplitude of one tone, fitted together with DC and the other tones named."""
    _, phasors = tone_phasors(time, value, [frequency, *others], start, stop)
    return abs(phasors[0])


# CONVERSION GAIN

def gain_db(output_amplitude, ax, ay):
    """Conversion gain 20 log10(A_out / (Ax Ay)) in dBV^-1."""
    if ax <= 0 or ay <= 0 or output_amplitude <= 0:
        raise MeasurementError(f"amplitudes must be positive: out {output_amplitude}, x {ax}, y {ay}")
    return 20 * math.log10(output_amplitude / (ax * ay))


def product_tones(fx, fy):
    """The tones fitted in a multiplier run: both inputs, difference, sum and the second harmonics."""
    difference = abs(fx - fy)
    return difference, [fx, fy, fx + fy, 2 * fx, 2 * fy, 2 * difference]


def conversion(time, xp, xn, yp, yn, outp, outn, fx, fy, start, stop=None):
    """Pin amplitudes Ax, Ay (one pin of a pair), the difference-tone amplitude and the gain."""
    difference, tones = product_tones(fx, fy)
    x = (np.asarray(xp) - np.asarray(xn)) / 2
    y = (np.asarray(yp) - np.asarray(yn)) / 2
    out = np.asarray(outp) - np.asarray(outn)
    _, (x_phasor, _) = tone_phasors(time, x, [fx, fy], start, stop)
    _, (y_phasor, _) = tone_phasors(time, y, [fy, fx], start, stop)
    _, phasors = tone_phasors(time, out, [difference, *tones], start, stop)
    ax, ay, a_out = abs(x_phasor), abs(y_phasor), abs(phasors[0])
    # a positive product's difference tone has the phase of x less that of y (of y less x when fy > fx)
    expected = x_phasor * np.conj(y_phasor) if fx > fy else y_phasor * np.conj(x_phasor)
    sign = 1 if (phasors[0] * np.conj(expected)).real >= 0 else -1
    return {"ax": ax, "ay": ay, "a_out": a_out, "gain_db": gain_db(a_out, ax, ay), "sign": sign}


# LINEAR RANGE

def deviation(amplitudes, outputs, reference=0.025):
    """Signed deviation of each output from the line through the origin and the reference point."""
    amplitudes = np.asarray(amplitudes, float)
    outputs = np.asarray(outputs, float)
    if amplitudes.shape != outputs.shape or amplitudes.size < 2:
        raise MeasurementError("amplitudes and outputs must be equal lists of two or more")
    order = np.argsort(amplitudes)
    amplitudes = amplitudes[order]
    outputs = outputs[order]
    # measured pin amplitudes sit a little off the nominal ones, so the nearest point within 10 % serves
    nearest = int(np.argmin(np.abs(amplitudes - reference)))
    if abs(amplitudes[nearest] - reference) > 0.1 * reference:
        raise MeasurementError(f"no point near the reference amplitude {reference}")
    slope = outputs[nearest] / amplitudes[nearest]
    if slope == 0:
        raise MeasurementError("zero output at the reference amplitude")
    return amplitudes, outputs / (slope * amplitudes) - 1


def linear_range(amplitudes, outputs, reference=0.025, limit=0.10):
    """Largest amplitude up to which the output stays within limit of the extrapolated line.

    Both expansion and compression count. The crossing is interpolated between the last point
    inside and the first point outside. If no point leaves, the largest amplitude is returned
    with reached = False.
    """
    amplitudes, signed = deviation(amplitudes, outputs, reference)
    for k in range(1, amplitudes.size):
        if abs(signed[k]) > limit:
            inside, outside = signed[k - 1], signed[k]
            edge = limit if outside > 0 else -limit
            share = (edge - inside) / (outside - inside)
            return amplitudes[k - 1] + share * (amplitudes[k] - amplitudes[k - 1]), True
    return amplitudes[-1], False


# FLATNESS

def flatness(gains, centre=4.0e9):
    """Largest deviation of the gain from its value at the centre, in dB, over a {centre: gain} map."""
    if centre not in gains:
        raise MeasurementError(f"no gain at the {centre / 1e9:g} GHz centre")
    reference = gains[centre]
    return max(abs(value - reference) for value in gains.values())


# QUADRANTS

def quadrants(no_tone, pairs, threshold=2.5e-3):
    """Count the sign pairs whose DC output moves from the no-tone run with the sign of the product."""
    if len(pairs) != 4 or set(pairs) != {(1, 1), (1, -1), (-1, 1), (-1, -1)}:
        raise MeasurementError(f"need the four sign pairs, got {sorted(pairs)}")
    count = 0
    for (sx, sy), level in pairs.items():
        if (level - no_tone) * sx * sy >= threshold:
            count += 1
    return count


# LOOP STABILITY

def tian_loop_gain(v_forward, i_forward, v_reverse, i_reverse):
    """Loop gain from the two runs of a Tian probe (voltage injection, then current injection)."""
    v1 = np.asarray(v_forward, complex)
    i1 = np.asarray(i_forward, complex)
    v2 = np.asarray(v_reverse, complex)
    i2 = np.asarray(i_reverse, complex)
    return -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))


def phase_margin(frequency, loop_gain):
    """Phase margin in degrees and the unity-gain frequency of a negative-feedback loop gain T."""
    frequency = np.asarray(frequency, float)
    loop_gain = np.asarray(loop_gain, complex)
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise MeasurementError("loop gain is below one at the lowest frequency")
    crossing = np.flatnonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))
    if crossing.size == 0:
        raise MeasurementError("loop gain never falls below one")
    k = crossing[0]
    share = math.log(magnitude[k]) / (math.log(magnitude[k]) - math.log(magnitude[k + 1]))
    unity = math.exp(math.log(frequency[k]) + share * (math.log(frequency[k + 1]) - math.log(frequency[k])))
    phase = np.unwrap(np.angle(loop_gain))
    phase_at = phase[k] + share * (phase[k + 1] - phase[k])
    # T carries no inversion, so its phase starts near zero and the margin is what is left before -180 degrees
    turns = round(phase[0] / (2 * math.pi))
    margin = 180 + math.degrees(phase_at - 2 * math.pi * turns)
    return margin, unity


# SETTLING

def settle_time(time, value, tolerance=0.01, final_window=100e-9):
    """Last time the value lies outside tolerance of its final value (the mean of the last window)."""
    time = np.asarray(time, float)
    value = np.asarray(value, float)
    tail = time >= time[-1] - final_window
    if tail.sum() < 2 or time[-1] - time[0] < 2 * final_window:
        raise MeasurementError("record too short for its final window")
    final = value[tail].mean()
    if final == 0:
        raise MeasurementError("final value is zero")
    outside = np.flatnonzero(np.abs(value - final) > tolerance * abs(final))
    if outside.size == 0:
        return time[0]
    if time[outside[-1]] >= time[-1] - final_window:
        raise MeasurementError("the value has not settled before the final window")
    return time[outside[-1] + 1]


# NOISE

def integrated_noise(frequency, density, low, high):
    """Rms of a one-sided noise density (V/sqrt(Hz)) integrated from low to high."""
    frequency = np.asarray(frequency, float)
    density = np.asarray(density, float)
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise MeasurementError(f"density covers {frequency[0]:g} to {frequency[-1]:g} Hz, not {low:g} to {high:g}")
    grid = np.geomspace(low, high, 2001)
    power = np.interp(np.log(grid), np.log(frequency), density ** 2)
    return math.sqrt(np.trapezoid(power, grid))


def worst(values, key=min):
    """The worst of named figures, with its name: key=min for a floor, max for a ceiling."""
    if not values:
        raise MeasurementError("no values")
    name = key(values, key=lambda n: values[n])
    return name, values[name]
