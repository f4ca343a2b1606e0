"""Attenuation of the second of two tones against the first, by a joint least-squares fit."""

import math
from pathlib import Path

import numpy as np

from .spectrum import checked_number, checked_waveform

REFERENCE_HZ = 1e6
IMAGE_HZ = 9e6
WINDOW_START = 1.0e-6
WINDOW_STOP = 2.0e-6
GRID_STEP = 0.1e-9


def read_wave(path):
    """Time and value columns of a two-column waveform file (wrdata, or the model's +wave)."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise ValueError(f"{path}:{number}: expected two columns, got {len(fields)}")
        try:
            rows.append((float(fields[0]), float(fields[1])))
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number: {line.strip()!r}") from None
    if not rows:
        raise ValueError(f"{path} holds no samples")
    data = np.array(rows)
    return checked_waveform(data[:, 0], data[:, 1])


def fit_tones(t, v, frequencies, t_start=WINDOW_START, t_stop=WINDOW_STOP, step=GRID_STEP):
    """Amplitude of each tone, fitted together with a constant over t_start to t_stop.

    The waveform is first resampled on a uniform grid, since a simulator's own time points
    crowd at the clock edges and would weight those instants in the fit.
    """
    t, v = checked_waveform(t, v)
    t_start = checked_number(t_start, "t_start")
    t_stop = checked_number(t_stop, "t_stop")
    step = checked_number(step, "step", positive=True)
    if frequencies is None or len(frequencies) == 0:
        raise ValueError("at least one tone frequency is needed")
    frequencies = [checked_number(value, "frequency", positive=True) for value in frequencies]
    if len(set(frequencies)) != len(frequencies):
        raise ValueError(f"tone frequencies must differ, got {frequencies}")
    if t_stop <= t_start:
        raise ValueError(f"t_stop {t_stop:g} s must lie after t_start {t_start:g} s")
    # a transient that stops at t_stop may end a rounding error short of it
    slack = 1e-3 * step
    if t_start < t[0] - slack or t_stop > t[-1] + slack:
        raise ValueError(f"window {t_start:g} s to {t_stop:g} s is not inside the data ({t[0]:g} s to {t[-1]:g} s)")

    # a window shorter than a period of the lowest tone, or of the spacing of two tones,
    # cannot keep the tones and the constant apart
    shortest = 1.0 / min(frequencies)
    ordered = sorted(frequencies)
    spacing = min((b - a for a, b in zip(ordered, ordered[1:])), default=math.inf)
    shortest = max(shortest, 1.0 / spacing)
    if t_stop - t_start < shortest * (1.0 - 1e-9):
        raise ValueError(f"a window of {t_stop - t_start:g} s is too short, at least {shortest:g} s is needed")
    if max(frequencies) * step >= 0.25:
        raise ValueError(f"a grid step of {step:g} s is too coarse for {max(frequencies):g} Hz")

    count = int(round((t_stop - t_start) / step))
    grid = t_start + np.arange(count) * ((t_stop - t_start) / count)
    samples = np.interp(grid, t, v)
    columns = [np.ones_like(grid)]
    for frequency in frequencies:
        phase = 2.0 * np.pi * frequency * grid
        columns += [np.cos(phase), np.sin(phase)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), samples, rcond=None)
    return [float(np.hypot(solution[1 + 2 * k], solution[2 + 2 * k])) for k in range(len(frequencies))]


def attenuation_db(t, v, reference_hz=REFERENCE_HZ, image_hz=IMAGE_HZ, t_start=WINDOW_START, t_stop=WINDOW_STOP):
    """20 log10 of the reference tone's amplitude over the image tone's."""
    reference, image = fit_tones(t, v, (reference_hz, image_hz), t_start, t_stop)
    if reference <= 0.0 or image <= 0.0:
        raise ValueError(f"a tone fitted to zero amplitude (reference {reference:g}, image {image:g})")
    return 20.0 * math.log10(reference / image)


def file_attenuation_db(path, **options):
    t, v = read_wave(path)
    return attenuation_db(t, v, **options)
