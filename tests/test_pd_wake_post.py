"""Power-down wake post script on generated run folders."""

import math

import numpy as np
import pytest

from test_post import FIN, VDD, jittered_time, post, write_wrdata  # noqa: F401

ARGUMENTS = ["--code", "20", "--load-ns", "2", "--hold-ns", "5", "--periods", "8"]
FALL = 5e-9
SETTLED_V = 0.35
ONE_DB = 10 ** (-1 / 20)


def settled_dbm():
    return 10 * math.log10(SETTLED_V ** 2 / (2 * 100) / 1e-3)


def write_wake(folder, wake, stop=40e-9, fall=FALL, bump=None, codes=None, pd_rises=False):
    """Output whose H3 amplitude rises after pd falls and enters the 1 dB band wake seconds later.

    bump = (start, end, factor) scales H3 between start and end after the fall.
    codes = [(time, code), ...] changes the code at each time; code 20 otherwise.
    """
    time = jittered_time(stop, 0.6e-12, seed=5)
    after = np.clip(time - fall, 0, None)
    tau = wake / math.log(1 / (1 - ONE_DB))
    envelope = np.where(time < fall, 1e-4, SETTLED_V * (1 - np.exp(-after / tau)) + 1e-4)
    if bump is not None:
        start, end, factor = bump
        envelope = np.where((after > start) & (after < end), envelope * factor, envelope)

    # fundamental, H2 and H3 on the differential output
    phase = 2 * math.pi * FIN * time
    differential = 0.5 * np.cos(phase) + 0.05 * np.cos(2 * phase) + envelope * np.cos(3 * phase + 0.4)
    common = 0.3 * np.cos(2 * phase)

    pd = np.where(time < fall, VDD, 0.0) if not pd_rises else np.where(time < fall, 0.0, VDD)
    columns = {"time": time, "v(rf_out_p)": common + differential / 2, "v(rf_out_n)": common - differential / 2,
               "v(pd)": pd}
    code = np.full_like(time, 20.0)
    for moment, value in codes or []:
        code = np.where(time >= moment, value, code)
    for bit in range(5):
        columns[f"v(code{bit})"] = VDD * ((code.astype(int) >> bit) & 1)
    write_wrdata(folder / "pd_wake.txt", columns)


def test_wake_known_answer(tmp_path, post):
    write_wake(tmp_path, wake=12e-9)
    status, stderr, figures = post("post_pd_wake.py", ARGUMENTS)
    assert status == 0
    assert figures["wake_ns"] == pytest.approx(12.0, abs=0.3)
    assert figures["p3_settled_dbm"] == pytest.approx(settled_dbm(), abs=0.1)
    assert figures["code_held"] == 20


def test_wake_slower(tmp_path, post):
    write_wake(tmp_path, wake=24e-9, stop=70e-9)
    status, stderr, figures = post("post_pd_wake.py", ARGUMENTS)
    assert status == 0
    assert figures["wake_ns"] == pytest.approx(24.0, abs=0.3)


def test_wake_counts_a_late_dip(tmp_path, post):
    # a 2 dB dip 16 to 18 ns after the fall, long after the rise has entered the band
    write_wake(tmp_path, wake=8e-9, bump=(16e-9, 18e-9, 10 ** (-2 / 20)))
    status, stderr, figures = post("post_pd_wake.py", ARGUMENTS)
    assert status == 0
    assert figures["wake_ns"] == pytest.approx(18.0, abs=0.6)


def test_wake_counts_an_overshoot(tmp_path, post):
    # a 2 dB overshoot 10 to 14 ns after the fall
    write_wake(tmp_path, wake=6e-9, bump=(10e-9, 14e-9, 10 ** (2 / 20)))
    status, stderr, figures = post("post_pd_wake.py", ARGUMENTS)
    assert status == 0
    assert figures["wake_ns"] == pytest.approx(14.0, abs=0.6)


def test_wake_ignores_bumps_before_the_fall(tmp_path, post):
    write_wake(tmp_path, wake=12e-9, fall=10e-9)
    status, stderr, figures = post("post_pd_wake.py", ARGUMENTS)
    assert status == 0
    assert figures["wake_ns"] == pytest.approx(12.0, abs=0.3)


def test_code_change_is_reported(tmp_path, post):
    # the code falls back to 16 during power-down, then to 4 after the wake
    write_wake(tmp_path, wake=12e-9, codes=[(3.5e-9, 16), (30e-9, 4)])
    status, stderr, figures = post("post_pd_wake.py", ARGUMENTS)
    assert status == 0
    assert figures["code_held"] == 16


def test_code_change_after_wake_is_reported(tmp_path, post):
    write_wake(tmp_path, wake=12e-9, codes=[(30.2e-9, 21)])
    status, stderr, figures = post("post_pd_wake.py", ARGUMENTS)
    assert status == 0
    assert figures["code_held"] == 21


def test_unsettled_record_fails(tmp_path, post):
    write_wake(tmp_path, wake=60e-9)
    status, stderr, figures = post("post_pd_wake.py", ARGUMENTS)
    assert status != 0
    assert "wake_ns" not in figures
    assert "still moves" in stderr


def test_excursion_in_the_settled_window_fails(tmp_path, post):
    # a 2 dB dip 31 to 32 ns after the fall, inside the last 5 ns of the record
    write_wake(tmp_path, wake=8e-9, bump=(31e-9, 32e-9, 10 ** (-2 / 20)))
    status, stderr, figures = post("post_pd_wake.py", ARGUMENTS + ["--drift-db", "1"])
    assert status != 0
    assert "wake_ns" not in figures
    assert "band" in stderr


def test_pd_rising_fails(tmp_path, post):
    write_wake(tmp_path, wake=12e-9, pd_rises=True)
    status, stderr, figures = post("post_pd_wake.py", ARGUMENTS)
    assert status != 0
    assert "pd" in stderr


def test_settled_window_before_the_fall_fails(tmp_path, post):
    write_wake(tmp_path, wake=12e-9)
    status, stderr, figures = post("post_pd_wake.py", ARGUMENTS[:-4] + ["--hold-ns", "38", "--periods", "8"])
    assert status != 0
    assert "does not fit" in stderr


def test_missing_file_fails(tmp_path, post):
    status, stderr, figures = post("post_pd_wake.py", ARGUMENTS)
    assert status != 0
    assert "not found" in stderr


def test_missing_column_fails(tmp_path, post):
    write_wake(tmp_path, wake=12e-9)
    path = tmp_path / "pd_wake.txt"
    path.write_text(path.read_text().replace("v(pd)", "v(pdx)", 1))
    status, stderr, figures = post("post_pd_wake.py", ARGUMENTS)
    assert status != 0
    assert "missing column" in stderr


def test_garbled_value_fails(tmp_path, post):
    write_wake(tmp_path, wake=12e-9)
    path = tmp_path / "pd_wake.txt"
    lines = path.read_text().splitlines(keepends=True)
    lines[700] = lines[700].replace("e", "x", 1)
    path.write_text("".join(lines))
    status, stderr, figures = post("post_pd_wake.py", ARGUMENTS)
    assert status != 0
    assert "not a number" in stderr
