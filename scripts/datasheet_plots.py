#!/usr/bin/env python3
"""Datasheet plots from the run folders of a sign-off run."""

import argparse
import csv
import importlib.util
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from saptrim import spectrum, waveform  # noqa: E402

CORNERS = ["tt", "slow_cold", "fast_hot"]
ORDERS = [1, 2, 3, 4, 5]
PERIODS = 36
WHERE = re.compile(r"^(\w+) fin=(\S+?)(?: sample (\d+))?$")


def progress(message):
    print(f"datasheet_plots: {message}", flush=True)


def finish(figure, axes, xlabel, ylabel, title, path):
    """Label, save and close one plot."""
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def read_values(run):
    """Return the records of the whole circuit's values.csv."""
    path = run / "saptrim_tripler" / "spec" / "values.csv"
    if not path.is_file():
        raise SystemExit(f"datasheet_plots: error: {path} not found")
    with path.open() as handle:
        return list(csv.DictReader(handle))


def parse_where(text):
    match = WHERE.match(text)
    if not match:
        return None
    corner, fin, sample = match.groups()
    return corner, float(fin), None if sample is None else int(sample)


def run_folder(bench_folder, corner, fin, sample):
    name = f"{corner}_fin_{fin:.1f}" + ("" if sample is None else f"_sample_{sample}")
    folder = bench_folder / name
    if not folder.is_dir():
        raise SystemExit(f"datasheet_plots: error: {folder} not found")
    return folder


def uncalibrated_start(post_command):
    """Read the window starts from the post step's command line in the run folder."""
    text = post_command.read_text()
    starts = {}
    for key in ("uncal-start", "cal-start"):
        match = re.search(rf"--{key} (\S+)", text)
        if not match:
            raise SystemExit(f"datasheet_plots: error: {post_command} has no --{key}")
        starts[key] = float(match.group(1))
    return starts


