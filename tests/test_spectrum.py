import numpy as np
import pytest

from dacsmoothingfilter.spectrum import tone


def two_tones():
    # uneven time steps, as a transient simulator writes them
    steps = np.random.default_rng(7).uniform(0.1e-9, 0.4e-9, 40000)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    v = (
        0.6
        + 0.30 * np.cos(2 * np.pi * 1e6 * t + 0.4)
        + 0.05 * np.cos(2 * np.pi * 3e6 * t - 1.0)
    )
    return t, v


def test_two_tones_of_different_amplitude():
    t, v = two_tones()
    amplitude, phase = tone(t, v, 1e6, 1e-6, 5)
    assert amplitude == pytest.approx(0.30, rel=1e-4)
    assert phase == pytest.approx(0.4, abs=1e-4)
    amplitude, phase = tone(t, v, 3e6, 1e-6, 12)
    assert amplitude == pytest.approx(0.05, rel=1e-3)
    assert phase == pytest.approx(-1.0, abs=1e-3)


def test_absent_tone_reads_zero():
    t, v = two_tones()
    amplitude, _ = tone(t, v, 2e6, 1e-6, 10)
    assert amplitude < 1e-5


@pytest.mark.parametrize(
    "frequency, t_start, periods",
    [
        (1e6, -1e-6, 2),
        (1e6, 1e-6, 100),
        (0.0, 1e-6, 2),
        (float("nan"), 1e-6, 2),
        (1e6, 1e-6, 0),
        (1e6, 1e-6, 2.5),
        (1e6, None, 2),
    ],
)
def test_bad_window_raises(frequency, t_start, periods):
    t, v = two_tones()
    with pytest.raises(ValueError):
        tone(t, v, frequency, t_start, periods)


def test_garbled_waveform_raises():
    t, v = two_tones()
    v[100] = np.nan
    with pytest.raises(ValueError):
        tone(t, v, 1e6, 1e-6, 2)
    with pytest.raises(ValueError):
        tone([], [], 1e6, 0.0, 1)
    with pytest.raises(ValueError):
        tone(t, v[:-1], 1e6, 1e-6, 2)


def test_fitted_tone_over_part_of_a_period():
    from dacsmoothingfilter.spectrum import fitted_tone

    t, v = two_tones()
    t = t[t < 6e-6]
    v = v[: t.size] - 0.05 * np.cos(2 * np.pi * 3e6 * t[: t.size] - 1.0)
    amplitude, phase = fitted_tone(t, v, 1e6, 1e-6, 1.6e-6)
    assert amplitude == pytest.approx(0.30, rel=1e-4)
    assert phase == pytest.approx(0.4, abs=1e-4)
    # half the tone must read half, not the same
    half, _ = fitted_tone(t, 0.6 + (v - 0.6) / 2, 1e6, 1e-6, 1.6e-6)
    assert half == pytest.approx(0.15, rel=1e-4)


def test_held_tone_reads_the_samples_only():
    from dacsmoothingfilter.spectrum import held_tone

    # a staircase held for each 25 ns clock, with a kick in the first 4 ns of every clock
    t = np.arange(0.0, 3e-6, 0.05e-9)
    edges = np.floor(t * 40e6) / 40e6
    held = 0.1 * np.sin(2 * np.pi * 9e6 * edges)
    v = held + 2.0 * held * np.exp(-(t - edges) / 1e-9)
    amplitude, _ = held_tone(t, v, 9e6, 40e6, 10e-9, 1e-6, 2e-6)
    assert amplitude == pytest.approx(0.1, rel=1e-3)
    # sampled inside the kick the same waveform reads differently
    kicked, _ = held_tone(t, v, 9e6, 40e6, 0.5e-9, 1e-6, 2e-6)
    assert abs(kicked - 0.1) > 1e-3


@pytest.mark.parametrize(
    "frequency, t_start, t_stop",
    [(1e6, 2e-6, 1e-6), (1e6, 1e-6, 1.1e-6), (1e6, -1e-6, 1e-6), (1e6, 1e-6, 1e-3), (-1e6, 1e-6, 2e-6)],
)
def test_fitted_tone_bad_window_raises(frequency, t_start, t_stop):
    from dacsmoothingfilter.spectrum import fitted_tone, held_tone

    t, v = two_tones()
    with pytest.raises(ValueError):
        fitted_tone(t, v, frequency, t_start, t_stop)
    with pytest.raises(ValueError):
        held_tone(t, v, frequency, 40e6, 10e-9, t_start, t_stop)


def test_fitted_tone_missing_input_raises():
    from dacsmoothingfilter.spectrum import fitted_tone

    with pytest.raises(ValueError):
        fitted_tone(None, None, 1e6, 0.0, 1e-6)
