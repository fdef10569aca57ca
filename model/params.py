"""Parameters of the real-number model at a corner or a mismatch sample, from block runs."""

from __future__ import annotations

import math
from pathlib import Path

import numpy as np

from namtick import measure
from namtick.spice import Corner, SimulationError, run

import blocks
import trim

PHI1_CYCLES = 7
DIVIDE = 16

# Power-up timing of the model. The bias raises ready near 1.0 V and the release timer
# lets go of the presets a few microseconds later; the search waits far longer than either.
READY_LEVEL = 1.0
READY_DELAY_NS = 1000.0
RELEASE_DELAY_NS = 4000.0

# The ring's frequency stays inside these limits whatever the control
F_MIN = 0.5e6
F_MAX = 80e6


def block_params(corner: Corner, tap: int | None, folder: Path,
                 vco_levels=blocks.VCO_LEVELS) -> dict:
    """Converter, string, OTA and integrator figures, and three points of the VCO curve.

    With no tap given, the tap rule picks one from the run's own R1 and R2 at -40, 25 and 85 C.
    """
    vdd = corner.vdd
    null_temps = trim.TEMPERATURES if tap is None else ()
    log = run(corner.deck("Namtick model blocks", blocks.deck_body(vdd, corner.temp, null_temps),
                          core=False), "blocks", folder)
    text = log.read_text(errors="replace")
    temps = blocks.op_temps(corner.temp, null_temps)
    r1, r2 = blocks.resistors(text, vdd, len(temps) - 1)
    x_taps = [blocks.value(text, f"x_tap{index}") for index in range(8)]
    if tap is None:
        pairs = [blocks.resistors(text, vdd, temps.index(point)) for point in null_temps]
        k_null = (pairs[2][1] - pairs[0][1]) / (pairs[2][0] - pairs[0][0])
        k_taps = [x / (1 - x) for x in x_taps]
        tap = trim.nearest_tap(k_taps, k_null)
    hold = {code: blocks.value(text, f"c0_{code}") for code in blocks.CODES}
    joined = {code: blocks.value(text, f"c1_{code}") for code in blocks.CODES}
    switched = {code: joined[code] - hold[code] for code in blocks.CODES}
    params = {
        "r1": r1,
        "r2": r2,
        "tap": tap,
        "tap_x": x_taps[tap],
        "offset": blocks.value(text, "ota_offset"),
        "cr_fixed": switched[0],
        "ch_fixed": hold[0],
        "c_int": blocks.value(text, "c_int"),
    }
    for bit in range(7):
        params[f"cr_bit{bit}"] = switched[1 << bit] - switched[0]
        params[f"ch_bit{bit}"] = hold[1 << bit] - hold[0]
        if params[f"cr_bit{bit}"] <= 0 or params[f"ch_bit{bit}"] <= 0:
            raise SimulationError(f"bit {bit} adds no capacitance")

    run(corner.deck("Namtick model VCO", blocks.vco_body(vdd, vco_levels), core=False), "vco",
        folder)
    plot = measure.read_raw(folder / "vco.raw")
    time = plot.scale.real
    clock = plot["clk"].real
    control = plot["vc"].real
    points = []
    for index in range(len(vco_levels)):
        start = index * blocks.VCO_HOLD + blocks.VCO_SKIP
        stop = (index + 1) * blocks.VCO_HOLD
        try:
            frequency = measure.mean_frequency(time, clock, vdd / 2, start, stop, divide=1)
        except measure.MeasureError:
            continue
        points.append((measure.window_mean(time, control, start, stop), frequency))
    if len(points) < 2 or any(b[1] >= a[1] for a, b in zip(points, points[1:])):
        raise SimulationError(f"VCO curve {points}: two falling points needed")
    params["vco_points"] = len(points)
    for index, (level, frequency) in enumerate(points, start=1):
        params[f"vco_vc{index}"] = level
        params[f"vco_f{index}"] = frequency

    params.update({
        "sag0": 0.0,
        "sag_slope": 0.0,
        "vc_preset": points[-1][0],
        "f_min": F_MIN,
        "f_max": F_MAX,
        "ready_level": READY_LEVEL,
        "ready_delay_ns": READY_DELAY_NS,
        "release_delay_ns": RELEASE_DELAY_NS,
    })
    return params


# The model's equations, for fits and first guesses

def arrays(params: dict, code: int) -> tuple[float, float]:
    c_r = params["cr_fixed"] + sum(params[f"cr_bit{bit}"] for bit in range(7) if code >> bit & 1)
    c_h = params["ch_fixed"] + sum(params[f"ch_bit{bit}"] for bit in range(7) if code >> bit & 1)
    return c_r, c_h


def charge_mismatch(params: dict, frequency: float, supply: float, code: int) -> float:
    """Charge that C_R carries away in a divider cycle less what R1 feeds V_F, in C."""
    c_r, c_h = arrays(params, code)
    v_f = params["tap_x"] * supply + params["offset"]
    v_phi1 = v_f * (1 - params["sag0"] - params["sag_slope"] * (c_r / params["cr_fixed"] - 1))
    period = 1 / frequency
    share = c_h / (c_h + c_r)
    decay1 = math.exp(-PHI1_CYCLES * period / (params["r2"] * (c_h + c_r)))
    decay2 = math.exp(-(DIVIDE - PHI1_CYCLES) * period / (params["r2"] * c_h))
    v_end = ((v_phi1 * (1 - decay1) + share * decay1 * v_f * (1 - decay2))
             / (1 - share * decay1 * decay2))
    return c_r * v_end - (supply - v_f) / params["r1"] * DIVIDE / frequency


def lock_frequency(params: dict, supply: float, code: int) -> float:
    """Frequency at which the charge balance holds, by bisection on a log scale."""
    low, high = 1e5, 1e9
    if not charge_mismatch(params, low, supply, code) < 0 < charge_mismatch(params, high, supply,
                                                                            code):
        raise SimulationError(f"no lock point of code {code} between {low} and {high} Hz")
    for _ in range(80):
        middle = math.sqrt(low * high)
        if charge_mismatch(params, middle, supply, code) > 0:
            high = middle
        else:
            low = middle
    return math.sqrt(low * high)


def fit_sag(params: dict, supply: float, locks: dict) -> dict:
    """sag0 and sag_slope that put the model on two transistor lock points."""
    codes = sorted(locks)
    if len(codes) != 2:
        raise SimulationError(f"the sag fit takes two lock points, not {len(codes)}")
    guess = np.zeros(2)

    def errors(values):
        trial = dict(params, sag0=values[0], sag_slope=values[1])
        return np.array([lock_frequency(trial, supply, code) / locks[code] - 1 for code in codes])

    for _ in range(8):
        residual = errors(guess)
        jacobian = np.empty((2, 2))
        for index in range(2):
            nudged = guess.copy()
            nudged[index] += 1e-4
            jacobian[:, index] = (errors(nudged) - residual) / 1e-4
        guess = guess - np.linalg.solve(jacobian, residual)
    if np.max(np.abs(errors(guess))) > 1e-6:
        raise SimulationError(f"the sag fit left {errors(guess)}")
    return dict(params, sag0=float(guess[0]), sag_slope=float(guess[1]))


def write(params: dict, path: Path) -> Path:
    path.write_text("".join(f"{name} {value:.9g}\n" for name, value in params.items()))
    return path
