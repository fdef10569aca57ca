"""Tap rule of benches/trim.py on a resistor pair with a known null."""

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from trim import TRIM_VDD, nearest_tap, null_deck, null_point  # noqa: E402

from namtick.spice import SimulationError, check_log  # noqa: E402

CASE = ROOT / "tests" / "cases" / "null_pair.sp"
K_NULL = 48e3 * 900e-6 / (170e3 * 500e-6)


def null_run(tmp_path, converter):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    body = null_deck(TRIM_VDD, converter=converter, vref="* tap string from the case file")
    deck = tmp_path / "null.sp"
    deck.write_text("\n".join(["Known resistor pair", f".include {CASE}",
                               f".param vdd={TRIM_VDD}", body, ".end", ""]))
    log = tmp_path / "null.log"
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, stdout=out,
                                stderr=subprocess.STDOUT, timeout=120)
    check_log(log, result.returncode)
    return null_point(log, TRIM_VDD)


@pytest.mark.parametrize("converter", ["known_pair", "known_pair_loaded"])
def test_known_null_and_tap(tmp_path, converter):
    point = null_run(tmp_path, converter)
    assert point["k_null"] == pytest.approx(K_NULL, rel=1e-4)
    assert point["r1"][1] == pytest.approx(170e3 * (1 + 500e-6 * (25 - 27)), rel=1e-5)
    assert point["r2"][1] == pytest.approx(48e3 * (1 + 900e-6 * (25 - 27)), rel=1e-5)
    assert point["tap"] == 1


def test_supply_current_would_move_the_tap(tmp_path):
    """The 2 uA beside R1 is large enough to move a null taken from the supply current."""
    point = null_run(tmp_path, "known_pair")
    loaded = null_run(tmp_path, "known_pair_loaded")
    assert loaded["tap"] == point["tap"]
    biased = []
    for r1, r2 in zip(point["r1"], point["r2"]):
        branch = TRIM_VDD / (r1 + r2 + 1.5e3)
        total = branch + 2e-6
        biased.append((branch * r1 / total, branch * r2 / total))
    k_biased = (biased[2][1] - biased[0][1]) / (biased[2][0] - biased[0][0])
    assert k_biased > K_NULL + 0.05
    assert nearest_tap(point["k_taps"], k_biased) == 7


@pytest.mark.parametrize("k_null, expected", [(0.4970, 0), (0.5100, 2), (0.5600, 7),
                                              (0.5265, 4)])
def test_nearest_tap(k_null, expected):
    k_taps = 0.4975 + 0.00787 * np.arange(8)
    assert nearest_tap(k_taps, k_null) == expected


def test_taps_must_rise():
    with pytest.raises(SimulationError):
        nearest_tap([0.50, 0.51, 0.505, 0.52, 0.53, 0.54, 0.55, 0.56], 0.51)
    with pytest.raises(SimulationError):
        nearest_tap([0.50, 0.51], 0.51)
