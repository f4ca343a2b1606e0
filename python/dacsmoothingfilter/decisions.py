"""Comparator decisions of the offset calibration, judged against the held filter output."""

import math
import os

import numpy as np

TRIM_BITS = 5
DECISION_COLUMNS = ("time", "swap", "code", "comp", "held", "step")
# the latch regenerates with a time constant of tens of picoseconds, which coarser steps damp out
LARGEST_STEP_S = 50e-12
HELD_COLUMNS = ("code", "code_start", "code_end", "offset")
TRIP_COLUMNS = ("input", "swap", "comp", "step")
# decisions this close to the trip point are counted but not judged: the held output is read as the
# comparator clock rises and the comparator integrates its input over the next 1.4 to 2.5 ns, while
# the output still moves by a few tens of microvolts (0.1 mV); and the trip point is measured from a
# stiff source, while the kick into the filter's output moved it by up to 0.11 mV on the two seeds
# tried with a 1 kOhm source (0.1 mV)
CLOSE_ALLOWANCE_V = 0.2e-3


def _table(path, columns):
    if not os.path.isfile(path):
        raise ValueError(f"{path} is missing")
    rows = []
    with open(path) as lines:
        for number, line in enumerate(lines, 1):
            fields = line.split()
            if not fields or (number == 1 and fields[0] == columns[0]):
                continue
            if len(fields) != len(columns):
                raise ValueError(f"{path}:{number} has {len(fields)} fields, expected {len(columns)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise ValueError(f"{path}:{number} is not numeric: {line.strip()}") from None
            if not all(math.isfinite(value) for value in values):
                raise ValueError(f"{path}:{number} is not finite: {line.strip()}")
            rows.append(values)
    if not rows:
        raise ValueError(f"{path} holds no rows")
    table = np.array(rows)
    return {name: table[:, index] for index, name in enumerate(columns)}


def _flags(values, name):
    values = np.asarray(values, dtype=float)
    if not np.all((values == 0) | (values == 1)):
        raise ValueError(f"{name} must be 0 or 1, got {values}")
    return values.astype(int)


def _codes(values):
    values = np.asarray(values, dtype=float)
    if not np.all((values == np.round(values)) & (values >= 0) & (values < 2**TRIM_BITS)):
        raise ValueError(f"trim codes must be whole numbers from 0 to {2**TRIM_BITS - 1}, got {values}")
    return values.astype(int)


def _check_steps(path, steps, what, largest_step):
    for index, step in enumerate(steps):
        if not 0 < step <= largest_step:
            raise ValueError(
                f"{path}: {what} {index + 1} was simulated with steps of up to {step * 1e12:.0f} ps, "
                f"more than {largest_step * 1e12:.0f} ps or none, so its latch was not resolved"
            )


def read_decisions(path, largest_step=LARGEST_STEP_S):
    """Decisions written by the calibration bench: time, swap, trial code, comp, held output (V) and
    the largest time step over the start of the decision, which must resolve the latch."""
    table = _table(path, DECISION_COLUMNS)
    if np.any(np.diff(table["time"]) <= 0):
        raise ValueError(f"{path}: decision times do not increase, so a strobe was read twice")
    _check_steps(path, table["step"], "decision", largest_step)
    table["swap"] = _flags(table["swap"], "swap")
    table["comp"] = _flags(table["comp"], "comp")
    table["code"] = _codes(table["code"])
    return table


def read_held(path, codes=(15, 16)):
    """Offsets held at the untrimmed codes, each checked to be its code over its whole window."""
    table = _table(path, HELD_COLUMNS)
    if list(table["code"]) != list(codes):
        raise ValueError(f"{path} holds codes {list(table['code'])}, expected {list(codes)}")
    for name in ("code_start", "code_end"):
        if not np.array_equal(table[name], table["code"]):
            raise ValueError(f"{path}: the trim code is {table[name]} at the window edges, not {table['code']}")
    return dict(zip((int(code) for code in table["code"]), table["offset"]))


def read_trip(path, largest_step=LARGEST_STEP_S):
    """Comparator decisions on the bench's ramps after the calibration: the held output, swap, comp and
    the largest time step while the latch regenerated, which must resolve it as for the decisions."""
    table = _table(path, TRIP_COLUMNS)
    _check_steps(path, table["step"], "ramp strobe", largest_step)
    table["swap"] = _flags(table["swap"], "swap")
    table["comp"] = _flags(table["comp"], "comp")
    return table


def trip_points(ramp):
    """Trip bracket of the comparator in each swap state, {0: (lower, upper), 1: (lower, upper)}, in
    the comparator's own input, from a ramp table that holds both states."""
    trips = {}
    for state in (0, 1):
        rows = ramp["swap"] == state
        if not np.any(rows):
            raise ValueError(f"the ramp holds no strobe with swap {state}")
        inputs = comparator_input(ramp["input"][rows], ramp["swap"][rows])
        try:
            trips[state] = trip_point(inputs, ramp["comp"][rows])
        except ValueError as error:
            raise ValueError(f"swap {state}: {error}") from None
    return trips


def trip_point(inputs, comp):
    """Bracket (lower, upper) of the comparator's trip point from decisions on a ramp.

    For a clean trip the bracket runs from the highest input decided low to the lowest decided
    high. Where the decisions cross over more than once, it spans every input decided both ways.
    The lowest input must be decided low and the highest high, or the ramp did not cross the trip
    point with the sense that the logic assumes.
    """
    inputs = np.asarray(inputs, dtype=float)
    comp = _flags(comp, "comp")
    if inputs.shape != comp.shape or inputs.ndim != 1 or inputs.size < 4:
        raise ValueError("the ramp needs at least four decisions, each with one input")
    if not np.all(np.isfinite(inputs)):
        raise ValueError("ramp inputs must be finite")
    order = np.argsort(inputs, kind="stable")
    ends = comp[order[0]], comp[order[-1]]
    if ends != (0, 1):
        raise ValueError(
            f"the ramp does not cross the trip point: its lowest input gave comp {ends[0]} and its highest {ends[1]}"
        )
    highest_low = float(inputs[comp == 0].max())
    lowest_high = float(inputs[comp == 1].min())
    return min(highest_low, lowest_high), max(highest_low, lowest_high)


def judge(held, comp, swap, trips, allowance=CLOSE_ALLOWANCE_V):
    """Decisions against trip points measured apart from them, one bracket for each swap state.

    An input above its state's trip bracket by more than the allowance must give comp 1, and one
    below it comp 0. Inputs closer than that are counted but not judged. Returns (wrong, close).
    """
    inputs = comparator_input(held, swap)
    swap = _flags(swap, "swap")
    comp = _flags(comp, "comp")
    if comp.shape != inputs.shape:
        raise ValueError("comp must have one value for each decision")
    lower = np.empty(inputs.shape)
    upper = np.empty(inputs.shape)
    for state in (0, 1):
        low, high = trips[state]
        if not low <= high:
            raise ValueError(f"the trip bracket {trips[state]} of swap {state} is not ordered")
        lower[swap == state] = low
        upper[swap == state] = high
    above = inputs > upper + allowance
    below = inputs < lower - allowance
    wrong = np.count_nonzero(above & (comp == 0)) + np.count_nonzero(below & (comp == 1))
    return int(wrong), int(np.count_nonzero(~above & ~below))


def comparator_input(held, swap):
    """The held output as the comparator sees it: swapped, its inputs take the output reversed."""
    held = np.asarray(held, dtype=float)
    swap = _flags(swap, "swap")
    if held.shape != swap.shape or held.ndim != 1:
        raise ValueError("held and swap must be vectors of one length")
    if not np.all(np.isfinite(held)):
        raise ValueError("held outputs must be finite")
    return np.where(swap == 1, -held, held)


def disagreements(held, comp, swap):
    """Decisions that disagree with the held output, for the best single comparator threshold.

    A decision agrees when comp is 1 exactly for a comparator input above the threshold. The
    threshold is the comparator's own offset, the one value that every decision shares in both
    searches, and it is placed where the fewest decisions disagree. Returns the count of those
    decisions and the bracket (lowest, highest) of inputs within which the threshold lies.
    """
    inputs = comparator_input(held, swap)
    comp = _flags(comp, "comp")
    if comp.shape != inputs.shape:
        raise ValueError("comp must have one value for each decision")
    if inputs.size < 2 or np.all(comp == comp[0]):
        raise ValueError("the decisions all went one way, so no threshold is bracketed")

    levels = np.unique(inputs)
    candidates = np.concatenate(([levels[0] - 1.0], (levels[:-1] + levels[1:]) / 2, [levels[-1] + 1.0]))
    counts = np.array([np.count_nonzero(comp != (inputs > threshold)) for threshold in candidates])
    best = int(np.argmin(counts))
    threshold = candidates[best]
    below = inputs[inputs < threshold]
    above = inputs[inputs > threshold]
    low = float(below.max()) if below.size else -math.inf
    high = float(above.min()) if above.size else math.inf
    return int(counts[best]), (low, high)


def search_codes(code, comp, swap, bits=TRIM_BITS):
    """End code of the plain and the swapped search, with each trial code checked against the search.

    A trial bit is cleared when comp, read with the swapped sense in the second search, says that
    the output lies above the comparator's threshold.
    """
    code = _codes(code)
    comp = _flags(comp, "comp")
    swap = _flags(swap, "swap")
    if not code.shape == comp.shape == swap.shape:
        raise ValueError("code, comp and swap must have one value for each decision")
    expected_swap = np.repeat([0, 1], bits)
    if code.size != 2 * bits or not np.array_equal(swap, expected_swap):
        raise ValueError(f"expected {bits} plain then {bits} swapped decisions, got swap {list(swap)}")

    ends = []
    for start in (0, bits):
        trial_bit = 1 << (bits - 1)
        trial = trial_bit
        for index in range(start, start + bits):
            if code[index] != trial:
                raise ValueError(f"decision {index + 1} was made at code {code[index]}, the search gives {trial}")
            decided = trial & ~trial_bit if comp[index] != swap[index] else trial
            trial_bit >>= 1
            trial = decided | trial_bit
        ends.append(decided)
    return tuple(ends)


def transfer(code, held):
    """Held output at every code, linear between the codes that the searches visited and along the
    nearest two beyond them. The mean of a code visited twice is taken."""
    code = _codes(code)
    held = np.asarray(held, dtype=float)
    if held.shape != code.shape or not np.all(np.isfinite(held)):
        raise ValueError("held must hold one finite value for each decision")
    visited = np.unique(code)
    if visited.size < 2:
        raise ValueError("at least two codes must have been visited")
    means = np.array([held[code == value].mean() for value in visited])
    every = np.arange(2**TRIM_BITS)
    table = np.interp(every, visited, means)
    low = every < visited[0]
    high = every > visited[-1]
    table[low] = means[0] + (every[low] - visited[0]) * (means[1] - means[0]) / (visited[1] - visited[0])
    table[high] = means[-1] + (every[high] - visited[-1]) * (means[-1] - means[-2]) / (visited[-1] - visited[-2])
    return table


def null_code(table):
    """Fractional code at which the output crosses zero, between the first pair of codes that bracket it."""
    table = np.asarray(table, dtype=float)
    signs = np.sign(table)
    for index in range(table.size - 1):
        if signs[index] != signs[index + 1] or table[index] == 0:
            return index + table[index] / (table[index] - table[index + 1])
    raise ValueError("the output does not cross zero over the trim codes")


def rule_code(table, threshold, bits=TRIM_BITS):
    """End codes of the plain and the swapped search and their average rounded half up, for an output
    table against the comparator's threshold: one value, or one for each swap state (plain, swapped)
    in the comparator's own input."""
    thresholds = tuple(threshold) if np.ndim(threshold) else (threshold, threshold)
    table = np.asarray(table, dtype=float)
    if table.size != 2**bits:
        raise ValueError(f"the table must hold {2**bits} codes")
    ends = []
    for swap in (0, 1):
        trial_bit = 1 << (bits - 1)
        trial = trial_bit
        while trial_bit:
            comp = int((-table[trial] if swap else table[trial]) > thresholds[swap])
            decided = trial & ~trial_bit if comp != swap else trial
            trial_bit >>= 1
            trial = decided | trial_bit
        ends.append(decided)
    return ends[0], ends[1], (ends[0] + ends[1] + 1) // 2
