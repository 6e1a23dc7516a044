#!/usr/bin/env python3
"""Output harmonics at code 16."""

import argparse
import sys
from pathlib import Path

# let the script import saptrim when started as benches/post_harmonics.py
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from saptrim import spectrum, waveform  # noqa: E402

WAVEFORM_FILE = "rf_out.txt"
COLUMNS = ["v(rf_out_p)", "v(rf_out_n)"]


def parse_arguments():
    parser = argparse.ArgumentParser(description="Print the harmonic figures of rf_out.txt.")
    parser.add_argument("--start", type=float, required=True, metavar="NS",
                        help="window start in ns")
    parser.add_argument("--periods", type=int, required=True, metavar="N",
                        help="whole input periods in the window")
    return parser.parse_args()


def main():
    arguments = parse_arguments()
    fin = waveform.setting("SIGNOFF_FIN")
    path = waveform.run_folder() / WAVEFORM_FILE

    # read the differential output
    data = waveform.read_wrdata(path, COLUMNS)
    output = spectrum.differential(data["v(rf_out_p)"], data["v(rf_out_n)"])
    waveform.progress(f"read {output.size} rows from {path}")

    # extract orders 1, 2, 3 and 5
    start = arguments.start * 1e-9
    amplitudes = spectrum.harmonics(data["time"], output, fin, start, arguments.periods, [1, 2, 3, 5])
    power = {order: spectrum.dbm(amplitude) for order, amplitude in amplitudes.items()}
    waveform.progress(f"window from {arguments.start:g} ns, {arguments.periods} periods "
                      f"of {fin / 1e9:g} GHz")
    for order, level in power.items():
        waveform.progress(f"H{order} {amplitudes[order] * 1e3:.3f} mV peak, {level:.2f} dBm")

    waveform.figure("p3_dbm", power[3])
    waveform.figure("h1_rejection_db", spectrum.rejection_db(power[3], power[1]))
    waveform.figure("h2_rejection_db", spectrum.rejection_db(power[3], power[2]))
    waveform.figure("h5_rejection_db", spectrum.rejection_db(power[3], power[5]))


if __name__ == "__main__":
    sys.exit(waveform.run_post(main))
