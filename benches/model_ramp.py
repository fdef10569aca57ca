#!/usr/bin/env python3
"""The product's search on the model, on a 1 ms supply ramp and on a settled supply."""

import sys

from namtick.spice import Corner, SimulationError
from namtick import measure

import params
from corner_model import model_search
from search import PRODUCT_TIMING
from trim import best_tap

RAMP_NS = 1e6
SETTLED_RAMP_NS = 2000


def main() -> int:
    corner = Corner()
    values = params.block_params(corner, best_tap(corner), corner.folder / "blocks")
    parameter_file = params.write(values, corner.folder / "model.params")
    ramped = model_search(corner.folder / "ramp", parameter_file, corner.vdd, PRODUCT_TIMING,
                          ramp_ns=RAMP_NS)
    settled = model_search(corner.folder / "settled", parameter_file, corner.vdd, PRODUCT_TIMING,
                           ramp_ns=SETTLED_RAMP_NS)
    print(f"ramp_code = {int(ramped['code'])}")
    print(f"settled_code = {int(settled['code'])}")
    if not (ramped["lock"] and settled["lock"]):
        raise SimulationError("the model's search did not lock")
    print(f"ramp_lock_us = {ramped['lock_us']:.3f}")
    print(f"ramp_code_steps = {abs(int(ramped['code']) - int(settled['code']))}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, measure.MeasureError) as error:
        print(f"model_ramp: {error}", file=sys.stderr)
        sys.exit(1)
