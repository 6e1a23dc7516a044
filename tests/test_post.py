"""Post script tests on generated run folders."""

import math
import os
import re
import runpy
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from saptrim import staircase  # noqa: E402

FIN = 9e9
VDD = 1.2
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def jittered_time(stop, mean_step, seed):
    rng = np.random.default_rng(seed)
    count = int(stop / mean_step) + 10
    steps = mean_step * (1 + 0.8 * (rng.random(count) - 0.5))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def write_wrdata(path, columns):
    """Write columns (name to array, time first) as wrdata does with wr_vecnames."""
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(f"{name:<20}" for name in names) + "\n")
        np.savetxt(handle, table, fmt="%.12e")


def settings_for(folder, changes):
    """Return the run's environment variables, with None in changes removing one."""
    settings = {"SIGNOFF_DIR": str(folder), "SIGNOFF_FIN": f"{FIN:g}", "SIGNOFF_VDD": f"{VDD:g}",
                "SIGNOFF_CORNER": "tt", "SIGNOFF_TEMP": "27"}
    settings.update(changes)
    return settings


def read_figures(stdout):
    figures = {}
    for line in stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


@pytest.fixture
def post(monkeypatch, capsys, tmp_path):
    """Run a post script in this interpreter and return its exit status, stderr and figures."""
    def run(script, arguments, **changes):
        path = ROOT / "benches" / script
        for name, value in settings_for(tmp_path, changes).items():
            if value is None:
                monkeypatch.delenv(name, raising=False)
            else:
                monkeypatch.setenv(name, value)
        monkeypatch.setattr(sys, "argv", [str(path)] + arguments)
        try:
            runpy.run_path(str(path), run_name="__main__")
            status = 0
        except SystemExit as stop:
            status = stop.code if isinstance(stop.code, int) else 1
        stdout, stderr = capsys.readouterr()
        print(stdout + stderr)
        return status, stderr, read_figures(stdout)
    return run


