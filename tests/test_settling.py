import math

import numpy as np
import pytest
from scipy.optimize import brentq

from dacsmoothingfilter.settling import kick, settle_time, worst

TAU = 10e-9
T_STEP = 50e-9
T_END = 400e-9


def exponential_step(sign=1.0, points=40001):
    t = np.linspace(0.0, T_END, points)
    rise = np.where(t > T_STEP, 1.0 - np.exp(-(t - T_STEP) / TAU), 0.0)
    return t, 0.6 + sign * 0.2 * rise


def test_exponential_step():
    t, v = exponential_step()
    assert settle_time(t, v, T_STEP, T_END) == pytest.approx(math.log(1e3) * TAU, rel=2e-3)


def test_exponential_step_with_sign_swapped():
    t, v = exponential_step(sign=-1.0)
    assert settle_time(t, v, T_STEP, T_END) == pytest.approx(math.log(1e3) * TAU, rel=2e-3)


def test_looser_band_settles_sooner():
    t, v = exponential_step()
    assert settle_time(t, v, T_STEP, T_END, tolerance=1e-2) == pytest.approx(math.log(1e2) * TAU, rel=2e-3)


def test_ringing_step():
    frequency = 60e6
    t = np.linspace(0.0, T_END, 40001)
    after = np.clip(t - T_STEP, 0.0, None)
    v = 1.0 - np.exp(-after / TAU) * np.cos(2 * np.pi * frequency * after)

    def excess(x):
        return abs(math.exp(-x / TAU) * math.cos(2 * math.pi * frequency * x)) - 1e-3

    # the last exit from the band lies on the falling side of the last peak above it
    grid = np.linspace(0.0, T_END - T_STEP, 2000001)
    above = np.nonzero(np.abs(np.exp(-grid / TAU) * np.cos(2 * np.pi * frequency * grid)) > 1e-3)[0][-1]
    expected = brentq(excess, grid[above], grid[above + 1])

    result = settle_time(t, v, T_STEP, T_END)
    assert result == pytest.approx(expected, abs=0.02e-9)
    assert result < math.log(1e3) * TAU


def two_pole_step(fast, slow, slow_share, hold=100e-9, sign=1.0, points=20001):
    """A step from 0.6 V that settles through a fast pole with a slow doublet of slow_share of the
    step, over a phase held for hold."""
    t = np.linspace(0.0, T_STEP + hold, points)
    after = np.clip(t - T_STEP, 0.0, None)
    rise = 1.0 - (1.0 - slow_share) * np.exp(-after / fast) - slow_share * np.exp(-after / slow)
    return t, 0.6 + sign * 0.2 * rise


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_slow_tail_is_seen_through_the_hold(sign):
    # 1.2 ns with a 0.3% doublet of 20 ns: the error at 11 ns is still 0.18% of the step
    t, v = two_pole_step(1.2e-9, 20e-9, 3e-3, sign=sign)
    final_error = 3e-3 * math.exp(-95e-9 / 20e-9)
    expected = 20e-9 * math.log(3e-3 / (1e-3 * (1 - final_error) + final_error))
    result = settle_time(t, v, T_STEP, T_STEP + 100e-9)
    assert result > 11e-9
    assert result == pytest.approx(expected, rel=0.02)


def test_phase_window_is_too_short_for_a_final_value():
    # the end of an 11.8 ns transfer window is not a final value
    t, v = two_pole_step(1.2e-9, 20e-9, 3e-3)
    with pytest.raises(ValueError, match="shorter"):
        settle_time(t, v, T_STEP, T_STEP + 11.8e-9)


def test_hold_still_moving_raises():
    # a 1% tail of 60 ns moves far more than a tenth of the band over the hold's last 30 ns
    t, v = two_pole_step(1.2e-9, 60e-9, 1e-2)
    with pytest.raises(ValueError, match="still moves"):
        settle_time(t, v, T_STEP, T_STEP + 100e-9)


def test_worst_in_both_orders():
    assert worst([3.2e-9, 7.5e-9]) == 7.5e-9
    assert worst([7.5e-9, 3.2e-9]) == 7.5e-9
    assert worst([-2.0, -1.0]) == -1.0


