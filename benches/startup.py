#!/usr/bin/env python3
"""Start-up from a 10 us supply ramp at a held code, then supply steps after lock."""

from __future__ import annotations

import argparse
import re
import sys
from dataclasses import dataclass

import numpy as np

from namtick import measure
from namtick.spice import Corner, SimulationError, run
from trim import best_tap

RAMP = 10e-6
CODE = 64

# The final frequency is the mean of the whole divider cycles in the settled window, and the
# supply steps follow it. The last few cycles before 36 us still lay 0.12% above the settled
# frequency at ss_cold, which moved settling there by 1.4 us.
SETTLED = 60e-6
FINAL_WINDOW = (45e-6, SETTLED)
SETTLE_TOLERANCE = 0.005

# the two halves of the final window must agree to a tenth of the settling tolerance
FINAL_DRIFT = 0.0005

# supply steps after lock
SUPPLY_RANGE = (1.5, 1.95)
LARGE_STEP = 0.3
LARGE_EDGE = 1e-6
SMALL_STEP = 0.05
SMALL_EDGE = 100e-9
STEP_TOLERANCE = 0.006

# The 50 mV pair, whose deviation and recovery the datasheet gives, runs at tt only, and each
# level is held until the loop is back within STEP_TOLERANCE and a window more (the slowest
# recovery seen was 8.9 us, at ss_cold). The 0.3 V pair follows at every corner. Its levels are
# held only long enough for the release flag to show a fall and for the deviation's windows,
# because recovering from it takes up to 12 us at ss_cold, and CPU time counts.
SMALL_STEP_CORNERS = ("tt",)
SMALL_HOLD = 12e-6
LARGE_HOLD = 6e-6

# a regulator's output resistance
SOURCE_OHMS = 1

SAVES = ("clk_out", "vdda", "xcore.release", "xcore.ready", "xcore.vc", "xcore.vf", "xcore.vref")


@dataclass
class Step:
    name: str
    start: float
    edge: float
    level: float
    hold: float


def steps_for(vdd: float, small: bool) -> list[Step]:
    """The small pair upwards where asked for, then the large pair towards the middle of the
    supply range."""
    low, high = SUPPLY_RANGE
    large = -LARGE_STEP if vdd - LARGE_STEP >= low - 1e-9 else LARGE_STEP
    if not low - 1e-9 <= vdd + large <= high + 1e-9:
        raise SimulationError(f"a {LARGE_STEP} V step from {vdd} V leaves {low} to {high} V")
    plan = []
    if small:
        plan += [("step50_up", SMALL_EDGE, vdd + SMALL_STEP, SMALL_HOLD),
                 ("step50_down", SMALL_EDGE, vdd, SMALL_HOLD)]
    plan += [("step300_first", LARGE_EDGE, vdd + large, LARGE_HOLD),
             ("step300_second", LARGE_EDGE, vdd, LARGE_HOLD)]
    steps, start = [], SETTLED
    for name, edge, level, hold in plan:
        steps.append(Step(name, start, edge, level, hold))
        start += hold
    return steps


def supply_source(vdd: float, steps: list[Step]) -> str:
    points = [(0.0, 0.0), (RAMP, vdd)]
    for step in steps:
        points += [(step.start, points[-1][1]), (step.start + step.edge, step.level)]
    text = " ".join(f"{time:.6e} {level:.4f}" for time, level in points)
    return f"vsupply supply 0 pwl({text})"


def body(vdd: float, tap: int, code: int, steps: list[Step], stop: float) -> str:
    # vddd at the level of vdda, as when awake, also where a row moves vdda off the corner
    lines = [
        f"vddd vddd 0 {vdd}",
        supply_source(vdd, steps),
        f"rsupply supply vdda {SOURCE_OHMS}",
    ]
    for bit in range(3):
        lines.append(f"rt{bit} trim{bit} {'vdda' if (tap >> bit) & 1 else '0'} 10k")

    # code lines held by the always-on logic
    lines.append(f"vcode code_high 0 {vdd}")
    for bit in range(7):
        lines.append(f"rc{bit} code{bit} {'code_high' if (code >> bit) & 1 else '0'} 1k")

    saves = " ".join(f"v({name})" for name in SAVES)
    lines += [
        "xcore vdda vddd 0 trim0 trim1 trim2 code0 code1 code2 code3 code4 code5 code6 clk_out "
        "ready_iso namtick_core",
        "cload clk_out 0 100f",
        "* the search logic's input",
        "cin ready_iso 0 5f",
        "* the whole bench's tolerance set, which keeps the clock generator's edges resolved",
        ".options reltol=1e-4 method=trap",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        f"tran 1n {stop:.6e} 0 0.5n",
        "rusage time",
        f"write startup.raw {saves}",
        ".endc",
    ]
    return "\n".join(lines)


def simulate(corner: Corner, tap: int, code: int, steps: list[Step], folder) -> measure.RawPlot:
    stop = steps[-1].start + steps[-1].hold if steps else SETTLED
    deck = corner.deck(f"Namtick start-up at code {code}", body(corner.vdd, tap, code, steps, stop))
    log = run(deck, "startup", folder)
    cpu = re.findall(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", log.read_text(),
                     flags=re.MULTILINE)
    if not cpu:
        raise SimulationError(f"{log}: no analysis time")
    print(f"startup code {code}: analysis CPU time {float(cpu[-1]) / 60:.1f} minutes",
          file=sys.stderr)
    return measure.read_raw(folder / "startup.raw")


