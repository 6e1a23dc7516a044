"""Calibration demo on generated run folders."""

import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

import calibration_demo  # noqa: E402

FIN = 9e9
VDD = 1.2
SEED = 30001
BALANCE = 12.3
STEP_MV = 3.3
SEARCH_NS = [81, 101, 121, 141, 161, 181]
BEFORE_DBM = {1: -30.0, 2: -32.0, 3: 0.0, 4: -40.0, 5: -25.0}
AFTER_DBM = {1: -30.0, 2: -55.0, 3: 0.0, 4: -40.0, 5: -25.0}


def write_wrdata(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(f"{name:<20}" for name in names) + "\n")
        np.savetxt(handle, table, fmt="%.12e")


def search(balance):
    """Return the code after edges 2 to 7 and the difference and decision of each trial."""
    codes, differences, decisions = [16], [], []
    code = 16
    for bit in range(4, -1, -1):
        difference = -STEP_MV * (code - 0.5 - balance)
        decision = int(difference < 0)
        differences.append(difference)
        decisions.append(decision)
        if decision:
            code -= 1 << bit
        if bit:
            code += 1 << (bit - 1)
        codes.append(code)
    return codes, differences, decisions


def write_run(folder, gain_db=23.0, balance=BALANCE):
    """Write a run folder of the demo bench: a search toward balance and two spectra."""
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("* run at tt, 1.2 V, 27 C\n.param vdd=1.2\n.param fin=9000000000.0\n"
                                   ".include cells.spice\n.param fin=9e9\n")
    codes, differences, decisions = search(balance)
    (folder / "post.log").write_text(f"h2_uncal_rejection_db = 32\nh2_rejection_db = {32 + gain_db}\n"
                                     f"cal_code = {codes[-1]}\n")

    # trials: the search starts at 81 ns and each trial is decided while clk is low
    time = np.arange(0, 194e-9, 10e-12)
    phase = (time * 1e9 - 1) % 20
    clk = np.where((phase >= 0) & (phase < 10), VDD, 0.0)
    start, done = SEARCH_NS[0], SEARCH_NS[-1]
    code = np.full(time.shape, 16)
    difference = np.full(time.shape, differences[0])
    decision = np.ones(time.shape)
    for index, edge in enumerate(SEARCH_NS):
        after = time * 1e9 >= edge + 0.2
        code[after] = codes[index]
        if index < 5:
            difference[after] = differences[index]
            low = after & (phase >= 10.5)
            decision[low] = decisions[index]
    final = time * 1e9 >= done + 0.2
    decision[final] = 1
    round_en = np.where((time * 1e9 >= start + 0.2) & ~final, VDD, 0.0)
    before = time * 1e9 < start
    difference[before] = 7.0
    difference[final] = -0.4
    columns = {"time": time, "v(clk)": clk}
    for bit in range(5):
        columns[f"v(code{bit})"] = ((code >> bit) & 1) * VDD
    columns["v(round_en)"] = round_en
    columns["v(cmp_out)"] = decision * VDD
    columns["v(xdut.sense_a)"] = 1.05 + difference / 2e3
    columns["v(xdut.sense_b)"] = 1.05 - difference / 2e3
    write_wrdata(folder / "trials.txt", columns)

    # output: one spectrum until 100 ns, the other after
    time = np.arange(0, 194e-9, 1e-12)
    output = np.zeros(time.shape)
    for order in range(1, 6):
        for levels, inside in ((BEFORE_DBM, time < 100e-9), (AFTER_DBM, time >= 100e-9)):
            amplitude = math.sqrt(2 * 100 * 1e-3 * 10 ** (levels[order] / 10))
            output[inside] += amplitude * np.sin(2 * math.pi * order * FIN * time[inside] + 0.3 * order)
    write_wrdata(folder / "rf_out.txt", {"time": time, "v(rf_out_p)": output / 2, "v(rf_out_n)": -output / 2})
    return codes, differences, decisions


