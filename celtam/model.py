import json
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from celtam import linear, measure
from celtam.measure import MeasurementError

BENCHES = Path(__file__).resolve().parent.parent / "benches"
PATHS_DECK = BENCHES / "paths.sp"
NOISE_DECK = BENCHES / "noise.sp"

# RUNS
# The fit runs use the sim bench's tones; the check run is the 4.25 GHz centre, which no fit run touches.
AY = 0.05
FIT_TONES = (4.0e9, 3.9e9)
FIT_AX = (0.025, 0.100, 0.150, 0.200)
CHECK_TONES = (4.3e9, 4.2e9)
CHECK_AX = 0.100
NOISE_TEMP = 85
BAND = (1e6, 250e6)
REFERENCE = 0.025
LIMIT = 0.10
SETTLE = measure.SETTLE

# RECORDS
RATE = 40e9
RECORD = 20e-6
PULSE_PERIOD = 20e-9
CARRIER = 4.0e9
# The envelope's -10 dB band is 3.75 to 4.25 GHz: sigma = sqrt(ln 10) / (2 pi 250 MHz).
PULSE_SIGMA = math.sqrt(math.log(10)) / (2 * math.pi * 250e6)
TEMPLATE = 0.100
PULSE = 0.050
# In-band noise on y, 20 dB below the received pulse's peak, 3.5 to 4.5 GHz.
Y_NOISE_RMS = PULSE / 10
Y_NOISE_BAND = (3.5e9, 4.5e9)
SEEDS = {"dynamic_range": 1, "pulse_output": 2, "pulse_input": 3}


# MODEL

@dataclass(frozen=True)
class Parameters:
    """out = h_o * [K x_g y_d (1 + k3 x_g^2)] + n, with x_g = h_x * x and y_d = h_y * y at the pins.

    h_x and h_y are a single pole or a single zero (the other infinite) with gains x_gain and y_gain, and a delay
    each for the phase that these leave at the carrier, h_o is a single pole of unity gain at DC, and n has the one-sided density noise_density
    (V/sqrt(Hz)) at noise_frequency."""
    gain: float
    cubic: float
    x_gain: float
    x_pole: float
    x_zero: float
    x_delay: float
    y_gain: float
    y_pole: float
    y_zero: float
    y_delay: float
    output_pole: float
    noise_frequency: tuple
    noise_density: tuple

    def x_path(self, frequency):
        return path(frequency, self.x_gain, self.x_pole, self.x_zero, self.x_delay)

    def y_path(self, frequency):
        return path(frequency, self.y_gain, self.y_pole, self.y_zero, self.y_delay)

    def output_path(self, frequency):
        return 1 / (1 + 1j * np.asarray(frequency) / self.output_pole)

    def density(self, frequency):
        """Output noise density; held below the .noise sweep and rolled off by the output pole above it."""
        known = np.asarray(self.noise_frequency)
        values = np.asarray(self.noise_density)
        frequency = np.asarray(frequency, float)
        inside = np.interp(np.log(np.clip(frequency, known[0], known[-1])), np.log(known), np.log(values))
        above = np.abs(self.output_path(np.maximum(frequency, known[-1])) / self.output_path(known[-1]))
        return np.exp(inside) * above

    def tone_output(self, ax, ay, fx, fy):
        """Difference-tone amplitude for pin tones ax at fx and ay at fy (describing function of the cubic)."""
        gate = abs(self.x_path(fx)) * ax
        drain = abs(self.y_path(fy)) * ay
        return (abs(self.gain) / 2 * gate * drain * abs(self.output_path(abs(fx - fy)))
                * abs(1 + 0.75 * self.cubic * gate ** 2))

    def range_edge(self, fx=FIT_TONES[0], fy=FIT_TONES[1], ay=AY, reference=REFERENCE, limit=LIMIT, top=0.5):
        """Largest x amplitude within limit of the line through the reference point, on the model's curve."""
        grid = np.arange(reference, top, 1e-5)
        curve = self.tone_output(grid, ay, fx, fy)
        _, signed = measure.deviation(grid, curve, reference)
        outside = np.flatnonzero(np.abs(signed) > limit)
        if outside.size == 0:
            raise MeasurementError(f"the model's curve stays within {limit:.0%} up to {top * 1e3:.0f} mV")
        k = outside[0]
        edge = limit if signed[k] > 0 else -limit
        return grid[k - 1] + (edge - signed[k - 1]) / (signed[k] - signed[k - 1]) * (grid[k] - grid[k - 1])


