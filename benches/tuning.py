#!/usr/bin/env python3
"""Locked frequency against code, for the span and the step at code 0 to 1 and at every carry."""

import sys
from concurrent.futures import ThreadPoolExecutor

from namtick import measure
from namtick.spice import Corner
from lockpoint import GUESS_ERROR, Sweep, first_guess
from trim import UNITS, trim_point

# code 0 to 1, every carry 2^k - 1 to 2^k, 95 to 96 and the top, in two chains
CHAINS = [[0, 1, 2, 3, 4, 7, 8, 15, 16], [127, 96, 95, 64, 63, 32, 31]]
TARGET = 16e6
# codes this far from code 0 fit the array's fixed part from the lock points themselves
FIT_SPAN = 8
# A guess from the last lock point is off by the weight error of the bits that change, about 1%
# of them, and by the fixed part's error over the codes between.
CARRY_ERROR = 2e-3


def units(results) -> float:
    """Effective fixed part of the array in unit cells, from the two codes locked farthest apart.

    f (U + code) is the same at every code, so two lock points give U.
    """
    if len(results) < 2 or max(results) - min(results) < FIT_SPAN:
        return UNITS
    low, high = min(results), max(results)
    return (high * results[high] - low * results[low]) / (results[low] - results[high])


def chain(corner: Corner, tap: int, start: float, codes) -> tuple[dict, Sweep]:
    """Lock points of codes in turn, the first from start, each later one guessed from those
    before it."""
    sweep = Sweep(corner, tap)
    results = {}
    for code in codes:
        if results:
            last = list(results)[-1]
            fixed = units(results)
            guess = results[last] * (fixed + last) / (fixed + code)
            spread = CARRY_ERROR
        else:
            guess = start
            spread = GUESS_ERROR
        results[code] = sweep.lock(code, guess, corner.vdd, corner.temp, f"tuning{code}", spread)
    return results, sweep


def main() -> int:
    corner = Corner()
    tap, r_eq = trim_point(corner)
    # The lower codes and the upper ones lock in two chains side by side, each in its own run
    # folders, so that the bench's wall time halves; it is the last long bench of the sign-off.
    starts = [first_guess(corner, r_eq, codes[0]) for codes in CHAINS]
    with ThreadPoolExecutor(len(CHAINS)) as pool:
        done = list(pool.map(lambda job: chain(corner, tap, *job), zip(starts, CHAINS)))
    results = {code: frequency for found, _ in done for code, frequency in found.items()}
    sweeps = [sweep for _, sweep in done]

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
    for sweep in sweeps[1:]:
        sweeps[0].locks += sweep.locks
    sweeps[0].report()
    return 0


if __name__ == "__main__":
    sys.exit(main())
