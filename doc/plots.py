#!/usr/bin/env python3
"""Draws doc/plots/*.png from the run folders of a sign-off run (schematic figures).

Usage: python3 doc/plots.py build/signoff/namtick/spec
"""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from namtick import measure  # noqa: E402

CORNERS = ["ss_cold", "tt", "ff_hot"]
OUT = Path(__file__).resolve().parent / "plots"


def finish(figure, axes, xlabel: str, ylabel: str, title: str, name: str) -> None:
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(OUT / name)


def tuning(spec: Path) -> None:
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner in CORNERS:
        table = spec / "tuning" / corner / "tuning.csv"
        with open(table) as handle:
            rows = list(csv.DictReader(handle))
        codes = [int(row["code"]) for row in rows]
        freqs = [float(row["frequency_hz"]) / 1e6 for row in rows]
        axes.plot(codes, freqs, "o-", label=corner, markersize=3)
    axes.axhline(16, color="grey", linewidth=0.8)
    finish(figure, axes, "code", "locked frequency (MHz)",
           "Tuning range, schematic (tuning bench)", "tuning.png")


def startup(spec: Path) -> None:
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner in CORNERS:
        plot = measure.read_raw(spec / "startup" / corner / "startup.raw")
        time = plot.scale.real
        vdd = float(plot["vdda"].real[-1])
        starts, freqs = measure.cycle_frequencies(time, plot["clk_out"].real, vdd / 2)
        axes.plot(starts * 1e6, freqs / 1e6, label=corner)
    finish(figure, axes, "time from the start of the supply ramp (us)",
           "divider-cycle frequency (MHz)", "Start-up at code 64, schematic (startup bench)",
           "startup.png")


def main() -> int:
    spec = Path(sys.argv[1])
    OUT.mkdir(exist_ok=True)
    tuning(spec)
    startup(spec)
    return 0


if __name__ == "__main__":
    sys.exit(main())
