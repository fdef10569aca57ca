#!/usr/bin/env python3
"""Locked frequency against code, for the span and the largest step of the array."""

import sys

from namtick import measure
from namtick.spice import Corner
from lockpoint import locked
from trim import first_guess, trim_point

# codes a step apart lock within 0.7% of each other and share a run
GROUPS = [(0, 1), (31, 32), (63, 64), (95, 96), (127,)]
TARGET = 16e6


def main() -> int:
    corner = Corner()
    tap, r_eq = trim_point(corner)
    results = {}
    for codes in GROUPS:
        guess = first_guess(r_eq, codes[0])
        if results:
            # scale the last lock point by the array rather than trust the first guess twice
            last = max(results)
            guess *= results[last] / first_guess(r_eq, last)
        results.update(locked(corner, codes, guess, corner.vdd, corner.temp, tap, "tuning"))

    with open(corner.folder / "tuning.csv", "w") as table:
        table.write("code,frequency_hz\n")
        for code in sorted(results):
            table.write(f"{code},{results[code]:.6e}\n")
    pairs = sorted(results.items())
    print(f"span_pct = {measure.span_pct([frequency for _, frequency in pairs]):.4f}")
    print(f"max_step_pct = {measure.max_step_pct(pairs):.4f}")
    print(f"f_code0_mhz = {results[0] / 1e6:.4f}")
    print(f"f_code127_mhz = {results[127] / 1e6:.4f}")
    margin = min(results[0] / TARGET - 1, 1 - results[127] / TARGET)
    print(f"range_margin_pct = {100 * margin:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
