"""Step-response measurement on waveforms with known answers."""

import math

import numpy as np
import pytest

from saptrim import step
from saptrim.waveform import WaveformError

FIN = 9e9


def ripple_step(time, t_step, size, shape):
    """A 150 mV level with 9 GHz ripple and a step of the given shape."""
    after = np.clip(time - t_step, 0, None)
    return 0.150 + size * shape(after) * (time >= t_step) + 2e-3 * np.sin(2 * np.pi * FIN * time)


def test_first_order_step_has_no_overshoot_and_known_settling():
    tau = 5e-9
    time = np.linspace(0, 140e-9, 200001)
    value = ripple_step(time, 60e-9, 7.5e-3, lambda t: 1 - np.exp(-t / tau))
    t, v = step.period_average(time, value, 1 / FIN)
    result = step.step_response(t, v, 60e-9, 10e-9)
    print("first order", result)
    assert result["overshoot_pct"] == pytest.approx(0, abs=0.5)
    assert result["settle"] == pytest.approx(tau * math.log(10), rel=0.05)
    assert result["step"] == pytest.approx(7.5e-3, rel=0.01)


@pytest.mark.parametrize("size", [7.5e-3, -7.5e-3])
def test_underdamped_overshoot_in_either_direction(size):
    zeta, wn = 0.4, 2 * math.pi * 30e6
    wd = wn * math.sqrt(1 - zeta ** 2)

    def shape(t):
        return 1 - np.exp(-zeta * wn * t) * (np.cos(wd * t) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(wd * t))

    time = np.linspace(0, 300e-9, 400001)
    value = ripple_step(time, 60e-9, size, shape)
    t, v = step.period_average(time, value, 1 / FIN)
    result = step.step_response(t, v, 60e-9, 20e-9)
    expected = 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))
    print("underdamped", size, result["overshoot_pct"], expected)
    assert result["overshoot_pct"] == pytest.approx(expected, rel=0.03)


def test_period_average_removes_the_ripple():
    time = np.sort(np.random.default_rng(3).uniform(0, 10e-9, 20000))
    value = 0.1 + 0.01 * np.sin(2 * np.pi * FIN * time)
    _, averaged = step.period_average(time, value, 1 / FIN)
    assert np.max(np.abs(averaged - 0.1)) < 2e-4


def test_a_record_without_the_step_windows_is_refused():
    time = np.linspace(0, 50e-9, 1000)
    with pytest.raises(WaveformError):
        step.step_response(time, np.ones_like(time), 45e-9, 10e-9)


def test_a_flat_record_is_refused():
    time = np.linspace(0, 100e-9, 1000)
    with pytest.raises(WaveformError):
        step.step_response(time, np.ones_like(time), 50e-9, 10e-9)


def test_time_going_backwards_is_refused():
    with pytest.raises(WaveformError):
        step.period_average(np.array([0.0, 2e-9, 1e-9]), np.zeros(3), 1 / FIN)


def test_settling_time_of_a_first_order_rise():
    tau = 4e-9
    time = np.linspace(0, 100e-9, 100001)
    value = 0.150 * (1 - np.exp(-time / tau))
    settle = step.settling_time(time, value, 0.150, 0.01)
    print("settling", settle)
    assert settle == pytest.approx(tau * math.log(100), rel=0.01)


def test_settling_time_counts_a_late_excursion():
    time = np.linspace(0, 100e-9, 10001)
    value = np.full_like(time, 0.150)
    value[(time > 40e-9) & (time < 41e-9)] = 0.160
    assert step.settling_time(time, value, 0.150, 0.01) == pytest.approx(41e-9, abs=0.02e-9)


def test_settling_time_refuses_a_record_that_ends_outside_the_band():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(WaveformError):
        step.settling_time(time, time * 1e7, 0.150, 0.01)
