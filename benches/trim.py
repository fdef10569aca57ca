"""Best tap of the V_REF string at a corner, from the converter's own resistors."""

from __future__ import annotations

import numpy as np

from namtick.spice import Corner, SimulationError, measured, run

TEMPERATURES = [-40.0, 25.0, 85.0]

# The trim is chosen at the supply of the temperature row, whatever the bench runs at.
TRIM_VDD = 1.8

# Array and charge sharing, for first guesses only
UNITS = 144.5
UNIT_FARAD = 133e-15
SHARING = 1.13


def null_deck(vdd: float) -> str:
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
            level = vdd if (tap >> bit) & 1 else 0
            lines.append(f"alter vt{bit} dc = {level}")
        lines += ["op", f"let x_tap{tap} = v(vref) / v(vdda)", f"print x_tap{tap}"]
    lines.append(".endc")
    return "\n".join(lines)


def best_tap(corner: Corner) -> int:
    """The tap whose k = x/(1-x) lies nearest the corner's first-order null."""
    return trim_point(corner)[0]


def trim_point(corner: Corner) -> tuple[int, float]:
    """Best tap and R_eq = k R1 - R2 there at 25 C, from the null deck."""
    log = run(corner.deck("Namtick resistor null and taps", null_deck(TRIM_VDD),
                          vdd=TRIM_VDD, core=False), "null", corner.folder / "null")
    r1 = [measured(log, f"r1_{index}") for index in range(3)]
    r2 = [measured(log, f"r2_{index}") for index in range(3)]
    k_null = (r2[2] - r2[0]) / (r1[2] - r1[0])
    taps = np.array([measured(log, f"x_tap{tap}") for tap in range(8)])
    k_taps = taps / (1 - taps)
    if np.any(np.diff(k_taps) <= 0):
        raise SimulationError(f"tap ratios do not rise with trim: {k_taps}")
    tap = int(np.argmin(np.abs(k_taps - k_null)))
    r_eq = float(k_taps[tap] * r1[1] - r2[1])
    print(f"k_null = {k_null:.5f}")
    print(f"best_tap = {tap}")
    return tap, r_eq


def first_guess(r_eq: float, code: int) -> float:
    """Locked frequency from R_eq and the array alone, a start for the root search."""
    return 16.0 / (SHARING * r_eq * (UNITS + code) * UNIT_FARAD)


def trim_params(tap: int) -> str:
    """.param lines that set the trim pins of a deck to a tap."""
    return "\n".join(f".param trim{bit}={(tap >> bit) & 1}" for bit in range(3))
