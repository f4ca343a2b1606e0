import numpy as np
import pytest

from dacsmoothingfilter.distortion import thd_db

FREQUENCY = 625e3


def sine(harmonic_amplitudes=(), step=1e-9, stop=10e-6):
    t = np.arange(0.0, stop, step)
    omega = 2 * np.pi * FREQUENCY
    v = 0.6 + 0.4 * np.cos(omega * t + 0.2)
    for order, amplitude in harmonic_amplitudes:
        v += amplitude * np.cos(order * omega * t + 0.7 * order)
    return t, v


def test_third_harmonic_at_minus_60_db():
    t, v = sine([(3, 0.4e-3)])
    assert thd_db(t, v, FREQUENCY, 1e-6, 4) == pytest.approx(-60.0, abs=0.1)


def test_second_and_third_harmonics():
    t, v = sine([(2, 0.4e-3), (3, 0.8e-3)])
    expected = 20 * np.log10(np.sqrt(0.4e-3**2 + 0.8e-3**2) / 0.4)
    assert thd_db(t, v, FREQUENCY, 1e-6, 4) == pytest.approx(expected, abs=0.02)


def test_harmonics_above_the_count_are_left_out():
    t, v = sine([(3, 0.4e-3), (11, 0.4e-2)])
    assert thd_db(t, v, FREQUENCY, 1e-6, 4, harmonics=9) == pytest.approx(-60.0, abs=0.1)


@pytest.mark.parametrize(
    "t_start, periods, harmonics",
    [(-1e-6, 4, 9), (1e-6, 10, 9), (1e-6, 0, 9), (1e-6, 4, 1), (1e-6, 4.5, 9), (None, 4, 9)],
)
def test_bad_window_raises(t_start, periods, harmonics):
    t, v = sine([(3, 0.4e-3)])
    with pytest.raises(ValueError):
        thd_db(t, v, FREQUENCY, t_start, periods, harmonics=harmonics)


def test_garbled_waveform_raises():
    t, v = sine([(3, 0.4e-3)])
    v[2000] = np.nan
    with pytest.raises(ValueError):
        thd_db(t, v, FREQUENCY, 1e-6, 4)
    with pytest.raises(ValueError):
        thd_db([], [], FREQUENCY, 0.0, 1)
    with pytest.raises(ValueError):
        thd_db(None, None, FREQUENCY, 0.0, 1)


def test_too_few_samples_per_period_raise():
    # 10 ns steps give 160 points a period, under the 288 that harmonic 9 needs
    t, v = sine([(3, 0.4e-3)], step=10e-9)
    with pytest.raises(ValueError):
        thd_db(t, v, FREQUENCY, 1e-6, 4, harmonics=9)
    assert thd_db(t, v, FREQUENCY, 1e-6, 4, harmonics=4) == pytest.approx(-60.0, abs=0.1)
