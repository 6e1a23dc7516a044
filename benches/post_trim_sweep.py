#!/usr/bin/env python3
"""Calibration clocks and the trim staircase."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

# let the script import saptrim when started as benches/post_trim_sweep.py
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from saptrim import spectrum, staircase, waveform  # noqa: E402

WAVEFORM_FILE = "sweep.txt"
COLUMNS = ["v(clk)", "v(done)"] + waveform.CODE_COLUMNS + ["v(xdut.sense_a)", "v(xdut.sense_b)"]

# code bits are sampled this long after done rises
CODE_DELAY = 1e-9

# clk and done edges need to pass this fraction of vdd beyond the half-supply threshold
EDGE_BAND = 0.1


def parse_arguments():
    parser = argparse.ArgumentParser(
        description="Print the calibration clock count and the staircase figures of sweep.txt.")
    parser.add_argument("--enable-ns", type=float, required=True, metavar="T",
                        help="time in ns at which enable rises")
    return parser.parse_args()


def calibration_clocks(data, enable, vdd):
    """Return the clk rises after enable up to done's first rise, and the time of that rise."""
    threshold, band = vdd / 2, EDGE_BAND * vdd
    done_rises = waveform.rising_edges(data["time"], data["v(done)"], threshold, band)
    done_rises = done_rises[done_rises > enable]
    if done_rises.size == 0:
        raise waveform.WaveformError(f"done never rises after enable at {enable * 1e9:g} ns")
    done_rise = done_rises[0]

    clock_rises = waveform.rising_edges(data["time"], data["v(clk)"], threshold, band)
    clocks = int(np.count_nonzero((clock_rises > enable) & (clock_rises <= done_rise)))
    if clocks == 0:
        raise waveform.WaveformError(f"no clk rise between enable at {enable * 1e9:g} ns "
                                     f"and done at {done_rise * 1e9:.3f} ns")
    return clocks, done_rise


def staircase_levels(data, fin, vdd):
    """Return the mean of v(sense_a) - v(sense_b) at the end of each dwell, checking the code held."""
    time = data["time"]
    sensed = data["v(xdut.sense_a)"] - data["v(xdut.sense_b)"]
    starts, dwells = staircase.schedule()

    levels = []
    for code, (start, dwell) in enumerate(zip(starts, dwells)):
        end = start + dwell

        # check the code held in the middle of the dwell
        held = waveform.code_at(data, start + dwell / 2, vdd)
        if held != code:
            raise waveform.WaveformError(f"code bits read {held} in the dwell of code {code} "
                                         f"({start * 1e9:.3f} to {end * 1e9:.3f} ns)")

        # average over the whole periods of the read time
        periods = math.floor(staircase.READ_TIME * fin + 1e-6)
        if periods < 1:
            raise ValueError(f"no whole input period fits in the read time of {staircase.READ_TIME * 1e9:g} ns")
        mean = spectrum.harmonics(time, sensed, fin, end - periods / fin, periods, [0])[0]
        levels.append(mean)
        waveform.progress(f"code {code:2d}: {mean * 1e3:+.4f} mV over {periods} periods of a "
                          f"{dwell * 1e9:g} ns dwell")
    return levels


def main():
    arguments = parse_arguments()
    fin = waveform.setting("SIGNOFF_FIN")
    vdd = waveform.setting("SIGNOFF_VDD")
    path = waveform.run_folder() / WAVEFORM_FILE

    data = waveform.read_wrdata(path, COLUMNS)
    waveform.progress(f"read {data['time'].size} rows from {path}")

    # count clocks and read the code reached
    enable = arguments.enable_ns * 1e-9
    clocks, done_rise = calibration_clocks(data, enable, vdd)
    code = waveform.code_at(data, done_rise + CODE_DELAY, vdd)
    waveform.progress(f"done rises at {done_rise * 1e9:.3f} ns after {clocks} clocks, code {code}")

    # measure the staircase
    levels = staircase_levels(data, fin, vdd)
    codes = list(range(staircase.CODE_COUNT))
    crossings = staircase.crossing(codes, levels)
    staircase.check_settled(crossings)
    worst_step, mean_step = staircase.step_per_lsb(codes, levels)
    waveform.progress("sign changes at code " + ", ".join(f"{position:.3f}" for position in crossings))

    waveform.figure("cal_clocks", clocks)
    waveform.figure("cal_code", code)
    waveform.figure("code_error_lsb", staircase.code_error(code, crossings))
    waveform.figure("step_mv_per_lsb", worst_step * 1e3)
    waveform.figure("step_mean_mv_per_lsb", mean_step * 1e3)
    waveform.figure("crossings", len(crossings))


if __name__ == "__main__":
    sys.exit(waveform.run_post(main))