def clock_edges(plot: measure.RawPlot) -> np.ndarray:
    """Rising edges of clk_out through half of the supply at that moment."""
    time = plot.scale.real
    wave = plot["clk_out"].real - 0.5 * plot["vdda"].real
    return measure.crossings(time, wave, 0.0)


def divider_cycles(edges: np.ndarray) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """Start, end and mean frequency of each run of 16 clock periods from the first edge."""
    marks = measure.cycle_marks(edges)
    return marks[:-1], marks[1:], 16 / np.diff(marks)


def final_frequency(starts, ends, begin: float, end: float) -> tuple[float, float]:
    """Mean frequency of the whole divider cycles inside a window, and the drift between its
    halves as a fraction."""
    inside = np.nonzero((starts >= begin) & (ends <= end))[0]
    if len(inside) < 4:
        raise measure.MeasureError(f"{len(inside)} divider cycles between {begin * 1e6:.0f} and "
                                   f"{end * 1e6:.0f} us, 4 needed")
    half = len(inside) // 2
    first, second = inside[:half], inside[len(inside) - half:]

    def mean(cycles):
        return 16 * len(cycles) / (ends[cycles[-1]] - starts[cycles[0]])

    final = 16 * len(inside) / (ends[inside[-1]] - starts[inside[0]])
    return final, mean(second) / mean(first) - 1


def startup_figures(plot: measure.RawPlot) -> dict:
    """Settling and overshoot of the divider cycles until the end of the settled window."""
    edges = clock_edges(plot)
    edges = edges[edges <= SETTLED]
    if len(edges) < 16 * 12 + 1:
        raise measure.MeasureError(f"{len(edges)} clock edges before {SETTLED * 1e6:.0f} us")
    starts, ends, freqs = divider_cycles(edges)
    final, drift = final_frequency(starts, ends, *FINAL_WINDOW)
    if abs(drift) > FINAL_DRIFT:
        raise measure.MeasureError(f"the final window drifts by {100 * drift:.4f}% between its "
                                   f"halves, so the loop has not settled by "
                                   f"{FINAL_WINDOW[0] * 1e6:.0f} us")
    settle = measure.settle_time(starts, freqs, final, SETTLE_TOLERANCE)
    ready = last_rise(plot, "xcore.ready", SETTLED)
    return {
        "final_mhz": final / 1e6,
        "final_drift_pct": 100 * drift,
        "settle_us": settle * 1e6,
        "overshoot_pct": measure.overshoot_pct(freqs, final),
        "peak_us": float(starts[np.argmax(freqs)]) * 1e6,
        "ready_us": ready * 1e6,
        "release_us": last_rise(plot, "xcore.release", SETTLED) * 1e6,
        "ready_to_settled_us": (settle - ready) * 1e6,
    }


def last_rise(plot: measure.RawPlot, node: str, before: float) -> float:
    """Last rise of a flag through half the supply before a time, at which it must be high.

    Early in the ramp the flags cross half of a supply of a few hundred millivolts at random,
    so the last rise is the one that counts.
    """
    time = plot.scale.real
    supply = plot["vdda"].real
    flag = plot[node].real
    rises = measure.crossings(time, flag - 0.5 * supply, 0.0)
    rises = rises[rises < before]
    if len(rises) == 0 or np.interp(before, time, flag) < 0.5 * np.interp(before, time, supply):
        raise measure.MeasureError(f"{node} is not high at {before * 1e6:.1f} us")
    return float(rises[-1])


def step_figures(plot: measure.RawPlot, steps: list[Step], reference: float) -> dict:
    """Release falls, and the deviation and recovery of the 16-period frequency at each edge."""
    time = plot.scale.real
    supply = plot["vdda"].real
    release = plot["xcore.release"].real
    first = steps[0].start
    last_rise(plot, "xcore.release", first)
    after = time >= first
    figures = {
        "release_falls": measure.falling_count(time, release, supply, after=first),
        "release_low_share": float(np.min(release[after] / supply[after])),
    }
    starts, freqs = measure.sliding_frequencies(clock_edges(plot))
    for step in steps:
        # ngspice may end a hair before the last hold does
        end = min(step.start + step.hold, time[-1])
        if step.name.startswith("step50"):
            deviation, recover = measure.step_response(starts, freqs, reference, step.start,
                                                       end, STEP_TOLERANCE)
            figures[f"{step.name}_recover_us"] = recover * 1e6
        else:
            deviation = measure.step_deviation(starts, freqs, reference, step.start, end)
        figures[f"{step.name}_pct"] = deviation
    # the last step returns to the corner's supply
    large = next(step for step in steps if step.name == "step300_first")
    figures["step300_first_v"] = large.level - steps[-1].level
    return figures


def main() -> int:
    parser = argparse.ArgumentParser()
    parser.add_argument("--code", type=int, action="append",
                        help="start-up only, at this kept code (repeatable)")
    parser.add_argument("--start-only", action="store_true",
                        help="start-up at code 64 without the supply steps")
    options = parser.parse_args()
    corner = Corner()
    tap = best_tap(corner)
    print(f"tap = {tap}")

    if options.code:
        for code in options.code:
            if not 0 <= code <= 127:
                raise SystemExit(f"code {code} is not a 7-bit code")
            plot = simulate(corner, tap, code, [], corner.folder / f"code{code}")
            for name, value in startup_figures(plot).items():
                print(f"code{code}_{name} = {value:.4f}")
        return 0

    steps = [] if options.start_only else steps_for(corner.vdd, corner.name in SMALL_STEP_CORNERS)
    plot = simulate(corner, tap, CODE, steps, corner.folder)
    figures = startup_figures(plot)
    if steps:
        figures.update(step_figures(plot, steps, figures["final_mhz"] * 1e6))
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
