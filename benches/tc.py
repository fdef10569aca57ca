#!/usr/bin/env python3
"""Box temperature coefficient of the locked frequency at the best tap."""

import sys

from namtick.spice import Corner
from lockpoint import GUESS_ERROR, Sweep, first_guess
from trim import TEMPERATURES, TRIM_VDD, null_point, trim_point

CODE = 64
# the room-temperature point first, the others guessed from it
ORDER = [25.0, -40.0, 85.0]
# R_eq's own change with temperature leaves out the capacitors' and the charge sharing's
CARRY_ERROR = 3e-3


def main() -> int:
    corner = Corner()
    tap, r_eq = trim_point(corner)
    # the null deck that trim_point ran holds R1 and R2 at each temperature
    point = null_point(corner.folder / "null" / "null.log", TRIM_VDD)
    k_tap = point["k_taps"][tap]
    r_eq_at = {temp: k_tap * r1 - r2
               for temp, r1, r2 in zip(TEMPERATURES, point["r1"], point["r2"])}
    sweep = Sweep(corner, tap)
    frequencies = {}
    for temp in ORDER:
        if frequencies:
            guess = frequencies[25.0] * r_eq_at[25.0] / r_eq_at[temp]
            spread = CARRY_ERROR
        else:
            guess = first_guess(corner, r_eq, CODE)
            spread = GUESS_ERROR
        frequencies[temp] = sweep.lock(CODE, guess, corner.vdd, temp, f"tc{int(temp)}", spread)
    values = [frequencies[temp] for temp in TEMPERATURES]
    box = (max(values) - min(values)) / frequencies[25.0] / (max(TEMPERATURES) - min(TEMPERATURES))
    for temp in TEMPERATURES:
        print(f"f_{'m' if temp < 0 else ''}{abs(int(temp))}c_mhz = {frequencies[temp] / 1e6:.5f}")
    print(f"box_ppm_per_c = {box * 1e6:.3f}")
    sweep.report()
    return 0


if __name__ == "__main__":
    sys.exit(main())
