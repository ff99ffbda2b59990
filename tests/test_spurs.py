"""Spur estimate tests"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import spur  # noqa: E402
from model import spurs  # noqa: E402
from model.bench import BenchError  # noqa: E402
from model.equations import Loop  # noqa: E402
from model.spurs import SpurError  # noqa: E402

F_REF = 100e6


def ripple(amplitude, phase=0.0, periods=12, drift=True, seed=1):
    """vtune with a tone at the reference on a level, a slow settling and uneven time steps."""
    generator = np.random.default_rng(seed)
    steps = generator.uniform(5e-12, 100e-12, int(periods / F_REF / 50e-12) + 200)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time <= periods / F_REF + 3e-9]
    level = 0.85 + (1e-3 * np.exp(-time / 200e-9) + 1e4 * time if drift else 0.0)
    return time, level + amplitude * np.sin(2 * math.pi * F_REF * time + phase)


class Flat:
    """A closed loop that passes every offset unchanged."""

    @staticmethod
    def closed_loop(f):
        return np.ones_like(np.asarray(f, float))


# Ripple at the reference

def test_pure_tone_gives_its_amplitude_and_known_dbc():
    time, volts = ripple(100e-6)
    amplitude = spurs.tone_amplitude(time, volts, F_REF, 10)
    spur_dbc = spurs.fm_spur_dbc(200e6, amplitude, F_REF)
    print(f"100 uV at 200 MHz/V reads {amplitude * 1e6:.3f} uV, {spur_dbc:.3f} dBc")
    assert amplitude == pytest.approx(100e-6, rel=0.005)
    assert spur_dbc == pytest.approx(-80.0, abs=0.1)


def test_known_answer_at_the_plan_gain():
    assert spurs.fm_spur_dbc(100e6, 1e-3, F_REF) == pytest.approx(-66.02, abs=0.01)
    assert spurs.divided_dbc(-66.02, 2) == pytest.approx(-72.04, abs=0.01)


def test_tone_phase_does_not_matter():
    first = spurs.tone_amplitude(*ripple(50e-6, phase=0.0), F_REF, 10)
    second = spurs.tone_amplitude(*ripple(50e-6, phase=1.3), F_REF, 10)
    assert first == pytest.approx(second, rel=0.005)


@pytest.mark.parametrize("low, high", [(40e-6, 80e-6), (80e-6, 40e-6)])
def test_twice_the_amplitude_is_six_db_more(low, high):
    first = spurs.fm_spur_dbc(150e6, spurs.tone_amplitude(*ripple(low), F_REF, 10), F_REF)
    second = spurs.fm_spur_dbc(150e6, spurs.tone_amplitude(*ripple(high), F_REF, 10), F_REF)
    assert second - first == pytest.approx(20 * math.log10(high / low), abs=0.05)


def test_harmonic_is_not_read_as_the_reference():
    time, volts = ripple(0.0)
    volts = volts + 200e-6 * np.sin(4 * math.pi * F_REF * time)
    assert spurs.tone_amplitude(time, volts, F_REF, 10) < 1e-6


def test_drift_alone_gives_no_tone():
    time, volts = ripple(0.0)
    assert spurs.tone_amplitude(time, volts, F_REF, 10) < 0.5e-6


def test_divide_by_two_takes_six_db():
    assert spurs.divided_dbc(-80.0, 2) == pytest.approx(-86.02, abs=0.01)
    assert spurs.divided_dbc(-80.0, 1) == pytest.approx(-80.0)


def test_short_waveform_fails():
    time, volts = ripple(50e-6, periods=4)
    with pytest.raises(SpurError, match="shorter"):
        spurs.tone_amplitude(time, volts, F_REF, 10)


def test_value_that_is_not_finite_fails():
    time, volts = ripple(50e-6)
    volts[100] = np.nan
    with pytest.raises(SpurError, match="not finite"):
        spurs.tone_amplitude(time, volts, F_REF, 10)


def test_time_that_does_not_rise_fails():
    time, volts = ripple(50e-6)
    time[50] = time[49]
    with pytest.raises(SpurError, match="does not rise"):
        spurs.tone_amplitude(time, volts, F_REF, 10)


@pytest.mark.parametrize("kvco, amplitude", [(0.0, 1e-4), (1e8, 0.0), (-1e8, 1e-4), (1e8, float("nan")), ("x", 1e-4)])
def test_garbled_gain_or_amplitude_fails(kvco, amplitude):
    with pytest.raises(SpurError):
        spurs.fm_spur_dbc(kvco, amplitude, F_REF)


# Fractional spur

def test_fraction_words_and_periods():
    assert spurs.fraction_word(31.25) == 40960
    assert len(spurs.residues(40960)) == 8
    assert spurs.fraction_word(30.01) == 328
    assert len(spurs.residues(328)) == 8192
    assert spurs.fraction_word(31.0) == 32768


def test_integer_ratio_has_no_fractional_period():
    with pytest.raises(SpurError, match="no fractional period"):
        spurs.residues(spurs.fraction_word(30.0))


def test_codes_follow_the_logic_rounding():
    assert spurs.dtc_codes([0, 32768], 46811).tolist() == [254, 163]
    assert spurs.dtc_codes([65535], 70000).tolist() == [0]


def test_pm_known_answer():
    assert spurs.pm_spur_dbc(3.125e9, 1e-12) == pytest.approx(-40.16, abs=0.01)


def test_tones_of_a_known_sequence():
    cycles = np.arange(8)
    indices, amplitudes = spurs.tones(2e-12 * np.cos(2 * math.pi * cycles / 8) + 0.5e-12 * np.cos(math.pi * cycles))
    assert amplitudes[indices == 1][0] == pytest.approx(2e-12)
    assert amplitudes[indices == 4][0] == pytest.approx(0.5e-12)
    assert amplitudes[indices == 2][0] == pytest.approx(0.0, abs=1e-18)


def test_alternate_residues_give_a_known_residual():
    delays = 4e-12 * np.arange(256)
    errors = spurs.residual_errors([0, 32768], 256 * 320, delays, 1.28e-9)
    assert errors == pytest.approx([0.0, 0.0], abs=1e-18)
    errors = spurs.residual_errors([0, 32768], 256 * 316, delays, 1.28e-9)
    assert errors == pytest.approx([4e-12, -4e-12])


def test_bows_of_both_signs_keep_the_fitted_slope_and_inl():
    for delays in spurs.dtc_curves(3.5e-12, 2.6e-12):
        codes = np.array([0, 128, 255])
        slope, intercept = np.polyfit(codes, delays[codes], 1)
        assert slope == pytest.approx(3.5e-12, rel=1e-9)
        assert np.max(np.abs(delays[codes] - slope * codes - intercept)) == pytest.approx(2.6e-12)


@pytest.mark.parametrize("low, high", [(1.0, 2.0), (2.0, 1.0)])
def test_twice_the_bow_is_six_db_more(low, high):
    # A 10 ps step and the exact gain put every residue of 31.25 on a whole code
    sequence = spurs.residues(spurs.fraction_word(31.25))
    codes = np.arange(256)
    bow = 1e-12 * codes * (codes - 255) / 16256
    spurs_dbc = []
    for scale in (low, high):
        errors = spurs.residual_errors(sequence, 64 * 256, 10e-12 * codes + scale * bow, 640e-12)
        _, amplitudes = spurs.tones(errors)
        spurs_dbc.append(spurs.pm_spur_dbc(3.125e9, amplitudes.max()))
    assert spurs_dbc[1] - spurs_dbc[0] == pytest.approx(20 * math.log10(high / low), abs=1e-6)


def test_loop_filters_the_tones():
    loop = Loop(icp=200e-6, kvco=100e6, r=13e3, c1=37e-12, c2=2.9e-12, ratio=31.25)
    passed, offset, _ = spurs.fractional_spur(loop, 31.25, 3.5e-12, 2.6e-12)
    flat, _, _ = spurs.fractional_spur(Flat(), 31.25, 3.5e-12, 2.6e-12)
    assert offset == pytest.approx(12.5e6)
    assert passed < flat - 10


@pytest.mark.parametrize("step, inl", [(0.0, 1e-12), (3.5e-12, -1e-12), (3.5e-12, float("nan")), (None, 1e-12)])
def test_garbled_dtc_fit_fails(step, inl):
    with pytest.raises(SpurError):
        spurs.fractional_spur(Flat(), 31.25, step, inl)


# Spur bench's own readings

def test_cancel_code_takes_out_the_charge_either_way():
    assert spur.cancel_code(16e-9, 1.6e-15) == 22
    assert spur.cancel_code(16e-9, -1.6e-15) == 42


def test_cancel_code_beyond_the_trim_fails():
    with pytest.raises(BenchError, match="beyond the trim"):
        spur.cancel_code(16e-9, 6e-15)


def test_two_point_lock_known_answer():
    lock = spur.two_point_lock(4, [(0.8, 2.99e9, 1.0e-12), (0.9, 3.01e9, 1.13e-12)])
    assert lock["kvco_hz_per_v"] == pytest.approx(200e6)
    assert lock["vtune_v"] == pytest.approx(0.85)
    assert lock["vtune_cap_f"] == pytest.approx(1.3e-12)


def test_two_point_lock_falling_slope_fails():
    with pytest.raises(BenchError, match="no positive slope"):
        spur.two_point_lock(4, [(0.8, 3.01e9, 1.0e-12), (0.9, 2.99e9, 1.13e-12)])


def test_cycle_charges_reads_each_pulse():
    time = np.arange(0, 50e-9, 5e-12)
    current = np.zeros_like(time)
    ref_edges = 1e-9 + 10e-9 * np.arange(5)
    div_edges = ref_edges + np.array([5e-12, 10e-12, -5e-12, 0.0, 20e-12])
    for edge, charge in zip(ref_edges, [1e-15, 2e-15, -1e-15, 0.5e-15, 3e-15]):
        current[(time >= edge) & (time < edge + 200e-12)] = charge / 200e-12
    errors, charges = spur.cycle_charges(time, current, ref_edges, div_edges)
    assert errors[:4] == pytest.approx([5e-12, 10e-12, -5e-12, 0.0])
    assert charges[:4] == pytest.approx([1e-15, 2e-15, -1e-15, 0.5e-15], rel=0.03)


def test_read_values_finds_every_line():
    assert spur.read_values("balance_step_a = 1.6e-08\nx = 2\nbalance_step_a = 2e-08\n", "balance_step_a") == [1.6e-08, 2e-08]


@pytest.mark.parametrize("text", ["nothing here\n", "balance_step_a = nan-ish\n"])
def test_read_values_missing_or_garbled_fails(text):
    with pytest.raises(BenchError):
        spur.read_values(text, "balance_step_a")
