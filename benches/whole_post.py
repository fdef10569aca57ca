#!/usr/bin/env python3
"""Figures of the whole-circuit run: frozen frequency, code and power after lock."""

import os
import sys
from pathlib import Path

import numpy as np

from namtick import measure

TARGET = 16e6
# lock rises a settling time after the final code, so the figures start at lock
MEASURE = 6e-6


def main() -> int:
    figures(Path(os.environ["SIGNOFF_DIR"]) / "whole.raw")
    return 0


def figures(raw: Path) -> dict:
    """Print the figures of the run and return the frozen code and frequency."""
    plot = measure.read_raw(raw)
    time = plot.scale.real
    vdd = float(np.max(plot["vdda"].real))
    lock = plot["lock_pin"].real
    rises = measure.crossings(time, lock, vdd / 2)
    if len(rises) != 1:
        raise measure.MeasureError(f"lock rose {len(rises)} times, once expected")
    start = rises[0]
    if time[-1] - start < MEASURE:
        raise measure.MeasureError(f"lock rose at {rises[0] * 1e6:.1f} us, too late to measure")

    code = 0
    for bit in range(7):
        level = plot[f"code{bit}"].real[-1]
        if not (level < 0.1 * vdd or level > 0.9 * vdd):
            raise measure.MeasureError(f"code{bit} sits at {level:.3f} V after lock")
        code |= int(level > vdd / 2) << bit

    clock = plot["clk_out"].real
    frequency = measure.mean_frequency(time, clock, vdd / 2, start, time[-1])
    edges = measure.crossings(time, clock, vdd / 2)
    edges = edges[edges >= start]
    whole = (len(edges) - 1) // 16 * 16
    current = -measure.window_mean(time, plot["i(vdda)"].real, edges[0], edges[whole])
    starts, singles = measure.period_frequencies(time[time >= start], clock[time >= start], vdd / 2)

    print(f"lock_us = {rises[0] * 1e6:.3f}")
    print(f"code = {code}")
    print(f"frequency_mhz = {frequency / 1e6:.5f}")
    print(f"cal_error_pct = {measure.relative_error_pct(frequency, TARGET):.4f}")
    print(f"power_uw = {current * vdd * 1e6:.3f}")
    print(f"period_ripple_pct = {measure.ripple_pct(singles):.4f}")
    return {"code": code, "frequency": frequency}


if __name__ == "__main__":
    sys.exit(main())