def plot_spectrum(run, records, out):
    """Harmonics before and after calibration in the run with the least rejection before it."""
    uncalibrated = [record for record in records if record["row"] == "h2_rejection_uncalibrated"]
    if not uncalibrated:
        raise SystemExit("datasheet_plots: error: no h2_rejection_uncalibrated values")
    chosen = min(uncalibrated, key=lambda record: float(record["value"]))
    corner, fin, sample = parse_where(chosen["where"])
    folder = run_folder(run / "saptrim_tripler" / "spec" / "calibration", corner, fin, sample)
    starts = uncalibrated_start(folder / "post.log.cmd")
    progress(f"spectrum from {folder}")

    data = waveform.read_wrdata(folder / "rf_out.txt", ["v(rf_out_p)", "v(rf_out_n)"])
    output = spectrum.differential(data["v(rf_out_p)"], data["v(rf_out_n)"])
    levels = {}
    for label, key in (("before calibration (code 16)", "uncal-start"), ("after calibration", "cal-start")):
        amplitudes = spectrum.harmonics(data["time"], output, fin, starts[key] * 1e-9, PERIODS, ORDERS)
        levels[label] = [spectrum.dbm(amplitudes[order]) for order in ORDERS]

    figure, axes = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    width = 0.38
    positions = np.arange(len(ORDERS))
    floor = -90
    for offset, (label, values) in zip((-width / 2, width / 2), levels.items()):
        axes.bar(positions + offset, np.array(values) - floor, width, bottom=floor, label=label)
    axes.set_xticks(positions, [f"{order}f0\n{order * fin / 1e9:g} GHz" for order in ORDERS])
    axes.set_ylabel("output power (dBm)")
    axes.set_ylim(floor, 10)
    axes.set_title(f"Output spectrum, {corner}, fin {fin / 1e9:g} GHz, mismatch sample {sample}",
                   fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(axis="y", alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "datasheet_spectrum.png")
    plt.close(figure)


def plot_p3(records, out):
    """Third-harmonic output against input frequency at each corner."""
    points = {corner: {} for corner in CORNERS}
    for record in records:
        if record["row"] not in ("p3_center", "p3_band_edges"):
            continue
        corner, fin, _ = parse_where(record["where"])
        points[corner][fin] = float(record["value"])
    if not all(points.values()):
        raise SystemExit("datasheet_plots: error: P3 values missing at a corner")

    figure, axes = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    for corner in CORNERS:
        frequencies = sorted(points[corner])
        axes.plot([3 * fin / 1e9 for fin in frequencies], [points[corner][fin] for fin in frequencies],
                  marker="o", label=corner)
    axes.plot([24, 27, 30], [-5, -2, -5], color="grey", linestyle="none", marker="_", markersize=14,
              label="least allowed")
    finish(figure, axes, "output frequency (GHz)", "P3 into 100 ohm (dBm)",
           "Third-harmonic output, code 16, before calibration", out / "datasheet_p3.png")


def model_folder(run, corner):
    folder = run / "saptrim_tripler" / "spec" / "model" / corner
    if not folder.is_dir():
        raise SystemExit(f"datasheet_plots: error: {folder} not found")
    return folder


def read_csv(path):
    if not path.is_file():
        raise SystemExit(f"datasheet_plots: error: {path} not found")
    return np.genfromtxt(path, delimiter=",", names=True)


def printed(log, name):
    """Return a figure that a bench printed as name = number."""
    match = re.search(rf"^{name} = (\S+)$", log.read_text(), re.MULTILINE)
    if not match:
        raise SystemExit(f"datasheet_plots: error: {log} does not print {name}")
    return float(match.group(1))


def plot_code(run, sweep, out):
    """H2 rejection against trim code from the model and from the transistors."""
    figure, axes = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    for corner in CORNERS:
        folder = model_folder(run, corner)
        curve = read_csv(folder / "model_curve.csv")
        line, = axes.plot(curve["code"], curve["model_h2_rejection_db"], label=f"model, {corner}")
        code = printed(folder / "command.log", "test_code")
        axes.plot([code], [printed(folder / "command.log", "transistor_h2_rejection_db")], marker="o",
                  linestyle="none", color=line.get_color())
    if sweep is not None:
        points = read_csv(sweep)
        axes.plot(points["code"], points["h2_rejection_db"], marker="s", linestyle="none", color="black",
                  label="transistors, tt (make h2_vs_code)")
    axes.axhline(30, color="grey", linestyle="--", label="30 dB")
    finish(figure, axes, "trim code", "H3 over H2 (dB)",
           "Nominal circuit at 9 GHz; dots: transistors at code 8 in the model bench",
           out / "datasheet_h2_code.png")


def monte_carlo_record():
    """Return the corner, fin and after-calibration rejections of the Monte Carlo record."""
    path = ROOT / "benches" / "model.py"
    specification = importlib.util.spec_from_file_location("model_bench", path)
    bench = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(bench)
    try:
        corner, fin, values, origin = bench.record_draws()
    except bench.BenchError as error:
        raise SystemExit(f"datasheet_plots: error: {error}") from None
    return corner, fin, values, origin


def plot_yield(run, out):
    """Share of draws under each rejection after calibration: the model at 10 GHz and the Monte Carlo."""
    corner_mc, fin_mc, record, origin = monte_carlo_record()
    column = f"calibrated_h2_rejection_{fin_mc / 1e9:g}g_db"
    figure, axes = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    for corner in CORNERS:
        draws = read_csv(model_folder(run, corner) / "model_draws.csv")
        if column not in draws.dtype.names:
            raise SystemExit(f"datasheet_plots: error: model_draws.csv at {corner} has no {column}")
        values = np.sort(draws[column])
        axes.plot(values, 100 * np.arange(1, values.size + 1) / values.size,
                  label=f"model, {corner}, {values.size} draws")
    values = np.sort(record)
    axes.step(values, 100 * np.arange(1, values.size + 1) / values.size, where="post", marker="o",
              markersize=3, color="black",
              label=f"transistors, {corner_mc}, {values.size} draws ({' '.join(origin[1].split()[:2])})")
    for limit in (30, 40):
        axes.axvline(limit, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlim(20, 80)
    axes.set_ylim(0, 100)
    finish(figure, axes, "H3 over H2 after calibration (dB)", "draws at or under (%)",
           f"Calibrated H2 at {fin_mc / 1e9:g} GHz: model with the area residue, and Monte Carlo",
           out / "datasheet_yield.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="the build/signoff folder of the run")
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="folder for the PNG files")
    parser.add_argument("--sweep", type=Path,
                        help="CSV of code and h2_rejection_db from the transistors' code sweep")
    arguments = parser.parse_args()

    # plot each curve
    records = read_values(arguments.run)
    plot_spectrum(arguments.run, records, arguments.out)
    plot_p3(records, arguments.out)
    plot_code(arguments.run, arguments.sweep, arguments.out)
    plot_yield(arguments.run, arguments.out)
    progress(f"plots written to {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
