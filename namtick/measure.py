"""Raw-file reading and clock measurements for the Namtick benches."""

from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A measurement that cannot be made honestly."""


class RawFileError(MeasureError):
    """A raw file that is truncated, garbled or lacks a vector."""


# Raw files

HEADER_KEYS = ("title", "date", "command", "plotname", "flags", "no. variables",
               "no. points", "dimensions", "option")


@dataclass
class RawPlot:
    title: str
    plotname: str
    flags: tuple[str, ...]
    names: list[str]
    kinds: list[str]
    data: np.ndarray
    header: dict[str, str] = field(default_factory=dict)

    @property
    def is_complex(self) -> bool:
        return "complex" in self.flags

    @property
    def points(self) -> int:
        return self.data.shape[1]

    def index(self, name: str) -> int:
        wanted = name.strip().lower()
        lowered = [n.lower() for n in self.names]
        candidates = [wanted]
        match = re.fullmatch(r"v\((.+)\)", wanted)
        candidates.append(match.group(1) if match else f"v({wanted})")
        for candidate in candidates:
            if candidate in lowered:
                return lowered.index(candidate)
        raise RawFileError(f"no vector {name!r} in plot {self.plotname!r} "
                           f"(has {', '.join(self.names)})")

    def __getitem__(self, name: str) -> np.ndarray:
        return self.data[self.index(name)]

    def __contains__(self, name: str) -> bool:
        try:
            self.index(name)
        except RawFileError:
            return False
        return True

    @property
    def scale(self) -> np.ndarray:
        return self.data[0]


def _read_line(blob: bytes, pos: int, at_end: bool = False) -> tuple[str, int]:
    end = blob.find(b"\n", pos)
    if end < 0:
        if not at_end:
            raise RawFileError("raw file ends inside its header")
        end = len(blob)
    try:
        text = blob[pos:end].decode("ascii")
    except UnicodeDecodeError as error:
        raise RawFileError(f"raw file header is not text near byte {pos}") from error
    return text.rstrip("\r"), end + 1


def _parse_header(blob: bytes, pos: int, source: str):
    header: dict[str, str] = {}
    while True:
        line, pos = _read_line(blob, pos)
        if not line.strip():
            continue
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            break
        if key not in HEADER_KEYS:
            raise RawFileError(f"{source}: unexpected header line {line!r}")
        header[key] = value.strip()

    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except (KeyError, ValueError) as error:
        raise RawFileError(f"{source}: header lacks a valid variable or point count") from error
    if count < 1 or points < 0:
        raise RawFileError(f"{source}: {count} variables and {points} points")

    names, kinds = [], []
    for number in range(count):
        line, pos = _read_line(blob, pos)
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(number):
            raise RawFileError(f"{source}: bad variable line {line!r}")
        names.append(fields[1])
        kinds.append(fields[2])

    line, pos = _read_line(blob, pos)
    kind = line.strip().lower()
    if kind not in ("values:", "binary:"):
        raise RawFileError(f"{source}: expected Values: or Binary:, found {line!r}")
    return header, names, kinds, kind == "binary:", pos


def _parse_number(text: str, complex_values: bool, source: str):
    try:
        if complex_values:
            real, _, imag = text.partition(",")
            if not imag:
                raise ValueError(text)
            return complex(float(real), float(imag))
        return float(text)
    except ValueError as error:
        raise RawFileError(f"{source}: cannot read value {text!r}") from error


def _ascii_values(blob: bytes, pos: int, count: int, points: int,
                  complex_values: bool, source: str):
    dtype = complex if complex_values else float
    data = np.empty((count, points), dtype=dtype)
    for point in range(points):
        for variable in range(count):
            line = ""
            while not line.strip():
                if pos >= len(blob):
                    raise RawFileError(f"{source}: truncated at point {point} of {points}")
                line, pos = _read_line(blob, pos, at_end=True)
            fields = line.split()
            if variable == 0:
                if len(fields) != 2 or fields[0] != str(point):
                    raise RawFileError(f"{source}: expected point {point}, found {line!r}")
                text = fields[1]
            else:
                if len(fields) != 1:
                    raise RawFileError(f"{source}: bad value line {line!r}")
                text = fields[0]
            data[variable, point] = _parse_number(text, complex_values, source)
    return data, pos


def _binary_values(blob: bytes, pos: int, count: int, points: int,
                   complex_values: bool, source: str):
    width = 2 if complex_values else 1
    size = count * points * width * 8
    if len(blob) - pos < size:
        raise RawFileError(f"{source}: truncated, {len(blob) - pos} of {size} data bytes")
    flat = np.frombuffer(blob, dtype="<f8", count=count * points * width, offset=pos)
    if complex_values:
        flat = flat[0::2] + 1j * flat[1::2]
    return flat.reshape(points, count).T.copy(), pos + size


def read_raw_plots(path: str | Path) -> list[RawPlot]:
    """Every plot of an ngspice raw file, binary or ASCII, real or complex."""
    source = str(path)
    try:
        blob = Path(path).read_bytes()
    except OSError as error:
        raise RawFileError(f"cannot read {source}: {error}") from error

    plots = []
    pos = 0
    while pos < len(blob):
        if not blob[pos:].strip():
            break
        header, names, kinds, binary, pos = _parse_header(blob, pos, source)
        flags = tuple(header.get("flags", "real").lower().split())
        complex_values = "complex" in flags
        points = int(header["no. points"])
        reader = _binary_values if binary else _ascii_values
        data, pos = reader(blob, pos, len(names), points, complex_values, source)
        plot = RawPlot(title=header.get("title", ""), plotname=header.get("plotname", ""),
                       flags=flags, names=names, kinds=kinds, data=data, header=header)
        _check_plot(plot, source)
        plots.append(plot)

    if not plots:
        raise RawFileError(f"{source}: no plot")
    return plots


def _check_plot(plot: RawPlot, source: str) -> None:
    if not np.all(np.isfinite(plot.data)):
        raise RawFileError(f"{source}: plot {plot.plotname!r} holds values that are not finite")
    scale = plot.scale.real
    if plot.kinds[0] in ("time", "frequency") and plot.points > 1 and np.any(np.diff(scale) < 0):
        raise RawFileError(f"{source}: the {plot.names[0]} scale of {plot.plotname!r} runs backwards")


def read_raw(path: str | Path, plot: int = 0) -> RawPlot:
    plots = read_raw_plots(path)
    try:
        return plots[plot]
    except IndexError as error:
        raise RawFileError(f"{path}: no plot {plot}, only {len(plots)}") from error


# Edges and frequencies

def _real_arrays(time, wave):
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.shape != wave.shape or time.ndim != 1:
        raise MeasureError("time and wave must be one-dimensional and of equal length")
    return time, wave


def crossings(time, wave, threshold: float, edge: str = "rising") -> np.ndarray:
    """Times at which the wave crosses the threshold, interpolated linearly."""
    time, wave = _real_arrays(time, wave)
    before, after = wave[:-1], wave[1:]
    if edge == "rising":
        hits = (before < threshold) & (after >= threshold)
    elif edge == "falling":
        hits = (before > threshold) & (after <= threshold)
    elif edge == "both":
        hits = ((before < threshold) & (after >= threshold)) | (
            (before > threshold) & (after <= threshold))
    else:
        raise MeasureError(f"unknown edge {edge!r}")
    index = np.nonzero(hits)[0]
    share = (threshold - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + share * (time[index + 1] - time[index])


def _edges(time, wave, threshold, edge, needed, what):
    found = crossings(time, wave, threshold, edge)
    if len(found) < needed:
        raise MeasureError(f"{what}: {len(found)} {edge} edges, at least {needed} needed")
    return found


def period_frequencies(time, wave, threshold: float, edge: str = "rising"):
    """Start time and frequency of every single period."""
    found = _edges(time, wave, threshold, edge, 2, "period frequencies")
    return found[:-1], 1.0 / np.diff(found)


def cycle_marks(edges, divide: int = 16) -> np.ndarray:
    """The edges that start and end every whole group of divide periods, from the first edge."""
    groups = (len(edges) - 1) // divide
    return edges[: groups * divide + 1 : divide]


def cycle_frequencies(time, wave, threshold: float, divide: int = 16, edge: str = "rising"):
    """Start time and mean frequency of every whole group of divide periods."""
    if divide < 1:
        raise MeasureError("divide must be at least 1")
    marks = cycle_marks(_edges(time, wave, threshold, edge, divide + 1, "divider cycles"), divide)
    return marks[:-1], divide / np.diff(marks)


def mean_frequency(time, wave, threshold: float, start: float, stop: float,
                   divide: int = 16, edge: str = "rising") -> float:
    """Mean frequency over the whole divider cycles inside start to stop."""
    if stop <= start:
        raise MeasureError(f"empty window {start} to {stop}")
    found = crossings(time, wave, threshold, edge)
    found = found[(found >= start) & (found <= stop)]
    groups = (len(found) - 1) // divide if len(found) else 0
    if groups < 1:
        raise MeasureError(f"mean frequency: {len(found)} {edge} edges between {start} and {stop}, "
                           f"not one whole cycle of {divide}")
    periods = groups * divide
    return periods / (found[periods] - found[0])


def edge_delay(time, reference, other, threshold: float, edge: str = "rising") -> float:
    """Mean delay from each reference edge to the next edge of the other wave."""
    first = _edges(time, reference, threshold, edge, 1, "edge delay reference")
    second = _edges(time, other, threshold, edge, 1, "edge delay")
    following = np.searchsorted(second, first, side="left")
    usable = following < len(second)
    if not np.any(usable):
        raise MeasureError("edge delay: no edge follows a reference edge")
    return float(np.mean(second[following[usable]] - first[usable]))


def window_mean(time, wave, start: float, stop: float) -> float:
    """Time average of the linearly interpolated wave from start to stop."""
    time, wave = _real_arrays(time, wave)
    if not stop > start:
        raise MeasureError(f"empty window {start} to {stop}")
    if len(time) < 2 or start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start} to {stop} lies outside the data "
                           f"({time[0] if len(time) else 'none'} to {time[-1] if len(time) else 'none'})")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    values = np.concatenate([[np.interp(start, time, wave)], wave[inside],
                             [np.interp(stop, time, wave)]])
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points))
    return float(area / (stop - start))


def ripple_pct(freqs) -> float:
    """Peak-to-peak spread of single-period frequencies against their mean."""
    freqs = _finite("ripple", freqs, 2)
    return 100.0 * (freqs.max() - freqs.min()) / freqs.mean()


# Figures for the benches

def _finite(what, values, needed=1):
    values = np.asarray(values, dtype=float)
    if values.size < needed:
        raise MeasureError(f"{what}: {values.size} values, at least {needed} needed")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{what}: values that are not finite")
    return values


def settle_time(times, freqs, final: float, tolerance: float) -> float:
    """Start of the first cycle after which every cycle stays within tolerance
    (a fraction) of final."""
    times = _finite("settle time", times)
    freqs = _finite("settle time", freqs)
    if times.shape != freqs.shape:
        raise MeasureError("settle time: times and frequencies differ in length")
    if tolerance <= 0 or final == 0:
        raise MeasureError("settle time needs a positive tolerance and a final value")
    outside = np.nonzero(np.abs(freqs - final) > tolerance * abs(final))[0]
    if len(outside) == 0:
        return float(times[0])
    last = outside[-1]
    if last == len(freqs) - 1:
        raise MeasureError(f"never settles: the last cycle at {times[last]:.4g} lies "
                           f"{100 * (freqs[last] / final - 1):.3g}% from the final value")
    return float(times[last + 1])


def sliding_frequencies(edges, divide: int = 16):
    """Start time and mean frequency of every run of divide periods, one at each edge."""
    edges = _finite("sliding frequencies", edges, divide + 1)
    if divide < 1 or np.any(np.diff(edges) <= 0):
        raise MeasureError("sliding frequencies need a positive divide and rising edge times")
    return edges[:-divide], divide / (edges[divide:] - edges[:-divide])


def _step_windows(starts, freqs, reference: float, begin: float, end: float, divide: int,
                  least: int):
    starts = _finite("step response", starts)
    freqs = _finite("step response", freqs)
    if starts.shape != freqs.shape:
        raise MeasureError("step response: times and frequencies differ in length")
    if reference <= 0 or end <= begin:
        raise MeasureError("step response needs a positive reference and a window that ends "
                           "after it begins")
    inside = (starts >= begin) & (starts + divide / freqs <= end)
    if np.count_nonzero(inside) < least * divide:
        raise MeasureError(f"step response: {np.count_nonzero(inside)} windows between "
                           f"{begin:.4g} and {end:.4g}, {least * divide} needed")
    return starts[inside], freqs[inside]


def step_deviation(starts, freqs, reference: float, begin: float, end: float,
                   divide: int = 16, least: int = 1) -> float:
    """Largest deviation from reference, in percent with its sign, of the windows that start
    at or after begin and end by end. A dip of 7% after a rise of 5% gives -7."""
    _, values = _step_windows(starts, freqs, reference, begin, end, divide, least)
    deviation = 100.0 * (values / reference - 1)
    return float(deviation[np.argmax(np.abs(deviation))])


def step_response(starts, freqs, reference: float, begin: float, end: float,
                  tolerance: float, divide: int = 16, least: int = 4) -> tuple[float, float]:
    """Largest deviation from reference, in percent with its sign, and the time from begin
    until the frequency stays within tolerance (a fraction) of reference.

    Only the windows that start at or after begin and end by end are counted, and there must
    be at least least whole divider cycles of them.
    """
    if tolerance <= 0:
        raise MeasureError("step response needs a positive tolerance")
    times, values = _step_windows(starts, freqs, reference, begin, end, divide, least)
    worst = step_deviation(starts, freqs, reference, begin, end, divide, least)
    settled = settle_time(times, values, reference, tolerance)
    return worst, settled - begin


def falling_count(time, wave, supply, share: float = 0.5, after: float | None = None) -> int:
    """Falls of a logic wave through share of its own moving supply, after a time if given."""
    time, wave = _real_arrays(time, wave)
    _, supply = _real_arrays(time, supply)
    falls = crossings(time, wave - share * supply, 0.0, "falling")
    if after is not None:
        falls = falls[falls >= after]
    return int(len(falls))


def overshoot_pct(freqs, final: float) -> float:
    """Highest frequency above final, in percent, and zero when none is above."""
    freqs = _finite("overshoot", freqs)
    if final <= 0:
        raise MeasureError("overshoot needs a positive final frequency")
    return max(0.0, 100.0 * (freqs.max() - final) / final)


def worst_slope(points, reference: float) -> float:
    """Largest |df/dV| between adjacent supply points, in percent of the
    reference frequency per volt."""
    pairs = sorted((float(v), float(f)) for v, f in points)
    if len(pairs) < 2:
        raise MeasureError("worst slope needs at least two points")
    if reference <= 0:
        raise MeasureError("worst slope needs a positive reference frequency")
    _finite("worst slope", [value for pair in pairs for value in pair])
    worst = 0.0
    for (v1, f1), (v2, f2) in zip(pairs, pairs[1:]):
        if v2 == v1:
            raise MeasureError(f"two points at {v1} V")
        worst = max(worst, abs(f2 - f1) / (v2 - v1))
    return 100.0 * worst / reference


def max_step_pct(codes_and_freqs) -> float:
    """Largest change of frequency between adjacent codes, in percent of the
    frequency at the lower code of each pair."""
    table = {}
    for code, freq in codes_and_freqs:
        code = int(code)
        if code in table:
            raise MeasureError(f"code {code} given twice")
        table[code] = float(freq)
    _finite("tuning step", list(table.values()))
    steps = [abs(table[code + 1] - table[code]) / table[code]
             for code in sorted(table) if code + 1 in table]
    if not steps:
        raise MeasureError("tuning step needs at least one pair of adjacent codes")
    if any(table[code] <= 0 for code in table):
        raise MeasureError("tuning step needs positive frequencies")
    return 100.0 * max(steps)


def span_pct(freqs) -> float:
    """100*(f_max - f_min)/(f_max + f_min)."""
    freqs = _finite("span", freqs, 2)
    return 100.0 * (freqs.max() - freqs.min()) / (freqs.max() + freqs.min())


def worst_of(values, bound: str = "max") -> float:
    """The value nearest its limit: the largest under a max, the smallest under a min."""
    values = _finite("worst of", list(values))
    if bound == "max":
        return float(values.max())
    if bound == "min":
        return float(values.min())
    raise MeasureError(f"unknown bound {bound!r}")


def relative_error_pct(measured: float, target: float) -> float:
    if target == 0 or not math.isfinite(measured):
        raise MeasureError("relative error needs a finite measurement and a nonzero target")
    return 100.0 * abs(measured - target) / abs(target)


def window_mean(time, wave, start: float, stop: float) -> float:
    """Time average of a wave from start to stop, by the trapezoid rule with the
    ends interpolated."""
    time, wave = _real_arrays(time, wave)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"window {start} to {stop} lies outside {time[0]} to {time[-1]}")
    inside = (time > start) & (time < stop)
    points_t = np.concatenate(([start], time[inside], [stop]))
    points_v = np.concatenate(([np.interp(start, time, wave)], wave[inside],
                               [np.interp(stop, time, wave)]))
    return float(np.trapezoid(points_v, points_t) / (stop - start))
