"""Tests of the clipped-cosine conduction angle."""

import math

import numpy as np
import pytest

from saptrim import conduction


def numeric_currents(angle_deg, points=200001):
    """Fourier coefficients of a sampled clipped cosine of unit peak."""
    half = math.radians(angle_deg) / 2
    phase = np.linspace(-math.pi, math.pi, points)
    pulse = np.clip((np.cos(phase) - math.cos(half)) / (1 - math.cos(half)), 0, None)
    dc = np.trapezoid(pulse, phase) / (2 * math.pi)
    return [dc] + [np.trapezoid(pulse * np.cos(order * phase), phase) / math.pi for order in (1, 2, 3)]


@pytest.mark.parametrize("angle", [60.0, 85.0, 120.0, 200.0])
def test_closed_forms_match_a_sampled_pulse(angle):
    print(f"checking closed forms at {angle} degrees")
    expected = numeric_currents(angle)
    assert conduction.harmonic_currents(angle) == pytest.approx(expected, abs=1e-6)


def test_known_points():
    # class B: Idc = 1/pi, I1 = 1/2, I3 = 0
    dc, first, _, third = conduction.harmonic_currents(180.0)
    assert dc == pytest.approx(1 / math.pi)
    assert first == pytest.approx(0.5)
    assert third == pytest.approx(0.0, abs=1e-12)
    # the general n-th harmonic form, In/Idc = 2 (sin n a cos a - n cos n a sin a) / (n (n^2 - 1) (sin a - a cos a))
    for angle in (80.0, 90.0):
        half = math.radians(angle) / 2
        general = 2 * (math.sin(3 * half) * math.cos(half) - 3 * math.cos(3 * half) * math.sin(half)) / (
            24 * (math.sin(half) - half * math.cos(half)))
        assert conduction.third_to_dc(angle) == pytest.approx(general, rel=1e-12)
    assert conduction.third_to_dc(90.0) == pytest.approx(1.0983, abs=1e-4)


def test_peak_scales_every_current():
    single = conduction.harmonic_currents(85.0)
    double = conduction.harmonic_currents(85.0, peak=2.0)
    assert double == pytest.approx([2 * value for value in single])


@pytest.mark.parametrize("angle", [30.0, 80.0, 85.0, 90.0, 150.0])
def test_inverse_returns_the_angle(angle):
    ratio = conduction.third_to_dc(angle)
    assert conduction.angle_from_third_to_dc(ratio) == pytest.approx(angle, abs=1e-6)


def test_inverse_orders_unequal_ratios():
    # a larger I3/Idc means a narrower pulse, in either order of asking
    narrow, wide = conduction.angle_from_third_to_dc(1.25), conduction.angle_from_third_to_dc(1.10)
    assert narrow < wide
    assert conduction.angle_from_third_to_dc(1.10) > conduction.angle_from_third_to_dc(1.25)


@pytest.mark.parametrize("ratio", [2.5, -0.1, float("nan"), float("inf")])
def test_inverse_refuses_unreachable_ratios(ratio):
    with pytest.raises(ValueError):
        conduction.angle_from_third_to_dc(ratio)


def test_refuses_a_zero_angle():
    with pytest.raises(ValueError):
        conduction.harmonic_currents(0.0)