def run_separately(script, folder, arguments):
    """Run a post script in its own interpreter from the project root, as a run would."""
    environment = dict(os.environ, **settings_for(folder, {}))
    result = subprocess.run([sys.executable, str(Path("benches") / script)] + arguments,
                            cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
    print(result.stdout + result.stderr)
    return result.returncode, result.stderr, read_figures(result.stdout)


# harmonics

HARMONIC_AMPLITUDES = {1: 0.02, 2: 0.01, 3: 0.2, 5: 0.015}
HARMONIC_ARGUMENTS = ["--start", "2", "--periods", "20"]


def output_pins(time, amplitudes):
    differential = sum(amplitude * np.cos(2 * math.pi * order * FIN * time + 0.4 * order)
                       for order, amplitude in amplitudes.items())
    common = 0.8 + 0.2 * np.cos(2 * math.pi * 2 * FIN * time)
    return common + differential / 2, common - differential / 2


def write_rf_out(folder, amplitudes, stop=5e-9):
    time = jittered_time(stop, 0.5e-12, seed=5)
    positive, negative = output_pins(time, amplitudes)
    write_wrdata(folder / "rf_out.txt", {"time": time, "v(rf_out_p)": positive, "v(rf_out_n)": negative})


def test_harmonics_end_to_end(tmp_path, post):
    write_rf_out(tmp_path, HARMONIC_AMPLITUDES)
    status, stderr, figures = post("post_harmonics.py", HARMONIC_ARGUMENTS)
    assert status == 0
    assert figures["p3_dbm"] == pytest.approx(-6.9897, abs=0.05)
    assert figures["h1_rejection_db"] == pytest.approx(20.0, abs=0.1)
    assert figures["h2_rejection_db"] == pytest.approx(20 * math.log10(20), abs=0.1)
    assert figures["h5_rejection_db"] == pytest.approx(20 * math.log10(0.2 / 0.015), abs=0.1)


def write_servo(folder, settle, stop=5e-9, target=0.15, error=0.01):
    """Sensed drop that rises to target * (1 + error) as a first-order step ending at settle."""
    time = jittered_time(stop, 0.5e-12, seed=7)
    tau = settle / math.log(100 * (1 + error))
    drop = target * (1 + error) * (1 - np.exp(-time / tau))
    ripple = 0.01 * np.cos(2 * math.pi * 2 * FIN * time)
    vcc = np.full_like(time, VDD)
    write_wrdata(folder / "servo.txt", {"time": time, "v(vcc)": vcc,
                                        "v(xdut.ct_a)": vcc - drop + ripple,
                                        "v(xdut.ct_b)": vcc - drop - ripple,
                                        "v(xdut.vref)": vcc - target})


def test_harmonics_servo_settling(tmp_path, post):
    write_rf_out(tmp_path, HARMONIC_AMPLITUDES)
    write_servo(tmp_path, settle=1.2e-9)
    status, stderr, figures = post("post_harmonics.py", HARMONIC_ARGUMENTS + ["--settle-band", "1"])
    assert status == 0
    assert figures["settle_ns"] == pytest.approx(1.2, abs=0.15)
    assert figures["current_error_pct"] == pytest.approx(1.0, abs=0.2)


def test_harmonics_servo_still_moving_fails(tmp_path, post):
    write_rf_out(tmp_path, HARMONIC_AMPLITUDES)
    write_servo(tmp_path, settle=30e-9)
    status, stderr, figures = post("post_harmonics.py", HARMONIC_ARGUMENTS + ["--settle-band", "1"])
    assert status != 0
    assert "settle_ns" not in figures


def test_harmonics_servo_file_missing_fails(tmp_path, post):
    write_rf_out(tmp_path, HARMONIC_AMPLITUDES)
    status, stderr, figures = post("post_harmonics.py", HARMONIC_ARGUMENTS + ["--settle-band", "1"])
    assert status != 0
    assert "settle_ns" not in figures


def test_harmonics_spice_suffix(tmp_path, post):
    write_rf_out(tmp_path, HARMONIC_AMPLITUDES)
    status, stderr, figures = post("post_harmonics.py", HARMONIC_ARGUMENTS, SIGNOFF_FIN="9g")
    assert status == 0
    assert figures["p3_dbm"] == pytest.approx(-6.9897, abs=0.05)


def garble(path, how):
    lines = path.read_text().splitlines(keepends=True)
    if how == "token":
        lines[500] = lines[500].replace("e", "x", 1)
    elif how == "column":
        lines = [" ".join(line.split()[:2]) + "\n" for line in lines]
    elif how == "renamed":
        lines[0] = lines[0].replace("v(rf_out_n)", "v(rf_out_m)")
    elif how == "backward":
        lines[700], lines[701] = lines[701], lines[700]
    elif how == "short_row":
        lines[300] = " ".join(lines[300].split()[:2]) + "\n"
    elif how == "nan":
        fields = lines[400].split()
        lines[400] = " ".join(fields[:2] + ["nan"]) + "\n"
    elif how == "headless":
        lines = lines[1:]
    elif how == "one_row":
        lines = lines[:2]
    elif how == "empty":
        lines = []
    path.write_text("".join(lines))


@pytest.mark.parametrize("how", ["token", "column", "renamed", "backward", "short_row", "nan",
                                 "headless", "one_row", "empty"])
def test_harmonics_garbled_file_fails(tmp_path, post, how):
    write_rf_out(tmp_path, HARMONIC_AMPLITUDES)
    garble(tmp_path / "rf_out.txt", how)
    status, stderr, figures = post("post_harmonics.py", HARMONIC_ARGUMENTS)
    assert status != 0
    assert "rf_out.txt" in stderr
    assert not figures


def test_harmonics_missing_file_fails(tmp_path, post):
    status, stderr, figures = post("post_harmonics.py", HARMONIC_ARGUMENTS)
    assert status != 0
    assert "not found" in stderr
    assert not figures


@pytest.mark.parametrize("setting, value", [("SIGNOFF_FIN", None), ("SIGNOFF_FIN", "fast"),
                                            ("SIGNOFF_DIR", None), ("SIGNOFF_DIR", "/nonexistent/run")])
def test_harmonics_bad_setting_fails(tmp_path, post, setting, value):
    write_rf_out(tmp_path, HARMONIC_AMPLITUDES)
    status, stderr, figures = post("post_harmonics.py", HARMONIC_ARGUMENTS, **{setting: value})
    assert status != 0
    assert setting in stderr or "not a number" in stderr
    assert not figures


def test_harmonics_window_past_data_fails(tmp_path, post):
    write_rf_out(tmp_path, HARMONIC_AMPLITUDES)
    status, stderr, figures = post("post_harmonics.py", ["--start", "4", "--periods", "20"])
    assert status != 0
    assert "outside" in stderr


# calibration

UNCALIBRATED = {1: 0.02, 2: 0.05, 3: 0.2, 5: 0.015}
CALIBRATED = {1: 0.02, 2: 0.002, 3: 0.25, 5: 0.015}
CALIBRATION_ARGUMENTS = ["--uncal-start", "1", "--cal-start", "6", "--periods", "30",
                         "--codefile", "code.txt"]


def write_calibration_run(folder, code=13, done=VDD):
    time = jittered_time(10e-9, 0.5e-12, seed=9)
    before_p, before_n = output_pins(time, UNCALIBRATED)
    after_p, after_n = output_pins(time, CALIBRATED)
    late = time >= 5e-9
    write_wrdata(folder / "rf_out.txt", {"time": time,
                                          "v(rf_out_p)": np.where(late, after_p, before_p),
                                          "v(rf_out_n)": np.where(late, after_n, before_n)})

    # code 16 with done low, then the final code with done as given
    code_time = np.linspace(0.0, 10e-9, 11)
    codes = np.where(code_time >= 5e-9, code, 16)
    columns = {"time": code_time}
    for bit in range(5):
        columns[f"v(code{bit})"] = VDD * ((codes >> bit) & 1)
    columns["v(done)"] = np.where(code_time >= 5e-9, done, 0.0)
    write_wrdata(folder / "code.txt", columns)

    # 30 mA from the supply with a 3 mA ripple at 2 fin, 0.1 mA from the reference
    supply_time = jittered_time(10e-9, 1e-12, seed=11)
    write_wrdata(folder / "supply.txt", {
        "time": supply_time,
        "i(vsupply)": -30e-3 - 3e-3 * np.sin(2 * math.pi * 2 * FIN * supply_time),
        "i(vreflim)": np.full(supply_time.size, -0.1e-3)})


def test_calibration_end_to_end(tmp_path, post):
    write_calibration_run(tmp_path)
    status, stderr, figures = post("post_calibration.py", CALIBRATION_ARGUMENTS)
    assert status == 0
    assert figures["h2_uncal_rejection_db"] == pytest.approx(20 * math.log10(0.2 / 0.05), abs=0.1)
    assert figures["h2_rejection_db"] == pytest.approx(20 * math.log10(0.25 / 0.002), abs=0.1)
    assert figures["p3_cal_dbm"] == pytest.approx(10 * math.log10(0.25 ** 2 / 200 / 1e-3), abs=0.05)
    assert figures["output_ghz"] == pytest.approx(27.0)
    assert figures["cal_code"] == 13


def test_calibration_supply_power(tmp_path, post):
    write_calibration_run(tmp_path)
    status, stderr, figures = post("post_calibration.py", CALIBRATION_ARGUMENTS + ["--supply", "supply.txt"])
    assert status == 0
    assert figures["cal_power_mw"] == pytest.approx(1000 * VDD * 30.1e-3, rel=1e-4)
    assert figures["h2_rejection_db"] == pytest.approx(20 * math.log10(0.25 / 0.002), abs=0.1)


def test_calibration_prints_no_power_without_supply_file(tmp_path, post):
    write_calibration_run(tmp_path)
    status, stderr, figures = post("post_calibration.py", CALIBRATION_ARGUMENTS)
    assert status == 0
    assert "cal_power_mw" not in figures


@pytest.mark.parametrize("damage", ["missing", "short"])
def test_calibration_bad_supply_file_fails(tmp_path, post, damage):
    write_calibration_run(tmp_path)
    path = tmp_path / "supply.txt"
    if damage == "missing":
        path.unlink()
    else:
        lines = path.read_text().splitlines()
        path.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    status, stderr, figures = post("post_calibration.py", CALIBRATION_ARGUMENTS + ["--supply", "supply.txt"])
    assert status != 0
    assert "supply.txt" in stderr or "outside" in stderr
    assert not figures


def test_calibration_other_code(tmp_path, post):
    write_calibration_run(tmp_path, code=18)
    status, stderr, figures = post("post_calibration.py", CALIBRATION_ARGUMENTS)
    assert status == 0
    assert figures["cal_code"] == 18


@pytest.mark.parametrize("done", [0.0, VDD / 2])
def test_calibration_done_not_high_fails(tmp_path, post, done):
    write_calibration_run(tmp_path, done=done)
    status, stderr, figures = post("post_calibration.py", CALIBRATION_ARGUMENTS)
    assert status != 0
    assert "done" in stderr
    assert not figures


def test_calibration_missing_code_file_fails(tmp_path, post):
    write_calibration_run(tmp_path)
    (tmp_path / "code.txt").unlink()
    status, stderr, figures = post("post_calibration.py", CALIBRATION_ARGUMENTS)
    assert status != 0
    assert "code.txt" in stderr


def test_calibration_missing_vdd_fails(tmp_path, post):
    write_calibration_run(tmp_path)
    status, stderr, figures = post("post_calibration.py", CALIBRATION_ARGUMENTS, SIGNOFF_VDD=None)
    assert status != 0
    assert "SIGNOFF_VDD" in stderr


# trim sweep

CLOCK_PERIOD = 4e-9
FIRST_CLOCK = 1e-9
ENABLE = 6e-9
DONE_RISE = 33.3e-9
SWEEP_ARGUMENTS = ["--enable-ns", "6"]
SWEEP_STARTS, SWEEP_DWELLS = staircase.schedule()


def staircase_levels(crossing=13.4):
    """Return a falling staircase of 3 mV steps, one of 2 mV, through zero at crossing."""
    steps = np.full(31, -3e-3)
    steps[20] = -2e-3
    levels = np.concatenate(([0.0], np.cumsum(steps)))
    low = int(crossing)
    return levels - (levels[low] + (crossing - low) * (levels[low + 1] - levels[low]))


def write_sweep_run(folder, done_rises=True, wrong_dwell=None, crossing=13.4):
    time = jittered_time(staircase.sweep_end() + 1e-9, 10e-12, seed=13)

    # clock with 100 ps edges, rising through half supply 50 ps after each period start
    phase = np.mod(time - FIRST_CLOCK, CLOCK_PERIOD)
    clock = VDD * np.clip(np.minimum(phase / 0.1e-9, (CLOCK_PERIOD / 2 + 0.1e-9 - phase) / 0.1e-9), 0, 1)

    # done rises after the seventh clock from enable
    done = VDD * np.clip((time - DONE_RISE) / 0.2e-9 + 0.5, 0, 1) if done_rises else np.zeros_like(time)

    # code 16, then 13 from the seventh clock, then the staircase codes on their schedule
    sweep_code = np.clip(np.searchsorted(SWEEP_STARTS, time, side="right") - 1, 0, 31)
    held_code = sweep_code.copy()
    if wrong_dwell is not None:
        held_code[held_code == wrong_dwell] = wrong_dwell ^ 4
    codes = np.where(time < 33.05e-9, 16, np.where(time < staircase.SWEEP_START, 13, held_code))

    # sensed difference settling in each dwell, with ripple at the input frequency
    levels = staircase_levels(crossing)
    previous = levels[np.maximum(sweep_code - 1, 0)]
    elapsed = time - SWEEP_STARTS[sweep_code]
    sensed = levels[sweep_code] + (previous - levels[sweep_code]) * np.exp(-np.maximum(elapsed, 0) / 0.1e-9)
    sensed = sensed + 0.5e-3 * np.sin(2 * math.pi * FIN * time + 0.2)

    columns = {"time": time, "v(clk)": clock, "v(done)": done}
    for bit in range(5):
        columns[f"v(code{bit})"] = VDD * ((codes >> bit) & 1)
    columns["v(xdut.sense_a)"] = 1.0 + sensed / 2
    columns["v(xdut.sense_b)"] = 1.0 - sensed / 2
    write_wrdata(folder / "sweep.txt", columns)
    return levels


def test_trim_sweep_end_to_end(tmp_path, post):
    levels = write_sweep_run(tmp_path)
    status, stderr, figures = post("post_trim_sweep.py", SWEEP_ARGUMENTS)
    assert status == 0
    assert figures["cal_clocks"] == 7
    assert figures["cal_code"] == 13
    assert figures["code_error_lsb"] == pytest.approx(0.4, abs=0.01)
    assert figures["step_mv_per_lsb"] == pytest.approx(2.0, abs=0.01)
    assert figures["step_mean_mv_per_lsb"] == pytest.approx((levels[24] - levels[9]) / 15 * 1e3, abs=0.01)
    assert figures["crossings"] == 1


def test_trim_sweep_crossing_in_short_dwells_fails(tmp_path, post):
    write_sweep_run(tmp_path, crossing=5.4)
    status, stderr, figures = post("post_trim_sweep.py", SWEEP_ARGUMENTS)
    assert status != 0
    assert "outside codes 9 to 24" in stderr
    assert not figures


def test_trim_sweep_done_never_rises_fails(tmp_path, post):
    write_sweep_run(tmp_path, done_rises=False)
    status, stderr, figures = post("post_trim_sweep.py", SWEEP_ARGUMENTS)
    assert status != 0
    assert "done never rises" in stderr
    assert not figures


def test_trim_sweep_wrong_code_fails(tmp_path, post):
    write_sweep_run(tmp_path, wrong_dwell=22)
    status, stderr, figures = post("post_trim_sweep.py", SWEEP_ARGUMENTS)
    assert status != 0
    assert "dwell of code 22" in stderr


def test_trim_sweep_short_file_fails(tmp_path, post):
    write_sweep_run(tmp_path)

    # end the file inside the dwell of code 31
    path = tmp_path / "sweep.txt"
    lines = path.read_text().splitlines(keepends=True)
    kept = [lines[0]] + [line for line in lines[1:] if float(line.split()[0]) <= staircase.sweep_end() - 1.5e-9]
    path.write_text("".join(kept))

    status, stderr, figures = post("post_trim_sweep.py", SWEEP_ARGUMENTS)
    assert status != 0
    assert "outside the data" in stderr
    assert not figures


def test_trim_sweep_missing_column_fails(tmp_path, post):
    write_sweep_run(tmp_path)
    path = tmp_path / "sweep.txt"
    path.write_text(path.read_text().replace("v(xdut.sense_b)", "v(sense_c)", 1))
    status, stderr, figures = post("post_trim_sweep.py", SWEEP_ARGUMENTS)
    assert status != 0
    assert "v(xdut.sense_b)" in stderr


# own interpreters

def test_harmonics_in_own_process(tmp_path):
    write_rf_out(tmp_path, HARMONIC_AMPLITUDES)
    status, stderr, figures = run_separately("post_harmonics.py", tmp_path, HARMONIC_ARGUMENTS)
    assert status == 0
    assert figures["p3_dbm"] == pytest.approx(-6.9897, abs=0.05)

    garble(tmp_path / "rf_out.txt", "token")
    status, stderr, figures = run_separately("post_harmonics.py", tmp_path, HARMONIC_ARGUMENTS)
    assert status == 1
    assert "is not a number" in stderr
    assert not figures


def test_calibration_in_own_process(tmp_path):
    write_calibration_run(tmp_path)
    status, stderr, figures = run_separately("post_calibration.py", tmp_path, CALIBRATION_ARGUMENTS)
    assert status == 0
    assert figures["cal_code"] == 13
    assert figures["output_ghz"] == pytest.approx(27.0)


def test_trim_sweep_in_own_process(tmp_path):
    write_sweep_run(tmp_path)
    status, stderr, figures = run_separately("post_trim_sweep.py", tmp_path, SWEEP_ARGUMENTS)
    assert status == 0
    assert figures["cal_clocks"] == 7
    assert figures["code_error_lsb"] == pytest.approx(0.4, abs=0.01)


@pytest.mark.parametrize("script", ["post_harmonics.py", "post_calibration.py", "post_trim_sweep.py"])
def test_missing_option_fails(tmp_path, post, script):
    status, stderr, figures = post(script, [])
    assert status != 0
    assert "required" in stderr
    assert not figures
