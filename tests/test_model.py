# ----------------------------------------------------------------------------
# test_model.py   known answers of the model equations and yield
# ----------------------------------------------------------------------------
import copy
import json
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model import converter, equations

NOMINAL = os.path.join(ROOT, "tests", "cases", "model", "nominal_params.json")
VTOP = 1.2
LSB = VTOP / 32
IDEAL_FINE = VTOP * np.arange(17, 32) / 32


@pytest.fixture
def params():
    with open(NOMINAL) as handle:
        return json.load(handle)


def shifted(params, comparator, shift_lsb):
    """The set with fine tap fraction of one comparator (1..15) moved by shift_lsb."""
    moved = copy.deepcopy(params)
    moved["tap_fraction_fine"][comparator - 1] += shift_lsb / 32
    return moved


# ----------------------------------------------------------------------------
# equations
# ----------------------------------------------------------------------------
def test_vref_at_follows_its_slope():
    assert equations.vref_at(70.0, 1.2, 1e-4, 27.0) == pytest.approx(1.2043)
    assert equations.vref_at(0.0, 1.2, 1e-4, 27.0) == pytest.approx(1.1973)


def test_ladder_top_halves_when_rout_equals_ladder():
    assert equations.ladder_top(1.2, 0.01, 1e6, 1e6) == pytest.approx(0.605)
    assert equations.ladder_top(1.2, -0.01, 0.0, 2e6) == pytest.approx(1.19)


def test_tap_fractions_of_equal_and_long_segments():
    assert equations.tap_fractions(np.ones(32)) == pytest.approx(np.arange(1, 33) / 32)
    long_bottom = np.ones(32)
    long_bottom[0] = 2.0
    assert equations.tap_fractions(long_bottom) == pytest.approx(np.arange(2, 34) / 33)
    with pytest.raises(ValueError):
        equations.tap_fractions(np.ones(31))


def test_tap_voltages_and_thresholds():
    taps = equations.tap_voltages(1.2, [0.5, 0.75])
    assert taps == pytest.approx([0.6, 0.9])
    assert equations.thresholds(taps, [-0.002, 0.003]) == pytest.approx([0.598, 0.903])


def test_fine_dnl_of_ideal_and_moved_thresholds():
    assert equations.fine_dnl(IDEAL_FINE, VTOP) == pytest.approx(np.zeros(14), abs=1e-12)

    moved = IDEAL_FINE.copy()
    moved[7] += 0.3 * LSB
    expected = np.zeros(14)
    expected[6], expected[7] = 0.3, -0.3
    assert equations.fine_dnl(moved, VTOP) == pytest.approx(expected, abs=1e-12)

    assert equations.fine_dnl(np.array([IDEAL_FINE, moved]), VTOP).shape == (2, 14)
    with pytest.raises(ValueError):
        equations.fine_dnl(IDEAL_FINE[:14], VTOP)


def test_noise_rms_of_flat_and_rising_spectra():
    freq = np.linspace(0.0, 2e6, 201)
    flat = np.full(freq.size, 4e-14)
    assert equations.noise_rms(freq, flat, 1.005e6) == pytest.approx(math.sqrt(4e-14 * 1.005e6))

    # S = a f integrates to a B^2 / 2
    rising = 1e-20 * freq
    assert equations.noise_rms(freq, rising, 1.005e6) == pytest.approx(math.sqrt(1e-20 * 1.005e6 ** 2 / 2))

    with pytest.raises(ValueError):
        equations.noise_rms(freq, flat, 3e6)


def test_noise_bandwidth_of_one_pole():
    assert equations.noise_bandwidth(1e6) == pytest.approx(math.pi / 2 * 1e6)


# ----------------------------------------------------------------------------
# parameter checks
# ----------------------------------------------------------------------------
def test_check_passes_the_nominal_set(params):
    assert converter.check(params) is params
    assert converter.predict_vtop(params) == pytest.approx(VTOP)


@pytest.mark.parametrize("name", converter.REQUIRED)
def test_check_refuses_a_missing_key(params, name):
    del params[name]
    with pytest.raises(ValueError, match=name):
        converter.check(params)


