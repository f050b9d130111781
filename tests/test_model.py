"""Model fit tests"""

import math

import numpy as np
import pytest
from scipy.integrate import trapezoid

from huamix import model
from huamix.measure import MeasureError, step_response, two_tone_iip3

F_LO = 2.44e9
EDGE = 60e-12 * F_LO


def ripple_record(stop=12e-9, points=24001):
    time = np.linspace(0.0, stop, points)
    return time, 2e-3 * np.sin(2 * np.pi * 2 * F_LO * time)


# IF step

@pytest.mark.parametrize("change", [-62e-3, 40e-3])
def test_step_reads_change_and_time_constant(change):
    time, ripple = ripple_record()
    tau = 0.7e-9
    rise = np.where(time > 5e-9, 1.0 - np.exp(-(time - 5e-9) / tau), 0.0)
    value = 3e-3 + change * rise + ripple
    measured, measured_tau = step_response(time, value, F_LO, 5e-9, 12e-9, 2e-9)
    assert measured == pytest.approx(change, rel=2e-3)
    assert measured_tau == pytest.approx(tau, rel=1e-2)


def test_step_without_change_fails():
    time, ripple = ripple_record()
    with pytest.raises(MeasureError, match="does not move"):
        step_response(time, 1e-3 + 0.0 * ripple, F_LO, 5e-9, 12e-9, 2e-9)


def test_step_with_garbled_record_fails():
    time, ripple = ripple_record()
    ripple[100] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        step_response(time, ripple, F_LO, 5e-9, 12e-9, 2e-9)


def test_step_too_slow_for_the_record_fails():
    time, _ = ripple_record()
    value = np.where(time > 5e-9, 1.0 - np.exp(-(time - 5e-9) / 3e-9), 0.0)
    with pytest.raises(MeasureError, match="does not settle"):
        step_response(time, value, F_LO, 5e-9, 12e-9, 2e-9)


def test_load_from_step():
    rl, cif = model.fit_load(-2 * 50e-6 * 600.0, 600.0 * 1.12e-12, 50e-6)
    assert rl == pytest.approx(600.0)
    assert cif == pytest.approx(0.1e-12)
    with pytest.raises(model.FitError, match="load of"):
        model.fit_load(2 * 50e-6 * 600.0, 1e-9, 50e-6)
    with pytest.raises(model.FitError, match="below that of the external load"):
        model.fit_load(-2 * 50e-6 * 600.0, 600.0 * 0.9e-12, 50e-6)


# Two-tone intercept

def two_tone_record(fund1, fund2, low, high, stop=1.02e-6, points=200001):
    time = np.linspace(0.0, stop, points)
    value = (fund1 * np.cos(2 * np.pi * 10e6 * time) + fund2 * np.cos(2 * np.pi * 11e6 * time + 0.3)
             + low * np.cos(2 * np.pi * 9e6 * time + 1.0) + high * np.cos(2 * np.pi * 12e6 * time)
             + 0.5 * np.cos(2 * np.pi * 4.88e9 * time))
    return time, value


def test_intercept_known_answer():
    time, value = two_tone_record(0.1, 0.1, 1e-4, 1e-4)
    iip3 = two_tone_iip3(time, value, -20.0, 10e6, 11e6, 20e-9, 1.02e-6)
    assert iip3 == pytest.approx(10.0, abs=0.01)

    # Twice the products read 3 dB lower
    time, value = two_tone_record(0.1, 0.1, 2e-4, 2e-4)
    iip3 = two_tone_iip3(time, value, -20.0, 10e6, 11e6, 20e-9, 1.02e-6)
    assert iip3 == pytest.approx(10.0 - 20 * math.log10(2) / 2, abs=0.01)


