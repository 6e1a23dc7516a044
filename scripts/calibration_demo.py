#!/usr/bin/env python3
"""Typical calibration at 9 GHz: spectra before and after, and a plot."""

import argparse
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from saptrim import spectrum, waveform  # noqa: E402

CONFIG = "signoff/saptrim_tripler.toml"
RUNS = ROOT / "build/signoff/saptrim_tripler.sim.calibration/spec/calibration"
FIN = 9e9
ORDERS = [1, 2, 3, 4, 5]


def window_settings():
    """Return the windows that the calibration bench's post step uses, from the configuration."""
    settings = tomllib.loads((ROOT / CONFIG).read_text())
    post = next(bench["post"] for bench in settings["bench"] if bench["name"] == "calibration")
    found = dict(re.findall(r"--([a-z-]+) (\S+)", post))
    return float(found["uncal-start"]) * 1e-9, float(found["cal-start"]) * 1e-9, int(found["periods"])


UNCAL_START, CAL_START, PERIODS = window_settings()
PLOT = ROOT / "build/demo/calibration_spectrum.png"


def spectra(folder):
    data = waveform.read_wrdata(folder / "rf_out.txt", ["v(rf_out_p)", "v(rf_out_n)"])
    output = spectrum.differential(data["v(rf_out_p)"], data["v(rf_out_n)"])
    result = {}
    for name, start in (("before", UNCAL_START), ("after", CAL_START)):
        amplitudes = spectrum.harmonics(data["time"], output, FIN, start, PERIODS, ORDERS)
        result[name] = {order: spectrum.dbm(amplitude) for order, amplitude in amplitudes.items()}
    return result


def main():
    parser = argparse.ArgumentParser(description="Calibrate at tt and 9 GHz and show the spectra.")
    parser.add_argument("--runs", type=Path, default=None,
                        help="read the calibration runs from this folder instead of running the bench")
    parser.add_argument("--plot", type=Path, default=PLOT, help="where to write the PNG")
    arguments = parser.parse_args()
    runs = arguments.runs

    # run the calibration bench at tt with its two fixed-seed mismatch samples
    if runs is None:
        print("running the calibration bench at tt, 9 GHz (about 8 minutes)", flush=True)
        command = ["signoff", "sim", CONFIG, "calibration", "--corner", "tt", "--at", "fin=9e9"]
        subprocess.run(command, cwd=ROOT, check=True)
        runs = RUNS

    # print both spectra of every sample
    folders = sorted(runs.glob("tt_fin_9000000000.0*"))
    if not folders:
        raise SystemExit(f"no calibration run found under {runs}")
    results = {folder.name: spectra(folder) for folder in folders}
    for name, result in results.items():
        print(f"\n{name}: output harmonics in dBm into 100 ohm")
        print("order  before  after")
        for order in ORDERS:
            print(f"{order * FIN / 1e9:5.0f} GHz {result['before'][order]:7.1f} {result['after'][order]:7.1f}")

    # plot the first sample
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    name, result = next(iter(results.items()))
    frequencies = np.array(ORDERS) * FIN / 1e9
    figure, axis = plt.subplots(figsize=(5, 3), dpi=100)
    floor = -80
    for offset, key, label in ((-1.2, "before", "code 16"), (1.2, "after", "calibrated")):
        levels = [result[key][order] - floor for order in ORDERS]
        axis.bar(frequencies + offset, levels, width=2.4, bottom=floor, label=label)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("output power (dBm)")
    axis.set_title(f"Output spectrum, tt, 9 GHz in, sample {name.split('_')[-1]}", fontsize=9)
    axis.set_ylim(floor, 10)
    axis.legend(fontsize=8)
    figure.tight_layout()
    arguments.plot.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.plot)
    print(f"\nplot written to {arguments.plot}")


if __name__ == "__main__":
    main()