def filtered(signal, response, rate=RATE):
    """A record through a linear path given by its response at each rfft frequency."""
    spectrum = np.fft.rfft(signal)
    frequency = np.fft.rfftfreq(len(signal), 1 / rate)
    return np.fft.irfft(spectrum * response(frequency), n=len(signal))


def output_noise(parameters, samples, seed, rate=RATE):
    """A seeded record of the output noise with the model's density."""
    white = np.random.default_rng(seed).standard_normal(samples)
    # white noise of unit variance has a one-sided density of 2 / rate
    return filtered(white, lambda f: parameters.density(f) * math.sqrt(rate / 2), rate)


def run(parameters, x, y, noise_seed=None, rate=RATE):
    """The model's output for pin records x and y."""
    gate = filtered(x, parameters.x_path, rate)
    drain = filtered(y, parameters.y_path, rate)
    out = filtered(parameters.gain * gate * drain * (1 + parameters.cubic * gate ** 2), parameters.output_path, rate)
    if noise_seed is not None:
        out = out + output_noise(parameters, len(x), noise_seed, rate)
    return out


# MEASUREMENTS

def path(frequency, gain, pole, zero, delay=0.0):
    """G (1 + j f/z) / (1 + j f/p) exp(-j 2 pi f delay)."""
    frequency = np.asarray(frequency)
    return gain * (1 + 1j * frequency / zero) * np.exp(-2j * np.pi * frequency * delay) / (1 + 1j * frequency / pole)


FLAT = 0.001


def fit_pole(frequency, response, tolerance=None):
    """Gain and pole of a single-pole magnitude fitted to a path's response: 1/|H|^2 = (1 + (f/p)^2) / G^2."""
    gain, pole, zero = fit_path(frequency, response, tolerance)
    if math.isfinite(zero):
        raise MeasurementError("the path's magnitude rises, so no single pole fits it")
    return gain, pole


def fit_path(frequency, response, tolerance=0.01):
    """Gain, pole and zero of a path's magnitude in the band: a single pole where it falls, a single zero where it
    rises, 1/|H|^2 = (1 + (f/p)^2) / G^2 or |H|^2 = G^2 (1 + (f/z)^2), the other left infinite.

    A path that moves by less than FLAT over the band gets neither. One that neither form fits within tolerance
    (of |H|^2, at every point) fails; the output path, fitted over a wider band, is held to no tolerance."""
    frequency = np.asarray(frequency, float)
    magnitude = np.abs(np.asarray(response))
    if frequency.size < 3 or np.any(magnitude <= 0) or not np.all(np.isfinite(magnitude)):
        raise MeasurementError("a path needs three or more points of finite, nonzero response")
    if magnitude.max() - magnitude.min() < FLAT * magnitude.mean():
        return float(magnitude.mean()), math.inf, math.inf
    for inverse in (True, False):
        power = 1 / magnitude ** 2 if inverse else magnitude ** 2
        slope, intercept = np.polyfit(frequency ** 2, power, 1)
        residual = np.max(np.abs((intercept + slope * frequency ** 2) / power - 1))
        if intercept > 0 and slope > 0 and (tolerance is None or residual < tolerance):
            corner = math.sqrt(intercept / slope)
            if inverse:
                return 1 / math.sqrt(intercept), corner, math.inf
            return math.sqrt(intercept), math.inf, corner
    raise MeasurementError("the path's magnitude fits neither a single pole nor a single zero in the band")


def excess_delay(frequency, response, pole, zero=math.inf, at=CARRIER):
    """The path's phase at the carrier beyond its pole's and zero's, as a delay (negative for a lead)."""
    phase = np.angle(np.interp(at, frequency, response)) + math.atan(at / pole) - math.atan(at / zero)
    return -phase / (2 * math.pi * at)


