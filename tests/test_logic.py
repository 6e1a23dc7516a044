# Calibration logic tests

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from saptrim import icarus  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "logic" / "sar_ctrl.sv"
SMOKE_DECK = ROOT / "tests" / "cases" / "sar_cosim_smoke.sp"

RESULT = re.compile(r"^result (\w+) = (\S+)$", re.MULTILINE)

CLEAN_RESET = "reset_tb: 84 samples\nunknown_outputs = 0\n24 passed, 0 failed\n"


def require_tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def run(command, timeout, **options):
    print("running", " ".join(str(part) for part in command), flush=True)
    return subprocess.run(command, capture_output=True, text=True, timeout=timeout, **options)


def run_bench(top, tmp_path, counts_unknowns=False):
    require_tool("iverilog")
    require_tool("vvp")
    result = icarus.run_bench(top, tmp_path, counts_unknowns=counts_unknowns)
    print(result.log)
    assert result.complete, result.problems
    assert result.failed == 0
    assert result.passed > 0
    return result


def test_sar_ctrl_bench(tmp_path):
    run_bench("sar_ctrl_tb", tmp_path)


def test_reset_bench(tmp_path):
    result = run_bench("reset_tb", tmp_path, counts_unknowns=True)
    assert result.unknown_outputs == 0


def test_summary_read_from_a_clean_run():
    result = icarus.parse_output("reset_tb", CLEAN_RESET, 0, counts_unknowns=True)
    assert result.complete
    assert (result.passed, result.failed, result.unknown_outputs) == (24, 0, 0)
    assert result.failures == 0


def test_failed_checks_counted():
    stdout = "  FAIL edge 7 done\nunknown_outputs = 3\n21 passed, 3 failed\nFATAL: reset_tb failed\n"
    result = icarus.parse_output("reset_tb", stdout, 1, counts_unknowns=True)
    assert result.complete
    assert (result.passed, result.failed, result.unknown_outputs) == (21, 3, 3)
    assert result.failures == 3


def test_last_summary_wins():
    stdout = "5 passed, 2 failed\n9 passed, 0 failed\n"
    result = icarus.parse_output("sar_ctrl_tb", stdout, 0)
    assert (result.passed, result.failed) == (9, 0)
    result = icarus.parse_output("sar_ctrl_tb", "9 passed, 0 failed\n5 passed, 2 failed\n", 1)
    assert (result.passed, result.failed) == (5, 2)


@pytest.mark.parametrize("stdout, returncode", [
    ("", 0),
    ("calibration T=3 phase=0.5 ns\n", 0),
    ("24 passed, no failures\n", 0),
    ("24 passed,  0 failed\n", 0),
    ("24 passed, 0 failed\ncalibration T=3\n", 0),
    ("24 passed, 0 failed\n", 1),
    ("24 passed, 0 failed\n", -11),
    ("0 passed, 0 failed\n", 0),
    ("  FAIL simulation time limit reached\n24 passed, 1 failed\n", 1),
])
def test_garbled_or_cut_output_fails(stdout, returncode):
    result = icarus.parse_output("sar_ctrl_tb", stdout, returncode)
    assert not result.complete
    assert result.failures > 0


def test_missing_unknown_count_fails():
    result = icarus.parse_output("reset_tb", "24 passed, 0 failed\n", 0, counts_unknowns=True)
    assert not result.complete
    assert result.unknown_outputs is None
    assert result.failures == 1


def test_compile_error_fails(tmp_path):
    require_tool("iverilog")
    broken = tmp_path / "broken_tb.sv"
    broken.write_text("module broken_tb;\n  initial $display(\"1 passed, 0 failed\")\nendmodule\n")
    result = icarus.run_bench("broken_tb", tmp_path / "run", sources=[broken, RTL])
    assert result.problems == ["compile error"]
    assert result.failures == 1


def test_hung_bench_fails(tmp_path, monkeypatch):
    require_tool("iverilog")
    monkeypatch.setattr(icarus, "RUN_TIMEOUT_S", 2)
    hung = tmp_path / "hung_tb.sv"
    hung.write_text("module hung_tb;\n  initial forever #1;\nendmodule\n")
    result = icarus.run_bench("hung_tb", tmp_path / "run", sources=[hung, RTL])
    assert result.problems == ["run took over 2 s"]
    assert result.failures == 1


def test_bench_script_prints_both_figures(tmp_path):
    require_tool("iverilog")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = run([sys.executable, str(ROOT / "benches" / "logic.py")], timeout=600, cwd=ROOT, env=environment)
    print(result.stdout)
    assert result.returncode == 0, result.stdout + result.stderr
    assert re.search(r"^failures = 0$", result.stdout, re.MULTILINE)
    assert re.search(r"^unknown_outputs = 0$", result.stdout, re.MULTILINE)


def test_synthesis_has_no_latch():
    yosys = require_tool("yosys")

    # Require code and code_n straight from flops so both switch together
    script = "; ".join([
        f"read_slang {RTL}",
        "synth -top sar_ctrl",
        "check -assert",
        "select -assert-none t:$dlatch t:$adlatch t:$dlatchsr t:$_DLATCH_* t:$_DLATCHSR_* t:$_SR_*",
        "select -assert-count 10 w:code w:code_n %u %ci1 c:* %i",
        "select -assert-count 10 w:code w:code_n %u %ci1 t:$_DFF* %i",
        "stat",
    ])
    result = run([yosys, "-p", script], timeout=300, cwd=ROOT)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log[-4000:]
    assert "Latch inferred" not in log
    print(log[log.rfind("=== sar_ctrl ==="):])


def test_cosim_smoke():
    make = require_tool("make")
    require_tool("iverilog")
    ngspice = require_tool("ngspice")

    built = run([make, "-C", "logic"], timeout=120, cwd=ROOT)
    assert built.returncode == 0, built.stdout + built.stderr
    assert (ROOT / "build" / "logic" / "sar_ctrl.vvp").is_file()

    environment = dict(os.environ, OMP_NUM_THREADS="1")

    # Bound the run because ngspice hangs when vvp cannot open its image
    simulated = run([ngspice, "-b", str(SMOKE_DECK)], timeout=60, cwd=ROOT, env=environment)
    log = simulated.stdout + simulated.stderr
    assert simulated.returncode == 0, log[-4000:]
    problems = [line for line in log.splitlines()
                if re.search(r"error|warning|unable to open|mismatched", line, re.IGNORECASE)]
    assert not problems, "\n".join(problems)

    results = dict(RESULT.findall(simulated.stdout))
    print(results)
    for name in ("code", "code_n", "round_en", "cmp_en", "t_done"):
        assert name in results, f"{name} missing from the ngspice output\n" + log[-4000:]

    # Expect decisions 1 0 1 1 0 to leave 01001 and done on the 250 ns clk edge
    assert int(float(results["code"])) == 0b01001
    assert int(float(results["code_n"])) == 0b10110
    assert int(float(results["round_en"])) == 0
    assert int(float(results["cmp_en"])) == 0
    assert 250.0e-9 < float(results["t_done"]) < 250.5e-9
