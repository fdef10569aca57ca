"""Locked frequency of the converter and integrator, driven at a fixed frequency.

The switch phases follow the clock generator's schedule in whole cycles of a fixed VCO
frequency, and the integrator runs open, so vc drifts
at a rate set by the mean current that the converter leaves on C_INT. The loop locks where
that drift is zero, and each probe of the root search runs at its own frequency. The VCO's
input devices load
vc and sample it as in the core. A whole free-running ring is left out because its edges,
unrelated to the clock, would triple the number of time points.
"""

from __future__ import annotations

import sys

from namtick import measure
from namtick.roots import RootError, find_roots
from namtick.spice import Corner, SimulationError, run

RAMP = 1e-6
# The OTA is biased only once the bias raises ready, 0.5 us after the ramp at ss_cold. The ramp
# also lifts V_REF, which then recovers through its string alone, and the error it leaves on V_A
# decays with about 1 us. A window opening at 10 us read the 1.5 V point 0.23% low at ss_cold.
SETTLE = 13e-6
CYCLES = 3

# integrator start, as a share of vdda
START_SWING = 0.48

# edges and output resistance of the clock generator's buffers
EDGE = 0.3e-9
DRIVER = 300

ROUNDS = 8


def phase(name: str, vdd: float, period: float, first: int, states: int, inverted: bool) -> str:
    """A clock-generator output: high for whole VCO cycles, through its driver's resistance."""
    low, high = (vdd, 0) if inverted else (0, vdd)
    width = states * period - EDGE
    return (f"v{name} {name}s 0 pulse({low} {high} {first * period:.6e} {EDGE} {EDGE} "
            f"{width:.6e} {16 * period:.6e})\nr{name} {name}s {name} {DRIVER}")


def body(probes, vdd: float, tap: int) -> tuple[str, float]:
    """Deck body with one loop a probe, and the run's length.

    Each probe has its own V_REF string, because the OTA inputs couple the switching of V_F
    into their high-impedance tap and a shared one moved every probe by the others' clocks.
    The benches run one probe a deck.
    """
    lines = [
        f"vdd vdda 0 pwl(0 0 {RAMP} {vdd})",
        "* vc starts mid-swing rather than at the VCO's start-up preset, where the OTA has no gain",
        f"vpre vpre_c 0 pwl(0 0 {RAMP} {START_SWING * vdd})",
    ]
    for bit in range(3):
        tie = "vdda" if (tap >> bit) & 1 else "0"
        lines.append(f"rtrim{bit} trim{bit} {tie} 10k")
    stop = 0.0
    for index, (code, frequency) in enumerate(probes):
        period = 1.0 / frequency
        stop = max(stop, RAMP + SETTLE + (CYCLES + 1.5) * 16 * period)
        pins = " ".join(f"c{index}b{bit}" for bit in range(7))
        clocks = [f"{name}{index}" for name in ("phi1", "phi1b", "phi2", "phi2b", "samp", "sampb")]
        lines += [
            f"* probe {index}: code {code} at {frequency:.6e} Hz",
            "* clock generator schedule: phi1 in states 1 to 7, samp in 8, phi2 in 9 to 15",
            phase(clocks[0], vdd, period, 1, 7, False),
            phase(clocks[1], vdd, period, 1, 7, True),
            phase(clocks[2], vdd, period, 9, 7, False),
            phase(clocks[3], vdd, period, 9, 7, True),
            phase(clocks[4], vdd, period, 8, 1, False),
            phase(clocks[5], vdd, period, 8, 1, True),
            f"xbias{index} vdda 0 ib{index} ready{index} readyb{index} namtick_bias",
            f"xvref{index} vdda 0 trim0 trim1 trim2 vref{index} namtick_vref",
            f"xstart{index} vdda vdda 0 ib{index} ready{index} readyb{index} release{index} "
            f"releaseb{index} vpre_a{index} vpre_unused{index} ready_iso{index} namtick_startup",
            f"xconv{index} vdda 0 vf{index} {' '.join(clocks[:4])} {pins}",
            f"+ ready{index} readyb{index} vc{index} vpre_a{index} vpre_c namtick_converter",
            f"xota{index} vdda 0 vref{index} vf{index} vc{index} ib{index} ready{index} "
            f"readyb{index} namtick_ota",
            f"xint{index} vf{index} vc{index} 0 namtick_integrator",
            "* the VCO input: its sample gate and 1.33 pF hold capacitor",
            f"xsn{index} vc{index} {clocks[4]} hold{index} 0 sky130_fd_pr__nfet_01v8_lvt w=1 "
            "l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
            f"xsp{index} vc{index} {clocks[5]} hold{index} vdda sky130_fd_pr__pfet_01v8_lvt w=2 "
            "l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58",
            f"xch{index} hold{index} vdda sky130_fd_pr__cap_mim_m3_1 w=25.3 l=25.3",
        ]
        for bit in range(7):
            tie = "vdda" if (code >> bit) & 1 else "0"
            lines.append(f"rc{index}b{bit} c{index}b{bit} {tie} 1k")
    saved = " ".join(f"v(phi1{index}) v(vc{index})" for index in range(len(probes)))
    step = min(1.0 / frequency for _, frequency in probes) * 16 / 100
    lines += [
        ".options reltol=1e-4 method=gear",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        f"tran 1n {stop:.6e} 0 {step:.4e}",
        f"write lock.raw v(vdda) {saved}",
        ".endc",
    ]
    return "\n".join(lines), stop


