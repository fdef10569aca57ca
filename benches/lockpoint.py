"""Locked frequency of the converter and integrator, driven at a fixed frequency.

The switch phases follow the clock generator's schedule in whole cycles of a fixed VCO
frequency, and the integrator runs open, so vc drifts at a rate set by the mean current that the
converter leaves on C_INT. The loop locks where that drift is zero, and each probe of the root
search runs at its own frequency. The VCO's input devices load vc and sample it as in the core.
A whole free-running ring is left out because its edges, unrelated to the clock, would triple
the number of time points.
"""

from __future__ import annotations

import math
import re
import sys
from dataclasses import dataclass

import numpy as np

from namtick import measure
from namtick.roots import RootError, find_roots
from namtick.spice import Corner, SimulationError, measured, run
import trim

# The run starts from an operating point with the presets held, as the core's release holds
# them, and lets go at RELEASE. A supply ramp instead lifted V_REF through the OTA's input gates,
# and at ss_cold the trim mux, whose pass gates barely conduct near mid-rail, let it down so
# slowly that one mismatch sample's vc reached the upper rail before any window.
RELEASE = 1e-6
# At tt the drift settles within 0.3 V/s (2e-6 of frequency) by 9 us. At ff_hot the C_H preset
# node, which floats once released, leaks up towards vdda over some 20 us and moves the drift by
# about 50 V/s (0.03% of frequency), of which a third is left in the window.
SETTLE = 13e-6
CYCLES = 3

# integrator start, as a share of vdda
START_SWING = 0.48

# The bias has ready up at the operating point, so the start-up cell's C_H divider (3 of 21
# units, 7.7 kOhm) would be off and its output float, to vdda at tt. A source stands in for it.
PRESET_A = 3 / 21
PRESET_OHMS = 7.7e3

# edges and output resistance of the clock generator's buffers
EDGE = 0.3e-9
DRIVER = 300

ROUNDS = 12

# vc nearer than these to vss and vdda has left the integrator's range
LOW_RAIL = 0.15
HIGH_RAIL = 0.2

# trim.first_guess counts a fixed unit cell and keeps the charge-sharing factor that was fitted
# when the null deck took the string's current as R1's. At the corner's own unit cell the lock
# points lie 16 to 19% above it (code 64 at 1.5 V at ss_cold, tt and ff_hot).
GUESS_SCALE = 1.17
# known error of the scaled guess, with room for the OTA's offset in a mismatch sample
GUESS_ERROR = 0.04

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
        f"vdd vdda 0 {vdd}",
        "* vc starts mid-swing rather than at the VCO's start-up preset, where the OTA has no gain",
        f"vpre vpre_c 0 {START_SWING * vdd}",
        "* release of the presets and the OTA's clamps, as the core's release generator gives it",
        f"vrel releases 0 pwl(0 0 {RELEASE} 0 {RELEASE + EDGE} {vdd})",
        f"rrel releases release {DRIVER}",
        f"vrelb releasebs 0 pwl(0 {vdd} {RELEASE} {vdd} {RELEASE + EDGE} 0)",
        f"rrelb releasebs releaseb {DRIVER}",
    ]
    for bit in range(3):
        tie = "vdda" if (tap >> bit) & 1 else "0"
        lines.append(f"rtrim{bit} trim{bit} {tie} 10k")
    stop = 0.0
    for index, (code, frequency) in enumerate(probes):
        period = 1.0 / frequency
        stop = max(stop, RELEASE + SETTLE + (CYCLES + 1.5) * 16 * period)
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
            "* the C_H preset, as the start-up cell's divider gives it before release",
            f"vprea{index} vpre_as{index} 0 {PRESET_A * vdd}",
            f"rprea{index} vpre_as{index} vpre_a{index} {PRESET_OHMS}",
            f"xconv{index} vdda 0 vf{index} {' '.join(clocks[:4])} {pins}",
            f"+ release releaseb vc{index} vpre_a{index} vpre_c namtick_converter",
            f"xota{index} vdda 0 vref{index} vf{index} vc{index} ib{index} release releaseb "
            "namtick_ota",
            f"xint{index} vf{index} vc{index} cz{index} 0 namtick_integrator",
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
        "rusage time",
        f"write lock.raw v(vdda) {saved}",
        ".endc",
    ]
    return "\n".join(lines), stop


def drifts(corner: Corner, probes, vdd: float, temp: float, tap: int,
           name: str) -> tuple[dict, float]:
    """Mean slope of vc over whole divider cycles, in V/s, for each probe, and the CPU seconds.

    A probe whose vc reached a rail gives an infinite drift of the sign it ran. Every probe runs
    alone. A run's time points follow the edges of all its clocks and its matrix grows with its
    copies, so a deck of four probes cost several times four decks of one.
    """
    result = {}
    seconds = 0.0
    for index, (code, frequency) in enumerate(probes):
        label = f"{name}_{index}"
        folder = corner.folder / label
        text, _ = body([(code, frequency)], vdd, tap)
        log = run(corner.deck(f"Namtick lock point {label}", text, vdd=vdd, temp=temp, core=False),
                  label, folder)
        seconds += analysis_seconds(log)
        plot = measure.read_raw(folder / "lock.raw")
        time = plot.scale.real
        edges = measure.crossings(time, plot["phi10"].real, vdd / 2)
        edges = edges[edges >= RELEASE + SETTLE]
        if len(edges) < CYCLES + 1:
            raise SimulationError(f"{label}: {len(edges)} divider cycles after settling")
        drift = window_drift(time, plot["vc0"].real, edges[0], edges[CYCLES], frequency, vdd)
        result[(code, frequency)] = drift
        print(f"{label}: code {code} at {frequency:.7e} Hz drifts {drift:+.5g} V/s",
              file=sys.stderr)
    return result, seconds


