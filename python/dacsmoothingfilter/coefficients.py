"""LDI leapfrog coefficients and charge-equation figures of the smoothing filter."""

import math

import numpy as np

from .spectrum import checked_count, checked_number

# doubly terminated Butterworth prototype, 1 Ohm at both ends
PROTOTYPE_C1 = 1.0
PROTOTYPE_L2 = 2.0
PROTOTYPE_C3 = 1.0

CUTOFF_HZ = 2e6
CLOCK_HZ = 40e6
INTEGRATING_UNITS = (16, 32, 16)

PASSBAND_HZ = 250e3
FLATNESS_HZ = 1e6
IMAGE_HZ = 9e6

TRIAL_STEPS_LSB = (16, 8, 4, 2, 1)
DECISION_WAITS = (33, 28, 23, 18, 13)
RINGING_LIMIT_LSB = 0.25

# code 16 follows code 15 for this many clocks before the first decision, and the untrimmed
# offset is read over the last few of them
HOLD_WAIT = 32
READING_CLOCKS = 8


def _checked_rates(cutoff_hz, clock_hz):
    cutoff_hz = checked_number(cutoff_hz, "cutoff_hz", positive=True)
    clock_hz = checked_number(clock_hz, "clock_hz", positive=True)
    if cutoff_hz >= clock_hz / 2.0:
        raise ValueError(f"cutoff {cutoff_hz:g} Hz must lie below half the clock ({clock_hz / 2.0:g} Hz)")
    return cutoff_hz, clock_hz


def _checked_ratio(value, name):
    value = checked_number(value, name, positive=True)
    if value >= 1.0:
        raise ValueError(f"{name} must lie below 1, got {value}")
    return value


def prewarp(cutoff_hz, clock_hz):
    """LDI prewarped cutoff omega0 = (2/T) sin(omega T / 2), in rad/s."""
    cutoff_hz, clock_hz = _checked_rates(cutoff_hz, clock_hz)
    return 2.0 * clock_hz * math.sin(math.pi * cutoff_hz / clock_hz)


def integrator_coefficients(cutoff_hz, clock_hz, c1=PROTOTYPE_C1, l2=PROTOTYPE_L2, c3=PROTOTYPE_C3):
    """Integrator gains k1 = omega0 T / C1, k2 = omega0 T / L2 and k3 = omega0 T / C3."""
    omega0 = prewarp(cutoff_hz, clock_hz)
    c1 = checked_number(c1, "c1", positive=True)
    l2 = checked_number(l2, "l2", positive=True)
    c3 = checked_number(c3, "c3", positive=True)
    omega0_t = omega0 / clock_hz
    return {"omega0": omega0, "k1": omega0_t / c1, "k2": omega0_t / l2, "k3": omega0_t / c3}


def branch_capacitors(k1, k2, k3, integrating):
    """Input capacitors (C11, C11', C12, C13) for integrating capacitors (C01, C02, C03).

    C11 samples the input and C11' the leapfrog term from V2, both with gain k1.
    """
    k1 = checked_number(k1, "k1", positive=True)
    k2 = checked_number(k2, "k2", positive=True)
    k3 = checked_number(k3, "k3", positive=True)
    if integrating is None or len(integrating) != 3:
        raise ValueError("three integrating capacitors are needed")
    c01, c02, c03 = (checked_number(value, "integrating capacitor", positive=True) for value in integrating)
    return (k1 * c01, k1 * c01, k2 * c02, k3 * c03)


def capacitor_units(k1, k2, k3, integrating_units=INTEGRATING_UNITS):
    """Branch capacitors rounded to whole units, with the charge ratios they give."""
    if integrating_units is None or len(integrating_units) != 3:
        raise ValueError("three integrating unit counts are needed")
    units = tuple(checked_count(value, "integrating units") for value in integrating_units)
    exact = branch_capacitors(k1, k2, k3, units)
    branch = tuple(max(1, round(value)) for value in exact)
    a = branch[0] / units[0]
    b = branch[2] / units[1]
    a3 = branch[3] / units[2]
    return {
        "integrating": units,
        "branch": branch,
        "a": a,
        "b": b,
        "a3": a3,
        "error_a": a / k1 - 1.0,
        "error_b": b / k2 - 1.0,
        "error_a3": a3 / k3 - 1.0,
    }


