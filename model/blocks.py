"""Block runs behind the real-number model: one ngspice session a corner or sample."""

from __future__ import annotations

import math
import re
from dataclasses import dataclass, field

from namtick.spice import SimulationError

# V_F forced near its lock value
FORCED_X = 0.34

# a frequency low enough that R2 in series with the array adds 4e-5 to its admittance
AC_HZ = 1e3

# codes whose capacitance is measured: none, then each bit alone
CODES = [0] + [1 << bit for bit in range(7)]

# VCO held at control levels, shares of vdda, from 16 MHz at 0.28 vdda (ss_cold) to 16 MHz at
# 0.74 vdda (ff_hot). A level where the ring runs too slowly for the hold is left out.
VCO_LEVELS = (0.15, 0.3, 0.45, 0.6, 0.75)
# the slow corner alone, where 16 MHz lies near 0.28 vdda
SLOW_VCO_LEVELS = (0.15, 0.3, 0.45)
VCO_HOLD = 0.3e-6
VCO_SKIP = 0.1e-6
VCO_STEP = 0.5e-9

# OTA follower level, as a share of vdda
OTA_X = 0.34


def converter_lines(vdd: float) -> list[str]:
    """The converter with V_F forced, every switch and code bit on a source through 1 kOhm."""
    lines = [
        f"vforce vf 0 dc {FORCED_X * vdd} ac 1",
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
        "* the converter's own supply, whose current is R1's",
        f"vddc vddc 0 {vdd}",
        f"xconv vddc 0 vf phi1 phi1b phi2 phi2b {bits} ready readyb vc vpre_a vpre_c "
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


def op_temps(temp: float, null_temps) -> list[float]:
    """Temperatures of the operating points, the run's own last."""
    return [point for point in null_temps if point != temp] + [temp]


def deck_body(vdd: float, temp: float, null_temps=()) -> str:
    """Operating points and small-signal runs, each printing name = value.

    R1 and R2 are taken at each of null_temps, for the tap rule, and at the run's temperature,
    so that the tap and the model see the same mismatch draw.
    """
    lines = converter_lines(vdd)

    # V_REF string, its trim pins at ground
    # The string, the bias and the OTA have their own supply, which is turned off once they
    # are read, so that the operating point under each small-signal run is the converter's.
    lines.append(f"vdd vdda 0 {vdd}")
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
    lines += [f"vint vint 0 dc {FORCED_X * vdd} ac 1", "xint vint 0 czint 0 namtick_integrator"]

    # measurements
    lines += [".options reltol=1e-4", ".control", "set num_threads=1"]
    # R1 from the converter's supply current and R2 from the rest of V_F's, with both phases on
    # so that V_A drains through the array
    lines += switches(vdd, True, True, 0)
    for index, point in enumerate(op_temps(temp, null_temps)):
        names = [f"{name}_t{index}" for name in ("ir1", "if", "va")]
        lines += [f"option temp={point}", "op", f"let {names[0]} = -i(vddc)",
                  f"let {names[1]} = i(vforce)", f"let {names[2]} = v(xconv.va)",
                  f"print {' '.join(names)}"]
    lines += ["let ota_offset = v(follow) - v(cm)", "print ota_offset"]
    lines += [f"let x_tap{tap} = v(xvref.tap{tap}) / v(vdda)" for tap in range(8)]
    lines.append("print " + " ".join(f"x_tap{tap}" for tap in range(8)))
    lines.append("alter vdd dc = 0")

    # array capacitance at each code, with the hold side alone and with C_R joined to it
    lines.append(f"alter vforce dc = {FORCED_X * vdd}")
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


def vco_body(vdd: float, levels=VCO_LEVELS) -> str:
    """The VCO held at stepped control levels through a source impedance, loaded as in the core."""
    hold = VCO_HOLD
    points = [f"0 {levels[0] * vdd}"]
    for index, level in enumerate(levels[1:], start=1):
        points += [f"{index * hold} {levels[index - 1] * vdd}", f"{index * hold + 2e-8} {level * vdd}"]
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
        f"tran {VCO_STEP} {len(levels) * hold:.4e} 0 {VCO_STEP}",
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
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", log, flags=re.MULTILINE)
    if not found:
        raise SimulationError(f"no value of {name} in the block run")
    return float(found[-1])


def resistors(log: str, vdd: float, index: int) -> tuple[float, float]:
    """R1 from its own current, R2 from what V_F passes on to V_A, at op_temps()[index]."""
    forced = FORCED_X * vdd
    through_r1 = value(log, f"ir1_t{index}")
    through_r2 = through_r1 - value(log, f"if_t{index}")
    if through_r1 <= 0 or through_r2 <= 0:
        raise SimulationError(f"R1 carries {through_r1:.4g} A and R2 {through_r2:.4g} A")
    return (vdd - forced) / through_r1, (forced - value(log, f"va_t{index}")) / through_r2
