import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

import numpy as np

from celtam import model, plots, post
from celtam.measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ("celtam", "celtam_core", "celtam_inbias", "celtam_buffer", "celtam_replica", "celtam_reference", "celtam_power")
# the project's own rows that the datasheet gives beside the specification's
OWN_ROWS = ("margin_gain_band", "margin_range", "margin_range_mismatch", "margin_range_mismatch_hot",
            "budget_cross_drive", "budget_cross_drive_mismatch", "pd_current", "pd_current_hot", "wake_ns",
            "wake_ns_mismatch", "mode_changes")
SWEEPS = ROOT / "doc/sweeps"
OUTPUT = ROOT / "doc/datasheet.md"
FIGURES = ROOT / "doc/datasheet"
LINEAR_CORNERS = ("tt", "slow_hot", "fast_cold")


def drawn_cells():
    with open(ROOT / "signoff/celtam.toml", "rb") as source:
        return [cell["name"] for cell in tomllib.load(source).get("cell", []) if cell.get("layout")]


DRAWN = ", ".join(drawn_cells())
# the source line that celtam/sweeps.py writes into a record of the design as it stands
SWEEP_SOURCE = f"extracted {DRAWN} (Magic, wiring capacitance), the top level as a schematic"
TRANSISTORS = f"transistors: extracted {DRAWN}, top level schematic"
SOURCES = {
    "model": f"model, fitted to the transistors (extracted {DRAWN}, top level schematic) at the same corner",
    "noise": TRANSISTORS + "; estimate from .noise at the operating point",
    "core_gain": "transistors: extracted core alone in its configuration, schematic blocks around it",
    "inbias_gain": "transistors: extracted input network alone in its configuration, schematic blocks around it",
    "buffer_gain": "transistors: extracted buffer alone in its configuration, schematic blocks around it",
    "replica_loop_margin": "transistors: extracted replica alone in its configuration, schematic blocks around it",
    "reference_loop_margin": "transistors: extracted reference alone in its configuration, schematic blocks around it",
    "power_gain": "transistors: extracted power-down cell alone in its configuration, schematic blocks around it",
}


# FIGURES OF THE SIGN-OFF RUN

