#!/usr/bin/env python3
"""Write doc/review_runs.md from the review runs in build/."""

import argparse
import csv
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from saptrim import waveform  # noqa: E402


# rsense at tt and 27 C, five rppd units of 12 um by 11.3 um in parallel, from an operating point
RSENSE_OHMS = 50.08

# review budget between the bases at a 1 sigma area mismatch
SIGMA_AREA = 0.07
BUDGET_RATIO_PCT = 1.0
BUDGET_SKEW_DEG = 0.5

WINDOW_NS = 60
WINDOW_PERIODS = 36
H2_CODES = [8, 12, 14, 15, 16, 17, 18, 20, 24]

MONTE_CARLO_FIGURES = ["h2_uncal_rejection_db", "h2_rejection_db", "cal_code"]
MONTE_CARLO_BARS_DB = [30, 40]

HEADER = """# Review runs

The runs below answer the review items that need a whole-circuit simulation outside CI
(R1, R10, C4 and E2 of `doc/design_review.rst`), and the Monte Carlo of calibration. This page
is written by `scripts/review_table.py` from the run folders in `build/`, so edit the script,
not the page. A section whose runs are not in `build/` is kept as the page holds it. Every
run is at tt without mismatch unless a sample or a corner is named. The drawn blocks are
extracted as in the main configuration, except the core of the area-step runs.
"""


class RunError(Exception):
    """A run that is missing or cannot be read."""


def progress(message):
    print(f"review_table: {message}", flush=True)


def runs(bench_folder):
    """Return (settings, figures, folder) for every run of one bench, or an empty list."""
    if not bench_folder.is_dir():
        return []
    found = []
    for folder in sorted(bench_folder.iterdir()):
        if (folder / "run.sp").is_file():
            found.append((waveform.run_settings(folder), waveform.run_figures(folder), folder))
    return found


def cpu_time(path):
    """Return the CPU time line written by GNU time for a make target, or None."""
    if not path.is_file():
        return None
    # GNU time puts "Command exited with non-zero status N" above the figures of a failed run
    lines = path.read_text().strip().splitlines()
    text = lines[-1].split() if lines else []
    try:
        wall, user, system = (float(word) for word in text[:3])
    except ValueError:
        return None
    return f"{wall / 60:.1f} minutes of wall time and {(user + system) / 60:.0f} CPU-minutes"


def half_currents(folder, fin):
    """Return the DC current of each half in mA over the harmonics window, from servo.txt."""
    data = waveform.read_wrdata(folder / "servo.txt", ["v(vcc)", "v(xdut.ct_a)", "v(xdut.ct_b)"])
    start = WINDOW_NS * 1e-9
    end = start + WINDOW_PERIODS / fin
    inside = (data["time"] >= start) & (data["time"] <= end)
    time = data["time"][inside]
    currents = []
    for node in ("v(xdut.ct_a)", "v(xdut.ct_b)"):
        drop = data["v(vcc)"][inside] - data[node][inside]
        currents.append(np.trapezoid(drop, time) / (time[-1] - time[0]) / RSENSE_OHMS * 1e3)
    return currents


def number(value, digits=2, unit=""):
    if value is None or (isinstance(value, float) and math.isnan(value)):
        return "failed"
    return f"{value:.{digits}f}" + (f" {unit}" if unit else "")


def timing_line(lines, command, time_file, label="Made by"):
    taken = cpu_time(time_file)
    lines.append(f"{label} `{command}`" + (f", {taken}." if taken else "."))


