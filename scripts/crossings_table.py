#!/usr/bin/env python3
"""Write doc/crossings.md from the values of a crossings run."""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

CONFIG = Path("runs/crossings.toml")
COMMAND = "make crossings"

HEADER = """# Crossings

These runs hold each block's shortest bench at the crossings of the specification's
ranges that the three sign-off corners leave out. They are not part of CI. This page is
written by `scripts/crossings_table.py` from the values of one run of `{command}`
(`signoff sim runs/crossings.toml`, schematic blocks not drawn, drawn blocks extracted).

| Corner | Process | Supply | Temperature | Resistors and MIMs | HBT |
|---|---|---|---|---|---|
{corners}

Each cell gives the value and whether the row's limit is met. A row not met here is on the
project's pending list.

"""


def read_corners(path):
    """Return the crossing corners of the configuration, in its order."""
    if not path.is_file():
        raise SystemExit(f"crossings_table: error: {path} not found")
    corners = tomllib.loads(path.read_text()).get("corner", [])
    if not corners:
        raise SystemExit(f"crossings_table: error: {path} has no [[corner]]")
    return corners


def corner_line(corner):
    """Return one row of the corner table; a passive or HBT left unset is typical."""
    passives = corner.get("res", "typical")
    if corner.get("cap", "typical") != passives:
        passives = f"{passives} and {corner.get('cap', 'typical')}"
    return (f"| {corner['name']} | {corner['process']} | {corner['vdd']} V | {corner['temp']} C "
            f"| {passives} | {corner.get('hbt', 'typical')} |")


def read_values(path, names):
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
            if corner not in names:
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
    parser.add_argument("--config", type=Path, default=CONFIG, help="the crossings configuration")
    arguments = parser.parse_args()

    corners = read_corners(arguments.config)
    names = [corner["name"] for corner in corners]
    table = read_values(arguments.values, names)
    rows = sorted({row for row, _ in table})
    lines = [HEADER.format(command=COMMAND, corners="\n".join(corner_line(corner) for corner in corners))]
    lines.append("| Row | " + " | ".join(names) + " |")
    lines.append("|---|" + "---|" * len(names))
    for row in rows:
        cells = []
        for corner in names:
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
