#!/usr/bin/env python3
"""Calibration demo"""

import argparse
import importlib.util
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "runs/demo.toml"
BENCH = "calibration_demo"
PACKAGES = ["numpy", "matplotlib"]
TOOLS = ["signoff", "ngspice", "iverilog", "vvp", "klayout", "magic"]
ORDERS = [1, 2, 3, 4, 5]
LEAST_GAIN_DB = 6.0
TRIAL_COLUMNS = ["v(clk)", "v(code0)", "v(code1)", "v(code2)", "v(code3)", "v(code4)",
                 "v(round_en)", "v(cmp_out)", "v(xdut.sense_a)", "v(xdut.sense_b)"]


class DemoError(Exception):
    """A run or a file that the demo cannot use."""


def progress(message):
    print(f"calibration_demo: {message}", flush=True)


def missing_packages():
    return [name for name in PACKAGES if importlib.util.find_spec(name) is None]


def check_setup():
    """Stop with the names of the Python packages and tools that are missing."""
    packages = missing_packages()
    tools = [name for name in TOOLS if shutil.which(name) is None]
    if packages:
        names = " and ".join(packages)
        progress(f"error: Python {'packages ' + names + ' are' if len(packages) > 1 else 'package ' + names + ' is'} "
                 f"missing; install with '{Path(sys.executable).name} -m pip install {' '.join(packages)}'")
    if tools:
        progress(f"error: {'tools' if len(tools) > 1 else 'tool'} {' and '.join(tools)} not found on the path")
    if packages or tools:
        return False
    progress(f"Python packages {', '.join(PACKAGES)} and tools {', '.join(TOOLS)} found")
    return True


def window_settings(config=ROOT / CONFIG):
    """Return the windows of the bench's post step, as (before start, after start, periods)."""
    settings = tomllib.loads(Path(config).read_text())
    post = next((bench.get("post", "") for bench in settings.get("bench", []) if bench["name"] == BENCH), "")
    found = dict(re.findall(r"--([a-z-]+) (\S+)", post))
    if not {"uncal-start", "cal-start", "periods"} <= found.keys():
        raise DemoError(f"{config}: bench {BENCH} has no post step with --uncal-start, --cal-start and --periods")
    return float(found["uncal-start"]) * 1e-9, float(found["cal-start"]) * 1e-9, int(found["periods"])


def run_parameters(folder):
    """Return the parameters that sign-off set at the head of run.sp."""
    from saptrim import waveform

    found = waveform.run_settings(folder)
    if "vdd" not in found or "fin" not in found:
        raise DemoError(f"{folder / 'run.sp'}: vdd or fin is not set before the netlist")
    return found


