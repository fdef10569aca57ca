#!/usr/bin/env python3
"""Supply sensitivity of the locked frequency over 1.5 to 1.95 V."""

import sys

from namtick import measure
from namtick.spice import Corner
from lockpoint import GUESS_ERROR, Sweep, first_guess
from trim import trim_point

SUPPLIES = [1.5, 1.65, 1.8, 1.95]
REFERENCE = 1.8
CODE = 64
# a guess carried along the line through the last two points is off by its bend, well within this
CARRY_ERROR = 2e-3


def main() -> int:
    corner = Corner()
    tap, r_eq = trim_point(corner)
    sweep = Sweep(corner, tap)
    points = []
    for vdd in SUPPLIES:
        if len(points) >= 2:
            (v1, f1), (v2, f2) = points[-2:]
            guess = f2 + (f2 - f1) * (vdd - v2) / (v2 - v1)
        elif points:
            guess = points[-1][1]
        else:
            guess = first_guess(corner, r_eq, CODE)
        spread = CARRY_ERROR if points else GUESS_ERROR
        points.append((vdd, sweep.lock(CODE, guess, vdd, corner.temp, f"supply{vdd:.2f}", spread)))
    reference = dict(points)[REFERENCE]
    for vdd, frequency in points:
        print(f"f_{int(round(vdd * 100))}_mhz = {frequency / 1e6:.5f}")
    print(f"pct_per_v = {measure.worst_slope(points, reference):.4f}")
    sweep.report()
    return 0


if __name__ == "__main__":
    sys.exit(main())