def unit_farad(corner: Corner) -> float:
    """Capacitance of one 8 x 8 um cap_mim_m3_1 cell at the corner."""
    deck = "\n".join([
        "vac top 0 dc 0 ac 1",
        "xunit top 0 sky130_fd_pr__cap_mim_m3_1 w=8 l=8",
        ".control",
        "set num_threads=1",
        "ac lin 1 1meg 1meg",
        "let unit_farad = abs(imag(i(vac))) / (2 * pi * 1e6)",
        "print unit_farad",
        ".endc",
    ])
    log = run(corner.deck("Namtick unit cell", deck, core=False), "unit", corner.folder / "unit")
    return measured(log, "unit_farad")


def first_guess(corner: Corner, r_eq: float, code: int) -> float:
    """Start of a sweep's first search, from R_eq at the tap and the array of the corner's cells."""
    return GUESS_SCALE * trim.first_guess(r_eq, code) * trim.UNIT_FARAD / unit_farad(corner)


def window_drift(time, vc, first: float, last: float, frequency: float, vdd: float) -> float:
    """Slope of vc between the half divider cycles that end at first and at last, in V/s.

    vc that comes within the rail margins anywhere from first to last gives an infinite drift
    of the sign it ran: vc rising means the probe runs above lock, because the faster clock
    pulls V_F down and the inverting integrator drives vc up.
    """
    time = np.asarray(time, dtype=float)
    vc = np.asarray(vc, dtype=float)
    if time.shape != vc.shape or time.ndim != 1:
        raise SimulationError("time and vc differ in shape")
    window = (time >= first) & (time <= last)
    if not last > first or np.count_nonzero(window) < 2:
        raise SimulationError(f"no points of vc from {first:.4g} to {last:.4g} s")
    low, high = vc[window].min(), vc[window].max()
    top = high > vdd - HIGH_RAIL
    bottom = low < LOW_RAIL
    if top and bottom:
        raise SimulationError(f"vc at {frequency:.6e} Hz swung from rail to rail "
                              f"({low:.3f} to {high:.3f} V)")
    if top or bottom:
        print(f"vc at {frequency:.6e} Hz ran into the {'upper' if top else 'lower'} rail "
              f"({low:.3f} to {high:.3f} V)", file=sys.stderr)
        return math.inf if top else -math.inf
    half = 0.5 * 16 / frequency
    start = measure.window_mean(time, vc, first - half, first)
    end = measure.window_mean(time, vc, last - half, last)
    return (end - start) / (last - first)


def analysis_seconds(log) -> float:
    """CPU time of a run, from the rusage line of its log."""
    found = re.findall(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)",
                       log.read_text(errors="replace"), flags=re.MULTILINE)
    if not found:
        raise SimulationError(f"{log}: no analysis time")
    return float(found[-1])


@dataclass
class Lock:
    frequency: float
    # drift per hertz at the lock point, None where no second probe lay near it
    slope: float | None
    vdd: float
    runs: int
    seconds: float


class Sweep:
    """Lock points of one bench at one tap, each search starting from the last one's slope.

    The drift is the converter's unbalanced current over C_INT, and that current scales with
    vdda and, at lock, with the frequency. So the slope carried to a new point is scaled by the
    supply and inversely by the frequency, and one probe at a close guess with a Newton step
    lands within a bracket's width of the root.
    """

    def __init__(self, corner: Corner, tap: int):
        self.corner = corner
        self.tap = tap
        self.locks: list[Lock] = []

    def lock(self, code: int, guess: float, vdd: float, temp: float, name: str,
             spread: float) -> float:
        """Frequency at which the code's drift crosses zero; spread is the guess's known error."""
        slopes = {}
        last = self.locks[-1] if self.locks else None
        if last and last.slope:
            slopes[code] = last.slope * last.frequency / guess * vdd / last.vdd
        runs = []
        seconds = []

        def measure_probes(probes):
            result, cpu = drifts(self.corner, probes, vdd, temp, self.tap,
                                 f"{name}_run{len(runs) + 1}")
            runs.append(len(probes))
            seconds.append(cpu)
            return result

        try:
            found = find_roots(measure_probes, [code], {code: guess}, rounds=ROUNDS,
                               spread=spread, slopes=slopes, rising=True)
        except RootError as error:
            raise SimulationError(f"{name}: {error}") from error
        lock = Lock(found[code], slopes.get(code), vdd, sum(runs), sum(seconds))
        self.locks.append(lock)
        print(f"{name} code {code}: {lock.frequency / 1e6:.5f} MHz after {lock.runs} probe runs "
              f"({lock.seconds:.0f} s), {100 * (lock.frequency / guess - 1):+.3f}% from its guess",
              file=sys.stderr)
        return lock.frequency

    def report(self) -> None:
        """Probe runs and their CPU time, as figures of the bench."""
        runs = sum(lock.runs for lock in self.locks)
        print(f"probe_runs = {runs}")
        print(f"probe_runs_per_point = {runs / len(self.locks):.2f}")
        print(f"probe_cpu_min = {sum(lock.seconds for lock in self.locks) / 60:.2f}")