def average(time, values, start, end):
    """Return the mean of values from start to end by the trapezoidal rule."""
    import numpy as np

    inside = (time >= start) & (time <= end)
    if inside.sum() < 2:
        raise DemoError(f"fewer than two samples from {start * 1e9:.2f} to {end * 1e9:.2f} ns")
    return float(np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def trials(path, vdd, before_start, after_start, span=1e-9):
    """Return the search, one row for each clk edge from the first trial to done.

    Each row holds the edge time, the code after the edge, the sensed difference
    sense_a - sense_b in mV over the span before clk falls (when the comparator
    decides) and the comparator's decision just before the next edge. The first
    and last rows add the difference over the same span at the starts of the
    windows before and after calibration.
    """
    import numpy as np
    from saptrim import waveform

    data = waveform.read_wrdata(path, TRIAL_COLUMNS)
    time = data["time"]
    difference = (data["v(xdut.sense_a)"] - data["v(xdut.sense_b)"]) * 1e3
    rising = waveform.rising_edges(time, data["v(clk)"], vdd / 2, 0.1 * vdd)
    falling = waveform.rising_edges(time, vdd - data["v(clk)"], vdd / 2, 0.1 * vdd)

    # find the edges after which a trial is placed
    search = []
    for edge in rising:
        after = edge + 2e-9
        if after < time[-1] and waveform.logic_level(float(np.interp(after, time, data["v(round_en)"])), vdd,
                                                     f"round_en at {after * 1e9:.3f} ns") == 1:
            search.append(edge)
    if not search:
        raise DemoError(f"{path}: round_en never rises after a clk edge, so no search was run")

    # read each trial and its decision
    rows = []
    for edge in search:
        fall = falling[falling > edge]
        following = rising[rising > edge]
        if not fall.size or not following.size:
            raise DemoError(f"{path}: the data end before the trial placed at {edge * 1e9:.1f} ns is decided")
        decision = following[0] - 0.5e-9
        level = float(np.interp(decision, time, data["v(cmp_out)"]))
        rows.append({
            "edge_ns": edge * 1e9,
            "code": waveform.code_at(data, edge + 2e-9, vdd),
            "difference_mv": average(time, difference, fall[0] - span, fall[0]),
            "decision": waveform.logic_level(level, vdd, f"cmp_out at {decision * 1e9:.3f} ns"),
        })
    last = rising[rising > search[-1]][0]
    rows.append({"edge_ns": last * 1e9, "code": waveform.code_at(data, last + 2e-9, vdd),
                 "difference_mv": None, "decision": None})
    before = average(time, difference, before_start, before_start + span)
    after = average(time, difference, after_start, after_start + span)
    return rows, before, after


def spectra(path, fin, before_start, after_start, periods):
    """Return the output power of H1 to H5 in dBm, before and after calibration."""
    from saptrim import spectrum, waveform

    data = waveform.read_wrdata(path, ["v(rf_out_p)", "v(rf_out_n)"])
    output = spectrum.differential(data["v(rf_out_p)"], data["v(rf_out_n)"])
    result = {}
    for name, start in (("before", before_start), ("after", after_start)):
        amplitudes = spectrum.harmonics(data["time"], output, fin, start, periods, ORDERS)
        result[name] = {order: spectrum.dbm(amplitude) for order, amplitude in amplitudes.items()}
    return result


def find_run(runs, seed):
    """Return the one run folder of this sample seed."""
    found = sorted(folder for folder in Path(runs).glob(f"*_sample_{seed}") if folder.is_dir())
    if len(found) != 1:
        raise DemoError(f"{runs}: {len(found)} run folders of sample {seed}, one is needed")
    return found[0]


def report(folder, config=ROOT / CONFIG):
    """Read one calibration run, print what it did, and return its figures."""
    from saptrim import waveform

    before_start, after_start, periods = window_settings(config)
    parameters = run_parameters(folder)
    vdd, fin = parameters["vdd"], parameters["fin"]
    values = waveform.run_figures(folder)
    wanted = ["h2_uncal_rejection_db", "h2_rejection_db", "cal_code"]
    lacking = [name for name in wanted if name not in values]
    if lacking:
        raise DemoError(f"{folder}: no {', '.join(lacking)} in run.log or post.log, so the run or its post step failed")

    # read the search
    rows, before, after = trials(folder / "trials.txt", vdd, before_start, after_start)
    if rows[-1]["code"] != int(values["cal_code"]):
        raise DemoError(f"{folder}: the search ends at code {rows[-1]['code']} and the post step read "
                        f"{int(values['cal_code'])}")
    print(f"\nSearch at {fin / 1e9:g} GHz. The sensed difference is sense_a - sense_b over the 1 ns "
          "before clk falls, and it is negative when half a draws more current. A decision of 1 "
          "clears the bit on trial.")
    print(f"{'clk edge':>10} {'code':>5} {'sense a-b':>10} {'decision':>9}")
    print(f"{'before':>10} {16:>5} {before:>7.2f} mV {'':>9}")
    for row in rows:
        difference = "" if row["difference_mv"] is None else f"{row['difference_mv']:7.2f} mV"
        decision = "" if row["decision"] is None else str(row["decision"])
        print(f"{row['edge_ns']:>7.1f} ns {row['code']:>5} {difference:>10} {decision:>9}")
    print(f"{'after':>10} {rows[-1]['code']:>5} {after:>7.2f} mV {'':>9}")

    # read both spectra
    power = spectra(folder / "rf_out.txt", fin, before_start, after_start, periods)
    print(f"\nOutput into 100 ohm differential, {periods} input periods from "
          f"{before_start * 1e9:g} ns (code 16) and from {after_start * 1e9:g} ns (code {rows[-1]['code']})")
    print(f"{'harmonic':>12} {'before':>10} {'after':>10}")
    for order in ORDERS:
        print(f"H{order} {order * fin / 1e9:>5g} GHz {power['before'][order]:>6.1f} dBm {power['after'][order]:>6.1f} dBm")
    gain = values["h2_rejection_db"] - values["h2_uncal_rejection_db"]
    print(f"\nH2 below H3: {values['h2_uncal_rejection_db']:.1f} dB before and {values['h2_rejection_db']:.1f} dB "
          f"after calibration, {gain:+.1f} dB")
    return {"rows": rows, "before": before, "after": after, "power": power, "fin": fin, "corner": folder.name.split("_fin_")[0],
            "gain_db": gain, "code": rows[-1]["code"], **values}


def plot(result, title, path):
    """Draw both spectra and the search into a small PNG."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np

    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3), dpi=100)

    # draw the spectra
    floor = -90
    frequencies = np.array(ORDERS) * result["fin"] / 1e9
    width = 0.35 * result["fin"] / 1e9
    for offset, key, label in ((-0.5, "before", "code 16"), (0.5, "after", f"code {result['code']}")):
        levels = [result["power"][key][order] - floor for order in ORDERS]
        left.bar(frequencies + offset * width, levels, width=width, bottom=floor, label=label)
    left.set_xlabel("frequency (GHz)")
    left.set_ylabel("output power (dBm)")
    left.set_ylim(floor, 10)
    left.legend(fontsize=8)

    # draw the code and the sensed difference at each trial
    rows = result["rows"]
    steps = np.arange(len(rows))
    right.step(steps, [row["code"] for row in rows], where="post", color="C0")
    right.set_xlabel("clk edge of the search")
    right.set_ylabel("code", color="C0")
    right.set_ylim(-1, 32)
    other = right.twinx()
    decided = [(step, row["difference_mv"]) for step, row in zip(steps, rows) if row["difference_mv"] is not None]
    other.plot([step for step, _ in decided], [value for _, value in decided], "o", color="C1")
    other.axhline(0, color="C1", linewidth=0.5)
    other.set_ylabel("sense_a - sense_b (mV)", color="C1")

    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


def simulate(arguments, out):
    """Run the demo bench on two draws, as sign-off draws samples in pairs."""
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", arguments.corner, "--at", f"fin={arguments.fin}",
               "--seed", str(arguments.seed), "--samples", "2", "-j", str(arguments.cores), "--out", str(out)]
    progress("running " + " ".join(command))
    progress(f"two calibration runs of 194 ns on {arguments.cores} cores, about 5 CPU-minutes each")
    done = subprocess.run(command, cwd=ROOT)
    if done.returncode != 0:
        raise DemoError(f"signoff sim exited with status {done.returncode}; the runs and their logs are in "
                        f"{out}/spec/{BENCH}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Calibrate one mismatch draw and show the search and the spectra.")
    parser.add_argument("--check", action="store_true", help="check the Python packages and tools, and stop")
    parser.add_argument("--corner")
    parser.add_argument("--fin", help="input frequency in Hz")
    parser.add_argument("--seed", type=int, help="sign-off's --seed, which draws samples seed * 10000 + 1 and + 2")
    parser.add_argument("--sample", type=int, choices=[1, 2], help="which of the two draws to show")
    parser.add_argument("--cores", type=int, default=2)
    parser.add_argument("--out", type=Path, default=ROOT / "build/demo")
    parser.add_argument("--runs", type=Path, help="read the runs from this folder instead of simulating")
    arguments = parser.parse_args(argv)

    if arguments.check:
        return 0 if check_setup() else 1
    if None in (arguments.seed, arguments.sample) or arguments.runs is None and None in (arguments.corner, arguments.fin):
        parser.error("--seed and --sample are needed, and --corner and --fin unless --runs is given")
    try:
        float(arguments.fin or 0)
    except ValueError:
        parser.error(f"--fin {arguments.fin} is not a number")
    if missing_packages():
        check_setup()
        return 1
    sys.path.insert(0, str(ROOT))

    try:
        # simulate the draw unless a run is given
        runs = arguments.runs
        if runs is None:
            signoff_out = arguments.out / "signoff"
            simulate(arguments, signoff_out)
            runs = signoff_out / "spec" / BENCH
        from saptrim import waveform

        seed = waveform.mismatch_sample(arguments.seed, arguments.sample)
        folder = find_run(runs, seed)
        progress(f"reading {folder}")

        # show the search and the spectra
        result = report(folder)
        path = arguments.out / "calibration_demo.png"
        plot(result, f"{result['corner']}, {result['fin'] / 1e9:g} GHz in, mismatch sample {seed}", path)
        progress(f"plot written to {path}")
    except (DemoError, ValueError, OSError) as error:
        progress(f"error: {error}")
        return 1

    # require a visible effect of calibration
    if result["gain_db"] < LEAST_GAIN_DB:
        progress(f"error: calibration moved H2 by {result['gain_db']:+.1f} dB, less than the "
                 f"{LEAST_GAIN_DB:g} dB that the demo needs to show its effect")
        return 1
    progress(f"calibration lowered H2 by {result['gain_db']:.1f} dB relative to H3")
    return 0


if __name__ == "__main__":
    sys.exit(main())
