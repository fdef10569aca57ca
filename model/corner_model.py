"""The model at a corner and tap: block runs, lock points for the sag, and its search."""

from __future__ import annotations

import sys
from pathlib import Path

from namtick.spice import Corner

import params
import search
from lockpoint import Sweep

# V_F's sag is fitted at both ends of the array
SAG_CODES = (0, 127)
# the unfitted charge balance lies within 1.5% of the lock points at the sign-off corners
GUESS_ERROR = 0.03


def corner_params(corner: Corner, tap: int, folder: Path) -> Path:
    """Model parameters from the blocks at the corner, with the sag fitted to two lock points."""
    values = params.block_params(corner, tap, folder / "blocks")
    sweep = Sweep(corner, tap)
    locks = {}
    for code in SAG_CODES:
        guess = params.lock_frequency(values, corner.vdd, code)
        locks[code] = sweep.lock(code, guess, corner.vdd, corner.temp, f"model_lock{code}",
                                 GUESS_ERROR)
    values = params.fit_sag(values, corner.vdd, locks)
    print(f"model: sag {values['sag0']:.5f} at code 0, {values['sag_slope']:.5f} per C_R(0), "
          f"from lock points {', '.join(f'{locks[c] / 1e6:.5f}' for c in SAG_CODES)} MHz",
          file=sys.stderr)
    return params.write(values, folder / "model.params")


def model_search(folder: Path, parameter_file: Path, vdd: float, timing: dict, **options) -> dict:
    program = search.build(folder, timing)
    name = "search" if "code" not in options else f"held{options['code']}"
    return search.run(program, parameter_file, folder / f"{name}.log", vdda=vdd, **options)
