"""Block runs behind the real-number model: one ngspice session a corner or sample."""

from __future__ import annotations

import math
import re
from dataclasses import dataclass, field

from namtick.spice import SimulationError

# V_F forced at two levels either side of its lock value, for R1 and R2
FORCED_X = (0.30, 0.38)

# a frequency low enough that R2 in series with the array adds 4e-5 to its admittance
AC_HZ = 1e3

# codes whose capacitance is measured: none, then each bit alone
CODES = [0] + [1 << bit for bit in range(7)]

# VCO held at control levels, shares of vdda, from 16 MHz at 0.28 vdda (ss_cold) to 16 MHz at
# 0.74 vdda (ff_hot). A level where the ring runs too slowly for the hold is left out.
VCO_LEVELS = (0.15, 0.3, 0.45, 0.6, 0.75)
VCO_HOLD = 0.5e-6
VCO_SKIP = 0.15e-6
VCO_STEP = 0.25e-9

# OTA follower level, as a share of vdda
OTA_X = 0.34


def converter_lines(vdd: float) -> list[str]:
    """The converter with V_F forced, every switch and code bit on a source through 1 kOhm."""
    lines = [
        f"vforce vf 0 dc {FORCED_X[0] * vdd} ac 1",
        "* switch phases, ready and code bits, each settable by alter",
    ]
    for name in ("phi1", "phi1b", "phi2", "phi2b", "ready", "readyb"):
        lines += [f"vs_{name} s_{name} 0 0", f"rs_{name} s_{name} {name} 1k"]
    for bit in range(7):
        lines += [f"vs_code{bit} s_code{bit} 0 0", f"rs_code{bit} s_code{bit} cb{bit} 1k"]
    bits = " ".join(f"cb{bit}" for bit in range(7))
    lines += [
        "rvc vc 0 1meg",
        "rpa vpre_a 0 1meg",
        "rpc vpre_c 0 1meg",
        f"xconv vdda 0 vf phi1 phi1b phi2 phi2b {bits} ready readyb vc vpre_a vpre_c "
        "namtick_converter",
    ]
    return lines


def switches(vdd: float, phi1: bool, phi2: bool, code: int) -> list[str]:
    """alter lines that set both phases, release and the code."""
    def level(on: bool) -> float:
        return vdd if on else 0.0
    lines = [f"alter vs_phi1 dc = {level(phi1)}", f"alter vs_phi1b dc = {level(not phi1)}",
             f"alter vs_phi2 dc = {level(phi2)}", f"alter vs_phi2b dc = {level(not phi2)}",
             f"alter vs_ready dc = {vdd}", "alter vs_readyb dc = 0"]
    lines += [f"alter vs_code{bit} dc = {level(bool((code >> bit) & 1))}" for bit in range(7)]
    return lines


