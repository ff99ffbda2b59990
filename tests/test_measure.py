"""Waveform measurement tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402


def square(edges_rise, edges_fall, stop, step=1e-12, vdd=1.8, slope=20e-12):
    """A clock with linear edges of the given 0-to-vdd duration, centred on the given times."""
    time = np.arange(0, stop, step)
    value = np.zeros_like(time)
    for rise, fall in zip(edges_rise, edges_fall):
        up = np.clip((time - rise) / slope + 0.5, 0, 1)
        down = np.clip((time - fall) / slope + 0.5, 0, 1)
        value += vdd * (up - down)
    return time, value


# crossings

def test_crossings_finds_rising_edges_at_half_swing():
    time, value = square([1e-9, 3e-9], [2e-9, 4e-9], 5e-9)
    found = measure.crossings(time, value, 0.9, "rise")
    assert found == pytest.approx([1e-9, 3e-9], abs=0.1e-12)


def test_crossings_tells_falling_from_rising():
    time, value = square([1e-9, 3e-9], [2.2e-9, 4.2e-9], 5e-9)
    found = measure.crossings(time, value, 0.9, "fall")
    assert found == pytest.approx([2.2e-9, 4.2e-9], abs=0.1e-12)


def test_crossings_interpolates_between_points():
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([0.0, 0.0, 1.0])
    assert measure.crossings(time, value, 0.25)[0] == pytest.approx(1.25)


def test_hysteresis_counts_ringing_once():
    time = np.arange(8.0)
    value = np.array([0, 1, 0.45, 1, 1, 0, 0, 1])
    assert len(measure.crossings(time, value, 0.5)) == 3
    assert len(measure.crossings(time, value, 0.5, hysteresis=0.1)) == 2


def test_crossings_refuses_bad_input():
    with pytest.raises(MeasureError):
        measure.crossings([0, 1], [0, 1], 0.5, "both")
    with pytest.raises(MeasureError):
        measure.crossings([0, 2, 1], [0, 1, 0], 0.5)
    with pytest.raises(MeasureError):
        measure.crossings([0, 1, 2], [0, np.nan, 1], 0.5)
    with pytest.raises(MeasureError):
        measure.crossings([0, 1, 2], [0, 1], 0.5)


# frequency

def test_frequency_of_a_sine():
    time = np.arange(0, 20e-9, 1e-12)
    value = np.sin(2 * np.pi * 3.125e9 * time + 0.3)
    edges = measure.crossings(time, value, 0.0)
    assert measure.frequency(edges) == pytest.approx(3.125e9, rel=1e-5)


def test_frequency_window_and_too_few_edges():
    edges = np.arange(10) * 1e-9
    assert measure.frequency(edges, start=2e-9, stop=6e-9) == pytest.approx(1e9)
    with pytest.raises(MeasureError):
        measure.frequency(edges, start=8.5e-9)


# phase error

def test_late_divider_gives_positive_error():
    ref = np.arange(5) * 10e-9
    div = ref + 30e-12
    assert measure.phase_errors(div, ref, 10e-9) == pytest.approx([30e-12] * 5, abs=1e-18)


def test_early_divider_gives_negative_error():
    ref = np.arange(5) * 10e-9 + 1e-9
    div = ref - 45e-12
    assert measure.phase_errors(div, ref, 10e-9) == pytest.approx([-45e-12] * 5, abs=1e-18)


def test_a_slipped_cycle_is_an_error():
    ref = np.arange(4) * 10e-9
    div = np.array([0.0, 10e-9, 40e-9])
    with pytest.raises(MeasureError):
        measure.phase_errors(div, ref, 10e-9)
    with pytest.raises(MeasureError):
        measure.phase_errors([], ref, 10e-9)


def test_worst_error_in_both_orders():
    assert measure.worst_error([5.0, -80.0, 20.0, 60.0], 3) == -80.0
    assert measure.worst_error([5.0, 60.0, 20.0, -80.0], 3) == -80.0
    assert measure.worst_error([-80.0, 60.0, 20.0, 5.0], 3) == 60.0
    assert measure.worst_error([5.0, 20.0, 60.0, -80.0][::-1], 4) == -80.0


def test_worst_error_needs_enough_cycles():
    with pytest.raises(MeasureError):
        measure.worst_error([1.0, 2.0], 3)


# power

def test_mean_power_of_a_known_load():
    time = np.linspace(0, 1e-6, 1001)
    volts = np.full_like(time, 1.8)
    amps = np.where(time < 0.5e-6, 10e-3, 30e-3)
    assert measure.mean_power(time, volts, amps, 0, 1e-6) == pytest.approx(36e-3, rel=2e-3)
    assert measure.mean_power(time, volts, amps, 0.6e-6, 0.8e-6) == pytest.approx(54e-3, rel=1e-9)


def test_mean_power_on_uneven_steps():
    time = np.array([0.0, 0.1, 0.2, 1.0])
    volts = np.ones(4)
    amps = np.array([0.0, 1.0, 1.0, 1.0])
    assert measure.mean_power(time, volts, amps, 0.1, 1.0) == pytest.approx(1.0)
    assert measure.mean_power(time, volts, amps, 0.0, 0.2) == pytest.approx(0.75)


def test_mean_power_refuses_a_window_outside_the_run():
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError):
        measure.mean_power(time, time, time, 0.5, 2.0)


# files and logs

def test_read_wrdata(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(div) i(vdd)\n 0 0 1e-3\n 1e-9 1.8 2e-3\n 2e-9 0 3e-3\n")
    columns = measure.read_wrdata(path, ["v(div)", "i(vdd)"])
    assert columns["v(div)"] == pytest.approx([0, 1.8, 0])
    assert columns["time"][-1] == pytest.approx(2e-9)


def test_read_wrdata_refuses_garbled_files(tmp_path):
    missing = tmp_path / "missing.txt"
    missing.write_text(" time v(div)\n 0 0\n 1e-9 1.8\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(missing, ["v(ref)"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" time v(div)\n 0 0\n 1e-9 x\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(garbled)
    headless = tmp_path / "headless.txt"
    headless.write_text(" 0 0\n 1e-9 1.8\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(headless)
    with pytest.raises(FileNotFoundError):
        measure.read_wrdata(tmp_path / "absent.txt")


def test_read_figure():
    text = "vco_f = 3.125e9\nbad = failed\ntwice = 1\ntwice = 2\n"
    assert measure.read_figure(text, "vco_f") == 3.125e9
    for name in ("bad", "twice", "absent"):
        with pytest.raises(MeasureError):
            measure.read_figure(text, name)


# levels_at

def test_levels_at_spells_the_modulus_with_r0_least_significant():
    time = np.array([0.0, 1.0, 2.0])
    high, low = np.full(3, 1.8), np.zeros(3)
    fifteen = {"r0": high, "r1": high, "r2": high, "r3": high, "r4": low}
    sixteen = {"r0": low, "r1": low, "r2": low, "r3": low, "r4": high}
    assert list(measure.levels_at(time, fifteen, [0.5, 1.5], 0.9)) == [15, 15]
    assert list(measure.levels_at(time, sixteen, [0.5], 0.9)) == [16]


def test_levels_at_follows_a_change():
    time = np.array([0.0, 1.0, 1.01, 2.0])
    bit = np.array([0.0, 0.0, 1.8, 1.8])
    assert list(measure.levels_at(time, {"r0": bit}, [0.5, 1.5], 0.9)) == [0, 1]


def test_levels_at_refuses_missing_bit_zero_and_outside_instants():
    time = np.array([0.0, 1.0])
    with pytest.raises(MeasureError):
        measure.levels_at(time, {"r1": np.zeros(2)}, [0.5], 0.9)
    with pytest.raises(MeasureError):
        measure.levels_at(time, {"r0": np.zeros(2)}, [1.5], 0.9)
    with pytest.raises(MeasureError):
        measure.levels_at(time, {}, [0.5], 0.9)


# edges_between

def test_edges_between_counts_each_period():
    edges = np.arange(1, 32) * 1.0
    assert list(measure.edges_between(edges, [0.5, 15.5, 31.5])) == [15, 16]


def test_edges_between_refuses_falling_bounds():
    with pytest.raises(MeasureError):
        measure.edges_between([1.0], [2.0, 1.0])
    with pytest.raises(MeasureError):
        measure.edges_between([1.0], [2.0])


# filter_charge

def test_filter_charge_weights_each_capacitor():
    time = np.array([0.0, 1.0, 2.0])
    vtune = np.array([1.0, 1.1, 1.1])
    zero = np.array([1.0, 1.0, 1.02])
    charge = measure.filter_charge(time, vtune, zero, 37e-12, 2.9e-12, [0.0, 1.0, 2.0])
    assert charge == pytest.approx([2.9e-12 * 0.1, 37e-12 * 0.02], rel=1e-9)


def test_filter_charge_is_negative_when_both_fall():
    time = np.array([0.0, 1.0])
    charge = measure.filter_charge(time, np.array([1.0, 0.9]), np.array([1.0, 0.99]), 37e-12, 2.9e-12, [0.0, 1.0])
    assert charge[0] == pytest.approx(-(0.29e-12 + 0.37e-12), abs=1e-18)


def test_filter_charge_refuses_bounds_outside_and_bad_capacitance():
    time = np.array([0.0, 1.0])
    level = np.ones(2)
    with pytest.raises(MeasureError):
        measure.filter_charge(time, level, level, 37e-12, 2.9e-12, [0.0, 2.0])
    with pytest.raises(MeasureError):
        measure.filter_charge(time, level, level, 0.0, 2.9e-12, [0.0, 1.0])


def test_filter_charge_averages_out_the_ripple():
    # A 3.13 GHz ripple of 20 mV on vtune over a 1 mV rise per 10 ns; sampled at the
    # bounds the ripple hides the rise, and a 2 ns mean (six ripple periods) finds it.
    time = np.linspace(0.0, 30e-9, 300001)
    vtune = 0.9 + 1e-3 * np.floor(time / 10e-9) + 0.02 * np.sin(2 * np.pi * 3.13e9 * time + 1.0)
    zero = np.full_like(time, 0.9)
    bounds = [9e-9, 19e-9, 29e-9]
    sampled = measure.filter_charge(time, vtune, zero, 80e-12, 6e-12, bounds)
    averaged = measure.filter_charge(time, vtune, zero, 80e-12, 6e-12, bounds, average=2e-9)
    assert averaged == pytest.approx([6e-15, 6e-15], rel=0.05)
    assert np.max(np.abs(sampled - 6e-15)) > 10e-15


def test_filter_charge_window_must_fit_in_the_run():
    time = np.array([0.0, 1.0, 2.0])
    level = np.ones(3)
    with pytest.raises(MeasureError):
        measure.filter_charge(time, level, level, 37e-12, 2.9e-12, [0.5, 2.0], average=1.0)
    with pytest.raises(MeasureError):
        measure.filter_charge(time, level, level, 37e-12, 2.9e-12, [1.0, 2.0], average=-1.0)


def test_window_means_of_a_ramp():
    time = np.linspace(0.0, 4.0, 401)
    assert measure.window_means(time, time, np.array([2.0, 4.0]), 2.0) == pytest.approx([1.0, 3.0])


# correction_sign

def test_correction_sign_late_divider_needs_charge_in():
    assert measure.correction_sign([100e-12, -80e-12], [1e-15, -1e-15], 5e-12) == 1
    assert measure.correction_sign([100e-12, -80e-12], [-1e-15, 1e-15], 5e-12) == -1


def test_correction_sign_one_wrong_cycle_in_either_place_fails():
    assert measure.correction_sign([100e-12, 90e-12], [1e-15, -1e-15], 5e-12) == -1
    assert measure.correction_sign([100e-12, 90e-12], [-1e-15, 1e-15], 5e-12) == -1


def test_correction_sign_skips_small_errors_but_needs_one():
    assert measure.correction_sign([100e-12, 1e-12], [1e-15, -1e-15], 5e-12) == 1
    with pytest.raises(MeasureError):
        measure.correction_sign([1e-12], [1e-15], 5e-12)
    with pytest.raises(MeasureError):
        measure.correction_sign([1e-12, 2e-12], [1e-15], 5e-12)


# sign_mismatches

def test_sign_mismatches_counts_wrong_decisions():
    errors = [80e-12, -90e-12, 70e-12, -60e-12]
    assert measure.sign_mismatches(errors, [True, False, True, False], 5e-12) == 0
    assert measure.sign_mismatches(errors, [False, True, True, False], 5e-12) == 2


def test_sign_mismatches_ignores_errors_under_the_threshold():
    assert measure.sign_mismatches([80e-12, 2e-12], [True, False], 5e-12) == 0
    assert measure.sign_mismatches([80e-12, -2e-12], [True, True], 5e-12) == 0


def test_sign_mismatches_refuses_unequal_lengths():
    with pytest.raises(MeasureError):
        measure.sign_mismatches([80e-12, 70e-12], [True], 5e-12)


# largest_gap_pct

def test_largest_gap_is_a_share_of_the_correction():
    measured = [100e-12, 90e-12, 80e-12]
    predicted = [100e-12, 95e-12, 50e-12]
    assert measure.largest_gap_pct(measured, predicted, 50e-12) == pytest.approx(60.0)


def test_largest_gap_picks_the_worst_in_either_order():
    assert measure.largest_gap_pct([0.0, 10.0], [0.0, 0.0], 100.0) == pytest.approx(10.0)
    assert measure.largest_gap_pct([10.0, 0.0], [0.0, 0.0], 100.0) == pytest.approx(10.0)
    assert measure.largest_gap_pct([0.0, -30.0], [0.0, 0.0], -100.0) == pytest.approx(30.0)


def test_largest_gap_refuses_bad_input():
    with pytest.raises(MeasureError):
        measure.largest_gap_pct([1.0, 2.0], [1.0], 1.0)
    with pytest.raises(MeasureError):
        measure.largest_gap_pct([], [], 1.0)
    with pytest.raises(MeasureError):
        measure.largest_gap_pct([1.0], [float("nan")], 1.0)
    with pytest.raises(MeasureError):
        measure.largest_gap_pct([1.0], [1.0], 0.0)


def chirp_edges(f0, drift, stop):
    """Rising zero crossings of a tone whose frequency is f0 + drift t."""
    cycles = np.arange(1, int(f0 * stop))
    return (-f0 + np.sqrt(f0 * f0 + 2 * drift * cycles)) / drift if drift else cycles / f0


@pytest.mark.parametrize("drift", [2e13, -1e13])
def test_frequency_drift_reads_a_chirp_and_its_sign(drift):
    time = np.linspace(0, 50e-9, 5001)
    edges = chirp_edges(3.125e9, drift, 50e-9)
    found = measure.frequency_drift(edges, time, np.full_like(time, 0.9), 150e6, 25e-9, 50e-9, 5e-9)
    assert found == pytest.approx(drift, rel=0.02)


def test_frequency_drift_takes_out_what_vtune_explains():
    time = np.linspace(0, 50e-9, 5001)
    kvco, ramp = 150e6, 0.2e6          # vtune rising 0.2 mV a ns
    edges = chirp_edges(3.125e9, kvco * ramp, 50e-9)
    vtune = 0.9 + ramp * time
    assert abs(measure.frequency_drift(edges, time, vtune, kvco, 25e-9, 50e-9, 5e-9)) < 0.02 * kvco * ramp
    assert measure.frequency_drift(edges, time, vtune, 0.0, 25e-9, 50e-9, 5e-9) == pytest.approx(kvco * ramp, rel=0.02)


def test_frequency_drift_fails_without_edges_or_room():
    time = np.linspace(0, 50e-9, 5001)
    vtune = np.full_like(time, 0.9)
    with pytest.raises(measure.MeasureError):
        measure.frequency_drift(np.array([1e-9, 2e-9]), time, vtune, 150e6, 25e-9, 50e-9, 5e-9)
    with pytest.raises(measure.MeasureError):
        measure.frequency_drift(chirp_edges(3.125e9, 0, 50e-9), time, vtune, 150e6, 25e-9, 30e-9, 5e-9)
    with pytest.raises(measure.MeasureError):
        measure.frequency_drift(chirp_edges(3.125e9, 0, 50e-9), time[:-1], vtune, 150e6, 25e-9, 50e-9, 5e-9)


# frequency residues and the largest move

def test_frequency_residues_follow_a_chirp_less_vtune():
    time = np.linspace(0, 50e-9, 5001)
    edges = chirp_edges(3.125e9, 20e6 / 100e-9, 50e-9)
    vtune = np.full_like(time, 0.5)
    centres, residues = measure.frequency_residues(edges, time, vtune, 100e6, 20e-9, 50e-9, 5e-9)
    print(f"{len(centres)} windows, residues {residues[0] / 1e6:.3f} to {residues[-1] / 1e6:.3f} MHz")
    assert len(centres) == 11
    expected = 3.125e9 + 20e6 / 100e-9 * centres - 100e6 * 0.5
    assert residues == pytest.approx(expected, abs=0.05e6)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_span_move_reads_within_the_span_in_either_direction(order):
    times = np.arange(6) * 20e-9
    values = np.array([0.0, 0.1, 0.3, 0.2, 0.9, 0.4])[::order]

    # Within 40 ns the largest step is 0.3 to 0.9 (or back), whichever way it runs
    assert measure.largest_span_move(times, values, 40e-9) == pytest.approx(0.7)
    assert measure.largest_span_move(times, values, 20e-9) == pytest.approx(0.7)
    assert measure.largest_span_move(times, values, 100e-9) == pytest.approx(0.9)


def test_largest_span_move_keeps_the_sign_out():
    times = np.arange(3) * 10e-9
    assert measure.largest_span_move(times, [0.0, -0.25, -0.5], 10e-9) == pytest.approx(0.25)
    assert measure.largest_span_move(times, [0.0, 0.25, 0.5], 20e-9) == pytest.approx(0.5)


def test_largest_span_move_refuses_bad_input():
    with pytest.raises(MeasureError):
        measure.largest_span_move([0.0], [1.0], 1e-9)
    with pytest.raises(MeasureError):
        measure.largest_span_move([0.0, 1e-9], [1.0], 1e-9)
    with pytest.raises(MeasureError):
        measure.largest_span_move([1e-9, 0.0], [1.0, 2.0], 1e-9)
    with pytest.raises(MeasureError):
        measure.largest_span_move([0.0, 1e-9], [1.0, float("nan")], 1e-9)
    with pytest.raises(MeasureError):
        measure.largest_span_move([0.0, 1e-9], [1.0, 2.0], 0.0)


# oscillator settling

def profile_edges(profile, stop, step=1e-12):
    """Rising edges of an oscillator whose frequency follows profile(time)."""
    time = np.arange(0, stop, step)
    phase = np.concatenate([[0.0], np.cumsum(profile(time[:-1]) * step)])
    return np.interp(np.arange(1, int(phase[-1])), phase, time)


def test_window_frequencies_read_a_step():
    edges = profile_edges(lambda t: np.where(t < 40e-9, 3.1e9, 3.1001e9), 80e-9)
    centres, values = measure.window_frequencies(edges, 20e-9, 80e-9, 20e-9)
    print(f"windows about {centres * 1e9} ns: {values / 1e9} GHz")
    assert centres == pytest.approx([30e-9, 50e-9, 70e-9])
    assert values == pytest.approx([3.1e9, 3.1001e9, 3.1001e9], abs=5e3)


def test_window_frequencies_refuse_a_short_span():
    edges = profile_edges(lambda t: np.full_like(t, 3e9), 20e-9)
    with pytest.raises(MeasureError):
        measure.window_frequencies(edges, 0, 5e-9, 10e-9)
    with pytest.raises(MeasureError):
        measure.window_frequencies(edges, 0, 30e-9, 10e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_span_move_in_either_direction(order):
    centres = np.arange(6) * 20e-9
    values = np.array([0.0, 0.1, 0.3, 0.2, 0.9, 0.4])[::order]
    assert measure.largest_span_move(centres, values, 20e-9) == pytest.approx(0.7)
    assert measure.largest_span_move(centres, values, 100e-9) == pytest.approx(0.9)


def test_largest_span_move_refuses_garbled_input():
    with pytest.raises(MeasureError):
        measure.largest_span_move([0.0], [1.0], 1e-9)
    with pytest.raises(MeasureError):
        measure.largest_span_move([0.0, 1e-9], [1.0, float("nan")], 1e-9)
    with pytest.raises(MeasureError):
        measure.largest_span_move([0.0, 1e-9], [1.0, 2.0], 0.0)


@pytest.mark.parametrize("size", [0.2e6, -0.2e6])
def test_step_move_takes_out_a_steady_drift(size):
    drift = 0.5e6 / 100e-9
    edges = profile_edges(lambda t: 3.1e9 + drift * t + np.where(t > 200e-9, size, 0.0), 320e-9)
    move = measure.step_move(edges, 200e-9, 100e-9, 10e-9)
    print(f"step of {size / 1e6} MHz on a 0.5 MHz per 100 ns drift reads {move / 1e6:.4f} MHz")
    assert move == pytest.approx(size, abs=0.01e6)


def test_step_move_needs_a_window_inside_the_hold():
    edges = profile_edges(lambda t: np.full_like(t, 3e9), 320e-9)
    with pytest.raises(MeasureError):
        measure.step_move(edges, 200e-9, 10e-9, 20e-9)
    with pytest.raises(MeasureError):
        measure.step_move(edges, 250e-9, 100e-9, 10e-9)


@pytest.mark.parametrize("size", [3e6, -3e6])
def test_step_share_of_a_known_doublet(size):
    fast, tau = 0.8, 4e-9

    # jump to 0.8 of the step, then the rest with 4 ns
    def profile(t):
        after = t - 100e-9
        reached = np.where(after > 0, 1 - (1 - fast) * np.exp(-np.clip(after, 0, None) / tau), 0.0)
        return 3.1e9 + size * reached

    edges = profile_edges(profile, 210e-9)
    share = measure.step_share(edges, 100e-9, 5e-9, 100e-9, 2e-9)
    expected = 1 - (1 - fast) * np.exp(-5e-9 / tau)
    print(f"share at 5 ns {share:.4f}, {expected:.4f} expected")
    assert share == pytest.approx(expected, abs=0.01)
    assert measure.step_share(edges, 100e-9, 40e-9, 100e-9, 2e-9) == pytest.approx(1.0, abs=0.01)


def test_step_share_refuses_a_flat_run_and_bad_windows():
    edges = profile_edges(lambda t: np.full_like(t, 3e9), 210e-9)
    with pytest.raises(MeasureError):
        measure.step_share(edges, 100e-9, 5e-9, 100e-9, 2e-9)
    with pytest.raises(MeasureError):
        measure.step_share(edges, 100e-9, 0.5e-9, 100e-9, 2e-9)
    with pytest.raises(MeasureError):
        measure.step_share(edges, 100e-9, 5e-9, 100e-9, 200e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_settling_time_of_an_exponential(sign):
    times = np.linspace(0, 2e-6, 2001)
    values = sign * (1 - np.exp(-times / 400e-9))
    values[-1] = sign * 1.0
    assert measure.settling_time(times, values, 0.632) == pytest.approx(400e-9, rel=0.01)
    assert measure.settling_time(times, values, 0.9) == pytest.approx(400e-9 * np.log(10), rel=0.01)


def test_settling_time_refuses_flat_or_garbled_input():
    times = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError):
        measure.settling_time(times, np.zeros(11), 0.632)
    with pytest.raises(MeasureError):
        measure.settling_time(times, np.linspace(0, 1, 11), 1.5)
    with pytest.raises(MeasureError):
        measure.settling_time(times[::-1], np.linspace(0, 1, 11), 0.632)


def test_edges_between_counts_an_edge_on_a_bound_once():
    # An edge on a shared bound belongs to the interval that it ends
    assert list(measure.edges_between([1.0, 2.0, 3.0], [1.0, 2.0, 3.0])) == [1, 1]


def test_filter_charge_averaged_reads_within_5_percent_in_fc():
    # Compare in fC, because pytest.approx allows 1e-12 absolute and would pass any charge this small
    time = np.linspace(0.0, 30e-9, 300001)
    vtune = 0.9 + 1e-3 * np.floor(time / 10e-9) + 0.02 * np.sin(2 * np.pi * 3.13e9 * time + 1.0)
    zero = np.full_like(time, 0.9)
    averaged = measure.filter_charge(time, vtune, zero, 80e-12, 6e-12, [9e-9, 19e-9, 29e-9], average=2e-9)
    assert averaged * 1e15 == pytest.approx([6.0, 6.0], rel=0.05)


def test_filter_charge_falling_in_fc():
    time = np.array([0.0, 1.0])
    charge = measure.filter_charge(time, np.array([1.0, 0.9]), np.array([1.0, 0.99]), 37e-12, 2.9e-12, [0.0, 1.0])
    assert charge[0] * 1e15 == pytest.approx(-(290 + 370), rel=1e-9)


# Triangle-weighted means

def test_triangle_means_of_a_ramp_sit_at_the_window_centre():
    time = np.linspace(0.0, 10e-9, 10001)
    ramp = 0.5 + 1e7 * time
    means = measure.triangle_means(time, ramp, [4e-9, 9e-9], 2e-9)
    assert means == pytest.approx([0.5 + 1e7 * 3e-9, 0.5 + 1e7 * 8e-9], abs=1e-9)
    assert measure.triangle_means(time, ramp, [5e-9], 0.0) == pytest.approx([0.55])


def test_triangle_means_take_out_a_ripple_a_plain_mean_leaves():
    # 6.26 periods of a 20 mV ripple in 2 ns: a plain mean keeps about 0.7 mV of it
    time = np.linspace(0.0, 10e-9, 200001)
    ripple = 0.9 + 0.02 * np.sin(2 * np.pi * 3.13e9 * time + 1.0)
    plain = measure.window_means(time, ripple, [9e-9], 2e-9)[0] - 0.9
    shaped = measure.triangle_means(time, ripple, [9e-9], 2e-9)[0] - 0.9
    print(f"ripple left: plain {plain * 1e3:.3f} mV, triangle {shaped * 1e3:.4f} mV")
    assert abs(plain) > 0.2e-3
    assert abs(shaped) < 0.05e-3


# Trapezoidal lowering

def trapezoid_tank(frequency, steps):
    """Zero crossings of x'' = -w^2 x integrated by the trapezoidal rule over the given steps."""
    omega = 2 * np.pi * frequency
    system = np.array([[0.0, 1.0], [-omega ** 2, 0.0]])
    state, time, values, times = np.array([1.0, 0.0]), 0.0, [1.0], [0.0]
    for step in steps:
        state = np.linalg.solve(np.eye(2) - step / 2 * system, (np.eye(2) + step / 2 * system) @ state)
        time += step
        values.append(state[0])
        times.append(time)
    return measure.crossings(np.array(times), np.array(values), 0.0, "rise")


@pytest.mark.parametrize("steps", [[10e-12], [5e-12, 15e-12]])
def test_trapezoid_lowering_matches_the_rule_on_a_tank(steps):
    pattern = np.tile(steps, 4000 // len(steps))
    found = 1 - measure.frequency(trapezoid_tank(3.125e9, pattern)) / 3.125e9
    predicted = measure.trapezoid_lowering(3.125e9, pattern)
    print(f"steps {steps}: lowering {found * 100:.4f} % on the tank, {predicted * 100:.4f} % predicted")
    assert predicted == pytest.approx(found, rel=2e-3)


def test_trapezoid_lowering_by_hand():
    # (2 pi 3.125e9 x 10e-12)^2 / 12 = 0.0032128 to second order, 0.0031950 in full.
    # 5, 5 and 10 ps weigh as 7.9 ps to second order.
    assert measure.trapezoid_lowering(3.125e9, 10e-12) == pytest.approx(0.0031950, rel=1e-3)
    uneven = measure.trapezoid_lowering(3.125e9, [5e-12, 5e-12, 10e-12])
    assert uneven == pytest.approx(0.0032128 * 62.5 / 100, rel=5e-3)


def test_trapezoid_lowering_refuses_bad_steps():
    for steps in ([], [0.0], [-1e-12, 2e-12], [float("nan")]):
        with pytest.raises(MeasureError):
            measure.trapezoid_lowering(3e9, steps)
    with pytest.raises(MeasureError):
        measure.trapezoid_lowering(0.0, [1e-12])


# Drift over a record of windows

def pumped_record(drift, kvco=250e6, stop=120e-9):
    """Edges of an oscillator following a vtune kicked up and down each 10 ns, plus a steady drift."""
    time = np.arange(0, stop, 1e-12)
    kicks = np.where(np.floor(time / 10e-9) % 2, 4e-3, -3e-3)
    vtune = 0.8 + 1e5 * time + kicks * np.exp(-(time % 10e-9) / 3e-9)
    edges = profile_edges(lambda t: 3.1e9 + kvco * np.interp(t, time, vtune) + drift * t, stop)
    return time, vtune, edges


def test_window_residues_take_out_vtune_pulse_by_pulse():
    time, vtune, edges = pumped_record(1e6 / 100e-9)
    windows = [(begin, begin + 10e-9) for begin in np.arange(0, 110e-9, 10e-9)]
    centres, residues = measure.window_residues(edges, time, vtune, 250e6, windows)
    print(f"residues {(residues - residues[0]) / 1e6} MHz")
    assert len(centres) == 11
    assert centres == pytest.approx(np.arange(11) * 10e-9 + 5e-9, abs=0.4e-9)
    assert residues == pytest.approx(3.1e9 + 1e13 * centres, abs=0.03e6)


def test_window_residues_refuse_garbled_windows():
    time, vtune, edges = pumped_record(0.0, stop=30e-9)
    for windows in ([], [(5e-9, 4e-9)], [(20e-9, 40e-9)], [(1e-9, 1.5e-9)]):
        with pytest.raises(MeasureError):
            measure.window_residues(edges, time, vtune, 250e6, windows)
    with pytest.raises(MeasureError):
        measure.window_residues(edges, time, vtune[:-1], 250e6, [(0, 10e-9)])


@pytest.mark.parametrize("order", [1, -1])
def test_record_move_is_the_largest_over_the_span_in_either_order(order):
    # 0.25 MHz over the whole 120 ns, 0.2 MHz within any 100 ns
    centres = np.arange(13) * 10e-9
    values = 3.1e9 + np.linspace(0, 0.24e6, 13)[::order]
    move = measure.record_move(centres, values, (-5e-9, 125e-9), 100e-9)
    assert move == pytest.approx(0.2e6, rel=1e-6)


def test_record_move_reads_a_drifting_record_end_to_end():
    time, vtune, edges = pumped_record(-3e6 / 100e-9)
    windows = [(begin, begin + 10e-9) for begin in np.arange(0, 110e-9, 10e-9)]
    centres, residues = measure.window_residues(edges, time, vtune, 250e6, windows)
    move = measure.record_move(centres, residues, (0.0, 110e-9), 100e-9)
    assert move == pytest.approx(3e6, rel=0.02)


def test_record_move_refuses_a_short_record_or_a_window_outside_it():
    centres = np.arange(10) * 10e-9
    with pytest.raises(MeasureError):
        measure.record_move(centres, np.zeros(10), (0.0, 95e-9), 100e-9)
    with pytest.raises(MeasureError):
        measure.record_move(centres, np.zeros(10), (10e-9, 110e-9), 100e-9)
    with pytest.raises(MeasureError):
        measure.record_move(centres, [0.0] * 9 + [float("nan")], (0.0, 100e-9), 100e-9)


# Slope from two runs that share a drift

def two_runs(drift, slope=255e6):
    """Window readings of two runs from one state, vtune moving apart, with a common drift."""
    centres = np.arange(11) * 10e-9 + 5e-9
    rising = 0.806 + 8e-3 * (1 - np.exp(-centres / 30e-9)) + 1e-3 * (np.arange(11) % 2)
    falling = 0.806 - 6e-3 * (1 - np.exp(-centres / 30e-9)) - 2e-3 * (np.arange(11) % 2)
    return [(2.9e9 + slope * volts + drift * centres, volts) for volts in (rising, falling)]


@pytest.mark.parametrize("order", [1, -1])
def test_paired_slope_ignores_a_shared_drift_in_either_order(order):
    first, second = two_runs(-1e6 / 100e-9)[::order]
    assert measure.paired_slope(first, second, 3e-3) == pytest.approx(255e6, rel=1e-9)

    # A fit of one run alone takes the drift into its slope
    frequencies, volts = first
    alone = np.polyfit(volts, frequencies, 1)[0]
    assert abs(alone / 255e6 - 1) > 0.05


def test_paired_slope_refuses_close_unequal_or_garbled_runs():
    first, second = two_runs(0.0)
    with pytest.raises(MeasureError):
        measure.paired_slope(first, second, 20e-3)
    with pytest.raises(MeasureError):
        measure.paired_slope(first, (second[0][:-1], second[1][:-1]), 3e-3)
    with pytest.raises(MeasureError):
        measure.paired_slope(first, (second[0], np.where(np.arange(11) == 3, np.nan, second[1])), 3e-3)


def test_window_readings_give_each_window_its_frequency_and_vtune():
    time, vtune, edges = pumped_record(0.0)
    windows = [(begin, begin + 10e-9) for begin in np.arange(0, 110e-9, 10e-9)]
    centres, frequencies, means = measure.window_readings(edges, time, vtune, windows)
    assert frequencies == pytest.approx(3.1e9 + 250e6 * means, abs=0.03e6)
    assert means[0] == pytest.approx(np.mean(vtune[(time > 0.3e-9) & (time < 9.7e-9)]), abs=0.2e-3)
