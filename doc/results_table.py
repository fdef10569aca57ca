#!/usr/bin/env python3
"""Print the README's results table from the values of one sign-off run.

    python3 doc/results_table.py [BUILD]      BUILD defaults to build/signoff

It reads BUILD/NAME/spec/values.csv of the two configurations, namtick and namtick_converter (one
line per row and corner or sample, as signoff wrote it), and the rows' limits and units from
their files in signoff/. It computes nothing but each row's least margin over the values shown;
a row without values prints dashes. The netlist column is signoff's word for the run: in the
namtick rows "schematic" means that at least one cell ran from its schematic.
"""

import csv
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("ss_cold", "tt", "ff_hot")
CONFIGS = {"namtick": ("namtick.limits.toml", "namtick.toml"),
           "namtick_converter": ("namtick_converter.toml",)}
FIELDS = ["row", "where", "value", "unit", "netlist"]
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")


def rows(files: tuple[str, ...]) -> list[dict]:
    found = []
    for name in files:
        found += tomllib.loads((ROOT / "signoff" / name).read_text()).get("spec", [])
    return found


def read_values(table: Path) -> list[dict]:
    """The lines of one values.csv, each with its value as a number."""
    if not table.is_file():
        raise SystemExit(f"{table}: no values; run signoff first")
    lines = []
    with table.open(newline="") as handle:
        reader = csv.reader(handle)
        if next(reader, None) != FIELDS:
            raise SystemExit(f"{table}: the header is not {','.join(FIELDS)}")
        for fields in reader:
            place = f"{table}:{reader.line_num}"
            if len(fields) != len(FIELDS):
                raise SystemExit(f"{place}: {len(fields)} fields, {len(FIELDS)} expected")
            line = dict(zip(FIELDS, fields))
            try:
                line["value"] = float(line["value"])
            except ValueError:
                raise SystemExit(f"{place}: value {line['value']!r} is not a number") from None
            if not line["row"] or not line["where"] or not math.isfinite(line["value"]):
                raise SystemExit(f"{place}: no row, no place or a value of {fields[2]}")
            lines.append(line)
    return lines


def read_figures(log: Path) -> dict[str, float]:
    """The "name = value" lines of a bench's log."""
    found = {}
    for line_number, line in enumerate(log.read_text().splitlines(), 1):
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            found[match[1]] = float(match[2])
        except ValueError:
            raise SystemExit(f"{log}:{line_number}: {match[1]} is not a number") from None
    return found


def number(value: float) -> str:
    return f"{value:.4g}"


def limit(row: dict) -> str:
    parts = []
    if "min" in row:
        parts.append(f"≥ {number(row['min'])}")
    if "max" in row:
        parts.append(f"≤ {number(row['max'])}")
    text = " and ".join(parts)
    return text + " (stretch)" if row.get("stretch") else text


def margin(row: dict, values: list[float]) -> float:
    least = []
    for value in values:
        if "min" in row:
            least.append(value - row["min"])
        if "max" in row:
            least.append(row["max"] - value)
    return min(least)


def main() -> int:
    build = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "signoff"
    print("| Row | Limit | ss_cold | tt | ff_hot | Unit | Margin | Netlist |")
    print("|---|---|---|---|---|---|---|---|")
    for config, files in CONFIGS.items():
        values: dict[str, dict[str, list[float]]] = {}
        netlists: dict[str, set[str]] = {}
        for line in read_values(build / config / "spec" / "values.csv"):
            corner = line["where"].split()[0]
            values.setdefault(line["row"], {}).setdefault(corner, []).append(line["value"])
            netlists.setdefault(line["row"], set()).add(line["netlist"])
        for row in rows(files):
            name = row["name"]
            by_corner = values.get(name, {})
            cells = []
            for corner in CORNERS:
                got = by_corner.get(corner)
                if not got:
                    cells.append("–")
                elif len(got) == 1:
                    cells.append(number(got[0]))
                else:
                    cells.append(f"{number(min(got))} to {number(max(got))} ({len(got)})")
            every = [value for got in by_corner.values() for value in got]
            shown = number(margin(row, every)) if every and not row.get("stretch") else "–"
            netlist = ", ".join(sorted(netlists.get(name, []))) or "–"
            print(f"| {name} | {limit(row)} | {' | '.join(cells)} | {row.get('unit', '')} "
                  f"| {shown} | {netlist} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
