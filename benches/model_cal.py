#!/usr/bin/env python3
"""Calibration of one mismatch sample on the model, searched and measured at the same condition."""

import sys

from namtick.spice import Corner, SimulationError
from namtick import measure

import blocks
import params
from corner_model import model_search
from search import PRODUCT_TIMING
from trim import best_tap

TARGET = 16e6
LIMIT_PCT = 0.6
# the frozen frequency is measured over one product window after lock
MEASURE_NS = 64000


def main() -> int:
    corner = Corner()
    # The trim pins hold the slow corner's best tap, and the sample's own session gives R1, R2,
    # the string, the array and the OTA offset. No lock points are run here, so V_F's sag is
    # left out.
    values = params.block_params(corner, best_tap(corner, nominal=True), corner.folder / "blocks",
                                 vco_levels=blocks.SLOW_VCO_LEVELS)
    parameter_file = params.write(values, corner.folder / "model.params")
    result = model_search(corner.folder / "model", parameter_file, corner.vdd, PRODUCT_TIMING,
                          measure_ns=MEASURE_NS)
    error = 100 * (result["frequency_hz"] / TARGET - 1)
    print(f"tap = {values['tap']}")
    print(f"code = {int(result['code'])}")
    print(f"frequency_mhz = {result['frequency_hz'] / 1e6:.5f}")
    print(f"error_pct = {error:.4f}")
    print(f"lock = {int(result['lock'])}")
    print(f"within = {int(result['lock'] == 1 and abs(error) <= LIMIT_PCT)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, measure.MeasureError) as error:
        print(f"model_cal: {error}", file=sys.stderr)
        sys.exit(1)
