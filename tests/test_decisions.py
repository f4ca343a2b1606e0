import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from dacsmoothingfilter.decisions import (
    disagreements,
    judge,
    null_code,
    read_decisions,
    read_held,
    read_trip,
    rule_code,
    search_codes,
    transfer,
    trip_point,
    trip_points,
)

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent

# both traces come from one made-up seed: output -2.3 mV + 1.3 mV per code from mid-scale, comparator
# threshold +0.6 mV; in the second a switching step adds 1 mV to what the comparator reads


def trace(name):
    table = read_decisions(CASES / name)
    return table["held"], table["comp"], table["swap"]


def test_held_trace_agrees_with_one_threshold():
    wrong, (low, high) = disagreements(*trace("decisions_held.txt"))
    assert wrong == 0
    assert low == pytest.approx(0.35e-3)
    assert high == pytest.approx(0.95e-3)


def test_switching_step_is_caught():
    wrong, _ = disagreements(*trace("decisions_switching_step.txt"))
    assert wrong == 1


def test_swapped_search_needs_the_swapped_sense():
    held, comp, swap = trace("decisions_held.txt")
    wrong, _ = disagreements(held, comp, np.zeros_like(swap))
    assert wrong >= 2


def test_threshold_follows_the_sign_of_the_output():
    held, comp, swap = trace("decisions_held.txt")
    wrong, (low, high) = disagreements(-held, 1 - comp, swap)
    assert wrong == 0
    assert (low, high) == pytest.approx((-0.95e-3, -0.35e-3))


def test_order_of_decisions_does_not_matter():
    for name in ("decisions_held.txt", "decisions_switching_step.txt"):
        held, comp, swap = trace(name)
        forward = disagreements(held, comp, swap)
        backward = disagreements(held[::-1], comp[::-1], swap[::-1])
        assert forward[0] == backward[0]
        assert forward[1] == pytest.approx(backward[1])


def test_search_end_codes():
    table = read_decisions(CASES / "decisions_held.txt")
    assert search_codes(table["code"], table["comp"], table["swap"]) == (17, 16)
    table = read_decisions(CASES / "decisions_switching_step.txt")
    assert search_codes(table["code"], table["comp"], table["swap"]) == (16, 16)


def test_search_with_a_wrong_trial_code_fails():
    table = read_decisions(CASES / "decisions_held.txt")
    code = table["code"].copy()
    code[3] = 19
    with pytest.raises(ValueError, match="decision 4"):
        search_codes(code, table["comp"], table["swap"])


def test_search_with_missing_decisions_fails():
    table = read_decisions(CASES / "decisions_held.txt")
    with pytest.raises(ValueError, match="plain then"):
        search_codes(table["code"][:9], table["comp"][:9], table["swap"][:9])


def test_one_way_decisions_bracket_nothing():
    held, _, swap = trace("decisions_held.txt")
    with pytest.raises(ValueError, match="one way"):
        disagreements(held, np.ones_like(swap), swap)


def test_held_codes():
    assert read_held(CASES / "untrimmed_held.txt") == pytest.approx({15: -2.95e-3, 16: -1.65e-3})


def garbled(tmp_path, name, old, new):
    text = (CASES / name).read_text()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("0 17 0 -0.00035 2.5e-11", "0 17 0 -0.00035", "fields"),
        ("1 20 0 0.00355 2.5e-11", "1 20 0 0.00355 4e-10", "400 ps"),
        ("0 24 1 0.00875 2.5e-11", "0 24 1 0.00875 0", "or none"),
        ("1 24 0 0.00875", "1 24 2 0.00875", "comp"),
        ("0 20 1 0.00355", "0 20 1 nan", "finite"),
        ("0 18 1 0.00095", "0 18 1 0.95m", "numeric"),
        ("3.13122e-06", "2.40622e-06", "twice"),
        ("1 20 0", "1 20.5 0", "codes"),
    ],
)
def test_garbled_decisions_fail(tmp_path, old, new, message):
    with pytest.raises(ValueError, match=message):
        read_decisions(garbled(tmp_path, "decisions_held.txt", old, new))


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("16 16 16", "16 16 15", "window edges"),
        ("15 15 15", "14 14 14", "expected"),
    ],
)
def test_garbled_held_codes_fail(tmp_path, old, new, message):
    with pytest.raises(ValueError, match=message):
        read_held(garbled(tmp_path, "untrimmed_held.txt", old, new))


