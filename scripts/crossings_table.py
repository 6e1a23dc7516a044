#!/usr/bin/env python3
"""Write doc/crossings.md from the values of a crossings run."""

import argparse
import csv
import sys
from pathlib import Path

CORNERS = ["slow_cold_high", "fast_hot_low", "ss_passives_bcs", "ff_passives_wcs", "typical_hot_low",
           "slow_hot_low"]
COMMAND = "make crossings"

HEADER = """# Crossings

These runs hold each block's shortest bench at the crossings of the specification's
ranges that the three sign-off corners leave out. They are not part of CI. This page is
written by `scripts/crossings_table.py` from the values of one run of `{command}`
(`signoff sim runs/crossings.toml`, schematic blocks not drawn, drawn blocks extracted).

| Corner | Process | Supply | Temperature | Resistors and MIMs | HBT |
|---|---|---|---|---|---|
| slow_cold_high | ss | 1.26 V | -40 C | wcs | wcs |
| fast_hot_low | ff | 1.14 V | 85 C | bcs | bcs |
| ss_passives_bcs | ss | 1.14 V | -40 C | bcs | wcs |
| ff_passives_wcs | ff | 1.26 V | 85 C | wcs | bcs |
| typical_hot_low | tt | 1.14 V | 85 C | typical | typical |
| slow_hot_low | ss | 1.14 V | 85 C | wcs | wcs |

Each cell gives the value and whether the row's limit is met. A row not met here is on the
project's pending list.

"""


def read_values(path):
    """Return {(row, corner): [(where, value, unit), ...]} from a values.csv."""
    if not path.is_file():
        raise SystemExit(f"crossings_table: error: {path} not found")
    table = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        for field in ("row", "where", "value", "unit"):
            if field not in (reader.fieldnames or []):
                raise SystemExit(f"crossings_table: error: {path} has no column {field}")
        for record in reader:
            corner = record["where"].split()[0]
            if corner not in CORNERS:
                raise SystemExit(f"crossings_table: error: unknown corner in {record['where']!r}")
            try:
                value = float(record["value"])
            except ValueError:
                value = None
            table.setdefault((record["row"], corner), []).append((record["where"], value, record["unit"]))
    if not table:
        raise SystemExit(f"crossings_table: error: {path} holds no values")
    return table


def main():
    parser = argparse.ArgumentParser(description="Write the crossings table.")
    parser.add_argument("values", type=Path, help="spec/values.csv of the crossings run")
    parser.add_argument("limits", type=Path, help="the run's report table, spec/table.md")
    parser.add_argument("output", type=Path)
    arguments = parser.parse_args()

    table = read_values(arguments.values)
    rows = sorted({row for row, _ in table})
    lines = [HEADER.format(command=COMMAND)]
    lines.append("| Row | " + " | ".join(CORNERS) + " |")
    lines.append("|---|" + "---|" * len(CORNERS))
    for row in rows:
        cells = []
        for corner in CORNERS:
            entries = table.get((row, corner))
            if not entries:
                cells.append("not run")
                continue
            parts = []
            for where, value, unit in entries:
                condition = " ".join(where.split()[1:])
                text = "no value" if value is None else f"{value:.4g} {unit}".strip()
                parts.append(f"{text} ({condition})" if condition else text)
            cells.append(", ".join(parts))
        lines.append(f"| {row} | " + " | ".join(cells) + " |")

    # append the run's own verdict table
    if not arguments.limits.is_file():
        raise SystemExit(f"crossings_table: error: {arguments.limits} not found")
    lines.append("\n## Verdicts of the run\n")
    lines.append(arguments.limits.read_text().strip())
    arguments.output.write_text("\n".join(lines) + "\n")
    print(f"crossings_table: wrote {arguments.output} with {len(rows)} rows")


if __name__ == "__main__":
    sys.exit(main())
