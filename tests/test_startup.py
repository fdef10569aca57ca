"""Figures of the start-up bench on made-up waveforms with known answers."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import startup  # noqa: E402

from namtick.measure import MeasureError, RawPlot  # noqa: E402

VDD = 1.8
STEP = 1e-9
REFERENCE = 16e6


def supply_wave(time, steps):
    points = [(0.0, 0.0), (startup.RAMP, VDD)]
    for step in steps:
        points += [(step.start, points[-1][1]), (step.start + step.edge, step.level)]
    return np.interp(time, *zip(*points))


def made_up_run(segments, release_at=20e-6, release_dips=(), clock_stops=None):
    """A run whose clock follows (start time, frequency) segments."""
    steps = startup.steps_for(VDD, True)
    stop = steps[-1].start + steps[-1].hold
    time = np.arange(0.0, stop + STEP / 2, STEP)
    supply = supply_wave(time, steps)
    frequency = np.zeros_like(time)
    for begin, value in segments:
        frequency[time >= begin] = value
    phase = np.concatenate([[0.0], np.cumsum(frequency[:-1] * STEP)])
    unit = 0.5 + 0.5 * np.sin(2 * np.pi * phase)
    if clock_stops is not None:
        unit[time >= clock_stops] = 0.0
    release = np.where(time >= release_at, supply, 0.0)
    for begin in release_dips:
        dip = (time >= begin) & (time < begin + 0.2e-6)
        release[dip] = 0.1 * supply[dip]
    ready = np.where(time >= 12e-6, supply, 0.0)
    names = ["time", "v(clk_out)", "v(vdda)", "v(xcore.release)", "v(xcore.ready)"]
    data = np.vstack([time, supply * unit, supply, release, ready])
    return RawPlot("made up", "Transient Analysis", ("real",), names,
                   ["time"] + ["voltage"] * 4, data), steps


# start-up with a 3.125% overshoot, then a known excursion after each supply step
def excursions(shares):
    """The clock at REFERENCE but for 2 us at each share after each supply step."""
    segments = []
    for step, share in zip(startup.steps_for(VDD, True), shares):
        segments += [(step.start, REFERENCE * (1 + share)), (step.start + 2e-6, REFERENCE)]
    return segments


NAMES = ("step50_up", "step50_down", "step300_first", "step300_second")
SHARES = (0.06, -0.07, 0.05, -0.04)
SEGMENTS = [(0.0, 10e6), (15e-6, 16.5e6), (17e-6, REFERENCE)] + excursions(SHARES)


def test_steps_stay_in_the_supply_range():
    for vdd, first in ((1.8, 1.5), (1.95, 1.65), (1.5, 1.8)):
        for small in (True, False):
            steps = startup.steps_for(vdd, small)
            levels = ([vdd + 0.05, vdd] if small else []) + [first, vdd]
            assert [step.level for step in steps] == pytest.approx(levels)
            assert steps[0].start == startup.SETTLED
            starts = [step.start + step.hold for step in steps[:-1]]
            assert [step.start for step in steps[1:]] == pytest.approx(starts)
            for step in steps:
                assert step.hold >= (8e-6 if step.name.startswith("step50") else 5e-6)


def test_startup_and_step_figures():
    plot, steps = made_up_run(SEGMENTS)
    figures = startup.startup_figures(plot)
    assert figures["final_mhz"] == pytest.approx(16.0, rel=1e-4)
    assert figures["overshoot_pct"] == pytest.approx(3.125, rel=1e-3)
    assert 17e-6 <= figures["settle_us"] * 1e-6 <= 18.1e-6
    assert figures["ready_us"] == pytest.approx(12.0, abs=0.01)
    assert figures["ready_to_settled_us"] == pytest.approx(figures["settle_us"] - 12.0, abs=0.01)

    figures = startup.step_figures(plot, steps, REFERENCE)
    assert figures["release_falls"] == 0
    assert figures["step300_first_v"] == pytest.approx(-0.3)
    for name, share in zip(NAMES, SHARES):
        assert figures[f"{name}_pct"] == pytest.approx(100 * share, rel=2e-3)
    # the frequency returns 2 us after the edge, less the one stepped period a window may hold
    for name in NAMES[:2]:
        assert figures[f"{name}_recover_us"] == pytest.approx(2.0 - 1 / 16, abs=0.1)
    assert not any(name.startswith("step300") and name.endswith("recover_us")
                   for name in figures)


def test_release_falls_are_counted():
    plot, steps = made_up_run(SEGMENTS, release_dips=(30e-6, 70e-6, 85e-6))
    assert startup.step_figures(plot, steps, REFERENCE)["release_falls"] == 2


@pytest.mark.parametrize("release_at", [65e-6, 1.0])
def test_release_must_rise_before_the_steps(release_at):
    plot, steps = made_up_run(SEGMENTS, release_at=release_at)
    with pytest.raises(MeasureError, match="release"):
        startup.step_figures(plot, steps, REFERENCE)


def test_a_stalled_clock_fails():
    plot, steps = made_up_run(SEGMENTS, clock_stops=75e-6)
    with pytest.raises(MeasureError):
        startup.step_figures(plot, steps, REFERENCE)


def test_final_frequency_comes_from_the_settled_window():
    # 0.3% high until 40 us, then settled: the last cycles before 36 us are not the final
    plot, _ = made_up_run([(0.0, 10e6), (15e-6, REFERENCE * 1.003), (40e-6, REFERENCE)])
    figures = startup.startup_figures(plot)
    assert figures["final_mhz"] == pytest.approx(16.0, rel=1e-5)
    assert figures["overshoot_pct"] == pytest.approx(0.3, rel=1e-2)
    assert figures["settle_us"] == pytest.approx(15.0, abs=1.1)
    assert abs(figures["final_drift_pct"]) < 1e-3

    # 0.6% high until 40 us: settled only from there
    plot, _ = made_up_run([(0.0, 10e6), (15e-6, REFERENCE * 1.006), (40e-6, REFERENCE)])
    assert startup.startup_figures(plot)["settle_us"] == pytest.approx(40.0, abs=1.1)


@pytest.mark.parametrize("share", [0.002, -0.002])
def test_a_final_window_that_drifts_fails(share):
    plot, _ = made_up_run([(0.0, 10e6), (17e-6, REFERENCE), (53e-6, REFERENCE * (1 + share))])
    with pytest.raises(MeasureError, match="drifts"):
        startup.startup_figures(plot)


def test_final_halves_of_unequal_cycles():
    edges = np.concatenate([np.arange(0, 16 * 20 + 1) / 10e6,
                            2.001e-6 * 16 + np.arange(1, 16 * 20 + 1) / 20e6])
    starts, ends, freqs = startup.divider_cycles(edges)
    assert freqs[:20] == pytest.approx(10e6)
    final, drift = startup.final_frequency(starts, ends, 0.0, 1.0)
    assert drift > 0.9
    final, drift = startup.final_frequency(starts, ends, 0.0, 16 * 20 / 10e6)
    assert final == pytest.approx(10e6) and drift == pytest.approx(0.0, abs=1e-9)
