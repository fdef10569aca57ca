"""Drift of vc over a lock-point window, and its railed probes."""

import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from lockpoint import unit_farad, window_drift  # noqa: E402

from namtick.spice import Corner, SimulationError  # noqa: E402

VDD = 1.8
FREQUENCY = 16e6
TIME = np.linspace(0, 20e-6, 20001)
FIRST, LAST = 14e-6, 17e-6


@pytest.mark.parametrize("slope", [2.5e3, -4.0e3])
def test_ramp_gives_its_slope(slope):
    vc = 0.9 + slope * (TIME - FIRST)
    assert window_drift(TIME, vc, FIRST, LAST, FREQUENCY, VDD) == pytest.approx(slope, rel=1e-6)


def test_ripple_of_whole_divider_cycles_cancels():
    ripple = 0.02 * np.sin(2 * math.pi * FREQUENCY / 16 * TIME)
    vc = 0.9 + 1.0e3 * (TIME - FIRST) + ripple
    assert window_drift(TIME, vc, FIRST, LAST, FREQUENCY, VDD) == pytest.approx(1.0e3, rel=1e-3)


def test_vc_at_the_upper_rail_runs_above_lock():
    vc = np.minimum(0.9 + 3.0e5 * (TIME - FIRST), VDD - 0.1)
    assert window_drift(TIME, vc, FIRST, LAST, FREQUENCY, VDD) == math.inf


def test_vc_at_the_lower_rail_runs_below_lock():
    vc = np.maximum(0.9 - 3.0e5 * (TIME - FIRST), 0.05)
    assert window_drift(TIME, vc, FIRST, LAST, FREQUENCY, VDD) == -math.inf


def test_rail_to_rail_fails():
    vc = np.where(TIME < 15e-6, 0.05, VDD - 0.05)
    with pytest.raises(SimulationError, match="rail to rail"):
        window_drift(TIME, vc, FIRST, LAST, FREQUENCY, VDD)


def test_garbled_input_fails():
    with pytest.raises(SimulationError):
        window_drift(TIME, np.full(10, 0.9), FIRST, LAST, FREQUENCY, VDD)
    with pytest.raises(SimulationError):
        window_drift(TIME, np.full_like(TIME, 0.9), LAST, FIRST, FREQUENCY, VDD)


def test_unit_farad_of_a_known_cell(tmp_path, monkeypatch):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    header = tmp_path / "header.spice"
    header.write_text(f".include {ROOT / 'tests' / 'cases' / 'unit_cell.sp'}\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    for name, value in (("HEADER", header), ("NETLIST", netlist), ("DIR", tmp_path / "run"),
                        ("CORNER", "tt"), ("VDD", "1.8"), ("TEMP", "25")):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    assert unit_farad(Corner()) == pytest.approx(100e-15, rel=1e-4)
