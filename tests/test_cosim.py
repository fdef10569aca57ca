"""namtick_cal in ngspice through d_cosim, against a behavioural VCO."""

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
VDDD = 1.8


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

    # START 32 us after ready at 6 us, then at least seven trials of 4 + 4 us
    assert rises[0] > 6e-6 + 32e-6 + 7 * 8e-6

    after = np.nonzero(time > rises[0] + 1e-6)[0]
    codes = {code_at(plot, index) for index in after}
    assert codes == {expected}

    # code gates are driven rail to rail once frozen
    for bit in range(7):
        level = plot[f"code{bit}"][after]
        assert np.all((level < 0.05) | (level > VDDD - 0.05))

    # lock follows the final choice by the run build's 4 us of settling
    codes = np.array([code_at(plot, index) for index in range(len(time))])
    changes = time[1:][codes[1:] != codes[:-1]]
    gap = rises[0] - changes[changes < rises[0]][-1]
    assert gap > 3.9e-6, f"lock rose {1e6 * gap:.2f} us after the last code change"
    if steps_back:
        assert gap < 4.1e-6, f"lock rose {1e6 * gap:.2f} us after the final choice"