def run_demo(tmp_path, runs):
    return calibration_demo.main(["--runs", str(runs), "--seed", "3", "--sample", "1", "--out", str(tmp_path / "out")])


def test_search_and_spectra(tmp_path, capsys):
    # generate a draw that calibrates from 16 to 12 and gains 23 dB
    runs = tmp_path / "runs"
    codes, differences, decisions = write_run(runs / f"tt_fin_9000000000.0_sample_{SEED}")
    assert codes == [16, 8, 12, 14, 13, 12]
    assert decisions == [1, 0, 0, 1, 1]

    result = calibration_demo.report(runs / f"tt_fin_9000000000.0_sample_{SEED}")
    assert [row["code"] for row in result["rows"]] == codes
    assert [row["decision"] for row in result["rows"][:-1]] == decisions
    for row, expected in zip(result["rows"], differences):
        assert math.isclose(row["difference_mv"], expected, abs_tol=0.02)
    assert math.isclose(result["before"], 7.0, abs_tol=0.02)
    assert math.isclose(result["after"], -0.4, abs_tol=0.02)
    for order in range(1, 6):
        assert math.isclose(result["power"]["before"][order], BEFORE_DBM[order], abs_tol=0.15)
        assert math.isclose(result["power"]["after"][order], AFTER_DBM[order], abs_tol=0.15)

    # run the whole demo on it
    assert run_demo(tmp_path, runs) == 0
    printed = capsys.readouterr().out
    assert re.search(r"H2\s+18 GHz\s+-32\.0 dBm\s+-55\.0 dBm", printed)
    assert (tmp_path / "out/calibration_demo.png").stat().st_size > 1000


def test_small_gain_fails(tmp_path, capsys):
    runs = tmp_path / "runs"
    write_run(runs / f"tt_fin_9000000000.0_sample_{SEED}", gain_db=4.0)
    assert run_demo(tmp_path, runs) == 1
    assert "less than the 6 dB" in capsys.readouterr().out


def test_missing_figure_fails(tmp_path, capsys):
    folder = tmp_path / "runs" / f"tt_fin_9000000000.0_sample_{SEED}"
    write_run(folder)
    (folder / "post.log").write_text("h2_uncal_rejection_db = 32\nh2_rejection_db = garbled\ncal_code = 12\n")
    assert run_demo(tmp_path, tmp_path / "runs") == 1
    assert "no h2_rejection_db" in capsys.readouterr().out


def test_missing_trials_fail(tmp_path, capsys):
    folder = tmp_path / "runs" / f"tt_fin_9000000000.0_sample_{SEED}"
    write_run(folder)
    (folder / "trials.txt").unlink()
    assert run_demo(tmp_path, tmp_path / "runs") == 1
    assert "trials.txt: file not found" in capsys.readouterr().out


def test_other_sample_is_not_read(tmp_path, capsys):
    write_run(tmp_path / "runs" / f"tt_fin_9000000000.0_sample_{SEED + 1}")
    assert run_demo(tmp_path, tmp_path / "runs") == 1
    assert "0 run folders of sample 30001" in capsys.readouterr().out


def test_missing_package_is_named(monkeypatch, capsys):
    monkeypatch.setattr(calibration_demo, "PACKAGES", ["numpy", "nopackage"])
    assert calibration_demo.main(["--check"]) == 1
    assert "Python package nopackage is missing" in capsys.readouterr().out


def test_demo_runs_the_calibration_bench():
    import tomllib

    main = tomllib.loads((ROOT / "signoff/saptrim_tripler.toml").read_text())
    demo = tomllib.loads((ROOT / "runs/demo.toml").read_text())
    post = {bench["name"]: bench.get("post") for bench in main["bench"] + demo["bench"]}
    deck = {bench["name"]: bench.get("deck") for bench in main["bench"] + demo["bench"]}
    assert post["calibration_demo"] == post["calibration"]
    assert deck["calibration_demo"] == deck["calibration"]
