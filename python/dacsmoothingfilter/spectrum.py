import numpy as np

MINIMUM_POINTS = 4


def checked_waveform(t, v, minimum_points=MINIMUM_POINTS):
    """Return t and v as float arrays after checking that they form one waveform."""
    if t is None or v is None:
        raise ValueError("time and value arrays are both required")
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1:
        raise ValueError("time and value must be one-dimensional")
    if t.size == 0 or v.size == 0:
        raise ValueError("time and value arrays must not be empty")
    if t.size != v.size:
        raise ValueError(f"time has {t.size} points but value has {v.size}")
    if t.size < minimum_points:
        raise ValueError(f"at least {minimum_points} points are needed, got {t.size}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("time and value must be finite")
    if np.any(np.diff(t) <= 0.0):
        raise ValueError("time must be strictly increasing")
    return t, v


def checked_number(value, name, positive=False):
    """Return value as a float after checking that it is finite, and positive if asked."""
    if value is None:
        raise ValueError(f"{name} is required")
    if isinstance(value, (bool, str)):
        raise ValueError(f"{name} must be a number, got {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {value!r}") from None
    if not np.isfinite(number):
        raise ValueError(f"{name} must be finite, got {number}")
    if positive and number <= 0.0:
        raise ValueError(f"{name} must be positive, got {number}")
    return number


def checked_count(value, name, minimum=1):
    """Return value as an int after checking that it is a whole number of at least minimum."""
    if value is None:
        raise ValueError(f"{name} is required")
    if isinstance(value, (bool, str)):
        raise ValueError(f"{name} must be a whole number, got {value!r}")
    try:
        whole = int(value)
    except (TypeError, ValueError, OverflowError):
        raise ValueError(f"{name} must be a whole number, got {value!r}") from None
    if whole != value or whole < minimum:
        raise ValueError(f"{name} must be a whole number of at least {minimum}, got {value!r}")
    return whole


def checked_window(t, t_start, t_stop):
    if t_start < t[0] or t_stop > t[-1]:
        raise ValueError(
            f"window {t_start:g} s to {t_stop:g} s is not inside the data "
            f"({t[0]:g} s to {t[-1]:g} s)"
        )


def largest_step(t, t_start, t_stop):
    """Longest time step of the data that overlaps the window."""
    first = max(np.searchsorted(t, t_start, side="right") - 1, 0)
    last = min(np.searchsorted(t, t_stop, side="left"), t.size - 1)
    return float(np.max(np.diff(t[first : last + 1])))


def periodic_window(t, v, frequency, t_start, periods):
    """Checked inputs of a measurement over a whole number of periods from t_start."""
    t, v = checked_waveform(t, v)
    frequency = checked_number(frequency, "frequency", positive=True)
    t_start = checked_number(t_start, "t_start")
    periods = checked_count(periods, "periods")
    t_stop = t_start + periods / frequency
    checked_window(t, t_start, t_stop)
    return t, v, frequency, t_start, periods, t_stop


def resample(t, v, t_start, t_stop, count):
    """count uniform samples from t_start up to, but not including, t_stop."""
    grid = t_start + np.arange(count) * ((t_stop - t_start) / count)
    return grid, np.interp(grid, t, v)


def tone(t, v, frequency, t_start, periods):
    """Amplitude and phase of v at frequency, as v = amplitude cos(2 pi f t + phase)."""
    t, v, frequency, t_start, periods, t_stop = periodic_window(t, v, frequency, t_start, periods)
    per_period = np.count_nonzero((t >= t_start) & (t <= t_stop)) // periods
    grid, samples = resample(t, v, t_start, t_stop, periods * max(64, per_period + 1))
    projection = 2.0 * np.mean(samples * np.exp(-2j * np.pi * frequency * grid))
    return float(np.abs(projection)), float(np.angle(projection))


def _least_squares_tone(grid, samples, frequency):
    """Amplitude and phase of the tone at frequency, fitted together with a constant."""
    phase = 2.0 * np.pi * frequency * grid
    basis = np.column_stack((np.ones_like(grid), np.cos(phase), np.sin(phase)))
    (_, real, imaginary), *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return float(np.hypot(real, imaginary)), float(np.arctan2(-imaginary, real))


def checked_span(t, v, frequency, t_start, t_stop):
    t, v = checked_waveform(t, v)
    frequency = checked_number(frequency, "frequency", positive=True)
    t_start = checked_number(t_start, "t_start")
    t_stop = checked_number(t_stop, "t_stop")
    if t_stop <= t_start:
        raise ValueError(f"t_stop {t_stop:g} s must lie after t_start {t_start:g} s")
    checked_window(t, t_start, t_stop)
    # a fit over less than a quarter period cannot tell the tone from the constant
    if (t_stop - t_start) * frequency < 0.25:
        raise ValueError(f"a window of {t_stop - t_start:g} s is too short for {frequency:g} Hz")
    return t, v, frequency, t_start, t_stop


def fitted_tone(t, v, frequency, t_start, t_stop):
    """Amplitude and phase of v at frequency over any window of at least a quarter period.

    The constant is fitted with the tone, so the window need not hold whole periods.
    """
    t, v, frequency, t_start, t_stop = checked_span(t, v, frequency, t_start, t_stop)
    count = max(256, 2 * np.count_nonzero((t >= t_start) & (t <= t_stop)))
    grid, samples = resample(t, v, t_start, t_stop, count)
    return _least_squares_tone(grid, samples, frequency)


def held_tone(t, v, frequency, clock_hz, delay, t_start, t_stop):
    """Amplitude and phase of the samples of v taken delay after every clock edge.

    Clock edges fall at whole multiples of 1/clock_hz from time zero. This reads a
    held output as the next stage samples it, without the steps within each clock.
    """
    t, v, frequency, t_start, t_stop = checked_span(t, v, frequency, t_start, t_stop)
    clock_hz = checked_number(clock_hz, "clock_hz", positive=True)
    delay = checked_number(delay, "delay")
    first = np.ceil((t_start - delay) * clock_hz)
    grid = (first + np.arange(int((t_stop - t_start) * clock_hz))) / clock_hz + delay
    grid = grid[grid <= t_stop]
    if grid.size < 8:
        raise ValueError(f"{grid.size} clock samples in the window, at least 8 are needed")
    return _least_squares_tone(grid, np.interp(grid, t, v), frequency)
