import numpy as np

from .spectrum import checked_number, checked_waveform


# a hold shorter than this leaves too little time for the tail and the final value
MINIMUM_HOLD = 50e-9
FINAL_SPAN = 10e-9
STILL_SPAN = 30e-9


def settle_time(t, v, t_start, t_end, tolerance=1e-3):
    """Time from t_start after which v stays within tolerance of its final value, for a step whose
    integrating phase is held from t_start to t_end.

    The final value is the mean of v over the last 10 ns of the hold and the step runs from
    v(t_start) to it. The band is tolerance times the step's magnitude. The mean over the 10 ns that
    end 30 ns before t_end must lie within a tenth of the band of the final value, or the hold is
    still moving and gives no final value. The result is the last time in the hold at which v lies
    outside the band, less t_start.
    """
    t, v = checked_waveform(t, v)
    t_start = checked_number(t_start, "t_start")
    t_end = checked_number(t_end, "t_end")
    tolerance = checked_number(tolerance, "tolerance", positive=True)
    if tolerance >= 1.0:
        raise ValueError(f"tolerance must be below 1, got {tolerance}")
    if t_end - t_start < MINIMUM_HOLD:
        raise ValueError(
            f"the hold from {t_start:g} s to {t_end:g} s is shorter than {MINIMUM_HOLD:g} s, "
            "so it gives no final value"
        )
    if t_start < t[0] or t_end > t[-1]:
        raise ValueError(
            f"window {t_start:g} s to {t_end:g} s is not inside the data "
            f"({t[0]:g} s to {t[-1]:g} s)"
        )

    inside = (t > t_start) & (t < t_end)
    times = np.concatenate(([t_start], t[inside], [t_end]))
    values = np.concatenate(([np.interp(t_start, t, v)], v[inside], [np.interp(t_end, t, v)]))
    final = _mean(times, values, t_end - FINAL_SPAN, t_end)
    step = final - values[0]
    scale = np.max(np.abs(values))
    if step == 0.0 or abs(step) <= 1e-12 * scale:
        raise ValueError("the step over the hold is zero")
    band = tolerance * abs(step)

    earlier = _mean(times, values, t_end - STILL_SPAN - FINAL_SPAN, t_end - STILL_SPAN)
    if abs(earlier - final) > band / 10:
        raise ValueError(
            f"the held value still moves {abs(earlier - final) / abs(step):.2e} of the step in the "
            "last 30 ns of the hold, more than a tenth of the band"
        )

    error = values - final
    outside = np.nonzero(np.abs(error) > band)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == times.size - 1:
        raise ValueError("the value is outside the band at the end of the hold")

    # the last sample outside the band is followed by one inside it, and the
    # band edge is crossed once on the straight line between them
    edge = np.copysign(band, error[last])
    fraction = (error[last] - edge) / (error[last] - error[last + 1])
    crossing = times[last] + fraction * (times[last + 1] - times[last])
    return float(crossing - t_start)


def final_value(t, v, t_end):
    """Mean of v over the last 10 ns before t_end, the final value of a held phase."""
    t, v = checked_waveform(t, v)
    t_end = checked_number(t_end, "t_end")
    if t_end - FINAL_SPAN < t[0] or t_end > t[-1]:
        raise ValueError(f"the 10 ns before {t_end:g} s are not inside the data")
    return _mean(t, v, t_end - FINAL_SPAN, t_end)


def _mean(times, values, begin, end):
    """Time average of a piecewise-linear waveform from begin to end."""
    inside = (times > begin) & (times < end)
    span_times = np.concatenate(([begin], times[inside], [end]))
    span_values = np.concatenate(([np.interp(begin, times, values)], values[inside], [np.interp(end, times, values)]))
    return float(np.trapezoid(span_values, span_times) / (end - begin))


def worst(values):
    """Largest of a set of figures, such as the settling times of several integrators."""
    if values is None:
        raise ValueError("values are required")
    array = np.asarray(values, dtype=float).ravel()
    if array.size == 0:
        raise ValueError("values must not be empty")
    if not np.all(np.isfinite(array)):
        raise ValueError("values must be finite")
    return float(np.max(array))


def kick(t, v, clock_hz, delay, start, stop):
    """Largest excursion of v from its value delay after each clock edge, over the first delay of
    every clock from start to stop: the step that a plate switching onto the output gives it."""
    times, values = checked_waveform(t, v)
    clock_hz = checked_number(clock_hz, "clock_hz", positive=True)
    delay = checked_number(delay, "delay", positive=True)
    start = checked_number(start, "start")
    stop = checked_number(stop, "stop")
    if delay >= 1.0 / clock_hz:
        raise ValueError("delay must be shorter than a clock period")
    if start < times[0] or stop > times[-1] or stop - start < 1.0 / clock_hz:
        raise ValueError("start and stop must hold at least one clock of the waveform")
    edges = np.arange(np.ceil(start * clock_hz), np.floor(stop * clock_hz)) / clock_hz
    if edges.size == 0:
        raise ValueError("no clock edge between start and stop")
    largest = 0.0
    for edge in edges:
        inside = (times >= edge) & (times < edge + delay)
        if not np.any(inside):
            raise ValueError(f"no sample in the first {delay} s after the edge at {edge} s")
        held = np.interp(edge + delay, times, values)
        largest = max(largest, float(np.max(np.abs(values[inside] - held))))
    return largest
