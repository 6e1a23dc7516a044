"""Review run scripts on generated run folders."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
FIN = 9e9
VDD = 1.2
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def write_wrdata(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(f"{name:<20}" for name in names) + "\n")
        np.savetxt(handle, table, fmt="%.12e")


def run_script(path, folder, arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_FIN=f"{FIN:g}",
                       SIGNOFF_VDD=f"{VDD:g}")
    result = subprocess.run([sys.executable, str(path)] + arguments, cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result.returncode, result.stderr, figures


def test_base_balance_reads_ratio_and_skew(tmp_path):
    # write bases 0.2 dB and 0.3 degree apart
    time = np.arange(0, 200e-9, 2e-12)
    phase = 2 * math.pi * FIN * time
    write_wrdata(tmp_path / "bases.txt", {
        "time": time,
        "v(xdut.base_a)": 0.5 + 0.40 * np.sin(phase),
        "v(xdut.base_b)": 0.5 - 0.40 / 10 ** (0.2 / 20) * np.sin(phase + math.radians(0.3)),
    })

    status, stderr, figures = run_script(ROOT / "benches/post_base_balance.py", tmp_path,
                                         ["--uncal-start", "66", "--cal-start", "188", "--periods", "36"])
    assert status == 0, stderr
    assert math.isclose(figures["base_ratio_uncal_db"], 0.2, abs_tol=1e-3)
    assert math.isclose(figures["base_skew_uncal_deg"], -0.3, abs_tol=1e-3)
    assert math.isclose(figures["base_skew_cal_deg"], -0.3, abs_tol=1e-3)


def test_recalibration_reads_both_codes(tmp_path):
    # write two calibrations ending at 15 and 17
    time = np.arange(0, 354e-9, 2e-12)
    phase = 2 * math.pi * FIN * time
    second = np.where(time < 80e-9, 0.01, np.where(time < 200e-9, 0.001, 0.002))
    output = 0.5 * np.sin(3 * phase) + second * np.sin(2 * phase)
    write_wrdata(tmp_path / "rf_out.txt", {"time": time, "v(rf_out_p)": output / 2,
                                            "v(rf_out_n)": -output / 2})
    coarse = np.arange(0, 354e-9, 0.1e-9)
    code = np.select([coarse < 181e-9, coarse < 241e-9, coarse < 341e-9], [16, 15, 16], 17)
    idle = ((coarse > 181e-9) & (coarse < 241e-9)) | (coarse > 341e-9)
    columns = {"time": coarse}
    columns.update({f"v(code{bit})": VDD * ((code >> bit) & 1) for bit in range(5)})
    columns["v(done)"] = VDD * idle
    columns["v(cmp_en)"] = VDD * ~idle
    write_wrdata(tmp_path / "code.txt", columns)

    status, stderr, figures = run_script(ROOT / "benches/post_recalibration.py", tmp_path,
                                         ["--uncal-start", "66", "--cal-start", "188", "348",
                                          "--periods", "36"])
    assert status == 0, stderr
    assert figures["cal_code_first"] == 15
    assert figures["cal_code_second"] == 17
    assert figures["code_change_lsb"] == 2
    assert figures["done_rises_between"] == 1
    assert figures["cmp_en_rises_between"] == 1
    assert math.isclose(figures["h2_rejection_first_db"] - figures["h2_rejection_second_db"],
                        20 * math.log10(2), abs_tol=0.01)


def test_recalibration_refuses_an_unfinished_search(tmp_path):
    # write a second calibration whose done never rises
    time = np.arange(0, 354e-9, 2e-12)
    output = 0.5 * np.sin(6 * math.pi * FIN * time)
    write_wrdata(tmp_path / "rf_out.txt", {"time": time, "v(rf_out_p)": output / 2,
                                            "v(rf_out_n)": -output / 2})
    coarse = np.arange(0, 354e-9, 0.1e-9)
    columns = {"time": coarse}
    columns.update({f"v(code{bit})": VDD * ((16 >> bit) & 1) * np.ones_like(coarse) for bit in range(5)})
    columns["v(done)"] = VDD * ((coarse > 181e-9) & (coarse < 241e-9))
    columns["v(cmp_en)"] = VDD * ~((coarse > 181e-9) & (coarse < 241e-9))
    write_wrdata(tmp_path / "code.txt", columns)

    status, stderr, _ = run_script(ROOT / "benches/post_recalibration.py", tmp_path,
                                   ["--uncal-start", "66", "--cal-start", "188", "348",
                                    "--periods", "36"])
    assert status == 1
    assert "second calibration did not finish" in stderr


def test_step_core_area_scales_half_a_only(tmp_path):
    status = subprocess.run([sys.executable, "scripts/step_core_area.py", "cells", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert status.returncode == 0, status.stderr
    core = (tmp_path / "tripler_core.spice").read_text()
    assert len(re.findall(r"^xqa\d .*Nx=\{8\*area_a\}$", core, re.MULTILINE)) == 4
    assert len(re.findall(r"^xqb\d .*Nx=8$", core, re.MULTILINE)) == 4
    assert (tmp_path / "input_balun.spice").read_text() == (ROOT / "cells/input_balun.spice").read_text()
