"""Tests of the error and noise model."""

import math

import numpy as np
import pytest
from scipy.special import iv

from saptrim import conduction, model


def sampled_clipped_cosine(angle_deg, points=400001):
    """Return Idc, I1, I2 and I3 of a sampled clipped cosine of unit peak, by trapezoids."""
    half = math.radians(angle_deg) / 2
    phase = np.linspace(-math.pi, math.pi, points)
    pulse = np.clip((np.cos(phase) - math.cos(half)) / (1 - math.cos(half)), 0, None)
    dc = np.trapezoid(pulse, phase) / (2 * math.pi)
    return [dc] + [np.trapezoid(pulse * np.cos(order * phase), phase) / math.pi for order in (1, 2, 3)]


def nominal_slopes(**changes):
    values = dict(temp_c=27.0, dc=3e-3, third=3.4e-3, conductance=0.1, second_slope=1.5, lsb=1e-3,
                  mid_offset=0.0, round_step=-0.5e-3, sense_ohms=50.0, z2=40.0, z3=140.0)
    values.update(changes)
    return model.Slopes(**values)


@pytest.mark.parametrize("angle", [70.0, 86.9, 110.0])
def test_clipped_cosine_against_integration(angle):
    print(f"clipped cosine at {angle} degrees")
    assert conduction.harmonic_currents(angle) == pytest.approx(sampled_clipped_cosine(angle), abs=1e-6)


@pytest.mark.parametrize("drive", [2.0, 6.0, 9.0, 15.0])
def test_pure_exponential_gives_bessel_ratios(drive):
    print(f"exponential pulse at x = {drive}")
    ratios = model.pulse_ratios(drive, 1e-12)
    for order in (1, 2, 3):
        assert ratios[order] == pytest.approx(2 * iv(order, drive) / iv(0, drive), rel=1e-5)
        assert model.bessel_ratio(order, drive) == pytest.approx(ratios[order], rel=1e-5)


def test_series_resistance_flattens_the_pulse():
    print("pulse ratios fall as the loading grows")
    light = model.pulse_ratios(9.0, 1e-6)
    heavy = model.pulse_ratios(9.0, 1e-2)
    assert heavy[3] < 0.8 * light[3]
    assert heavy[1] < light[1]


def test_fit_recovers_a_known_pulse():
    print("fitting a pulse of x = 8, u = 1e-3")
    ratios = model.pulse_ratios(8.0, 1e-3)
    fit = model.fit_core(ratios[3], ratios[1], 3e-3, 27.0)
    assert fit.drive == pytest.approx(8.0, rel=1e-3)
    assert fit.loading == pytest.approx(1e-3, rel=1e-2)
    assert fit.currents(fit.loading)[0] == pytest.approx(3e-3, rel=1e-6)


def test_fit_slopes_of_a_pure_exponential():
    # with no series resistance, dIdc/dVb = Idc/VT and I2 scales with Idc
    print("slopes of an almost pure exponential")
    ratios = model.pulse_ratios(9.0, 1e-9)
    fit = model.fit_core(ratios[3], ratios[1], 3e-3, 27.0)
    conductance, second_slope = fit.slopes()
    assert conductance == pytest.approx(3e-3 / model.thermal_voltage(27.0), rel=1e-3)
    assert second_slope == pytest.approx(ratios[2], rel=1e-3)


def test_fit_refuses_bad_input():
    print("fit refuses a missing ratio")
    with pytest.raises(ValueError):
        model.fit_core(float("nan"), 1.9, 3e-3, 27.0)
    with pytest.raises(ValueError):
        model.fit_core(1.1, -1.0, 3e-3, 27.0)


def test_thermal_voltage():
    assert model.thermal_voltage(27.0) == pytest.approx(0.025865, rel=1e-4)


