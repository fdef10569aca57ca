#!/usr/bin/env python3
"""Print the electrical table of doc/datasheet.rst from one sign-off run.

    python3 doc/datasheet_table.py RUN/build/signoff --run "CI run of d7a5d0b"
"""

import argparse
import re
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from results_table import CONFIGS, CORNERS, number, read_figures, read_values, rows  # noqa: E402

TYPICAL = "tt"
SAMPLE = re.compile(r" sample \d+$")


@dataclass
class Line:
    parameter: str
    # a row of values.csv ("function"), or a figure of a bench's log ("whole.code")
    figure: str
    unit: str
    source: str
    # corners of a bench figure; a row of values.csv takes its own from signoff/
    corners: tuple[str, ...] = CORNERS


LINES = [
    Line("Calibrated frequency error (magnitude), 4 us settling and 4 us windows", "function", "%",
         "schematic"),
    Line("Frozen code, 4 us settling and 4 us windows", "whole.code", "", "schematic"),
    Line("Temperature coefficient, box over -40 to 85 C at 1.8 V", "temperature_coefficient",
         "ppm/C", "schematic"),
    Line("Supply sensitivity, 1.5 to 1.95 V", "supply_sensitivity", "%/V", "schematic"),
    Line("Supply sensitivity, 10 mismatch samples a corner", "supply_sensitivity_mismatch",
         "%/V", "schematic"),
    Line("Power from vdda, search frozen", "whole.power_uw", "uW", "schematic"),
    Line("Power of the logic at 16 MHz, search frozen", "flow.power_uw", "uW",
         "extracted (routed logic)", (TYPICAL,)),
    Line("Start-up settling to 0.5%, code 64, 10 us ramp", "startup_settle", "us", "schematic"),
    Line("Start-up overshoot, code 64, 10 us ramp", "startup_overshoot", "%", "schematic"),
    Line("Frequency change after vdda rises 50 mV in 100 ns", "startup.step50_up_pct", "%",
         "schematic", (TYPICAL,)),
    Line("Frequency change after vdda falls 50 mV in 100 ns", "startup.step50_down_pct", "%",
         "schematic", (TYPICAL,)),
    Line("Back within 0.6% after the 50 mV rise", "startup.step50_up_recover_us", "us",
         "schematic", (TYPICAL,)),
    Line("Back within 0.6% after the 50 mV fall", "startup.step50_down_recover_us", "us",
         "schematic", (TYPICAL,)),
    Line("Tuning span", "tuning_span", "%", "schematic"),
    Line("Tuning step, largest", "tuning_step", "%", "schematic"),
    Line("Tuning span, converter alone", "converter_span", "%", "extracted"),
    Line("Tuning step, converter alone", "converter_step", "%", "extracted"),
    Line("Range margin at the corner's tap", "range_margin", "%", "schematic"),
    Line("clk_out period ripple, peak to peak", "clk_out_period_ripple", "%", "schematic"),
    Line("Integrator phase margin", "integrator_phase_margin", "deg", "schematic"),
    Line("Calibration yield, 200 samples at ss_cold, -40 and 85 C", "calibration", "", "model"),
    Line("Model against transistors, locked frequency", "model_agreement", "%",
         "model, schematic"),
]


def spec_rows() -> dict[str, dict]:
    found = {}
    for files in CONFIGS.values():
        found.update({row["name"]: row for row in rows(files)})
    return found


def row_values(build: Path, name: str, row: dict) -> list[tuple[str, float]]:
    """(corner, value) of one row over every configuration's values.csv.

    Samples of a row judged by their mean are averaged at each place, so a yield shows as
    one share per corner and temperature.
    """
    groups: dict[str, list[float]] = {}
    for config in CONFIGS:
        for line in read_values(build / config / "spec" / "values.csv"):
            if line["row"] != name:
                continue
            where = line["where"]
            if row.get("statistic") == "mean":
                where = SAMPLE.sub("", where)
            groups.setdefault(where, []).append(line["value"])
    found = []
    for where, values in groups.items():
        if row.get("statistic") == "mean":
            values = [statistics.fmean(values)]
        found += [(where.split()[0], value) for value in values]
    return found


def bench_values(build: Path, figure: str) -> list[tuple[str, float]]:
    """(corner, value) of a bench's figure, from the log of each corner that ran."""
    bench, name = figure.split(".")
    found = []
    for corner in CORNERS:
        log = build / "namtick" / "spec" / bench / corner / "command.log"
        if log.is_file():
            figures = read_figures(log)
            if name in figures:
                found.append((corner, figures[name]))
    return found


def cells(values: list[tuple[str, float]]) -> list[str]:
    """Min, Typ and Max over the corners and samples."""
    if not values:
        return ["–", "not measured", "–"]
    typical = [value for corner, value in values if corner == TYPICAL]
    shown = number(statistics.fmean(typical)) if typical else "–"
    if len(values) == 1 and typical:
        return ["–", shown, "–"]
    every = [value for _, value in values]
    return [number(min(every)), shown, number(max(every))]


def table(build: Path, run: str) -> list[list[str]]:
    known = spec_rows()
    found = []
    for line in LINES:
        if "." in line.figure:
            values = bench_values(build, line.figure)
            corners = line.corners
        elif line.figure in known:
            values = row_values(build, line.figure, known[line.figure])
            corners = known[line.figure].get("corners", CORNERS)
        else:
            raise SystemExit(f"{line.figure}: no such row in signoff/")
        parameter = line.parameter
        missing = [corner for corner in corners if corner not in {where for where, _ in values}]
        if values and missing:
            parameter += f" (not measured at {', '.join(missing)})"
        found.append([parameter, *cells(values), line.unit, line.source, run])
    return found


def render(lines: list[list[str]]) -> str:
    header = ["Parameter", "Min", "Typ", "Max", "Unit", "Source", "Run"]
    text = [".. list-table::", "   :header-rows: 1", ""]
    for line in [header, *lines]:
        text.append(f"   * - {line[0]}")
        text += [f"     - {cell}" if cell else "     -" for cell in line[1:]]
    return "\n".join(text)


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("build", type=Path, help="the run's build/signoff folder")
    parser.add_argument("--run", required=True, help="the run's name for the Run column")
    arguments = parser.parse_args()
    print(render(table(arguments.build, arguments.run)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