def fit_cubic(amplitudes, outputs):
    """Small-signal slope and relative cubic term of A_out = s Ax (1 + c Ax^2), fitted on A_out / Ax.

    A signed output (negative for an inverted product) gives a negative slope and the same relative term."""
    amplitudes = np.asarray(amplitudes, float)
    outputs = np.asarray(outputs, float)
    if amplitudes.size < 3 or amplitudes.shape != outputs.shape:
        raise MeasurementError("the cubic fit needs three or more amplitudes with their outputs")
    if np.any(amplitudes <= 0):
        raise MeasurementError("amplitudes must be positive")
    curvature, slope = np.polyfit(amplitudes ** 2, outputs / amplitudes, 1)
    if slope == 0:
        raise MeasurementError("the fitted small-signal slope is zero")
    return slope, curvature / slope


def fit(points, x_response, y_response, output_response, noise_spectrum, tones=FIT_TONES):
    """Model parameters from the transistor runs.

    points: (Ax, Ay, A_out) at the pins from the two-tone fit runs, A_out signed; x_response, y_response: (frequency, H) of the input
    paths; output_response: (frequency, Z) from node current to output; noise_spectrum: (frequency, density)."""
    fx, fy = tones
    x_gain, x_pole, x_zero = fit_path(*x_response)
    y_gain, y_pole, y_zero = fit_path(*y_response)
    frequency, impedance = output_response
    keep = (np.asarray(frequency) >= BAND[0]) & (np.asarray(frequency) <= 1e9)
    _, output_pole = fit_pole(np.asarray(frequency)[keep], np.asarray(impedance)[keep])
    # each run's output is taken per volt of its own Ay, since the pins' termination moves with the corner
    slope, relative = fit_cubic([ax for ax, _, _ in points], [out / ay for _, ay, out in points])
    x_at = abs(path(fx, x_gain, x_pole, x_zero))
    y_at = abs(path(fy, y_gain, y_pole, y_zero))
    o_at = abs(1 / (1 + 1j * abs(fx - fy) / output_pole))
    noise_frequency, density = noise_spectrum
    return Parameters(gain=2 * slope / (x_at * y_at * o_at), cubic=relative / (0.75 * x_at ** 2),
                      x_gain=x_gain, x_pole=x_pole, x_zero=x_zero, x_delay=excess_delay(*x_response, x_pole, x_zero),
                      y_gain=y_gain, y_pole=y_pole, y_zero=y_zero, y_delay=excess_delay(*y_response, y_pole, y_zero),
                      output_pole=output_pole,
                      noise_frequency=tuple(float(f) for f in noise_frequency),
                      noise_density=tuple(float(d) for d in density))


def tone_record(ax, ay, fx, fy, length, rate=RATE):
    time = np.arange(int(round(length * rate))) / rate
    return time, ax * np.cos(2 * np.pi * fx * time), ay * np.cos(2 * np.pi * fy * time)


def model_gain_db(parameters, ax, ay, fx, fy, length=200e-9):
    """The model's conversion gain from its own two-tone record, measured as the transistors' is."""
    time, x, y = tone_record(ax, ay, fx, fy, length)
    out = run(parameters, x, y)
    result = measure.conversion(time, x, -x, y, -y, out / 2, -out / 2, fx, fy, SETTLE)
    return result["gain_db"]


def band_ratio(out, tone, band=BAND, rate=RATE):
    """Rms of one tone over the rms of everything else in the band, from a record holding whole periods."""
    samples = len(out)
    spectrum = np.fft.rfft(out)
    frequency = np.fft.rfftfreq(samples, 1 / rate)
    k = int(round(tone * samples / rate))
    if k <= 0 or abs(frequency[k] - tone) > 1e-6 * tone:
        raise MeasurementError(f"the record does not hold whole periods of {tone:g} Hz")
    power = 2 * np.abs(spectrum) ** 2 / samples ** 2
    inside = (frequency >= band[0]) & (frequency <= band[1])
    inside[k] = False
    noise = math.sqrt(power[inside].sum())
    if noise == 0:
        raise MeasurementError("no noise in the band")
    return math.sqrt(power[k]), noise


def dynamic_range(parameters, edge, ay=AY, tones=FIT_TONES, length=RECORD, seed=SEEDS["dynamic_range"]):
    """Rms difference tone at the range edge over the output noise in the band, from one long noisy record."""
    _, x, y = tone_record(edge, ay, *tones, length)
    out = run(parameters, x, y, noise_seed=seed)
    signal, noise = band_ratio(out, abs(tones[0] - tones[1]))
    return 20 * math.log10(signal / noise), signal, noise


