#!/usr/bin/env python3
"""Figures of the transient benches, from the waveforms that each deck writes into $SIGNOFF_DIR."""

import math
import os
import sys

import numpy as np

from dacsmoothingfilter import coefficients, decisions, distortion, noise, settling, spectrum

# cap_cmim of 8 um square, as in cint
UNIT_FARAD = 96e-15


def load(name, columns):
    """Read a wrdata file: one time column and one value column for every vector."""
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, name)
    if not os.path.isfile(path):
        raise SystemExit(f"post: {path} is missing")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * columns or data.shape[0] < 100:
        raise SystemExit(f"post: {path} has {data.shape} values, expected {2 * columns} columns")
    time = data[:, 0]
    values = [data[:, 2 * index + 1] for index in range(columns)]
    return time, values


def amplitude(time, value, frequency, start, periods):
    magnitude, _ = spectrum.tone(time, value, frequency, start, periods)
    return magnitude


def image():
    time, (vout,) = load("image.txt", 1)
    tone = amplitude(time, vout, 1e6, 1.5e-6, 1)
    alias = amplitude(time, vout, 9e6, 1.5e-6, 9)
    print(f"tone_vpp = {2 * tone:.6g}")
    print(f"image_db = {20 * math.log10(tone / alias):.4g}")


def response():
    # the differential input amplitude is 0.4 V; 250 kHz is fitted over half a period
    windows = (("250k", 250e3, 3e-6), ("1m", 1e6, 2e-6), ("9m", 9e6, 2e-6))
    gains, held = {}, {}
    for label, frequency, stop in windows:
        time, (vout,) = load(f"response_{label}.txt", 1)
        magnitude, _ = spectrum.fitted_tone(time, vout, frequency, 1e-6, stop)
        gains[label] = 20 * math.log10(magnitude / 0.4)
        # the held output as a sampling stage reads it, 10 ns into each clock
        magnitude, _ = spectrum.held_tone(time, vout, frequency, 40e6, 10e-9, 1e-6, stop)
        held[label] = 20 * math.log10(magnitude / 0.4)
        print(f"gain_{label}_db = {gains[label]:.5g}")
        if label == "9m":
            print(f"kick_mv = {1e3 * settling.kick(time, vout, 40e6, 10e-9, 1e-6, stop):.4g}")
    print(f"flatness_db = {abs(gains['1m'] - gains['250k']):.4g}")
    print(f"attenuation_db = {gains['250k'] - gains['9m']:.4g}")
    print(f"flatness_held_db = {abs(held['1m'] - held['250k']):.4g}")
    print(f"attenuation_held_db = {held['250k'] - held['9m']:.4g}")


def thd():
    time, (vout,) = load("thd.txt", 1)
    print(f"output_vpp = {2 * amplitude(time, vout, 625e3, 2e-6, 1):.5g}")
    print(f"thd_db = {distortion.thd_db(time, vout, 625e3, 2e-6, 1):.4g}")


def crossings(time, value, level, rising):
    """Interpolated times at which value crosses level in one direction."""
    above = value >= level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


# the top-plate switch's glitch is under way within the step in which the early phase reaches 90% of
# its fall, so each window ends this long before that crossing
EDGE_GUARD = 0.5e-9


def integration_windows(time, phase, early, supply):
    """Start of each integration phase (50% rising) and a moment before its early phase starts to
    open the virtual ground (EDGE_GUARD before its 90% fall), so that the switch glitch stays out of
    the final value."""
    high = float(np.median(supply))
    ends = crossings(time, early, 0.9 * high, False) - EDGE_GUARD
    windows = []
    for start in crossings(time, phase, high / 2, True):
        later = ends[ends > start]
        if later.size:
            windows.append((start, later[0]))
    return windows


def held_windows(time, phase, early, supply, count):
    """The integration phases that the bench holds long, in order."""
    held = [(start, end) for start, end in integration_windows(time, phase, early, supply) if end - start > settling.MINIMUM_HOLD]
    if len(held) != count:
        raise SystemExit(f"post: {len(held)} held phases found, expected {count}")
    return held


# the settling deck's runs: the step from minus to plus full scale, then the steps from mid-scale
SETTLING_RUNS = (("settling.txt", ""), ("settling_rise.txt", "rise_"), ("settling_fall.txt", "fall_"))


def settle():
    for file, label in SETTLING_RUNS:
        time, (v1, v2, v3, ph1, ph2, ph1e, ph2e, supply) = load(file, 8)
        # each run holds the first ph2 after the step for INT1, a ph1 for INT2 and a later ph2 for INT3
        held_ph2 = held_windows(time, ph2, ph2e, supply, 2)
        held_ph1 = held_windows(time, ph1, ph1e, supply, 1)
        for name, vout, (start, end) in (("int1", v1, held_ph2[0]), ("int2", v2, held_ph1[0]), ("int3", v3, held_ph2[1])):
            step = settling.final_value(time, vout, end) - np.interp(start, time, vout)
            try:
                result = settling.settle_time(time, vout, start, end)
            except ValueError as error:
                raise SystemExit(f"post: {file}: {name}: {error}") from None
            print(f"step_{label}{name}_v = {step:.4g}")
            print(f"hold_{label}{name}_ns = {(end - start) * 1e9:.4g}")
            print(f"settle_ns = {result * 1e9:.4g}")


