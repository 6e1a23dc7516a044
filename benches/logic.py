#!/usr/bin/env python3
"""Controller testbench and reset test in Icarus."""

import sys
from pathlib import Path

# let the script import saptrim when started as benches/logic.py
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from saptrim import icarus, waveform  # noqa: E402

FAILED_LINES_SHOWN = 20


def main():
    work_dir = waveform.run_folder()

    # Run both benches, whatever the first one gives
    results = []
    for top, counts_unknowns in (("sar_ctrl_tb", False), ("reset_tb", True)):
        try:
            result = icarus.run_bench(top, work_dir / top, counts_unknowns=counts_unknowns)
        except FileNotFoundError as error:
            result = icarus.BenchResult(top, problems=[str(error)])
        results.append(result)

        (work_dir / f"{top}.log").write_text(result.log + "\n")
        print(f"{top}: {result.passed} passed, {result.failed} failed", flush=True)
        for problem in result.problems:
            print(f"{top}: FAIL {problem}", flush=True)
        failed_lines = [line for line in result.log.splitlines() if "FAIL" in line]
        for line in failed_lines[:FAILED_LINES_SHOWN]:
            print(f"{top}:{line}")

    # Count a bench that could not run to its end as a failed check
    print(f"failures = {sum(result.failures for result in results)}")

    # Print the reset figure only from a reset test that ran to its end
    reset = results[-1]
    if reset.complete and reset.unknown_outputs is not None:
        print(f"unknown_outputs = {reset.unknown_outputs}")
    else:
        print("reset_tb did not run to its end, so unknown_outputs is not reported")

    return 0 if all(result.complete for result in results) else 1


if __name__ == "__main__":
    sys.exit(main())
