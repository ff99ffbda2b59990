"""Noise budget tests

The known answers come from the worked 100 MHz to 5 GHz to 2.5 GHz chain of
"Clock-chain noise accounting: x N, / N, PLL, buffer - a one-page lookup table"
(an English translation of a Traditional Chinese teaching page), Rules 1 and 4
and Steps 5 to 7.
"""

import math

import numpy as np
import pytest

from model.budget import (OSCILLATOR_BIAS, SOURCES, BudgetError, divided, highpass, highpass_second_order, jitter,
                          lowpass, lowpass_second_order, oscillator_bias, power_sum, tail_gate, through_loop, times,
                          vgate_amplifier)
from model.equations import Loop

F = np.logspace(4, 8, 20001)
REFERENCE = -160.0
FLOOR = -155.0


def oscillator_at_5ghz(f):
    return -148.0 - 20 * np.log10(f / 1e6)


def test_times_50_is_33_98_db():
    assert times(50) == pytest.approx(33.98, abs=0.005)


def test_divide_by_2_takes_6_02_db():
    assert divided(-126.02, 2) == pytest.approx(-132.04, abs=0.005)


def test_equal_floors_add_3_01_db():
    assert power_sum(-155.0, -155.0) == pytest.approx(-155.0 + 3.01, abs=0.005)


def test_floor_20_db_down_adds_0_04_db():
    assert power_sum(-132.04, -152.04) == pytest.approx(-132.0, abs=0.005)


def test_brick_wall_chain_gives_27_6_fs():
    core = np.where(F <= 1e6, divided(REFERENCE + times(50), 2), divided(oscillator_at_5ghz(F), 2))
    assert jitter(F, power_sum(core, FLOOR), 2.5e9) == pytest.approx(27.6e-15, abs=0.05e-15)


def test_shaped_chain_gives_44_0_fs():
    low = lowpass_second_order(F, 1e6, 0.707)
    high = highpass_second_order(F, 1e6, 0.707)
    output = divided(through_loop(F, REFERENCE, oscillator_at_5ghz(F), 50, low, high), 2)
    assert jitter(F, power_sum(output, FLOOR), 2.5e9) == pytest.approx(44.0e-15, abs=0.05e-15)


def test_shaped_reference_tail_at_10_mhz():
    tail = REFERENCE + times(50) + 10 * math.log10(lowpass_second_order(10e6, 1e6, 0.707))
    assert tail == pytest.approx(-143.0, abs=0.05)


def test_second_order_paths_at_and_far_below_the_natural_frequency():
    assert highpass_second_order(1e4, 1e6, 0.707) / 1e-8 == pytest.approx(1, rel=1e-3)
    assert highpass_second_order(1e6, 1e6, 0.707) == pytest.approx(1 / 1.414 ** 2, rel=1e-3)
    assert lowpass_second_order(1e6, 1e6, 0.707) == pytest.approx(1 + 1 / 1.414 ** 2, rel=1e-3)
    assert lowpass_second_order(1e4, 1e6, 0.707) == pytest.approx(1, abs=1e-3)


def test_jitter_is_unchanged_across_divide_by_2():
    at_5ghz = np.where(F <= 1e6, -126.02, oscillator_at_5ghz(F))
    first = jitter(F, at_5ghz, 5e9)
    second = jitter(F, divided(at_5ghz, 2), 2.5e9)
    assert first == pytest.approx(22.5e-15, abs=0.05e-15)
    assert second == pytest.approx(first, rel=1e-3)


def test_white_floor_gives_16_0_fs():
    assert jitter(F, np.full_like(F, FLOOR), 2.5e9) == pytest.approx(16.0e-15, abs=0.05e-15)


# The plan's loop: crossover 1.228 MHz, phase margin 57.61 deg with the detector delay
PLAN = Loop(icp=200e-6, kvco=100e6, r=13e3, c1=37e-12, c2=2.9e-12, ratio=31.25)


def test_reference_far_below_crossover_gains_n_squared():
    shaped = through_loop(1e4, REFERENCE, -300.0, 31.25, lowpass(PLAN, 1e4), highpass(PLAN, 1e4))
    assert shaped == pytest.approx(REFERENCE + 20 * math.log10(31.25), abs=0.1)


def test_highpass_far_below_crossover_rises_40_db_a_decade():
    # Below the zero G = Icp Kvco / (N (C1 + C2) (2 pi f)^2), so |1 / (1 + G)|^2 is 1 / |G|^2
    for f in (1e3, 1e4):
        hand = ((2 * math.pi * f) ** 2 * 31.25 * 39.9e-12 / (200e-6 * 100e6)) ** 2
        assert highpass(PLAN, f) / hand == pytest.approx(1, rel=1e-3)
    rise = 10 * math.log10(highpass(PLAN, 1e4) / highpass(PLAN, 1e3))
    assert rise == pytest.approx(40.0, abs=0.1)


