"""Staircase sign-change tests."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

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


@pytest.mark.parametrize("small_step_at", [9, 16, 23])
def test_worst_step(small_step_at):
    levels = falling(small_step_at=small_step_at)
    codes, shuffled_levels = shuffled(levels)
    worst, mean = staircase.step_per_lsb(codes, shuffled_levels)
    print(f"2 mV step at {small_step_at}: worst {worst * 1e3:.4f} mV, mean {mean * 1e3:.4f} mV")
    assert worst == pytest.approx(2e-3, rel=1e-9)
    assert mean == pytest.approx(-(14 * 3e-3 + 2e-3) / 15, rel=1e-9)


@pytest.mark.parametrize("small_step_at", [0, 8, 24, 30])
def test_steps_of_short_dwells_left_out(small_step_at):
    worst, mean = staircase.step_per_lsb(CODES, falling(small_step_at=small_step_at))
    assert worst == pytest.approx(3e-3) and mean == pytest.approx(-3e-3)


def test_schedule():
    starts, dwells = staircase.schedule()
    print(f"staircase from {starts[0] * 1e9:g} to {staircase.sweep_end() * 1e9:g} ns")
    assert starts[0] == pytest.approx(staircase.SWEEP_START)
    assert np.allclose(starts[1:], starts[:-1] + dwells[:-1])
    assert np.count_nonzero(dwells == staircase.LONG_DWELL) == len(staircase.LONG_CODES)
    assert dwells[7] == staircase.SHORT_DWELL and dwells[8] == staircase.LONG_DWELL
    assert dwells[24] == staircase.LONG_DWELL and dwells[25] == staircase.SHORT_DWELL
    assert staircase.sweep_end() == pytest.approx(starts[-1] + staircase.SHORT_DWELL)


@pytest.mark.parametrize("position", [9.0, 16.5, 24.0])
def test_settled_crossing_accepted(position):
    staircase.check_settled([position])


@pytest.mark.parametrize("position", [3.2, 8.6, 24.4, 30.0])
def test_crossing_in_short_dwells_refused(position):
    with pytest.raises(ValueError, match="outside codes 9 to 24"):
        staircase.check_settled([17.0, position])


def test_step_sign():
    worst, mean = staircase.step_per_lsb(CODES, falling())
    assert worst == pytest.approx(3e-3) and mean == pytest.approx(-3e-3)
    worst, mean = staircase.step_per_lsb(CODES, -falling())
    assert worst == pytest.approx(3e-3) and mean == pytest.approx(3e-3)


def test_staircase_sources_match_their_generator(tmp_path):
    written = tmp_path / "staircase.inc"
    subprocess.run([sys.executable, str(ROOT / "scripts" / "staircase_deck.py"), str(written)], check=True)
    committed = ROOT / "benches" / "trim_sweep_staircase.inc"
    assert written.read_text() == committed.read_text(), "run scripts/staircase_deck.py again"
