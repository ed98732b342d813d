"""Tests of the behavioural model: ramp terms, code rule, trim, transfer and noise."""

import math

import numpy as np
import pytest

import ssadc8_model as model

SLOPE = 1.7e-3
V0 = 0.107


def ideal(delay=0.0, residual=None):
    return model.Ramp(V0, SLOPE, delay, list(residual) if residual is not None else [0.0] * model.STROBES)


def crossing_input(ramp, count):
    """VIN that the ideal part of the ramp crosses at a count."""
    return ramp.line(count)


# ramp terms from a run

def synthetic_levels(v0, slope, delay, start_error, settle):
    """RAMP at the strobes for a lagging ramp whose start error decays, and that error at each strobe."""
    positions = model.strobe_positions()
    residual = start_error * np.exp(-positions / settle)
    return v0 + slope * (positions - delay) + residual, residual


@pytest.mark.parametrize("delay", [0.73, -0.41])
def test_ramp_terms_from_a_synthetic_ramp(delay):
    levels, residual = synthetic_levels(V0, SLOPE, delay, 1.2e-3, 1.5)
    found = model.ramp_from_levels(levels, V0)
    assert found.slope == pytest.approx(SLOPE, rel=1e-6)
    assert found.delay == pytest.approx(delay, abs=1e-4)
    assert found.v0 == V0
    assert np.asarray(found.residual) == pytest.approx(residual, abs=1e-9)
    assert found.residual[0] == pytest.approx(1.2e-3 * math.exp(-0.5 / 1.5)) and abs(found.residual[30]) < 1e-9
    assert [found.at_strobe(strobe) for strobe in (1, 2, 128, 256)] == pytest.approx(levels[[0, 1, 127, 255]])


def test_ramp_residual_beyond_the_fit_window():
    positions = model.strobe_positions()
    levels = V0 + SLOPE * positions + np.where(positions > 250, -0.2e-3, 0.0)
    found = model.ramp_from_levels(levels, V0)
    assert found.delay == pytest.approx(0.0, abs=1e-6)
    assert found.residual[255] == pytest.approx(-0.2e-3, abs=1e-9)
    assert found.residual[100] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("levels", [np.zeros(255), np.full(256, np.nan), V0 - SLOPE * model.strobe_positions()])
def test_ramp_terms_refuse_bad_levels(levels):
    with pytest.raises(model.ModelError):
        model.ramp_from_levels(levels, V0)


# code rule

def test_ideal_ramp_code_is_the_crossing_rounded_at_the_strobes():
    ramp = ideal(0.7)
    assert model.code(ramp, model.Comparator(), crossing_input(ramp, 174.3)) == 174
    assert model.code(ramp, model.Comparator(), crossing_input(ramp, 174.6)) == 175
    assert model.code(ramp, model.Comparator(), V0 - 0.01) == 0
    assert model.code(ramp, model.Comparator(), 0.9) == 255


@pytest.mark.parametrize("offset_lsb, expected", [(0.6, 101), (-0.6, 99), (0.0, 100)])
def test_offset_moves_the_code_by_its_sign(offset_lsb, expected):
    ramp = ideal()
    comparator = model.Comparator(offset=offset_lsb * SLOPE)
    assert model.code(ramp, comparator, crossing_input(ramp, 100.0)) == expected


@pytest.mark.parametrize("delay, moved", [(0.25, +1), (-0.25, -1)])
def test_quarter_count_delay_moves_a_quarter_of_the_fractions(delay, moved):
    ramp = ideal()
    inputs = [crossing_input(ramp, 100.0 + fraction) for fraction in np.arange(0.0005, 1, 0.001)]
    plain = np.array([model.code(ramp, model.Comparator(), vin) for vin in inputs])
    late = np.array([model.code(ramp, model.Comparator(delay=delay), vin) for vin in inputs])
    changed = late != plain
    assert changed.mean() == pytest.approx(0.25, abs=0.002)
    assert set(late[changed] - plain[changed]) == {moved}


def test_lag_adds_offset_over_slope_and_delay():
    comparator = model.Comparator(offset=0.34e-3, delay=0.1)
    assert comparator.lag(1.7e-3) == pytest.approx(0.3)
    assert model.Comparator(offset=-0.34e-3, delay=0.1).lag(1.7e-3) == pytest.approx(-0.1)


# slope code

ARRAY = {0: 47 / 105, 58: 1.0, 63: 110 / 105}


def test_slope_code_scales_the_slope_at_each_end():
    array = model.SlopeArray(dict(ARRAY))
    ramp = ideal(0.3)
    low, high = array.ramp(ramp, 0), array.ramp(ramp, 63)
    assert low.slope == pytest.approx(SLOPE * 47 / 105)
    assert high.slope == pytest.approx(SLOPE * 110 / 105)
    assert (low.v0, low.delay) == (V0, 0.3) and (high.v0, high.delay) == (V0, 0.3)
    assert array.ramp(ramp, 58).slope == pytest.approx(SLOPE)


