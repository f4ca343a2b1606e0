import math

import numpy as np
import pytest

from dacsmoothingfilter.attenuation import attenuation_db, file_attenuation_db, fit_tones, read_wave

CLOCK_HZ = 40e6


def two_tones(reference, image, images=0.0, offset=0.0, stop=2.1e-6, points=42001):
    t = np.linspace(0.0, stop, points)
    v = offset + reference * np.sin(2 * np.pi * 1e6 * t + 0.3) + image * np.cos(2 * np.pi * 9e6 * t - 1.1)
    # clock images of both tones, as the switched-capacitor output carries them
    v += images * (np.sin(2 * np.pi * (CLOCK_HZ - 9e6) * t) + np.sin(2 * np.pi * (CLOCK_HZ - 1e6) * t + 0.7))
    return t, v


def test_known_ratio():
    t, v = two_tones(0.15, 0.15 * 10 ** (-40 / 20), offset=3e-3)
    assert attenuation_db(t, v) == pytest.approx(40.0, abs=0.01)


def test_ratio_in_the_other_order():
    t, v = two_tones(0.002, 0.2)
    assert attenuation_db(t, v) == pytest.approx(20 * math.log10(0.01), abs=0.01)


def test_clock_images_leave_the_fit_alone():
    t, v = two_tones(0.15, 0.0015, images=0.01)
    assert fit_tones(t, v, (1e6, 9e6)) == pytest.approx([0.15, 0.0015], rel=2e-3)
    assert attenuation_db(t, v) == pytest.approx(40.0, abs=0.02)


def test_uneven_time_steps():
    # forty points in the first half nanosecond of every clock, as a simulator crowds its steps
    coarse = np.arange(0.0, 2.1e-6, 1e-9)
    edges = (np.arange(0.0, 2.1e-6, 25e-9)[:, None] + np.linspace(0.0, 0.5e-9, 40)).ravel()
    t = np.unique(np.concatenate((coarse, edges)))
    v = 0.15 * np.sin(2 * np.pi * 1e6 * t + 0.3) + 0.0015 * np.cos(2 * np.pi * 9e6 * t - 1.1)
    assert attenuation_db(t, v) == pytest.approx(40.0, abs=0.02)


def test_window_too_short():
    t, v = two_tones(0.15, 0.0015)
    with pytest.raises(ValueError, match="too short"):
        attenuation_db(t, v, t_start=1.0e-6, t_stop=1.5e-6)


def test_window_outside_the_data():
    t, v = two_tones(0.15, 0.0015, stop=1.8e-6, points=18001)
    with pytest.raises(ValueError, match="not inside"):
        attenuation_db(t, v)


def test_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        file_attenuation_db(tmp_path / "tones.txt")


def test_garbled_file(tmp_path):
    path = tmp_path / "tones.txt"
    path.write_text("0 0.1\n1e-9 nan?\n")
    with pytest.raises(ValueError, match="not a number"):
        read_wave(path)


def test_file_round_trip(tmp_path):
    t, v = two_tones(0.15, 0.0015)
    path = tmp_path / "tones.txt"
    np.savetxt(path, np.column_stack((t, v)))
    assert file_attenuation_db(path) == pytest.approx(40.0, abs=0.01)
