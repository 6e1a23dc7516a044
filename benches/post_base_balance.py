#!/usr/bin/env python3
"""Base amplitude and phase balance at the input frequency."""

import argparse
import cmath
import math
import sys
from pathlib import Path

# let the script import saptrim when started as benches/post_base_balance.py
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from saptrim import spectrum, waveform  # noqa: E402

WAVEFORM_FILE = "bases.txt"
COLUMNS = ["v(xdut.base_a)", "v(xdut.base_b)"]


def parse_arguments():
    parser = argparse.ArgumentParser(description="Print the balance of the bases at fin.")
    parser.add_argument("--uncal-start", type=float, required=True, metavar="NS",
                        help="start in ns of the window at code 16, before enable")
    parser.add_argument("--cal-start", type=float, required=True, metavar="NS",
                        help="start in ns of the window after done")
    parser.add_argument("--periods", type=int, required=True, metavar="N",
                        help="whole input periods in each window")
    return parser.parse_args()


def main():
    arguments = parse_arguments()
    fin = waveform.setting("SIGNOFF_FIN")
    path = waveform.run_folder() / WAVEFORM_FILE

    # read both bases
    data = waveform.read_wrdata(path, COLUMNS)
    time = data["time"]
    waveform.progress(f"read {time.size} rows from {path}")

    # compare the bases in each window
    for label, start in (("uncal", arguments.uncal_start), ("cal", arguments.cal_start)):
        base_a = spectrum.phasor(time, data["v(xdut.base_a)"], fin, start * 1e-9, arguments.periods)
        base_b = spectrum.phasor(time, data["v(xdut.base_b)"], fin, start * 1e-9, arguments.periods)
        ratio = base_a / base_b
        skew = (math.degrees(cmath.phase(ratio)) % 360) - 180
        waveform.progress(f"{label} window from {start:g} ns: base_a {abs(base_a) * 1e3:.2f} mV, "
                          f"base_b {abs(base_b) * 1e3:.2f} mV, difference "
                          f"{math.degrees(cmath.phase(ratio)):.3f} deg")
        waveform.figure(f"base_a_{label}_mv", abs(base_a) * 1e3)
        waveform.figure(f"base_b_{label}_mv", abs(base_b) * 1e3)
        waveform.figure(f"base_ratio_{label}_db", 20 * math.log10(abs(ratio)))
        waveform.figure(f"base_skew_{label}_deg", skew)


if __name__ == "__main__":
    sys.exit(waveform.run_post(main))