def read_values(path):
    """Rows of signoff's spec/values.csv: {row: [(where, value, unit)]}."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file; make signoff (or make test) leaves it")
    values = {}
    with open(path) as source:
        table = csv.DictReader(source)
        if table.fieldnames is None or not {"row", "where", "value", "unit"} <= set(table.fieldnames):
            raise MeasurementError(f"{path}: not a values file (row, where, value, unit)")
        for record in table:
            try:
                value = float(record["value"]) if record["value"] not in ("", None) else None
            except ValueError:
                raise MeasurementError(f"{path}: value {record['value']!r} of {record['row']} is not a number") from None
            values.setdefault(record["row"], []).append((record["where"], value, record["unit"]))
    return values


def limit_rows(path):
    with open(path, "rb") as source:
        return tomllib.load(source).get("spec", [])


def config_rows(config):
    """The specification's rows of a configuration (its locked limits), then the project's own rows named in
    OWN_ROWS."""
    rows = limit_rows(ROOT / f"signoff/{config}.limits.toml")
    own = [row for row in limit_rows(ROOT / f"signoff/{config}.toml") if row["name"] in OWN_ROWS]
    return rows + own


def judge(spec, entries):
    """Worst figure, its corner, margin and status of one row; a row with no figure is not measured."""
    measured = [(where, value) for where, value, _ in entries if value is not None and math.isfinite(value)]
    if not measured:
        return None, "", None, "not measured"
    if "min" in spec:
        where, value = min(measured, key=lambda item: item[1])
        margin = value - spec["min"]
    else:
        where, value = max(measured, key=lambda item: item[1])
        margin = spec["max"] - value
    met = margin >= 0
    status = ("met" if met else "unmet") + (" (stretch)" if spec.get("stretch") else "")
    return value, where, margin, status


def source(spec):
    if spec["figure"].startswith("model."):
        return SOURCES["model"]
    return SOURCES.get(spec["name"], TRANSISTORS)


def number(value, digits=4):
    if value is None:
        return ""
    return f"{value:.{digits}g}"


def results_table(values_by_config):
    lines = ["| row | figure | limit | worst | where | margin | source | status |", "|---|---|---|---|---|---|---|---|"]
    for config, values in values_by_config.items():
        for spec in config_rows(config):
            value, where, margin, status = judge(spec, values.get(spec["name"], []))
            unit = spec.get("unit", "")
            limit = f"at least {number(spec['min'])}" if "min" in spec else f"at most {number(spec['max'])}"
            samples = f", {spec['samples']} samples" + (f" ({spec['statistic']})" if "statistic" in spec else "") \
                if "samples" in spec else ""
            about = spec.get("about", spec["name"]).replace("|", "/")
            lines.append(f"| {spec['name']} | {about}{samples} | {limit} {unit} | {number(value)} | {where} | "
                         f"{number(margin, 3)} | {source(spec)} | {status} |")
    return lines


# SWEEP RECORDS

def sweep(name):
    path = SWEEPS / f"{name}.csv"
    if not path.is_file():
        raise MeasurementError(f"{path}: no such record; make sweeps writes it")
    with open(path) as source:
        lines = source.read().splitlines()
    comments = [line[2:] for line in lines if line.startswith("# ")]
    rows = list(csv.DictReader(line for line in lines if not line.startswith("#")))
    return rows, comments


def failures(rows, key):
    failed = [row for row in rows if not row["status"].startswith("ok")]
    return [f"- {row[key] or 'run'}: {row['status']}" for row in failed]


def listed(lines):
    """A list followed by the blank line that ends it, or nothing."""
    return lines + [""] if lines else []


def command_of(comments):
    return next((c[len("command: "):] for c in comments if c.startswith("command: ")), "unknown")


def gain_section(rows, comments):
    centres = sorted({row["centre_mhz"] for row in rows if row["status"] == "ok"}, key=float)
    corners = list(dict.fromkeys(row["corner"] for row in rows))
    lines = ["| corner | " + " | ".join(f"{float(c) / 1e3:g} GHz" for c in centres) + " | flatness |",
             "|---|" + "---|" * (len(centres) + 1)]
    for corner in corners:
        mine = {row["centre_mhz"]: row for row in rows if row["corner"] == corner and row["status"] == "ok"}
        if not mine:
            continue
        flatness = next(iter(mine.values()))["flatness_db"]
        lines.append(f"| {corner} | " + " | ".join(number(float(mine[c]["gain_db"])) if c in mine else ""
                                                  for c in centres) + f" | {number(float(flatness), 3)} dB |")
    return lines + [""] + listed(failures(rows, "corner")) + [f"Gain in dBV^-1, from `{command_of(comments)}`."]


def linear_section(rows, comments, model_rows):
    ranges = {row["corner"]: row["range_mv"] for row in rows if row["status"] == "ok"}
    modelled = {row["corner"]: row["range_mv"] for row in model_rows if row["status"] == "ok"}
    corners = list(dict.fromkeys([row["corner"] for row in rows] + list(modelled)))
    lines = ["| corner | linear bench (transistors) | model's fitted curve |", "|---|---|---|"]
    for corner in corners:
        bench = f"{float(ranges[corner]):.1f} mV" if corner in ranges else "failed"
        fitted = f"{float(modelled[corner]):.1f} mV" if corner in modelled else "failed"
        lines.append(f"| {corner} | {bench} | {fitted} |")
    return lines + [""] + listed(failures(rows, "corner")) + [f"Linear bench from `{command_of(comments)}`."]


def mismatch_section(rows, comments, corners=("tt", "slow_hot"), design_source=None):
    """Per corner: samples, mean, sigma, lowest and the mean less three sigma; a corner with no record says so.
    A record of one corner alone, without a corner column, is of tt. A record whose source is not the design's
    as it stands says that it is of an earlier design."""
    lines = ["| corner | samples run | measured | mean | sigma | lowest | mean less 3 sigma | below 150 mV |",
             "|---|---|---|---|---|---|---|---|"]
    for corner in corners:
        own = [row for row in rows if row.get("corner", "tt") == corner]
        ranges = np.array([float(row["range_mv"]) for row in own if row["status"] == "ok"])
        if not own:
            lines.append(f"| {corner} | not recorded |||||||")
            continue
        if ranges.size < 2:
            lines.append(f"| {corner} | {len(own)} | {ranges.size} | too few measured ||||||")
            continue
        sigma = ranges.std(ddof=1)
        lines.append(f"| {corner} | {len(own)} | {ranges.size} | {ranges.mean():.1f} mV | {sigma:.2f} mV | "
                     f"{ranges.min():.1f} mV | {ranges.mean() - 3 * sigma:.1f} mV | {int((ranges < 150).sum())} |")
    design_source = design_source or SWEEP_SOURCE
    earlier = []
    if source_of(comments) != design_source:
        earlier = [f"- this record was made on an earlier design and not run again on this one, whose source is: "
                   f"{design_source}"]
    return lines + [""] + failures(rows, "sample") + [f"- from `{command_of(comments)}`",
                                                      f"- source: {source_of(comments)}", *earlier]


def source_of(comments):
    found = [line[len("source: "):] for line in comments if line.startswith("source: ")]
    return found[0] if found else "not given"


def model_section(rows, comments):
    lines = ["| corner | K (V^-1) | k3 (V^-2) | y pole (GHz) | output pole (MHz) | noise (uVrms) | range (mV) | "
             "dr_db | gain_error_db |", "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        if row["status"] != "ok":
            lines.append(f"| {row['corner']} | {row['status']} |||||||")
            continue
        y_pole = float(row["y_pole"])
        lines.append(f"| {row['corner']} | {number(float(row['gain']))} | {number(float(row['cubic']))} | "
                     f"{number(y_pole / 1e9) if math.isfinite(y_pole) else 'none in band'} | "
                     f"{number(float(row['output_pole']) / 1e6)} | {number(float(row['noise_uvrms']))} | "
                     f"{float(row['range_mv']):.1f} | {float(row['dr_db']):.1f} | {float(row['gain_error_db']):.3f} |")
    return lines + [""] + [f"From `{command_of(comments)}`."]


POWER_COLUMNS = (("idd_off_ua", "VDD, IREF off (uA)", 3), ("idd_iref_ua", "VDD, IREF at 100 uA (uA)", 3),
                 ("load_off_ua", "from the loads' 0.6 V (uA)", 2), ("outp_off_v", "OUTP (V)", 4),
                 ("outn_off_v", "OUTN (V)", 4), ("mirror_gate_iref_v", "IREF mirror gate, IREF on (V)", 3),
                 ("wake_ns", "wake (ns)", 4), ("pulse_ns", "50 ns pulse (ns)", 4),
                 ("ramp_ns", "PD through the ramp (ns)", 4), ("iref_ns", "IREF 200 ns late (ns)", 4))


def power_section(rows, comments):
    lines = ["| corner | " + " | ".join(title for _, title, _ in POWER_COLUMNS) + " |",
             "|---|" + "---|" * len(POWER_COLUMNS)]
    for row in rows:
        if row["status"] != "ok":
            lines.append(f"| {row['corner']} | {row['status']} |" + "|" * (len(POWER_COLUMNS) - 1))
            continue
        lines.append(f"| {row['corner']} | " + " | ".join(number(float(row[name]), digits)
                                                       for name, _, digits in POWER_COLUMNS) + " |")
    return lines + [""] + [f"From `{command_of(comments)}`; source: {source_of(comments)}."]


def parameters_of(row):
    names = ("gain", "cubic", "x_gain", "x_pole", "x_zero", "x_delay", "y_gain", "y_pole", "y_zero", "y_delay",
             "output_pole")
    return model.Parameters(**{name: float(row[name]) for name in names}, noise_frequency=(1e6, 3e8),
                            noise_density=(1e-9, 1e-9))


# DOCUMENT

def build(values_paths):
    missing = [config for config in CONFIGS if config not in values_paths]
    if missing:
        raise MeasurementError(f"no values file given for {', '.join(missing)}")
    values = {config: read_values(values_paths[config]) for config in CONFIGS}
    gain_rows, gain_comments = sweep("gain")
    linear_rows, linear_comments = sweep("linear")
    mismatch_rows, mismatch_comments = sweep("mismatch")
    model_rows, model_comments = sweep("model")
    noise_rows, _ = sweep("noise")
    correlation_rows, correlation_comments = sweep("correlation")
    sweep("loops")
    sweep("startup")
    power_rows, power_comments = sweep("power")
    sweep("wake")

    FIGURES.mkdir(parents=True, exist_ok=True)
    plots.gain_centre(SWEEPS / "gain.csv", FIGURES / "gain_centre.png")
    plots.sweep_linear(SWEEPS / "linear.csv", LINEAR_CORNERS, FIGURES / "linear.png")
    plots.noise_spectrum(SWEEPS / "noise.csv", FIGURES / "noise.png")
    plots.loop_gains(SWEEPS / "loops.csv", FIGURES / "loops.png")
    plots.startup(SWEEPS / "startup.csv", FIGURES / "startup.png")
    plots.wake(SWEEPS / "wake.csv", post.WAKE_RELEASE * 1e9, FIGURES / "wake.png")

    # correlation: the transistor run's deck gives the pulses, the model at tt runs the same ones
    deck = post.deck_parameters(ROOT / "benches/correlation.sp", ("period", "sigma", "carrier", "template", "pulse"))
    if abs(deck["sigma"] - model.PULSE_SIGMA) > 1e-3 * model.PULSE_SIGMA or deck["carrier"] != model.CARRIER \
            or deck["template"] != model.TEMPLATE or deck["pulse"] != model.PULSE:
        raise MeasurementError("the correlation deck's pulses differ from the model's")
    tt = next((row for row in model_rows if row["corner"] == "tt" and row["status"] == "ok"), None)
    if tt is None:
        raise MeasurementError("the model record has no tt fit")
    measured = [(float(r["delay_ps"]) * 1e-12, float(r["output_mv"]) * 1e-3) for r in correlation_rows
                if r["status"] == "ok"]
    delays = np.array([d for d, _ in measured]) if measured else np.arange(-800e-12, 801e-12, 20e-12)
    modelled = model.correlation(parameters_of(tt), delays, period=deck["period"])
    plots.correlation(SWEEPS / "correlation.csv", delays * 1e12, modelled * 1e3, FIGURES / "correlation.png")
    model_peak, model_phase = post.correlation_phase(delays, modelled, deck["carrier"], deck["sigma"])
    if measured:
        peak, phase = post.correlation_phase(delays, np.array([v for _, v in measured]), deck["carrier"],
                                             deck["sigma"])
        correlation_lines = [
            f"| transistors, one sliding-pulse run at tt | {peak * 1e3:.3f} mV | {phase:.1f} deg |",
            f"| model at tt | {model_peak * 1e3:.3f} mV | {model_phase:.1f} deg |",
            f"| .ac of the x and y paths at 4.0 GHz (model bench, tt) | | {float(tt['xy_phase_deg']):.1f} deg |"]
    else:
        correlation_lines = [f"| transistors | {correlation_rows[0]['status']} | |",
                             f"| model at tt | {model_peak * 1e3:.3f} mV | {model_phase:.1f} deg |"]

    text = [
        "# Celtam datasheet",
        "",
        "Generated by celtam/datasheet.py (`make datasheet`) from the sign-off runs' figures "
        f"({', '.join(str(values_paths[config]) for config in CONFIGS)}) and the records in doc/sweeps; do not edit.",
        "",
        "Celtam is a four-quadrant multiplier macro in IHP SG13G2 for the impulse-radio UWB receiver of a "
        "real-time-locating tag. Four triode NMOS devices under NMOS source followers multiply a template x by the "
        "received pulse band y (3.75 to 4.25 GHz) into a baseband product for the tag's integrator. It runs from "
        "1.08 to 1.32 V over -40 to 85 C and takes a 100 uA reference current. A replica loop and a bandgap-set "
        "overdrive hold the quad on its target a(T).",
        "",
        "## Pins",
        "",
        "| pin | kind | DC level at tt | notes |",
        "|---|---|---|---|",
        "| VDD | supply | 1.2 V | 1.08 to 1.32 V |",
        "| VSS | ground | 0 V | substrate |",
        "| XP, XN | input | 0 V | template x in antiphase, 50 ohm on chip, ac-coupled |",
        "| YP, YN | input | 0 V | received pulse y in antiphase, 50 ohm on chip, ac-coupled |",
        "| OUTP, OUTN | output | about 0.6 V | baseband product, each into 0.5 pF and 10 kohm to 0.6 V |",
        "| IREF | input | about 0.6 V | 100 uA sourced into the pin |",
        "| PD | input | 0 V | power-down, high = down, VDD-level CMOS; floating is not supported |",
        "",
        "## Rows",
        "",
        "Every row of the specification at its worst corner (the five corners, or the samples where a row has them). "
        "Margin is in the row's unit, positive when met. Noise is an estimate from .noise at the operating point, "
        "since ngspice has no noise in transient. Ax and Ay are the amplitudes at the pins (XP and YP, one pin of a "
        "pair), not the 50 ohm source's amplitude into a matched load. The on-chip termination moves with the rppd "
        "corner, so a given source puts a different amplitude on the pins at each corner.",
        "",
        *results_table(values),
        "",
        "## Gain against centre frequency",
        "",
        "![gain against centre](datasheet/gain_centre.png)",
        "",
        *gain_section(gain_rows, gain_comments),
        "",
        "## Linear range",
        "",
        "![signed linear curve](datasheet/linear.png)",
        "",
        *linear_section(linear_rows, linear_comments, model_rows),
        "",
        "The model's edge is read off its own fitted curve (four x amplitudes, 25 to 200 mV, with a cubic term).",
        "",
        "### Mismatch samples",
        "",
        *mismatch_section(mismatch_rows, mismatch_comments),
        "",
        "## Model",
        "",
        "out = h_o * [K x_g y_d (1 + k3 x_g^2)] + n, with x_g and y_d the pins through a single pole or zero and a "
        "delay each, h_o a single output pole and n the .noise density at 85 C (celtam/model.py). dr_db is the rms "
        "difference tone at the model's range edge with a 50 mV y tone over the noise from 1 to 250 MHz, from one "
        "20 us record with a fixed seed; gain_error_db is the model's gain against the transistors' at the "
        "4.25 GHz centre with Ax = 100 mV, a point that the fit does not use.",
        "",
        *model_section(model_rows, model_comments),
        "",
        "![output noise](datasheet/noise.png)",
        "",
        "## Pulse correlation",
        "",
        "Carrier-locked Gaussian pulses at 4.0 GHz (-10 dB band 3.75 to 4.25 GHz), 100 mV template on x, 50 mV "
        "pulse on y, mean output over each pulse period against the pulse's delay. The phase is the x path's less "
        "the y path's at the carrier, fitted as R(tau) = A exp(-tau^2 / 4 sigma^2) cos(2 pi fc tau + phase).",
        "",
        "![pulse correlation](datasheet/correlation.png)",
        "",
        "| source | peak | phase |",
        "|---|---|---|",
        *correlation_lines,
        "",
        f"Transistor run from `{command_of(correlation_comments)}`.",
        "",
        "## Loops and start-up",
        "",
        "![loop gain](datasheet/loops.png)",
        "",
        "![start-up](datasheet/startup.png)",
        "",
        "## Power-down",
        "",
        "PD high turns every current of the macro off: an inverter pair (celtam_power) hands PD and its inverse to "
        "the bias blocks, which pull the NMOS mirror gates, NB, X and Y to VSS and the PMOS mirror gates and PB to "
        "VDD and hold the reference's start-up off, and two minimum PMOS in the buffer pull A and B to VDD, so that OUTP and OUTN rest "
        "at the loads' 0.6 V. The tag's IREF may stay on: its 100 uA then flows to VSS through the IREF mirror's "
        "pull-down. PD floating is not supported. Wake-up is counted from PD falling (1 ns edge, after 1 us of "
        "power-down) until Y and I_X are within 1 % and OUTP - OUTN within 1 mV of the started operating point. "
        "The mode changes are a 50 ns PD pulse, PD high through the supply ramp, and IREF arriving 200 ns after PD "
        "falls, each counted from its last event. OUTP - OUTN and the outputs' common level move by several "
        "hundred millivolts during a wake-up, so the integrator is held until it has ended. The model covers the "
        "active mode alone (PD low).",
        "",
        *power_section(power_rows, power_comments),
        "",
        "![wake-up](datasheet/wake.png)",
        "",
        "## Layout",
        "",
        "![celtam_core layout](core_layout.png)",
        "",
        "![celtam_inbias layout](inbias_layout.png)",
        "",
        "![celtam_buffer layout](buffer_layout.png)",
        "",
        "![celtam_replica layout](replica_layout.png)",
        "",
        "![celtam_reference layout](reference_layout.png)",
        "",
        "![celtam_power layout](power_layout.png)",
        "",
        f"Drawn and extracted in every bench: {DRAWN} (layout/core.py, inbias.py, buffer.py, replica.py, "
        "reference.py and power.py). celtam_core holds the quad, the followers, the bleed sinks and the cross-driven "
        "node sinks with their coupling capacitors and gate resistors. The replica and the reference are simulated "
        "from Magic's extractions with the schematic's selft=0 given back to the junctions, parallel fingers merged "
        "and shorted dummies dropped (layout/extraction.py). The top level is not drawn: it places the six cells and "
        "holds the two follower well estimates.",
        "",
    ]
    OUTPUT.write_text("\n".join(text))
    print(f"{OUTPUT.relative_to(ROOT)} written")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Writes doc/datasheet.md and its plots.")
    parser.add_argument("--values", action="append", required=True, metavar="CONFIG=PATH",
                        help="a sign-off run's spec/values.csv, for each of " + ", ".join(CONFIGS))
    arguments = parser.parse_args(argv)
    paths = {}
    for item in arguments.values:
        config, equals, path = item.partition("=")
        if not equals or config not in CONFIGS or not path:
            parser.error(f"--values takes CONFIG=PATH with CONFIG one of {', '.join(CONFIGS)}: {item!r}")
        paths[config] = path
    try:
        build(paths)
    except (MeasurementError, OSError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