def startup():
    enable_time = 25e-9
    for rail in ("1", "0"):
        time, (cm1, cm2, cm3, supply, clock) = load(f"startup_{rail}.txt", 5)
        target = float(np.median(supply)) / 2
        edges = crossings(time, clock, target, True)
        if edges.size < 20:
            raise SystemExit(f"post: startup_{rail}.txt holds {edges.size} clock edges")
        # the common mode is judged as its average over each clock period, so that the
        # switching steps within a period do not count as unsettled
        last = enable_time
        worst_final = 0.0
        for name, cm in (("int1", cm1), ("int2", cm2), ("int3", cm3)):
            for begin, end in zip(edges[:-1], edges[1:]):
                inside = (time >= begin) & (time < end)
                error = abs(np.trapezoid(cm[inside], time[inside]) / (time[inside][-1] - time[inside][0]) - target)
                if error > 0.02:
                    last = max(last, end)
            final = abs(np.mean(cm[time > edges[-2]]) - target)
            worst_final = max(worst_final, final)
        if last >= edges[-1]:
            # not settled within the run, so the run length stands as a lower bound
            print(f"unsettled_rail = {rail}")
        print(f"final_error_mv = {worst_final * 1e3:.3g}")
        print(f"settle_us = {(last - enable_time) * 1e6:.4g}")


def noise_estimate():
    """Stretch-row estimate of the output noise from 0 to 2 MHz, from the noise bench's totals."""
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, "noise.txt")
    if not os.path.isfile(path):
        raise SystemExit(f"post: {path} is missing")
    values = {}
    with open(path) as lines:
        for line in lines:
            name, value = line.split()
            values[name] = float(value)
    wanted = {f"{name}_ph{phase}" for name in ("int1", "int2", "int3", "direct") for phase in (1, 2)}
    if set(values) != wanted:
        raise SystemExit(f"post: {path} holds {sorted(values)}, expected {sorted(wanted)}")
    if "SIGNOFF_TEMP" not in os.environ:
        raise SystemExit("post: SIGNOFF_TEMP is not set, so kT/C is unknown")
    ratios = coefficients.integrator_coefficients(coefficients.CUTOFF_HZ, coefficients.CLOCK_HZ)
    units = coefficients.capacitor_units(ratios["k1"], ratios["k2"], ratios["k3"])
    a, b = units["a"], units["b"]
    # INT1 and INT3 integrate in ph2 and INT2 in ph1; the output is its own in both halves of a clock
    held = {"int1": values["int1_ph2"], "int2": values["int2_ph1"], "int3": values["int3_ph2"]}
    direct = (values["direct_ph1"] + values["direct_ph2"]) / 2
    sources = noise.filter_sources(held, float(os.environ["SIGNOFF_TEMP"]), units['branch'][0] * UNIT_FARAD, a, b)
    total = noise.output_noise(sources, coefficients.CLOCK_HZ, coefficients.CUTOFF_HZ, a, b, direct)
    thermal = noise.output_noise(sources[3:], coefficients.CLOCK_HZ, coefficients.CUTOFF_HZ, a, b)
    print(f"ktc_uvrms = {thermal * 1e6:.4g}")
    print(f"direct_uvrms = {math.sqrt(direct) * 1e6:.4g}")
    print(f"noise_uvrms = {total * 1e6:.4g}")


def untrimmed():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        held = decisions.read_held(os.path.join(folder, "untrimmed.txt"))
    except ValueError as error:
        raise SystemExit(f"post: {error}")
    for code, offset in held.items():
        print(f"offset_code{code}_mv = {offset * 1e3:.4g}")


def calibration():
    untrimmed()
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        trace = decisions.read_decisions(os.path.join(folder, "decisions.txt"))
        ramp = decisions.read_trip(os.path.join(folder, "trip.txt"))
        trips = decisions.trip_points(ramp)
        wrong, close = decisions.judge(trace["held"], trace["comp"], trace["swap"], trips)
        ends = decisions.search_codes(trace["code"], trace["comp"], trace["swap"])
    except ValueError as error:
        raise SystemExit(f"post: {error}")
    # the reference: the comparator's own trip point in each swap state, measured on the bench's
    # ramps after the calibration in the same run, in the comparator's own input
    for state, name in ((0, "trip"), (1, "trip_swapped")):
        lower, upper = trips[state]
        print(f"{name}_low_mv = {lower * 1e3:.4g}")
        print(f"{name}_high_mv = {upper * 1e3:.4g}")
        print(f"{name}_mv = {(lower + upper) / 2 * 1e3:.4g}")
    # what the other pair of swap gates moves the comparator's threshold by
    print(f"swap_shift_mv = {(sum(trips[1]) - sum(trips[0])) / 2 * 1e3:.4g}")
    # beside it, the threshold that fits the decisions themselves best, where they bracket one
    try:
        fitted_wrong, (low, high) = decisions.disagreements(trace["held"], trace["comp"], trace["swap"])
    except ValueError as error:
        print(f"fitted threshold: {error}")
    else:
        if math.isfinite(low) and math.isfinite(high):
            print(f"threshold_mv = {(low + high) / 2 * 1e3:.4g}")
        print(f"fitted_disagreements = {fitted_wrong}")
    print(f"close_decisions = {close}")
    print(f"wrong_decisions = {wrong}")
    for end in ends:
        print(f"search_code = {end}")
    print(f"average_code = {(ends[0] + ends[1] + 1) // 2}")


BENCHES = {"calibration": calibration, "untrimmed": untrimmed, "image": image, "response": response, "thd": thd, "settling": settle, "startup": startup, "noise": noise_estimate}

if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        raise SystemExit(f"usage: post.py {'|'.join(BENCHES)}")
    BENCHES[sys.argv[1]]()
