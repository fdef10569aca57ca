#!/usr/bin/env python3
"""Box temperature coefficient of the locked frequency at the best tap."""

import sys

import numpy as np

from namtick.spice import Corner
from lockpoint import locked
from trim import TEMPERATURES, first_guess, trim_point

CODE = 64


def main() -> int:
    corner = Corner()
    tap, r_eq = trim_point(corner)
    frequencies = {}
    guess = first_guess(r_eq, CODE)
    for temp in TEMPERATURES:
        frequencies[temp] = locked(corner, [CODE], guess, corner.vdd, temp, tap,
                                   f"tc{int(temp)}")[CODE]
        guess = frequencies[temp]
    values = np.array(list(frequencies.values()))
    box = (values.max() - values.min()) / frequencies[25.0] / (max(TEMPERATURES) - min(TEMPERATURES))
    for temp, frequency in frequencies.items():
        print(f"f_{'m' if temp < 0 else ''}{abs(int(temp))}c_mhz = {frequency / 1e6:.5f}")
    print(f"box_ppm_per_c = {box * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
