import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from agamo_measure.lags import comparator_delays, slice_lags  # noqa: E402

STEP = 50e-12
TIMES = np.arange(0, 100e-9, STEP)
CORNERS = [0, 10e-9, 29.2e-9, 50e-9, 69.2e-9, 100e-9]
VIN = np.interp(TIMES, CORNERS, [0.79, 0.79, 1.31, 1.31, 0.79, 0.79])
UP = np.flatnonzero((TIMES >= 10e-9) & (TIMES <= 40e-9))
DOWN = np.flatnonzero((TIMES >= 50e-9) & (TIMES <= 80e-9))
STATIC = 0.81 + np.arange(63) * 0.48 / 62
GAIN = 8.0


def preamps(taps, lags, offsets):
    """Each preamp's output: its input difference, late by its lag, plus its offset, times a gain."""
    columns = []
    for k in range(taps.shape[1]):
        difference = VIN - taps[:, k] + offsets[k]
        columns.append(GAIN * np.interp(TIMES - lags[k], TIMES, difference))
    return np.column_stack(columns)


def dragged(share):
    """Taps pulled by the input's motion and let go by a 70 ns ladder."""
    relaxed = np.empty_like(VIN)
    relaxed[0] = VIN[0]
    for index in range(1, len(VIN)):
        relaxed[index] = relaxed[index - 1] + (VIN[index - 1] - relaxed[index - 1]) * STEP / 70e-9
    return STATIC + share * (VIN - relaxed)[:, None]


def test_unequal_lags_are_recovered_through_static_offsets():
    generator = np.random.default_rng(5)
    lags = generator.uniform(1.5e-9, 2.5e-9, 63)
    offsets = generator.normal(0, 3e-3, 63)
    taps = np.tile(STATIC, (len(TIMES), 1))
    found, up, down = slice_lags(TIMES, VIN, taps, preamps(taps, lags, offsets), UP, DOWN)
    assert np.max(np.abs(found - lags)) < 2e-12
    # each ramp alone carries the offset, so the mean is needed
    assert np.max(np.abs(up - lags)) > 50e-12
    assert np.allclose(up - down, -2 * offsets / 27e-3 * 1e-9, atol=5e-12)


def test_dragged_tap_is_not_counted_as_lag():
    lags = np.full(63, 2e-9)
    taps = dragged(0.03)
    assert np.max(np.abs(taps - STATIC)) > 10e-3
    differentials = preamps(taps, lags, np.zeros(63))
    found, *_ = slice_lags(TIMES, VIN, taps, differentials, UP, DOWN)
    assert np.max(np.abs(found - lags)) < 2e-12

    # timed against the taps at rest, the drag reads as lag
    wrong, *_ = slice_lags(TIMES, VIN, np.tile(STATIC, (len(TIMES), 1)), differentials, UP, DOWN)
    assert np.max(np.abs(wrong - lags)) > 100e-12


def test_garbled_records_fail():
    taps = np.tile(STATIC, (len(TIMES), 1))
    differentials = preamps(taps, np.full(63, 2e-9), np.zeros(63))

    broken = taps.copy()
    broken[100, 7] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        slice_lags(TIMES, VIN, broken, differentials, UP, DOWN)

    # a preamp that chatters through zero twice on the way up
    chattering = differentials.copy()
    chattering[UP[-5], 0] = -1.0
    with pytest.raises(ValueError, match="slice 1, ramp up"):
        slice_lags(TIMES, VIN, taps, chattering, UP, DOWN)

    # a preamp that never crosses
    stuck = differentials.copy()
    stuck[:, 40] = 0.5
    with pytest.raises(ValueError, match="slice 41"):
        slice_lags(TIMES, VIN, taps, stuck, UP, DOWN)

    # a ramp window that turns back
    with pytest.raises(ValueError, match="does not rise"):
        slice_lags(TIMES, VIN, taps, differentials, np.flatnonzero(TIMES >= 10e-9), DOWN)

    # an overshoot of 1 mV that settles back in the hold is no turn
    overshoot = VIN.copy()
    overshoot[UP[-3:]] -= np.array([0.0, 0.5e-3, 1e-3])
    slice_lags(TIMES, overshoot, taps, differentials, UP, DOWN)

    with pytest.raises(ValueError, match="shapes"):
        slice_lags(TIMES, VIN, taps[:, :62], differentials, UP, DOWN)


# each comparator's delay from the timed slice's and the lags

@pytest.mark.parametrize("lag_10, lag_50", [(1.6e-9, 2.9e-9), (2.9e-9, 1.6e-9)])
def test_comparator_delays_follow_each_lag_from_the_reference(lag_10, lag_50):
    lags = np.full(63, 2.0e-9)
    lags[31] = 2.2e-9
    lags[9], lags[49] = lag_10, lag_50
    # saturated end slices, which must not move the others
    lags[0] = lags[62] = 5e-9
    delays = comparator_delays(1.1e-9, lags)
    assert delays[31] == pytest.approx(1.1e-9, abs=1e-15)
    assert delays[9] == pytest.approx(1.1e-9 + lag_10 - 2.2e-9, abs=1e-15)
    assert delays[49] == pytest.approx(1.1e-9 + lag_50 - 2.2e-9, abs=1e-15)
    assert delays[5] == pytest.approx(0.9e-9, abs=1e-15)
    assert (delays[49] > delays[9]) == (lag_50 > lag_10)


def test_comparator_delays_are_referred_to_slice_32():
    lags = np.linspace(1e-9, 3e-9, 63)
    delays = comparator_delays(0.9e-9, lags)
    assert delays[31] == pytest.approx(0.9e-9, abs=1e-15)
    assert delays[0] == pytest.approx(0.9e-9 + lags[0] - lags[31], abs=1e-15)
    assert delays[0] < delays[31] < delays[62]


def test_comparator_delays_garbled():
    with pytest.raises(ValueError, match="lags"):
        comparator_delays(1e-9, np.full(10, 1e-9))
    with pytest.raises(ValueError, match="lags"):
        comparator_delays(1e-9, np.where(np.arange(63) == 4, np.nan, 1e-9))
    with pytest.raises(ValueError, match="slice delay"):
        comparator_delays(float("nan"), np.full(63, 1e-9))
