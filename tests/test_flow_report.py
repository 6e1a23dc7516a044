"""Flow report reading tests."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from saptrim import flow_report  # noqa: E402

TIMING = "setup slow 7.2500\nhold slow 0.3100\nsetup fast 9.0000\nhold fast 0.1200\ncells 120\n"

ROUTE_LOG = """\
[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 14.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 0.
[INFO DRT-0198] Complete detail routing.
"""


def test_worst_over_corners():
    worst, slacks = flow_report.worst_slacks(TIMING)
    assert worst == {"setup": 7.25, "hold": 0.12}
    assert slacks[("hold", "slow")] == 0.31


def test_worst_in_either_order():
    swapped = "setup slow 9.0\nhold slow 0.12\nsetup fast 7.25\nhold fast 0.31\n"
    worst, _ = flow_report.worst_slacks(swapped)
    assert worst == {"setup": 7.25, "hold": 0.12}


def test_negative_slack_kept():
    worst, _ = flow_report.worst_slacks("setup slow -0.5\nhold slow 0.2\nsetup fast 1.0\nhold fast -0.03\n")
    assert worst == {"setup": -0.5, "hold": -0.03}


@pytest.mark.parametrize("text", [
    "",
    "setup slow 7.25\nhold slow 0.31\nsetup fast 9.0\n",
    "setup slow 7.25\nhold slow 0.31\nsetup fast 9.0\nhold fast 0.12\nhold fast 0.5\n",
    "setup slow 7.25\nhold slow 0.31\nsetup fast 9.0\nhold fast nan\n",
    "setup slow 7.25\nhold slow 0.31\nsetup fast 9.0\nhold fast 1e30\n",
    "setup slow 7.25\nhold slow 0.31\nsetup fast 9.0\nhold fast 0.12ns\n",
    "setup slow 7.25\nhold slow 0.31\nsetup typical 9.0\nhold fast 0.12\n",
])
def test_missing_or_garbled_timing_fails(text):
    with pytest.raises(ValueError):
        flow_report.worst_slacks(text)


def test_cell_count():
    assert flow_report.cell_count(TIMING) == 120
    with pytest.raises(ValueError):
        flow_report.cell_count("setup slow 1.0\n")


def test_last_violation_count():
    assert flow_report.route_violations(ROUTE_LOG) == 0
    left = ROUTE_LOG.replace("= 0.", "= 3.")
    assert flow_report.route_violations(left) == 3


@pytest.mark.parametrize("log", [
    "",
    "[INFO DRT-0195] Start 0th optimization iteration.\n[INFO DRT-0199]   Number of violations = 0.\n",
    "[INFO DRT-0198] Complete detail routing.\n",
])
def test_unfinished_route_fails(log):
    with pytest.raises(ValueError):
        flow_report.route_violations(log)
