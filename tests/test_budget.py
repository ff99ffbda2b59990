"""Noise budget tests

The known answers come from the worked 100 MHz to 5 GHz to 2.5 GHz chain of
"Clock-chain noise accounting: x N, / N, PLL, buffer - a one-page lookup table"
(an English translation of a Traditional Chinese teaching page), Rules 1 and 4
and Steps 5 to 7.
"""

import math
import os

import numpy as np
import pytest

from model import budget
from model.budget import (SOURCES, BudgetError, current_timing, divided, edge_timing, estimate, highpass,
                          highpass_second_order, jitter, jitter_timing, level, lowpass, lowpass_second_order,
                          oscillator_bias, oscillator_isf, power_sum, ramp_timing, shaped, tail_gate, through_loop,
                          times, timing, vgate_amplifier)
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


def test_bias_terms_are_sources_of_the_budget():
    assert {"tail_gate", "vgate_amplifier"} <= {name for name, _, _ in SOURCES}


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


# Edge, ramp and current noise as timing

NOISE_F = np.logspace(3, 11, 161)
BAND_F = np.logspace(4, math.log10(5e7), 4001)


def test_white_edge_noise_folds_into_the_band():
    # 1 nV/rtHz to 100 GHz is 316 uV rms, which at 1e10 V/s is 31.6 fs, all of it inside 0 to 50 MHz
    noise = edge_timing(BAND_F, NOISE_F, np.full_like(NOISE_F, 1e-9), 1e10, 1e8)
    assert jitter_timing(BAND_F, noise) == pytest.approx(31.6e-15, rel=0.01)


def test_edge_noise_follows_density_and_slope():
    base = jitter_timing(BAND_F, edge_timing(BAND_F, NOISE_F, np.full_like(NOISE_F, 1e-9), 1e10, 1e8))
    double = jitter_timing(BAND_F, edge_timing(BAND_F, NOISE_F, np.full_like(NOISE_F, 2e-9), 1e10, 1e8))
    steep = jitter_timing(BAND_F, edge_timing(BAND_F, NOISE_F, np.full_like(NOISE_F, 1e-9), 2e10, 1e8))
    assert double / base == pytest.approx(2, rel=1e-6)
    assert steep / base == pytest.approx(0.5, rel=1e-6)


def test_low_frequency_edge_noise_moves_edges_as_it_is():
    # Noise confined below 1 MHz passes unfolded, so 1 uV/rtHz at 1e9 V/s is 1e-30 s^2/Hz at 100 kHz
    density = np.where(NOISE_F < 1e6, 1e-6, 1e-15)
    noise = edge_timing(np.array([1e5]), NOISE_F, density, 1e9, 1e8)
    assert noise[0] == pytest.approx(1e-30, rel=0.01)


def test_white_ramp_noise_is_charge_over_current():
    # 1e-11 A/rtHz over 1 ns is sqrt(5e-32) C rms, 224 fs at 1 mA
    noise = ramp_timing(BAND_F, NOISE_F, np.full_like(NOISE_F, 1e-11), 1e-3, 1e-9, 1e8)
    assert jitter_timing(BAND_F, noise) == pytest.approx(223.6e-15, rel=0.02)


def test_ramp_noise_follows_current_and_duration():
    base = jitter_timing(BAND_F, ramp_timing(BAND_F, NOISE_F, np.full_like(NOISE_F, 1e-11), 1e-3, 1e-9, 1e8))
    strong = jitter_timing(BAND_F, ramp_timing(BAND_F, NOISE_F, np.full_like(NOISE_F, 1e-11), 2e-3, 1e-9, 1e8))
    long = jitter_timing(BAND_F, ramp_timing(BAND_F, NOISE_F, np.full_like(NOISE_F, 1e-11), 1e-3, 4e-9, 1e8))
    assert strong / base == pytest.approx(0.5, rel=1e-6)
    assert long / base == pytest.approx(2, rel=0.03)


def test_current_noise_against_the_detector_gain():
    # 1e-11 A/rtHz against 100 uA at 100 MHz is 1e-30 s^2/Hz, 7.07 ps over 50 MHz
    noise = current_timing(BAND_F, NOISE_F, np.full_like(NOISE_F, 1e-11), 100e-6, 1e8)
    assert noise[0] == pytest.approx(1e-30, rel=1e-6)
    assert jitter_timing(BAND_F, noise) == pytest.approx(7.07e-12, rel=0.01)


