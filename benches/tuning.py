#!/usr/bin/env python3
"""Locked frequency against code, for the span and the step at code 0 to 1 and at every carry."""

import sys

from namtick import measure
from namtick.spice import Corner
from lockpoint import GUESS_ERROR, Sweep, first_guess
from trim import UNITS, trim_point

# code 0 to 1, every carry 2^k - 1 to 2^k, 95 to 96 and the top
CODES = [0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 63, 64, 95, 96, 127]
TARGET = 16e6
# codes this far from code 0 fit the array's fixed part from the lock points themselves
FIT_SPAN = 8
# A guess from the last lock point is off by the weight error of the bits that change, about 1%
# of them, and by the fixed part's error over the codes between.
CARRY_ERROR = 2e-3


def units(results) -> float:
    """Effective fixed part of the array in unit cells, from code 0 and the farthest code locked."""
    far = max(results)
    if far < FIT_SPAN:
        return UNITS
    return far * results[far] / (results[0] - results[far])


def main() -> int:
    corner = Corner()
    tap, r_eq = trim_point(corner)
    sweep = Sweep(corner, tap)
    results = {}
    for code in CODES:
        if results:
            last = max(results)
            fixed = units(results)
            guess = results[last] * (fixed + last) / (fixed + code)
            spread = CARRY_ERROR
        else:
            guess = first_guess(corner, r_eq, code)
            spread = GUESS_ERROR
        results[code] = sweep.lock(code, guess, corner.vdd, corner.temp, f"tuning{code}", spread)

    with open(corner.folder / "tuning.csv", "w") as table:
        table.write("code,frequency_hz\n")
        for code in sorted(results):
            table.write(f"{code},{results[code]:.6e}\n")
    pairs = sorted(results.items())
    for (low, f_low), (high, f_high) in zip(pairs, pairs[1:]):
        if high == low + 1:
            print(f"step_{low}_{high}_pct = {100 * abs(f_high - f_low) / f_low:.4f}")
    print(f"span_pct = {measure.span_pct([frequency for _, frequency in pairs]):.4f}")
    print(f"max_step_pct = {measure.max_step_pct(pairs):.4f}")
    print(f"f_code0_mhz = {results[0] / 1e6:.4f}")
    print(f"f_code127_mhz = {results[127] / 1e6:.4f}")
    margin = min(results[0] / TARGET - 1, 1 - results[127] / TARGET)
    print(f"range_margin_pct = {100 * margin:.4f}")
    sweep.report()
    return 0


if __name__ == "__main__":
    sys.exit(main())
