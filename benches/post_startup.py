#!/usr/bin/env python3
"""Servo accuracy and settling after a supply ramp."""

import argparse
import sys
from pathlib import Path

# let the script import saptrim when started as benches/post_startup.py
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from saptrim import step, waveform  # noqa: E402

WAVEFORM_FILE = "startup.txt"
COLUMNS = ["v(vcc)", "v(xdut.ct_a)", "v(xdut.ct_b)", "v(xdut.vref)", "v(xdut.vb_core)"]
RSENSE_NOMINAL = 50.0


def parse_arguments():
    parser = argparse.ArgumentParser(description="Print the servo's start-up figures from startup.txt.")
    parser.add_argument("--fin", type=float, default=9e9, metavar="HZ",
                        help="RF frequency of the deck, used when SIGNOFF_FIN is not set")
    parser.add_argument("--hold-ns", type=float, required=True, metavar="NS",
                        help="window in ns at the end of the run for the final levels")
    parser.add_argument("--band-pct", type=float, default=1.0, metavar="PCT",
                        help="settling band around the final mean current")
    return parser.parse_args()


def main():
    arguments = parse_arguments()
    try:
        fin = waveform.setting("SIGNOFF_FIN")
    except waveform.WaveformError:
        fin = arguments.fin
    path = waveform.run_folder() / WAVEFORM_FILE
    data = waveform.read_wrdata(path, COLUMNS)
    waveform.progress(f"read {data['time'].size} rows from {path}")

    # mean drop on rsense and the drop on rref, both averaged over RF periods
    time, drop, target = step.sensed_drop_and_target(data, 1 / fin)
    _, vb_core = step.period_average(data["time"], data["v(xdut.vb_core)"], 1 / fin)

    # final levels
    hold = arguments.hold_ns * 1e-9
    window = time >= time[-1] - hold
    final_drop = drop[window].mean()
    final_target = target[window].mean()
    waveform.progress(f"drop {final_drop * 1e3:.2f} mV, target {final_target * 1e3:.2f} mV, "
                      f"vb_core {vb_core[window].mean():.4f} V")

    waveform.figure("current_error_pct", abs(final_drop / final_target - 1) * 100)
    waveform.figure("mean_current_ma", final_drop / RSENSE_NOMINAL * 1e3)
    waveform.figure("vb_core_v", vb_core[window].mean())

    # settling into the band, printed only when the run ends inside it
    try:
        settle = step.settling_time(time, drop, final_drop, arguments.band_pct / 100)
    except waveform.WaveformError as error:
        waveform.progress(f"not settled: {error}")
    else:
        waveform.figure("settle_ns", settle * 1e9)


if __name__ == "__main__":
    sys.exit(waveform.run_post(main))
