"""Noise run readings"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from model import noise  # noqa: E402
from model.noise import NoiseError  # noqa: E402

PERIOD = 1 / noise.TARGET
STEP = 4e-12
PEAK = 6e11
OFFSET = 0.4
RELAX = 0.25e-9


def sensitivity(phase):
    return PEAK * np.cos(phase - OFFSET)


def waves(scale=1.0, big=1.0, shift_hz=0.0, stop_edges=None):
    """A twin sine and a kicked one whose phase steps by the known sensitivity at each kick.

    Each step overshoots by a fifth and relaxes, as a tank's amplitude does.
    """
    times = noise.kick_times(PERIOD)
    step_at = noise.tail_step_time(times)
    stop = step_at + (noise.TAIL_SETTLE_CYCLES + noise.TAIL_READ_CYCLES + 1) * PERIOD
    time = np.arange(0, stop, STEP)
    charges = [noise.KICK_CHARGE] * noise.KICKS + [noise.LINEARITY_CHARGE]
    phase = np.zeros_like(time)
    for index, (centre, charge) in enumerate(zip(times, charges)):
        shift = sensitivity(2 * math.pi * (centre / PERIOD % 1)) * charge * scale
        if index == noise.KICKS:
            shift *= big
        after = time >= centre
        phase[after] += shift * (1 + 0.2 * np.exp(-(time[after] - centre) / RELAX))
    after = time >= step_at
    phase[after] += 2 * math.pi * shift_hz * (time[after] - step_at)
    twin = np.sin(2 * math.pi * time / PERIOD)
    kicked = np.sin(2 * math.pi * time / PERIOD + phase)
    if stop_edges is not None:
        time, twin, kicked = time[:stop_edges], twin[:stop_edges], kicked[:stop_edges]
    return (time, kicked), (time, twin), times, charges, step_at


def test_kicks_walk_through_the_cycle():
    times = noise.kick_times(PERIOD)
    phases = (times - times[0]) / PERIOD % 1
    assert len(times) == noise.KICKS + 1
    assert phases[1] == pytest.approx(1 / noise.KICKS, abs=1e-9)
    assert min(phases[noise.KICKS], 1 - phases[noise.KICKS]) == pytest.approx(0.0, abs=1e-9)


def test_sensitivity_of_each_kick_is_recovered_with_its_sign():
    kicked, twin, times, charges, step_at = waves()
    result = noise.impulse_sensitivity(kicked, twin, times, charges, PERIOD, step_at)
    expected = sensitivity(result["phase_rad"])
    assert result["sensitivity_rad_per_c"] == pytest.approx(expected, abs=0.02 * PEAK)
    assert result["baseline_rad"] == 0.0


def test_phase_of_each_kick_counts_from_the_rising_crossing():
    kicked, twin, times, charges, step_at = waves()
    result = noise.impulse_sensitivity(kicked, twin, times, charges, PERIOD, step_at)
    wanted = 2 * math.pi * (times / PERIOD % 1)
    assert np.angle(np.exp(1j * (result["phase_rad"] - wanted))) == pytest.approx(np.zeros(len(times)), abs=0.01)


def test_statistics_of_a_cosine_sensitivity():
    kicked, twin, times, charges, step_at = waves()
    result = noise.impulse_sensitivity(kicked, twin, times, charges, PERIOD, step_at)
    _, _, rms, mean, first = noise.isf_figures(result)
    assert rms == pytest.approx(PEAK / math.sqrt(2), rel=0.02)
    assert first == pytest.approx(PEAK, rel=0.02)
    assert abs(mean) < 0.02 * PEAK


def test_linearity_reads_one_for_a_linear_tank_and_less_for_a_compressed_kick():
    kicked, twin, times, charges, step_at = waves()
    result = noise.impulse_sensitivity(kicked, twin, times, charges, PERIOD, step_at)
    grid, curve, _, _, _ = noise.isf_figures(result)
    assert noise.linearity(result, grid, curve)[0] == pytest.approx(1.0, abs=0.03)
    kicked, twin, times, charges, step_at = waves(big=0.8)
    result = noise.impulse_sensitivity(kicked, twin, times, charges, PERIOD, step_at)
    grid, curve, _, _, _ = noise.isf_figures(result)
    assert noise.linearity(result, grid, curve)[0] == pytest.approx(0.8, abs=0.03)


def test_tail_sensitivity_from_the_frequency_after_the_step():
    kicked, twin, times, charges, step_at = waves(shift_hz=-0.5e6)
    result = noise.impulse_sensitivity(kicked, twin, times, charges, PERIOD, step_at)
    hz_per_a = noise.tail_sensitivity(result["edges"], result["phase"], step_at, PERIOD, 40e-6)
    assert hz_per_a == pytest.approx(-0.5e6 / 40e-6, rel=0.01)


def test_kicks_too_large_fail():
    kicked, twin, times, charges, step_at = waves(scale=200)
    with pytest.raises(NoiseError):
        noise.impulse_sensitivity(kicked, twin, times, charges, PERIOD, step_at)


def test_a_run_that_stops_early_fails():
    stop = int(noise.kick_times(PERIOD)[10] / STEP)
    kicked, twin, times, charges, step_at = waves(stop_edges=stop)
    with pytest.raises(NoiseError):
        noise.impulse_sensitivity(kicked, twin, times, charges, PERIOD, step_at)


def test_slope_of_a_sine_at_its_crossing():
    time = np.arange(0, 5e-9, 1e-12)
    value = 0.4 * np.sin(2 * math.pi * 1.5e9 * time)
    assert noise.crossing_slope(time, value, 0.0) == pytest.approx(2 * math.pi * 1.5e9 * 0.4, rel=1e-3)


def test_bias_points_start_balanced_and_reach_both_peaks():
    time = np.arange(0, 5e-9, 1e-12)
    swing = np.sin(2 * math.pi * time / PERIOD)
    tank_p, tank_n = 1.0 + 0.5 * swing, 1.0 - 0.5 * swing
    rising = noise.tank_edges(time, tank_p - tank_n)[0]
    points = np.array(noise.bias_points(time, tank_p, tank_n, rising, 4e-9, PERIOD))
    assert len(points) == noise.TANK_POINTS
    assert points[0, 0] == pytest.approx(points[0, 1], abs=1e-3)
    assert (points[:, 0] - points[:, 1]).max() == pytest.approx(1.0, abs=0.02)
    assert (points[:, 0] - points[:, 1]).min() == pytest.approx(-1.0, abs=0.02)


def test_spectra_that_are_missing_or_garbled_fail(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("1e3 2e-9\n1e4 1e-9\n")
    assert noise.read_spectrum(good)[1] == pytest.approx([2e-9, 1e-9])
    for text in ("1e3 2e-9\n", "1e3 nan\n1e4 1e-9\n", "1e4 2e-9\n1e3 1e-9\n", "1e3 2e-9 5\n1e4 1e-9 5\n", "x y\n"):
        bad = tmp_path / "bad.txt"
        bad.write_text(text)
        with pytest.raises(NoiseError):
            noise.read_spectrum(bad)
    with pytest.raises(NoiseError):
        noise.read_spectrum(tmp_path / "absent.txt")


def test_output_noise_is_referred_by_the_gain_at_the_lowest_frequency(tmp_path):
    path = tmp_path / "chain.txt"
    path.write_text("1e3 1e-3 1e3 1e-7\n1e6 5e-4 1e6 2e-7\n1e9 1e-6 1e9 1e-4\n")
    f_noise, density = noise.read_referred(path)
    assert density == pytest.approx([1e-7, 5e-8, 1e-10])
    path.write_text("1e3 1e-3\n1e6 5e-4\n")
    with pytest.raises(NoiseError):
        noise.read_referred(path)


def test_runs_that_part_before_the_first_kick_fail():
    kicked, twin, times, charges, step_at = waves()
    time = kicked[0]
    drifted = np.sin(2 * math.pi * time / PERIOD * (1 + 1e-4))
    with pytest.raises(NoiseError, match="not twins"):
        noise.impulse_sensitivity((time, drifted), twin, times, charges, PERIOD, step_at)


def test_origin_names_the_extracted_blocks(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.subckt vco vdd\n.ends\n")
    assert noise.netlist_origin(netlist) == "schematic"
    netlist.write_text("* div2, extracted by Magic\n.subckt div2 vdd\n.ends\n")
    assert noise.netlist_origin(netlist) == "schematic, with the extracted layout of div2"
