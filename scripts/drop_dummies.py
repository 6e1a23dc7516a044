#!/usr/bin/env python3
"""Drop shorted npn13G2 dummies from an extracted netlist."""

import argparse
import sys
from pathlib import Path

HBT_MODELS = {"npn13g2"}


class NetlistError(ValueError):
    """An extracted netlist that cannot be read."""


def is_dummy(words, line_number):
    """Return True for an HBT whose collector, base, emitter and substrate are one net."""
    model_index = next((index for index, word in enumerate(words) if word.lower() in HBT_MODELS), None)
    if model_index is None:
        return False
    if model_index != 5:
        raise NetlistError(f"line {line_number}: an npn13G2 needs four nets, got {' '.join(words)}")
    return len(set(words[1:5])) == 1


def drop(lines):
    """Return the lines without shorted HBT dummies, and how many were dropped."""
    kept = []
    dropped = 0
    for line_number, line in enumerate(lines, start=1):
        words = line.split()
        if words and words[0][0] in "xX" and is_dummy(words, line_number):
            dropped += 1
            continue
        kept.append(line.rstrip("\n"))
    return kept, dropped


def main():
    parser = argparse.ArgumentParser(description="Drop shorted npn13G2 dummies from an extracted netlist.")
    parser.add_argument("extracted", type=Path, help="netlist written by signoff extract")
    parser.add_argument("output", type=Path, help="netlist to write")
    arguments = parser.parse_args()

    try:
        lines = arguments.extracted.read_text().splitlines()
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise NetlistError(f"{arguments.extracted}: no subcircuit")
        output, dropped = drop(lines)
    except (OSError, NetlistError) as error:
        print(f"drop_dummies: error: {error}", file=sys.stderr)
        return 1

    # a netlist without dummies comes from a changed layout, so stop there
    if dropped == 0:
        print(f"drop_dummies: error: {arguments.extracted} holds no shorted npn13G2", file=sys.stderr)
        return 1
    kept = sum(1 for line in output if line[:1] in "xX" and "npn13g2" in line.lower())
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text("* shorted dummies dropped by scripts/drop_dummies.py\n" + "\n".join(output) + "\n")
    print(f"drop_dummies: {arguments.output}: {dropped} shorted npn13G2 dropped, {kept} kept")
    return 0


if __name__ == "__main__":
    sys.exit(main())