def drifts(corner: Corner, probes, vdd: float, temp: float, tap: int, name: str) -> dict:
    """Mean slope of vc over whole divider cycles, in V/s, for each probe.

    Every probe runs alone. A run's time points follow the edges of all its clocks and its matrix
    grows with its copies, so a deck of four probes cost several times four decks of one.
    """
    result = {}
    for index, (code, frequency) in enumerate(probes):
        label = f"{name}_{index}"
        folder = corner.folder / label
        text, _ = body([(code, frequency)], vdd, tap)
        run(corner.deck(f"Namtick lock point {label}", text, vdd=vdd, temp=temp, core=False),
            label, folder)
        plot = measure.read_raw(folder / "lock.raw")
        time = plot.scale.real
        edges = measure.crossings(time, plot["phi10"].real, vdd / 2)
        edges = edges[edges >= RAMP + SETTLE]
        if len(edges) < CYCLES + 1:
            raise SimulationError(f"{label}: {len(edges)} divider cycles after settling")
        first, last = edges[0], edges[CYCLES]
        vc = plot["vc0"].real
        window = (time >= first) & (time <= last)
        low, high = vc[window].min(), vc[window].max()
        if low < 0.15 or high > vdd - 0.2:
            raise SimulationError(f"{label}: vc of code {code} at {frequency:.6e} Hz left the "
                                  f"integrator's range ({low:.3f} to {high:.3f} V)")
        start = measure.window_mean(time, vc, first - 16 / frequency * 0.5, first)
        end = measure.window_mean(time, vc, last - 16 / frequency * 0.5, last)
        result[(code, frequency)] = (end - start) / (last - first)
    return result


def locked(corner: Corner, codes, guess: float, vdd: float, temp: float, tap: int = 3,
           label: str = "lock") -> dict:
    """Frequency at which each code's drift crosses zero."""
    runs = []

    def measure_probes(probes):
        runs.append(len(runs))
        return drifts(corner, probes, vdd, temp, tap, f"{label}_run{len(runs)}")

    try:
        result = find_roots(measure_probes, list(codes), {code: guess for code in codes},
                            rounds=ROUNDS)
    except RootError as error:
        raise SimulationError(f"{label}: {error}") from error
    for code in codes:
        print(f"{label} code {code}: {result[code] / 1e6:.5f} MHz after {len(runs)} runs",
              file=sys.stderr)
    return result
