#!/usr/bin/env python3
"""Start-up and ready times of the bias bench, from bias.raw."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from namtick.measure import MeasureError, read_raw, window_mean  # noqa: E402

RAMP_START = 1e-6
RAMPS = {"f": 10e-6, "s": 1e-3}
BAND = 0.1
# Below this the core sits in its zero-current state and has no final value to settle to.
DEAD_CURRENT = 10e-9


def settle_time(time, current, final):
    """Time after which the current stays within BAND of final."""
    outside = np.abs(current - final) > BAND * final
    if not outside.any():
        return float(time[0])
    last = int(np.flatnonzero(outside)[-1])
    if last == len(time) - 1:
        raise MeasureError("the bias current is outside its band at the end of the run")
    level = final * (1 - BAND) if current[last] < final else final * (1 + BAND)
    t0, t1 = time[last], time[last + 1]
    i0, i1 = current[last], current[last + 1]
    return float(t0 + (level - i0) * (t1 - t0) / (i1 - i0))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    plot = read_raw(folder / "bias.raw")
    time = plot.scale.real
    stop = float(time[-1])

    start_us, ready_us, margin_us = [], [], []
    for copy, ramp in RAMPS.items():
        end = RAMP_START + ramp
        supply = plot[f"v(vdd{copy})"].real
        current = plot[f"i(vsense{copy})"].real
        ready = plot[f"v(ready{copy})"].real
        final_supply = float(supply[-1])
        final = window_mean(time, current, stop - 10e-6, stop)

        if final < DEAD_CURRENT:
            # No start within the run, so the whole run after the ramp is a lower bound.
            print(f"copy {copy}: bias current {final:.3g} A at the end, never started",
                  file=sys.stderr)
            start_us.append((stop - end) * 1e6)
            ready_us.append((stop - end) * 1e6)
            continue

        settled = settle_time(time, current, final)
        start_us.append(max(settled - end, 0.0) * 1e6)

        high = ready > 0.5 * final_supply
        if not high[-1]:
            print(f"copy {copy}: ready is low at the end of the run", file=sys.stderr)
            ready_us.append((stop - end) * 1e6)
            continue
        rise = int(np.flatnonzero(~high)[-1])
        t_rise = float(np.interp(0.5 * final_supply, ready[rise:rise + 2], time[rise:rise + 2]))
        ready_us.append((t_rise - end) * 1e6)

        # first assertion at any supply above 0.6 V, against the settled bias
        valid = supply > 0.6
        early = valid & (ready > 0.5 * supply)
        t_first = float(time[np.flatnonzero(early)[0]])
        margin_us.append((t_first - settled) * 1e6)

    print(f"start_us = {max(start_us):.6g}")
    print(f"ready_us = {max(ready_us):.6g}")
    if margin_us:
        print(f"ready_margin_us = {min(margin_us):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, OSError, ValueError, IndexError) as error:
        print(f"bias_post: {error}", file=sys.stderr)
        sys.exit(1)
