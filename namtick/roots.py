"""Zero of a measured drift against frequency, refined to a narrow bracket.

Each round measures one probe for every code that is still open. A root counts as found once two
probes on either side of zero lie at most BRACKET apart and a probe inside that bracket drifts by
less than the bracket's slope gives for CHECK of frequency. A probe whose vc ran into a rail comes
back as an infinite drift of its sign, which bounds a bracket but gives no slope and is never a
root.
"""

from __future__ import annotations

import math
from typing import Callable

BRACKET = 2e-4
CHECK = 1e-4
# A probe is put this far past the estimate, on the side away from the nearest probe. A close
# estimate then gives the check and the bracket's other side in one run.
AIM = 1e-5
# a secant from far points can overshoot, so a new estimate stays this close to a tried point
REACH = 0.2
# A jump in the drift also gives a narrow bracket whose slope excuses any drift, so the
# bracket's slope may be at most JUMP times that of the widest pair of probes around it within
# WIDE of its ends.
JUMP = 10
WIDE = 0.02
# the probes that set a root's slope
SLOPE_SPAN = 2e-3


class RootError(RuntimeError):
    """No root met the bracket and the check within the allowed rounds."""


Measure = Callable[[list[tuple[int, float]]], dict[tuple[int, float], float]]


def _finite(points):
    return {frequency: drift for frequency, drift in points.items() if math.isfinite(drift)}


def _bracket(points):
    """The narrowest pair of adjacent probes whose drifts differ in sign, railed ones included."""
    ordered = sorted(points.items())
    for frequency, drift in ordered:
        if drift == 0.0:
            return frequency, drift, frequency, drift
    best = None
    for (f1, d1), (f2, d2) in zip(ordered, ordered[1:]):
        if (d1 < 0) != (d2 < 0) and (best is None or f2 - f1 < best[2] - best[0]):
            best = (f1, d1, f2, d2)
    return best


def _checked(points, found):
    """A finite probe inside a narrow finite bracket whose drift meets the check, unless the
    bracket is far steeper than the probes around it."""
    f1, d1, f2, d2 = found
    if f1 == f2:
        return f1
    if not (math.isfinite(d1) and math.isfinite(d2)) or f2 - f1 > BRACKET * f1:
        return None
    slope = abs((d2 - d1) / (f2 - f1))
    finite = _finite(points)
    low = min(frequency for frequency in finite if frequency >= f1 * (1 - WIDE))
    high = max(frequency for frequency in finite if frequency <= f2 * (1 + WIDE))
    if slope > JUMP * abs((finite[high] - finite[low]) / (high - low)):
        return None
    inside = [(abs(drift), frequency) for frequency, drift in finite.items()
              if f1 <= frequency <= f2 and abs(drift) <= slope * CHECK * frequency]
    return min(inside)[1] if inside else None


def _secant(first, second):
    (f1, d1), (f2, d2) = first, second
    if d1 == d2:
        return None
    return f1 - d1 * (f2 - f1) / (d2 - d1)


def _rising(points, slope, rising):
    """Whether drift rises with frequency, by the probes, the carried slope or the caller."""
    finite = sorted(_finite(points).items())
    if len(finite) >= 2 and finite[0][1] != finite[-1][1]:
        return finite[-1][1] > finite[0][1]
    if slope:
        return slope > 0
    return rising


def _split(found, slope):
    """Next probe in a bracket with a railed side: the finite side's Newton step with the
    carried slope where it lands in the bracket's inner half, else the bracket's middle."""
    f1, d1, f2, d2 = found
    middle = math.sqrt(f1 * f2)
    if slope and (math.isfinite(d1) or math.isfinite(d2)):
        near, drift = (f1, d1) if math.isfinite(d1) else (f2, d2)
        step = near - drift / slope
        if abs(step - middle) <= (f2 - f1) / 4:
            return step
    return middle


def _inside(found, points):
    """Estimate within a finite bracket: secant of the two smallest drifts, else false position."""
    f1, d1, f2, d2 = found
    finite = _finite(points)
    smallest = sorted(finite.items(), key=lambda item: abs(item[1]))[:2]
    root = _secant(*smallest)
    if root is not None and f1 < root < f2:
        return root
    return _secant((f1, d1), (f2, d2))


