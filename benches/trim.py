"""Trim tap of the V_REF string at a corner, from the converter's own resistors.

The tap rule: the tap whose k = x/(1-x) lies nearest the first-order temperature null
k_null = (R2(85 C) - R2(-40 C)) / (R1(85 C) - R1(-40 C)).
"""

from __future__ import annotations

import numpy as np

from namtick.spice import Corner, SimulationError, measured, run

TEMPERATURES = [-40.0, 25.0, 85.0]

# The trim is chosen at the supply of the temperature row, whatever the bench runs at.
TRIM_VDD = 1.8

# V_F is forced at two levels either side of its lock value
FORCED_X = (0.30, 0.38)

# Array and charge sharing, for first guesses only
UNITS = 144.5
UNIT_FARAD = 133e-15
SHARING = 1.13


def vref_instance() -> str:
    """The V_REF string and its trim mux."""
    return "xvref vdda 0 trim0 trim1 trim2 vref namtick_vref"


def null_deck(vdd: float, converter: str = "namtick_converter", vref: str | None = None) -> str:
    """Branch conductances of R1 and R2 at each temperature, and the eight tap ratios.

    A source holds V_F at two levels with both switch phases on, so V_A drains to ground and the
    source takes the difference of R1's and R2's currents. Two levels give both conductances
    from their own voltage drops, whatever else the supply feeds beside R1.
    """
    lines = [
        "vdd vdda 0 {vdd}",
        f"vforce vf 0 {FORCED_X[0] * vdd}",
        "rph1 phi1 vdda 1k",
        "rph2 phi2 vdda 1k",
        "rph1b phi1b 0 1k",
        "rph2b phi2b 0 1k",
        "rrdy ready vdda 1k",
        "rrdyb readyb 0 1k",
        "rcode code 0 1k",
        "rvc vc 0 1meg",
        "rpa vpre_a 0 1meg",
        "rpc vpre_c 0 1meg",
        "xconv vdda 0 vf phi1 phi1b phi2 phi2b code code code code code code code ready readyb",
        f"+ vc vpre_a vpre_c {converter}",
        vref or vref_instance(),
        "vt0 trim0 0 0",
        "vt1 trim1 0 0",
        "vt2 trim2 0 0",
        ".control",
        "set num_threads=1",
    ]
    for index, temp in enumerate(TEMPERATURES):
        lines.append(f"option temp={temp}")
        for level, share in enumerate(FORCED_X):
            lines += [f"alter vforce dc = {share * vdd}", "op",
                      f"let if_{index}_{level} = i(vforce)",
                      f"let va_{index}_{level} = v(xconv.va)",
                      f"let vf_{index}_{level} = v(vf)",
                      f"print if_{index}_{level} va_{index}_{level} vf_{index}_{level}"]
    lines += ["option temp=25", f"alter vforce dc = {FORCED_X[0] * vdd}"]
    for tap in range(8):
        for bit in range(3):
            level = vdd if (tap >> bit) & 1 else 0
            lines.append(f"alter vt{bit} dc = {level}")
        lines += ["op", f"let x_tap{tap} = v(vref) / v(vdda)", f"print x_tap{tap}"]
    lines.append(".endc")
    return "\n".join(lines)


def resistances(log, vdd: float) -> tuple[list[float], list[float]]:
    """R1 and R2 at each temperature, from the forced-V_F operating points.

    At V_F = V the source takes i = (vdd - V)/R1 - (V - V_A)/R2, so two levels give two
    equations in 1/R1 and 1/R2.
    """
    r1, r2 = [], []
    for index in range(len(TEMPERATURES)):
        rows, currents = [], []
        for level in range(len(FORCED_X)):
            forced = measured(log, f"vf_{index}_{level}")
            hold = measured(log, f"va_{index}_{level}")
            rows.append([vdd - forced, -(forced - hold)])
            currents.append(measured(log, f"if_{index}_{level}"))
        g1, g2 = np.linalg.solve(np.array(rows), np.array(currents))
        if g1 <= 0 or g2 <= 0:
            raise SimulationError(f"null deck: conductances {g1:.4g} and {g2:.4g} S at "
                                  f"{TEMPERATURES[index]} C")
        r1.append(1 / g1)
        r2.append(1 / g2)
    return r1, r2


def nearest_tap(k_taps, k_null: float) -> int:
    """The tap rule: the tap whose k lies nearest the null."""
    k_taps = np.asarray(k_taps, dtype=float)
    if len(k_taps) != 8 or np.any(np.diff(k_taps) <= 0):
        raise SimulationError(f"tap ratios do not rise with trim: {k_taps}")
    return int(np.argmin(np.abs(k_taps - k_null)))


def null_point(log, vdd: float) -> dict:
    """k_null, the tap ratios, the chosen tap and R_eq = k R1 - R2 there at 25 C."""
    r1, r2 = resistances(log, vdd)
    k_null = (r2[2] - r2[0]) / (r1[2] - r1[0])
    taps = np.array([measured(log, f"x_tap{tap}") for tap in range(8)])
    k_taps = taps / (1 - taps)
    tap = nearest_tap(k_taps, k_null)
    return {"r1": r1, "r2": r2, "k_null": k_null, "k_taps": k_taps, "tap": tap,
            "r_eq": float(k_taps[tap] * r1[1] - r2[1])}


def best_tap(corner: Corner, nominal: bool = False) -> int:
    """The tap that the tap rule picks at the corner, without mismatch if nominal."""
    return trim_point(corner, nominal)[0]


def trim_point(corner: Corner, nominal: bool = False) -> tuple[int, float]:
    """Best tap and R_eq there at 25 C, from the null deck.

    The trim pins are set for a process corner, not for a die, so a mismatch sample asks for
    the tap of its corner with the kit's mismatch switched off.
    """
    body = null_deck(TRIM_VDD)
    if nominal:
        body = ".param MC_MM_SWITCH=0\n" + body
    log = run(corner.deck("Namtick resistor null and taps", body, vdd=TRIM_VDD, core=False),
              "null", corner.folder / "null")
    point = null_point(log, TRIM_VDD)
    print(f"k_null = {point['k_null']:.5f}")
    print(f"best_tap = {point['tap']}")
    print(f"r_eq_kohm = {point['r_eq'] / 1e3:.3f}")
    return point["tap"], point["r_eq"]


def first_guess(r_eq: float, code: int) -> float:
    """Locked frequency from R_eq and the array alone, a start for the root search."""
    return 16.0 / (SHARING * r_eq * (UNITS + code) * UNIT_FARAD)


def trim_params(tap: int) -> str:
    """.param lines that set the trim pins of a deck to a tap."""
    return "\n".join(f".param trim{bit}={(tap >> bit) & 1}" for bit in range(3))
