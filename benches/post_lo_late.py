#!/usr/bin/env python3
"""Servo recovery when the LO arrives after the supply."""

import argparse
import sys
from pathlib import Path

# let the script import saptrim when started as benches/post_lo_late.py
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from saptrim import step, waveform  # noqa: E402

WAVEFORM_FILE = "servo.txt"
COLUMNS = ["v(vcc)", "v(xdut.ct_a)", "v(xdut.ct_b)", "v(xdut.vref)"]
RSENSE_NOMINAL = 50.0


def parse_arguments():
    parser = argparse.ArgumentParser(description="Print the servo's recovery after a late LO "
                                                 "from servo.txt.")
    parser.add_argument("--lo-ns", type=float, required=True, metavar="NS",
                        help="time in ns at which the deck starts the LO")
    parser.add_argument("--hold-ns", type=float, required=True, metavar="NS",
                        help="window in ns at the end of the run for the settled level")
    parser.add_argument("--band-pct", type=float, default=1.0, metavar="PCT",
                        help="settling band around the settled mean current")
    return parser.parse_args()


def recovery(time, drop, lo, hold, band):
    """Return the settled drop, the peak drop after the LO and the settling time after it."""
    if not time[0] < lo < time[-1] - hold:
        raise waveform.WaveformError(f"the LO at {lo * 1e9:g} ns does not lie between the start "
                                     f"of the record and its last {hold * 1e9:g} ns")
    dark = time < lo
    lit = time >= lo
    if not dark.any():
        raise waveform.WaveformError("no whole period lies before the LO")

    # settled level at the end, peak and settling after the LO
    final = drop[time >= time[-1] - hold].mean()
    peak = drop[lit].max()
    settled = step.settling_time(time[lit], drop[lit], final, band)
    return {"dark": drop[dark][-1], "final": final, "peak": peak, "settle": settled - lo}


def main():
    arguments = parse_arguments()
    fin = waveform.setting("SIGNOFF_FIN")
    path = waveform.run_folder() / WAVEFORM_FILE
    data = waveform.read_wrdata(path, COLUMNS)
    waveform.progress(f"read {data['time'].size} rows from {path}")

    # mean drop on rsense and the drop on rref, per RF period
    time, drop, target = step.sensed_drop_and_target(data, 1 / fin)
    lo = arguments.lo_ns * 1e-9
    hold = arguments.hold_ns * 1e-9
    result = recovery(time, drop, lo, hold, arguments.band_pct / 100)
    final_target = target[time >= time[-1] - hold].mean()
    waveform.progress(f"mean half current {result['dark'] / RSENSE_NOMINAL * 1e3:.3f} mA before "
                      f"the LO, {result['peak'] / RSENSE_NOMINAL * 1e3:.2f} mA at most after it, "
                      f"{result['final'] / RSENSE_NOMINAL * 1e3:.3f} mA at the end")

    waveform.figure("settle_ns", result["settle"] * 1e9)
    waveform.figure("peak_current_ma", result["peak"] / RSENSE_NOMINAL * 1e3)
    waveform.figure("current_error_pct", abs(result["final"] / final_target - 1) * 100)


if __name__ == "__main__":
    sys.exit(waveform.run_post(main))
