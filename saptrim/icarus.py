"""Icarus testbench runs."""

import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "logic" / "sar_ctrl.sv"
BENCHES = ROOT / "tests" / "logic"

COMPILE_TIMEOUT_S = 120
RUN_TIMEOUT_S = 300

SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$", re.MULTILINE)
UNKNOWN = re.compile(r"^unknown_outputs = (\d+)$", re.MULTILINE)
TIME_LIMIT = "simulation time limit reached"


@dataclass
class BenchResult:
    """Outcome of one testbench: its own check counts and what kept it from running cleanly."""

    top: str
    passed: int = 0
    failed: int = 0
    unknown_outputs: int | None = None
    problems: list[str] = field(default_factory=list)
    log: str = ""

    @property
    def complete(self):
        return not self.problems

    @property
    def failures(self):
        """Failed checks, with one more for every reason the bench could not run to its end."""
        return self.failed + len(self.problems)


def parse_output(top, stdout, returncode, counts_unknowns=False):
    """Read a testbench's summary from its output and exit status.

    The last "N passed, M failed" line gives the counts. A missing summary, a
    summary that is not the last line of a clean run, a non-zero exit without a
    failed check, the bench's own time limit, and a missing unknown_outputs line
    where one is expected are each a problem.
    """
    result = BenchResult(top, log=stdout)

    summaries = SUMMARY.findall(stdout)
    if summaries:
        result.passed, result.failed = (int(count) for count in summaries[-1])
    else:
        result.problems.append("no summary line")

    lines = stdout.rstrip().splitlines()
    if summaries and returncode == 0 and not SUMMARY.match(lines[-1]):
        result.problems.append("output after the summary line")
    if returncode != 0 and result.failed == 0:
        result.problems.append(f"exit status {returncode} with no failed check")
    if summaries and result.passed == 0 and result.failed == 0:
        result.problems.append("no check ran")
    if TIME_LIMIT in stdout:
        result.problems.append("time limit reached")

    if counts_unknowns:
        unknowns = UNKNOWN.findall(stdout)
        if unknowns:
            result.unknown_outputs = int(unknowns[-1])
        else:
            result.problems.append("no unknown_outputs line")
    return result


def require_tool(name):
    path = shutil.which(name)
    if path is None:
        raise FileNotFoundError(f"{name} is not on PATH")
    return path


def run_bench(top, work_dir, counts_unknowns=False, sources=None):
    """Compile tests/logic/TOP.sv with the comparator stand-in and the controller, and run it in work_dir.

    Returns a BenchResult. A compile error or warning, a crash and a time-out
    are recorded as problems, never raised.
    """
    work_dir = Path(work_dir).resolve()
    work_dir.mkdir(parents=True, exist_ok=True)
    image = work_dir / f"{top}.vvp"
    sources = sources or [BENCHES / f"{top}.sv", BENCHES / "comparator_stand_in.sv", RTL]

    # Compile the bench and the controller
    command = [require_tool("iverilog"), "-g2012", "-Wall", "-s", top, "-o", str(image),
               *(str(source) for source in sources)]
    print("compiling", top, flush=True)
    try:
        compiled = subprocess.run(command, capture_output=True, text=True, timeout=COMPILE_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        return BenchResult(top, problems=[f"compile took over {COMPILE_TIMEOUT_S} s"])
    messages = (compiled.stdout + compiled.stderr).strip()
    if compiled.returncode != 0 or not image.is_file():
        return BenchResult(top, problems=["compile error"], log=messages)

    # Run it
    print("running", top, flush=True)
    try:
        simulated = subprocess.run([require_tool("vvp"), "-n", str(image)], capture_output=True,
                                   text=True, timeout=RUN_TIMEOUT_S, cwd=work_dir)
    except subprocess.TimeoutExpired as timeout:
        stdout = timeout.stdout.decode() if isinstance(timeout.stdout, bytes) else (timeout.stdout or "")
        return BenchResult(top, problems=[f"run took over {RUN_TIMEOUT_S} s"], log=stdout)

    result = parse_output(top, simulated.stdout, simulated.returncode, counts_unknowns)
    if messages:
        result.problems.append("compile warnings")
    if simulated.stderr.strip():
        result.problems.append("messages on stderr")
    result.log = "\n".join(part for part in (messages, simulated.stdout, simulated.stderr.strip()) if part)
    return result
