import numpy as np

from .spectrum import checked_count, largest_step, periodic_window, resample

# the data must hold this many points per period of the highest harmonic,
# because linear interpolation between coarser points adds distortion of its own
SAMPLES_PER_HARMONIC = 32


def thd_db(t, v, frequency, t_start, periods, harmonics=9):
    """Root-sum-square of harmonics 2 to harmonics over the fundamental, in dB."""
    t, v, frequency, t_start, periods, t_stop = periodic_window(t, v, frequency, t_start, periods)
    harmonics = checked_count(harmonics, "harmonics", minimum=2)

    step = largest_step(t, t_start, t_stop)
    limit = 1.0 / (SAMPLES_PER_HARMONIC * harmonics * frequency)
    if step > limit:
        raise ValueError(
            f"a time step of {step:g} s is too coarse for harmonic {harmonics} "
            f"of {frequency:g} Hz, at most {limit:g} s is needed"
        )

    per_period = np.count_nonzero((t >= t_start) & (t <= t_stop)) // periods
    per_period = max(per_period + 1, 8 * harmonics)
    _, samples = resample(t, v, t_start, t_stop, periods * per_period)
    spectrum = np.fft.rfft(samples) * (2.0 / samples.size)
    amplitudes = np.abs(spectrum[periods * np.arange(1, harmonics + 1)])
    if amplitudes[0] == 0.0:
        raise ValueError("the fundamental is zero")
    return float(20.0 * np.log10(np.sqrt(np.sum(amplitudes[1:] ** 2)) / amplitudes[0]))
