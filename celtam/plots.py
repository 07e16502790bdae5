import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def linear_curves(folder, corners=("tt", "slow_cold", "fast_cold"), output="doc/linear.png"):
    """The signed deviation curves that make linear wrote, on one plot."""
    figure, axes = plt.subplots(figsize=(5.5, 3.4), dpi=110)
    for corner in corners:
        data = np.loadtxt(Path(folder) / f"linear_{corner}.csv", delimiter=",", skiprows=2)
        axes.plot(data[:, 0], data[:, 1], marker=".", label=corner)
    axes.axhspan(-10, 10, color="0.9", zorder=0)
    axes.axvline(150, color="0.4", linestyle="--", linewidth=0.8)
    axes.set_xlabel("x amplitude at the pin (mV)")
    axes.set_ylabel("deviation from the line (%)")
    axes.set_title("Linear range, 50 mV y tone (extracted core, make linear)", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    linear_curves(sys.argv[1] if len(sys.argv) > 1 else "doc")
