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
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("ss_cold", "tt", "ff_hot")
CONFIGS = {"namtick": ("namtick.limits.toml", "namtick.toml"),
           "namtick_converter": ("namtick_converter.toml",)}


def rows(files: tuple[str, ...]) -> list[dict]:
    found = []
    for name in files:
        found += tomllib.loads((ROOT / "signoff" / name).read_text()).get("spec", [])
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
        table = build / config / "spec" / "values.csv"
        if not table.is_file():
            raise SystemExit(f"{table}: no values; run signoff first")
        values: dict[str, dict[str, list[float]]] = {}
        netlists: dict[str, set[str]] = {}
        with table.open() as handle:
            for line in csv.DictReader(handle):
                corner = line["where"].split()[0]
                values.setdefault(line["row"], {}).setdefault(corner, []).append(
                    float(line["value"]))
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
