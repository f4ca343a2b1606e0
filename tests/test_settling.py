import math

import numpy as np
import pytest
from scipy.optimize import brentq

from dacsmoothingfilter.settling import settle_time, worst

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
