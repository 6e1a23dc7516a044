"""Harmonic extraction."""

import math
import numbers

import numpy as np

LOAD_OHMS = 100.0

# below this segment angle the closed forms lose digits, so a series is used
SMALL_ANGLE = 0.05
SERIES_TERMS = 12

# coarsest sample step, as a fraction of the highest order's period
MAX_STEP_FRACTION = 1 / 8


def differential(positive, negative):
    """Return the differential output v(rf_out_p) - v(rf_out_n).

    Every figure is taken from this difference and nothing single-ended is
    used, so common-mode content on the two pins never reaches a result.
    """
    return np.asarray(positive, dtype=float) - np.asarray(negative, dtype=float)


def whole_periods(periods):
    """Return periods as an int, refusing anything but a whole number of at least 1."""
    if isinstance(periods, bool) or not isinstance(periods, numbers.Real):
        raise ValueError(f"periods must be a whole number, got {periods!r}")
    if not float(periods).is_integer() or periods < 1:
        raise ValueError(f"periods must be a whole number of at least 1, got {periods!r}")
    return int(periods)


def check_samples(time, values):
    """Return time and values as float arrays after checking them."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise ValueError(f"time and values differ in shape: {time.shape} and {values.shape}")
    if time.size < 2:
        raise ValueError("at least two samples are needed")
    if not (np.isfinite(time).all() and np.isfinite(values).all()):
        raise ValueError("samples are not all finite")
    if not (np.diff(time) > 0).all():
        raise ValueError("time does not increase")
    return time, values


def clip_window(time, values, t_start, t_end):
    """Return the samples inside [t_start, t_end], with both ends interpolated."""
    span = t_end - t_start
    # accept an end that overshoots the data by rounding only
    if t_end > time[-1] and t_end - time[-1] < 1e-9 * span:
        t_end = time[-1]
    if t_start < time[0] or t_end > time[-1]:
        raise ValueError(f"window {t_start * 1e9:.4f} to {t_end * 1e9:.4f} ns is outside the data "
                         f"({time[0] * 1e9:.4f} to {time[-1] * 1e9:.4f} ns)")
    inside = (time > t_start) & (time < t_end)
    ends = np.interp([t_start, t_end], time, values)
    window_time = np.concatenate(([t_start], time[inside], [t_end]))
    window_values = np.concatenate(([ends[0]], values[inside], [ends[1]]))
    return window_time, window_values


def segment_weights(angle):
    """Return the integrals of (1 - x) and x times exp(-j angle x) over x in [0, 1]."""
    angle = np.asarray(angle, dtype=float)
    small = np.abs(angle) < SMALL_ANGLE
    safe = np.where(small, 1.0, angle)

    # use the closed forms
    rotation = np.exp(-1j * safe)
    mean = (1 - rotation) / (1j * safe)
    ramp = (mean - rotation) / (1j * safe)

    # sum the series for short segments
    term = np.ones_like(angle, dtype=complex)
    series_mean = np.zeros_like(term)
    series_ramp = np.zeros_like(term)
    factorial = 1.0
    for power in range(SERIES_TERMS):
        series_mean += term / (factorial * (power + 1))
        series_ramp += term / (factorial * (power + 2))
        term = term * (-1j * angle)
        factorial *= power + 1

    mean = np.where(small, series_mean, mean)
    ramp = np.where(small, series_ramp, ramp)
    return mean - ramp, ramp


def fourier_coefficient(time, values, frequency):
    """Return (2/T) times the integral of v(t) exp(-j w t) over the samples' span.

    The samples are joined by straight lines and each segment is integrated
    exactly, so no resampling is needed on the simulator's uneven steps. Time
    is taken from the first sample, so the phase is relative to the window.
    """
    local = time - time[0]
    span = local[-1]
    step = np.diff(local)
    if frequency == 0:
        return float(np.sum(step * (values[:-1] + values[1:]) / 2) / span)
    omega = 2 * math.pi * frequency
    first, second = segment_weights(omega * step)
    rotation = np.exp(-1j * omega * local[:-1])
    integral = np.sum(rotation * step * (values[:-1] * first + values[1:] * second))
    return 2 * integral / span


def phasor(time, values, fin, t_start, periods, order=1):
    """Return the complex amplitude at order times fin over whole input periods from t_start.

    Its phase is that of a cosine, relative to t_start, so A cos(w t + phi) gives
    A exp(j phi) when t_start is 0.
    """
    time, values = check_samples(time, values)
    periods = whole_periods(periods)
    window_time, window_values = clip_window(time, values, t_start, t_start + periods / fin)
    return fourier_coefficient(window_time, window_values, order * fin)


def harmonics(time, values, fin, t_start, periods, orders):
    """Return the amplitude at each order k times fin, as a dict keyed by k.

    The window holds exactly periods whole input periods from t_start (seconds).
    Order k >= 1 gives the peak amplitude in volts, order 0 the mean. Linear
    interpolation between samples lowers the amplitude at order k by about
    (pi k fin h)^2 / 3 for a step h, which is 0.8 % at 50 GHz with 1 ps steps.
    """
    time, values = check_samples(time, values)
    if not (math.isfinite(fin) and fin > 0):
        raise ValueError(f"input frequency must be positive, got {fin!r}")
    periods = whole_periods(periods)
    orders = [int(order) for order in orders]
    if not orders or min(orders) < 0:
        raise ValueError(f"orders must be whole numbers of at least 0, got {orders!r}")

    window_time, window_values = clip_window(time, values, t_start, t_start + periods / fin)

    # refuse samples too coarse for the highest order
    highest = max(orders)
    if highest > 0:
        limit = MAX_STEP_FRACTION / (highest * fin)
        coarsest = float(np.max(np.diff(window_time)))
        if coarsest > limit:
            raise ValueError(f"sample step {coarsest * 1e12:.3f} ps exceeds {limit * 1e12:.3f} ps "
                             f"for order {highest}; save the transient with a smaller step")

    amplitudes = {}
    for order in orders:
        coefficient = fourier_coefficient(window_time, window_values, order * fin)
        amplitudes[order] = coefficient if order == 0 else float(abs(coefficient))
    return amplitudes


def dbm(v_peak_diff, r_load=LOAD_OHMS):
    """Return the power in dBm of a sinusoid of peak differential voltage into r_load."""
    if not (math.isfinite(v_peak_diff) and v_peak_diff > 0):
        raise ValueError(f"peak voltage must be positive, got {v_peak_diff!r}")
    if not (math.isfinite(r_load) and r_load > 0):
        raise ValueError(f"load must be positive, got {r_load!r}")
    watts = v_peak_diff ** 2 / (2 * r_load)
    return 10 * math.log10(watts / 1e-3)


def rejection_db(p3_dbm, pk_dbm):
    """Return how far harmonic k lies below the third, in dB."""
    return p3_dbm - pk_dbm


def dominant_frequency(time, values, fin, t_start, periods, max_order):
    """Return the frequency in Hz of the largest of orders 1 to max_order."""
    if isinstance(max_order, bool) or not float(max_order).is_integer() or max_order < 1:
        raise ValueError(f"max_order must be a whole number of at least 1, got {max_order!r}")
    amplitudes = harmonics(time, values, fin, t_start, periods, range(1, int(max_order) + 1))
    largest = max(amplitudes, key=amplitudes.get)
    return largest * fin