def test_dac_difference_and_bit_errors():
    print("DAC difference about code 16")
    slopes = nominal_slopes(mid_offset=0.2e-3)
    assert model.dac_difference(slopes, 16) == pytest.approx(0.2e-3)
    assert model.dac_difference(slopes, 24) == pytest.approx(8.2e-3)
    assert model.dac_difference(slopes, 8) == pytest.approx(-7.8e-3)
    assert model.dac_difference(slopes, 16, 1.0) == pytest.approx(-0.3e-3)

    # a bit-3 error of +10 % moves code 24 up and code 16 down by 0.4 LSB
    errors = np.zeros(model.BITS + 2)
    errors[3] = 0.1
    assert model.dac_difference(slopes, 24, 0.0, errors) == pytest.approx(8.6e-3)
    assert model.dac_difference(slopes, 16, 0.0, errors) == pytest.approx(-0.2e-3)


def test_rejection_falls_6_db_a_doubling():
    slopes = nominal_slopes()
    one = model.h2_rejection_db(slopes, 1e-3)
    two = model.h2_rejection_db(slopes, -2e-3)
    assert one - two == pytest.approx(20 * math.log10(2))
    # 2 z3 I3 / (z2 dI2/dIdc g dV) at 1 mV
    assert one == pytest.approx(20 * math.log10(2 * 140 * 3.4e-3 / (40 * 1.5 * 0.1 * 1e-3)))


def test_search_on_a_known_staircase():
    print("searching staircases with their balance at known points")
    balances = np.array([0.0, 3.2, 3.7, 16.4, 16.6, 27.9, 31.0])

    # half a draws more above the balance; the rounding unit lowers the trial by half a code
    def decide(code, step):
        return code - 0.5 > balances

    codes = model.sar_search(decide, balances.size)
    assert list(codes) == [0, 3, 4, 16, 17, 28, 31]


def test_search_order_of_trials():
    trials = []

    def decide(code, step):
        trials.append(int(code[0]))
        return np.array([step % 2 == 0])

    model.sar_search(decide, 1)
    assert trials == [16, 8, 12, 10, 11]


def test_calibration_nulls_a_pure_offset():
    print("calibrating draws with area mismatch only")
    mismatch = model.Mismatch(area=0.1, devices=4, sense=0.0, reference=0.0, dac=(0.0,) * 7,
                              offset=0.0, noise=0.0)
    draws = model.draw(mismatch, 2000, 7)
    slopes = nominal_slopes()
    codes = model.calibrate(slopes, draws, 27.0)
    hbt = model.thermal_voltage(27.0) * draws["area_log_ratio"]
    ideal = np.clip(np.round(16 - hbt / slopes.lsb), 0, 31)
    inside = np.abs(16 - hbt / slopes.lsb - np.round(16 - hbt / slopes.lsb)) < 0.45
    assert np.array_equal(codes[inside], ideal[inside])


def test_draws_are_reproducible():
    mismatch = model.Mismatch(area=0.1, devices=4, sense=4e-4, reference=3e-4, dac=(0.03,) * 7,
                              offset=0.5e-3, noise=0.1e-3)
    first = model.draw(mismatch, 500, 11)
    second = model.draw(mismatch, 500, 11)
    other = model.draw(mismatch, 500, 12)
    for name in first:
        assert np.array_equal(first[name], second[name])
    assert not np.array_equal(first["offset"], other["offset"])


def test_yield_counts_the_limit():
    assert model.yield_pct(np.array([29.9, 30.0, 45.0, np.inf]), 30.0) == pytest.approx(75.0)


def test_drift_loses_part_of_the_correction():
    print("calibrating at -40 C and running at 85 C")
    mismatch = model.Mismatch(area=0.1, devices=4, sense=0.0, reference=0.0, dac=(0.0,) * 7,
                              offset=0.0, noise=0.0)
    draws = model.draw(mismatch, 4000, 3)
    slopes = nominal_slopes()
    cold = model.calibrate(slopes, draws, -40.0)
    same = model.calibrated_rejection_db(slopes, draws, cold, -40.0)
    hot = model.calibrated_rejection_db(slopes, draws, cold, 85.0)
    assert np.median(hot) < np.median(same) - 3


def symmetric_networks(**changes):
    values = dict(fin=10e9, balun={1: (40 + 60j, -30 - 50j), 3: (5 + 20j, 2 + 15j)},
                  core={1: 1e-3 + 13e-3j, 3: 2e-3 + 40e-3j}, area={1: 0.1e-3 + 8e-3j, 3: 0.3e-3 + 25e-3j},
                  cbc=56e-15, collector={1: 2 + 5j, 3: -20 + 60j}, base=0.38,
                  current={1: 5.6e-3 - 0.3e-3j, 3: 3.4e-3 - 0.6e-3j})
    values.update(changes)
    return model.HalfNetworks(**values)


