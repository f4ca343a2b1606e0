import math

import numpy as np
import pytest

from dacsmoothingfilter import coefficients
from dacsmoothingfilter.coefficients import (
    branch_capacitors,
    capacitor_units,
    charge_equations,
    decision_waits,
    design_report,
    integrator_coefficients,
    offset_response,
    offset_weights,
    reading_error,
    poles,
    prewarp,
    response,
)

A = 5 / 16
B = 5 / 32


def test_lecture_case_1khz_at_20khz():
    k = integrator_coefficients(1e3, 20e3)
    assert k["omega0"] / (2 * math.pi) == pytest.approx(995.9, abs=0.05)
    assert k["k1"] == pytest.approx(0.313, abs=5e-4)
    assert k["k3"] == pytest.approx(0.313, abs=5e-4)
    assert k["k2"] == pytest.approx(0.156, abs=5e-4)


def test_one_two_one_integrating_ratio_makes_input_capacitors_equal():
    k = integrator_coefficients(1e3, 20e3)
    capacitors = branch_capacitors(k["k1"], k["k2"], k["k3"], (1.0, 2.0, 1.0))
    assert np.ptp(capacitors) == pytest.approx(0.0, abs=1e-12)
    assert capacitors[0] == pytest.approx(k["k1"])


def test_2mhz_at_40mhz_units():
    k = integrator_coefficients(2e6, 40e6)
    assert k["omega0"] / (2 * math.pi) == pytest.approx(1.9918e6, rel=1e-4)
    units = capacitor_units(k["k1"], k["k2"], k["k3"], (16, 32, 16))
    assert units["branch"] == (5, 5, 5, 5)
    assert units["a"] == 0.3125
    assert units["b"] == 5 / 32
    assert units["error_a"] == pytest.approx(-0.0012, abs=1e-4)


def test_2mhz_at_40mhz_response():
    report = design_report()
    assert report["dc_gain"] == pytest.approx(0.5, abs=1e-9)
    assert report["flatness_db"] == pytest.approx(-0.007, abs=5e-4)
    assert report["attenuation_db"] == pytest.approx(39.4, abs=0.05)
    assert report["attenuation_held_db"] == pytest.approx(40.2, abs=0.05)


def test_poles_and_time_constant():
    fast, lower, upper = poles(A, B)
    assert fast.real == pytest.approx(0.762, abs=5e-4)
    assert abs(fast.imag) < 1e-12
    assert abs(upper) == pytest.approx(0.873, abs=5e-4)
    assert np.degrees(np.angle(upper)) == pytest.approx(14.8, abs=0.05)
    assert lower == pytest.approx(np.conj(upper))
    report = design_report()
    assert report["time_constant_clocks"] == pytest.approx(7.35, abs=0.01)
    assert report["ringing_hz"] == pytest.approx(1.65e6, rel=0.01)


def test_frequency_response_matches_time_domain_run():
    clock = 40e6
    for frequency in (250e3, 1e6, 9e6):
        n = np.arange(4000)
        vin = np.cos(2 * np.pi * frequency * (n - 0.5) / clock)
        _, _, v3 = charge_equations(vin, A, B)
        # v3[n] is V3[n+1], and the last 1440 clocks hold whole periods of every tone
        window = slice(-1440, None)
        times = (n[window] + 1) / clock
        measured = 2 * np.mean(v3[window] * np.exp(-2j * np.pi * frequency * times))
        assert measured == pytest.approx(response(frequency, clock, A, B), abs=1e-6)


def test_offset_weights():
    weights = offset_weights(A, B)
    assert weights == pytest.approx((1.0, 0.5, 0.5))
    for index, weight in enumerate(weights):
        offsets = [0.0, 0.0, 0.0]
        offsets[index] = 1e-3
        assert offset_response(2000, A, B, offsets)[-1] == pytest.approx(weight * 1e-3, rel=1e-9)


def test_decision_waits_hold_ringing_below_a_quarter_lsb():
    rows = decision_waits(A, B)
    assert [row["wait"] for row in rows] == [33, 28, 23, 18, 13]
    assert [row["ringing_count"] for row in rows] == [31, 23, 21, 10, 8]
    assert [row["envelope_count"] for row in rows] == [32, 27, 22, 17, 12]
    for row in rows:
        assert row["largest_after"] < 0.25
        assert row["envelope_count"] >= row["ringing_count"]


def test_half_the_wait_is_not_enough():
    rows = decision_waits(A, B, waits=(16, 14, 11, 9, 6))
    assert all(row["residue"] > 0.25 or row["largest_after"] > 0.25 for row in rows)


def test_held_codes_settle_before_their_reading():
    assert reading_error(A, B) == pytest.approx(0.019, abs=0.001)
    assert reading_error(A, B, wait=16) > 0.1


def test_reading_window_must_fit():
    with pytest.raises(ValueError):
        reading_error(A, B, wait=8, window=16)
    with pytest.raises(ValueError):
        reading_error(A, B, wait=500)


@pytest.mark.parametrize(
    "cutoff, clock",
    [(None, 40e6), (2e6, None), (2e6, 0.0), (-2e6, 40e6), (float("nan"), 40e6), (25e6, 40e6), ("2e6", 40e6)],
)
def test_prewarp_rejects_bad_rates(cutoff, clock):
    with pytest.raises(ValueError):
        prewarp(cutoff, clock)


def test_garbled_inputs_raise():
    with pytest.raises(ValueError):
        charge_equations([], A, B)
    with pytest.raises(ValueError):
        charge_equations([0.0, float("nan")], A, B)
    with pytest.raises(ValueError):
        charge_equations([0.0, 1.0], 1.5, B)
    with pytest.raises(ValueError):
        response([], 40e6, A, B)
    with pytest.raises(ValueError):
        response([1e6, float("inf")], 40e6, A, B)
    with pytest.raises(ValueError):
        decision_waits(A, B, steps=(16, 8), waits=(33,))
    with pytest.raises(ValueError):
        capacitor_units(0.3, 0.15, 0.3, (16, 32))


def test_main_prints_report(capsys):
    coefficients.main()
    text = capsys.readouterr().out
    assert "k1 = k3 = 0.31287" in text
    assert "39.43 dB" in text