def test_timing_and_level_of_a_carrier():
    assert timing(-120.0, 1e9) == pytest.approx(2e-12 / (2 * math.pi * 1e9) ** 2, rel=1e-9)
    assert level(timing(-120.0, 1e9), 1e9) == pytest.approx(-120.0, abs=1e-9)
    assert level(timing(-120.0, 1e9), 2e9) == pytest.approx(-120.0 + 6.02, abs=0.01)


def test_oscillator_white_term_known_answer():
    white = 2 * (2 * math.pi * 1e6) ** 2 * 1e-12
    levels = oscillator_isf(np.array([1e6, 1e7]), white, 0.0, NOISE_F, np.full_like(NOISE_F, 1e-9))
    assert levels == pytest.approx([-120.0, -140.0], abs=1e-6)


def test_oscillator_low_frequency_term_follows_the_mean_sensitivity():
    # 1 nA/rtHz through 1e11 rad/C at 10 kHz is 10 log(1e4 / (2 (2 pi 1e4)^2)) dBc/Hz
    low = oscillator_isf(np.array([1e4]), 1e-30, 1e11, NOISE_F, np.full_like(NOISE_F, 1e-9))
    assert low[0] == pytest.approx(-58.97, abs=0.01)
    assert oscillator_isf(np.array([1e4]), 1e-30, -1e11, NOISE_F, np.full_like(NOISE_F, 1e-9)) == pytest.approx(low)


def test_garbled_noise_inputs_fail():
    bad = np.full_like(NOISE_F, 1e-9)
    bad[3] = np.nan
    with pytest.raises(BudgetError):
        edge_timing(BAND_F, NOISE_F, bad, 1e10, 1e8)
    with pytest.raises(BudgetError):
        edge_timing(BAND_F, NOISE_F, -np.abs(bad), 1e10, 1e8)
    with pytest.raises(BudgetError):
        edge_timing(BAND_F, NOISE_F, np.full_like(NOISE_F, 1e-9), 0.0, 1e8)
    with pytest.raises(BudgetError):
        ramp_timing(BAND_F, NOISE_F[::-1], np.full_like(NOISE_F, 1e-11), 1e-3, 1e-9, 1e8)
    with pytest.raises(BudgetError):
        current_timing(BAND_F, NOISE_F[80:], np.full_like(NOISE_F[80:], 1e-11), 100e-6, 1e8)
    with pytest.raises(BudgetError):
        oscillator_isf(BAND_F, 0.0, 0.0, NOISE_F, np.full_like(NOISE_F, 1e-9))


# A whole noise record with flat spectra

def flat(density):
    return [list(NOISE_F), [density] * len(NOISE_F)]


def record():
    values = {"f_osc_hz": 3.125e9, "f_out_hz": 1.5625e9, "f_ref_hz": 1e8, "icp_a": 150e-6, "pump_on_s": 0.25e-9,
              "dtc_ramp_current_a": 8e-4, "dtc_ramp_s": 0.7e-9, "isf_white": 60.0, "isf_dc_rad_per_c": 2e9,
              "tail_hz_per_a": -1.2e10, "tail_current_a": 3.5e-3, "tail_gm_s": 0.03, "vgate_hz_per_v": 2e8}
    for name in ("reference_buffer", "mmd_converter", "divide_by_2", "lane_driver"):
        values[f"{name}_slope_v_per_s"] = 1e10
    spectra = {name: flat(1e-12) for name in ("pump_on", "pump_off", "filter", "tail", "dtc", "tank_low")}
    spectra |= {name: flat(1e-9) for name in ("vgate", "reference_buffer", "mmd_converter", "divide_by_2",
                                               "lane_driver")}
    values["dtc_step_s"] = 3.5e-12
    loop = {"icp": 150e-6, "kvco": 2e8, "r": 7e3, "c1": 89e-12, "c2": 6.5e-12, "ratio": 31.25}
    return {"loop": loop, "values": values, "spectra": spectra, "dtc_codes": [255]}


def test_total_is_the_sum_of_the_sources_in_power():
    _, _, jitters, total = estimate(record())
    assert set(jitters) == {name for name, _, _ in SOURCES}
    assert total == pytest.approx(math.sqrt(sum(value ** 2 for value in jitters.values())), rel=1e-6)


