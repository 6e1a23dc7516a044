#!/usr/bin/env python3
"""sar_ctrl through the stock OpenROAD flow."""

import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# let the script import saptrim when started as benches/flow.py
sys.path.insert(0, str(ROOT))

from saptrim import flow_report  # noqa: E402

WORK = ROOT / "build" / "flow"
ROUTE_LOG = WORK / "logs" / "ihp-sg13g2" / "sar_ctrl" / "base" / "5_2_route.log"
TIMING = WORK / "timing.txt"
FLOW_TIMEOUT_S = 1500


def main():
    # Run the flow afresh, so that only this run's reports are read
    start = time.monotonic()
    try:
        flow = subprocess.run([str(ROOT / "flow" / "run.sh")], cwd=ROOT, timeout=FLOW_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        print(f"Error: the flow took over {FLOW_TIMEOUT_S} s")
        return 1
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow took {wall:.0f} s of wall time and {usage.ru_utime + usage.ru_stime:.0f} s of CPU time")
    if flow.returncode != 0:
        print(f"Error: flow/run.sh exited with status {flow.returncode}")
        return 1

    # Read the slacks, the cell count and the router's violations
    try:
        timing_text = TIMING.read_text()
        worst, slacks = flow_report.worst_slacks(timing_text)
        cells = flow_report.cell_count(timing_text)
        violations = flow_report.route_violations(ROUTE_LOG.read_text())
    except (OSError, ValueError) as error:
        print(f"Error: {error}")
        return 1

    for (check, corner), slack in sorted(slacks.items()):
        print(f"{check} slack at {corner}: {slack:.4f} ns")
    print(f"cells = {cells}")
    print(f"setup_slack_ns = {worst['setup']:.4f}")
    print(f"hold_slack_ns = {worst['hold']:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
