"""Review table's Monte Carlo section on generated run folders."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
SEED = 7
RECORD = "commit 1234abc\nseed 7\ndraws {draws}\ncorner slow_cold\nfin 10e9\n"
# H2 rejection at code 16, after calibration, and the end code of each draw
DRAWS = [(29.0, 35.0, 14), (41.0, 28.5, 17), (33.0, 45.0, 19), (38.0, 41.5, 16)]
KEPT = "## Drive sweep (R1)\n\nRecorded table of an earlier run.\n"


def write_draw(build, sample, before, after, code, corner="slow_cold", post=None):
    folder = build / f"monte_carlo/spec/monte_carlo/{corner}_fin_10000000000.0_sample_{sample}"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(
        f"* run at ss, 1.14 V, -40 C\n.lib /kit/cornerHBT.lib hbt_wcs_mismatch\n"
        f".option seed={sample}\n.param vdd=1.14\n.param fin=10000000000.0\n.include cells.spice\n")
    (folder / "run.log").write_text("cal_vce_max_v = 1.42\n")
    (folder / "post.log").write_text(post if post is not None else
                                     f"h2_uncal_rejection_db = {before}\nh2_rejection_db = {after}\ncal_code = {code}\n")


def write_build(build, draws, order=None):
    build.mkdir(parents=True, exist_ok=True)
    (build / "monte_carlo.run").write_text(RECORD.format(draws=len(draws)))
    for index in order or range(len(draws)):
        write_draw(build, SEED * 10000 + index + 1, *draws[index])


def table(build, page):
    done = subprocess.run([sys.executable, "scripts/review_table.py", "--build", str(build),
                           "--output", str(page), "--csv", str(build / "h2.csv")],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)
    return done.returncode, done.stdout


def test_monte_carlo_rows_median_and_counts(tmp_path):
    # write the draws in both orders and expect the same page
    pages = []
    for name, order in (("forward", [0, 1, 2, 3]), ("backward", [3, 2, 1, 0])):
        build = tmp_path / name
        write_build(build, DRAWS, order)
        page = tmp_path / f"{name}.md"
        page.write_text(KEPT)
        status, output = table(build, page)
        assert status == 0, output
        pages.append(page.read_text())
    assert pages[0] == pages[1]
    text = pages[0]

    assert "| 70001 | 29.0 dB | 35.0 dB | 14 |" in text
    assert "| 70002 | 41.0 dB | 28.5 dB | 17 |" in text
    assert "| Median | 35.5 dB | 38.2 dB |" in text
    assert "| Under 30 dB | 1 of 4 | 1 of 4 |" in text
    assert "| Under 40 dB | 3 of 4 | 2 of 4 |" in text
    assert "Made on commit 1234abc by `make monte_carlo MC_DRAWS=4`" in text
    assert "samples 70001 to 70004 (seed 7)" in text
    assert "Recorded table of an earlier run." in text


def test_missing_draw_fails(tmp_path):
    build = tmp_path / "build"
    write_build(build, DRAWS)
    (build / "monte_carlo.run").write_text(RECORD.format(draws=5))
    page = tmp_path / "page.md"
    page.write_text(KEPT)
    status, output = table(build, page)
    assert status == 1
    assert "no run of sample 70005" in output
    assert page.read_text() == KEPT


def test_garbled_figure_fails(tmp_path):
    build = tmp_path / "build"
    write_build(build, DRAWS[:3])
    (build / "monte_carlo.run").write_text(RECORD.format(draws=4))
    write_draw(build, 70004, 0, 0, 0, post="h2_uncal_rejection_db = 33\nh2_rejection_db = nan\ncal_code = 16\n")
    status, output = table(build, tmp_path / "page.md")
    assert status == 1
    assert "no h2_rejection_db" in output
    assert not (tmp_path / "page.md").exists()


def test_run_at_another_corner_fails(tmp_path):
    build = tmp_path / "build"
    write_build(build, DRAWS[:1])
    (build / "monte_carlo.run").write_text(RECORD.format(draws=2))
    write_draw(build, 70002, 30, 40, 16, corner="tt")
    status, output = table(build, tmp_path / "page.md")
    assert status == 1
    assert "run at tt" in output


def test_missing_record_fails(tmp_path):
    build = tmp_path / "build"
    write_build(build, DRAWS)
    (build / "monte_carlo.run").unlink()
    status, output = table(build, tmp_path / "page.md")
    assert status == 1
    assert "monte_carlo.run: file not found" in output


def test_not_run_keeps_nothing_to_keep(tmp_path):
    status, output = table(tmp_path / "empty", tmp_path / "page.md")
    assert status == 0, output
    assert "Not run yet (`make monte_carlo`)." in (tmp_path / "page.md").read_text()


def test_monte_carlo_bench_is_the_calibration_bench():
    import tomllib

    main = tomllib.loads((ROOT / "signoff/saptrim_tripler.toml").read_text())
    runs = tomllib.loads((ROOT / "runs/monte_carlo.toml").read_text())
    benches = {bench["name"]: (bench.get("deck"), bench.get("post")) for bench in main["bench"] + runs["bench"]}
    assert benches["monte_carlo"] == benches["calibration"]


def write_late_lo(build, corner, peak, settle):
    folder = build / f"lo_late_10g/spec/lo_late/{corner}_fin_10000000000.0"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(".param vdd=1.2\n.param fin=10000000000.0\n.include cells.spice\n")
    (folder / "run.log").write_text(f"vce_max_v = {peak}\n")
    (folder / "post.log").write_text(f"settle_ns = {settle}\npeak_current_ma = 4.5\ncurrent_error_pct = 0.4\n")


def test_late_lo_rows_in_corner_order(tmp_path):
    # write the corners out of order, and one run without its post figures
    build = tmp_path / "build"
    write_late_lo(build, "fast_hot", 1.406, 39.0)
    write_late_lo(build, "tt", 1.376, 34.7)
    folder = build / "lo_late_10g/spec/lo_late/slow_cold_fin_10000000000.0"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(".param vdd=1.14\n.include cells.spice\n")
    page = tmp_path / "page.md"
    status, output = table(build, page)
    assert status == 0, output
    text = page.read_text()
    assert "## LO after the supply at 10 GHz (E2)" in text
    rows = [line for line in text.splitlines() if line.startswith(("| tt", "| slow_cold", "| fast_hot"))]
    assert rows == ["| tt | 1.376 V | 34.7 ns | 4.50 mA | 0.40 % |",
                    "| slow_cold | failed | failed | failed | failed |",
                    "| fast_hot | 1.406 V | 39.0 ns | 4.50 mA | 0.40 % |"]


def test_late_lo_not_run(tmp_path):
    page = tmp_path / "page.md"
    status, output = table(tmp_path / "build", page)
    assert status == 0, output
    assert "Not run yet (`make lo_late_10g`)." in page.read_text()


def test_run_settings_and_sample_numbers(tmp_path):
    from saptrim import waveform

    # a mismatch run and a run without mismatch, and a folder without run.sp
    missing, nominal = tmp_path / "missing", tmp_path / "nominal"
    write_draw(tmp_path, 70003, 35.0, 41.0, 17)
    folder = next((tmp_path / "monte_carlo/spec/monte_carlo").iterdir())
    assert waveform.run_settings(folder) == {"seed": 70003, "vdd": 1.14, "fin": 1e10}
    nominal.mkdir()
    (nominal / "run.sp").write_text(".param vdd=1.2\n.option seed=5\n.include cells.spice\n.param fin=1\n")
    assert waveform.run_settings(nominal) == {"seed": None, "vdd": 1.2}
    missing.mkdir()
    with pytest.raises(waveform.WaveformError, match="run.sp: file not found"):
        waveform.run_settings(missing)
    assert [waveform.mismatch_sample(7, draw) for draw in (1, 2, 16)] == [70001, 70002, 70016]
    assert waveform.mismatch_sample(4, 1) == 40001
