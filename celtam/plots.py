import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

SIZE = (5.5, 3.4)
DPI = 90


def records(path):
    """Rows of a sweep record that ran, as dictionaries; failed rows are left to the tables."""
    with open(path) as source:
        rows = list(csv.DictReader(line for line in source if not line.startswith("#")))
    return [row for row in rows if row.get("status", "ok") == "ok"]


def finish(figure, axes, title, output):
    axes.set_title(title, fontsize=9)
    axes.grid(True, linewidth=0.3)
    if axes.get_legend_handles_labels()[0]:
        axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def linear_curves(folder, corners=("tt", "slow_cold", "fast_cold"), output=None):
    """The signed deviation curves that make linear wrote, on one plot."""
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    for corner in corners:
        data = np.loadtxt(Path(folder) / f"linear_{corner}.csv", delimiter=",", skiprows=2)
        axes.plot(data[:, 0], data[:, 1], marker=".", label=corner)
    deviation_axes(axes)
    finish(figure, axes, "Linear range, 50 mV y tone (drawn blocks extracted, make linear)",
           output or Path(folder) / "linear.png")


def deviation_axes(axes):
    axes.axhspan(-10, 10, color="0.9", zorder=0)
    axes.axvline(150, color="0.4", linestyle="--", linewidth=0.8)
    axes.set_xlabel("x amplitude at the pin (mV)")
    axes.set_ylabel("deviation from the line (%)")


# DATASHEET PLOTS

def sweep_linear(path, corners, output):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    rows = records(path)
    for corner in corners:
        points = [(float(r["ax_mv"]), float(r["deviation_pct"])) for r in rows if r["corner"] == corner]
        if points:
            axes.plot(*zip(*points), marker=".", label=corner)
    deviation_axes(axes)
    finish(figure, axes, "Signed linear curve, 50 mV y tone (drawn blocks extracted, make sweeps)", output)


def gain_centre(path, output):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    rows = records(path)
    for corner in dict.fromkeys(r["corner"] for r in rows):
        points = [(float(r["centre_mhz"]) / 1e3, float(r["gain_db"])) for r in rows if r["corner"] == corner]
        axes.plot(*zip(*points), marker="o", markersize=3, label=corner)
    axes.axhline(12, color="0.4", linestyle="--", linewidth=0.8)
    axes.set_xlabel("centre frequency (GHz), 100 MHz difference")
    axes.set_ylabel("conversion gain (dBV$^{-1}$)")
    finish(figure, axes, "Gain against centre, 50 mV tones (drawn blocks extracted, make sweeps)", output)


def noise_spectrum(path, output):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    rows = records(path)
    for corner in dict.fromkeys(r["corner"] for r in rows):
        points = [(float(r["frequency_hz"]) / 1e6, float(r["density_v_per_root_hz"]) * 1e9)
                  for r in rows if r["corner"] == corner]
        axes.semilogx(*zip(*points), label=corner)
    axes.axvspan(1, 250, color="0.93", zorder=0)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("OUTP - OUTN noise (nV/$\\sqrt{Hz}$)")
    finish(figure, axes, "Output noise at 85 C, estimate from .noise at the operating point", output)


def loop_gains(path, output):
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(5.5, 4.4), dpi=DPI, sharex=True)
    rows = records(path)
    for loop in dict.fromkeys(r["loop"] for r in rows):
        points = [(float(r["frequency_hz"]), float(r["gain_db"]), float(r["phase_deg"]))
                  for r in rows if r["loop"] == loop]
        frequency, gain, angle = (np.array(v) for v in zip(*points))
        magnitude.semilogx(frequency, gain, label=loop)
        phase.semilogx(frequency, angle, label=loop)
    magnitude.axhline(0, color="0.4", linewidth=0.8)
    magnitude.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.grid(True, linewidth=0.3)
    magnitude.set_title("Replica and reference loop gain at tt (Tian probe, make sweeps)", fontsize=9)
    magnitude.legend(fontsize=7)
    phase.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def startup(path, output):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    right = axes.twinx()
    rows = records(path)
    for corner in dict.fromkeys(r["corner"] for r in rows):
        points = [(float(r["time_ns"]), float(r["y_v"]), float(r["reference_output_ua"]))
                  for r in rows if r["corner"] == corner]
        time, y, output_ua = zip(*points)
        line, = axes.plot(time, y, label=f"Y, {corner}")
        right.plot(time, output_ua, linestyle="--", color=line.get_color(), label=f"reference output, {corner}")
    axes.set_xlabel("time from the start of the supply ramp (ns)")
    axes.set_ylabel("Y (V), solid")
    right.set_ylabel("reference output (uA), dashed")
    finish(figure, axes, "Start-up from the supply ramp (make sweeps)", output)


def wake(path, release_ns, output):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.4), dpi=DPI, sharex=True)
    right = upper.twinx()
    rows = [r for r in records(path) if r["status"] == "ok"]
    corner = rows[0]["corner"] if rows else "no record"
    time = [float(r["time_ns"]) - release_ns for r in rows]
    upper.plot(time, [float(r["y_v"]) for r in rows], label="Y")
    right.plot(time, [float(r["drop_mv"]) for r in rows], linestyle="--", color="tab:red")
    lower.plot(time, [float(r["output_mv"]) for r in rows], color="tab:green")
    for axes in (upper, lower):
        axes.axvline(0, color="grey", linewidth=0.5)
        axes.grid(True, linewidth=0.3)
    upper.set_ylabel("Y (V), solid")
    right.set_ylabel("drop across R_A (mV), dashed")
    lower.set_ylabel("OUTP - OUTN (mV)")
    lower.set_xlabel("time from PD falling (ns)")
    upper.set_title(f"Wake-up from 1 us of power-down at {corner} (make sweeps-power)", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def correlation(path, delays_ps, model_mv, output):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    rows = records(path)
    if rows:
        axes.plot([float(r["delay_ps"]) for r in rows], [float(r["output_mv"]) for r in rows], marker=".",
                  linestyle="none", label="transistors, tt (one sliding-pulse run)")
    axes.plot(delays_ps, model_mv, label="model, tt")
    axes.set_xlabel("pulse delay from the template (ps)")
    axes.set_ylabel("mean output over each pulse period (mV)")
    finish(figure, axes, "Pulse correlation against template delay, 4.0 GHz carrier", output)


if __name__ == "__main__":
    linear_curves(sys.argv[1] if len(sys.argv) > 1 else "build/linear")
