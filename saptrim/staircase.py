"""Trim staircase sign-change search."""

import numpy as np

CODE_COUNT = 32

# sweep timing
# Codes far from mid-scale keep their sign however far their step has settled, so they dwell
# half as long. A sign change is read only between two long dwells after the first, because
# the first long code still carries what the short dwell before it left unsettled.
SWEEP_START = 205e-9
LONG_DWELL = 6e-9
SHORT_DWELL = 3e-9
READ_TIME = 1.5e-9
LONG_CODES = range(8, 25)
EDGE = 0.1e-9


def schedule():
    """Return the start time and the dwell of each code, in code order."""
    dwells = [LONG_DWELL if code in LONG_CODES else SHORT_DWELL for code in range(CODE_COUNT)]
    starts = SWEEP_START + np.concatenate(([0.0], np.cumsum(dwells[:-1])))
    return starts, np.array(dwells)


def sweep_end():
    """Return the time at which the last code's dwell ends."""
    starts, dwells = schedule()
    return float(starts[-1] + dwells[-1])


def check_settled(crossings):
    """Raise ValueError for a crossing outside the codes that dwell long enough to settle."""
    low, high = LONG_CODES.start + 1, LONG_CODES.stop - 1
    for position in np.atleast_1d(crossings):
        if not low <= position <= high:
            raise ValueError(f"the sign change at code {position:.3f} lies outside codes {low} to {high}, "
                             f"where the staircase dwells {LONG_DWELL * 1e9:g} ns and has settled")


def levels_by_code(codes, diffs):
    """Return the sensed differences ordered by code, after checking the codes."""
    codes = np.asarray(codes)
    diffs = np.asarray(diffs, dtype=float)
    if codes.shape != (CODE_COUNT,) or diffs.shape != (CODE_COUNT,):
        raise ValueError(f"{CODE_COUNT} codes and {CODE_COUNT} differences are needed, "
                         f"got {codes.size} and {diffs.size}")
    if not np.isfinite(diffs).all():
        raise ValueError("sensed differences are not all finite")
    order = np.argsort(codes, kind="stable")
    if not np.array_equal(codes[order], np.arange(CODE_COUNT)):
        raise ValueError(f"codes must be exactly 0 to {CODE_COUNT - 1}, each once")
    return diffs[order]


def crossing(codes, diffs):
    """Return the code positions where the sensed difference changes sign.

    The codes may come in any order. Each position is interpolated between the
    two codes on either side, k + d_k / (d_k - d_k+1), and the list is in code
    order. A code that reads exactly zero between opposite signs is itself the
    crossing. Raises ValueError when the sign never changes.
    """
    levels = levels_by_code(codes, diffs)
    signed = [(code, level) for code, level in enumerate(levels) if level != 0]

    positions = []
    for (low_code, low), (high_code, high) in zip(signed, signed[1:]):
        if (low > 0) == (high > 0):
            continue
        if high_code == low_code + 1:
            positions.append(low_code + low / (low - high))
        else:
            positions.append((low_code + high_code) / 2)

    if not positions:
        raise ValueError(f"the sensed difference keeps one sign over all {CODE_COUNT} codes "
                         f"({levels.min() * 1e3:.3f} to {levels.max() * 1e3:.3f} mV)")
    return positions


def code_error(cal_code, crossings):
    """Return the largest distance in LSB from cal_code to any crossing."""
    crossings = np.atleast_1d(np.asarray(crossings, dtype=float))
    if crossings.size == 0 or not np.isfinite(crossings).all():
        raise ValueError(f"crossings must be finite and not empty, got {crossings.tolist()}")
    return float(np.max(np.abs(cal_code - crossings)))


def step_per_lsb(codes, diffs):
    """Return the smallest step magnitude and the mean step, in volts per LSB.

    Only the settled codes, from the second long dwell on, count. The mean is signed,
    positive when the sensed difference rises with code.
    """
    levels = levels_by_code(codes, diffs)[LONG_CODES.start + 1:LONG_CODES.stop]
    steps = np.diff(levels)
    return float(np.min(np.abs(steps))), float(np.mean(steps))
