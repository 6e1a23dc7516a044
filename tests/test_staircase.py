"""Staircase sign-change tests."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from saptrim import staircase  # noqa: E402

CODES = np.arange(32)


def falling(crossing=13.4, step=3e-3, small_step_at=None):
    """Return a falling staircase through zero at crossing, with one 2 mV step if asked."""
    steps = np.full(31, -step)
    if small_step_at is not None:
        steps[small_step_at] = -2e-3
    levels = np.concatenate(([0.0], np.cumsum(steps)))
    low = int(crossing)
    fraction = crossing - low
    # shift so that the line between codes low and low + 1 crosses zero at crossing
    return levels - (levels[low] + fraction * (levels[low + 1] - levels[low]))


def shuffled(levels, seed=3):
    order = np.random.default_rng(seed).permutation(32)
    return CODES[order], np.asarray(levels)[order]


def test_falling_crossing():
    positions = staircase.crossing(CODES, falling())
    print(f"falling staircase crosses at {positions}")
    assert positions == pytest.approx([13.4], abs=1e-9)


def test_rising_crossing():
    assert staircase.crossing(CODES, -falling(20.75)) == pytest.approx([20.75], abs=1e-9)


def test_shuffled_codes():
    codes, levels = shuffled(falling(7.2))
    assert staircase.crossing(codes, levels) == pytest.approx([7.2], abs=1e-9)


def test_two_crossings_in_code_order():
    levels = np.abs(np.arange(32) - 12.0) - 4.5
    codes, shuffled_levels = shuffled(levels)
    positions = staircase.crossing(codes, shuffled_levels)
    print(f"two sign changes at {positions}")
    assert positions == pytest.approx([7.5, 16.5], abs=1e-9)


def test_exact_zero_is_the_crossing():
    levels = 10.0 - np.arange(32.0)
    assert staircase.crossing(CODES, levels) == pytest.approx([10.0])


def test_no_crossing_refused():
    with pytest.raises(ValueError, match="one sign"):
        staircase.crossing(CODES, falling(13.4) + 1.0)
    with pytest.raises(ValueError, match="one sign"):
        staircase.crossing(CODES, np.zeros(32))


def test_bad_codes_refused():
    levels = falling()
    repeated = CODES.copy()
    repeated[5] = 6
    for codes in (repeated, CODES + 1, CODES + 0.5, CODES[:31]):
        with pytest.raises(ValueError):
            staircase.crossing(codes, levels[:len(codes)])
    with pytest.raises(ValueError):
        staircase.crossing(CODES, levels[:31])
    broken = levels.copy()
    broken[3] = np.nan
    with pytest.raises(ValueError, match="finite"):
        staircase.crossing(CODES, broken)


def test_code_error_picks_the_worst():
    assert staircase.code_error(13, [13.4]) == pytest.approx(0.4)
    assert staircase.code_error(13, 13.4) == pytest.approx(0.4)
    assert staircase.code_error(14, [13.4]) == pytest.approx(0.6)
    for crossings in ([12.1, 13.6], [13.6, 12.1], [12.6, 13.9], [13.9, 12.6]):
        print(f"code 13 against {crossings}")
        assert staircase.code_error(13, crossings) == pytest.approx(0.9)
    with pytest.raises(ValueError):
        staircase.code_error(13, [])


@pytest.mark.parametrize("small_step_at", [0, 20, 30])
def test_worst_step(small_step_at):
    levels = falling(small_step_at=small_step_at)
    codes, shuffled_levels = shuffled(levels)
    worst, mean = staircase.step_per_lsb(codes, shuffled_levels)
    print(f"2 mV step at {small_step_at}: worst {worst * 1e3:.4f} mV, mean {mean * 1e3:.4f} mV")
    assert worst == pytest.approx(2e-3, rel=1e-9)
    assert mean == pytest.approx(-(30 * 3e-3 + 2e-3) / 31, rel=1e-9)


def test_step_sign():
    worst, mean = staircase.step_per_lsb(CODES, falling())
    assert worst == pytest.approx(3e-3) and mean == pytest.approx(-3e-3)
    worst, mean = staircase.step_per_lsb(CODES, -falling())
    assert worst == pytest.approx(3e-3) and mean == pytest.approx(3e-3)
