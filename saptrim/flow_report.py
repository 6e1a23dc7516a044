"""Figures of the OpenROAD flow's reports."""

import math
import re

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# A slack beyond this means an unconstrained check (OpenSTA reports about 1e30)
SLACK_BOUND_NS = 1000.0

TIMING_LINE = re.compile(r"^(setup|hold) (\w+) (\S+)\s*$")
CELLS_LINE = re.compile(r"^cells (\d+)\s*$")
VIOLATIONS_LINE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$")


def worst_slacks(text):
    """Return the worst setup and hold slack in ns over both corners.

    text holds one line "CHECK CORNER SLACK" for each check at each corner.
    Raises ValueError when a pair is missing or given twice, or a slack is not
    a finite number within SLACK_BOUND_NS.
    """
    slacks = {}
    for line in text.splitlines():
        match = TIMING_LINE.match(line)
        if not match:
            continue
        check, corner, value = match.groups()
        if corner not in CORNERS:
            raise ValueError(f"unknown corner {corner!r}")
        if (check, corner) in slacks:
            raise ValueError(f"{check} slack at {corner} given twice")
        try:
            slack = float(value)
        except ValueError:
            raise ValueError(f"{check} slack at {corner} is not a number: {value!r}") from None
        if not math.isfinite(slack) or abs(slack) > SLACK_BOUND_NS:
            raise ValueError(f"{check} slack at {corner} is {value}, so the check is unconstrained")
        slacks[(check, corner)] = slack

    missing = [f"{check} at {corner}" for check in CHECKS for corner in CORNERS
               if (check, corner) not in slacks]
    if missing:
        raise ValueError("no slack for " + ", ".join(missing))
    return {check: min(slacks[(check, corner)] for corner in CORNERS) for check in CHECKS}, slacks


def cell_count(text):
    """Return the cell count from the line "cells N"; raises ValueError without one."""
    counts = [int(match.group(1)) for line in text.splitlines() if (match := CELLS_LINE.match(line))]
    if len(counts) != 1:
        raise ValueError(f"expected one cell count, found {len(counts)}")
    return counts[0]


def route_violations(log_text):
    """Return the violations left by the detailed router, from the last count in its log.

    Raises ValueError when the log holds no count, which means the router did not finish.
    """
    counts = [int(match.group(1)) for line in log_text.splitlines()
              if (match := VIOLATIONS_LINE.search(line))]
    if not counts:
        raise ValueError("the detailed route log holds no violation count")
    if "Complete detail routing" not in log_text:
        raise ValueError("the detailed route log does not show that routing completed")
    return counts[-1]
