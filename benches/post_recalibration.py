#!/usr/bin/env python3
"""End codes and harmonics of two calibrations in one run."""

import argparse
import sys
from pathlib import Path

import numpy as np

# let the script import saptrim when started as benches/post_recalibration.py
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from saptrim import spectrum, waveform  # noqa: E402

WAVEFORM_FILE = "rf_out.txt"
COLUMNS = ["v(rf_out_p)", "v(rf_out_n)"]
CODE_FILE = "code.txt"
DONE_COLUMN = "v(done)"
ENABLE_COLUMN = "v(cmp_en)"
LABELS = ("first", "second")


def parse_arguments():
    parser = argparse.ArgumentParser(description="Print the figures of two calibrations.")
    parser.add_argument("--uncal-start", type=float, required=True, metavar="NS",
                        help="start in ns of the window at code 16, before enable")
    parser.add_argument("--cal-start", type=float, nargs=2, required=True, metavar="NS",
                        help="start in ns of the window after each done")
    parser.add_argument("--periods", type=int, required=True, metavar="N",
                        help="whole input periods in each window")
    return parser.parse_args()


def read_codes(path, starts, vdd):
    """Return the code held at each window start, each with done high."""
    data = waveform.read_wrdata(path, waveform.CODE_COLUMNS + [DONE_COLUMN, ENABLE_COLUMN])
    codes = []
    for label, start in zip(LABELS, starts):
        done = float(np.interp(start, data["time"], data[DONE_COLUMN]))
        if waveform.logic_level(done, vdd, f"{DONE_COLUMN} at {start * 1e9:g} ns") != 1:
            raise waveform.WaveformError(f"{path}: done is low at {start * 1e9:g} ns, "
                                         f"the {label} calibration did not finish")
        codes.append(waveform.code_at(data, start, vdd))
        waveform.progress(f"{label} calibration: code {codes[-1]} with done high at "
                          f"{start * 1e9:g} ns")

    # count the restarts of the search between the windows
    between = (data["time"] > starts[0]) & (data["time"] < starts[1])
    done_edges = waveform.rising_edges(data["time"][between], data[DONE_COLUMN][between],
                                       vdd / 2, vdd / 4)
    enable_edges = waveform.rising_edges(data["time"][between], data[ENABLE_COLUMN][between],
                                         vdd / 2, vdd / 4)
    waveform.progress(f"between the windows done rose {done_edges.size} and cmp_en "
                      f"{enable_edges.size} times")
    return codes, done_edges.size, enable_edges.size


def main():
    arguments = parse_arguments()
    fin = waveform.setting("SIGNOFF_FIN")
    vdd = waveform.setting("SIGNOFF_VDD")
    folder = waveform.run_folder()
    starts = [start * 1e-9 for start in arguments.cal_start]

    # read both end codes
    codes, done_rises, enable_rises = read_codes(folder / CODE_FILE, starts, vdd)

    # read the differential output
    data = waveform.read_wrdata(folder / WAVEFORM_FILE, COLUMNS)
    time = data["time"]
    output = spectrum.differential(data["v(rf_out_p)"], data["v(rf_out_n)"])
    waveform.progress(f"read {output.size} rows from {folder / WAVEFORM_FILE}")

    # extract every window
    windows = [("uncal", arguments.uncal_start)] + list(zip(LABELS, arguments.cal_start))
    rejection = {}
    for label, start in windows:
        amplitudes = spectrum.harmonics(time, output, fin, start * 1e-9, arguments.periods, [2, 3])
        power = {order: spectrum.dbm(amplitude) for order, amplitude in amplitudes.items()}
        rejection[label] = spectrum.rejection_db(power[3], power[2])
        waveform.progress(f"{label} window from {start:g} ns: H2 {power[2]:.2f} dBm, "
                          f"H3 {power[3]:.2f} dBm")

    waveform.figure("cal_code_first", codes[0])
    waveform.figure("cal_code_second", codes[1])
    waveform.figure("code_change_lsb", abs(codes[1] - codes[0]))
    waveform.figure("done_rises_between", done_rises)
    waveform.figure("cmp_en_rises_between", enable_rises)
    waveform.figure("h2_uncal_rejection_db", rejection["uncal"])
    waveform.figure("h2_rejection_first_db", rejection["first"])
    waveform.figure("h2_rejection_second_db", rejection["second"])


if __name__ == "__main__":
    sys.exit(waveform.run_post(main))
