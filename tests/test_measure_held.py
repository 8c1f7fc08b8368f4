# ==============================================================================
# test_measure_held.py  Tests of the end-of-hold read
# ==============================================================================

import numpy as np
import pytest

from cachet_measure import MeasureError, edge_times, held_samples, hold_windows

PERIOD = 1e-9
GUARD = 10e-12


def staircase(levels):
    """Hold each level for a period, then ramp to the next in 50 ps after the edge."""
    time, value = [0.0], [levels[0]]
    for k, (level, following) in enumerate(zip(levels, levels[1:]), 1):
        edge = k * PERIOD
        time += [edge, edge + 50e-12]
        value += [level, following]
    time.append(len(levels) * PERIOD)
    value.append(levels[-1])
    return np.array(time), np.array(value)


def test_reads_end_of_hold_not_next_level():
    levels = [0.1, -0.2, 0.3, 0.05]
    time, value = staircase(levels)
    edges = PERIOD * np.arange(1, len(levels))
    held = held_samples(time, value, edges, GUARD)
    np.testing.assert_allclose(held, levels[:-1], atol=1e-12)


def test_interpolates_between_points():
    time = np.array([0.0, 1e-9, 2e-9])
    value = np.array([0.0, 1.0, 3.0])
    held = held_samples(time, value, [0.75e-9, 2e-9], 0.25e-9)
    np.testing.assert_allclose(held, [0.5, 2.5], rtol=1e-12)


def test_zero_guard_reads_at_edge():
    time = np.array([0.0, 1e-9, 2e-9])
    value = np.array([0.0, 1.0, 3.0])
    assert held_samples(time, value, [1.5e-9], 0.0)[0] == pytest.approx(2.0)


@pytest.mark.parametrize("edges, guard", [
    ([0.5e-9, 0.4e-9], GUARD),
    ([0.5e-9, 0.5e-9], GUARD),
    ([0.005e-9], GUARD),
    ([1.5e-9, 2.5e-9], GUARD),
    ([], GUARD),
    (None, GUARD),
    ([0.5e-9], -GUARD),
    ([0.5e-9, 0.9e-9], 0.5e-9),
    ([0.5e-9], None),
    ([0.5e-9], float("nan")),
])
def test_bad_edges_or_guard(edges, guard):
    time = np.linspace(0.0, 2e-9, 21)
    with pytest.raises(MeasureError):
        held_samples(time, np.sin(time * 1e9), edges, guard)


@pytest.mark.parametrize("time, value", [
    (None, [0.0, 1.0]),
    ([0.0, 1e-9], None),
    ([0.0, 1e-9, 2e-9], [0.0, 1.0]),
    ([0.0, 2e-9, 1e-9], [0.0, 1.0, 2.0]),
    ([0.0, 1e-9, 2e-9], [0.0, float("inf"), 2.0]),
    ([[0.0, 1e-9, 2e-9]], [[0.0, 1.0, 2.0]]),
    (["a", "b", "c"], [0.0, 1.0, 2.0]),
    ([0.0], [1.0]),
])
def test_bad_waveform(time, value):
    with pytest.raises(MeasureError):
        held_samples(time, value, [1e-9], GUARD / 100)


# ------------------------------------------------------------------------------
# Edge times
# ------------------------------------------------------------------------------

def clock(rise_at, fall_at, stop=4e-9):
    """A 0 to 1 V gate with 20 ps ramps."""
    time, value = [0.0], [0.0]
    for up, down in zip(rise_at, fall_at):
        time += [up - 10e-12, up + 10e-12, down - 10e-12, down + 10e-12]
        value += [0.0, 1.0, 1.0, 0.0]
    time.append(stop)
    value.append(0.0)
    return np.array(time), np.array(value)


def test_rising_edges_at_mid_level():
    time, value = clock([0.8e-9, 1.8e-9], [1.3e-9, 2.3e-9])
    np.testing.assert_allclose(edge_times(time, value, 0.5, True), [0.8e-9, 1.8e-9], atol=1e-15)


def test_falling_edges_not_rising():
    time, value = clock([0.8e-9, 1.8e-9], [1.3e-9, 2.3e-9])
    np.testing.assert_allclose(edge_times(time, value, 0.5, False), [1.3e-9, 2.3e-9], atol=1e-15)


def test_level_moves_the_crossing():
    time, value = clock([1e-9], [2e-9])
    # 0.25 V is reached a quarter of the way up the 20 ps ramp
    assert edge_times(time, value, 0.25, True)[0] == pytest.approx(1e-9 - 5e-12, abs=1e-16)


@pytest.mark.parametrize("level, rising", [(2.0, True), (-1.0, False), (0.5, "yes"), (None, True)])
def test_no_crossing_or_bad_arguments(level, rising):
    time, value = clock([1e-9], [2e-9])
    with pytest.raises(MeasureError):
        edge_times(time, value, level, rising)


def test_garbled_waveform():
    with pytest.raises(MeasureError):
        edge_times([0.0, 2e-9, 1e-9], [0.0, 1.0, 0.0], 0.5, True)
    with pytest.raises(MeasureError):
        edge_times([0.0, 1e-9], [0.0, float("nan")], 0.5, True)


# ------------------------------------------------------------------------------
# Hold windows
# ------------------------------------------------------------------------------

def test_hold_windows_pair_each_fall_with_next_rise():
    # track until 1.3 ns, hold to 1.8 ns, track to 2.3 ns, hold to the end
    time = np.array([0.0, 1.29e-9, 1.31e-9, 1.79e-9, 1.81e-9, 2.29e-9, 2.31e-9, 3e-9])
    value = np.array([1.0, 1.0, 0.0, 0.0, 1.0, 1.0, 0.0, 0.0])
    starts, ends = hold_windows(time, value, 0.5)
    np.testing.assert_allclose(starts, [1.3e-9], atol=1e-15)
    np.testing.assert_allclose(ends, [1.8e-9], atol=1e-15)


def test_hold_windows_skip_rise_before_first_fall():
    time, value = clock([0.5e-9, 1.5e-9, 2.5e-9], [1.0e-9, 2.0e-9, 3.0e-9])
    starts, ends = hold_windows(time, value, 0.5)
    np.testing.assert_allclose(starts, [1.0e-9, 2.0e-9], atol=1e-15)
    np.testing.assert_allclose(ends, [1.5e-9, 2.5e-9], atol=1e-15)


def test_hold_windows_need_a_complete_hold():
    time, value = clock([0.5e-9], [1.0e-9])
    with pytest.raises(MeasureError):
        hold_windows(time, value, 0.5)