@pytest.mark.parametrize(
    "t, v, t_start, t_end",
    [
        (None, [0.0, 1.0, 1.0, 1.0], 0.0, 3.0),
        ([0.0, 1.0, 2.0, 3.0], None, 0.0, 3.0),
        ([], [], 0.0, 3.0),
        ([0.0, 1.0, 2.0], [0.0, 1.0, 1.0], 0.0, 2.0),
        ([0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 1.0], 0.0, 3.0),
        ([0.0, 1.0, 2.0, 3.0], [0.0, 1.0, float("nan"), 1.0], 0.0, 3.0),
        ([0.0, 2.0, 1.0, 3.0], [0.0, 1.0, 1.0, 1.0], 0.0, 3.0),
        ([0.0, 1.0, 1.0, 3.0], [0.0, 1.0, 1.0, 1.0], 0.0, 3.0),
        ([0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 1.0, 1.0], -1.0, 3.0),
        ([0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 1.0, 1.0], 0.0, 4.0),
        ([0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 1.0, 1.0], 2.0, 1.0),
        ([0.0, 1.0, 2.0, 3.0], [0.5, 0.5, 0.5, 0.5], 0.0, 3.0),
        ([0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 1.0, 1.0], None, 3.0),
    ],
)
def test_garbled_waveforms_raise(t, v, t_start, t_end):
    with pytest.raises(ValueError):
        settle_time(t, v, t_start, t_end)


@pytest.mark.parametrize("tolerance", [0.0, -1e-3, 1.0, float("nan"), None])
def test_bad_tolerance_raises(tolerance):
    t, v = exponential_step(points=101)
    with pytest.raises(ValueError):
        settle_time(t, v, T_STEP, T_END, tolerance=tolerance)


@pytest.mark.parametrize("values", [None, [], [1.0, float("nan")], [1.0, float("inf")]])
def test_worst_rejects_garbled_values(values):
    with pytest.raises(ValueError):
        worst(values)


CLOCK = 40e6


def kicked_output(heights, points_per_clock=250, clocks=40, offset=0.0):
    """A held output that moves by 1 mV in the middle of each clock, as an integrator's output does in
    its integration phase, with a spike of the given height (cycled over the clocks) that decays within
    the first 4 ns after every rising edge. offset shifts the samples by a fraction of their spacing."""
    t = (np.arange(clocks * points_per_clock + 1) + offset) / (points_per_clock * CLOCK)
    index = np.minimum(np.floor(t * CLOCK + 1e-9).astype(int), clocks - 1)
    since_edge = t - index / CLOCK
    held = 0.6 + 1e-3 * (index + (since_edge >= 15e-9))
    spike = np.array([heights[i % len(heights)] for i in index])
    v = held + spike * np.where(since_edge < 4e-9, np.exp(-since_edge / 0.5e-9), 0.0)
    return t, v


def test_kick_finds_the_spike_height():
    t, v = kicked_output([8e-3])
    assert kick(t, v, CLOCK, 10e-9, 2 / CLOCK, 30 / CLOCK) == pytest.approx(8e-3, rel=1e-6)


def test_kick_of_either_sign():
    t, v = kicked_output([-8e-3])
    assert kick(t, v, CLOCK, 10e-9, 2 / CLOCK, 30 / CLOCK) == pytest.approx(8e-3, rel=1e-6)


def test_kick_takes_the_largest_in_either_order():
    t, v = kicked_output([3e-3, 8e-3])
    first = kick(t, v, CLOCK, 10e-9, 2 / CLOCK, 30 / CLOCK)
    t, v = kicked_output([8e-3, 3e-3])
    second = kick(t, v, CLOCK, 10e-9, 2 / CLOCK, 30 / CLOCK)
    assert first == pytest.approx(8e-3, rel=1e-6)
    assert second == pytest.approx(8e-3, rel=1e-6)


def test_kick_of_a_quiet_staircase_is_zero():
    t, v = kicked_output([0.0])
    assert kick(t, v, CLOCK, 10e-9, 2 / CLOCK, 30 / CLOCK) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("delay, start, stop", [
    (30e-9, 2 / CLOCK, 30 / CLOCK),       # longer than a clock
    (10e-9, 30 / CLOCK, 2 / CLOCK),       # stop before start
    (10e-9, 2 / CLOCK, 60 / CLOCK),       # past the end of the waveform
    (10e-9, 2 / CLOCK, 2.5 / CLOCK),      # less than a clock
])
def test_kick_refuses_a_bad_window(delay, start, stop):
    t, v = kicked_output([8e-3])
    with pytest.raises(ValueError):
        kick(t, v, CLOCK, delay, start, stop)


def test_kick_refuses_a_garbled_waveform():
    t, v = kicked_output([8e-3])
    v[100] = np.nan
    with pytest.raises(ValueError):
        kick(t, v, CLOCK, 10e-9, 2 / CLOCK, 30 / CLOCK)
    with pytest.raises(ValueError):
        kick([], [], CLOCK, 10e-9, 2 / CLOCK, 30 / CLOCK)


def test_kick_refuses_clocks_without_samples():
    # two samples a clock, at 11.25 ns and 23.75 ns, none in the first 10 ns
    t, v = kicked_output([8e-3], points_per_clock=2, clocks=200, offset=0.9)
    with pytest.raises(ValueError, match="no sample"):
        kick(t, v, CLOCK, 10e-9, 2 / CLOCK, 30 / CLOCK)