def charge_equations(vin, a, b, offsets=(0.0, 0.0, 0.0)):
    """Run the charge equations of the phase assignment from a zero state.

    INT1 and INT3 integrate in ph2 and INT2 in ph1, with delay-free damping:

        V1[n]     = V1[n-1] + a (Vin[n-1/2] - V1[n] + Vos1) - a (V2[n-1/2] - Vos1)
        V2[n+1/2] = V2[n-1/2] + b (V1[n] - V3[n] + Vos2)
        V3[n+1]   = V3[n] + a (V2[n+1/2] - V3[n+1] + Vos3)

    vin[n] holds Vin[n-1/2]. Each OTA's offset adds to the charge of every branch
    into it, with the sign that the model and the OTA deck use, so INT1, with two
    branches, counts Vos1 twice and V3 = Vos1 + (Vos2 + Vos3) / 2 at DC.
    The arrays returned hold V1[n], V2[n+1/2] and V3[n+1].
    """
    if vin is None:
        raise ValueError("input samples are required")
    vin = np.asarray(vin, dtype=float)
    if vin.ndim != 1 or vin.size == 0:
        raise ValueError("input samples must be a non-empty one-dimensional array")
    if not np.all(np.isfinite(vin)):
        raise ValueError("input samples must be finite")
    a = _checked_ratio(a, "a")
    b = _checked_ratio(b, "b")
    if offsets is None or len(offsets) != 3:
        raise ValueError("three offsets (Vos1, Vos2, Vos3) are needed")
    vos1, vos2, vos3 = (checked_number(value, "offset") for value in offsets)

    v1 = np.empty_like(vin)
    v2 = np.empty_like(vin)
    v3 = np.empty_like(vin)
    state1 = state2 = state3 = 0.0
    for n, sample in enumerate(vin):
        state1 = (state1 + a * (sample + vos1) - a * (state2 - vos1)) / (1.0 + a)
        state2 = state2 + b * (state1 - state3 + vos2)
        state3 = (state3 + a * (state2 + vos3)) / (1.0 + a)
        v1[n], v2[n], v3[n] = state1, state2, state3
    return v1, v2, v3


def _update_matrix(a, b):
    """One clock of the charge equations on the state (V1[n-1], V2[n-1/2], V3[n])."""
    matrix = np.zeros((3, 3))
    for column in range(3):
        v1, v2, v3 = np.eye(3)[column]
        v1 = (v1 - a * v2) / (1.0 + a)
        v2 = v2 + b * (v1 - v3)
        v3 = (v3 + a * v2) / (1.0 + a)
        matrix[:, column] = (v1, v2, v3)
    return matrix


def poles(a, b):
    """Poles in z of the charge equations, ordered by magnitude then angle."""
    a = _checked_ratio(a, "a")
    b = _checked_ratio(b, "b")
    values = np.linalg.eigvals(_update_matrix(a, b))
    return np.array(sorted(values, key=lambda pole: (round(abs(pole), 12), np.angle(pole))))


def clock_system(z, a, b):
    """The charge equations in z on (V1, V2, V3), one row for each integrator."""
    half = np.sqrt(z)
    return np.array(
        [
            [1.0 - 1.0 / z + a, a / half, 0.0],
            [-b, half - 1.0 / half, b],
            [0.0, -a * half, z - 1.0 + a * z],
        ]
    )


def response(frequency_hz, clock_hz, a, b, hold=False):
    """Complex gain V3/Vin of the charge equations for a sine at frequency_hz.

    With hold set, the output is taken as updated once a clock and held until the
    next update, which adds a one-clock zero-order hold.
    """
    if frequency_hz is None:
        raise ValueError("frequency_hz is required")
    frequency = np.atleast_1d(np.asarray(frequency_hz, dtype=float))
    if frequency.size == 0 or frequency.ndim != 1:
        raise ValueError("frequency_hz must be a number or a non-empty one-dimensional array")
    if not np.all(np.isfinite(frequency)) or np.any(frequency < 0.0):
        raise ValueError("frequencies must be finite and not negative")
    clock_hz = checked_number(clock_hz, "clock_hz", positive=True)
    a = _checked_ratio(a, "a")
    b = _checked_ratio(b, "b")

    gains = np.empty(frequency.size, dtype=complex)
    for index, value in enumerate(frequency):
        z = np.exp(2j * np.pi * value / clock_hz)
        gains[index] = np.linalg.solve(clock_system(z, a, b), np.array([a / np.sqrt(z), 0.0, 0.0]))[2]
    if hold:
        gains *= np.sinc(frequency / clock_hz) * np.exp(-1j * np.pi * frequency / clock_hz)
    return gains if np.ndim(frequency_hz) else complex(gains[0])


