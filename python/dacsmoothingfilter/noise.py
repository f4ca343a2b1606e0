"""Output noise estimate of the filter from per-phase .noise totals and kT/C.

ngspice has no periodic noise analysis, so the clocked noise is estimated. Each integrator
holds, at the end of its integrating phase, the noise that .noise of the circuit frozen in
that phase gives at its output. Each branch capacitor adds kT/C a side from the switches
that open at the end of its sampling phase. Both are white sequences at the clock rate and
reach the output through the charge equations. The output's own noise within the band,
while each phase lasts, is added as it is. The switches' noise in the charge-transfer phase
is part of the .noise totals, so no kT/C is counted twice.
"""

import numpy as np

from .coefficients import clock_system
from .spectrum import checked_number

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15
ROWS = 3


def band_power(row, weight, clock_hz, bandwidth_hz, a, b, points=2001):
    """Output power from 0 to bandwidth_hz for a unit-variance white sequence driving one row.

    weight is the magnitude of the sequence's coefficient in that row of the charge
    equations. The output is held for a clock, which adds its sinc.
    """
    if row not in range(ROWS):
        raise ValueError(f"row must be 0, 1 or 2, got {row!r}")
    weight = checked_number(weight, "weight", positive=True)
    clock_hz = checked_number(clock_hz, "clock_hz", positive=True)
    bandwidth_hz = checked_number(bandwidth_hz, "bandwidth_hz", positive=True)
    if bandwidth_hz > clock_hz / 2:
        raise ValueError("the band must lie below half the clock")
    frequency = np.linspace(0.0, bandwidth_hz, points)
    forcing = np.zeros(ROWS)
    forcing[row] = weight
    density = np.empty(points)
    for index, value in enumerate(frequency):
        z = np.exp(2j * np.pi * value / clock_hz)
        gain = np.linalg.solve(clock_system(z, a, b), forcing)[2]
        density[index] = abs(gain) ** 2 * np.sinc(value / clock_hz) ** 2
    # a white sequence of unit variance spreads evenly from 0 to half the clock
    return float(np.trapezoid(density, frequency) / (clock_hz / 2))


def output_noise(sources, clock_hz, bandwidth_hz, a, b, direct_v2=0.0):
    """RMS output noise from sampled sources (row, weight, variance) and a direct part."""
    if sources is None:
        raise ValueError("the noise sources are required")
    total = checked_number(direct_v2, "direct_v2")
    if total < 0.0:
        raise ValueError("the direct noise power must not be negative")
    count = 0
    for row, weight, variance in sources:
        variance = checked_number(variance, "variance")
        if variance < 0.0:
            raise ValueError(f"a variance must not be negative, got {variance}")
        total += variance * band_power(row, weight, clock_hz, bandwidth_hz, a, b)
        count += 1
    if count == 0:
        raise ValueError("at least one sampled source is needed")
    return float(np.sqrt(total))


def filter_sources(held, temperature_c, branch_farad, a, b):
    """Sampled sources of the filter: each OTA's held noise and each branch's kT/C.

    held maps int1, int2 and int3 to the variance at the end of each one's integrating
    phase. INT1 and INT3 are damped, so a noise held on them is divided by 1 + a in
    their rows. A branch sample reaches its integrator with the branch's own weight: two
    branches of a on INT1, one of b on INT2 and one of a on INT3.
    """
    temperature = checked_number(temperature_c, "temperature_c") + ZERO_CELSIUS
    if temperature <= 0.0:
        raise ValueError("the temperature must lie above absolute zero")
    branch_farad = checked_number(branch_farad, "branch_farad", positive=True)
    if held is None or set(held) != {"int1", "int2", "int3"}:
        raise ValueError("held variances of int1, int2 and int3 are needed")
    sampled = 2.0 * BOLTZMANN * temperature / branch_farad
    return [
        (0, 1.0 + a, held["int1"]),
        (1, 1.0, held["int2"]),
        (2, 1.0 + a, held["int3"]),
        (0, a, sampled),
        (0, a, sampled),
        (1, b, sampled),
        (2, a, sampled),
    ]