def test_missing_or_empty_trace_fails(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        read_decisions(tmp_path / "decisions.txt")
    (tmp_path / "decisions.txt").write_text("time swap code comp held step\n")
    with pytest.raises(ValueError, match="no rows"):
        read_decisions(tmp_path / "decisions.txt")


# the bench's ramp: 100 strobes from -5 mV to +5 mV, the made-up comparator tripping at +0.6 mV


def ramp(trip=0.6e-3):
    inputs = np.linspace(-5e-3, 5e-3, 100)
    return inputs, (inputs > trip).astype(int)


def both(plain=0.6e-3, swapped=0.6e-3):
    """Trip brackets of a made-up comparator in both swap states, as judge takes them."""
    return {0: trip_point(*ramp(plain)), 1: trip_point(*ramp(swapped))}


def write_ramp(path, inputs, comp, step=30e-12, swapped_trip=None):
    """The bench's trip table: the output ramp with swap low, then the same ramp with swap high, which
    the comparator sees reversed and decides against its swapped trip point."""
    swapped_trip = 0.6e-3 if swapped_trip is None else swapped_trip
    lines = ["input swap comp step"] + [f"{value:.6g} 0 {flag} {step:.6g}" for value, flag in zip(inputs, comp)]
    lines += [f"{value:.6g} 1 {int(-value > swapped_trip)} {step:.6g}" for value in inputs]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_trip_point_brackets_the_ramp_step():
    inputs, comp = ramp()
    lower, upper = trip_point(inputs, comp)
    assert lower < 0.6e-3 < upper
    assert upper - lower == pytest.approx(10e-3 / 99)
    assert trip_point(inputs[::-1], comp[::-1]) == (lower, upper)
    lower, upper = trip_point(*ramp(-1.2e-3))
    assert lower < -1.2e-3 < upper


def test_trip_point_spans_a_crossing_that_is_not_clean():
    inputs, comp = ramp()
    index = int(np.searchsorted(inputs, 0.6e-3))
    comp[index - 3] = 1
    lower, upper = trip_point(inputs, comp)
    assert lower == pytest.approx(inputs[index - 3])
    assert upper == pytest.approx(inputs[index - 1])


@pytest.mark.parametrize("trip", [6e-3, -6e-3])
def test_trip_point_outside_the_ramp_fails(trip):
    with pytest.raises(ValueError, match="does not cross"):
        trip_point(*ramp(trip))


def test_trip_point_with_the_sense_reversed_fails():
    inputs, comp = ramp()
    with pytest.raises(ValueError, match="does not cross"):
        trip_point(inputs, 1 - comp)


def test_decisions_against_the_trip_point():
    assert judge(*trace("decisions_held.txt"), both()) == (0, 0)
    assert judge(*trace("decisions_switching_step.txt"), both()) == (1, 0)
    held, comp, swap = trace("decisions_held.txt")
    assert judge(held, comp, swap, both(-0.6e-3, -0.6e-3))[0] == 2
    assert judge(held, comp, swap, both(0.3e-3, 0.3e-3)) == (0, 1)


def test_each_swap_state_has_its_own_trip_point():
    held, comp, swap = trace("decisions_held.txt")
    # the swapped decisions alone judged against a lower threshold
    wrong_plain, _ = judge(held, comp, swap, both(0.6e-3, 0.6e-3))
    wrong_swapped, _ = judge(held, comp, swap, both(0.6e-3, -0.6e-3))
    assert wrong_plain == 0
    assert wrong_swapped > 0
    assert wrong_swapped < judge(held, comp, swap, both(-0.6e-3, -0.6e-3))[0]


def test_trip_points_read_each_state_in_the_comparator_input(tmp_path):
    inputs, comp = ramp(0.6e-3)
    table = read_trip(write_ramp(tmp_path / "trip.txt", inputs, comp, swapped_trip=-1.2e-3))
    trips = trip_points(table)
    assert trips[0][0] < 0.6e-3 < trips[0][1]
    assert trips[1][0] < -1.2e-3 < trips[1][1]


def test_ramp_without_a_swapped_half_fails(tmp_path):
    inputs, comp = ramp()
    path = write_ramp(tmp_path / "trip.txt", inputs, comp)
    path.write_text("\n".join(line for line in path.read_text().splitlines() if line.split()[1] != "1") + "\n")
    kept = read_trip(path)
    assert not np.any(kept["swap"] == 1)
    with pytest.raises(ValueError, match="swap 1"):
        trip_points(kept)


def test_garbled_or_missing_ramp_fails(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        read_trip(tmp_path / "trip.txt")
    inputs, comp = ramp()
    path = write_ramp(tmp_path / "trip.txt", inputs, comp)
    assert np.array_equal(read_trip(path)["comp"][:100], comp)
    path.write_text(path.read_text().replace(" 0 1 3e-11\n", " 0 0.5 3e-11\n", 1))
    with pytest.raises(ValueError, match="comp"):
        read_trip(path)


def test_ramp_with_coarse_steps_fails(tmp_path):
    inputs, comp = ramp()
    path = write_ramp(tmp_path / "trip.txt", inputs, comp, step=71e-12)
    with pytest.raises(ValueError, match="71 ps"):
        read_trip(path)


def post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), PYTHONPATH=str(ROOT / "python"))
    return subprocess.run(
        [sys.executable, str(ROOT / "python" / "post.py"), "calibration"],
        env=environment, capture_output=True, text=True,
    )