@pytest.mark.parametrize("fund1, fund2, low, high", [
    (0.1, 0.2, 1e-4, 4e-4),
    (0.2, 0.1, 4e-4, 1e-4),
])
def test_intercept_takes_weaker_tone_and_stronger_product(fund1, fund2, low, high):
    time, value = two_tone_record(fund1, fund2, low, high)
    iip3 = two_tone_iip3(time, value, -20.0, 10e6, 11e6, 20e-9, 1.02e-6)
    assert iip3 == pytest.approx(-20.0 + 20 * math.log10(0.1 / 4e-4) / 2, abs=0.01)


def test_intercept_with_swapped_tones_fails():
    time, value = two_tone_record(0.1, 0.1, 1e-4, 1e-4)
    with pytest.raises(MeasureError, match="not ordered"):
        two_tone_iip3(time, value, -20.0, 11e6, 10e6, 20e-9, 1.02e-6)


def test_intercept_with_strong_products_fails():
    time, value = two_tone_record(0.1, 0.1, 0.05, 0.05)
    with pytest.raises(MeasureError, match="too strong"):
        two_tone_iip3(time, value, -20.0, 10e6, 11e6, 20e-9, 1.02e-6)


def test_intercept_with_garbled_record_fails():
    time, value = two_tone_record(0.1, 0.1, 1e-4, 1e-4)
    value[5000] = np.inf
    with pytest.raises(MeasureError, match="NaN or infinite"):
        two_tone_iip3(time, value, -20.0, 10e6, 11e6, 20e-9, 1.02e-6)


def test_intercept_with_short_record_fails():
    time, value = two_tone_record(0.1, 0.1, 1e-4, 1e-4, stop=0.5e-6, points=50001)
    with pytest.raises(MeasureError, match="does not cover|less than one period"):
        two_tone_iip3(time, value, -20.0, 10e6, 11e6, 20e-9, 1.02e-6)


# Compression and gain of a sampled tanh pair

def sampled_gain(drive_volts, gm, itail):
    """Fundamental gain of itail*tanh(gm*v/itail) from samples, not from the model's integral."""
    theta = np.linspace(0.0, 2 * np.pi, 20001)
    current = itail * np.tanh(gm * drive_volts * np.cos(theta) / itail)
    return trapezoid(current * np.cos(theta), theta) / np.pi / drive_volts


def test_tanh_pair_gives_zero_cubic_and_its_gm():
    gm, itail = 7e-3, 1e-3
    low, high = 0.01, 0.15
    ratio = sampled_gain(high, gm, itail) / sampled_gain(low, gm, itail)
    assert ratio < 0.8
    cubic = model.fit_cubic(ratio, gm * low / itail, gm * high / itail)
    assert cubic == pytest.approx(0.0, abs=2e-3)
    assert sampled_gain(low, gm, itail) == pytest.approx(gm, rel=2e-3)


@pytest.mark.parametrize("cubic", [-0.2, 0.4])
def test_cubic_known_answer(cubic):
    low, high = 0.1, 1.2
    ratio = (model.pair_fundamental(high, cubic) / high) / (model.pair_fundamental(low, cubic) / low)
    assert model.fit_cubic(ratio, low, high) == pytest.approx(cubic, abs=1e-4)


def test_cubic_out_of_range_fails():
    with pytest.raises(model.FitError, match="no cubic term"):
        model.fit_cubic(0.05, 0.1, 1.2)
    with pytest.raises(model.FitError, match="not increasing"):
        model.fit_cubic(0.9, 1.2, 0.1)


# LO switching, load, trim and input

def test_square_lo_fundamental():
    assert model.lo_fundamental(1e-4, 0.25, 1e-3) == pytest.approx(4 / math.pi, rel=1e-3)


@pytest.mark.parametrize("width", [0.03, 0.15])
def test_width_known_answer(width):
    ratio = model.lo_fundamental(width, 0.1, EDGE) / model.lo_fundamental(width, 0.25, EDGE)
    assert model.fit_width(ratio, 0.25, 0.1, EDGE) == pytest.approx(width, rel=1e-4)