def test_a_source_moved_to_the_other_path_changes_its_jitter(monkeypatch):
    _, _, jitters, _ = estimate(record())
    swapped = [(name, "high" if name == "dtc" else path, about) for name, path, about in SOURCES]
    monkeypatch.setattr(budget, "SOURCES", swapped)
    _, _, moved, _ = estimate(record())
    # White noise mostly lies above the loop's band, which the high-pass keeps
    assert moved["dtc"] > 2 * jitters["dtc"]
    assert moved["pump"] == jitters["pump"]


def test_low_and_high_paths_differ_for_the_same_noise():
    f = np.array([1e4, 1e7])
    noise = np.full(2, 1e-30)
    low, high = shaped(PLAN, f, noise, "low"), shaped(PLAN, f, noise, "high")
    assert low[0] > 100 * high[0] and high[1] > 10 * low[1]
    with pytest.raises(BudgetError):
        shaped(PLAN, f, noise, "sideways")


def test_missing_or_garbled_record_fails():
    for change in (lambda r: r["spectra"].pop("dtc"), lambda r: r["values"].pop("icp_a"),
                   lambda r: r.pop("loop"), lambda r: r["values"].update(pump_on_s=20e-9),
                   lambda r: r["values"].update(tail_gm_s=float("nan")),
                   lambda r: r["spectra"].update(tail=[list(NOISE_F), [-1e-12] * len(NOISE_F)])):
        broken = record()
        change(broken)
        with pytest.raises(BudgetError):
            estimate(broken)


def test_pump_noise_is_charge_over_the_reset_pulse():
    # 1 pA/rtHz white while on for 0.25 ns of 10 ns is S t / (Icp^2 f_ref) = 1.11e-34 s^2/Hz at 150 uA
    quiet = record()
    quiet["spectra"]["pump_off"] = flat(1e-15)
    noise = budget.source_timing(quiet, BAND_F)["pump"]
    assert noise[0] == pytest.approx(1.111e-34, rel=0.03)
    quiet["values"]["pump_on_s"] = 0.5e-9
    assert budget.source_timing(quiet, BAND_F)["pump"][0] == pytest.approx(2 * noise[0], rel=0.03)


# Records that make budget reads

def write_record(path, age):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("{}")
    os.utime(path, (age, age))
    return path


def test_main_run_record_comes_before_newer_model_runs(tmp_path):
    main = write_record(tmp_path / budget.MAIN_RUN / "slow" / "noise_slow.json", 1000)
    write_record(tmp_path / budget.MODEL_RUNS / "slow/spec/model/slow/noise_slow.json", 2000)
    assert budget.run_records(tmp_path, ("slow",)) == {"slow": main}


def test_newest_model_run_record_without_a_main_run(tmp_path):
    write_record(tmp_path / budget.MODEL_RUNS / "a/noise_tt.json", 1000)
    newer = write_record(tmp_path / budget.MODEL_RUNS / "b/noise_tt.json", 2000)
    assert budget.run_records(tmp_path, ("tt",)) == {"tt": newer}
    newest = write_record(tmp_path / budget.MODEL_RUNS / "0/noise_tt.json", 3000)
    assert budget.run_records(tmp_path, ("tt",)) == {"tt": newest}


def test_fault_records_are_never_taken(tmp_path):
    write_record(tmp_path / budget.MODEL_RUNS / "faults/pump_mirror/run/noise_fast.json", 5000)
    kept = write_record(tmp_path / budget.MODEL_RUNS / "fast/noise_fast.json", 1000)
    assert budget.run_records(tmp_path, ("fast",)) == {"fast": kept}
    fault = write_record(tmp_path / "build/signoff/lobbyclock/faults/pump_mirror/run/spec/model/slow/noise_slow.json", 9)
    assert budget.run_records(tmp_path, ("slow",)) == {}
    assert budget.main([str(fault)]) == 1


def test_no_record_fails(tmp_path):
    assert budget.run_records(tmp_path) == {}
    assert budget.main([], root=tmp_path) == 1


# DTC over the codes that the ratio drives

def flicker(corner_hz=1e6, white=1e-11):
    """A current noise density with a 1/f part meeting its white floor at corner_hz."""
    return white * np.sqrt(1 + corner_hz / NOISE_F)


