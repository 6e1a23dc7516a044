"""Step response of a slow quantity carried on an RF waveform."""

import numpy as np

from saptrim.waveform import WaveformError


def period_average(time, value, period, points_per_period=64):
    """Return (t, v) on a uniform grid with v averaged over one period ending at t."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise WaveformError("time must rise and hold at least two points")
    if period <= 0 or time[-1] - time[0] < period:
        raise WaveformError("the record is shorter than one period")

    # resample, then take a running mean over one period
    step = period / points_per_period
    grid = np.arange(time[0], time[-1], step)
    uniform = np.interp(grid, time, value)
    kernel = np.ones(points_per_period) / points_per_period
    averaged = np.convolve(uniform, kernel, mode="valid")
    return grid[points_per_period - 1:], averaged


def step_response(time, value, t_step, hold, band=0.1):
    """Overshoot in percent of the step and settling time after t_step.

    The level before the step is the mean over `hold` seconds ending at t_step, the final
    level the mean over the last `hold` seconds. The settling time is the last moment the
    value lies outside band times the step around the final level.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if t_step - hold < time[0] or t_step + 2 * hold > time[-1]:
        raise WaveformError("the record does not hold the step with its before and after windows")

    # levels before and after
    before = value[(time >= t_step - hold) & (time < t_step)].mean()
    final = value[time >= time[-1] - hold].mean()
    step = final - before
    if step == 0:
        raise WaveformError("the value did not move after the step")

    # overshoot beyond the final level, in the step's direction
    after = time >= t_step
    excursion = (value[after] - final) * np.sign(step)
    overshoot_pct = max(0.0, excursion.max()) / abs(step) * 100

    # settling into the band
    outside = np.abs(value[after] - final) > band * abs(step)
    if outside.any():
        settle = time[after][np.nonzero(outside)[0][-1]] - t_step
    else:
        settle = 0.0
    return {"before": before, "final": final, "step": step,
            "overshoot_pct": overshoot_pct, "settle": settle}


def settling_time(time, value, final, tolerance):
    """Time after which value stays within tolerance times final of final.

    Returns the first time of the record when the value never leaves the band, and
    raises WaveformError when it is still outside the band at the end.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 2 or time.size != value.size:
        raise WaveformError("time and value must hold the same number of points, at least two")
    if final == 0 or tolerance <= 0:
        raise WaveformError("the final level must be nonzero and the tolerance positive")

    # last sample outside the band
    outside = np.abs(value - final) > tolerance * abs(final)
    if not outside.any():
        return float(time[0])
    last = int(np.flatnonzero(outside)[-1])
    if last == time.size - 1:
        raise WaveformError("the value is outside the band at the end of the record")
    return float(time[last + 1])


def sensed_drop_and_target(data, period):
    """Return time, the mean drop on rsense and the drop on rref, averaged over whole periods.

    data holds v(vcc), v(xdut.ct_a), v(xdut.ct_b) and v(xdut.vref) as read by
    waveform.read_wrdata. The drops are read at ct_a and ct_b, ahead of the sense filter.
    """
    drop = data["v(vcc)"] - (data["v(xdut.ct_a)"] + data["v(xdut.ct_b)"]) / 2
    target = data["v(vcc)"] - data["v(xdut.vref)"]
    time, drop = period_average(data["time"], drop, period)
    _, target = period_average(data["time"], target, period)
    return time, drop, target
