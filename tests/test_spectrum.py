"""Harmonic extraction tests."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from saptrim import spectrum  # noqa: E402

FIN = 9e9
AMPLITUDES = {1: 0.05, 2: 0.01, 3: 0.2, 5: 0.02}
PHASES = {1: 0.3, 2: -1.1, 3: 2.0, 5: 0.7}


def jittered_time(stop, mean_step=0.5e-12, start=0.0, seed=7):
    """Return uneven sample times from start to stop, steps within 40 % of the mean."""
    rng = np.random.default_rng(seed)
    count = int((stop - start) / mean_step) + 10
    steps = mean_step * (1 + 0.8 * (rng.random(count) - 0.5))
    time = start + np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def output_pins(time):
    """Return both output pins, with common-mode content that only cancels in the difference."""
    differential = sum(amplitude * np.cos(2 * math.pi * order * FIN * time + PHASES[order])
                       for order, amplitude in AMPLITUDES.items())
    common = 0.9 + 0.3 * np.cos(2 * math.pi * 2 * FIN * time) + 0.1 * np.cos(2 * math.pi * 3 * FIN * time)
    return common + differential / 2, common - differential / 2


def test_amplitudes_of_known_sum():
    time = jittered_time(6e-9)
    positive, negative = output_pins(time)
    output = spectrum.differential(positive, negative)
    amplitudes = spectrum.harmonics(time, output, FIN, 1.3e-9, 40, [1, 2, 3, 4, 5])
    for order, expected in AMPLITUDES.items():
        print(f"order {order}: {amplitudes[order]:.6f} V, expected {expected} V")
        assert amplitudes[order] == pytest.approx(expected, rel=0.01)
    assert amplitudes[4] < 1e-4


def test_mean_is_order_zero():
    time = jittered_time(3e-9)
    values = 0.37 + 0.2 * np.cos(2 * math.pi * 3 * FIN * time)
    amplitudes = spectrum.harmonics(time, values, FIN, 0.5e-9, 20, [0, 3])
    assert amplitudes[0] == pytest.approx(0.37, rel=1e-5)
    assert amplitudes[3] == pytest.approx(0.2, rel=0.01)


def test_window_away_from_zero():
    # start the data late as well, as a transient with a tstart would
    time = jittered_time(9e-9, start=4.0e-9, seed=11)
    output = spectrum.differential(*output_pins(time))
    early = spectrum.harmonics(time, output, FIN, 4.05e-9, 30, [1, 3])
    late = spectrum.harmonics(time, output, FIN, 5.917e-9, 25, [1, 3])
    for order in (1, 3):
        assert early[order] == pytest.approx(AMPLITUDES[order], rel=0.01)
        assert late[order] == pytest.approx(AMPLITUDES[order], rel=0.01)


def test_fractional_periods_refused():
    time = jittered_time(3e-9)
    values = np.cos(2 * math.pi * FIN * time)
    for periods in (2.5, 0, -3, True, "4"):
        print(f"periods {periods!r}")
        with pytest.raises(ValueError):
            spectrum.harmonics(time, values, FIN, 0.0, periods, [1])
    assert spectrum.harmonics(time, values, FIN, 0.0, 4.0, [1])[1] == pytest.approx(1.0, rel=0.01)


def test_window_outside_data_refused():
    time = jittered_time(3e-9, start=1e-9)
    values = np.cos(2 * math.pi * FIN * time)
    with pytest.raises(ValueError, match="outside"):
        spectrum.harmonics(time, values, FIN, 0.5e-9, 4, [1])
    with pytest.raises(ValueError, match="outside"):
        spectrum.harmonics(time, values, FIN, 2.0e-9, 10, [1])


def test_bad_samples_refused():
    time = jittered_time(2e-9)
    values = np.cos(2 * math.pi * FIN * time)
    backward = time.copy()
    backward[[100, 101]] = backward[[101, 100]]
    with pytest.raises(ValueError, match="increase"):
        spectrum.harmonics(backward, values, FIN, 0.0, 4, [1])
    with pytest.raises(ValueError, match="shape"):
        spectrum.harmonics(time, values[:-1], FIN, 0.0, 4, [1])
    broken = values.copy()
    broken[50] = np.nan
    with pytest.raises(ValueError, match="finite"):
        spectrum.harmonics(time, broken, FIN, 0.0, 4, [1])


def test_coarse_samples_refused():
    time = np.arange(0.0, 3e-9, 5e-12)
    values = np.cos(2 * math.pi * 5 * FIN * time)
    with pytest.raises(ValueError, match="sample step"):
        spectrum.harmonics(time, values, FIN, 0.0, 10, [5])


def test_dbm_of_known_peaks():
    # 0.2 V peak across 100 ohm is 0.2 mW
    assert spectrum.dbm(0.2) == pytest.approx(10 * math.log10(0.2), abs=1e-9)
    assert spectrum.dbm(0.2) == pytest.approx(-6.9897, abs=1e-4)
    assert spectrum.dbm(1.0) == pytest.approx(6.9897, abs=1e-4)
    assert spectrum.dbm(0.2, r_load=50.0) == pytest.approx(-3.9794, abs=1e-4)
    for bad in (0.0, -0.1, math.nan, math.inf):
        with pytest.raises(ValueError):
            spectrum.dbm(bad)


def test_rejection_sign():
    assert spectrum.rejection_db(-5.0, -40.0) == pytest.approx(35.0)
    assert spectrum.rejection_db(-40.0, -5.0) == pytest.approx(-35.0)

    time = jittered_time(6e-9)
    output = spectrum.differential(*output_pins(time))
    amplitudes = spectrum.harmonics(time, output, FIN, 1e-9, 40, [1, 2, 3, 5])
    power = {order: spectrum.dbm(amplitude) for order, amplitude in amplitudes.items()}
    for order in (1, 2, 5):
        expected = 20 * math.log10(AMPLITUDES[3] / AMPLITUDES[order])
        rejection = spectrum.rejection_db(power[3], power[order])
        print(f"H{order} rejection {rejection:.3f} dB, expected {expected:.3f} dB")
        assert rejection == pytest.approx(expected, abs=0.1)


def test_dominant_frequency():
    time = jittered_time(6e-9)
    output = spectrum.differential(*output_pins(time))
    assert spectrum.dominant_frequency(time, output, FIN, 1e-9, 40, 5) == pytest.approx(3 * FIN)

    # a larger fundamental must win instead
    fundamental = output + 0.5 * np.cos(2 * math.pi * FIN * time)
    assert spectrum.dominant_frequency(time, fundamental, FIN, 1e-9, 40, 5) == pytest.approx(FIN)
    with pytest.raises(ValueError):
        spectrum.dominant_frequency(time, output, FIN, 1e-9, 40, 0)


def test_phasor_amplitude_and_phase():
    # a 0.3 V cosine at 2 fin with 30 degrees of phase, and 0.1 V at fin with -60 degrees
    fin = 9e9
    time = np.linspace(0, 4 / fin, 4001)
    values = 0.3 * np.cos(2 * math.pi * 2 * fin * time + math.radians(30)) \
        + 0.1 * np.cos(2 * math.pi * fin * time - math.radians(60))
    second = spectrum.phasor(time, values, fin, 0, 3, order=2)
    first = spectrum.phasor(time, values, fin, 0, 3)
    assert abs(second) == pytest.approx(0.3, rel=1e-4)
    assert math.degrees(np.angle(second)) == pytest.approx(30, abs=0.05)
    assert abs(first) == pytest.approx(0.1, rel=1e-4)
    assert math.degrees(np.angle(first)) == pytest.approx(-60, abs=0.05)


def test_phasor_refuses_bad_window():
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(ValueError):
        spectrum.phasor(time, np.zeros_like(time), 9e9, 0, 20)
    with pytest.raises(ValueError):
        spectrum.phasor(time, np.zeros_like(time), 9e9, 0, 2.5)
    with pytest.raises(ValueError):
        spectrum.phasor(time[::-1], np.zeros_like(time), 9e9, 0, 1)