def _outside(points, slope, spread, rising):
    """Estimate from probes that all drift one way."""
    finite = _finite(points)
    direction = _rising(points, slope, rising)
    root = None
    if len(finite) >= 2:
        smallest = sorted(finite.items(), key=lambda item: abs(item[1]))[:2]
        root = _secant(*smallest)
        # a secant whose slope disagrees with the known direction is noise, not a guide
        if root is not None and slope and (smallest[1][1] - smallest[0][1]) * \
                (smallest[1][0] - smallest[0][0]) * slope < 0:
            root = None
    if root is None and finite and slope:
        near, drift = min(finite.items(), key=lambda item: abs(item[1]))
        root = near - drift / slope
    if root is None:
        # no usable slope: step away from the probes by the guess's error, widening each round
        if direction is None:
            raise RootError("every probe drifts one way and the slope's sign is unknown")
        drift = next(iter(points.values()))
        below = (drift > 0) == direction
        low, high = min(points), max(points)
        step = max(spread, 2 * (high - low) / low)
        root = low * (1 - step) if below else high * (1 + step)
    nearest = min(points, key=lambda frequency: abs(frequency - root))
    return min(max(root, (1 - REACH) * nearest), (1 + REACH) * nearest)


def _next_probe(points, slope, spread, rising):
    found = _bracket(points)
    if found and not (math.isfinite(found[1]) and math.isfinite(found[3])):
        return _split(found, slope)
    if found:
        estimate = _inside(found, points)
    else:
        estimate = _outside(points, slope, spread, rising)
    nearest = min(points, key=lambda frequency: abs(frequency - estimate))
    probe = estimate * (1 + (AIM if estimate >= nearest else -AIM))
    if found and not found[0] < probe < found[2]:
        probe = estimate
    return probe


def root_slope(points, root: float) -> float | None:
    """Drift per hertz at a root, by least squares over the finite probes near it."""
    near = [(frequency, drift) for frequency, drift in _finite(points).items()
            if abs(frequency / root - 1) <= SLOPE_SPAN]
    if len(near) < 2:
        return None
    mean_f = sum(frequency for frequency, _ in near) / len(near)
    mean_d = sum(drift for _, drift in near) / len(near)
    spread = sum((frequency - mean_f) ** 2 for frequency, _ in near)
    return sum((frequency - mean_f) * (drift - mean_d) for frequency, drift in near) / spread


def find_roots(measure: Measure, codes, guesses: dict[int, float], rounds: int = 12,
               spread: float = 0.01, slopes: dict[int, float] | None = None,
               rising: bool | None = None) -> dict[int, float]:
    """Frequency of zero drift for each code, starting from a guess a code.

    spread is the guess's known relative error. A code with a slope (drift per hertz) in slopes
    starts from one probe at its guess and a Newton step; one without starts from two probes
    spread apart. slopes then holds the slope at each root, or None where too few probes lay
    near it. rising says whether the drift rises with frequency, for probes that all reach a
    rail before any slope is known.

    The root returned is a measured probe, so its drift is known to meet the check.
    """
    slopes = {} if slopes is None else slopes
    points: dict[int, dict[float, float]] = {code: {} for code in codes}
    probes = []
    for code in codes:
        if slopes.get(code):
            probes.append((code, guesses[code]))
        else:
            probes += [(code, guesses[code] * (1 - spread / 2)),
                       (code, guesses[code] * (1 + spread / 2))]
    roots: dict[int, float] = {}
    for _ in range(rounds):
        for key, drift in measure(probes).items():
            if math.isnan(drift):
                raise RootError(f"drift of code {key[0]} at {key[1]:g} Hz is not a number")
            points[key[0]][key[1]] = drift
        probes = []
        for code in codes:
            if code in roots:
                continue
            found = _bracket(points[code])
            checked = _checked(points[code], found) if found else None
            if checked is not None:
                roots[code] = checked
                slopes[code] = root_slope(points[code], checked)
                continue
            probe = _next_probe(points[code], slopes.get(code), spread, rising)
            if probe in points[code]:
                raise RootError(f"code {code}: the search came back to {probe:g} Hz")
            probes.append((code, probe))
        if not probes:
            return roots
    missing = [code for code in codes if code not in roots]
    raise RootError(f"no root within {BRACKET:.2%} and checked for codes {missing} after "
                    f"{rounds} rounds")
