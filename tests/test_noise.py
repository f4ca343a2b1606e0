import math

import pytest

from dacsmoothingfilter.noise import BOLTZMANN, band_power, filter_sources, output_noise

A = 5 / 16
B = 5 / 32


def test_narrow_band_matches_the_dc_gain():
    # a branch sample of weight a enters INT1 exactly as the input does, so its gain is 0.5
    assert band_power(0, A, 40e6, 1e3, A, B) == pytest.approx(0.25 * 1e3 / 20e6, rel=1e-4)


def test_held_noise_on_int3_reaches_the_output_through_its_leak():
    # a state step held on V3 sees the damped integrator's DC gain (1 + a)/a, less the loop
    power = band_power(2, 1.0 + A, 40e6, 1e3, A, B)
    gain = math.sqrt(power * 20e6 / 1e3)
    assert 0.5 < gain < (1.0 + A) / A


def test_variance_scales_the_power():
    one = output_noise([(1, B, 1e-8)], 40e6, 2e6, A, B)
    four = output_noise([(1, B, 4e-8)], 40e6, 2e6, A, B)
    assert four == pytest.approx(2.0 * one, rel=1e-9)


def test_direct_part_adds_in_power():
    sampled = output_noise([(0, A, 1e-8)], 40e6, 2e6, A, B)
    total = output_noise([(0, A, 1e-8)], 40e6, 2e6, A, B, direct_v2=sampled**2)
    assert total == pytest.approx(math.sqrt(2.0) * sampled, rel=1e-9)


def test_filter_sources_carry_kt_over_c():
    sources = filter_sources({"int1": 0.0, "int2": 0.0, "int3": 0.0}, 27.0, 0.5e-12, A, B)
    sampled = [variance for _, _, variance in sources if variance > 0.0]
    assert len(sampled) == 4
    assert sampled[0] == pytest.approx(2.0 * BOLTZMANN * 300.15 / 0.5e-12, rel=1e-9)


@pytest.mark.parametrize(
    "held, temperature, farad",
    [
        (None, 27.0, 0.5e-12),
        ({"int1": 1e-9, "int2": 1e-9}, 27.0, 0.5e-12),
        ({"int1": 1e-9, "int2": 1e-9, "int3": 1e-9}, -300.0, 0.5e-12),
        ({"int1": 1e-9, "int2": 1e-9, "int3": 1e-9}, 27.0, 0.0),
        ({"int1": 1e-9, "int2": 1e-9, "int3": 1e-9}, None, 0.5e-12),
    ],
)
def test_bad_filter_inputs_raise(held, temperature, farad):
    with pytest.raises(ValueError):
        filter_sources(held, temperature, farad, A, B)


@pytest.mark.parametrize(
    "sources, bandwidth",
    [(None, 2e6), ([], 2e6), ([(3, A, 1e-9)], 2e6), ([(0, A, -1e-9)], 2e6), ([(0, A, float("nan"))], 2e6), ([(0, A, 1e-9)], 30e6)],
)
def test_bad_sources_raise(sources, bandwidth):
    with pytest.raises(ValueError):
        output_noise(sources, 40e6, bandwidth, A, B)
