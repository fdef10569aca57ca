#!/usr/bin/env python3
"""Locked frequency of the converter alone, with V_F held at V_REF, at every carry and both ends.

The switch phases run at a fixed VCO frequency and a stiff bench source holds V_F at tap 3 of
the V_REF string. The mean current that the source supplies over whole divider cycles is what R1
and R2 leave unbalanced, so the loop would lock where it is zero, and a secant finds that point.
"""

from __future__ import annotations

import sys

from namtick import measure
from namtick.spice import Corner, SimulationError, measured, run
from lockpoint import DRIVER, EDGE, phase

# codes a step apart share a deck: 0 to 1, every carry 2^k - 1 to 2^k, and 95 to 96
GROUPS = [(0, 1, 2), (3, 4), (7, 8), (15, 16), (31, 32), (63, 64), (95, 96)]
STEPS = [(0, 1), (1, 2), (3, 4), (7, 8), (15, 16), (31, 32), (63, 64), (95, 96)]
TOP = 127

# tap 3 of the V_REF string (101 of 295 units) and the hold preset tap (42 units)
REFERENCE = 101 / 295
PRESET_A = 42 / 295
PRESET_C = 0.8

READY = 0.5e-6
SETTLE = 10e-6
CYCLES = 4


# first guess: C_0 of about 145 effective units, and code 0 at 17 to 27 MHz across the corners
UNITS = 145.0
FIRST_GUESS = 21e6

# A root is found once the two runs nearest to it lie within 2.5% of each other and either
# bracket it or one lies within 0.1% of it. Each run after the first two aims at one code, so a
# group of three needs more runs than a pair, most at ff_hot, where code 0 locks a third above
# FIRST_GUESS.
BRACKET = 0.025
NEAR = 1e-3
RUNS = 8


def body(codes, frequency: float, vdd: float) -> tuple[str, float, float]:
    period = 1.0 / frequency
    start = READY + SETTLE
    start = 16 * period * int(start / (16 * period) + 1)
    stop = start + CYCLES * 16 * period
    lines = [
        f"vdd vdda 0 {vdd}",
        "* clock generator schedule: phi1 in states 1 to 7, phi2 in 9 to 15",
        phase("phi1", vdd, period, 1, 7, False),
        phase("phi1b", vdd, period, 1, 7, True),
        phase("phi2", vdd, period, 9, 7, False),
        phase("phi2b", vdd, period, 9, 7, True),
        f"vready readys 0 pwl(0 0 {READY} 0 {READY + EDGE} {vdd})",
        f"rready readys ready {DRIVER}",
        f"vreadyb readybs 0 pwl(0 {vdd} {READY} {vdd} {READY + EDGE} 0)",
        f"rreadyb readybs readyb {DRIVER}",
        "* presets from taps of about 10 kOhm, as the V_REF string gives them",
        f"vprea vpre_as 0 {PRESET_A * vdd}",
        "rprea vpre_as vpre_a 10k",
        f"vprec vpre_cs 0 {PRESET_C * vdd}",
        "rprec vpre_cs vpre_c 10k",
    ]
    for code in codes:
        pins = " ".join(f"c{code}b{bit}" for bit in range(7))
        lines += [
            f"* converter at code {code}, V_F held through 100 Ohm of poly",
            f"xconv{code} vdda 0 vf{code} phi1 phi1b phi2 phi2b {pins}",
            f"+ ready readyb vc{code} vpre_a vpre_c namtick_converter",
            f"vhold{code} vh{code} 0 {REFERENCE * vdd}",
            f"xrh{code} vh{code} vf{code} sky130_fd_pr__res_generic_po w=2 l=4",
            f"* vc, which the converter only presets, loaded by 1.8 pF",
            f"xcv{code} vc{code} 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30",
        ]
        for bit in range(7):
            tie = "vdda" if (code >> bit) & 1 else "0"
            lines.append(f"rc{code}b{bit} c{code}b{bit} {tie} 1k")
    lines += [
        ".options reltol=1e-4 chgtol=1e-16 method=gear",
        ".control",
        "set num_threads=1",
        f"tran 1n {stop:.6e} 0 {period / 8:.4e}",
    ]
    for code in codes:
        lines += [f"meas tran charge{code} integ i(vhold{code}) from={start:.6e} to={stop:.6e}",
                  f"meas tran vf_low{code} min v(vf{code}) from={start:.6e} to={stop:.6e}",
                  f"meas tran vf_high{code} max v(vf{code}) from={start:.6e} to={stop:.6e}"]
    lines.append(".endc")
    return "\n".join(lines), start, stop