def test_both_paths_at_crossover_are_one_over_4_sin_squared_half_margin():
    # |G| = 1 there, so |1 + G|^2 = 2 - 2 cos(margin) = 4 sin^2(margin / 2), which is 1.0767 (+0.32 dB)
    crossover, margin = PLAN.crossover_hz(), PLAN.phase_margin_deg()
    assert crossover == pytest.approx(1.2279e6, rel=1e-3)
    assert margin == pytest.approx(57.61, abs=0.01)
    hand = 1 / (4 * math.sin(math.radians(margin / 2)) ** 2)
    assert hand == pytest.approx(1.0767, abs=1e-4)
    assert highpass(PLAN, crossover) == pytest.approx(hand, rel=1e-6)
    assert lowpass(PLAN, crossover) == pytest.approx(hand, rel=1e-6)


def test_lowpass_far_above_crossover_follows_open_loop_gain():
    # Above the pole |G| falls 60 dB a decade, and |G / (1 + G)|^2 approaches |G|^2
    for f in (3e7, 5e7):
        s = 2j * math.pi * f
        impedance = (1 + s * 13e3 * 37e-12) / (s * 39.9e-12 * (1 + s * 13e3 * 37e-12 * 2.9e-12 / 39.9e-12))
        gain = abs(200e-6 * impedance * 100e6 / (s * 31.25))
        assert lowpass(PLAN, f) / gain ** 2 == pytest.approx(1, rel=0.02)
    assert lowpass(PLAN, 1e4) == pytest.approx(1, abs=0.01)


def test_lowpass_and_highpass_are_not_equal_away_from_crossover():
    assert highpass(PLAN, 1e5) < 1e-3 < lowpass(PLAN, 1e5)
    assert lowpass(PLAN, 1e7) < 0.1 < highpass(PLAN, 1e7)


# Oscillator bias terms

def test_tail_gate_noise_known_answer():
    # 10 nV/rtHz at 1 MHz per % and 2 % per mV is 20 Hz/rtHz, 20 log(20 / 1e6) - 3.01 at 1 MHz
    level = tail_gate(np.array([1e5, 1e6]), 10e-9, 1.0, 2.0)
    assert level == pytest.approx([-76.99, -96.99], abs=0.01)


def test_vgate_amplifier_known_answer():
    assert vgate_amplifier(1e6, 20e-9, 0.55) == pytest.approx(-102.18, abs=0.01)


def test_sensitivity_sign_does_not_matter():
    assert vgate_amplifier(1e6, 20e-9, -0.55) == pytest.approx(vgate_amplifier(1e6, 20e-9, 0.55))


def test_bias_terms_pending_while_absent():
    levels, pending = oscillator_bias(F, {})
    assert levels == {} and pending == ["tail_gate", "vgate_amplifier"]
    levels, pending = oscillator_bias(F, {"tail_gate_noise_v": 10e-9, "tail_mhz_per_pct": 1.0})
    assert levels == {} and pending == ["tail_gate", "vgate_amplifier"]
    levels, pending = oscillator_bias(1e6, {"vgate_noise_v": 20e-9, "vgate_mhz_per_mv": 0.55})
    assert pending == ["tail_gate"]
    assert levels["vgate_amplifier"] == pytest.approx(-102.18, abs=0.01)


def test_bias_terms_are_pending_in_the_budget_until_measured():
    assert all(value is None for value in OSCILLATOR_BIAS.values())
    assert {"tail_gate", "vgate_amplifier"} <= {name for name, _ in SOURCES}


def test_garbled_bias_inputs_fail():
    with pytest.raises(BudgetError):
        oscillator_bias(F, {"tail_noise": 1e-9})
    with pytest.raises(BudgetError):
        tail_gate(1e6, -10e-9, 1.0, 2.0)
    with pytest.raises(BudgetError):
        tail_gate(1e6, float("nan"), 1.0, 2.0)
    with pytest.raises(BudgetError):
        vgate_amplifier(1e6, 20e-9, 0.0)
    with pytest.raises(BudgetError):
        vgate_amplifier(0.0, 20e-9, 0.55)


def test_band_outside_the_spectrum_fails():
    with pytest.raises(BudgetError):
        jitter(F, np.full_like(F, FLOOR), 2.5e9, band=(1e3, 1e8))


def test_garbled_spectrum_fails():
    level = np.full_like(F, FLOOR)
    level[10] = np.nan
    with pytest.raises(BudgetError):
        jitter(F, level, 2.5e9)
    with pytest.raises(BudgetError):
        jitter(F[::-1], np.full_like(F, FLOOR), 2.5e9)
