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
