"""Core halves post and isolation split."""

import cmath
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import core_isolation  # noqa: E402

FIN = 10e9
FIGURE = re.compile(r"^(\w+) = (\S+)$")
COLUMNS = ["v(rf_out_p)", "v(rf_out_n)", "v(xdut.base_a)", "v(xdut.base_b)", "v(xdut.col_a)",
           "v(xdut.col_b)", "i(v.xdut.xcore.vca)", "i(v.xdut.xcore.vcb)"]


def tone(time, amplitude, order, degrees=0.0):
    return amplitude * np.cos(2 * math.pi * order * FIN * time + math.radians(degrees))


def halves(ratio_db=0.2, skew_deg=0.3, i2_a=(2.0, 60.0), i2_b=(1.6, 66.0)):
    """Return waveforms of two halves with known drive and 2f0 current."""
    time = np.arange(0, 64e-9, 1e-12)
    current_a = 2.8e-3 + tone(time, i2_a[0] * 1e-3, 2, i2_a[1])
    current_b = 2.6e-3 + tone(time, i2_b[0] * 1e-3, 2, i2_b[1])
    return {
        "time": time,
        "v(rf_out_p)": tone(time, 0.01, 2, 30) / 2 + tone(time, 0.5, 3) / 2,
        "v(rf_out_n)": -tone(time, 0.01, 2, 30) / 2 - tone(time, 0.5, 3) / 2,
        "v(xdut.base_a)": 0.55 + tone(time, 0.38 * 10 ** (ratio_db / 20), 1, skew_deg),
        "v(xdut.base_b)": 0.55 - tone(time, 0.38, 1),
        "v(xdut.col_a)": 1.0 + tone(time, 0.4, 3) + tone(time, 0.017, 2),
        "v(xdut.col_b)": 1.0 - tone(time, 0.4, 3) + tone(time, 0.017, 2),
        "i(v.xdut.xcore.vca)": current_a,
        "i(v.xdut.xcore.vcb)": current_b,
    }


def write_wrdata(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(f"{name:<22}" for name in names) + "\n")
        np.savetxt(handle, np.column_stack([columns[name] for name in names]), fmt="%.12e")


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_FIN=f"{FIN:g}")
    result = subprocess.run([sys.executable, str(ROOT / "benches/post_core_halves.py"),
                             "--start", "60", "--periods", "36"],
                            env=environment, capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result.returncode, result.stderr, figures


def test_post_reads_drive_current_and_harmonics(tmp_path):
    # write halves 0.2 dB and 0.3 degree apart with known 2f0 currents
    write_wrdata(tmp_path / "halves.txt", halves())
    status, stderr, figures = run_post(tmp_path)
    assert status == 0, stderr
    assert math.isclose(figures["h2_rejection_db"], 20 * math.log10(50), abs_tol=0.05)
    assert math.isclose(figures["base_ratio_db"], 0.2, abs_tol=0.005)
    assert math.isclose(figures["base_phase_deg"], 0.3, abs_tol=0.01)
    assert math.isclose(figures["i0_a_ma"], 2.8, abs_tol=0.005)
    assert math.isclose(figures["i0_b_ma"], 2.6, abs_tol=0.005)
    difference = (cmath.rect(2.0, math.radians(60)) - cmath.rect(1.6, math.radians(66))) / 2 * 1e3
    assert math.isclose(figures["i2_diff_re_ua"], difference.real, abs_tol=2)
    assert math.isclose(figures["i2_diff_im_ua"], difference.imag, abs_tol=2)
    assert math.isclose(figures["col_3f_diff_mv"], 800, rel_tol=0.01)
    assert figures["col_3f_cm_mv"] < 0.1
    assert math.isclose(figures["col_2f_cm_mv"], 17, rel_tol=0.01)
    assert figures["col_2f_diff_mv"] < 0.1


def test_post_signs_follow_the_halves(tmp_path):
    # write half a weaker and late, and its 2f0 current the smaller one
    write_wrdata(tmp_path / "halves.txt", halves(-0.5, -1.0, i2_a=(1.6, 66.0), i2_b=(2.0, 60.0)))
    status, stderr, figures = run_post(tmp_path)
    assert status == 0, stderr
    assert math.isclose(figures["base_ratio_db"], -0.5, abs_tol=0.005)
    assert math.isclose(figures["base_phase_deg"], -1.0, abs_tol=0.01)
    assert figures["i2_diff_re_ua"] < 0


def test_post_fails_without_a_column(tmp_path):
    # write the halves without half b's ammeter
    columns = halves()
    del columns["i(v.xdut.xcore.vcb)"]
    write_wrdata(tmp_path / "halves.txt", columns)
    status, stderr, _ = run_post(tmp_path)
    assert status == 1
    assert "missing column" in stderr


def test_post_fails_on_a_missing_file(tmp_path):
    status, stderr, _ = run_post(tmp_path)
    assert status == 1
    assert "not found" in stderr


def figures_at(h2, h3=500.0, balance=0.0):
    return {"out_h2_re_mv": h2.real, "out_h2_im_mv": h2.imag, "out_h3_mv": h3,
            "i0_a_ma": 2.8 + balance, "i0_b_ma": 2.8 - balance}


def test_trim_split_finds_null_floor_and_balance():
    # H2 = slope (code - 13) + 2 mV at right angles, currents equal at code 14
    slope = cmath.rect(5.0, math.radians(80))
    across = 2.0 * slope / abs(slope) * 1j

    def at(code):
        return figures_at(slope * (code - 13) + across, balance=0.03 * (code - 14))

    balance, null, floor = core_isolation.trim_split(at(12), at(16), 12, 16)
    assert math.isclose(balance, 14, abs_tol=1e-9)
    assert math.isclose(null, 13, abs_tol=1e-9)
    assert math.isclose(floor, 20 * math.log10(500 / 2), abs_tol=1e-9)

    # the same from the runs in the other order
    assert core_isolation.trim_split(at(16), at(12), 16, 12) == pytest.approx((14, 13, floor))


def test_trim_split_refuses_equal_codes():
    with pytest.raises(ValueError):
        core_isolation.trim_split(figures_at(1 + 1j), figures_at(2 + 1j), 16, 16)


def test_read_figures_fails_on_a_garbled_log(tmp_path):
    (tmp_path / "post.log").write_text("out_h2_re_mv = 1.0\nout_h2_im_mv = nonsense\n")
    with pytest.raises(ValueError):
        core_isolation.read_figures(tmp_path)


def test_split_model_scales_each_group():
    card = """.subckt npn13G2 c b e bn
.param Nx=1
+mm_ok=1
.param qarea='agauss(1, 0.1, (mm_ok != 1 ? 0 : 1))'
Qnpn13G2 c b e s1 t npn13G2_NX_vbic dtemp=dtemp m=1 area=qarea
.model npn13G2_NX_vbic npn
""" + "".join(f"+ {name} = '2*Nx'\n" for names in core_isolation.GROUPS.values() for name in names) + \
        "+ tf = 1e-13\n.ends npn13G2\n"
    model = core_isolation.split_model(card)
    assert "agauss" not in model and "area=1" in model
    assert "+ is = '(2*Nx)*a_sat'" in model
    assert "+ re = '(2*Nx)/a_res'" in model
    assert "+ rth = '(2*Nx)/a_thermal'" in model
    assert "+ cjc = '(2*Nx)*a_cbc'" in model
    assert "+ tf = 1e-13" in model

    # a card without one of the scaled parameters must fail
    with pytest.raises(ValueError):
        core_isolation.split_model(card.replace("+ cjc = '2*Nx'\n", ""))
