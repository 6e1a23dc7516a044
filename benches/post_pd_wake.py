#!/usr/bin/env python3
"""Wake time and held code after power-down."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

# let the script import saptrim when started as benches/post_pd_wake.py
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from saptrim import spectrum, waveform  # noqa: E402

WAVEFORM_FILE = "pd_wake.txt"
COLUMNS = ["v(rf_out_p)", "v(rf_out_n)", "v(pd)"] + waveform.CODE_COLUMNS
CODE_STEP_S = 1e-9


def parse_arguments():
    parser = argparse.ArgumentParser(description="Print the wake time after pd falls and the code "
                                                 "held through power-down from pd_wake.txt.")
    parser.add_argument("--code", type=int, required=True, metavar="CODE",
                        help="code that the deck loads through test_load")
    parser.add_argument("--load-ns", type=float, required=True, metavar="NS",
                        help="time in ns from which the loaded code must be held")
    parser.add_argument("--hold-ns", type=float, required=True, metavar="NS",
                        help="window in ns at the end of the run for the settled P3")
    parser.add_argument("--periods", type=int, default=8, metavar="N",
                        help="input periods in each window of the P3 envelope")
    parser.add_argument("--band-db", type=float, default=1.0, metavar="DB",
                        help="band around the settled P3")
    parser.add_argument("--drift-db", type=float, default=0.25, metavar="DB",
                        help="largest change of P3 between the halves of the settled window")
    return parser.parse_args()


def pd_fall(time, pd, vdd):
    """Return the time where pd falls through half of vdd, which must happen once."""
    falls = waveform.rising_edges(time, -pd, -vdd / 2, 0.1 * vdd)
    if falls.size != 1:
        raise waveform.WaveformError(f"pd falls {falls.size} times, once is expected")
    if pd[-1] > 0.25 * vdd:
        raise waveform.WaveformError(f"pd ends at {pd[-1]:.3f} V, not low")
    return float(falls[0])


def p3_dbm(time, output, fin, start, periods):
    amplitude = spectrum.harmonics(time, output, fin, start, periods, [3])[3]
    if amplitude <= 0:
        raise waveform.WaveformError(f"no third harmonic in the window from {start * 1e9:.3f} ns")
    return spectrum.dbm(amplitude)


def p3_envelope(time, output, fin, start, periods):
    """Return the centres of windows of whole periods from start on, stepped by one period, and P3 in each."""
    periods = spectrum.whole_periods(periods)
    count = int(math.floor((time[-1] - start) * fin + 1e-6)) - periods + 1
    if count < 1:
        raise waveform.WaveformError("the record ends less than one window after pd falls")
    starts = start + np.arange(count) / fin
    levels = np.array([p3_dbm(time, output, fin, moment, periods) for moment in starts])
    return starts + periods / (2 * fin), levels


def wake_time(centres, levels, settled, band_db, fall, hold_start):
    """Return the time from fall until P3 stays within band_db of settled.

    The last window outside the band must end before the settled window begins.
    """
    outside = np.abs(levels - settled) > band_db
    if not outside.any():
        return centres[0] - fall
    last = int(np.flatnonzero(outside)[-1])
    if last == levels.size - 1 or centres[last + 1] >= hold_start:
        raise waveform.WaveformError(f"P3 leaves the {band_db:g} dB band at {centres[last] * 1e9:.2f} ns, "
                                     "inside the window of the settled level")
    return centres[last + 1] - fall


def held_code(data, start, vdd, loaded):
    """Read the code every nanosecond from start to the end and return the loaded code if it never moved.

    Otherwise return the first code that differs from the loaded one.
    """
    moments = np.arange(start, data["time"][-1], CODE_STEP_S)
    if moments.size < 2:
        raise waveform.WaveformError(f"the record ends before the code is read from {start * 1e9:g} ns")
    codes = [waveform.code_at(data, moment, vdd) for moment in moments]
    for moment, code in zip(moments, codes):
        if code != loaded:
            waveform.progress(f"code {code} at {moment * 1e9:.1f} ns, loaded {loaded}")
            return code
    return loaded


def main():
    arguments = parse_arguments()
    fin = waveform.setting("SIGNOFF_FIN")
    vdd = waveform.setting("SIGNOFF_VDD")
    path = waveform.run_folder() / WAVEFORM_FILE
    data = waveform.read_wrdata(path, COLUMNS)
    waveform.progress(f"read {data['time'].size} rows from {path}")
    time = data["time"]
    output = spectrum.differential(data["v(rf_out_p)"], data["v(rf_out_n)"])

    # pd falling edge
    fall = pd_fall(time, data["v(pd)"], vdd)
    waveform.progress(f"pd falls at {fall * 1e9:.3f} ns")

    # settled P3 over the last whole periods of the run
    hold_periods = int(math.floor(arguments.hold_ns * 1e-9 * fin + 1e-6))
    hold_start = time[-1] - hold_periods / fin
    if hold_periods < arguments.periods or hold_start <= fall:
        raise waveform.WaveformError(f"the settled window of {arguments.hold_ns:g} ns does not fit "
                                     "after pd falls")
    settled = p3_dbm(time, output, fin, hold_start, hold_periods)

    # refuse a run that ends before P3 has settled
    half = hold_periods // 2
    drift = (p3_dbm(time, output, fin, hold_start + half / fin, half)
             - p3_dbm(time, output, fin, hold_start, half))
    waveform.progress(f"P3 moves {drift:+.3f} dB between the halves of the settled window")
    if abs(drift) > arguments.drift_db:
        raise waveform.WaveformError(f"P3 still moves {drift:+.3f} dB over the settled window, "
                                     f"more than {arguments.drift_db:g} dB")

    # P3 envelope and wake time
    centres, levels = p3_envelope(time, output, fin, fall, arguments.periods)
    before = time < fall
    if before.any() and (time[before][-1] - time[0]) * fin >= arguments.periods:
        asleep = p3_dbm(time, output, fin, fall - arguments.periods / fin, arguments.periods)
        waveform.progress(f"P3 {asleep:.2f} dBm before pd falls")
    wake = wake_time(centres, levels, settled, arguments.band_db, fall, hold_start)
    waveform.progress(f"P3 settles at {settled:.2f} dBm, within {arguments.band_db:g} dB from "
                      f"{(fall + wake) * 1e9:.2f} ns")

    waveform.figure("wake_ns", wake * 1e9)
    waveform.figure("p3_settled_dbm", settled)
    waveform.figure("code_held", held_code(data, arguments.load_ns * 1e-9, vdd, arguments.code))


if __name__ == "__main__":
    sys.exit(waveform.run_post(main))