def test_a_constant_code_gives_the_held_ramp_exactly():
    density = flicker()
    for code, ramp in ((255, 0.7e-9), (170, 0.7e-9 - 3.5e-12 * 85)):
        steady, lines = budget.sequence_ramp_timing(BAND_F, NOISE_F, density, 8e-4, [ramp] * 8, 1e8)
        assert np.allclose(steady, ramp_timing(BAND_F, NOISE_F, density, 8e-4, ramp, 1e8), rtol=1e-12, atol=0)
        assert np.allclose(lines, 0.0, rtol=0, atol=1e-40)
    held = record()
    held["dtc_codes"] = [255] * 8
    terms = budget.dtc_terms(held)
    assert terms["dtc_mean"] == pytest.approx(terms["dtc_code255"], rel=1e-9)
    assert terms["dtc_lines"] == pytest.approx(0.0, abs=1e-20)


def test_two_codes_give_their_mean_and_a_line_at_half_the_reference():
    # 1.0 and 0.6 ns alternating: mean 0.8 ns, a line of (0.2 ns)^2 at 50 MHz
    density = flicker()
    steady, lines = budget.sequence_ramp_timing(BAND_F, NOISE_F, density, 8e-4, [1.0e-9, 0.6e-9], 1e8)
    assert np.allclose(steady, ramp_timing(BAND_F, NOISE_F, density, 8e-4, 0.8e-9, 1e8), rtol=1e-12, atol=0)
    near = np.argmin(np.abs(BAND_F - 49e6))
    distance = 50e6 - BAND_F[near]
    white_fold = (0.68e-18 - 0.64e-18) * budget.folded(NOISE_F, density ** 2 * np.sinc(NOISE_F * 0.8e-9) ** 2, 1e8)
    expected = ((0.2e-9) ** 2 * budget.log_interp(distance, NOISE_F, density) ** 2 * np.sinc(distance * 0.8e-9) ** 2
                + white_fold) / 8e-4 ** 2
    assert lines[near] == pytest.approx(expected, rel=1e-9)

    # The line's flicker rises toward 50 MHz and is far below it at low offsets
    line = lines - white_fold / 8e-4 ** 2
    assert line[-2] > 5 * line[np.argmin(np.abs(BAND_F - 10e6))]
    swapped = budget.sequence_ramp_timing(BAND_F, NOISE_F, density, 8e-4, [0.6e-9, 1.0e-9], 1e8)[1]
    assert np.allclose(swapped, lines, rtol=1e-12)


def test_lines_lie_at_the_sequence_period():
    # A period of eight cycles puts its first line at 12.5 MHz, not at 50 MHz
    durations = 0.8e-9 + 0.2e-9 * np.cos(2 * np.pi * np.arange(8) / 8)
    _, lines = budget.sequence_ramp_timing(BAND_F, NOISE_F, flicker(), 8e-4, durations, 1e8)
    assert lines[np.argmin(np.abs(BAND_F - 12.49e6))] > 10 * lines[np.argmin(np.abs(BAND_F - 30e6))]


def test_the_ratio_codes_shorten_the_dtc_term():
    # A sequence below full code gives less than the held ramp, by about its mean duration
    codes = record()
    codes["dtc_codes"] = [254, 140, 231, 117, 208, 163, 185, 94]
    terms = budget.dtc_terms(codes)
    mean = np.mean(0.7e-9 - 3.5e-12 * (255 - np.array(codes["dtc_codes"])))
    assert terms["dtc_mean"] == pytest.approx(terms["dtc_code255"] * mean / 0.7e-9, rel=0.02)
    assert terms["dtc_lines"] < terms["dtc_mean"]


def test_garbled_dtc_codes_fail():
    for codes in ([], [256], [12.5], "255", None):
        bad = record()
        bad["dtc_codes"] = codes
        with pytest.raises(BudgetError):
            estimate(bad)
    short = record()
    short["dtc_codes"] = [0]
    short["values"]["dtc_step_s"] = 3e-12
    with pytest.raises(BudgetError, match="leaves no ramp"):
        estimate(short)
    with pytest.raises(BudgetError):
        budget.sequence_ramp_timing(BAND_F, NOISE_F, flicker(), 8e-4, [0.7e-9, -1e-12], 1e8)
