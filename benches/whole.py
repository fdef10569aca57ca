#!/usr/bin/env python3
"""Whole circuit with the search logic, at the tap that the corner's temperature trim picks."""

import re
import sys

from namtick.spice import ROOT, Corner, finish, start
from trim import best_tap, trim_params

import whole_post
from corner_model import corner_params, model_search
from search import RUN_TIMING

DECK = ROOT / "benches" / "whole.sp"

# tighter than the deck's own set, to show that the search ends on the same code; the tight run
# also keeps ngspice's trtol of 1 for decks with XSPICE devices
TIGHT_OPTIONS = ".options reltol=3e-5 method=trap"
TIGHT_STEP = "0.25n"

# lock's level that ends the run, above the bridge's undefined half of vddd
LOCK_SHARE = 0.75


def main() -> int:
    corner = Corner()
    tap = best_tap(corner)
    text = DECK.read_text().replace("$ROOT", str(ROOT))
    text = text.replace("$LOCK_LEVEL", f"{LOCK_SHARE * corner.vddd:.4f}")
    if "--tight" in sys.argv[1:]:
        text, options = re.subn(r"^\.options .*$", TIGHT_OPTIONS, text, flags=re.MULTILINE)
        text, steps = re.subn(r"^(tran \S+ \S+ \S+) \S+$", rf"\1 {TIGHT_STEP}", text,
                              flags=re.MULTILINE)
        text, overrides = re.subn(r"^set xtrtol=\S+\n", "", text, flags=re.MULTILINE)
        if options != 1 or steps != 1 or overrides != 1:
            raise SystemExit("whole.sp: expected one .options line, one tran line and one xtrtol")
    lines = text.splitlines()
    # the title, the core include and the end line come from the corner's deck
    body = [line for line in lines[1:] if not line.startswith(".include") and line != ".end"]
    body.append(trim_params(tap))

    # The model's block runs and its search go beside the transistor run, in their own
    # folder, so that they add nothing to the longest path of the sign-off.
    transistors = start(corner.deck(lines[0], "\n".join(body)), "whole", corner.folder)
    model_folder = corner.folder / "model"
    try:
        parameter_file = corner_params(corner, tap, model_folder)
        model = model_search(model_folder, parameter_file, corner.vdd, RUN_TIMING)
    except BaseException:
        transistors.process.kill()
        raise
    log = finish(transistors)
    cpu = re.findall(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", log.read_text(),
                     flags=re.MULTILINE)
    if not cpu:
        raise SystemExit(f"{log}: no analysis time")
    print(f"whole: analysis CPU time {float(cpu[-1]) / 60:.1f} minutes", file=sys.stderr)
    frozen = whole_post.figures(corner.folder / "whole.raw")

    held = model_search(model_folder, parameter_file, corner.vdd, RUN_TIMING, code=frozen["code"])
    error = 100 * (held["frequency_hz"] / frozen["frequency"] - 1)
    if not model["lock"]:
        raise SystemExit("the model's search did not lock")
    print(f"model_code = {int(model['code'])}")
    print(f"model_frequency_mhz = {held['frequency_hz'] / 1e6:.5f}")
    print(f"code_error_steps = {abs(int(model['code']) - frozen['code'])}")
    print(f"model_error_signed_pct = {error:.4f}")
    print(f"model_error_pct = {abs(error):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
