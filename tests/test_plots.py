"""Reader of the model_cal bench's sample folders and its histogram."""

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

import plots  # noqa: E402

CASE = ROOT / "tests" / "cases" / "model_cal_run"


def copy_case(tmp_path: Path) -> Path:
    spec = tmp_path / "spec"
    shutil.copytree(CASE, spec)
    return spec


def test_known_samples():
    assert plots.calibration_samples(CASE) == {
        -40: [(1, 0.25, 1), (2, -0.71, 0), (10, 0.1, 1)],
        85: [(1, -0.3, 1), (2, 0.45, 1)],
    }


def test_histogram_is_drawn(tmp_path, monkeypatch):
    monkeypatch.setattr(plots, "OUT", tmp_path)
    plots.calibration(CASE, "typed run")
    assert (tmp_path / "calibration.png").stat().st_size > 0


def test_run_without_model_cal_is_skipped_aloud(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(plots, "OUT", tmp_path)
    assert plots.calibration_samples(tmp_path) is None
    plots.calibration(tmp_path, "typed run")
    assert "calibration.png not drawn" in capsys.readouterr().out
    assert not (tmp_path / "calibration.png").exists()


@pytest.mark.parametrize("old, new", [
    ("error_pct = -0.71", "error_pct = -0.7.1"),
    ("error_pct = -0.71\n", ""),
    ("within = 0", "within = 2"),
    ("within = 0\n", ""),
])
def test_garbled_sample_fails(tmp_path, old, new):
    spec = copy_case(tmp_path)
    log = spec / "model_cal" / "ss_cold_temp_-40_sample_2" / "command.log"
    text = log.read_text()
    assert old in text
    log.write_text(text.replace(old, new))
    with pytest.raises(SystemExit):
        plots.calibration_samples(spec)


def test_sample_without_log_fails(tmp_path):
    spec = copy_case(tmp_path)
    (spec / "model_cal" / "ss_cold_temp_85_sample_1" / "command.log").unlink()
    with pytest.raises(SystemExit):
        plots.calibration_samples(spec)


def test_empty_bench_folder_fails(tmp_path):
    (tmp_path / "model_cal").mkdir()
    with pytest.raises(SystemExit):
        plots.calibration_samples(tmp_path)
