"""Late-LO post script on generated run folders."""

import math

import numpy as np
import pytest

from test_post import FIN, VDD, jittered_time, post, write_wrdata  # noqa: F401

ARGUMENTS = ["--lo-ns", "20", "--hold-ns", "5"]
TARGET = 0.15


def first_period_ma(settle, peak=0.9, error=0.005):
    """Mean current over the first input period after the LO, where the averaged drop peaks."""
    final = TARGET * (1 + error)
    tau = settle / math.log((peak - final) / (0.01 * final))
    period = 1 / FIN
    drop = final + (peak - final) * tau / period * (1 - math.exp(-period / tau))
    return drop / 50 * 1e3


def write_recovery(folder, settle, stop=60e-9, lo=20e-9, peak=0.9, error=0.005, dip=None,
                   dark_spike=None):
    """Sensed drop at target before the LO, then a jump to peak that decays into the band at settle.

    dip = (start, end, depth) pulls the drop under the band between start and end after the LO.
    dark_spike = (time, height) adds a bump one period wide.
    """
    time = jittered_time(stop, 0.5e-12, seed=11)
    final = TARGET * (1 + error)
    tau = settle / math.log((peak - final) / (0.01 * final))
    after = np.clip(time - lo, 0, None)
    drop = np.where(time < lo, TARGET, final + (peak - final) * np.exp(-after / tau))
    if dip is not None:
        start, end, depth = dip
        drop = np.where((after > start) & (after < end), drop - depth, drop)
    if dark_spike is not None:
        moment, height = dark_spike
        drop = np.where(np.abs(time - moment) < 0.5 / FIN, drop + height, drop)
    ripple = 0.02 * np.cos(2 * math.pi * 3 * FIN * time)
    vcc = np.full_like(time, VDD)
    write_wrdata(folder / "servo.txt", {"time": time, "v(vcc)": vcc,
                                        "v(xdut.ct_a)": vcc - drop + ripple,
                                        "v(xdut.ct_b)": vcc - drop - ripple,
                                        "v(xdut.vref)": vcc - TARGET,
                                        "v(xdut.vb_core)": np.full_like(time, 0.5)})


def test_recovery_known_answer(tmp_path, post):
    write_recovery(tmp_path, settle=8e-9)
    status, stderr, figures = post("post_lo_late.py", ARGUMENTS)
    assert status == 0
    assert figures["settle_ns"] == pytest.approx(8.0, abs=0.3)
    assert figures["peak_current_ma"] == pytest.approx(first_period_ma(8e-9), abs=0.3)
    assert figures["current_error_pct"] == pytest.approx(0.5, abs=0.05)


def test_recovery_slower_settling(tmp_path, post):
    write_recovery(tmp_path, settle=16e-9)
    status, stderr, figures = post("post_lo_late.py", ARGUMENTS)
    assert status == 0
    assert figures["settle_ns"] == pytest.approx(16.0, abs=0.3)


def test_recovery_undershoot_counts(tmp_path, post):
    # dip under the band from 20 to 24 ns after the LO, long after the decay has settled
    write_recovery(tmp_path, settle=8e-9, dip=(20e-9, 24e-9, 0.01))
    status, stderr, figures = post("post_lo_late.py", ARGUMENTS)
    assert status == 0
    assert figures["settle_ns"] == pytest.approx(24.0, abs=0.3)


def test_recovery_ignores_peak_before_the_lo(tmp_path, post):
    # a 30 mA bump at 10 ns, in the dark, is not the peak
    write_recovery(tmp_path, settle=8e-9, dark_spike=(10e-9, 1.5))
    status, stderr, figures = post("post_lo_late.py", ARGUMENTS)
    assert status == 0
    assert figures["peak_current_ma"] == pytest.approx(first_period_ma(8e-9), abs=0.3)


def test_recovery_counts_peak_after_the_lo(tmp_path, post):
    # the same bump 20 ns after the LO is the peak and ends the settling
    write_recovery(tmp_path, settle=8e-9, dark_spike=(40e-9, 1.5))
    status, stderr, figures = post("post_lo_late.py", ARGUMENTS)
    assert status == 0
    assert figures["peak_current_ma"] == pytest.approx((TARGET * 1.005 + 1.5) / 50 * 1e3, abs=0.5)
    assert figures["settle_ns"] == pytest.approx(20.0, abs=0.3)


def test_recovery_not_settled_fails(tmp_path, post):
    write_recovery(tmp_path, settle=60e-9)
    status, stderr, figures = post("post_lo_late.py", ARGUMENTS)
    assert status != 0
    assert "settle_ns" not in figures


def test_recovery_lo_outside_record_fails(tmp_path, post):
    write_recovery(tmp_path, settle=8e-9)
    status, stderr, figures = post("post_lo_late.py", ["--lo-ns", "58", "--hold-ns", "5"])
    assert status != 0
    assert "LO" in stderr


def test_recovery_missing_file_fails(tmp_path, post):
    status, stderr, figures = post("post_lo_late.py", ARGUMENTS)
    assert status != 0
    assert "not found" in stderr


def test_recovery_missing_column_fails(tmp_path, post):
    write_recovery(tmp_path, settle=8e-9)
    path = tmp_path / "servo.txt"
    path.write_text(path.read_text().replace("v(xdut.vref)", "v(xdut.vrefx)", 1))
    status, stderr, figures = post("post_lo_late.py", ARGUMENTS)
    assert status != 0
    assert "missing column" in stderr


def test_recovery_garbled_value_fails(tmp_path, post):
    write_recovery(tmp_path, settle=8e-9)
    path = tmp_path / "servo.txt"
    lines = path.read_text().splitlines(keepends=True)
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("".join(lines))
    status, stderr, figures = post("post_lo_late.py", ARGUMENTS)
    assert status != 0
    assert "not a number" in stderr
