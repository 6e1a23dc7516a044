"""Tests of the model bench's readers."""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
FIN = 9e9
VDD = 1.2

specification = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(specification)
specification.loader.exec_module(bench)


def write_wrdata(path, columns):
    """Write columns (name to array, time first) as wrdata does with wr_vecnames."""
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(f"{name:<20}" for name in names) + "\n")
        np.savetxt(handle, table, fmt="%.12e")


def uneven_time(start, stop, step, seed):
    rng = np.random.default_rng(seed)
    steps = step * (1 + 0.8 * (rng.random(int((stop - start) / step) + 10) - 0.5))
    time = start + np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def test_collector_coefficients_of_known_currents(tmp_path):
    print("reading two collector currents with known harmonics")
    time = uneven_time(0, 6.2e-9, 1e-12, 1)
    phase = 2 * math.pi * FIN * time
    half_a = 3e-3 + 5.6e-3 * np.cos(phase) + 4.7e-3 * np.cos(2 * phase) + 3.4e-3 * np.cos(3 * phase)
    half_b = 2.5e-3 - 5.0e-3 * np.cos(phase) + 4.0e-3 * np.cos(2 * phase) - 3.0e-3 * np.cos(3 * phase)
    write_wrdata(tmp_path / "collector.txt", {"time": time, "i(vprobe_a)": half_a, "i(vprobe_b)": half_b})

    # linear interpolation lowers order 3 by about 0.25 % at 1 ps steps
    coefficients = bench.collector_coefficients(tmp_path / "collector.txt")
    assert coefficients[0, 0].real == pytest.approx(3e-3, rel=1e-3)
    assert coefficients[1, 0].real == pytest.approx(2.5e-3, rel=1e-3)
    assert abs(coefficients[0, 3]) == pytest.approx(3.4e-3, rel=5e-3)
    assert abs(coefficients[0, 2] - coefficients[1, 2]) == pytest.approx(0.7e-3, rel=1e-2)
    assert abs(coefficients[0, 3] + coefficients[1, 3]) == pytest.approx(0.4e-3, rel=1e-2)


def test_collector_coefficients_refuse_a_missing_or_short_file(tmp_path):
    with pytest.raises(ValueError):
        bench.collector_coefficients(tmp_path / "collector.txt")
    time = uneven_time(0, 3e-9, 1e-12, 2)
    write_wrdata(tmp_path / "collector.txt", {"time": time, "i(vprobe_a)": time, "i(vprobe_b)": time})
    with pytest.raises(ValueError):
        bench.collector_coefficients(tmp_path / "collector.txt")


def test_sense_sizes_of_the_drawn_cell():
    print("reading the sense resistors' units")
    ratio, sense, reference = bench.sense_sizes()
    assert ratio == 30
    unit = 0.01 / math.sqrt(12 * 11.3)
    assert sense == pytest.approx(unit / math.sqrt(5))
    assert reference == pytest.approx(unit / math.sqrt(6))


def test_width_length_refuses_a_line_without_sizes():
    assert bench.width_length("xm1 d g s b sg13_lv_nmos w=4u l=0.5u ng=2") == (4.0, 0.5)
    with pytest.raises(bench.BenchError):
        bench.width_length("xm1 d g s b sg13_lv_nmos ng=2")


def test_comparator_offset_from_its_pairs():
    # preamplifier pair of 200 um2, latch pair of 24 um2 behind a gain of 5
    expected = math.hypot(math.sqrt(2) * 3.9e-3 / math.sqrt(200), math.sqrt(2) * 3.9e-3 / math.sqrt(24) / 5)
    assert bench.comparator_offset_sigma(5.0) == pytest.approx(expected)


