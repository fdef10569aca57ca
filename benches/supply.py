#!/usr/bin/env python3
"""Supply sensitivity of the locked frequency over 1.5 to 1.95 V."""

import sys

from namtick import measure
from namtick.spice import Corner
from lockpoint import locked
from trim import first_guess, trim_point

SUPPLIES = [1.5, 1.65, 1.8, 1.95]
REFERENCE = 1.8
CODE = 64


def main() -> int:
    corner = Corner()
    tap, r_eq = trim_point(corner)
    points = []
    guess = first_guess(r_eq, CODE)
    for vdd in SUPPLIES:
        frequency = locked(corner, [CODE], guess, vdd, corner.temp, tap, f"supply{vdd:.2f}")[CODE]
        points.append((vdd, frequency))
        guess = frequency
    reference = dict(points)[REFERENCE]
    for vdd, frequency in points:
        print(f"f_{int(round(vdd * 100))}_mhz = {frequency / 1e6:.5f}")
    print(f"pct_per_v = {measure.worst_slope(points, reference):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
