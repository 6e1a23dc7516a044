# Calibration logic tests

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "logic" / "sar_ctrl.sv"
BENCHES = ROOT / "tests" / "logic"
SMOKE_DECK = ROOT / "tests" / "cases" / "sar_cosim_smoke.sp"

SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$", re.MULTILINE)
UNKNOWN = re.compile(r"^unknown_outputs = (\d+)$", re.MULTILINE)
RESULT = re.compile(r"^result (\w+) = (\S+)$", re.MULTILINE)


def require_tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def run(command, timeout, **options):
    print("running", " ".join(str(part) for part in command), flush=True)
    return subprocess.run(command, capture_output=True, text=True, timeout=timeout, **options)


def run_bench(top, tmp_path):
    iverilog = require_tool("iverilog")
    vvp = require_tool("vvp")
    image = tmp_path / f"{top}.vvp"

    compiled = run([iverilog, "-g2012", "-Wall", "-s", top, "-o", str(image),
                    str(BENCHES / f"{top}.sv"), str(RTL)], timeout=120)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    assert compiled.stderr.strip() == "", compiled.stderr

    simulated = run([vvp, "-n", str(image)], timeout=300, cwd=tmp_path)
    print(simulated.stdout)
    summary = SUMMARY.findall(simulated.stdout)
    assert summary, "no summary line\n" + simulated.stdout + simulated.stderr
    passed, failed = (int(count) for count in summary[-1])
    assert SUMMARY.match(simulated.stdout.rstrip().splitlines()[-1]), "summary is not the last line"
    assert simulated.returncode == 0, simulated.stdout + simulated.stderr
    assert failed == 0
    assert passed > 0
    return simulated.stdout


def test_sar_ctrl_bench(tmp_path):
    run_bench("sar_ctrl_tb", tmp_path)


def test_reset_bench(tmp_path):
    output = run_bench("reset_tb", tmp_path)
    unknown = UNKNOWN.findall(output)
    assert unknown, "no unknown_outputs line"
    assert int(unknown[-1]) == 0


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
