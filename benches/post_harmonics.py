#!/usr/bin/env python3
"""Output harmonics at code 16."""

import argparse
import sys
from pathlib import Path

# let the script import saptrim when started as benches/post_harmonics.py
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from saptrim import spectrum, step, waveform  # noqa: E402

WAVEFORM_FILE = "rf_out.txt"
COLUMNS = ["v(rf_out_p)", "v(rf_out_n)"]
SERVO_FILE = "servo.txt"
SERVO_COLUMNS = ["v(vcc)", "v(xdut.ct_a)", "v(xdut.ct_b)", "v(xdut.vref)"]


def parse_arguments():
    parser = argparse.ArgumentParser(description="Print the harmonic figures of rf_out.txt.")
    parser.add_argument("--start", type=float, required=True, metavar="NS",
                        help="window start in ns")
    parser.add_argument("--periods", type=int, required=True, metavar="N",
                        help="whole input periods in the window")
    parser.add_argument("--settle-band", type=float, metavar="PCT",
                        help="also read servo.txt and print when the sensed drop entered this band "
                             "around its mean over the window")
    return parser.parse_args()


def servo_settling(fin, start, periods, band_pct):
    """Print the servo's settling time after power-up and its error in the window."""
    path = waveform.run_folder() / SERVO_FILE
    data = waveform.read_wrdata(path, SERVO_COLUMNS)
    waveform.progress(f"read {data['time'].size} rows from {path}")

    # mean drop on rsense against the rref drop, per RF period
    time, drop, target = step.sensed_drop_and_target(data, 1 / fin)
    end = start + periods / fin
    window = (time >= start) & (time <= end)
    if not window.any():
        raise waveform.WaveformError("no whole period of servo.txt lies in the window")
    final_drop = drop[window].mean()
    final_target = target[window].mean()
    waveform.progress(f"drop {final_drop * 1e3:.2f} mV against {final_target * 1e3:.2f} mV "
                      f"in the window")

    # settled when the drop stays inside the band up to the window's end
    inside = time <= end
    settle = step.settling_time(time[inside], drop[inside], final_drop, band_pct / 100)
    waveform.figure("settle_ns", settle * 1e9)
    waveform.figure("current_error_pct", abs(final_drop / final_target - 1) * 100)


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

    if arguments.settle_band is not None:
        servo_settling(fin, start, arguments.periods, arguments.settle_band)


if __name__ == "__main__":
    sys.exit(waveform.run_post(main))
