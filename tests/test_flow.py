"""Report parsing of the OpenROAD flow script."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from flow import run as flow
from flow.run import FlowError

CASES = Path(__file__).parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


# Route violations

def test_clean_route_reads_zero():
    assert flow.route_violations(case("route_clean.json")) == 0


def test_route_reads_what_is_left():
    assert flow.route_violations(case("route_left.json")) == 3


@pytest.mark.parametrize("name", ["route_iterations_only.json", "route_cut.json"])
def test_route_without_a_total_fails(name):
    with pytest.raises(FlowError):
        flow.route_violations(case(name))


# Slacks

def test_slow_slacks():
    text = case("sta_slow.log")
    flow.check_setup_clean(text)
    assert flow.worst_slack(text, "max") == pytest.approx(0.5120)
    assert flow.worst_slack(text, "min") == pytest.approx(-0.0310)


def test_fast_slacks():
    text = case("sta_fast.log")
    flow.check_setup_clean(text)
    assert flow.worst_slack(text, "max") == pytest.approx(10.2926)
    assert flow.worst_slack(text, "min") == pytest.approx(0.1964)


def test_unconstrained_endpoint_fails():
    with pytest.raises(FlowError, match="unconstrained"):
        flow.check_setup_clean(case("sta_unconstrained.log"))


def test_log_without_check_setup_fails():
    with pytest.raises(FlowError):
        flow.check_setup_clean("worst slack max 0.5\nworst slack min 0.1\n")


@pytest.mark.parametrize("side", ["max", "min"])
def test_no_timed_path_fails(side):
    with pytest.raises(FlowError):
        flow.worst_slack(case("sta_no_paths.log"), side)


def test_missing_hold_line_fails():
    assert flow.worst_slack(case("sta_hold_missing.log"), "max") == pytest.approx(0.5120)
    with pytest.raises(FlowError):
        flow.worst_slack(case("sta_hold_missing.log"), "min")


def test_two_reports_in_one_log_fail():
    with pytest.raises(FlowError):
        flow.worst_slack(case("sta_twice.log"), "max")


# Power

def test_total_power():
    assert flow.total_power_w(case("power_typical.log")) == pytest.approx(3.161064e-05)


@pytest.mark.parametrize("name", ["power_short_row.log", "power_wrong_sum.log", "sta_fast.log"])
def test_garbled_power_fails(name):
    with pytest.raises(FlowError):
        flow.total_power_w(case(name))


# Whole read

def copy_reports(folder):
    names = ["route_clean.json", "sta_slow.log", "sta_fast.log", "power_typical.log"]
    for name in names:
        shutil.copy(CASES / name, folder / name)
    return [folder / name for name in names]


def test_figures_from_reports(tmp_path):
    figures = flow.read_figures(*copy_reports(tmp_path))
    assert figures == {
        "route_violations": 0,
        "setup_slack_slow_ns": pytest.approx(0.5120),
        "hold_slack_slow_ns": pytest.approx(-0.0310),
        "setup_slack_fast_ns": pytest.approx(10.2926),
        "hold_slack_fast_ns": pytest.approx(0.1964),
        "power_uw": pytest.approx(31.61064),
    }


@pytest.mark.parametrize("index", range(4))
def test_missing_report_fails(tmp_path, index):
    paths = copy_reports(tmp_path)
    paths[index].unlink()
    with pytest.raises(FlowError, match="missing"):
        flow.read_figures(*paths)


def test_script_without_orfs_exits_with_no_figure(tmp_path):
    environment = {**os.environ, "FLOW_HOME": str(tmp_path / "noorfs")}
    result = subprocess.run([sys.executable, str(Path(flow.__file__)), str(tmp_path / "work")],
                            capture_output=True, text=True, env=environment, timeout=60)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "FLOW_HOME" in result.stderr
