"""Lock-point root finder against drifts with a known root."""

import math

import pytest

from namtick.roots import BRACKET, CHECK, RootError, find_roots

ROOT = 15.873e6
# slope of bent_drift at its root, per hertz
ROOT_SLOPE = (2.0e5 * 40.0 + 1.0e4) / ROOT
# railed_drift runs into a rail this far from its root
RAIL = 0.05


def bent_drift(frequency, root=ROOT, sign=1.0):
    """Drift that is steep below the root and flat above it, as the converter's is."""
    x = frequency / root - 1.0
    return sign * (2.0e5 * math.tanh(40.0 * x) + 3.0e6 * x * x * x + 1.0e4 * x)


def railed_drift(frequency, root=ROOT, sign=1.0):
    """bent_drift, railed beyond RAIL of the root."""
    x = frequency / root - 1.0
    if abs(x) > RAIL:
        return math.copysign(math.inf, sign * x)
    return bent_drift(frequency, root, sign)


def recorder(drift):
    calls = []

    def measure(probes):
        calls.append(list(probes))
        return {(code, frequency): drift(frequency, ROOT * (1 + 0.007 * code))
                for code, frequency in probes}

    return measure, calls


@pytest.mark.parametrize("start", [0.85, 0.97, 1.03, 1.18])
@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_known_root_from_either_side(start, sign):
    measure, calls = recorder(lambda f, root: bent_drift(f, root, sign))
    roots = find_roots(measure, [0], {0: ROOT * start})
    assert abs(roots[0] / ROOT - 1) <= CHECK
    assert len(probes_of(calls)) <= 10


def test_codes_have_their_own_roots():
    measure, _ = recorder(bent_drift)
    roots = find_roots(measure, [0, 1], {0: ROOT * 1.05, 1: ROOT * 1.05})
    for code in (0, 1):
        assert abs(roots[code] / (ROOT * (1 + 0.007 * code)) - 1) <= CHECK


def test_root_is_a_checked_probe():
    measure, calls = recorder(bent_drift)
    roots = find_roots(measure, [0], {0: ROOT * 0.9})
    tried = {frequency for probes in calls for _, frequency in probes}
    assert roots[0] in tried
    near = sorted(frequency for frequency in tried if abs(frequency / roots[0] - 1) <= BRACKET)
    assert any(bent_drift(frequency) < 0 for frequency in near)
    assert any(bent_drift(frequency) > 0 for frequency in near)


def test_offset_root_is_not_the_guess():
    # a drift of 0.5% of frequency scale would pass an instrument that stops within 0.5%
    measure, _ = recorder(bent_drift)
    roots = find_roots(measure, [0], {0: ROOT * 1.004})
    assert abs(roots[0] / ROOT - 1) <= CHECK
    assert abs(roots[0] / (ROOT * 1.004) - 1) > 0.003


def test_no_root_raises():
    measure, _ = recorder(lambda f, root: 1.0e3 + f * 1e-6)
    with pytest.raises(RootError):
        find_roots(measure, [0], {0: ROOT})


def test_too_few_rounds_raise():
    measure, _ = recorder(bent_drift)
    with pytest.raises(RootError):
        find_roots(measure, [0], {0: ROOT * 0.8}, rounds=2)


def test_drift_with_a_jump_is_not_taken_for_a_root():
    # no probe ever drifts less than the bracket's slope allows, so no root is returned
    measure, calls = recorder(lambda f, root: math.copysign(1.0e4, f - root))
    with pytest.raises(RootError, match="no root"):
        find_roots(measure, [0], {0: ROOT * 1.001}, rounds=16)
    tried = sorted(probes_of(calls))
    assert min(b - a for a, b in zip(tried, tried[1:])) < BRACKET * ROOT / 10


def probes_of(calls):
    return [frequency for probes in calls for _, frequency in probes]