def pulse_train(delay, count, template=TEMPLATE, pulse=PULSE, period=PULSE_PERIOD, rate=RATE):
    """A template on x and a received pulse delayed by delay on y, count pulses, the carrier locked to each."""
    samples = int(round(period * rate))
    local = (np.arange(samples) / rate) - period / 2

    def shape(shift):
        t = local - shift
        return np.exp(-t ** 2 / (2 * PULSE_SIGMA ** 2)) * np.cos(2 * np.pi * CARRIER * t)

    return np.tile(template * shape(0), count), np.tile(pulse * shape(delay), count)


def band_noise(samples, rms, band, seed, rate=RATE):
    """Seeded Gaussian noise with flat density in band and the given rms."""
    white = np.random.default_rng(seed).standard_normal(samples)
    noise = filtered(white, lambda f: ((f >= band[0]) & (f <= band[1])).astype(float), rate)
    return noise * rms / np.std(noise)


def correlation(parameters, delays, period=PULSE_PERIOD):
    """Mean output over one period against the template's delay, noise-free (the integrator's input)."""
    values = []
    for delay in delays:
        x, y = pulse_train(delay, 3, period=period)
        out = run(parameters, x, y)
        samples = len(out) // 3
        values.append(float(np.mean(out[samples:2 * samples])))
    return np.array(values)


def pulse_statistics(parameters, count=int(RECORD / PULSE_PERIOD)):
    """Mean and spread of the per-pulse output over a long record with noise on y and at the output."""
    x, y = pulse_train(0.0, count)
    y = y + band_noise(len(y), Y_NOISE_RMS, Y_NOISE_BAND, SEEDS["pulse_input"])
    out = run(parameters, x, y, noise_seed=SEEDS["pulse_output"])
    per_pulse = out.reshape(count, -1).mean(axis=1)
    mean = float(per_pulse.mean())
    spread = float(per_pulse.std())
    if spread == 0:
        raise MeasurementError("the per-pulse outputs do not spread")
    return mean, 20 * math.log10(abs(mean) / spread)


# TRANSISTOR RUNS

def ac_response(path, vectors):
    """Frequency and the ratio of the first vector to the second (or the first alone) of an ac wrdata file."""
    frequency, columns = measure.read_wrdata_complex(path, vectors)
    if vectors == 2:
        if np.any(columns[1] == 0):
            raise MeasurementError(f"{path}: the pin drive is zero")
        return frequency, columns[0] / columns[1]
    return frequency, columns[0]


class Runs:
    """The transistor runs of one corner, in the run folder that signoff gives."""

    def __init__(self, folder, header, netlist, run=subprocess.run):
        self.folder = Path(folder)
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.run = run

    def ngspice(self, name, text):
        deck = self.folder / f"{name}.sp"
        deck.write_text(text)
        with open(self.folder / f"{name}.log", "w") as log:
            done = self.run(["ngspice", "-b", deck.name], cwd=self.folder, stdout=log, stderr=subprocess.STDOUT)
        if done.returncode != 0:
            raise MeasurementError(f"ngspice failed on {deck.name} (exit {done.returncode})")
        return self.folder / f"{name}.log"

    def two_tone(self, ax, fx, fy):
        name = f"model_{ax * 1e3:.0f}mv_{(fx + fy) / 2e6:.0f}mhz"
        data = f"{name}.txt"
        self.ngspice(name, linear.two_tone_deck(linear.DECK.read_text(), self.header, self.netlist,
                                                ax, AY, fx, fy, data))
        time, pins = measure.read_wrdata(self.folder / data, 6)
        return measure.conversion(time, *pins, fx, fy, SETTLE)

    def filled(self, path, extra=()):
        lines = path.read_text().splitlines()
        if not lines:
            raise MeasurementError(f"{path.name} is empty")
        body = linear.swap_includes(lines[1:], self.header, self.netlist, path.parent)
        # extra lines go after the header's, so that they win over it
        last = max(k for k, line in enumerate(body) if line.split()[:1] == [".include"])
        return "\n".join([lines[0], *body[:last + 1], *extra, *body[last + 1:]]) + "\n"

    def paths(self):
        self.ngspice("paths", self.filled(PATHS_DECK))
        return (ac_response(self.folder / "paths_x.txt", 2), ac_response(self.folder / "paths_y.txt", 2),
                ac_response(self.folder / "paths_output.txt", 1))

    def noise(self):
        # signoff's header sets the corner's temperature; the later .temp wins
        log = self.ngspice("noise", self.filled(NOISE_DECK, extra=[f".temp {NOISE_TEMP}"]))
        text = log.read_text().upper()
        if "SPARSE" not in text:
            raise MeasurementError("the noise run does not name the Sparse solver")
        if f"TEMP = {NOISE_TEMP:.6f}" not in text:
            raise MeasurementError(f"the noise run does not report TEMP = {NOISE_TEMP} C")
        return measure.read_wrdata(self.folder / "noise.txt", 1)

    def all(self):
        """Every run at once, one ngspice process each."""
        jobs = {("fit", ax): (self.two_tone, ax, *FIT_TONES) for ax in FIT_AX}
        jobs["check"] = (self.two_tone, CHECK_AX, *CHECK_TONES)
        jobs["paths"] = (self.paths,)
        jobs["noise"] = (self.noise,)
        with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
            futures = {key: pool.submit(*job) for key, job in jobs.items()}
            return {key: future.result() for key, future in futures.items()}


