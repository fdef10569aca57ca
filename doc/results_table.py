#!/usr/bin/env python3
"""Print the README's results table from the values of one sign-off run.

    python3 doc/results_table.py [RUN]      RUN defaults to build/signoff/namtick

It reads RUN/spec/values.csv (one line per row, corner or sample, as signoff wrote it) and the
rows' limits and units from signoff/namtick.limits.toml and signoff/namtick.toml. It computes
nothing but each row's least margin over the values shown; a row without values prints dashes.
"""

import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("ss_cold", "tt", "ff_hot")


def rows() -> list[dict]:
    found = []
    for name in ("namtick.limits.toml", "namtick.toml"):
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
    run = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "signoff" / "namtick"
    table = run / "spec" / "values.csv"
    if not table.is_file():
        raise SystemExit(f"{table}: no values; run signoff first")
    values: dict[str, dict[str, list[float]]] = {}
    netlists: dict[str, set[str]] = {}
    with table.open() as handle:
        for line in csv.DictReader(handle):
            corner = line["where"].split(" sample ")[0]
            values.setdefault(line["row"], {}).setdefault(corner, []).append(float(line["value"]))
            netlists.setdefault(line["row"], set()).add(line["netlist"])
    print("| Row | Limit | ss_cold | tt | ff_hot | Unit | Margin | Netlist |")
    print("|---|---|---|---|---|---|---|---|")
    for row in rows():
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
        print(f"| {name} | {limit(row)} | {' | '.join(cells)} | {row.get('unit', '')} | {shown} "
              f"| {netlist} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
