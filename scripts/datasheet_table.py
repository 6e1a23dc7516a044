#!/usr/bin/env python3
"""Electrical table of the datasheet from the values.csv files of a sign-off run."""

import argparse
import csv
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(Path(__file__).resolve().parent))

from results_table import load_rows  # noqa: E402

CORNERS = ["tt", "slow_cold", "fast_hot"]
BEGIN = "<!-- begin electrical table -->"
END = "<!-- end electrical table -->"

# where each bench's figures come from
SOURCES = {
    "model": "model",
    "logic": "Icarus",
    "flow": "OpenROAD",
    "stability": "schematic driver",
}
# benches that no analog corner bears on
NO_CORNER = {
    "logic": "no analog corner",
    "flow": "the library's slow and fast corners",
}
WHOLE_CIRCUIT = "transistors (drawn blocks extracted)"
BLOCK = "extracted"


def read_values(path):
    """Return the values of every row by corner."""
    table = defaultdict(lambda: defaultdict(list))
    with path.open() as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split()[0].rstrip(",")
            try:
                table[record["row"]][corner].append(float(record["value"]))
            except ValueError:
                raise SystemExit(f"datasheet_table: error: {path}: row {record['row']} "
                                 f"holds {record['value']!r}, not a number")
    return table


def worst(row, values):
    """Return the worst of several values of a row, or the middle one for a printed row."""
    if "min" in row:
        return min(values)
    if "max" in row:
        return max(values)
    return sorted(values)[len(values) // 2]


def about(row):
    return row.get("about", row["name"]).replace("|", "\\|")


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    text = " and ".join(parts) or "printed"
    return text + " (stretch)" if row.get("stretch") else text


def table_lines(config, values, block):
    rows = load_rows(config)
    table = read_values(values)
    lines = []
    for name, row in rows.items():
        by_corner = table.get(name, {})
        found = {corner: by_corner[corner] for corner in CORNERS if by_corner.get(corner)}
        if not found:
            lines.append(f"| {about(row)} | {limit_text(row)} | not measured | | | "
                         f"{row.get('unit', '')} | |")
            continue
        everything = [value for corner_values in found.values() for value in corner_values]
        typical = worst(row, found["tt"]) if "tt" in found else None
        spread = ""
        if row.get("statistic") == "3sigma":
            typical, spread = None, " (mean ± 3 sigma of the draws)"
        bench = row["figure"].split(".")[0]
        source = SOURCES.get(bench, BLOCK if block else WHOLE_CIRCUIT)
        cells = [f"{min(everything):.4g}", "" if typical is None else f"{typical:.4g}",
                 f"{max(everything):.4g}"]
        held = ", ".join(found) if len(found) < len(CORNERS) else "all"
        held = NO_CORNER.get(bench, f"corners: {held}")
        lines.append(f"| {about(row)} | {limit_text(row)} | " + " | ".join(cells)
                     + f" | {row.get('unit', '')} | {source}{spread}, {held} |")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path,
                        help="the build/signoff folder of the run, holding one folder a configuration")
    parser.add_argument("--configs", nargs="+", default=["saptrim_tripler", "tripler_core",
                        "sense_resistors", "trim_dac", "comparator"],
                        help="configurations to tabulate, the whole circuit first")
    parser.add_argument("--splice", type=Path, metavar="MARKDOWN",
                        help="replace the lines between the table's markers in this file")
    parser.add_argument("--label", default="", help="the run's name, written beside the table")
    arguments = parser.parse_args()

    # one section a configuration
    lines = ["| Parameter | Limit | Min | Typ | Max | Unit | Source |", "|---|---|---|---|---|---|---|"]
    for number, name in enumerate(arguments.configs):
        values = arguments.run / name / "spec" / "values.csv"
        if not values.is_file():
            raise SystemExit(f"datasheet_table: error: {values} not found")
        lines.append(f"| **{name}** | | | | | | |")
        lines.extend(table_lines(ROOT / "signoff" / f"{name}.toml", values, block=number > 0))

    if arguments.splice is None:
        print("\n".join(lines))
        return 0

    # replace the generated block of the document
    text = arguments.splice.read_text()
    if BEGIN not in text or END not in text:
        raise SystemExit(f"datasheet_table: error: {arguments.splice} lacks the table's markers")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    note = (f"<!-- generated by scripts/datasheet_table.py from {arguments.label or arguments.run}; "
            "do not edit by hand -->")
    arguments.splice.write_text(head + BEGIN + "\n" + note + "\n\n" + "\n".join(lines) + "\n\n" + END + tail)
    print(f"datasheet_table: table written into {arguments.splice}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
