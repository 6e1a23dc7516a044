#!/usr/bin/env python3
"""Output harmonics before and after calibration."""

import argparse
import sys
from pathlib import Path

import numpy as np

# let the script import saptrim when started as benches/post_calibration.py
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from saptrim import spectrum, waveform  # noqa: E402

WAVEFORM_FILE = "rf_out.txt"
COLUMNS = ["v(rf_out_p)", "v(rf_out_n)"]
DONE_COLUMN = "v(done)"
DOMINANT_ORDERS = 5
SUPPLY_COLUMNS = ["i(vsupply)", "i(vreflim)"]


def parse_arguments():
    parser = argparse.ArgumentParser(
        description="Print the harmonic figures before and after calibration.")
    parser.add_argument("--uncal-start", type=float, required=True, metavar="NS",
                        help="start in ns of the window at code 16, before enable")
    parser.add_argument("--cal-start", type=float, required=True, metavar="NS",
                        help="start in ns of the window after done")
    parser.add_argument("--periods", type=int, required=True, metavar="N",
                        help="whole input periods in each window")
    parser.add_argument("--codefile", default="code.txt", metavar="FILE",
                        help="code bits and done written by the deck, in the run folder")
    parser.add_argument("--supply", metavar="FILE",
                        help="supply and reference currents written by the deck, in the run folder; "
                             "prints the supply power over the calibrated window")
    return parser.parse_args()


def final_code(path, vdd):
    """Return the code in the last row of the code file, which must show done high."""
    data = waveform.read_wrdata(path, waveform.CODE_COLUMNS + [DONE_COLUMN])
    last = data["time"][-1]
    if waveform.logic_level(data[DONE_COLUMN][-1], vdd, f"{DONE_COLUMN} at the last row") != 1:
        raise waveform.WaveformError(f"{path}: done is low at {last * 1e9:.3f} ns, "
                                     "calibration did not finish")
    return waveform.code_at(data, last, vdd)


def window_power_mw(path, vdd, fin, start, periods):
    """Return the supply power in mW averaged over whole input periods from start, with the reference's share."""
    data = waveform.read_wrdata(path, SUPPLY_COLUMNS)
    drawn = -(data["i(vsupply)"] + data["i(vreflim)"])
    time, drawn = spectrum.check_samples(data["time"], drawn)
    t_end = start + spectrum.whole_periods(periods) / fin
    window_time, window_current = spectrum.clip_window(time, drawn, start, t_end)
    average = np.trapezoid(window_current, window_time) / (t_end - start)
    return 1000 * vdd * average


def main():
    arguments = parse_arguments()
    fin = waveform.setting("SIGNOFF_FIN")
    vdd = waveform.setting("SIGNOFF_VDD")
    folder = waveform.run_folder()
    path = folder / WAVEFORM_FILE

    # read the code reached
    code = final_code(folder / arguments.codefile, vdd)
    waveform.progress(f"code {code} with done high at the end of {arguments.codefile}")

    # read the differential output
    data = waveform.read_wrdata(path, COLUMNS)
    time = data["time"]
    output = spectrum.differential(data["v(rf_out_p)"], data["v(rf_out_n)"])
    waveform.progress(f"read {output.size} rows from {path}")

    # extract both windows
    power = {}
    for label, start in (("uncalibrated", arguments.uncal_start), ("calibrated", arguments.cal_start)):
        amplitudes = spectrum.harmonics(time, output, fin, start * 1e-9, arguments.periods, [2, 3])
        power[label] = {order: spectrum.dbm(amplitude) for order, amplitude in amplitudes.items()}
        waveform.progress(f"{label} window from {start:g} ns: H2 {power[label][2]:.2f} dBm, "
                          f"H3 {power[label][3]:.2f} dBm")

    # average the supply power over the calibrated window
    power_mw = None
    if arguments.supply:
        power_mw = window_power_mw(folder / arguments.supply, vdd, fin, arguments.cal_start * 1e-9,
                                   arguments.periods)
        waveform.progress(f"calibrated window: supply power {power_mw:.3f} mW")

    # find the strongest order after calibration
    dominant = spectrum.dominant_frequency(time, output, fin, arguments.cal_start * 1e-9,
                                           arguments.periods, DOMINANT_ORDERS)

    uncalibrated, calibrated = power["uncalibrated"], power["calibrated"]
    waveform.figure("h2_uncal_rejection_db", spectrum.rejection_db(uncalibrated[3], uncalibrated[2]))
    waveform.figure("h2_rejection_db", spectrum.rejection_db(calibrated[3], calibrated[2]))
    waveform.figure("p3_cal_dbm", calibrated[3])
    waveform.figure("output_ghz", dominant / 1e9)
    waveform.figure("cal_code", code)
    if power_mw is not None:
        waveform.figure("cal_power_mw", power_mw)


if __name__ == "__main__":
    sys.exit(waveform.run_post(main))
