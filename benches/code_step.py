#!/usr/bin/env python3
"""Settling of a code change: the core with its code pins on sources, stepped 64 to 32 and back."""

from __future__ import annotations

import sys

import numpy as np

from namtick import measure
from namtick.spice import Corner, SimulationError, run
from trim import best_tap, trim_params

RAMP = 2e-6
FIRST = 64
SECOND = 32
STEP = 24e-6
BACK = 40e-6
STOP = 52e-6
WINDOW = 4e-6
EDGE = 2e-9

# node of the core or of its converter
PROBES = {node: f"xcore.{node}" for node in ("vf", "vref", "vc")}
PROBES.update({node: f"xcore.xconv.{node}" for node in ("va", "cr", "chb5", "chb6")})


def code_source(bit: int) -> str:
    """A code line that holds FIRST, steps to SECOND at STEP and back at BACK."""
    first = "{vddd}" if (FIRST >> bit) & 1 else "0"
    second = "{vddd}" if (SECOND >> bit) & 1 else "0"
    points = [(0.0, first), (STEP, first), (STEP + EDGE, second),
              (BACK, second), (BACK + EDGE, first)]
    text = " ".join(f"{time:.6e} {level}" for time, level in points)
    return f"vc{bit} code{bit}s 0 pwl({text})"


def body() -> str:
    lines = [
        "vddd vddd 0 {vddd}",
        f"vdda vdda 0 pwl(0 0 {RAMP} {{vdd}})",
    ]
    for bit in range(3):
        lines += [f"vt{bit} trim{bit}s 0 pwl(0 0 {RAMP} {{trim{bit}*vdd}})",
                  f"rt{bit} trim{bit}s trim{bit} 10k"]
    for bit in range(7):
        lines += [code_source(bit), f"rc{bit} code{bit}s code{bit} 1k"]
    saves = " ".join(f"v({PROBES[node]})" for node in PROBES)
    lines += [
        "xcore vdda vddd 0 trim0 trim1 trim2 code0 code1 code2 code3 code4 code5 code6 clk_out "
        "ready_iso namtick_core",
        "cload clk_out 0 100f",
        "cin ready_iso 0 5f",
        ".options reltol=1e-4 method=trap",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        f"tran 1n {STOP:.6e} 0 0.5n",
        "rusage time",
        f"write step.raw v(clk_out) v(vdda) {saves}",
        ".endc",
    ]
    return "\n".join(lines)


def probe(plot, node: str) -> np.ndarray:
    if PROBES[node] not in plot:
        raise SimulationError(f"no probe of {node} in the run")
    return plot[PROBES[node]].real


def main() -> int:
    corner = Corner()
    tap = best_tap(corner)
    deck = corner.deck("Namtick code step", trim_params(tap) + "\n" + body())
    run(deck, "step", corner.folder)
    return figures(corner, tap)


def figures(corner: Corner, tap: int) -> int:
    plot = measure.read_raw(corner.folder / "step.raw")
    time = plot.scale.real
    clock = plot["clk_out"].real
    threshold = corner.vdd / 2

    # the last window ends at the last time point, which ngspice may place a hair before STOP
    def frequency(start: float) -> float:
        return measure.mean_frequency(time, clock, threshold, start,
                                      min(start + WINDOW, time[-1]))

    def mean(node: str, start: float) -> float:
        return measure.window_mean(time, probe(plot, node), start,
                                   min(start + WINDOW, time[-1]))

    # The step to SECOND is judged against the last window before the code returns, 12 to 16 us
    # after the step, and the return against the settled window before the first step.
    settled_first = frequency(STEP - WINDOW)
    settled_second = frequency(BACK - WINDOW)
    print(f"tap = {tap}")
    print(f"f{FIRST}_mhz = {settled_first / 1e6:.5f}")
    print(f"f{SECOND}_mhz = {settled_second / 1e6:.5f}")
    for name, at, final in (("down", STEP, settled_second), ("up", BACK, settled_first)):
        for index in range(3):
            start = at + index * WINDOW
            error = 100 * (frequency(start) / final - 1)
            print(f"{name}_w{index}_error_pct = {error:.4f}")
        for node in ("va", "vref", "vc"):
            for index in range(3):
                start = at + index * WINDOW
                print(f"{name}_w{index}_{node}_mv = {mean(node, start) * 1e3:.3f}")
    for node in ("va", "vref", "vc"):
        print(f"settled_{node}_mv = {mean(node, STEP - WINDOW) * 1e3:.3f}")

    # V_REF excursion in the first window of each step, against its settled mean
    vref = probe(plot, "vref")
    before = mean("vref", STEP - WINDOW)
    for name, at in (("down", STEP), ("up", BACK)):
        span = (time >= at) & (time <= at + WINDOW)
        print(f"{name}_vref_dip_mv = {(np.min(vref[span]) - before) * 1e3:.3f}")
        print(f"{name}_vref_peak_mv = {(np.max(vref[span]) - before) * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