def test_slope_code_between_measured_codes_lies_on_their_line():
    array = model.SlopeArray({0: 0.45, 58: 1.0, 63: 1.05})
    assert array.ratio(29) == pytest.approx(0.725)
    assert array.ratio(60) == pytest.approx(1.02)


def test_code_count_at_each_end_of_the_array():
    # Strobe k + 1 sits at k + 0.5 counts. At 1.7 mV a count codes 25 to 171 lie in range (147);
    # code 63's 1.781 mV gives 24 to 164 (141); code 0's 0.761 mV starts at 57 and runs past the
    # last strobe, so 57 to 255 (199).
    array = model.SlopeArray(dict(ARRAY))
    ramp = ideal()
    assert model.codes_in_range(ramp, 0.15, 0.40) == 147
    assert model.codes_in_range(array.ramp(ramp, 63), 0.15, 0.40) == 141
    assert model.codes_in_range(array.ramp(ramp, 0), 0.15, 0.40) == 199


def test_lag_at_the_lowest_code_grows_as_offset_over_slope():
    array = model.SlopeArray(dict(ARRAY))
    comparator = model.Comparator(offset=0.34e-3, delay=0.1)
    assert comparator.lag(array.ramp(ideal(), 0).slope) == pytest.approx(0.2 * 105 / 47 + 0.1)


@pytest.mark.parametrize("ratios", [{58: 1.0, 63: 1.05}, {0: 0.45, 58: 1.0}, {0: 0.45, 58: 1.1, 63: 1.05},
                                    {0: 0.45, 63: 1.05}, {0: 1.05, 58: 1.0, 63: 0.45}, {0: -0.45, 58: 1.0, 63: 1.05},
                                    {0: float("nan"), 58: 1.0, 63: 1.05}])
def test_slope_array_refuses_bad_ratios(ratios):
    with pytest.raises(model.ModelError):
        model.SlopeArray(ratios)


@pytest.mark.parametrize("code", [-1, 64, 2.5])
def test_slope_array_refuses_bad_codes(code):
    with pytest.raises(model.ModelError):
        model.SlopeArray(dict(ARRAY)).ratio(code)


def test_code_count_refuses_an_empty_range():
    with pytest.raises(model.ModelError):
        model.codes_in_range(ideal(), 0.40, 0.15)


def test_vectorised_codes_agree_with_the_code_rule():
    generator = np.random.default_rng(7)
    residual = generator.normal(0, 0.6 * SLOPE, model.STROBES)
    ramp = ideal(0.4, residual)
    comparator = model.Comparator(offset=0.2e-3, delay=0.13)
    inputs = generator.uniform(0.09, 0.56, 400)
    assert list(model.codes(ramp, comparator, inputs)) == [model.code(ramp, comparator, vin) for vin in inputs]


def test_code_rule_refuses_short_inputs():
    with pytest.raises(model.ModelError):
        model.code_of([0] * 255)
    with pytest.raises(model.ModelError):
        model.decisions(ideal(), model.Comparator(), 0.3, noise=[0.0] * 10)
    with pytest.raises(model.ModelError):
        model.Ramp(V0, SLOPE, 0.0, [0.0] * 200)
    with pytest.raises(model.ModelError):
        model.Ramp(V0, -SLOPE)


# trim

@pytest.mark.parametrize("code, steps", [(0, 0), (32, 0), (1, -1), (33, 1), (31, -31), (63, 31), (37, 5)])
def test_trim_is_sign_magnitude(code, steps):
    assert model.Trim(0.5e-3, code).shift == pytest.approx(steps * 0.5e-3)


def test_trim_range_and_bad_codes():
    assert model.Trim(-0.5e-3).range == pytest.approx(15.5e-3)
    with pytest.raises(model.ModelError):
        model.Trim(0.5e-3, 64)


def test_trim_cancels_an_offset():
    ramp = ideal()
    vin = crossing_input(ramp, 100.0)
    untrimmed = model.Comparator(offset=2.5e-3)
    trimmed = model.Comparator(offset=2.5e-3, trim=model.Trim(0.5e-3, 5))
    assert model.code(ramp, untrimmed, vin) == 101
    assert trimmed.trimmed_offset == pytest.approx(0.0)
    assert model.code(ramp, trimmed, vin) == 100


# transfer

def test_ideal_ramp_has_no_dnl_or_inl():
    linearity = model.linearity(model.transition_levels(ideal(0.7), model.Comparator(0.1e-3, 0.08)))
    assert linearity.lsb == pytest.approx(SLOPE, rel=1e-5)
    assert np.abs(linearity.dnl).max() < 2e-3
    assert np.abs(linearity.inl).max() < 2e-3


@pytest.mark.parametrize("step_lsb", [0.5, -0.3])
def test_one_step_in_the_ramp_gives_its_dnl_at_its_code(step_lsb):
    residual = np.where(np.arange(1, model.STROBES + 1) >= 101, step_lsb * SLOPE, 0.0)
    linearity = model.linearity(model.transition_levels(ideal(0.7, residual), model.Comparator()))
    lsb = SLOPE * (1 + step_lsb / 254)
    assert linearity.lsb == pytest.approx(lsb, rel=1e-5)
    assert linearity.worst_dnl() == (100, pytest.approx((1 + step_lsb) * SLOPE / lsb - 1, abs=2e-3))
    assert linearity.dnl[50] == pytest.approx(SLOPE / lsb - 1, abs=2e-3)
    assert linearity.inl[100] == pytest.approx(linearity.inl[99] + linearity.dnl[99], abs=1e-9)


