"""Lock-point root finder against drifts with a known root."""

import math

import pytest

from namtick.roots import BRACKET, CHECK, RootError, find_roots

ROOT = 15.873e6


def bent_drift(frequency, root=ROOT, sign=1.0):
    """Drift that is steep below the root and flat above it, as the converter's is."""
    x = frequency / root - 1.0
    return sign * (2.0e5 * math.tanh(40.0 * x) + 3.0e6 * x * x * x + 1.0e4 * x)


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
    assert len(calls) <= 8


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
    measure, _ = recorder(lambda f, root: math.copysign(1.0e4, f - root))
    with pytest.raises(RootError):
        find_roots(measure, [0], {0: ROOT * 1.01})