def offset_response(counts, a, b, offsets):
    """V3 at clock counts 0 to counts after offsets step on at count 0."""
    counts = checked_count(counts, "counts")
    _, _, v3 = charge_equations(np.zeros(counts), a, b, offsets)
    return np.concatenate(([0.0], v3))


def offset_weights(a, b):
    """DC output per unit offset of INT1, INT2 and INT3."""
    a = _checked_ratio(a, "a")
    b = _checked_ratio(b, "b")
    # V1 + V2 = 2 Vos1, V3 - V1 = Vos2 and V3 - V2 = Vos3 at DC
    system = np.array([[1.0, 1.0, 0.0], [-1.0, 0.0, 1.0], [0.0, -1.0, 1.0]])
    forcing = np.array([[2.0, 0.0, 0.0], [0.0, 1.0, 0.0], [0.0, 0.0, 1.0]])
    return tuple(np.linalg.solve(system, forcing)[2])


def decision_waits(a, b, steps=TRIAL_STEPS_LSB, waits=DECISION_WAITS, limit=RINGING_LIMIT_LSB, counts=400):
    """Ringing of trim steps applied as a step of INT3's offset.

    For each step of the output, in LSB, the result gives the first clock count
    from which the ringing stays below limit, once from the simulated ringing and
    once from the modal envelope, and the residue at each wait of the calibration logic.
    """
    if steps is None or waits is None or len(steps) == 0:
        raise ValueError("steps and waits are required")
    if len(steps) != len(waits):
        raise ValueError(f"{len(steps)} steps but {len(waits)} waits")
    limit = checked_number(limit, "limit", positive=True)
    counts = checked_count(counts, "counts")
    a = _checked_ratio(a, "a")
    b = _checked_ratio(b, "b")
    weight3 = offset_weights(a, b)[2]

    # unit step of V3, driven through Vos3
    unit = offset_response(counts, a, b, (0.0, 0.0, 1.0 / weight3))
    error = unit - 1.0

    # modal weights fitted to the first three clocks give the envelope
    values = np.linalg.eigvals(_update_matrix(a, b))
    modes = np.linalg.solve(np.vander(values, 3, increasing=True).T, error[:3].astype(complex))
    clock = np.arange(counts + 1)
    envelope = np.sum(np.abs(modes)[:, None] * np.abs(values)[:, None] ** clock, axis=0)

    results = []
    for step, wait in zip(steps, waits):
        step = checked_number(step, "step", positive=True)
        wait = checked_count(wait, "wait")
        if wait > counts:
            raise ValueError(f"wait {wait} lies beyond the {counts} clocks simulated")
        results.append(
            {
                "step": step,
                "wait": wait,
                "residue": float(abs(error[wait]) * step),
                "largest_after": float(np.max(np.abs(error[wait:])) * step),
                "ringing_count": _first_count_below(np.abs(error) * step, limit),
                "envelope_count": _first_count_below(envelope * step, limit),
            }
        )
    return results


def reading_error(a, b, wait=HOLD_WAIT, window=READING_CLOCKS, counts=400):
    """Largest ringing of a 1-LSB trim step, in LSB, over the window clocks that end at wait."""
    wait = checked_count(wait, "wait")
    window = checked_count(window, "window")
    counts = checked_count(counts, "counts")
    if window > wait or wait > counts:
        raise ValueError(f"a window of {window} clocks ending at {wait} does not fit in {counts} clocks")
    a = _checked_ratio(a, "a")
    b = _checked_ratio(b, "b")
    weight3 = offset_weights(a, b)[2]
    error = offset_response(counts, a, b, (0.0, 0.0, 1.0 / weight3)) - 1.0
    return float(np.max(np.abs(error[wait - window:wait])))