def deck_body(vdd: float, temp: float, null_temps=()) -> str:
    """Operating points and small-signal runs, each printing name = value.

    R1 and R2 are taken at the run's temperature and at each of null_temps, for the tap rule,
    so that the tap and the model see the same mismatch draw.
    """
    lines = [f"vdd vdda 0 {vdd}"] + converter_lines(vdd)

    # V_REF string, its trim pins on sources
    for bit in range(3):
        lines.append(f"vt{bit} trim{bit} 0 0")
    lines.append("xvref vdda 0 trim0 trim1 trim2 vref namtick_vref")

    # OTA as a follower from a mid-string level, its bias from its own cell
    lines += [
        f"vcm cm 0 {OTA_X * vdd}",
        "xbias vdda 0 ib ready_ota readyb_ota namtick_bias",
        "xota vdda 0 cm follow follow ib ready_ota readyb_ota namtick_ota",
        "xcl follow 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30",
    ]

    # integrator network, vc at ground
    lines += [f"vint vint 0 dc {FORCED_X[0] * vdd} ac 1", "xint vint 0 0 namtick_integrator"]

    # measurements
    lines += [".options reltol=1e-4", ".control", "set num_threads=1"]
    # R1 and R2 from V_F at two levels, with both phases on so V_A drains through the array
    lines += switches(vdd, True, True, 0)
    for index, point in enumerate(list(null_temps) + [temp]):
        lines.append(f"option temp={point}")
        suffix = f"_t{index}" if index < len(null_temps) else ""
        for level, share in enumerate(FORCED_X):
            names = [f"{name}_{level}{suffix}" for name in ("if", "va", "vf")]
            lines += [f"alter vforce dc = {share * vdd}", "op",
                      f"let {names[0]} = i(vforce)", f"let {names[1]} = v(xconv.va)",
                      f"let {names[2]} = v(vf)", f"print {' '.join(names)}"]
    lines += ["let ota_offset = v(follow) - v(cm)", "print ota_offset"]
    for tap in range(8):
        lines += [f"alter vt{bit} dc = {vdd if (tap >> bit) & 1 else 0}" for bit in range(3)]
        lines += ["op", f"let x_tap{tap} = v(vref) / v(vdda)", f"print x_tap{tap}"]

    # array capacitance at each code, with the hold side alone and with C_R joined to it
    lines.append(f"alter vforce dc = {FORCED_X[0] * vdd}")
    for code in CODES:
        for phi1 in (False, True):
            name = f"c{int(phi1)}_{code}"
            lines += switches(vdd, phi1, False, code)
            lines += [f"ac lin 1 {AC_HZ} {AC_HZ}",
                      f"let {name} = -imag(i(vforce)) / (2 * pi * {AC_HZ})",
                      f"print {name}", "destroy"]
    lines += [f"ac lin 1 {AC_HZ} {AC_HZ}",
              f"let c_int = -imag(i(vint)) / (2 * pi * {AC_HZ})",
              "print c_int", ".endc"]
    return "\n".join(lines)


def vco_body(vdd: float) -> str:
    """The VCO held at stepped control levels through a source impedance, loaded as in the core."""
    hold = VCO_HOLD
    points = [f"0 {VCO_LEVELS[0] * vdd}"]
    for index, level in enumerate(VCO_LEVELS[1:], start=1):
        points += [f"{index * hold} {VCO_LEVELS[index - 1] * vdd}", f"{index * hold + 2e-8} {level * vdd}"]
    return "\n".join([
        "* the supply ramps so that the ring starts",
        f"vdd vdda 0 pwl(0 0 20n {vdd})",
        f"vvc vcs 0 pwl({' '.join(points)})",
        "rvcs vcs vc 5k",
        f"vsamp samp 0 {vdd}",
        "vsampb sampb 0 0",
        "xvco vdda 0 vc samp sampb clk clk_out namtick_vco",
        "* the clock generator's input and the pin load",
        "cclk clk 0 20f",
        "cout clk_out 0 100f",
        ".options reltol=1e-4",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        f"tran {VCO_STEP} {len(VCO_LEVELS) * hold:.4e} 0 {VCO_STEP}",
        "write vco.raw v(clk) v(vc)",
        ".endc",
    ])


@dataclass
class Blocks:
    r1: float
    r2: float
    x: float
    offset: float
    c_r: list[float] = field(default_factory=list)   # fixed part, then each bit
    c_h: list[float] = field(default_factory=list)
    vco: tuple = ()                                  # (vc1, f1, vc2, f2)


def value(log: str, name: str) -> float:
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log, flags=re.MULTILINE)
    if not found:
        raise SimulationError(f"no value of {name} in the block run")
    return float(found[-1])


def resistors(log: str, vdd: float, suffix: str = "") -> tuple[float, float]:
    """R1 and R2 from the two forced levels: i = (vdd - V)/R1 - (V - V_A)/R2."""
    rows, currents = [], []
    for level in range(len(FORCED_X)):
        forced = value(log, f"vf_{level}{suffix}")
        hold = value(log, f"va_{level}{suffix}")
        rows.append((vdd - forced, -(forced - hold)))
        currents.append(value(log, f"if_{level}{suffix}"))
    (a, b), (c, d) = rows
    det = a * d - b * c
    g1 = (currents[0] * d - b * currents[1]) / det
    g2 = (a * currents[1] - currents[0] * c) / det
    if g1 <= 0 or g2 <= 0:
        raise SimulationError(f"conductances {g1:.4g} and {g2:.4g} S")
    return 1 / g1, 1 / g2
