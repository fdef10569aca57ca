"""Icarus runs of the search logic testbench."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "namtick_cal.sv"
BENCH = ROOT / "tests" / "logic" / "tb_namtick_cal.sv"
MAKEFILE = ROOT / "mk" / "logic.mk"
MODEL = ROOT / "model" / "namtick_model.sv"
MODEL_BENCH = ROOT / "tests" / "logic" / "tb_namtick_model.sv"
MODEL_PARAMS = ROOT / "tests" / "cases" / "model_tt.params"
NEARER_REVERSED = ROOT / "tests" / "faults" / "nearer_reversed.patch"

BUILDS = {
    "run": {"START": 7, "SETTLE": 4, "WINDOW": 4},
    "product": {"START": 1024, "SETTLE": 16, "WINDOW": 64},
}

# Deliberate test bugs, each one line of a copy of the RTL
BUGS = {
    "lock_next_cycle": (
        "lock rises one reference cycle after the final code",
        "assign settled = state == FINAL && timer == TIMER_BITS'(SETTLE - 1);",
        "assign settled = state == FINAL;"),
    "lock_through_sleep": (
        "lock ignores ready once the search is over",
        "assign ready_reset_n = reset_n & ready;",
        "assign ready_reset_n = reset_n;"),
    "search_at_wake": (
        "a ready flag that falls after the search starts it over",
        "DONE: ;",
        "DONE: if (!ready_sync) state <= WAIT_READY;"),
    "counting_ignores_ready": (
        "a window runs on to its end after ready falls",
        "assign searching = state != WAIT_READY && state != DONE;",
        "assign searching = state != WAIT_READY && state != DONE && state != COUNTING;"),
    "ready_on_edges": (
        "ready is sampled only on reference edges, so a drop between two edges is lost",
        "assign ready_clear_n = rst_ref_n & ready;",
        "assign ready_clear_n = rst_ref_n;"),
}

# Searches with the target beside codes 0, 3 and 126, in both orders of nearness
PAIRS = ("pair 3-4, 4 nearer", "pair 3-4, 3 nearer", "pair 0-1, 0 nearer", "pair 0-1, 1 nearer",
         "pair 126-127, 127 nearer", "pair 126-127, 126 nearer")

SUMMARY = re.compile(r"^(unknown_outputs|checks|failures) = (\d+)$")
KNOWN = re.compile(r"^(PASS: |FAIL: |parameters |\S+:\d+: \$finish called)")


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH"
    return path


def build(tmp_path, params, rtl=RTL):
    image = tmp_path / "tb.vvp"
    overrides = [f"-Ptb_namtick_cal.{key}={value}" for key, value in params.items()]
    subprocess.run([tool("iverilog"), "-g2012", "-Wall", "-s", "tb_namtick_cal", *overrides,
                    "-o", str(image), str(rtl), str(BENCH)], check=True)
    return image


def buggy_rtl(tmp_path, name):
    what, line, replacement = BUGS[name]
    text = RTL.read_text()
    assert text.count(line) == 1, f"{name}: the line to change is not in the RTL once"
    copy = tmp_path / "namtick_cal_bug.sv"
    copy.write_text(f"// Deliberate test bug: {what}.\n" + text.replace(line, replacement))
    return copy


def failed_cases(failed):
    return {line[len("FAIL: "):].split(":")[0] for line in failed}


def build_model_bench(tmp_path, rtl=RTL):
    image = tmp_path / "tb_model.vvp"
    subprocess.run([tool("iverilog"), "-g2012", "-Wall", "-s", "tb_namtick_model", "-o", str(image),
                    str(rtl), str(MODEL), str(MODEL_BENCH)], check=True)
    return image


def patched_rtl(tmp_path, patch):
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(RTL, copy / "rtl" / RTL.name)
    subprocess.run([tool("patch"), "-p1", "-d", str(copy), "-i", str(patch)], check=True,
                   capture_output=True)
    return copy / "rtl" / RTL.name


def run(image, *args, figures=("unknown_outputs", "checks", "failures")):
    result = subprocess.run([tool("vvp"), "-n", str(image), *args], capture_output=True,
                            text=True, timeout=300, check=True)
    summary, passed, failed = {}, [], []
    for line in result.stdout.splitlines():
        if not line.strip():
            continue
        match = SUMMARY.match(line)
        if match:
            summary[match.group(1)] = int(match.group(2))
        elif line.startswith("PASS: "):
            passed.append(line)
        elif line.startswith("FAIL: "):
            failed.append(line)
        else:
            assert KNOWN.match(line), f"unexpected testbench line: {line!r}"
    assert set(summary) == set(figures), result.stdout
    assert summary["checks"] == len(passed) + len(failed)
    assert summary["failures"] == len(failed)
    return summary, passed, failed


@pytest.mark.parametrize("name", sorted(BUILDS))
def test_every_case(tmp_path, name):
    summary, passed, failed = run(build(tmp_path, BUILDS[name]))
    assert not failed, "\n".join(failed)
    assert summary["unknown_outputs"] == 0
    # reset, nine searches with their lock checks, slow start, late ready, two brown-outs,
    # stopped reference, frozen code, later lock, sleep and wake, drifting count
    assert len(passed) >= 55
    for case in ("pair 3-4, 4 nearer", "pair 3-4, 3 nearer", "pair 0-1, 0 nearer",
                 "pair 0-1, 1 nearer", "pair 126-127, 127 nearer", "pair 126-127, 126 nearer",
                 "slow start", "late ready: no trial before ready", "brown-out: window closed",
                 "brown-out: no trial", "brown-out: no decision", "brown-out: search again from code 64",
                 "brown-out: code", "brown-out: lock rose 1 times",
                 "brown-out without reference: lock low and code",
                 "brown-out without reference: no decision",
                 "brown-out without reference: search again from code 64",
                 "brown-out without reference: code", "brown-out without reference: lock rose 1 times",
                 "stopped reference: code holds",
                 "stopped reference: lock stays low", "frozen", "later lock: final choice stepped",
                 "later lock: lock rose", "sleep: lock low 1 ns", "sleep: lock low while",
                 "wake: lock rose after", "wake: lock low through start-up", "wake: code",
                 "wake with a reference: code", "drifting count"):
        assert any(line.startswith(f"PASS: {case}") for line in passed), case


def test_run_build_matches_make():
    # the Icarus run build must be the one that the d_cosim benches load
    text = MAKEFILE.read_text()
    line = re.search(r"^LOGIC_RUN_PARAMS := (.*)$", text, flags=re.MULTILINE)
    assert line, "no LOGIC_RUN_PARAMS in mk/logic.mk"
    params = dict(item.split("=") for item in line.group(1).split())
    assert {key: int(value) for key, value in params.items()} == BUILDS["run"]


def test_reset_alone(tmp_path):
    summary, passed, failed = run(build(tmp_path, BUILDS["run"]), "+cases=reset")
    assert not failed, "\n".join(failed)
    assert summary["unknown_outputs"] == 0
    assert sum("unknown output bits" in line for line in passed) == 4


def test_ready_cases_alone(tmp_path):
    summary, passed, failed = run(build(tmp_path, BUILDS["run"]), "+cases=ready")
    assert not failed, "\n".join(failed)
    for case in ("late ready", "brown-out", "brown-out without reference"):
        assert sum(line.startswith(f"PASS: {case}: ") for line in passed) >= 3, case


def test_short_start_misses_slow_loop(tmp_path):
    # START cut to 2 must lose the slow start, or that case proves nothing.
    params = dict(BUILDS["run"], START=2)
    summary, passed, failed = run(build(tmp_path, params))
    assert [line for line in failed if line.startswith("FAIL: slow start")]


def test_short_start_misses_drifting_count(tmp_path):
    # The product's search with the transistor run's START counts on the ramp.
    params = dict(BUILDS["product"], START=BUILDS["run"]["START"])
    summary, passed, failed = run(build(tmp_path, params))
    assert "drifting count" in failed_cases(failed)


def test_short_wake_count_misses_start_up(tmp_path):
    params = dict(BUILDS["run"], WAKE=64)
    summary, passed, failed = run(build(tmp_path, params), "+cases=wake")
    assert [line for line in failed if line.startswith("FAIL: wake: lock low through start-up")]


@pytest.mark.parametrize("name, cases", [
    ("lock_next_cycle", {"later lock"}),
    ("lock_through_sleep", {"sleep", "second sleep"}),
    ("search_at_wake", {"wake with a reference"}),
    ("counting_ignores_ready", {"brown-out", "brown-out without reference"}),
    ("ready_on_edges", {"short drop"}),
])
def test_bug_fails(tmp_path, name, cases):
    summary, passed, failed = run(build(tmp_path, BUILDS["run"], buggy_rtl(tmp_path, name)))
    assert cases <= failed_cases(failed), "\n".join(failed)


def test_synthesis(tmp_path):
    log = tmp_path / "yosys.log"
    result = subprocess.run([tool("yosys"), "-q", "-l", str(log), "-p",
                             f"read_slang {RTL}; synth -top namtick_cal; check -assert; stat"],
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr + log.read_text()
    text = log.read_text()
    assert "$_DLATCH" not in text
    assert re.search(r"\$_DFF_PN0_\s+\d+", text), "no flops with asynchronous reset"


def run_model_bench(image, *args):
    return run(image, f"+model_params={MODEL_PARAMS}", *args, figures=("checks", "failures"))


def test_model_bench_passes(tmp_path):
    summary, passed, failed = run_model_bench(build_model_bench(tmp_path))
    assert not failed, "\n".join(failed)
    for case in PAIRS + ("every trial kept", "every trial dropped", "slow ramp", "late ready",
                         "drop in the wait", "brown-out", "brown-out without reference",
                         "reset during a search", "stopped reference", "stopped VCO", "later lock",
                         "sleep", "wake", "second sleep", "wake with a reference"):
        assert any(line.startswith(f"PASS: {case}") for line in passed), case


def test_model_bench_catches_reversed_choice(tmp_path):
    rtl = patched_rtl(tmp_path, NEARER_REVERSED)
    summary, passed, failed = run_model_bench(build_model_bench(tmp_path, rtl), "+cases=pairs")
    assert summary["failures"] > 0
    assert set(PAIRS) <= failed_cases(failed), "\n".join(failed)


def test_model_bench_needs_parameters(tmp_path):
    result = subprocess.run([tool("vvp"), "-n", str(build_model_bench(tmp_path))],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert not re.search(r"^failures = ", result.stdout, flags=re.MULTILINE)
