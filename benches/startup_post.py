#!/usr/bin/env python3
"""Settling time and overshoot of the start-up run, from divider-cycle frequencies."""

import os
import sys
from pathlib import Path

from namtick import measure

TOLERANCE = 0.005
FINAL_CYCLES = 4


def main() -> int:
    plot = measure.read_raw(Path(os.environ["SIGNOFF_DIR"]) / "startup.raw")
    time = plot.scale.real
    vdd = float(plot["vdda"].real[-1])
    starts, freqs = measure.cycle_frequencies(time, plot["clk_out"].real, vdd / 2, divide=16)
    if len(freqs) < FINAL_CYCLES + 8:
        raise measure.MeasureError(f"only {len(freqs)} divider cycles in the run")
    final = float(freqs[-FINAL_CYCLES:].mean())
    # the ramp starts at zero, so times are from the start of the ramp
    settle = measure.settle_time(starts, freqs, final, TOLERANCE)
    print(f"final_mhz = {final / 1e6:.5f}")
    print(f"settle_us = {settle * 1e6:.3f}")
    print(f"overshoot_pct = {measure.overshoot_pct(freqs, final):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
