#!/usr/bin/env python3
"""Figures of the VCO and clock generator benches from their raw files."""

import os
import sys

import numpy as np


def read_raw(path):
    with open(path, "rb") as handle:
        data = handle.read()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise ValueError(f"{path}: not a binary raw file")
    header = data[:marker].decode("latin-1").splitlines()
    count = points = None
    names = []
    in_variables = False
    for line in header:
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            in_variables = True
        elif in_variables and line.strip():
            names.append(line.split()[1].lower())
    if count is None or points is None or len(names) != count:
        raise ValueError(f"{path}: unreadable header")
    values = np.frombuffer(data[marker + 8:], dtype="<f8")
    if values.size < count * points:
        raise ValueError(f"{path}: {values.size} values, expected {count * points}")
    values = values[: count * points].reshape(points, count)
    return {name: values[:, index] for index, name in enumerate(names)}


def crossings(time, wave, level, rising=True):
    above = wave > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def average(time, wave, start, stop):
    grid = np.linspace(start, stop, 4001)
    return float(np.trapezoid(np.interp(grid, time, wave), grid) / (stop - start))


def emit(name, value):
    if not np.isfinite(value):
        raise ValueError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def vco(run_dir):
    raw = read_raw(os.path.join(run_dir, "vco.raw"))
    time = raw["time"]
    vdd = float(raw["v(vdda)"][-1])
    current = -raw["i(vvco)"]
    edges = crossings(time, raw["v(clk_out)"], vdd / 2)

    # levels are the plateaus of the staircase source, less a settling time
    steps = np.nonzero(np.abs(np.diff(raw["v(vcs)"])) > 1e-3)[0]
    bounds = [0.0]
    for index in steps:
        if time[index] - bounds[-1] > 50e-9:
            bounds.append(time[index])
    bounds.append(time[-1])
    rows = []
    for start, stop in zip(bounds[:-1], bounds[1:]):
        inside = edges[(edges >= start + 0.25e-6) & (edges <= stop)]
        if inside.size < 3:
            raise ValueError(f"fewer than two cycles in {start * 1e6:.2f} to {stop * 1e6:.2f} us")
        first, last = inside[0], inside[-1]
        frequency = (inside.size - 1) / (last - first)
        rows.append((average(time, raw["v(vc)"], first, last), frequency / 1e6,
                     average(time, current, first, last) * 1e6))
    rows = np.array(rows)

    with open(os.path.join(run_dir, "curve.csv"), "w") as handle:
        handle.write("vc_v,f_mhz,current_ua\n")
        for vc_value, f_mhz, i_ua in rows:
            handle.write(f"{vc_value:.4f},{f_mhz:.4f},{i_ua:.3f}\n")

    slopes = np.diff(rows[:, 1]) / np.diff(rows[:, 0])
    emit("f_vc_low_mhz", rows[0, 1])
    emit("f_vc_mid_mhz", rows[len(rows) // 2, 1])
    emit("f_vc_high_mhz", rows[-1, 1])
    # at the floor the frequency is flat, so allow 0.1% of numerical wobble upward
    emit("monotonic", float(np.all(np.diff(rows[:, 1]) < 1e-3 * rows[1:, 1])))

    # 16 MHz point, interpolated between the levels that bracket it
    above = np.nonzero(rows[:, 1] >= 16.0)[0]
    if above.size == 0 or above[-1] == len(rows) - 1:
        raise ValueError("16 MHz is outside the tuning range")
    k = above[-1]
    share = (rows[k, 1] - 16.0) / (rows[k, 1] - rows[k + 1, 1])
    emit("vc_16mhz_v", rows[k, 0] + share * (rows[k + 1, 0] - rows[k, 0]))
    emit("kvco_mhz_per_v", -slopes[k])
    emit("current_ua", rows[k, 2] + share * (rows[k + 1, 2] - rows[k, 2]))


def switch_on(grid, time, gate, gate_bar, vdd):
    """A transmission gate conducts while its nfet gate is above 10% or its pfet gate below 90%."""
    return (np.interp(grid, time, gate) > 0.1 * vdd) | (np.interp(grid, time, gate_bar) < 0.9 * vdd)


def gaps(grid, first_on, second_on):
    """Times from each end of the first switch's conduction to the next start of the second's."""
    ends = grid[1:][first_on[:-1] & ~first_on[1:]]
    starts = grid[1:][~second_on[:-1] & second_on[1:]]
    result = []
    for end in ends:
        later = starts[starts > end]
        if later.size:
            result.append(later[0] - end)
    return np.array(result)


def clockgen(run_dir):
    raw = read_raw(os.path.join(run_dir, "clockgen.raw"))
    time = raw["time"]
    vdd = float(raw["v(vddcg)"][-1])
    switch_time = time[np.nonzero(np.abs(np.diff(raw["v(vcs)"])) > 1e-3)[0][0]]
    clk_edges = crossings(time, raw["v(clk)"], vdd / 2)

    # both plateaus, each after the counter and the hold node have settled
    plateaus = [(0.5e-6, switch_time), (switch_time + 0.4e-6, time[-1])]
    smallest_gap = np.inf
    widths = []
    for start, stop in plateaus:
        grid = np.arange(start, stop, 10e-12)
        on1 = switch_on(grid, time, raw["v(phi1)"], raw["v(phi1b)"], vdd)
        on2 = switch_on(grid, time, raw["v(phi2)"], raw["v(phi2b)"], vdd)
        if np.any(on1 & on2):
            smallest_gap = min(smallest_gap, 0.0)
        found = np.concatenate([gaps(grid, on1, on2), gaps(grid, on2, on1)])
        if found.size < 2:
            raise ValueError(f"no phase edges in {start * 1e6:.2f} to {stop * 1e6:.2f} us")
        smallest_gap = min(smallest_gap, float(found.min()))

        rises = crossings(time, raw["v(phi1)"], vdd / 2, rising=True)
        falls = crossings(time, raw["v(phi1)"], vdd / 2, rising=False)
        rises = rises[(rises > start) & (rises < stop)]
        for rise in rises:
            fall = falls[falls > rise]
            if fall.size == 0 or fall[0] > stop:
                continue
            cycle = clk_edges[(clk_edges > rise) & (clk_edges < fall[0])]
            if cycle.size < 3:
                raise ValueError(f"phi1 pulse at {rise * 1e6:.3f} us spans {cycle.size} clk edges")
            period = (cycle[-1] - cycle[0]) / (cycle.size - 1)
            widths.append((fall[0] - rise) / period)
        if len(rises) < 2:
            raise ValueError(f"fewer than two divider cycles in {start * 1e6:.2f} to {stop * 1e6:.2f} us")
        ratio = np.sum((clk_edges > rises[0]) & (clk_edges <= rises[-1])) / (len(rises) - 1)
        if abs(ratio - 16) > 1e-9:
            raise ValueError(f"clk edges per divider cycle is {ratio}, not 16")
    if not widths:
        raise ValueError("no whole phi1 pulse found")

    # current over whole divider cycles of the second plateau
    current = -raw["i(vcg)"]
    first, last = rises[0], rises[-1]
    emit("nonoverlap_ns", smallest_gap * 1e9)
    emit("phi1_cycles", widths[int(np.argmax(np.abs(np.array(widths) - 7)))])
    emit("f_mhz", (np.sum((clk_edges > first) & (clk_edges <= last))) / (last - first) / 1e6)
    emit("current_ua", average(time, current, first, last) * 1e6)


def main():
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    modes = {"vco": vco, "clockgen": clockgen}
    if len(sys.argv) != 2 or sys.argv[1] not in modes:
        sys.exit("usage: vco_clockgen_post.py vco|clockgen")
    try:
        modes[sys.argv[1]](run_dir)
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"vco_clockgen_post: {error}")


if __name__ == "__main__":
    main()
