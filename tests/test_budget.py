"""Noise budget tests

The known answers come from the worked 100 MHz to 5 GHz to 2.5 GHz chain of
"Clock-chain noise accounting: x N, / N, PLL, buffer - a one-page lookup table"
(an English translation of a Traditional Chinese teaching page), Rules 1 and 4
and Steps 5 to 7.
"""

import math

import numpy as np
import pytest

from model.budget import (BudgetError, divided, highpass, highpass_second_order, jitter, lowpass,
                          lowpass_second_order, power_sum, through_loop, times)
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


def test_jitter_is_unchanged_across_divide_by_2():
    at_5ghz = np.where(F <= 1e6, -126.02, oscillator_at_5ghz(F))
    first = jitter(F, at_5ghz, 5e9)
    second = jitter(F, divided(at_5ghz, 2), 2.5e9)
    assert first == pytest.approx(22.5e-15, abs=0.05e-15)
    assert second == pytest.approx(first, rel=1e-3)


def test_white_floor_gives_16_0_fs():
    assert jitter(F, np.full_like(F, FLOOR), 2.5e9) == pytest.approx(16.0e-15, abs=0.05e-15)


def test_loop_low_and_high_pass_sum_to_one_without_delay():
    loop = Loop(icp=200e-6, kvco=100e6, r=13e3, c1=37e-12, c2=2.9e-12, ratio=31.25, delay=0)
    f = np.logspace(4, 8, 50)
    total = np.abs(loop.closed_loop(f) + 1 / (1 + loop.open_loop(f)))
    assert total == pytest.approx(np.ones_like(f), rel=1e-12)
    assert lowpass(loop, 1e4) == pytest.approx(1, rel=1e-3)
    assert highpass(loop, 1e4) < 1e-3
    assert lowpass(loop, 1e8) < 1e-3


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
