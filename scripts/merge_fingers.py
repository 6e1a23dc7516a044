#!/usr/bin/env python3
"""Merge the fingers of each extracted MOS back into one multi-finger instance."""

import argparse
import re
import sys
from pathlib import Path

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos"}
PARAMETER = re.compile(r"^(\w+)=(\S+)$")
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class NetlistError(ValueError):
    """An extracted netlist that cannot be merged."""


def number(text):
    """Parse a value such as 0.5u or 95f."""
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:e[-+]?\d+)?)([fpnum]?)", text.lower())
    if not match:
        raise NetlistError(f"{text!r} is not a number")
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def parse_mos(words, line_number):
    """Return the nets and sizes of one MOS line, or None for another element."""
    model_index = next((index for index, word in enumerate(words) if word.lower() in MOS_MODELS), None)
    if model_index is None:
        return None
    if model_index != 5:
        raise NetlistError(f"line {line_number}: a MOS needs four nets, got {' '.join(words)}")
    parameters = {}
    for word in words[6:]:
        match = PARAMETER.match(word)
        if not match:
            raise NetlistError(f"line {line_number}: cannot read {word!r}")
        parameters[match.group(1).lower()] = match.group(2)
    for key in ("w", "l"):
        if key not in parameters:
            raise NetlistError(f"line {line_number}: MOS without {key}")
    fingers = int(parameters.pop("ng", "1"))
    drain, gate, source, bulk = words[1:5]
    return {
        "name": words[0], "drain": drain, "gate": gate, "source": source, "bulk": bulk,
        "model": words[5], "w": number(parameters.pop("w")), "l": parameters.pop("l"), "ng": fingers,
        "ad": number(parameters.pop("ad", "0")), "as": number(parameters.pop("as", "0")),
        "pd": number(parameters.pop("pd", "0")), "ps": number(parameters.pop("ps", "0")),
        "rest": " ".join(f"{key}={value}" for key, value in sorted(parameters.items())),
    }


def merge(lines):
    """Return the netlist lines with parallel fingers merged and shorted dummies dropped.

    Fingers are parallel when model, length, gate, bulk and the unordered pair of
    drain and source agree. A device whose drain, gate and source are one net
    carries no current and is dropped.
    """
    groups = {}
    kept = []
    dropped = 0
    for line_number, line in enumerate(lines, start=1):
        words = line.split()
        device = parse_mos(words, line_number) if words and words[0][0] in "xX" else None
        if device is None:
            kept.append(line.rstrip("\n"))
            continue
        if device["drain"] == device["gate"] == device["source"]:
            dropped += 1
            continue
        ends = frozenset((device["drain"], device["source"]))
        key = (device["model"], device["l"], device["gate"], device["bulk"], ends, device["rest"])
        if key not in groups:
            groups[key] = []
            kept.append(key)
        # keep each finger's areas with the net they sit on, in the first finger's orientation
        first = groups[key][0] if groups[key] else device
        if device["drain"] != first["drain"]:
            device["ad"], device["as"] = device["as"], device["ad"]
            device["pd"], device["ps"] = device["ps"], device["pd"]
        groups[key].append(device)

    output = []
    for entry in kept:
        if not isinstance(entry, tuple):
            output.append(entry)
            continue
        fingers = groups[entry]
        model, length, gate, bulk, _, rest = entry
        drain, source = fingers[0]["drain"], fingers[0]["source"]
        total = {key: sum(finger[key] for finger in fingers) for key in ("w", "ad", "as", "pd", "ps")}
        count = sum(finger["ng"] for finger in fingers)
        name = fingers[0]["name"]
        output.append(f"{name} {drain} {gate} {source} {bulk} {model} w={total['w']:.6g} l={length} ng={count} "
                      f"ad={total['ad']:.6g} as={total['as']:.6g} pd={total['pd']:.6g} ps={total['ps']:.6g}"
                      + (f" {rest}" if rest else ""))
    return output, dropped


def main():
    parser = argparse.ArgumentParser(description="Merge the fingers of an extracted netlist's MOS devices.")
    parser.add_argument("extracted", type=Path, help="netlist written by signoff extract")
    parser.add_argument("merged", type=Path, help="netlist to write")
    arguments = parser.parse_args()

    try:
        lines = arguments.extracted.read_text().splitlines()
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise NetlistError(f"{arguments.extracted}: no subcircuit")
        output, dropped = merge(lines)
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: error: {error}", file=sys.stderr)
        return 1

    before = sum(1 for line in lines if parse_mos(line.split(), 0) if line[:1] in "xX")
    after = sum(1 for line in output if line[:1] in "xX" and parse_mos(line.split(), 0))
    arguments.merged.parent.mkdir(parents=True, exist_ok=True)
    arguments.merged.write_text("* fingers merged by scripts/merge_fingers.py\n" + "\n".join(output) + "\n")
    print(f"merge_fingers: {arguments.merged}: {before} MOS fingers into {after} devices, "
          f"{dropped} shorted dummies dropped")
    return 0


if __name__ == "__main__":
    sys.exit(main())