def _first_count_below(ringing, limit):
    above = np.nonzero(ringing >= limit)[0]
    if above.size and above[-1] == ringing.size - 1:
        raise ValueError("the ringing is still above the limit at the last clock simulated")
    return int(above[-1] + 1) if above.size else 0


def design_report(cutoff_hz=CUTOFF_HZ, clock_hz=CLOCK_HZ, integrating_units=INTEGRATING_UNITS):
    """Every figure of the coefficient report as a dictionary."""
    coefficients = integrator_coefficients(cutoff_hz, clock_hz)
    units = capacitor_units(coefficients["k1"], coefficients["k2"], coefficients["k3"], integrating_units)
    a, b = units["a"], units["b"]
    frequencies = np.array([0.0, PASSBAND_HZ, FLATNESS_HZ, IMAGE_HZ])
    gain = np.abs(response(frequencies, clock_hz, a, b))
    held = np.abs(response(frequencies, clock_hz, a, b, hold=True))
    slow = poles(a, b)[-1]
    return {
        "cutoff_hz": cutoff_hz,
        "clock_hz": clock_hz,
        "coefficients": coefficients,
        "units": units,
        "dc_gain": float(gain[0]),
        "flatness_db": float(20.0 * np.log10(gain[2] / gain[1])),
        "attenuation_db": float(20.0 * np.log10(gain[1] / gain[3])),
        "attenuation_held_db": float(20.0 * np.log10(held[1] / held[3])),
        "poles": poles(a, b),
        "time_constant_clocks": float(-1.0 / np.log(abs(slow))),
        "ringing_hz": float(abs(np.angle(slow)) / (2.0 * np.pi) * clock_hz),
        "offset_weights": offset_weights(a, b),
        "waits": decision_waits(a, b),
        "reading_error": reading_error(a, b),
    }


def main():
    report = design_report()
    coefficients = report["coefficients"]
    units = report["units"]
    clock_ns = 1e9 / report["clock_hz"]
    print(f"cutoff = {report['cutoff_hz'] / 1e6:g} MHz, clock = {report['clock_hz'] / 1e6:g} MHz")
    print(f"omega0 = 2 pi x {coefficients['omega0'] / (2 * math.pi) / 1e6:.4f} MHz")
    print(f"k1 = k3 = {coefficients['k1']:.5f}")
    print(f"k2 = {coefficients['k2']:.5f}")
    print("integrating units = {}:{}:{}".format(*units["integrating"]))
    print("branch units C11, C11', C12, C13 = {}, {}, {}, {}".format(*units["branch"]))
    print(f"a = C11/C01 = {units['a']:.5f} ({100 * units['error_a']:+.2f} % from k1)")
    print(f"b = C12/C02 = {units['b']:.5f} ({100 * units['error_b']:+.2f} % from k2)")
    print(f"dc gain = {report['dc_gain']:.4f}")
    print(f"gain at 1 MHz against 250 kHz = {report['flatness_db']:+.4f} dB")
    print(f"attenuation at 9 MHz against 250 kHz = {report['attenuation_db']:.2f} dB")
    print(f"attenuation with one-clock output hold = {report['attenuation_held_db']:.2f} dB")
    for pole in report["poles"]:
        print(f"pole = {abs(pole):.4f} at {np.degrees(np.angle(pole)):+.2f} deg")
    tau = report["time_constant_clocks"]
    print(f"time constant = {tau:.2f} clocks ({tau * clock_ns:.0f} ns), ringing at {report['ringing_hz'] / 1e6:.2f} MHz")
    weights = report["offset_weights"]
    print(f"offset at V3 = {weights[0]:+.3f} Vos1 {weights[1]:+.3f} Vos2 {weights[2]:+.3f} Vos3")
    print("step_lsb  wait  residue_lsb  largest_after_lsb  ringing_count  envelope_count")
    for row in report["waits"]:
        print(
            f"{row['step']:8g}  {row['wait']:4d}  {row['residue']:11.3f}  "
            f"{row['largest_after']:17.3f}  {row['ringing_count']:13d}  {row['envelope_count']:14d}"
        )
    print(
        f"code 16 after code 15: largest ringing over clocks {HOLD_WAIT - READING_CLOCKS} to {HOLD_WAIT - 1} "
        f"= {report['reading_error']:.3f} LSB"
    )


if __name__ == "__main__":
    main()
