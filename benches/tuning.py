#!/usr/bin/env python3
"""Locked frequency against code, for the span and the largest step of the array."""

import sys

from namtick import measure
from namtick.spice import Corner
from lockpoint import locked

# codes a step apart lock within 0.7% of each other and share a run
GROUPS = [(0, 1), (31, 32), (63, 64), (95, 96), (127,)]
TAP = 3

# nominal array: C_0 of 144.5 effective units, 21.5 MHz at code 0 at tt
UNITS = 144.5
FIRST_GUESS = 21.5e6


def main() -> int:
    corner = Corner()
    results = {}
    for codes in GROUPS:
        if results:
            last = max(results)
            guess = results[last] * (UNITS + last) / (UNITS + codes[0])
        else:
            guess = FIRST_GUESS
        results.update(locked(corner, codes, guess, corner.vdd, corner.temp, TAP, "tuning"))

    with open(corner.folder / "tuning.csv", "w") as table:
        table.write("code,frequency_hz\n")
        for code in sorted(results):
            table.write(f"{code},{results[code]:.6e}\n")
    pairs = sorted(results.items())
    print(f"span_pct = {measure.span_pct([frequency for _, frequency in pairs]):.4f}")
    print(f"max_step_pct = {measure.max_step_pct(pairs):.4f}")
    print(f"f_code0_mhz = {results[0] / 1e6:.4f}")
    print(f"f_code127_mhz = {results[127] / 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
