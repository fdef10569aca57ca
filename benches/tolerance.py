#!/usr/bin/env python3
"""Tolerance study: the loop held at one code, under candidate option sets and a reference set."""

from __future__ import annotations

import subprocess
import sys

import numpy as np

from namtick import measure
from namtick.spice import Corner, SimulationError, check_log
from trim import best_tap, trim_params

CODE = 64
RAMP = 2e-6
STOP = 48e-6
HOLD = 20e-6

# Agreement asked of a chosen set against the reference
FREQUENCY_PCT = 0.05
RIPPLE_POINTS = 0.1

REFERENCE = ("reference", "reltol=1e-5 method=gear", 0.1e-9)
CANDIDATES = [
    ("rel4_trap_step0p5", "reltol=1e-4 method=trap", 0.5e-9),
    ("rel3_trap_step0p2", "reltol=1e-3 method=trap", 0.2e-9),
    ("rel4_gear_step0p5", "reltol=1e-4 method=gear", 0.5e-9),
]


def body(options: str, step: float) -> str:
    lines = [
        "vddd vddd 0 {vddd}",
        f"vdda vdda 0 pwl(0 0 {RAMP} {{vdd}})",
        "* trim pins follow vdda through the pin resistance",
    ]
    for bit in range(3):
        lines += [f"vt{bit} trim{bit}s 0 pwl(0 0 {RAMP} {{trim{bit}*vdd}})",
                  f"rt{bit} trim{bit}s trim{bit} 10k"]
    lines.append("* code held by the always-on logic")
    for bit in range(7):
        level = "{vddd}" if (CODE >> bit) & 1 else "0"
        lines += [f"vc{bit} code{bit}s 0 {level}", f"rc{bit} code{bit}s code{bit} 1k"]
    lines += [
        "xcore vdda vddd 0 trim0 trim1 trim2 code0 code1 code2 code3 code4 code5 code6 clk_out "
        "ready_iso namtick_core",
        "cload clk_out 0 100f",
        "cin ready_iso 0 5f",
        f".options {options}",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        f"tran 1n {STOP:.6e} 0 {step:.3e}",
        "write hold.raw v(clk_out) v(xcore.phi1) v(vdda)",
        ".endc",
    ]
    return "\n".join(lines)


def figures(folder, vdd: float) -> dict:
    plot = measure.read_raw(folder / "hold.raw")
    time = plot.scale.real
    start = STOP - HOLD
    clock = plot["clk_out"].real
    edges = measure.crossings(time, clock, vdd / 2)
    phases = measure.crossings(time, plot["xcore.phi1"].real, vdd / 2)
    phases = phases[phases >= RAMP + 10e-6]
    counts = np.diff(np.searchsorted(edges, phases))
    if len(counts) < 10:
        raise SimulationError(f"{folder.name}: {len(counts)} divider cycles after start-up")
    window = time >= start
    _, singles = measure.period_frequencies(time[window], clock[window], vdd / 2)
    return {
        "frequency": measure.mean_frequency(time, clock, vdd / 2, start, STOP),
        "ripple_pct": measure.ripple_pct(singles),
        "divider_faults": int(np.count_nonzero(counts != 16)),
    }


def main() -> int:
    corner = Corner()
    tap = best_tap(corner)
    sets = [REFERENCE] + CANDIDATES
    jobs = []
    for name, options, step in sets:
        folder = corner.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        deck = corner.deck(f"Namtick tolerance study {name}",
                           trim_params(tap) + "\n" + body(options, step))
        (folder / "hold.sp").write_text(deck)
        log = open(folder / "hold.log", "w")
        jobs.append((name, folder, log, subprocess.Popen(
            ["ngspice", "-b", "hold.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
            stdin=subprocess.DEVNULL)))
    results = {}
    for name, folder, log, process in jobs:
        code = process.wait()
        log.close()
        check_log(folder / "hold.log", code)
        results[name] = figures(folder, corner.vdd)

    reference = results["reference"]
    print(f"reference_mhz = {reference['frequency'] / 1e6:.6f}")
    print(f"reference_ripple_pct = {reference['ripple_pct']:.4f}")
    print(f"reference_divider_faults = {reference['divider_faults']}")
    for name, _, _ in CANDIDATES:
        result = results[name]
        error = measure.relative_error_pct(result["frequency"], reference["frequency"])
        ripple = result["ripple_pct"] - reference["ripple_pct"]
        agrees = (abs(error) <= FREQUENCY_PCT and abs(ripple) <= RIPPLE_POINTS
                  and result["divider_faults"] == 0)
        print(f"{name}_mhz = {result['frequency'] / 1e6:.6f}")
        print(f"{name}_error_pct = {error:.4f}")
        print(f"{name}_ripple_pct = {result['ripple_pct']:.4f}")
        print(f"{name}_divider_faults = {result['divider_faults']}")
        print(f"{name}_agrees = {int(agrees)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