def test_width_outside_range_fails():
    with pytest.raises(model.FitError, match="outside"):
        model.fit_width(1.02, 0.25, 0.1, EDGE)


def test_held_gm_known_answer():
    assert model.fit_held_gm(70e-6, 10e-3) == pytest.approx(7e-3, rel=1e-12)
    assert model.fit_held_gm(140e-6, 10e-3) == pytest.approx(14e-3, rel=1e-12)
    with pytest.raises(model.FitError, match="not positive"):
        model.fit_held_gm(0.0, 10e-3)


def test_square_switch_gain_is_two_over_pi_gm_rl():
    parameters = {"gm": 7e-3, "rl": 600.0, "cif": 0.0, "vw": 1e-4}
    gain = model.small_signal_gain(parameters, 1.0, 0.25, 1e-3)
    assert gain == pytest.approx(2 / math.pi * 7e-3 * 600.0, rel=2e-3)
    slow = model.small_signal_gain({**parameters, "cif": 1e-12}, 300e6, 0.25, 1e-3)
    assert slow == pytest.approx(gain * model.if_response(300e6, 600.0, 1e-12 + model.LOAD_F), rel=1e-9)


@pytest.mark.parametrize("readings", [
    {0: -55.7e-3, 31: -0.1e-3, 32: 1.7e-3, 63: 57.5e-3},
    {63: 57.5e-3, 32: 1.7e-3, 31: -0.1e-3, 0: -55.7e-3},
])
def test_trim_known_answer(readings):
    vos, iurl = model.fit_trim(readings)
    assert iurl == pytest.approx((57.5e-3 + 55.7e-3) / 126, rel=1e-2)
    assert vos == pytest.approx(0.8e-3, abs=0.05e-3)


def test_trim_with_negative_scale():
    vos, iurl = model.fit_trim({0: 63e-3, 63: -63e-3})
    assert iurl == pytest.approx(-1e-3) and vos == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("readings", [{32: 1e-3}, {0: float("nan"), 63: 1e-3}])
def test_trim_garbled_fails(readings):
    with pytest.raises(model.FitError):
        model.fit_trim(readings)


def test_tail_adds_the_dac_current():
    assert model.fit_tail(0.9e-3, 600.0, 0.9e-3) == pytest.approx(0.9e-3 + 63 * 0.9e-3 / 600)
    assert model.fit_tail(0.9e-3, 600.0, -0.9e-3) == pytest.approx(0.9e-3 + 63 * 0.9e-3 / 600)
    with pytest.raises(model.FitError):
        model.fit_tail(-1e-4, 600.0, 0.9e-3)


def test_input_resistance_known_answer():
    reactance = 2 / (2 * math.pi * 2.45e9 * model.COUPLING_F)
    ratio = 80.0 / math.hypot(180.0, reactance)
    assert model.fit_input(ratio, 2.45e9) == pytest.approx(80.0, rel=1e-6)
    with pytest.raises(model.FitError):
        model.fit_input(1.1, 2.45e9)


def test_card_lists_every_parameter():
    parameters = {key: 1.0 for key in ["gm", "itail", "b", "rin", "vw", "rl", "cif", "vos", "iurl", "iq"]}
    assert model.model_card("fit", parameters).startswith(".model fit huamix gm=1.0 itail=1.0")
    del parameters["iurl"]
    with pytest.raises(model.FitError, match="iurl"):
        model.model_card("fit", parameters)


def test_switching_is_a_limited_square_law_pair():
    values = model.switching([-0.5, -0.2, 0.0, 0.1, 0.2, 0.5], 0.2)
    assert values == pytest.approx([-1.0, -1.0, 0.0, 0.5 * math.sqrt(1.75), 1.0, 1.0], rel=1e-12)
    assert model.switching(0.001, 0.2) == pytest.approx(math.sqrt(2) * 0.005, rel=1e-4)
