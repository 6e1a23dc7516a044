#!/usr/bin/env python3
"""Drive, current and 2f0 of each core half."""

import argparse
import cmath
import math
import sys
from pathlib import Path

# let the script import saptrim when started as benches/post_core_halves.py
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from saptrim import spectrum, waveform  # noqa: E402

WAVEFORM_FILE = "halves.txt"
COLUMNS = ["v(rf_out_p)", "v(rf_out_n)", "v(xdut.base_a)", "v(xdut.base_b)", "v(xdut.col_a)",
           "v(xdut.col_b)", "i(v.xdut.xcore.vca)", "i(v.xdut.xcore.vcb)"]


def parse_arguments():
    parser = argparse.ArgumentParser(description="Print each core half's drive, current and 2f0.")
    parser.add_argument("--start", type=float, required=True, metavar="NS",
                        help="window start in ns")
    parser.add_argument("--periods", type=int, required=True, metavar="N",
                        help="whole input periods in the window")
    return parser.parse_args()


def print_phasor(name, value, scale, unit):
    waveform.figure(f"{name}_re_{unit}", value.real * scale)
    waveform.figure(f"{name}_im_{unit}", value.imag * scale)


def main():
    arguments = parse_arguments()
    fin = waveform.setting("SIGNOFF_FIN")
    path = waveform.run_folder() / WAVEFORM_FILE
    data = waveform.read_wrdata(path, COLUMNS)
    time = data["time"]
    waveform.progress(f"read {time.size} rows from {path}")

    def at(values, order):
        return spectrum.phasor(time, values, fin, arguments.start * 1e-9, arguments.periods, order)

    # output H2 against H3, with its phase
    output = data["v(rf_out_p)"] - data["v(rf_out_n)"]
    h2, h3 = at(output, 2), at(output, 3)
    if abs(h3) == 0:
        raise waveform.WaveformError(f"{path}: no third harmonic at the output")
    waveform.figure("h2_rejection_db", 20 * math.log10(abs(h3) / abs(h2)))
    print_phasor("out_h2", h2, 1e3, "mv")
    waveform.figure("out_h3_mv", abs(h3) * 1e3)

    # base drive, half b against the inverse of half a
    base_a, base_b = at(data["v(xdut.base_a)"], 1), at(data["v(xdut.base_b)"], 1)
    waveform.figure("base_a_mv", abs(base_a) * 1e3)
    waveform.figure("base_b_mv", abs(base_b) * 1e3)
    waveform.figure("base_ratio_db", 20 * math.log10(abs(base_a) / abs(base_b)))
    waveform.figure("base_phase_deg", math.degrees(cmath.phase(base_a / -base_b)))

    # collector current of each half
    current_a, current_b = data["i(v.xdut.xcore.vca)"], data["i(v.xdut.xcore.vcb)"]
    waveform.figure("i0_a_ma", at(current_a, 0) * 1e3)
    waveform.figure("i0_b_ma", at(current_b, 0) * 1e3)
    second_a, second_b = at(current_a, 2), at(current_b, 2)
    print_phasor("i2_a", second_a, 1e3, "ma")
    print_phasor("i2_b", second_b, 1e3, "ma")
    print_phasor("i2_diff", (second_a - second_b) / 2, 1e6, "ua")
    print_phasor("i2_cm", (second_a + second_b) / 2, 1e6, "ua")

    # differential and common-mode harmonics at the nodes of the halves
    for node in ("col", "base"):
        for order in (2, 3):
            node_a, node_b = at(data[f"v(xdut.{node}_a)"], order), at(data[f"v(xdut.{node}_b)"], order)
            waveform.figure(f"{node}_{order}f_diff_mv", abs(node_a - node_b) * 1e3)
            waveform.figure(f"{node}_{order}f_cm_mv", abs(node_a + node_b) / 2 * 1e3)


if __name__ == "__main__":
    sys.exit(waveform.run_post(main))
