"""The model's equations, its parameter readers and the SystemVerilog model against them."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "model"), str(ROOT / "benches")]

import blocks  # noqa: E402
import params  # noqa: E402
import search  # noqa: E402
from namtick.spice import SimulationError  # noqa: E402

CASE = ROOT / "tests" / "cases" / "model_tt.params"


def read_case():
    values = {}
    for line in CASE.read_text().splitlines():
        if line and not line.startswith("#"):
            name, number = line.split()
            values[name] = float(number)
    return values


def test_charge_balance_without_r2_is_16_over_k_r1_cr():
    values = dict(read_case(), r2=1e-3, offset=0.0, sag0=0.0, sag_slope=0.0)
    code = 5
    c_r = values["cr_fixed"] + values["cr_bit0"] + values["cr_bit2"]
    x = values["tap_x"]
    expected = 16 * (1 - x) / (x * values["r1"] * c_r)
    assert params.lock_frequency(values, 1.8, code) == pytest.approx(expected, rel=1e-5)


def test_larger_array_locks_lower_and_sag_raises_frequency():
    values = read_case()
    assert params.lock_frequency(values, 1.8, 0) > params.lock_frequency(values, 1.8, 1)
    sagged = dict(values, sag0=values["sag0"] + 0.01)
    assert params.lock_frequency(sagged, 1.8, 64) > params.lock_frequency(values, 1.8, 64)


def test_sag_fit_recovers_known_sag():
    truth = dict(read_case(), sag0=0.004, sag_slope=0.006)
    locks = {code: params.lock_frequency(truth, 1.8, code) for code in (0, 127)}
    fitted = params.fit_sag(dict(truth, sag0=0.0, sag_slope=0.0), 1.8, locks)
    assert fitted["sag0"] == pytest.approx(0.004, abs=1e-6)
    assert fitted["sag_slope"] == pytest.approx(0.006, abs=1e-6)


def test_resistors_from_known_currents():
    log = "ir1_t0 = 5.0e-06\nif_t0 = 1.0e-06\nva_t0 = 1.0e-02\n"
    r1, r2 = blocks.resistors(log, 1.8, 0)
    forced = blocks.FORCED_X * 1.8
    assert r1 == pytest.approx((1.8 - forced) / 5e-6)
    assert r2 == pytest.approx((forced - 0.01) / 4e-6)


def test_cut_value_line_fails():
    log = "ir1_t0 = 5.0e-06\nif_t0 = 1.0Note: Starting dynamic gmin stepping\nva_t0 = 1.0e-02\n"
    with pytest.raises(SimulationError):
        blocks.resistors(log, 1.8, 0)


def test_reversed_currents_fail():
    log = "ir1_t0 = 1.0e-06\nif_t0 = 5.0e-06\nva_t0 = 1.0e-02\n"
    with pytest.raises(SimulationError):
        blocks.resistors(log, 1.8, 0)


@pytest.mark.parametrize("code", [0, 54, 127])
def test_systemverilog_model_locks_where_the_equations_do(tmp_path, code):
    assert shutil.which("iverilog"), "iverilog is not on PATH"
    program = search.build(tmp_path, search.RUN_TIMING)
    held = search.run(program, CASE, tmp_path / "held.log", vdda=1.8, code=code)
    assert held["code"] == code
    assert held["frequency_hz"] == pytest.approx(params.lock_frequency(read_case(), 1.8, code),
                                                 rel=5e-4)


def test_missing_parameter_stops_the_model(tmp_path):
    broken = tmp_path / "broken.params"
    broken.write_text("".join(line + "\n" for line in CASE.read_text().splitlines()
                              if not line.startswith("c_int")))
    program = search.build(tmp_path, search.RUN_TIMING)
    with pytest.raises(SimulationError):
        search.run(program, broken, tmp_path / "broken.log", vdda=1.8, code=10)