@pytest.mark.parametrize("name, value", [
    ("vref_v",            "1.2"),
    ("vref_v",            float("nan")),
    ("rout_buf_ohm",      float("inf")),
    ("segment_draws",     8.5),
    ("offset_p_draws",    True),
    ("corner",            5),
    ("tap_fraction_fine", [0.5] * 14),
    ("tap_fraction_full", "0.5"),
    ("tap_fraction_full", [0.5] * 14 + [float("nan")]),
])
def test_check_refuses_a_garbled_value(params, name, value):
    params[name] = value
    with pytest.raises(ValueError, match=name):
        converter.check(params)


@pytest.mark.parametrize("name, value", [
    ("vref_v",            0.3),
    ("vref_v",            2.5),
    ("offset_n_sigma_v",  -1e-3),
    ("segment_sigma",     -1e-4),
    ("r_ladder_ohm",      0.0),
    ("tap_fraction_fine", [1.2] + [0.5] * 14),
    ("tap_fraction_full", [-0.1] + [0.5] * 14),
])
def test_check_refuses_a_value_out_of_range(params, name, value):
    params[name] = value
    with pytest.raises(ValueError, match=name):
        converter.check(params)


def test_predict_vtop_ignores_the_transistor_run(params):
    params["vtop_transistor_v"] = 0.9
    assert converter.predict_vtop(params) == pytest.approx(VTOP)


# ----------------------------------------------------------------------------
# fine-range yield
# ----------------------------------------------------------------------------
def test_nominal_yield_passes(params):
    value, details = converter.fine_dnl_yield(params)
    assert value > 0.95
    assert details["draws"] == 20000
    assert details["nominal_dnl_lsb"] == pytest.approx(np.zeros(14), abs=1e-9)


def test_slip_of_three_tenths_lsb_fails_and_one_tenth_passes(params):
    failing, details = converter.fine_dnl_yield(shifted(params, 8, 0.3))
    assert failing < 0.95
    assert details["nominal_dnl_lsb"][6:8] == pytest.approx([0.3, -0.3])

    passing, _ = converter.fine_dnl_yield(shifted(params, 8, 0.1))
    assert passing >= 0.95


@pytest.mark.parametrize("name, sign", [
    ("offset_n_mean_v", +1.0),
    ("kick_n_v",        +1.0),
    ("offset_p_mean_v", -1.0),
    ("kick_p_v",        -1.0),
])
def test_type_shifts_reach_the_code_between_the_types(params, name, sign):
    params[name] = 0.25 * LSB
    _, details = converter.fine_dnl_yield(params, draws=100)
    assert details["nominal_dnl_lsb"][7] == pytest.approx(sign * 0.25)
    assert details["nominal_dnl_lsb"][6] == pytest.approx(0.0, abs=1e-9)
    assert details["nominal_dnl_lsb"][8] == pytest.approx(0.0, abs=1e-9)


def test_dnl_spread_of_each_source(params):
    # DNL sigma is sqrt(2) sigma(Vos) / LSB from the comparators and about the
    # segment sigma itself from the ladder
    params["segment_sigma"] = 0.0
    _, details = converter.fine_dnl_yield(params)
    assert np.mean(details["dnl_sigma_lsb"]) == pytest.approx(math.sqrt(2) * 0.004 / LSB, rel=0.03)

    params["segment_sigma"] = 0.05
    params["offset_p_sigma_v"] = params["offset_n_sigma_v"] = 0.0
    _, details = converter.fine_dnl_yield(params)
    assert np.mean(details["dnl_sigma_lsb"]) == pytest.approx(0.05 * math.sqrt(31 / 32), rel=0.03)


def test_seed_repeats_and_another_seed_draws_afresh(params):
    first = converter.fine_dnl_yield(params, seed=1)
    again = converter.fine_dnl_yield(params, seed=1)
    other = converter.fine_dnl_yield(params, seed=2)
    assert first == again
    assert first[1]["dnl_mean_lsb"] != other[1]["dnl_mean_lsb"]
    assert first[1]["dnl_sigma_lsb"] != other[1]["dnl_sigma_lsb"]


def test_vtop_noise_moves_no_code_width(params):
    quiet, _ = converter.fine_dnl_yield(params, draws=5000)
    params["noise_vtop_v_rms"] = 1e-3
    noisy, _ = converter.fine_dnl_yield(params, draws=5000)
    assert noisy == pytest.approx(quiet, abs=2e-4)


def test_yield_refuses_a_bad_set(params):
    del params["segment_sigma"]
    with pytest.raises(ValueError, match="segment_sigma"):
        converter.fine_dnl_yield(params)