def test_pulse_response_of_a_pure_exponential():
    # exp(x cos phi) (1 + p cos 3 phi) moves Idc by p I3(x) and I2 by p (I1(x) + I5(x))
    print("pulse response at x = 9 with almost no series resistance")
    fit = model.CoreFit(drive=9.0, loading=1e-9, resistance=1.0, thermal=0.025, dc=1.0)
    scale = 1e-9 * 0.025 / 1.0
    response = model.pulse_response(fit)
    assert response.dc[1][0] == pytest.approx(scale * iv(1, 9.0), rel=1e-4)
    assert response.dc[3][0] == pytest.approx(scale * iv(3, 9.0), rel=1e-4)
    assert response.dc[3][1] == pytest.approx(0.0, abs=1e-6 * scale * iv(3, 9.0))
    assert response.second[3][0] == pytest.approx(scale * (iv(1, 9.0) + iv(5, 9.0)), rel=1e-4)
    assert response.second[3][1] == pytest.approx(1j * scale * (iv(1, 9.0) - iv(5, 9.0)), rel=1e-4)
    assert response.drive_ratio == pytest.approx((iv(1, 9.0) + iv(3, 9.0)) / iv(1, 9.0), rel=1e-4)


def test_base_sensitivity_without_cbc_is_the_admittance_divider():
    # with no Cbc and an unloaded balun, dV = -Z Yarea V0 a
    networks = symmetric_networks(cbc=0.0, core={1: 0j, 3: 0j})
    sensitivity = model.base_sensitivity(networks, 1)
    self_z, mutual_z = networks.balun[1]
    drive = -networks.area[1] * networks.base
    assert sensitivity[0, 0] == pytest.approx(self_z * drive)
    assert sensitivity[1, 0] == pytest.approx(mutual_z * drive)
    assert sensitivity[1, 1] == pytest.approx(-self_z * drive)
    assert np.allclose(model.base_sensitivity(networks, 3), 0)


def test_equal_areas_leave_no_residue():
    print("halves of equal area")
    networks = symmetric_networks()
    fit = model.CoreFit(drive=9.0, loading=1e-3, resistance=0.2, thermal=0.025, dc=3e-3)
    response = model.pulse_response(fit)
    areas = np.array([[0.05, 0.05], [-0.1, -0.1], [0.05, -0.05]])
    residue = model.area_residue(networks, fit, response, 0.6, areas)
    assert np.allclose(residue.current[:2], 0, atol=1e-12)
    assert np.allclose(residue.second[:2], 0, atol=1e-12)
    assert abs(residue.second[2]) > 0

    # the residue is odd in the difference of the areas
    swapped = model.area_residue(networks, fit, response, 0.6, areas[:, ::-1])
    assert swapped.second[2] == pytest.approx(-residue.second[2])
    assert swapped.current[2] == pytest.approx(-residue.current[2])


def test_residue_current_moves_the_calibrated_code():
    print("a residue current of two LSBs' worth moves the code by two")
    mismatch = model.Mismatch(area=0.0, devices=4, sense=0.0, reference=0.0, dac=(0.0,) * 7,
                              offset=0.0, noise=0.0)
    draws = model.draw(mismatch, 3, 5)
    slopes = nominal_slopes(mid_offset=0.3e-3)
    step = slopes.conductance * slopes.lsb
    residue = model.Residue(np.array([0.0, 2 * step, -2 * step]), np.zeros(3, dtype=complex))
    codes = model.calibrate(slopes, draws, 27.0, residue)
    assert list(codes) == [16, 14, 18]

    # a residue I2 at right angles to the trim's sets the floor
    floor = model.Residue(np.zeros(3), np.full(3, 1j * slopes.second_slope * step))
    rejection = model.calibrated_rejection_db(slopes, draws, np.full(3, 16), 27.0, floor)
    assert rejection[0] == pytest.approx(model.h2_rejection_db(slopes, np.hypot(0.3e-3, 1e-3)), abs=1e-6)
