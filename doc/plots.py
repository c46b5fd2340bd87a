#!/usr/bin/env python3
"""The datasheet's plots: the response at three corners against the ideal inverse Chebyshev, and
THD against level. Reads the last `signoff sim` ac runs and doc/records/thd_level.csv."""

import csv
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import read_raw  # noqa: E402

PLOTS = ROOT / "doc" / "plots"
CORNERS = {"tt": "tt_temp_27", "slow": "slow_temp_-40", "fast": "fast_temp_125"}
COLOURS = {"tt": "tab:blue", "slow": "tab:green", "fast": "tab:red"}
STOPBAND_DB = 32.0
ORDER = 3
CORNER_HZ = 5e6


def inverse_chebyshev(frequency):
    """Third-order inverse Chebyshev with 32 dB stopband attenuation, -3 dB at 5 MHz, unity at DC."""
    epsilon = 1 / np.sqrt(10 ** (STOPBAND_DB / 10) - 1)
    spread = np.arcsinh(1 / epsilon) / ORDER
    angles = np.pi * (2 * np.arange(1, ORDER + 1) - 1) / (2 * ORDER)
    poles = 1 / (-np.sinh(spread) * np.sin(angles) + 1j * np.cosh(spread) * np.cos(angles))
    # the third order has one pair of zeros, on the stopband edge over cos(30 degrees)
    zeros = np.array([1j, -1j]) / np.cos(angles[0])

    def gain(omega):
        s = 1j * np.asarray(omega, dtype=float)
        value = np.prod([s - zero for zero in zeros], axis=0) / np.prod([s - pole for pole in poles], axis=0)
        return value / (np.prod(-zeros) / np.prod(-poles))

    # scale so that the -3 dB point falls at 5 MHz
    grid = np.linspace(0.01, 1.0, 100000)
    magnitude = np.abs(gain(grid))
    edge = grid[np.argmax(magnitude < 10 ** (-3 / 20))]
    return gain(np.asarray(frequency) / CORNER_HZ * edge)


def response_plot():
    base = ROOT / "build" / "signoff" / "homodyne_pipe.sim.ac" / "spec" / "ac"
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for corner, folder in CORNERS.items():
        plot, = read_raw(base / folder / "ac.raw")
        frequency = np.real(plot.scale)
        values = plot["iout"]
        axes.semilogx(frequency, 20 * np.log10(np.abs(values / values[0])), color=COLOURS[corner],
                      label=f"{corner}, extracted core")
    frequency = np.logspace(4, np.log10(2e8), 800)
    axes.semilogx(frequency, 20 * np.log10(np.abs(inverse_chebyshev(frequency))), "k--", label="ideal")
    axes.axhline(-25, color="grey", linewidth=0.8)
    axes.axvline(13e6, color="grey", linewidth=0.8)
    axes.set_xlim(1e5, 2e8)
    axes.set_ylim(-60, 5)
    axes.set_xlabel("frequency, Hz")
    axes.set_ylabel("gain against DC, dB")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="lower left", fontsize=8)
    figure.tight_layout()
    figure.savefig(PLOTS / "response.png")


def thd_plot():
    rows = []
    with open(ROOT / "doc" / "records" / "thd_level.csv") as handle:
        for row in csv.DictReader(line for line in handle if not line.startswith("#")):
            rows.append((row["corner"], float(row["tone_mhz"]), float(row["level_ua"]), float(row["thd_dbc"])))
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for corner in CORNERS:
        for tone, style in ((1.0, "-o"), (3.5, "--s")):
            points = sorted((level, value) for name, frequency, level, value in rows
                            if name == corner and frequency == tone)
            if points:
                levels, values = zip(*points)
                axes.plot(levels, values, style, color=COLOURS[corner], markersize=4,
                          label=f"{corner}, {tone:g} MHz")
    axes.axhline(-40, color="grey", linewidth=0.8)
    axes.axvline(40, color="grey", linewidth=0.8)
    axes.set_xlabel("tone, uA peak")
    axes.set_ylabel("THD, dBc")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(PLOTS / "thd_level.png")


def main():
    PLOTS.mkdir(exist_ok=True)
    response_plot()
    thd_plot()


if __name__ == "__main__":
    main()