def drive_sweep(lines, build):
    lines += ["", "## Drive sweep (R1)", ""]
    found = runs(build / "drive_sweep/spec/harmonics")
    if not found:
        lines.append("Not run yet (`make drive_sweep`).")
        return
    lines += [
        "The harmonics bench ran with the source at 1 dB below, at and 1 dB above 0 dBm "
        "available (rf_level 0.891, 1 and 1.122). Each half's DC current is its drop from "
        f"vcc to ct_a or ct_b over the window, divided by rsense ({RSENSE_OHMS} ohm at tt). "
        "The change of P3 is taken against 0 dB at the same input frequency, and vb_core is the "
        "servo's output, averaged over the window.",
        "",
        "| fin | Input | P3 | P3 change | H1 rejection | H2 rejection | Half a | Half b | Servo error | vb_core | Supply power |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    reference = {run[0]["fin"]: run[1].get("p3_dbm") for run in found if run[0]["rf_level"] == 1}
    worst = None
    for setting, values, folder in sorted(found, key=lambda run: (run[0]["fin"], run[0]["rf_level"])):
        fin, level = setting["fin"], setting["rf_level"]
        level_db = 20 * math.log10(level)
        p3 = values.get("p3_dbm")
        change = p3 - reference[fin] if p3 is not None and reference.get(fin) is not None else None
        if change is not None and level < 1:
            worst = change if worst is None or abs(change) > abs(worst) else worst
        try:
            current_a, current_b = half_currents(folder, fin)
        except waveform.WaveformError as error:
            progress(f"error: {error}")
            current_a = current_b = None
        lines.append(f"| {fin / 1e9:g} GHz | {level_db:+.0f} dB | {number(p3, unit='dBm')} | {number(change, unit='dB')} "
                     f"| {number(values.get('h1_rejection_db'), 1, unit='dB')} | {number(values.get('h2_rejection_db'), 1, unit='dB')} "
                     f"| {number(current_a, 3, unit='mA')} | {number(current_b, 3, unit='mA')} "
                     f"| {number(values.get('current_error_pct'), unit='%')} "
                     f"| {number(values.get('vb_core_v'), 3, unit='V')} | {number(values.get('power_mw'), 1, unit='mW')} |")
    lines.append("")
    powers = [(run[1]["power_mw"], run[0]) for run in found if "power_mw" in run[1]]
    if powers:
        power, where = max(powers, key=lambda item: item[0])
        lines += [f"The highest supply power is {power:.1f} mW, at {where['fin'] / 1e9:g} GHz with the input "
                  f"at {20 * math.log10(where['rf_level']):+.0f} dB, against the 40 mW of supply_power.", ""]
    if worst is not None:
        lines.append(f"With 1 dB less drive P3 moves by at most {abs(worst):.2f} dB, against under 1 dB "
                     f"that the review expects with the servo.")
        lines.append("")
    timing_line(lines, "make drive_sweep", build / "drive_sweep.time")


def area_step(lines, build):
    lines += ["", "## Area step (R10)", ""]
    found = runs(build / "area_step/spec/area_step") + runs(build / "area_step_reference/spec/area_step")
    if not found:
        lines.append("Not run yet (`make area_step`).")
        return
    lines += [
        "The core is simulated from its schematic, a copy in `build/area_step_cells` in which the "
        "emitter area (Nx) of every device of half a is scaled by area_a, so it lacks the "
        "extracted core's wiring capacitance. Each run is one calibration. The bases are compared "
        "at fin over 36 periods at code 16 before enable (66 ns) and after done (188 ns). "
        "Ratio is base a over base b, and skew is the phase of base a against base b less "
        "180 degrees. The drop difference is taken over 5 ns from 60 and 188 ns, so it is negative "
        "when half a draws less current. The run without a step is the reference for the copy itself.",
        "",
        "| fin | Area step | Base a | Base b | Ratio at code 16 | Skew at code 16 | Drop a minus b at code 16 "
        "| End code | Ratio after trim | Skew after trim | Drop a minus b after trim "
        "| H2 rejection at code 16 | H2 rejection after trim | P3 after trim |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    scaled = []
    references = []
    least_h2 = None
    for setting, values, _ in sorted(found, key=lambda run: (run[0]["area_a"], run[0]["fin"])):
        step = setting["area_a"] - 1
        ratio, skew = values.get("base_ratio_uncal_db"), values.get("base_skew_uncal_deg")
        if step > 0 and ratio is not None and skew is not None:
            ratio_pct = (10 ** (ratio / 20) - 1) * 100
            scaled.append((setting["fin"], ratio_pct * SIGMA_AREA / step, skew * SIGMA_AREA / step))
            rejection = values.get("h2_rejection_db")
            if rejection is not None:
                least_h2 = rejection if least_h2 is None else min(least_h2, rejection)
        if step == 0 and ratio is not None and skew is not None:
            references.append(f"{ratio:+.4f} dB and {skew:+.3f} degree at {setting['fin'] / 1e9:g} GHz")
        code = values.get("cal_code")
        differences = {}
        for label in ("uncal", "cal"):
            drop_a, drop_b = values.get(f"drop_a_{label}_mv"), values.get(f"drop_b_{label}_mv")
            differences[label] = None if drop_a is None or drop_b is None else drop_a - drop_b
        lines.append(f"| {setting['fin'] / 1e9:g} GHz | {step * 100:+.0f} % | {number(values.get('base_a_uncal_mv'), 1, unit='mV')} "
                     f"| {number(values.get('base_b_uncal_mv'), 1, unit='mV')} "
                     f"| {number(ratio, 4, unit='dB')} | {number(skew, 3, unit='deg')} "
                     f"| {number(differences['uncal'], unit='mV')} | {'failed' if code is None else int(code)} "
                     f"| {number(values.get('base_ratio_cal_db'), 4, unit='dB')} | {number(values.get('base_skew_cal_deg'), 3, unit='deg')} "
                     f"| {number(differences['cal'], unit='mV')} "
                     f"| {number(values.get('h2_uncal_rejection_db'), 1, unit='dB')} | {number(values.get('h2_rejection_db'), 1, unit='dB')} "
                     f"| {number(values.get('p3_cal_dbm'), unit='dBm')} |")
    lines.append("")
    if scaled:
        reference = (" Without the step the copy reads " + " and ".join(references) + ", and that is "
                     "not subtracted.") if references else ""
        lines += [
            "Scaled linearly to a 1 sigma mismatch of 7 %, the imbalance between the bases is below. "
            f"The review budget is {BUDGET_RATIO_PCT:g} % of amplitude and {BUDGET_SKEW_DEG:g} degree of phase."
            + reference,
            "",
            "| fin | Amplitude at 7 % | Skew at 7 % |",
            "|---|---|---|",
        ]
        for fin, ratio_pct, skew in scaled:
            lines.append(f"| {fin / 1e9:g} GHz | {ratio_pct:+.3f} % | {skew:+.3f} deg |")
        lines.append("")
    if least_h2 is not None:
        lines += [f"With the step, H2 after trim is at least {least_h2:.1f} dB below H3, against the "
                  "30 dB that the review asks for. P3 is read here on the schematic core, so compare it "
                  "with the reference run and not with the drive sweep.", ""]
    timing_line(lines, "make area_step", build / "area_step.time", "The step runs were made by")
    lines.append("")
    timing_line(lines, "make area_step", build / "area_step_reference.time", "The reference run was made by")


def second_calibration(lines, build):
    lines += ["", "## Second calibration (C4)", ""]
    found = runs(build / "second_calibration/spec/recalibration")
    if not found:
        lines.append("Not run yet (`make second_calibration`).")
        return
    lines += [
        "benches/recalibration.sp raises enable at 60 ns, lowers it at 182 ns after the first done, "
        "and raises it again at 210 ns, so it is low across the single clk edge at 201 ns. The second "
        "search starts on the edge at 241 ns. H2 is read over 36 periods of 9 GHz at 66 ns (code 16), "
        "188 ns and 348 ns. Both fixed-seed mismatch samples are run, because sign-off draws them "
        "together, and the review asks for sample 1.",
        "",
        "| Sample | First code | Second code | Change | done and cmp_en rises between | H2 rejection at code 16 | After the first | After the second |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for setting, values, _ in sorted(found, key=lambda run: run[0]["seed"] or 0):
        codes = [values.get(name) for name in ("cal_code_first", "cal_code_second", "code_change_lsb")]
        codes = ["failed" if code is None else str(int(code)) for code in codes]
        rises = f"{number(values.get('done_rises_between'), 0)} and {number(values.get('cmp_en_rises_between'), 0)}"
        lines.append(f"| {setting['seed']} | {codes[0]} | {codes[1]} | {codes[2]} LSB | {rises} "
                     f"| {number(values.get('h2_uncal_rejection_db'), 1, unit='dB')} "
                     f"| {number(values.get('h2_rejection_first_db'), 1, unit='dB')} "
                     f"| {number(values.get('h2_rejection_second_db'), 1, unit='dB')} |")
    lines.append("")
    timing_line(lines, "make second_calibration", build / "second_calibration.time")


def late_lo(lines, build):
    lines += ["", "## LO after the supply at 10 GHz (E2)", ""]
    found = runs(build / "lo_late_10g/spec/lo_late")
    if not found:
        lines.append("Not run yet (`make lo_late_10g`).")
        return
    lines += [
        "benches/lo_late.sp ramps the supply with the LO off and starts a 10 GHz LO at 60 ns. The "
        "collector peak is the highest of the core's and the driver's collectors over the whole run, "
        "and the settling time runs from the LO's start until the mean half current stays within 1 % "
        "of its level over the last 10 ns. CI runs the same bench at 8 GHz, where the peak is highest.",
        "",
        "| Corner | Highest collector | Settled after the LO | Peak half current | Current error |",
        "|---|---|---|---|---|",
    ]
    order = {"tt": 0, "slow_cold": 1, "fast_hot": 2}
    for _, values, folder in sorted(found, key=lambda run: order.get(run[2].name.split("_fin")[0], 9)):
        corner = folder.name.split("_fin")[0]
        lines.append(f"| {corner} | {number(values.get('vce_max_v'), 3, unit='V')} "
                     f"| {number(values.get('settle_ns'), 1, unit='ns')} "
                     f"| {number(values.get('peak_current_ma'), 2, unit='mA')} "
                     f"| {number(values.get('current_error_pct'), 2, unit='%')} |")
    lines.append("")
    timing_line(lines, "make lo_late_10g", build / "lo_late_10g.time")


def h2_vs_code(lines, build, csv_path):
    lines += ["", "## H2 against the trim code", ""]
    found = runs(build / "h2_vs_code/spec/h2_vs_code")
    if not found:
        lines.append("Not run yet (`make h2_vs_code`).")
        return
    rows = []
    for setting, values, _ in sorted(found, key=lambda run: run[0]["trim_code"]):
        held = values.get("held_code")
        if held is not None and int(held) != int(setting["trim_code"]):
            progress(f"error: code {int(setting['trim_code'])} was asked and {int(held)} held")
            held = None
        drop_a, drop_b = values.get("drop_a_mv"), values.get("drop_b_mv")
        rows.append({
            "code": int(setting["trim_code"]),
            "held": held,
            "h2_rejection_db": values.get("h2_rejection_db"),
            "p3_dbm": values.get("p3_dbm"),
            "h1_rejection_db": values.get("h1_rejection_db"),
            "sensed_difference_mv": None if drop_a is None or drop_b is None else drop_a - drop_b,
        })
    csv_path.parent.mkdir(parents=True, exist_ok=True)
    with csv_path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "h2_rejection_db", "p3_dbm", "h1_rejection_db", "drop_a_minus_b_mv"])
        for row in rows:
            writer.writerow([row["code"]] + ["" if row[name] is None else f"{row[name]:.4g}" for name in
                                             ("h2_rejection_db", "p3_dbm", "h1_rejection_db", "sensed_difference_mv")])
    progress(f"wrote {csv_path}")
    lines += [
        "The harmonics bench ran with the code loaded through test_load during power-up at 9 GHz, "
        "on the nominal circuit, so the H2 null sits at the code where the halves balance. "
        "Unlike the harmonics bench the controller is out of reset here, so the comparator is "
        "clocked (cmp_en high) through the window. "
        "The drop difference is ct_b above ct_a over the window, so it is positive when half a "
        f"draws more. The figures are also in `{csv_path}`.",
        "",
        "| Code | H2 rejection | P3 | H1 rejection | Drop a minus drop b |",
        "|---|---|---|---|---|",
    ]
    for row in rows:
        code = row["code"] if row["held"] is not None else f"{row['code']} (not held)"
        lines.append(f"| {code} | {number(row['h2_rejection_db'], 1, unit='dB')} | {number(row['p3_dbm'], unit='dBm')} "
                     f"| {number(row['h1_rejection_db'], 1, unit='dB')} | {number(row['sensed_difference_mv'], unit='mV')} |")
    missing = sorted(set(H2_CODES) - {row["code"] for row in rows})
    if missing:
        lines += ["", "Codes not run: " + ", ".join(map(str, missing)) + "."]
    lines.append("")
    timing_line(lines, "make h2_vs_code", build / "h2_vs_code.time")


def run_record(path):
    """Return the keys that make monte_carlo wrote before its run."""
    if not path.is_file():
        raise RunError(f"{path}: file not found, so the commit and the draws of the run are unknown")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split(None, 1)
        if len(words) != 2:
            raise RunError(f"{path}:{number}: {line!r} is not a key and a value")
        found[words[0]] = words[1].strip()
    lacking = [key for key in ("commit", "seed", "draws", "corner", "fin") if key not in found]
    if lacking:
        raise RunError(f"{path}: no {', '.join(lacking)}")
    try:
        found["seed"], found["draws"] = int(found["seed"]), int(found["draws"])
        found["fin"] = float(found["fin"])
    except ValueError:
        raise RunError(f"{path}: seed, draws or fin is not a number") from None
    if found["draws"] < 1:
        raise RunError(f"{path}: {found['draws']} draws")
    return found


def monte_carlo_draws(build):
    """Return the record of the Monte Carlo and one row for each of its draws.

    Every draw that the record asks for must be there with all its figures, at
    the record's corner and fin, and nothing else may be in the folder.
    """
    record = run_record(build / "monte_carlo.run")
    expected = [waveform.mismatch_sample(record["seed"], draw) for draw in range(1, record["draws"] + 1)]
    found = {}
    for setting, values, folder in runs(build / "monte_carlo/spec/monte_carlo"):
        if setting["seed"] not in expected:
            raise RunError(f"{folder}: sample {setting['seed']} is not among the {record['draws']} draws of seed {record['seed']}")
        corner = folder.name.split("_fin_")[0]
        if corner != record["corner"] or not math.isclose(setting.get("fin", 0), record["fin"]):
            raise RunError(f"{folder}: run at {corner} and fin {setting.get('fin', 0):g}, not at "
                           f"{record['corner']} and {record['fin']:g}")
        lacking = [name for name in MONTE_CARLO_FIGURES if not math.isfinite(values.get(name, math.nan))]
        if lacking:
            raise RunError(f"{folder}: no {', '.join(lacking)} in run.log or post.log, so the run or its post step failed")
        found[setting["seed"]] = {name: values[name] for name in MONTE_CARLO_FIGURES}
    missing = [seed for seed in expected if seed not in found]
    if missing:
        raise RunError(f"{build / 'monte_carlo'}: no run of sample {', '.join(map(str, missing))}")
    return record, [(seed, found[seed]) for seed in expected]


def monte_carlo_summary(values):
    """Return the median and the count under each bar of a list of rejections in dB."""
    if not values:
        raise RunError("no draws to summarise")
    return {"median": float(np.median(values)),
            **{bar: sum(value < bar for value in values) for bar in MONTE_CARLO_BARS_DB}}


def monte_carlo(lines, build):
    lines += ["", "## Monte Carlo of calibration", ""]
    if not (build / "monte_carlo.run").exists() and not (build / "monte_carlo").exists():
        lines.append("Not run yet (`make monte_carlo`).")
        return
    record, draws = monte_carlo_draws(build)
    first, last = draws[0][0], draws[-1][0]
    lines += [
        f"The calibration bench ran at {record['corner']} with a {record['fin'] / 1e9:g} GHz input on "
        f"{record['draws']} mismatch draws, sign-off's samples {first} to {last} (seed {record['seed']}), "
        "none of which is a fixed sample of CI. H2 rejection is how far H2 lies below H3 at the output, read over 36 "
        "input periods at code 16 before enable (66 ns) and after done (188 ns).",
        "",
        "| Sample | H2 rejection at code 16 | H2 rejection after calibration | End code |",
        "|---|---|---|---|",
    ]
    for seed, values in draws:
        lines.append(f"| {seed} | {values['h2_uncal_rejection_db']:.1f} dB | {values['h2_rejection_db']:.1f} dB "
                     f"| {int(values['cal_code'])} |")
    lines += ["", "| Over the draws | At code 16 | After calibration |", "|---|---|---|"]
    summaries = [monte_carlo_summary([values[name] for _, values in draws])
                 for name in ("h2_uncal_rejection_db", "h2_rejection_db")]
    lines.append(f"| Median | {summaries[0]['median']:.1f} dB | {summaries[1]['median']:.1f} dB |")
    for bar in MONTE_CARLO_BARS_DB:
        lines.append(f"| Under {bar} dB | {summaries[0][bar]} of {len(draws)} | {summaries[1][bar]} of {len(draws)} |")
    lines.append("")
    timing_line(lines, f"make monte_carlo MC_DRAWS={record['draws']}", build / "monte_carlo.time",
                f"Made on commit {record['commit']} by")


def sections(text):
    """Return the page's sections by heading, each with its lines."""
    found, heading = {}, None
    for line in text.splitlines():
        if line.startswith("## "):
            heading = line
            found[heading] = []
        elif heading:
            found[heading].append(line)
    return found


def keep_recorded(lines, old_text):
    """Replace each section that was not run with the same section of the old page."""
    old = sections(old_text)
    kept, heading = [], None
    for line in lines:
        if line.startswith("## "):
            heading = line
        if heading and line.startswith("Not run yet") and heading in old and \
                not any(line.startswith("Not run yet") for line in old[heading]):
            while kept and kept[-1] == "":
                kept.pop()
            kept += old[heading]
            while kept and kept[-1] == "":
                kept.pop()
            progress(f"kept {heading[3:]} as the page holds it")
            continue
        kept.append(line)
    return kept


def main():
    parser = argparse.ArgumentParser(description="Write the review runs' table.")
    parser.add_argument("--build", type=Path, default=Path("build"))
    parser.add_argument("--output", type=Path, default=Path("doc/review_runs.md"))
    parser.add_argument("--csv", type=Path, default=Path("build/h2_vs_code/h2_vs_code.csv"))
    arguments = parser.parse_args()

    # gather every section
    lines = [HEADER.rstrip("\n")]
    drive_sweep(lines, arguments.build)
    area_step(lines, arguments.build)
    second_calibration(lines, arguments.build)
    late_lo(lines, arguments.build)
    h2_vs_code(lines, arguments.build, arguments.csv)
    try:
        monte_carlo(lines, arguments.build)
    except RunError as error:
        progress(f"error: {error}")
        progress(f"{arguments.output} is left as it was")
        return 1

    # keep what earlier runs recorded
    if arguments.output.is_file():
        lines = keep_recorded(lines, arguments.output.read_text())

    arguments.output.write_text("\n".join(lines).rstrip("\n") + "\n")
    progress(f"wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