def test_inl_is_against_the_end_point_line():
    residual = 0.4 * SLOPE * np.sin(np.pi * model.strobe_positions() / 256)
    linearity = model.linearity(model.transition_levels(ideal(0.0, residual), model.Comparator()))
    assert linearity.inl[0] == pytest.approx(0.0, abs=1e-9)
    assert linearity.inl[-1] == pytest.approx(0.0, abs=1e-9)
    code, worst = linearity.worst_inl()
    assert 120 <= code <= 136
    assert worst == pytest.approx(0.4 * (1 - math.sin(math.pi * 0.5 / 256)), abs=0.01)


@pytest.mark.parametrize("dnl, expected", [([0.1, -0.3, 0.2], (2, -0.3)), ([-0.3, 0.1, 0.3], (1, -0.3))])
def test_worst_dnl_in_either_order(dnl, expected):
    assert model.Linearity(1.0, np.array(dnl), np.zeros(3)).worst_dnl() == expected


@pytest.mark.parametrize("inl, expected", [([0.1, 0.4, -0.2], (2, 0.4)), ([0.1, -0.2, 0.4], (3, 0.4))])
def test_worst_inl_in_either_order(inl, expected):
    assert model.Linearity(1.0, np.zeros(3), np.array(inl)).worst_inl() == expected


@pytest.mark.parametrize("levels", [np.linspace(0.1, 0.5, 200), np.linspace(0.5, 0.1, 255), np.full(255, 0.3),
                                    np.where(np.arange(255) == 7, np.nan, np.linspace(0.1, 0.5, 255))])
def test_linearity_refuses_garbled_levels(levels):
    with pytest.raises(model.ModelError):
        model.linearity(levels)


def test_coarse_sweep_is_refused():
    with pytest.raises(model.ModelError):
        model.transition_levels(ideal(), model.Comparator(), resolution=0.5)


# noise

def log_band(first=1e3, last=1e10, points=40):
    return np.logspace(math.log10(first), math.log10(last), int(points * math.log10(last / first)) + 1)


def test_white_current_integrates_as_s_t_over_two_c_squared():
    frequency = log_band(points=20)
    density = np.full(frequency.size, 4e-13)
    found = model.integrated_current_noise(frequency, density, 4e-12, 5.12e-6)
    assert found == pytest.approx(math.sqrt(4e-13 ** 2 * 5.12e-6 / 2) / 4e-12, rel=0.01)
    longer = model.integrated_current_noise(frequency, density, 4e-12, 4 * 5.12e-6)
    assert longer == pytest.approx(2 * found, rel=0.03)


def test_band_power_of_a_flat_density():
    frequency = log_band(10, 1e6, 100)
    assert model.band_power(frequency, np.full(frequency.size, 2e-8)) == pytest.approx(4e-16 * (1e6 - 10), rel=1e-3)


def test_sampled_noise_goes_back_by_the_low_frequency_gain():
    frequency = log_band(1e3, 1e8, 100)
    gain = np.where(frequency < 1e7, 10.0, 2.0)
    found = model.sampled_noise(frequency, np.full(frequency.size, 1e-8), gain)
    assert found == pytest.approx(math.sqrt(1e-16 * (1e8 - 1e3)) / 10, rel=1e-2)


def test_shaped_noise_is_cut_where_the_gain_falls():
    frequency = log_band(1e3, 1e9, 200)
    gain = 10 / np.sqrt(1 + (frequency / 1e6) ** 2)
    found = model.shaped_noise(frequency, np.full(frequency.size, 1e-8), gain)
    assert found == pytest.approx(1e-8 * math.sqrt(math.pi / 2 * 1e6), rel=0.02)


def test_reset_noise_of_four_picofarads():
    assert model.reset_noise(4e-12, 300.0) == pytest.approx(32.2e-6, rel=1e-2)


def test_noise_terms_add_as_powers():
    assert model.Noise(0.3e-3, 0.4e-3).total() == pytest.approx(0.5e-3)
    with pytest.raises(model.ModelError):
        model.Noise(comparator=-1e-4)
    with pytest.raises(model.ModelError):
        model.Noise(current=float("nan"))


@pytest.mark.parametrize("frequency, density", [
    ([1e3], [1e-8]),
    ([1e3, 1e4], [1e-8]),
    ([1e4, 1e3], [1e-8, 1e-8]),
    ([0.0, 1e3], [1e-8, 1e-8]),
    ([1e3, 1e4], [1e-8, float("nan")]),
])
def test_garbled_spectrum_fails(frequency, density):
    with pytest.raises(model.ModelError):
        model.band_power(frequency, density)