# BENCH

def evaluate(results):
    """The model's parameters and figures from the transistor runs' results."""
    runs = [results[("fit", ax)] for ax in FIT_AX]
    if len({run["sign"] for run in runs}) != 1:
        raise MeasurementError("the fit runs disagree on the product's sign")
    points = [(run["ax"], run["ay"], run["sign"] * run["a_out"]) for run in runs]
    x_response, y_response, output_response = results["paths"]
    frequency, (density,) = results["noise"]
    parameters = fit(points, x_response, y_response, output_response, (frequency, density))
    check = results["check"]
    modelled = model_gain_db(parameters, check["ax"], check["ay"], *CHECK_TONES)
    edge = parameters.range_edge()
    dr_db, signal, noise = dynamic_range(parameters, edge)
    pulse_mean, pulse_snr = pulse_statistics(parameters)
    phase = math.degrees(np.angle(np.interp(4e9, x_response[0], x_response[1])
                                  / np.interp(4e9, y_response[0], y_response[1])))
    figures = {
        "fit_gain_db": results[("fit", 0.025)]["gain_db"],
        "model_gain_v": parameters.gain, "cubic_per_v2": parameters.cubic,
        "x_gain": parameters.x_gain, "x_pole_ghz": parameters.x_pole / 1e9, "x_zero_ghz": parameters.x_zero / 1e9,
        "x_delay_ps": parameters.x_delay * 1e12,
        "y_gain": parameters.y_gain, "y_pole_ghz": parameters.y_pole / 1e9, "y_zero_ghz": parameters.y_zero / 1e9,
        "y_delay_ps": parameters.y_delay * 1e12,
        "output_pole_mhz": parameters.output_pole / 1e6,
        "xy_phase_deg": phase,
        "noise_uvrms": measure.integrated_noise(frequency, density, *BAND) * 1e6,
        "range_mv": edge * 1e3,
        "check_transistor_db": check["gain_db"], "check_model_db": modelled,
        "gain_error_db": abs(modelled - check["gain_db"]),
        "signal_mvrms": signal * 1e3, "record_noise_uvrms": noise * 1e6, "dr_db": dr_db,
        "pulse_output_mv": pulse_mean * 1e3, "pulse_snr_db": pulse_snr,
    }
    return parameters, figures


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        runs = Runs(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        print(f"error: {missing} is not set", file=sys.stderr)
        return 1
    try:
        parameters, figures = evaluate(runs.all())
    except (MeasurementError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    record = {"corner": os.environ.get("SIGNOFF_CORNER", "unknown"), "parameters": asdict(parameters),
              "figures": figures}
    (folder / "model.json").write_text(json.dumps(record, indent=1) + "\n")
    for name, value in figures.items():
        if math.isfinite(value):
            print(f"{name} = {value:.6g}")
        else:
            print(f"note: {name} is {value}: no such pole or zero in the band")
    return 0


if __name__ == "__main__":
    sys.exit(main())