def write_whole(folder, code, h2, h3, round_en=0.0):
    time = uneven_time(59e-9, 64.5e-9, 1.5e-12, 3)
    phase = 2 * math.pi * FIN * time
    output = 0.3 * np.cos(phase) + h2 * np.cos(2 * phase + 0.4) + h3 * np.cos(3 * phase + 1.1)
    write_wrdata(folder / "rf_out.txt", {"time": time, "v(rf_out_p)": output / 2, "v(rf_out_n)": -output / 2})
    columns = {"time": time}
    for bit in range(5):
        columns[f"v(code{bit})"] = np.full(time.size, VDD * ((code >> bit) & 1))
    columns["v(round_en)"] = np.full(time.size, round_en)
    write_wrdata(folder / "code.txt", columns)


def test_transistor_rejection_of_a_known_spectrum(tmp_path):
    print("reading H2 and H3 at code 8")
    write_whole(tmp_path, 8, 0.01, 0.3)
    assert bench.transistor_rejection(tmp_path, 8, VDD, FIN, 60.0) == pytest.approx(20 * math.log10(30), abs=0.1)

    # the other order gives the negative
    write_whole(tmp_path, 8, 0.3, 0.01)
    assert bench.transistor_rejection(tmp_path, 8, VDD, FIN, 60.0) == pytest.approx(-20 * math.log10(30), abs=0.1)


def test_transistor_rejection_refuses_the_wrong_code(tmp_path):
    write_whole(tmp_path, 24, 0.01, 0.3)
    with pytest.raises(bench.BenchError):
        bench.transistor_rejection(tmp_path, 8, VDD, FIN, 60.0)
    write_whole(tmp_path, 8, 0.01, 0.3, round_en=VDD)
    with pytest.raises(bench.BenchError):
        bench.transistor_rejection(tmp_path, 8, VDD, FIN, 60.0)


def test_report_lines():
    text = "trial 1\nreport diff_16 -1.88027E-05\nreport diff_Note: split\nreport gain 4.9\n"
    assert dict(bench.REPORT_LINE.findall(text)) == {"diff_16": "-1.88027E-05", "gain": "4.9"}


def test_monte_carlo_record_of_the_review_runs():
    print("reading the Monte Carlo record")
    corner, fin, values, origin = bench.record_draws()
    assert corner == "slow_cold" and fin == 10e9
    assert values.size == 16
    assert np.median(values) == pytest.approx(46.2, abs=0.05)
    assert origin[1].startswith("make monte_carlo")


def test_monte_carlo_record_refuses_a_short_table(tmp_path, monkeypatch):
    text = (ROOT / "doc" / "review_runs.md").read_text()
    lines = [line for line in text.splitlines() if not line.startswith("| 70016 ")]
    page = tmp_path / "review_runs.md"
    page.write_text("\n".join(lines) + "\n")
    monkeypatch.setattr(bench, "RECORD", page)
    with pytest.raises(bench.BenchError):
        bench.record_draws()
    page.write_text(text.replace("## Monte Carlo of calibration", "## Other runs"))
    with pytest.raises(bench.BenchError):
        bench.record_draws()


def test_whole_circuit_windows_follow_each_other():
    timing = bench.windows()
    assert timing.test + bench.WHOLE_PERIODS / bench.AGREEMENT_FIN_HZ * 1e9 <= timing.switch
    assert timing.switch < timing.late
    assert timing.late + bench.WHOLE_PERIODS / bench.LATE_FIN_HZ * 1e9 < timing.load < timing.calibrated
    assert timing.calibrated + bench.WHOLE_PERIODS / bench.LATE_FIN_HZ * 1e9 <= timing.stop


def test_whole_circuit_input_is_stepped():
    print("stepping the input sources of whole_circuit.inc")
    text = bench.stepped_input((ROOT / "benches" / "whole_circuit.inc").read_text())
    assert "vrf_p" not in text and text.count("fin_late*max(time - fin_switch, 0)") == 2
    assert "brf_n rf_src_n 0 v = -0.4472*rf_level*" in text
    with pytest.raises(bench.BenchError):
        bench.stepped_input(text)