@pytest.mark.parametrize("start", [0.997, 0.9995, 1.0005, 1.003])
@pytest.mark.parametrize("sign", [1.0, -1.0])
@pytest.mark.parametrize("error", [0.95, 1.05])
def test_carried_slope_finishes_in_three_probes(start, sign, error):
    measure, calls = recorder(lambda f, root: bent_drift(f, root, sign))
    slopes = {0: sign * ROOT_SLOPE * error}
    roots = find_roots(measure, [0], {0: ROOT * start}, spread=0.003, slopes=slopes)
    assert abs(roots[0] / ROOT - 1) <= CHECK
    assert len(probes_of(calls)) <= 3
    assert slopes[0] == pytest.approx(sign * ROOT_SLOPE, rel=0.02)


def test_carried_slope_starts_from_one_probe():
    measure, calls = recorder(bent_drift)
    find_roots(measure, [0], {0: ROOT * 1.002}, slopes={0: ROOT_SLOPE})
    assert calls[0] == [(0, ROOT * 1.002)]


def test_slope_of_each_root_is_returned():
    measure, _ = recorder(lambda f, root: bent_drift(f, root, -1.0))
    slopes = {}
    find_roots(measure, [0], {0: ROOT * 0.99}, slopes=slopes)
    assert slopes[0] == pytest.approx(-ROOT_SLOPE, rel=0.02)


@pytest.mark.parametrize("start", [0.8, 0.9, 1.1, 1.25])
@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_railed_probes_bracket_on(start, sign):
    measure, calls = recorder(lambda f, root: railed_drift(f, root, sign))
    roots = find_roots(measure, [0], {0: ROOT * start}, rising=sign > 0)
    assert abs(roots[0] / ROOT - 1) <= CHECK
    assert len(probes_of(calls)) <= 12
    railed = [f for f in probes_of(calls) if abs(f / ROOT - 1) > RAIL]
    assert railed, "the start should have railed"
    assert roots[0] not in railed


@pytest.mark.parametrize("start", [0.9, 1.1])
def test_railed_start_with_a_carried_slope(start):
    measure, calls = recorder(railed_drift)
    roots = find_roots(measure, [0], {0: ROOT * start}, slopes={0: ROOT_SLOPE * 1.3})
    assert abs(roots[0] / ROOT - 1) <= CHECK
    assert len(probes_of(calls)) <= 12


def test_railed_bracket_is_bisected():
    """A first pair that straddles the root with both probes railed halves the bracket."""
    measure, calls = recorder(railed_drift)
    roots = find_roots(measure, [0], {0: ROOT}, spread=0.2)
    tried = probes_of(calls)
    assert all(abs(f / ROOT - 1) > RAIL for f in tried[:2])
    assert tried[2] == pytest.approx(math.sqrt(tried[0] * tried[1]))
    assert abs(roots[0] / ROOT - 1) <= CHECK


def test_railed_on_one_side_without_a_direction_raises():
    measure, _ = recorder(railed_drift)
    with pytest.raises(RootError, match="sign is unknown"):
        find_roots(measure, [0], {0: ROOT * 1.2})


def test_railed_probe_is_never_a_root():
    # a drift that rails right next to the root: only finite probes may be returned
    measure, calls = recorder(lambda f, root: math.inf if f > root * 1.00005
                              else bent_drift(f, root))
    roots = find_roots(measure, [0], {0: ROOT * 0.999}, slopes={0: ROOT_SLOPE})
    assert math.isfinite(bent_drift(roots[0]))
    assert roots[0] <= ROOT * 1.00005


def test_not_a_number_raises():
    measure, _ = recorder(lambda f, root: math.nan)
    with pytest.raises(RootError, match="not a number"):
        find_roots(measure, [0], {0: ROOT})


@pytest.mark.parametrize("start", [0.99998, 1.00002])
def test_guess_at_the_root_needs_no_far_probe(start):
    # every probe lies within a bracket's width of the root, so none drifts much more than another
    measure, calls = recorder(bent_drift)
    roots = find_roots(measure, [0], {0: ROOT * start}, slopes={0: ROOT_SLOPE * 1.1})
    assert abs(roots[0] / ROOT - 1) <= CHECK
    assert len(probes_of(calls)) <= 3
