import math

import pytest

from kilrow import model


# GAUSSIAN TAIL
def test_tail_matches_tables():
    assert model.q(3) == pytest.approx(1.3499e-3, rel=1e-4)
    assert model.q(6) == pytest.approx(9.866e-10, rel=1e-3)
    assert model.q(0) == pytest.approx(0.5, rel=1e-12)


def test_far_tail_stays_finite_in_log10():
    # phi(40)/40 (1 - 1/40^2 + 3/40^4) by hand: -800/ln 10 - log10(sqrt(2 pi)) - log10(40) - 0.000272
    assert model.log10_q(40) == pytest.approx(-349.4373, abs=1e-3)
    assert model.q(40) == 0.0
    assert math.isfinite(model.log10_q(1e3))


def test_continued_fraction_agrees_with_erfc_where_both_hold():
    for x in (8.0, 10.0, 20.0, 37.0):
        direct = math.log10(0.5 * math.erfc(x / math.sqrt(2)))
        assert model.log10_q(x + 1e-12) == pytest.approx(direct, abs=1e-9)


def test_wrong_bit_takes_the_worse_value_in_either_order():
    sigma = 0.01
    assert model.log10_wrong_bit(0.1, 0.2, 0.0, sigma) == pytest.approx(model.log10_q(10))
    assert model.log10_wrong_bit(0.2, 0.1, 0.0, sigma) == pytest.approx(model.log10_q(10))


def test_positive_offset_works_against_a_one():
    # a threshold 20 mV up leaves a 0 read with 70 mV and a 1 read with 180 mV
    assert model.log10_wrong_bit(0.05, 0.2, 0.02, 0.01) == pytest.approx(model.log10_q(7))
    assert model.log10_wrong_bit(0.2, 0.05, 0.02, 0.01) == pytest.approx(model.log10_q(3))


def test_long_runs_use_the_exact_tail():
    assert model.log10_any_error(-12, 1e12) == pytest.approx(math.log10(1 - math.exp(-1)), abs=1e-6)
    assert model.log10_any_error(-400, 1e12) == pytest.approx(-388)
    assert model.log10_any_error(math.log10(0.5), 3) == pytest.approx(math.log10(0.875))


def test_probability_text_survives_underflow():
    assert model.format_probability(-400.5) == "3.16e-401"
    assert model.format_probability(math.log10(2.5e-9)) == "2.50e-9"
    assert float(model.format_probability(math.log10(9.999e-3))) == pytest.approx(1.0e-2)


# BITLINE DIFFERENTIAL
def test_differential_by_hand():
    # 20 fC on 50 fF is 400 mV; 15 cells of 1 nA for 2 ns on 50 fF take 0.6 mV back
    dv = model.bitline_differential(20e-15, 50e-15, 1e-9, 2e-9, 50e-15, 15)
    assert dv == pytest.approx(0.3994, rel=1e-6)


def test_differential_rejects_a_missing_capacitance():
    with pytest.raises(ValueError):
        model.bitline_differential(20e-15, 0.0, 1e-9, 2e-9, 50e-15)


def test_read_charge_of_a_trapezoid_wordline():
    # 100 ps edges and 300 ps at 1.8 V on a cell passing 10 uA per volt: 18 uA for 0.4 ns on average
    times = [0, 0.1e-9, 0.4e-9, 0.5e-9]
    wordline = [0, 1.8, 1.8, 0]
    charge = model.read_charge(times, wordline, [0.0, 1.8], [0.0, 18e-6])
    assert charge == pytest.approx(18e-6 * 0.4e-9, rel=1e-9)


def test_read_charge_follows_a_nonlinear_cell():
    # no current below half the wordline, so only the flat top and half of each edge count
    times = [0, 0.1e-9, 0.4e-9, 0.5e-9]
    wordline = [0, 1.8, 1.8, 0]
    table = ([0.0, 0.9, 1.8], [0.0, 0.0, 18e-6])
    charge = model.read_charge([0, 0.05e-9, 0.1e-9, 0.4e-9, 0.45e-9, 0.5e-9], [0, 0.9, 1.8, 1.8, 0.9, 0], *table)
    assert charge == pytest.approx(18e-6 * (0.3e-9 + 0.05e-9), rel=1e-9)
    assert charge < model.read_charge(times, wordline, [0.0, 1.8], [0.0, 18e-6])


def test_agreement_in_percent():
    assert model.agreement_pct(0.11, 0.10) == pytest.approx(10)
    assert model.agreement_pct(0.09, 0.10) == pytest.approx(10)
    with pytest.raises(ValueError):
        model.agreement_pct(0.1, 0.0)


# OFFSET AND NOISE
def test_offset_spread_is_the_sample_deviation():
    mean, sigma = model.offset_spread([1e-3, 3e-3])
    assert mean == pytest.approx(2e-3)
    assert sigma == pytest.approx(math.sqrt(2) * 1e-3)
    with pytest.raises(ValueError):
        model.offset_spread([1e-3])


def test_white_noise_through_the_window():
    # white S over an integrator of T has variance S / (2 T)
    t_int = 0.32e-9
    frequencies = [1e3 * 10 ** (k / 40) for k in range(321)]
    densities = [1e-11] * len(frequencies)
    sigma = model.sampled_noise(frequencies, densities, 50e-6, t_int)
    assert sigma == pytest.approx(1e-11 / 50e-6 / math.sqrt(2 * t_int), rel=0.02)
    assert model.sampled_noise(frequencies, densities, 100e-6, t_int) == pytest.approx(sigma / 2)


def test_noise_rejects_bad_spectra():
    with pytest.raises(ValueError):
        model.sampled_noise([1e3, 1e4], [1e-11], 1e-5, 1e-9)
    with pytest.raises(ValueError):
        model.sampled_noise([1e4, 1e3], [1e-11, 1e-11], 1e-5, 1e-9)
    with pytest.raises(ValueError):
        model.sampled_noise([1e3, 1e4], [1e-11, 1e-11], 0.0, 1e-9)
