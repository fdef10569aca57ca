#!/usr/bin/env python3
"""Box temperature coefficient of the locked frequency at the best tap."""

import sys

import numpy as np

from namtick.spice import Corner, SimulationError, measured, run
from lockpoint import locked

TEMPERATURES = [-40.0, 25.0, 85.0]
CODE = 64
FIRST_GUESS = 17e6


def null_deck(corner: Corner) -> str:
    """R1 and R2 of the converter at each temperature, and the eight tap ratios."""
    lines = [
        "vdd vdda 0 {vdd}",
        "rph1 phi1 vdda 1k",
        "rph2 phi2 vdda 1k",
        "rph1b phi1b 0 1k",
        "rph2b phi2b 0 1k",
        "rrdy ready vdda 1k",
        "rrdyb readyb 0 1k",
        "rcode code 0 1k",
        "rvc vc 0 1meg",
        "xconv vdda 0 vf phi1 phi1b phi2 phi2b code code code code code code code ready readyb",
        "+ vc vpre_a vpre_c namtick_converter",
        "xvref vdda 0 trim0 trim1 trim2 ready readyb vref vpre_a vpre_c namtick_vref",
        "vt0 trim0 0 0",
        "vt1 trim1 0 0",
        "vt2 trim2 0 0",
        ".control",
        "set num_threads=1",
    ]
    for index, temp in enumerate(TEMPERATURES):
        lines += [f"option temp={temp}", "op",
                  f"let r1_{index} = (v(vdda) - v(vf)) / (-i(vdd))",
                  f"let r2_{index} = (v(vf) - v(xconv.va)) / (-i(vdd))",
                  f"print r1_{index} r2_{index}"]
    lines += ["option temp=25"]
    for tap in range(8):
        for bit in range(3):
            level = corner.vdd if (tap >> bit) & 1 else 0
            lines.append(f"alter vt{bit} dc = {level}")
        lines += ["op", f"let x_tap{tap} = v(vref) / v(vdda)", f"print x_tap{tap}"]
    lines.append(".endc")
    return "\n".join(lines)


def best_tap(corner: Corner) -> int:
    log = run(corner.deck("Namtick resistor null and taps", null_deck(corner), vdd=corner.vdd,
                          core=False), "null", corner.folder / "null")
    r1 = [measured(log, f"r1_{index}") for index in range(3)]
    r2 = [measured(log, f"r2_{index}") for index in range(3)]
    k_null = (r2[2] - r2[0]) / (r1[2] - r1[0])
    taps = np.array([measured(log, f"x_tap{tap}") for tap in range(8)])
    k_taps = taps / (1 - taps)
    if np.any(np.diff(k_taps) <= 0):
        raise SimulationError(f"tap ratios do not rise with trim: {k_taps}")
    tap = int(np.argmin(np.abs(k_taps - k_null)))
    print(f"k_null = {k_null:.5f}")
    print(f"best_tap = {tap}")
    return tap


def main() -> int:
    corner = Corner()
    tap = best_tap(corner)
    frequencies = {}
    guess = FIRST_GUESS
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
