"""Zero of a measured drift against frequency, refined to a narrow bracket.

Each round measures a few probe frequencies for every code that is still open. A root counts as
found once two probes on either side of zero lie at most BRACKET apart and a probe inside that
bracket drifts by less than the bracket's slope gives for CHECK of frequency.
"""

from __future__ import annotations

from typing import Callable

BRACKET = 2e-4
CHECK = 1e-4
# probes one step away from the estimate, before and after the root is bracketed
WIDE = 2e-3
NARROW = 5e-5
# a secant from far points can overshoot, so a new estimate stays this close to a tried point
REACH = 0.2


class RootError(RuntimeError):
    """No root met the bracket and the check within the allowed rounds."""


Measure = Callable[[list[tuple[int, float]]], dict[tuple[int, float], float]]


def _bracket(points):
    """The narrowest pair of adjacent probes whose drifts differ in sign."""
    ordered = sorted(points.items())
    best = None
    for (f1, d1), (f2, d2) in zip(ordered, ordered[1:]):
        if d1 == 0.0:
            return f1, d1, f1, d1
        if (d1 < 0) != (d2 < 0) and (best is None or f2 - f1 < best[2] - best[0]):
            best = (f1, d1, f2, d2)
    return best


def _estimate(points):
    found = _bracket(points)
    if found:
        f1, d1, f2, d2 = found
        if f1 == f2:
            return f1, found
        return f1 - d1 * (f2 - f1) / (d2 - d1), found
    # no sign change yet: secant through the two probes of smallest drift
    (f1, d1), (f2, d2) = sorted(points.items(), key=lambda item: abs(item[1]))[:2]
    if d1 == d2:
        raise RootError(f"equal drift {d1:g} at {f1:g} and {f2:g} Hz")
    root = f1 - d1 * (f2 - f1) / (d2 - d1)
    nearest = min(points, key=lambda frequency: abs(frequency - root))
    return min(max(root, (1 - REACH) * nearest), (1 + REACH) * nearest), None


def _checked(points, found):
    """A probe inside the bracket whose drift is below what CHECK of frequency gives."""
    f1, d1, f2, d2 = found
    if f1 == f2:
        return f1
    slope = abs((d2 - d1) / (f2 - f1))
    inside = [(abs(drift), frequency) for frequency, drift in points.items()
              if f1 <= frequency <= f2 and abs(drift) <= slope * CHECK * frequency]
    return min(inside)[1] if inside else None


def find_roots(measure: Measure, codes, guesses: dict[int, float], rounds: int = 8,
               step: float = 0.01) -> dict[int, float]:
    """Frequency of zero drift for each code, starting from a guess a code.

    The root returned is a measured probe, so its drift is known to meet the check.
    """
    points: dict[int, dict[float, float]] = {code: {} for code in codes}
    probes = [(code, guesses[code] * scale) for code in codes
              for scale in (1.0 - step / 2, 1.0 + step / 2)]
    roots: dict[int, float] = {}
    last: dict[int, float] = {}
    for _ in range(rounds):
        for key, drift in measure(probes).items():
            points[key[0]][key[1]] = drift
        probes = []
        for code in codes:
            if code in roots:
                continue
            root, found = _estimate(points[code])
            if found and found[2] - found[0] <= BRACKET * root:
                checked = _checked(points[code], found)
                if checked is not None:
                    roots[code] = checked
                else:
                    probes.append((code, root))
                continue
            # once bracketed, the probes sit as far off as the estimate last moved
            width = WIDE
            if found and code in last:
                width = min(WIDE, max(NARROW, 2 * abs(root / last[code] - 1)))
            last[code] = root
            probes += [(code, root * (1 - width)), (code, root * (1 + width))]
        if not probes:
            return roots
    missing = [code for code in codes if code not in roots]
    raise RootError(f"no root within {BRACKET:.2%} and checked for codes {missing} after "
                    f"{rounds} rounds")
