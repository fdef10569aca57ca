"""Raw-file reading and clock measurements."""

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from namtick import measure
from namtick.measure import MeasureError, RawFileError

F_CLOCK = 16.0e6
PERIOD = 1.0 / F_CLOCK

PULSE_DECK = """raw file source
V1 clk 0 PULSE(0 1.8 10n 2n 2n 29.25n 62.5n) AC 1
R1 clk out 1k
C1 out 0 1p
.control
set num_threads=1
tran 0.5n 3.2u
write pulse_binary.raw
set filetype=ascii
write pulse_ascii.raw
ac dec 5 1e5 1e9
write ac_ascii.raw
set filetype=binary
write ac_binary.raw
.endc
.end
"""


@pytest.fixture(scope="module")
def raw_files(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    folder = tmp_path_factory.mktemp("raw")
    (folder / "pulse.sp").write_text(PULSE_DECK)
    result = subprocess.run(["ngspice", "-b", "pulse.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


def trapezoid_clock(time, period=PERIOD, duty=0.5, edge=2e-9, delay=0.0, high=1.8):
    """A clock with linear edges, evaluated exactly at arbitrary times."""
    phase = np.mod(time - delay, period)
    wave = np.where(phase < edge, phase / edge, 1.0)
    wave = np.where(phase >= duty * period, 1.0 - (phase - duty * period) / edge, wave)
    wave = np.where(phase >= duty * period + edge, 0.0, wave)
    return high * np.clip(wave, 0.0, 1.0)


def uneven_time(stop, seed=7):
    steps = np.random.default_rng(seed).uniform(0.05e-9, 0.6e-9, int(stop / 0.2e-9))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


# Frequency

def test_known_frequency_uneven_steps():
    time = uneven_time(5e-6)
    wave = trapezoid_clock(time, delay=3e-9)
    mean = measure.mean_frequency(time, wave, 0.9, 0.0, 5e-6, divide=16)
    assert abs(mean / F_CLOCK - 1) < 1e-4

    starts, freqs = measure.cycle_frequencies(time, wave, 0.9, divide=16)
    assert len(freqs) == 4
    assert np.all(np.abs(freqs / F_CLOCK - 1) < 1e-4)
    assert np.allclose(np.diff(starts), 16 * PERIOD, rtol=1e-4)

    _, single = measure.period_frequencies(time, wave, 0.9)
    assert np.all(np.abs(single / F_CLOCK - 1) < 1e-3)
    assert measure.ripple_pct(single) < 0.1


def test_sine_frequency_uneven_steps():
    time = uneven_time(3e-6, seed=11)
    wave = 0.9 + 0.9 * np.sin(2 * np.pi * F_CLOCK * time + 0.3)
    mean = measure.mean_frequency(time, wave, 0.9, 0.2e-6, 2.9e-6, divide=16)
    assert abs(mean / F_CLOCK - 1) < 1e-4


def test_mean_frequency_uses_whole_divider_cycles():
    # 10 MHz for the first 16 periods, then 20 MHz: only whole cycles count.
    time = uneven_time(4e-6, seed=3)
    first = trapezoid_clock(time, period=100e-9)
    second = trapezoid_clock(time, period=50e-9, delay=1.6e-6)
    wave = np.where(time < 1.6e-6, first, second)
    _, freqs = measure.cycle_frequencies(time, wave, 0.9, divide=16)
    assert abs(freqs[0] / 10e6 - 1) < 1e-3
    assert abs(freqs[-1] / 20e6 - 1) < 1e-3
    late = measure.mean_frequency(time, wave, 0.9, 1.7e-6, 4e-6, divide=16)
    assert abs(late / 20e6 - 1) < 1e-3


def test_divide_scales_frequency():
    time = uneven_time(5e-6)
    wave = trapezoid_clock(time)
    for divide in (1, 4, 16):
        _, freqs = measure.cycle_frequencies(time, wave, 0.9, divide=divide)
        assert np.all(np.abs(freqs / F_CLOCK - 1) < 1e-3)


def test_too_few_edges():
    time = uneven_time(0.5e-6)
    wave = trapezoid_clock(time)
    with pytest.raises(MeasureError):
        measure.cycle_frequencies(time, wave, 0.9, divide=16)
    with pytest.raises(MeasureError):
        measure.mean_frequency(time, wave, 0.9, 0.0, 0.5e-6, divide=16)
    flat = np.zeros_like(time)
    with pytest.raises(MeasureError):
        measure.period_frequencies(time, flat, 0.9)


# Edges and phase

def test_rising_and_falling_edges_differ():
    # A 30% duty cycle puts falling edges 0.3 period after rising ones.
    time = uneven_time(1e-6)
    wave = trapezoid_clock(time, duty=0.3, delay=5e-9)
    rising = measure.crossings(time, wave, 0.9, "rising")
    falling = measure.crossings(time, wave, 0.9, "falling")
    assert np.allclose(rising[:10], 5e-9 + 1e-9 + PERIOD * np.arange(10), atol=1e-12)
    assert np.allclose(falling[:10] - rising[:10], 0.3 * PERIOD, atol=1e-12)
    both = measure.crossings(time, wave, 0.9, "both")
    assert len(both) == len(rising) + len(falling)


def test_inverted_clock_shows():
    time = uneven_time(2e-6)
    clock = trapezoid_clock(time, delay=4e-9)
    inverted = 1.8 - clock
    assert measure.edge_delay(time, clock, clock, 0.9) == pytest.approx(0.0, abs=1e-12)
    assert measure.edge_delay(time, clock, inverted, 0.9) == pytest.approx(PERIOD / 2, rel=1e-3)
    assert np.allclose(measure.crossings(time, inverted, 0.9, "rising")[:20],
                       measure.crossings(time, clock, 0.9, "falling")[:20], atol=1e-15)


def test_swapped_phases_show():
    # phi2 rises 3 ns after phi1 falls, phi1 rises 5 ns after phi2 falls.
    time = uneven_time(2e-6)
    high = 0.5 * (PERIOD - 8e-9) / PERIOD
    phi1 = trapezoid_clock(time, duty=high, edge=0.5e-9, delay=0.0)
    phi2 = trapezoid_clock(time, duty=high, edge=0.5e-9, delay=high * PERIOD + 3e-9)
    forward = measure.edge_delay(time, phi1, phi2, 0.9)
    backward = measure.edge_delay(time, phi2, phi1, 0.9)
    assert forward == pytest.approx(high * PERIOD + 3e-9, rel=1e-3)
    assert backward == pytest.approx(PERIOD - forward, rel=1e-3)
    assert backward - forward == pytest.approx(2e-9, abs=0.05e-9)


def test_window_mean():
    time = uneven_time(1e-6)
    ramp = time * 1e6
    assert measure.window_mean(time, ramp, 0.2e-6, 0.6e-6) == pytest.approx(0.4, rel=1e-9)
    # a step at 0.5 us weighted by time, not by the number of samples
    dense = np.concatenate([np.linspace(0, 0.5e-6, 1000, endpoint=False),
                            np.linspace(0.5e-6, 1e-6, 10)])
    step = np.where(dense < 0.5e-6, 0.0, 2.0)
    assert measure.window_mean(dense, step, 0.0, 1e-6) == pytest.approx(1.0, rel=0.02)
    assert measure.window_mean(dense, step, 0.6e-6, 0.9e-6) == pytest.approx(2.0)
    with pytest.raises(MeasureError):
        measure.window_mean(time, ramp, 0.5e-6, 0.5e-6)
    with pytest.raises(MeasureError):
        measure.window_mean(time, ramp, 0.5e-6, 2e-6)


# Raw files

def test_binary_and_ascii_agree(raw_files):
    binary = measure.read_raw(raw_files / "pulse_binary.raw")
    ascii_ = measure.read_raw(raw_files / "pulse_ascii.raw")
    assert binary.names == ascii_.names
    assert not binary.is_complex
    assert np.allclose(binary["time"], ascii_["time"], rtol=1e-12, atol=0)
    assert np.allclose(binary["v(clk)"], ascii_["clk"], rtol=1e-12, atol=1e-15)
    for plot in (binary, ascii_):
        mean = measure.mean_frequency(plot["time"], plot["clk"], 0.9, 0.0, 3.2e-6, divide=16)
        assert abs(mean / F_CLOCK - 1) < 1e-4


def test_complex_ascii_and_binary(raw_files):
    binary = measure.read_raw(raw_files / "ac_binary.raw")
    ascii_ = measure.read_raw(raw_files / "ac_ascii.raw")
    for plot in (binary, ascii_):
        assert plot.is_complex
        frequency = plot["frequency"].real
        expected = 1.0 / (1.0 + 2j * np.pi * frequency * 1e3 * 1e-12)
        assert np.allclose(plot["out"], expected, rtol=1e-6)
        assert np.all(plot["out"].imag < 0)
    assert np.allclose(binary["out"], ascii_["out"], rtol=1e-12)


def test_missing_vector(raw_files):
    plot = measure.read_raw(raw_files / "pulse_binary.raw")
    assert "clk" in plot and "v(out)" in plot
    with pytest.raises(RawFileError):
        plot["nowhere"]


def test_two_plots(raw_files, tmp_path):
    joined = tmp_path / "joined.raw"
    joined.write_bytes((raw_files / "pulse_binary.raw").read_bytes()
                       + (raw_files / "ac_ascii.raw").read_bytes())
    plots = measure.read_raw_plots(joined)
    assert [plot.plotname for plot in plots] == ["Transient Analysis", "AC Analysis"]
    assert measure.read_raw(joined, plot=1).is_complex
    with pytest.raises(RawFileError):
        measure.read_raw(joined, plot=2)


def damaged(source, tmp_path, change):
    blob = bytearray(Path(source).read_bytes())
    target = tmp_path / f"damaged_{Path(source).name}"
    target.write_bytes(bytes(change(blob)))
    return target


def data_offset(blob, marker):
    return bytes(blob).index(marker) + len(marker)


@pytest.mark.parametrize("name", ["pulse_binary.raw", "pulse_ascii.raw",
                                  "ac_binary.raw", "ac_ascii.raw"])
@pytest.mark.parametrize("keep", [0.3, 0.9, 0.999])
def test_truncated_raises(raw_files, tmp_path, name, keep):
    path = damaged(raw_files / name, tmp_path, lambda blob: blob[: int(len(blob) * keep)])
    with pytest.raises(RawFileError):
        measure.read_raw(path)


def test_truncated_header_raises(raw_files, tmp_path):
    path = damaged(raw_files / "pulse_binary.raw", tmp_path, lambda blob: blob[:150])
    with pytest.raises(RawFileError):
        measure.read_raw(path)


def garble_count(blob):
    return bytes(blob).replace(b"No. Variables: 4", b"No. Variables: four")


def garble_binary_values(blob):
    start = data_offset(blob, b"Binary:\n") + 800
    blob[start:start + 16] = b"\xff" * 16
    return blob


def garble_ascii_value(blob):
    start = data_offset(blob, b"Values:\n") + 500
    blob[start:start + 6] = b"#!@$%^"
    return blob


def garble_time_order(blob):
    # exchange the time values of points 10 and 20
    start = data_offset(blob, b"Binary:\n")
    row = 4 * 8
    first = slice(start + 10 * row, start + 10 * row + 8)
    second = slice(start + 20 * row, start + 20 * row + 8)
    blob[first], blob[second] = blob[second], blob[first]
    return blob


def garble_trailing(blob):
    return blob + b"\x00\x13garbage"


@pytest.mark.parametrize("name, change", [
    ("pulse_binary.raw", garble_count),
    ("pulse_binary.raw", garble_binary_values),
    ("pulse_binary.raw", garble_time_order),
    ("pulse_binary.raw", garble_trailing),
    ("pulse_ascii.raw", garble_ascii_value),
    ("ac_ascii.raw", garble_ascii_value),
    ("ac_binary.raw", garble_binary_values),
])
def test_garbled_raises(raw_files, tmp_path, name, change):
    path = damaged(raw_files / name, tmp_path, change)
    with pytest.raises(RawFileError):
        measure.read_raw(path)


def test_missing_file(tmp_path):
    with pytest.raises(RawFileError):
        measure.read_raw(tmp_path / "absent.raw")


def test_raw_error_is_a_measure_error():
    assert issubclass(RawFileError, MeasureError)


# Bench figures

def test_settle_time_takes_the_last_excursion():
    times = np.arange(8) * 1e-6
    final = 16e6
    big_then_small = final * np.array([0.5, 1.0, 1.0, 1.007, 1.0, 1.001, 1.0, 1.0])
    small_then_big = final * np.array([1.007, 1.0, 1.0, 0.5, 1.0, 1.001, 1.0, 1.0])
    assert measure.settle_time(times, big_then_small, final, 0.005) == pytest.approx(4e-6)
    assert measure.settle_time(times, small_then_big, final, 0.005) == pytest.approx(4e-6)
    assert measure.settle_time(times[:4], final * np.array([1.007, 1, 1, 1]), final, 0.005) \
        == pytest.approx(1e-6)
    assert measure.settle_time(times[:3], final * np.ones(3), final, 0.005) == 0.0
    # just inside and just outside on either side
    inside = final * np.array([0.9951, 1.0049, 1.0])
    assert measure.settle_time(times[:3], inside, final, 0.005) == 0.0
    outside = final * np.array([1.0, 0.9949, 1.0])
    assert measure.settle_time(times[:3], outside, final, 0.005) == pytest.approx(2e-6)


def test_settle_time_fails_when_never_settled():
    with pytest.raises(MeasureError):
        measure.settle_time(np.arange(4.0), np.array([1.0, 1.0, 1.0, 1.2]), 1.0, 0.005)


def test_overshoot():
    final = 16e6
    assert measure.overshoot_pct(final * np.array([1.02, 1.01, 1.0]), final) \
        == pytest.approx(2.0)
    assert measure.overshoot_pct(final * np.array([1.0, 1.01, 1.02]), final) \
        == pytest.approx(2.0)
    assert measure.overshoot_pct(final * np.array([0.5, 0.9, 0.99]), final) == 0.0
    assert measure.overshoot_pct(final * np.array([0.5, 1.003]), final) == pytest.approx(0.3)


def test_worst_slope():
    reference = 16e6
    # 0.2%/V, then 1.0%/V falling, then 0.4%/V
    points = [(1.5, 16.00e6), (1.65, 16.0048e6), (1.8, 15.9808e6), (1.95, 15.9904e6)]
    expected = 100 * 0.024e6 / 0.15 / reference
    assert measure.worst_slope(points, reference) == pytest.approx(expected)
    assert measure.worst_slope(points[::-1], reference) == pytest.approx(expected)
    assert measure.worst_slope([points[2], points[0], points[3], points[1]], reference) \
        == pytest.approx(expected)
    assert measure.worst_slope(points, 2 * reference) == pytest.approx(expected / 2)
    with pytest.raises(MeasureError):
        measure.worst_slope(points[:1], reference)
    with pytest.raises(MeasureError):
        measure.worst_slope([(1.8, 1e6), (1.8, 2e6)], reference)


def test_max_step():
    table = [(0, 20.00e6), (1, 19.90e6), (31, 17.00e6), (32, 16.85e6),
             (63, 14.00e6), (64, 13.93e6), (95, 12.00e6), (96, 11.95e6)]
    expected = 100 * 0.15e6 / 17.00e6
    assert measure.max_step_pct(table) == pytest.approx(expected)
    assert measure.max_step_pct(table[::-1]) == pytest.approx(expected)
    rising = [(0, 20.0e6), (1, 20.2e6), (2, 20.21e6)]
    assert measure.max_step_pct(rising) == pytest.approx(1.0)
    assert measure.max_step_pct([(0, 20e6), (2, 10e6), (3, 9.99e6)]) == pytest.approx(0.1)
    with pytest.raises(MeasureError):
        measure.max_step_pct([(0, 20e6), (2, 19e6)])
    with pytest.raises(MeasureError):
        measure.max_step_pct([(0, 20e6), (0, 19e6)])


def test_span():
    assert measure.span_pct([10e6, 30e6, 20e6]) == pytest.approx(50.0)
    assert measure.span_pct([30e6, 10e6]) == pytest.approx(50.0)


def test_worst_of():
    assert measure.worst_of([1.0, 3.0]) == 3.0
    assert measure.worst_of([3.0, 1.0]) == 3.0
    assert measure.worst_of([1.0, 3.0], bound="min") == 1.0
    assert measure.worst_of([3.0, 1.0], bound="min") == 1.0
    assert measure.worst_of([-2.0, 1.0]) == 1.0
    with pytest.raises(MeasureError):
        measure.worst_of([1.0, float("nan")])
    with pytest.raises(MeasureError):
        measure.worst_of([])


# Supply steps

def edges_of(segments, start=0.0):
    """Edge times of a clock that runs each (frequency, duration) in turn."""
    edges = [start]
    for frequency, duration in segments:
        stop = edges[-1] + duration
        while edges[-1] + 1 / frequency <= stop + 1e-15:
            edges.append(edges[-1] + 1 / frequency)
    return np.array(edges)


def test_sliding_frequencies():
    edges = edges_of([(16e6, 2e-6), (8e6, 2e-6)])
    starts, freqs = measure.sliding_frequencies(edges)
    assert len(starts) == len(edges) - 16
    assert freqs[0] == pytest.approx(16e6)
    assert freqs[-1] == pytest.approx(8e6)
    # a window with 8 periods of each lies between
    mixed = np.argmin(np.abs(starts - (2e-6 - 8 / 16e6)))
    assert freqs[mixed] == pytest.approx(16 / (8 / 16e6 + 8 / 8e6))
    with pytest.raises(MeasureError):
        measure.sliding_frequencies(edges[:16])
    with pytest.raises(MeasureError):
        measure.sliding_frequencies(edges[::-1])


@pytest.mark.parametrize("share", [0.05, -0.075])
def test_step_response_deviation_and_recovery(share):
    reference = 16e6
    fast = reference * (1 + share)
    edges = edges_of([(reference, 4e-6), (fast, 3e-6), (reference, 6e-6)])
    starts, freqs = measure.sliding_frequencies(edges)
    deviation, recover = measure.step_response(starts, freqs, reference, 4e-6, edges[-1], 0.006)
    assert deviation == pytest.approx(100 * share, rel=1e-6)
    # two stepped periods in a window of 16 are outside 0.6%, one is within
    last_stepped = edges[edges < 7e-6 + 1e-12][-1]
    expected = last_stepped - 1 / fast - 4e-6
    assert recover == pytest.approx(expected, abs=2 / reference)


def test_step_response_takes_the_larger_excursion_in_either_order():
    reference = 16e6
    rise_then_dip = edges_of([(reference, 2e-6), (reference * 1.03, 2e-6),
                              (reference * 0.96, 2e-6), (reference, 4e-6)])
    dip_then_rise = edges_of([(reference, 2e-6), (reference * 0.97, 2e-6),
                              (reference * 1.04, 2e-6), (reference, 4e-6)])
    for edges, expected in ((rise_then_dip, -4.0), (dip_then_rise, 4.0)):
        starts, freqs = measure.sliding_frequencies(edges)
        deviation, _ = measure.step_response(starts, freqs, reference, 2e-6, edges[-1], 0.006)
        assert deviation == pytest.approx(expected, rel=1e-6)


def test_step_response_fails_honestly():
    reference = 16e6
    edges = edges_of([(reference, 2e-6), (reference * 1.05, 8e-6)])
    starts, freqs = measure.sliding_frequencies(edges)
    with pytest.raises(MeasureError, match="never settles"):
        measure.step_response(starts, freqs, reference, 2e-6, edges[-1], 0.006)
    # too few whole cycles between the edge and the end
    with pytest.raises(MeasureError, match="windows"):
        measure.step_response(starts, freqs, reference, 2e-6, 2e-6 + 4e-6 * 16 / 16e6 * 0.9, 0.006)
    garbled = freqs.copy()
    garbled[5] = np.nan
    with pytest.raises(MeasureError):
        measure.step_response(starts, garbled, reference, 0.0, edges[-1], 0.006)
    with pytest.raises(MeasureError):
        measure.step_response(starts, freqs[:-1], reference, 0.0, edges[-1], 0.006)


def test_step_deviation_needs_no_recovery():
    reference = 16e6
    edges = edges_of([(reference, 2e-6), (reference * 1.05, 1e-6), (reference * 0.93, 3e-6)])
    starts, freqs = measure.sliding_frequencies(edges)
    assert measure.step_deviation(starts, freqs, reference, 2e-6, edges[-1]) == \
        pytest.approx(-7.0, rel=1e-6)
    rises = edges_of([(reference, 2e-6), (reference * 0.95, 1e-6), (reference * 1.08, 3e-6)])
    starts, freqs = measure.sliding_frequencies(rises)
    assert measure.step_deviation(starts, freqs, reference, 2e-6, rises[-1]) == \
        pytest.approx(8.0, rel=1e-6)
    with pytest.raises(MeasureError, match="windows"):
        measure.step_deviation(starts, freqs, reference, 2e-6, 2e-6 + 20 / 16e6)
    with pytest.raises(MeasureError):
        measure.step_deviation(starts, freqs, -1.0, 2e-6, rises[-1])
    garbled = freqs.copy()
    garbled[3] = np.inf
    with pytest.raises(MeasureError):
        measure.step_deviation(starts, garbled, reference, 0.0, rises[-1])


def test_falling_count_follows_the_supply():
    time = np.linspace(0, 10e-6, 10001)
    supply = np.where(time < 5e-6, 1.8, 1.5)
    wave = supply.copy()
    # two full falls, one dip to 0.6 of the supply that is no fall
    for start, depth in ((2e-6, 0.0), (4e-6, 0.6), (7e-6, 0.0)):
        dip = (time >= start) & (time < start + 0.5e-6)
        wave[dip] = depth * supply[dip]
    assert measure.falling_count(time, wave, supply) == 2
    assert measure.falling_count(time, wave, supply, after=3e-6) == 1
    # a flag held at 1.5 V while the supply rises to 1.95 V does not fall
    rising = np.where(time < 5e-6, 1.5, 1.95)
    assert measure.falling_count(time, np.full_like(time, 1.5), rising) == 0
    assert measure.falling_count(time, np.full_like(time, 0.9), rising) == 1
    with pytest.raises(MeasureError):
        measure.falling_count(time, wave[:-1], supply)
