"""Electrical table of the datasheet from a small typed run."""

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

from datasheet_table import LINES, cells, render, table  # noqa: E402

CASE = ROOT / "tests" / "cases" / "datasheet_run"
RUN = "typed run"


def by_parameter(build: Path) -> dict[str, list[str]]:
    return {line[0]: line[1:] for line in table(build, RUN)}


def parameter(figure: str) -> str:
    return next(line.parameter for line in LINES if line.figure == figure)


def copy_case(tmp_path: Path) -> Path:
    build = tmp_path / "signoff"
    shutil.copytree(CASE, build)
    return build


def test_known_table():
    found = by_parameter(CASE)

    # Min, Typ, Max, Unit, Source, Run
    assert found[parameter("temperature_coefficient")] == [
        "50.12", "60.25", "80.5", "ppm/C", "schematic", RUN]
    assert found[parameter("integrator_phase_margin")][:3] == ["60.5", "70.5", "95.5"]
    assert found[parameter("converter_step")][:5] == ["0.675", "0.685", "0.69", "%", "extracted"]
    assert found[parameter("whole.code")][:3] == ["2", "54", "116"]
    assert found[parameter("whole.power_uw")][:3] == ["55.5", "86.5", "122.2"]

    # mismatch samples: Typ is the mean of the tt samples
    assert found[parameter("supply_sensitivity_mismatch")][:3] == ["0.2", "0.5", "0.9"]

    # yield: the mean of the samples at each temperature, 3 of 4 at -40 C and 2 of 2 at 85 C
    assert found[parameter("calibration")][:3] == ["0.75", "–", "1"]
    assert found[parameter("calibration")][4] == "model"


def test_missing_figures_are_not_measured():
    found = by_parameter(CASE)
    for figure in ("function", "model_agreement", "flow.power_uw", "startup.step50_up_pct"):
        assert found[parameter(figure)][:3] == ["–", "not measured", "–"]
    for line in found.values():
        assert "0" not in line[:3]


def test_corner_without_its_figure_is_named(tmp_path):
    build = copy_case(tmp_path)
    log = build / "namtick" / "spec" / "whole" / "ss_cold" / "command.log"
    log.write_text(log.read_text().replace("code = 2\n", ""))
    table_file = build / "namtick" / "spec" / "values.csv"
    kept = [line for line in table_file.read_text().splitlines()
            if not line.startswith("temperature_coefficient,ff_hot")]
    table_file.write_text("\n".join(kept) + "\n")
    found = by_parameter(build)
    assert found[parameter("whole.code") + " (not measured at ss_cold)"][:3] == ["54", "54", "116"]
    assert found[parameter("temperature_coefficient") + " (not measured at ff_hot)"][:3] == [
        "60.25", "60.25", "80.5"]
    assert parameter("whole.power_uw") in found


@pytest.mark.parametrize("values, expected", [
    ([("ss_cold", 3.0), ("tt", 2.0), ("ff_hot", 1.0)], ["1", "2", "3"]),
    ([("ss_cold", 1.0), ("tt", 2.0), ("ff_hot", 3.0)], ["1", "2", "3"]),
    ([("ff_hot", 1.0), ("tt", 2.0), ("ss_cold", 3.0)], ["1", "2", "3"]),
    ([("tt", 4.0)], ["–", "4", "–"]),
    ([("ss_cold", -1.5), ("ff_hot", -0.5)], ["-1.5", "–", "-0.5"]),
])
def test_min_typ_max_in_both_orders(values, expected):
    assert cells(values) == expected


def test_line_order_of_values_does_not_matter(tmp_path):
    build = copy_case(tmp_path)
    table_file = build / "namtick" / "spec" / "values.csv"
    header, *lines = table_file.read_text().splitlines()
    table_file.write_text("\n".join([header, *reversed(lines)]) + "\n")
    assert by_parameter(build) == by_parameter(CASE)


@pytest.mark.parametrize("garbled", [
    "tuning_span,tt,30.2x,%,schematic",
    "tuning_span,tt",
    "tuning_span,tt,30.2,%,schematic,extra",
    ",tt,30.2,%,schematic",
    "tuning_span,tt,nan,%,schematic",
])
def test_garbled_values_line_fails(tmp_path, garbled):
    build = copy_case(tmp_path)
    with (build / "namtick" / "spec" / "values.csv").open("a") as handle:
        handle.write(garbled + "\n")
    with pytest.raises(SystemExit):
        table(build, RUN)


def test_garbled_bench_figure_fails(tmp_path):
    build = copy_case(tmp_path)
    log = build / "namtick" / "spec" / "whole" / "tt" / "command.log"
    log.write_text(log.read_text().replace("code = 54", "code = 5.4.0"))
    with pytest.raises(SystemExit):
        table(build, RUN)


def test_missing_values_file_fails(tmp_path):
    build = copy_case(tmp_path)
    (build / "namtick_converter" / "spec" / "values.csv").unlink()
    with pytest.raises(SystemExit):
        table(build, RUN)


def test_render_is_a_list_table():
    text = render(table(CASE, RUN))
    lines = text.splitlines()
    assert lines[:3] == [".. list-table::", "   :header-rows: 1", ""]
    # a header and every line, each of seven cells
    assert sum(line.startswith("   * - ") for line in lines) == len(LINES) + 1
    assert sum(line.startswith("     -") for line in lines) == 6 * (len(LINES) + 1)
