#!/usr/bin/env python3
"""Results table for the README from a sign-off run's values.csv."""

import argparse
import csv
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ["tt", "slow_cold", "fast_hot"]

# what each whole-circuit bench simulates
# Sign-off labels a run that mixes extracted and schematic blocks "schematic".
NETLISTS = {
    "calibration": "drawn blocks extracted",
    "harmonics": "drawn blocks extracted",
    "trim_sweep": "drawn blocks extracted",
    "bias_loop": "drawn blocks extracted",
    "startup": "drawn blocks extracted",
    "lo_late": "drawn blocks extracted",
    "offset": "sense and comparator extracted",
    "stability": "driver extracted, bias generator and networks schematic",
    "driver_bias": "driver and bias generator extracted, networks schematic",
    "pd_wake": "drawn blocks extracted",
    "model": "model against drawn blocks extracted",
    "logic": "RTL in Icarus",
    "flow": "routed block, slow and fast corners",
}


def load_rows(config):
    """Return the rows of a configuration and of the file it includes, in order."""
    settings = tomllib.loads(config.read_text())
    rows = {}
    if "include" in settings:
        included = tomllib.loads((ROOT / settings["include"]).read_text())
        rows.update((row["name"], row) for row in included.get("spec", []))
    rows.update((row["name"], row) for row in settings.get("spec", []))
    if not rows:
        raise SystemExit(f"results_table: error: {config} holds no rows")
    return rows


def read_values(path):
    """Return the values of every row by corner, and the netlist that each row was judged on."""
    table = defaultdict(lambda: defaultdict(list))
    netlist = {}
    with path.open() as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split()[0].rstrip(",")
            try:
                table[record["row"]][corner].append(float(record["value"]))
            except ValueError:
                raise SystemExit(f"{Path(sys.argv[0]).stem}: error: {path}: row {record['row']} "
                                 f"holds {record['value']!r}, not a number") from None
            netlist[record["row"]] = record["netlist"]
    return table, netlist


def worst(row, values):
    if "min" in row:
        return min(values)
    if "max" in row:
        return max(values)
    return None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", type=Path, help="spec/values.csv of a signoff run")
    parser.add_argument("--config", type=Path, default=ROOT / "signoff/saptrim_tripler.toml",
                        help="the configuration that the run signed off")
    arguments = parser.parse_args()

    # gather every value by row and corner
    table, netlist = read_values(arguments.values)
    rows = load_rows(arguments.config)

    # one line a row, the worst value at each corner
    print("| Row | Limit | Bench | " + " | ".join(CORNERS) + " | Netlist |")
    print("|---|---|---|" + "---|" * len(CORNERS) + "---|")
    for name, row in rows.items():
        limit = " and ".join(f"{key} {row[key]:g}" for key in ("min", "max") if key in row) or "printed"
        if row.get("stretch"):
            limit += " (stretch)"
        cells = []
        for corner in CORNERS:
            values = table[name].get(corner)
            if not values:
                cells.append("not held")
                continue
            value = worst(row, values)
            if value is not None:
                cells.append(f"{value:.4g}")
            elif min(values) == max(values):
                cells.append(f"{values[0]:.4g}")
            else:
                cells.append(f"{min(values):.4g} to {max(values):.4g}")
        unit = row.get("unit", "")
        bench = row["figure"].split(".")[0]
        label = netlist.get(name, "")
        where = NETLISTS.get(bench, "extracted" if label == "layout" else label)
        print(f"| {name} | {limit} {unit} | {bench} | " + " | ".join(cells) + f" | {where} |")


if __name__ == "__main__":
    sys.exit(main())
