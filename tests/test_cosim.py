"""namtick_cal in ngspice through d_cosim, against a behavioural VCO."""

import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from namtick.measure import crossings, read_raw

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "tests" / "cases" / "cosim_cal.sp"
IMAGE = ROOT / "build" / "cosim" / "namtick_cal_run.vvp"
MAKEFILE = ROOT / "mk" / "logic.mk"
VDDD = 1.8
# the count is read back two reference cycles after the window, with the VCO at 8 MHz or more
READBACK = 2
# reference edges at whole microseconds
REF_PERIOD = 1e-6


def run_params():
    line = re.search(r"^LOGIC_RUN_PARAMS := (.*)$", MAKEFILE.read_text(), flags=re.MULTILINE)
    assert line, "no LOGIC_RUN_PARAMS in mk/logic.mk"
    return {key: int(value) for key, value in (item.split("=") for item in line.group(1).split())}


def ready_seen():
    """Reference edge at which the search first sees ready, two edges after it is sampled."""
    found = re.search(r"^\.param t_ready=([0-9.]+)u$", DECK.read_text(), flags=re.MULTILINE)
    assert found, "no t_ready in the deck"
    return (math.floor(float(found.group(1))) + 3) * REF_PERIOD


@pytest.fixture(scope="module")
def image():
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    subprocess.run(["make", "-s", "-f", "mk/logic.mk", "cosim"], cwd=ROOT, check=True)
    assert IMAGE.is_file()
    return IMAGE


def run_deck(tmp_path, position):
    text = DECK.read_text()
    text, found = re.subn(r"^\.param position=\S+$", f".param position={position}", text,
                          flags=re.MULTILINE)
    assert found == 1
    text = text.replace("$ROOT", str(ROOT))
    deck = tmp_path / "cosim_cal.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True,
                            text=True, timeout=600)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert not re.search(r"^\s*(Error|Fatal)", log, flags=re.MULTILINE | re.IGNORECASE), log
    # ngspice exits 0 when vvp cannot open its image, so look for the message
    assert "Unable to open" not in log, log
    return read_raw(tmp_path / "cosim_cal.raw")


def code_at(plot, index):
    return sum(int(plot[f"code{bit}"][index] > VDDD / 2) << bit for bit in range(7))


# 16 MHz lies at position, and the nearer code is the expected one. 0.1 has
# every trial dropped and needs the extra window at code 0. At 40.2 the last
# trial, 41, is dropped and the final choice steps the code back to 40.
@pytest.mark.parametrize("position, expected, steps_back",
                         [(40.9, 41, False), (87.1, 87, False), (0.1, 0, False), (40.2, 40, True)])
def test_search_locks(tmp_path, image, position, expected, steps_back):
    plot = run_deck(tmp_path, position)
    time = plot["time"]

    rises = crossings(time, plot["lock"], VDDD / 2)
    assert len(rises) == 1, f"lock rose {len(rises)} times"
    assert len(crossings(time, plot["lock"], VDDD / 2, edge="falling")) == 0
    assert time[-1] - rises[0] > 5e-6

    after = np.nonzero(time > rises[0] + 1e-6)[0]
    codes = {code_at(plot, index) for index in after}
    assert codes == {expected}

    # code gates are driven rail to rail once frozen
    for bit in range(7):
        level = plot[f"code{bit}"][after]
        assert np.all((level < 0.05) | (level > VDDD - 0.05))

    # every trial takes SETTLE + WINDOW + READBACK reference cycles, and every decision but
    # the last moves the code to the next trial; code 0 adds one more window
    params = run_params()
    trial = (params["SETTLE"] + params["WINDOW"] + READBACK) * REF_PERIOD
    windows = 8 if expected == 0 else 7
    first = ready_seen() + params["START"] * REF_PERIOD
    decisions = first + trial * np.arange(1, windows + 1)
    codes = np.array([code_at(plot, index) for index in range(len(time))])
    changes = time[1:][codes[1:] != codes[:-1]]
    changes = changes[(changes > first) & (changes < rises[0])]
    assert len(changes) == windows - 1 + steps_back, 1e6 * changes
    assert np.all(np.abs(changes[:windows - 1] - decisions[:-1]) < 0.05e-6), 1e6 * changes

    # the final choice takes one cycle, then lock waits the run build's settling
    final = decisions[-1] + REF_PERIOD
    lock_expected = final + params["SETTLE"] * REF_PERIOD
    assert abs(rises[0] - lock_expected) < 0.05e-6, f"lock rose at {1e6 * rises[0]:.3f} us"
    if steps_back:
        assert abs(changes[-1] - final) < 0.05e-6, f"final choice at {1e6 * changes[-1]:.3f} us"
