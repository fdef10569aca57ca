"""Locked frequency of the converter and integrator, driven at a fixed frequency.

The switch phases follow the clock generator's schedule in whole cycles of a fixed VCO
frequency, and the integrator runs open, so vc drifts
at a rate set by the mean current that the converter leaves on C_INT. The loop locks where
that drift is zero, and a secant through two frequencies finds it. The VCO's input devices load
vc and sample it as in the core. A whole free-running ring is left out because its edges,
unrelated to the clock, would triple the number of time points.
"""

from __future__ import annotations

import sys

from namtick import measure
from namtick.spice import Corner, SimulationError, run

RAMP = 1e-6
# The OTA is biased only once the bias raises ready, 0.5 us after the ramp at ss_cold.
SETTLE = 9e-6
CYCLES = 3

# integrator start, as a share of vdda
START_SWING = 0.48

# edges and output resistance of the clock generator's buffers
EDGE = 0.3e-9
DRIVER = 300

# a root this close to a tried frequency is taken as found
CLOSE = 0.005
RUNS = 6


def phase(name: str, vdd: float, period: float, first: int, states: int, inverted: bool) -> str:
    """A clock-generator output: high for whole VCO cycles, through its driver's resistance."""
    low, high = (vdd, 0) if inverted else (0, vdd)
    width = states * period - EDGE
    return (f"v{name} {name}s 0 pulse({low} {high} {first * period:.6e} {EDGE} {EDGE} "
            f"{width:.6e} {16 * period:.6e})\nr{name} {name}s {name} {DRIVER}")


def body(codes, frequency: float, vdd: float, tap: int) -> str:
    period = 1.0 / frequency
    lines = [
        f"vdd vdda 0 pwl(0 0 {RAMP} {vdd})",
        "* clock generator schedule: phi1 in states 1 to 7, samp in 8, phi2 in 9 to 15",
        phase("phi1", vdd, period, 1, 7, False),
        phase("phi1b", vdd, period, 1, 7, True),
        phase("phi2", vdd, period, 9, 7, False),
        phase("phi2b", vdd, period, 9, 7, True),
        phase("samp", vdd, period, 8, 1, False),
        phase("sampb", vdd, period, 8, 1, True),
        f"xvref vdda 0 trim0 trim1 trim2 ready{codes[0]} readyb{codes[0]} vref vpre_a vpre_unused "
        "namtick_vref",
        "* vc starts mid-swing rather than at the VCO's start-up preset, where the OTA has no gain",
        f"vpre vpre_c 0 pwl(0 0 {RAMP} {START_SWING * vdd})",
    ]
    for bit in range(3):
        tie = "vdda" if (tap >> bit) & 1 else "0"
        lines.append(f"rtrim{bit} trim{bit} {tie} 10k")
    for code in codes:
        pins = " ".join(f"c{code}b{bit}" for bit in range(7))
        lines += [
            f"* loop at code {code}",
            f"xbias{code} vdda 0 ib{code} ready{code} readyb{code} namtick_bias",
            f"xconv{code} vdda 0 vf{code} phi1 phi1b phi2 phi2b {pins}",
            f"+ ready{code} readyb{code} vc{code} vpre_a vpre_c namtick_converter",
            f"xota{code} vdda 0 vref vf{code} vc{code} ib{code} ready{code} readyb{code} namtick_ota",
            f"xint{code} vf{code} vc{code} 0 namtick_integrator",
            f"* the VCO input: its sample gate and 1.33 pF hold capacitor",
            f"xsn{code} vc{code} samp hold{code} 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 "
            "ad=0.29 as=0.29 pd=2.58 ps=2.58",
            f"xsp{code} vc{code} sampb hold{code} vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 "
            "ad=0.58 as=0.58 pd=4.58 ps=4.58",
            f"xch{code} hold{code} vdda sky130_fd_pr__cap_mim_m3_1 w=25.3 l=25.3",
        ]
        for bit in range(7):
            tie = "vdda" if (code >> bit) & 1 else "0"
            lines.append(f"rc{code}b{bit} c{code}b{bit} {tie} 1k")
    stop = RAMP + SETTLE + (CYCLES + 1.5) * 16 * period
    saved = " ".join(f"v(vc{code})" for code in codes)
    lines += [
        ".options reltol=1e-4 chgtol=1e-16 method=gear",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        f"tran 1n {stop:.6e} 0 {16 * period / 100:.4e}",
        f"write lock.raw v(phi1) v(vdda) {saved}",
        ".endc",
    ]
    return "\n".join(lines)


def drifts(corner: Corner, codes, frequency: float, vdd: float, temp: float, tap: int,
           label: str) -> dict:
    """Mean slope of vc over whole divider cycles, in V/s, for each code."""
    name = f"{label}_codes{'_'.join(map(str, codes))}_{frequency / 1e6:.4f}"
    folder = corner.folder / name
    run(corner.deck(f"Namtick lock point {name}", body(codes, frequency, vdd, tap),
                    vdd=vdd, temp=temp, core=False), name, folder)
    plot = measure.read_raw(folder / "lock.raw")
    time = plot.scale.real
    edges = measure.crossings(time, plot["phi1"].real, vdd / 2)
    edges = edges[edges >= RAMP + SETTLE]
    if len(edges) < CYCLES + 1:
        raise SimulationError(f"{name}: {len(edges)} divider cycles after settling")
    first, last = edges[0], edges[CYCLES]
    result = {}
    for code in codes:
        vc = plot[f"vc{code}"].real
        window = (time >= first) & (time <= last)
        low, high = vc[window].min(), vc[window].max()
        if low < 0.15 or high > vdd - 0.2:
            raise SimulationError(f"{name}: vc of code {code} left the integrator's range "
                                  f"({low:.3f} to {high:.3f} V)")
        start = measure.window_mean(time, vc, first - 16 / frequency * 0.5, first)
        end = measure.window_mean(time, vc, last - 16 / frequency * 0.5, last)
        result[code] = (end - start) / (last - first)
    return result


def locked(corner: Corner, codes, guess: float, vdd: float, temp: float, tap: int = 3,
           label: str = "lock") -> dict:
    """Frequency at which each code's drift crosses zero."""
    tried = {frequency: drifts(corner, codes, frequency, vdd, temp, tap, label)
             for frequency in (guess, guess * 1.02)}

    def secant(code):
        nearest = sorted(tried, key=lambda frequency: abs(tried[frequency][code]))[:2]
        f1, f2 = sorted(nearest)
        d1, d2 = tried[f1][code], tried[f2][code]
        if d1 == d2:
            raise SimulationError(f"code {code}: equal drift at {f1} and {f2} Hz")
        return f1 - d1 * (f2 - f1) / (d2 - d1)

    def distance(result):
        return max(min(abs(result[code] / frequency - 1) for frequency in tried) for code in codes)

    result = {code: secant(code) for code in codes}
    while distance(result) > CLOSE:
        if len(tried) >= RUNS:
            raise SimulationError(f"{label}: no lock point within {CLOSE:.1%} after "
                                  f"{len(tried)} runs")
        # a secant from two far points can overshoot, so each new run stays within 20% of the
        # nearest frequency already tried
        centre = sum(result.values()) / len(result)
        nearest = min(tried, key=lambda frequency: abs(frequency - centre))
        centre = min(max(centre, 0.8 * nearest), 1.25 * nearest)
        tried[centre] = drifts(corner, codes, centre, vdd, temp, tap, label)
        result = {code: secant(code) for code in codes}
    for code in codes:
        print(f"{label} code {code}: {result[code] / 1e6:.5f} MHz", file=sys.stderr)
    return result