def test_post_prints_the_figures(tmp_path):
    shutil.copy(CASES / "decisions_switching_step.txt", tmp_path / "decisions.txt")
    shutil.copy(CASES / "untrimmed_held.txt", tmp_path / "untrimmed.txt")
    write_ramp(tmp_path / "trip.txt", *ramp())
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "wrong_decisions = 1" in lines
    assert "close_decisions = 0" in lines
    assert "trip_mv = 0.6061" in lines
    assert "trip_swapped_mv = 0.6061" in lines
    assert "swap_shift_mv = 0" in lines
    assert lines.count("search_code = 16") == 2
    assert "average_code = 16" in lines
    assert "offset_code15_mv = -2.95" in lines


def test_post_without_a_trace_fails(tmp_path):
    shutil.copy(CASES / "untrimmed_held.txt", tmp_path / "untrimmed.txt")
    write_ramp(tmp_path / "trip.txt", *ramp())
    result = post(tmp_path)
    assert result.returncode != 0
    assert "wrong_decisions" not in result.stdout


def test_post_without_a_ramp_fails(tmp_path):
    shutil.copy(CASES / "decisions_held.txt", tmp_path / "decisions.txt")
    shutil.copy(CASES / "untrimmed_held.txt", tmp_path / "untrimmed.txt")
    result = post(tmp_path)
    assert result.returncode != 0
    assert "wrong_decisions" not in result.stdout


def test_rule_code_from_the_null():
    table = read_decisions(CASES / "decisions_held.txt")
    output = transfer(table["code"], table["held"])
    assert output[17] == pytest.approx(-0.35e-3)
    assert output[19] == pytest.approx(2.25e-3)
    assert output[0] == pytest.approx(-1.65e-3 - 16 * 1.3e-3)
    assert null_code(output) == pytest.approx(17 + 0.35 / 1.3)
    assert rule_code(output, 0.6e-3) == (17, 16, 17)
    assert rule_code(output, -0.6e-3) == (16, 17, 17)
    assert rule_code(output, 2e-3) == (18, 15, 17)


def test_rule_code_needs_a_null_and_two_codes():
    with pytest.raises(ValueError):
        null_code(np.full(32, 1e-3))
    with pytest.raises(ValueError):
        transfer([16, 16], [1e-3, 1e-3])
