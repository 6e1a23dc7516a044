#!/usr/bin/env python3
"""Conduction angle of each half from its collector current."""

import argparse
import sys
from pathlib import Path

# let the script import saptrim when started as benches/post_core_angle.py
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from saptrim import conduction, spectrum, waveform  # noqa: E402

WAVEFORM_FILE = "collector.txt"
COLUMNS = ["i(vprobe_a)", "i(vprobe_b)"]


def parse_arguments():
    parser = argparse.ArgumentParser(description="Print the core's conduction angle from collector.txt.")
    parser.add_argument("--start", type=float, required=True, metavar="NS", help="start of the window in ns")
    parser.add_argument("--periods", type=int, required=True, help="whole input periods in the window")
    return parser.parse_args()


def main():
    arguments = parse_arguments()
    fin = waveform.setting("SIGNOFF_FIN")
    path = waveform.run_folder() / WAVEFORM_FILE
    data = waveform.read_wrdata(path, COLUMNS)
    waveform.progress(f"read {data['time'].size} rows from {path}")

    # read I3/Idc of each half
    angles = []
    for half, column in zip("ab", COLUMNS):
        currents = spectrum.harmonics(data["time"], data[column], fin, arguments.start * 1e-9,
                                      arguments.periods, [0, 3])
        ratio = currents[3] / currents[0]
        angle = conduction.angle_from_third_to_dc(ratio)
        waveform.progress(f"half {half}: Idc {currents[0] * 1e3:.4f} mA, I3/Idc {ratio:.4f}, {angle:.2f} degrees")
        waveform.figure(f"angle_{half}_deg", angle)
        angles.append(angle)

    waveform.figure("conduction_angle_deg", sum(angles) / len(angles))


if __name__ == "__main__":
    sys.exit(waveform.run_post(main))
