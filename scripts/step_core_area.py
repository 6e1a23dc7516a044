#!/usr/bin/env python3
"""Copy the cells with an emitter-area step on half a of the core."""

import argparse
import re
import shutil
import sys
from pathlib import Path

CORE = "tripler_core.spice"
HALF_A = re.compile(r"^(xqa\d+\s.*\bnpn13G2\b.*\bNx=)(\d+(?:\.\d*)?)(.*)$", re.IGNORECASE)
DEVICES = 4


def parse_arguments():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", type=Path, help="folder of the product cells")
    parser.add_argument("target", type=Path, help="folder for the copy")
    parser.add_argument("--parameter", default="area_a",
                        help="deck parameter that scales Nx of every half-a device")
    return parser.parse_args()


def main():
    arguments = parse_arguments()
    arguments.target.mkdir(parents=True, exist_ok=True)

    # copy every cell unchanged
    cells = sorted(arguments.source.glob("*.spice"))
    for cell in cells:
        shutil.copyfile(cell, arguments.target / cell.name)
    print(f"step_core_area: copied {len(cells)} cells to {arguments.target}")

    # scale Nx of half a by the deck parameter
    lines = (arguments.source / CORE).read_text().splitlines()
    stepped = 0
    for index, line in enumerate(lines):
        match = HALF_A.match(line)
        if match:
            lines[index] = f"{match.group(1)}{{{match.group(2)}*{arguments.parameter}}}{match.group(3)}"
            stepped += 1
    if stepped != DEVICES:
        print(f"step_core_area: error: {stepped} half-a devices found in {CORE}, "
              f"expected {DEVICES}", file=sys.stderr)
        return 1
    (arguments.target / CORE).write_text("\n".join(lines) + "\n")
    print(f"step_core_area: Nx of {stepped} half-a devices scaled by {arguments.parameter}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