def currents(corner: Corner, codes, frequency: float) -> dict:
    """Mean current that the hold source takes from each converter's vf, in A."""
    name = f"codes{'_'.join(map(str, codes))}_{frequency / 1e6:.5f}"
    deck, start, stop = body(codes, frequency, corner.vdd)
    log = run(corner.deck(f"Namtick converter lock {name}", deck, core=False),
              name, corner.folder / name)
    result = {}
    for code in codes:
        swing = measured(log, f"vf_high{code}") - measured(log, f"vf_low{code}")
        if swing > 0.01 * corner.vdd:
            raise SimulationError(f"{name}: V_F of code {code} moved {swing:.4f} V")
        result[code] = measured(log, f"charge{code}") / (stop - start)
    return result


def locked(corner: Corner, codes, guess: float) -> dict:
    """Frequency at which each code's mean hold current crosses zero."""
    tried = {frequency: currents(corner, codes, frequency) for frequency in (guess, guess * 1.02)}

    def nearest(code):
        return sorted(sorted(tried, key=lambda frequency: abs(tried[frequency][code]))[:2])

    def secant(code):
        f1, f2 = nearest(code)
        i1, i2 = tried[f1][code], tried[f2][code]
        if i1 == i2:
            raise SimulationError(f"code {code}: equal current at {f1} and {f2} Hz")
        return f1 - i1 * (f2 - f1) / (i2 - i1)

    def found(code):
        f1, f2 = nearest(code)
        root = result[code]
        close = min(abs(root / f1 - 1), abs(root / f2 - 1)) <= NEAR
        return f2 / f1 - 1 <= BRACKET and (f1 <= root <= f2 or close)

    result = {code: secant(code) for code in codes}
    while not all(found(code) for code in codes):
        if len(tried) >= RUNS:
            raise SimulationError(f"codes {codes}: no bracketed lock point after "
                                  f"{len(tried)} runs")
        # a secant from two far points can overshoot, so each new run stays within 20% of the
        # nearest frequency already tried
        target = next(result[code] for code in codes if not found(code))
        closest = min(tried, key=lambda frequency: abs(frequency - target))
        target = min(max(target, 0.8 * closest), 1.25 * closest)
        tried[target] = currents(corner, codes, target)
        result = {code: secant(code) for code in codes}
    for code in codes:
        print(f"converter code {code}: {result[code] / 1e6:.5f} MHz", file=sys.stderr)
    return result


def main() -> int:
    corner = Corner()
    results = {}
    for codes in GROUPS + [(TOP,)]:
        if results:
            last = max(results)
            guess = results[last] * (UNITS + last) / (UNITS + codes[0])
        else:
            guess = FIRST_GUESS
        results.update(locked(corner, codes, guess))

    with open(corner.folder / "converter.csv", "w") as table:
        table.write("code,frequency_hz\n")
        for code in sorted(results):
            table.write(f"{code},{results[code]:.6e}\n")
    pairs = sorted(results.items())
    for low, high in STEPS:
        step = 100 * abs(results[high] - results[low]) / results[low]
        print(f"step_{low}_{high}_pct = {step:.4f}")
    print(f"max_step_pct = {measure.max_step_pct(pairs):.4f}")
    print(f"span_pct = {measure.span_pct([results[0], results[TOP]]):.4f}")
    print(f"f_code0_mhz = {results[0] / 1e6:.4f}")
    print(f"f_code96_mhz = {results[96] / 1e6:.4f}")
    print(f"f_code{TOP}_mhz = {results[TOP] / 1e6:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, measure.MeasureError) as error:
        print(f"converter: {error}", file=sys.stderr)
        sys.exit(1)
