"""Cycle predictor tests"""

import math

import numpy as np
import pytest

from model.cycles import CycleError, Filter, correction, predict

PERIOD = 10e-9
RATIO = 31.25
PLAN_FIT = dict(icp_a=200e-6, cp_mismatch=0.0, t_reset_s=200e-12, r_ohm=13e3, c1_f=37e-12, c2_f=2.9e-12,
                f_ref=100e6, ratio=RATIO)


def lock_state(error, kvco=100e6, offset=0.0):
    return dict(error_s=error, vtune_v=0.9, vc1_v=0.9, f_osc_hz=RATIO / PERIOD * (1 + offset), kvco_hz_per_v=kvco)


def integrator_by_hand(error, slope, cycles):
    """Errors of a pump into C1 alone, with no reset pulse: the frequency ramps at slope while pumping."""
    lock = RATIO / PERIOD
    frequency = lock + slope * error if error > 0 else lock
    errors = [error]
    for _ in range(cycles - 1):
        if error >= 0:
            free = PERIOD - error
            needed = RATIO
        else:
            needed = RATIO - (frequency * -error - slope * error * error / 2)
            frequency -= slope * -error
            free = PERIOD
        if frequency * free >= needed:
            error = needed / frequency - free
        else:
            rest = needed - frequency * free
            error = (-frequency + math.sqrt(frequency ** 2 + 2 * slope * rest)) / slope
            frequency += slope * error
        errors.append(error)
    return np.array(errors)


def test_pump_into_c1_alone_follows_the_recurrence_by_hand():
    fit = {**PLAN_FIT, "icp_a": 2e-3, "r_ohm": 0.0, "c2_f": 0.0, "t_reset_s": 0.0}
    predicted = predict(fit, lock_state(100e-12), 16)
    slope = 100e6 * 2e-3 / 37e-12
    expected = integrator_by_hand(100e-12, slope, 16)
    print("integrator errors, ps:", np.round(predicted * 1e12, 2))
    assert np.any(predicted < 0), "the case should cross zero to check both pulse directions"
    assert predicted == pytest.approx(expected, abs=1e-16)


def test_error_holds_with_the_pump_off():
    errors = predict({**PLAN_FIT, "icp_a": 0.0}, lock_state(37e-12), 8)
    assert errors == pytest.approx(np.full(8, 37e-12), abs=1e-18)


@pytest.mark.parametrize("offset", [1e-4, -2e-4])
def test_frequency_offset_ramps_the_error(offset):
    errors = predict({**PLAN_FIT, "icp_a": 0.0}, lock_state(0.0, offset=offset), 6)
    step = -PERIOD * offset / (1 + offset)
    assert np.diff(errors) == pytest.approx(np.full(5, step), rel=1e-9)


@pytest.mark.parametrize("gain, expected", [(1.0, 51e-12), (1.3, 63e-12), (0.75, 40e-12)])
def test_plan_loop_corrects_a_100_ps_step_over_ten_cycles(gain, expected):
    errors = predict(PLAN_FIT, lock_state(100e-12, kvco=100e6 * gain), 11)
    assert correction(errors) == pytest.approx(expected, abs=1e-12)


def test_early_and_late_steps_mirror_each_other():
    late = predict(PLAN_FIT, lock_state(100e-12), 11)
    early = predict(PLAN_FIT, lock_state(-100e-12), 11)
    assert early == pytest.approx(-late, abs=0.5e-12)
    assert np.all(np.abs(late[1:]) < 100e-12)


def test_stronger_up_current_pulls_the_divider_early():
    errors = predict({**PLAN_FIT, "cp_mismatch": 0.05}, lock_state(0.0), 6)
    assert np.all(errors[1:] < 0)
    errors = predict({**PLAN_FIT, "cp_mismatch": -0.05}, lock_state(0.0), 6)
    assert np.all(errors[1:] > 0)


def test_filter_step_is_exact():
    loop_filter = Filter(10e3, 40e-12, 4e-12)
    vtune, vc1 = loop_filter.step(1.0, 0.5, 0.0, 20e-9)
    tau = 10e3 * 40e-12 * 4e-12 / 44e-12
    across = 0.5 * math.exp(-20e-9 / tau)
    charge = 40e-12 * 0.5 + 4e-12 * 1.0
    assert vtune - vc1 == pytest.approx(across, rel=1e-12)
    assert 40e-12 * vc1 + 4e-12 * vtune == pytest.approx(charge, rel=1e-12)
    vtune, vc1 = loop_filter.step(0.9, 0.9, 100e-6, 1e-9)
    assert 40e-12 * vc1 + 4e-12 * vtune == pytest.approx(44e-12 * 0.9 + 100e-15, rel=1e-12)


@pytest.mark.parametrize("key", ["icp_a", "r_ohm", "c1_f", "ratio"])
def test_missing_fit_value_fails(key):
    fit = dict(PLAN_FIT)
    del fit[key]
    with pytest.raises(CycleError):
        predict(fit, lock_state(100e-12), 5)


@pytest.mark.parametrize("key, value", [("error_s", "late"), ("vtune_v", float("nan")), ("f_osc_hz", -1.0)])
def test_garbled_state_fails(key, value):
    with pytest.raises(CycleError):
        predict(PLAN_FIT, {**lock_state(100e-12), key: value}, 5)


def test_error_beyond_half_a_period_fails():
    with pytest.raises(CycleError):
        predict(PLAN_FIT, lock_state(6e-9), 5)


@pytest.mark.parametrize("drift", [1e13, -2e13])
def test_frequency_drift_bends_the_error_quadratically(drift):
    state = lock_state(0.0) | {"drift_hz_per_s": drift}
    errors = predict({**PLAN_FIT, "icp_a": 0.0}, state, 10)
    times = PERIOD * np.arange(10)
    expected = -drift * times ** 2 / 2 / (RATIO / PERIOD)
    print("drift errors, ps:", np.round(errors * 1e12, 3))
    assert errors[9] == pytest.approx(-drift * 12.96e-12 / 1e13, rel=1e-3)
    assert errors == pytest.approx(expected, abs=0.02e-12)
