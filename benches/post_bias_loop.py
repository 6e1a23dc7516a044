#!/usr/bin/env python3
"""Servo step response after a reference step."""

import argparse
import sys
from pathlib import Path

# let the script import saptrim when started as benches/post_bias_loop.py
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from saptrim import step, waveform  # noqa: E402

WAVEFORM_FILE = "loop.txt"
COLUMNS = ["v(vcc)", "v(xdut.ct_a)", "v(xdut.ct_b)", "v(xdut.vref)"]
RSENSE_NOMINAL = 50.0


def parse_arguments():
    parser = argparse.ArgumentParser(description="Print the servo's step figures from loop.txt.")
    parser.add_argument("--step-ns", type=float, required=True, metavar="NS",
                        help="time in ns of the reference step")
    parser.add_argument("--hold-ns", type=float, required=True, metavar="NS",
                        help="window in ns for the levels before and after the step")
    return parser.parse_args()


def main():
    arguments = parse_arguments()
    fin = waveform.setting("SIGNOFF_FIN")
    path = waveform.run_folder() / WAVEFORM_FILE
    data = waveform.read_wrdata(path, COLUMNS)
    waveform.progress(f"read {data['time'].size} rows from {path}")

    # mean drop on rsense and the drop on rref, both averaged over RF periods
    time, drop, target = step.sensed_drop_and_target(data, 1 / fin)

    # step figures
    t_step = arguments.step_ns * 1e-9
    hold = arguments.hold_ns * 1e-9
    response = step.step_response(time, drop, t_step, hold)
    final_target = target[time >= time[-1] - hold].mean()
    target_before = target[(time >= t_step - hold) & (time < t_step)].mean()
    waveform.progress(f"drop {response['before'] * 1e3:.2f} mV before, "
                      f"{response['final'] * 1e3:.2f} mV after, target {final_target * 1e3:.2f} mV")

    waveform.figure("overshoot_pct", response["overshoot_pct"])
    waveform.figure("settle_ns", response["settle"] * 1e9)
    waveform.figure("step_tracking_pct", (response["final"] / response["before"] - 1) * 100)
    waveform.figure("current_error_pct", abs(response["final"] / final_target - 1) * 100)
    waveform.figure("tracking_error_pct",
                    abs(response["final"] / response["before"] / (final_target / target_before) - 1) * 100)
    waveform.figure("mean_current_ma", response["final"] / RSENSE_NOMINAL * 1e3)


if __name__ == "__main__":
    sys.exit(waveform.run_post(main))
