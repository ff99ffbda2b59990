"""Model bench measurement tests"""

import math

import numpy as np
import pytest

from model import bench
from model.bench import Band, BenchError, filter_values, quadratic, sampler_offset, search_band, trim_code
from model.bench import MeasureError


class Window:
    vmid, vtune_min, vtune_max = 0.9, 0.4, 1.4


def admittance(f, r, c1, c2):
    """Current drawn by a 1 V AC source on the filter, as ngspice gives it (negative into the load)."""
    w = 2 * math.pi * f
    return -(1j * w * c2 + 1 / (r + 1 / (1j * w * c1)))


def band(index, f_mid, kvco, kvco2=0.0, cap=0.5e-12):
    points = []
    for volts in (0.6, 0.9, 1.2):
        u = volts - 0.9
        points.append((volts, f_mid + kvco * u + kvco2 * u * u, cap * volts))
    return Band(index, 0.9, points)


def test_filter_values_recover_r_c1_c2():
    r, c1, c2 = filter_values(admittance(10e3, 13e3, 37e-12, 2.4e-12), admittance(20e6, 13e3, 37e-12, 2.4e-12))
    assert r == pytest.approx(13e3, rel=1e-3)
    assert c1 == pytest.approx(37e-12, rel=1e-3)
    assert c2 == pytest.approx(2.4e-12, rel=1e-2)


def test_filter_with_the_wrong_sign_fails():
    with pytest.raises(BenchError):
        filter_values(-admittance(10e3, 13e3, 37e-12, 2.4e-12), -admittance(20e6, 13e3, 37e-12, 2.4e-12))


def test_quadratic_fits_three_points_in_any_order():
    points = [(1.2, 3.0 + 0.3 * 2 - 0.09), (0.6, 3.0 - 0.3 * 2 - 0.09), (0.9, 3.0)]
    assert quadratic(points) == pytest.approx([3.0, 2.0, -1.0])


def test_band_gives_lock_voltage_slope_and_capacitance():
    fitted = band(2, 3.1e9, 120e6, -40e6, cap=0.6e-12)
    assert fitted.kvco == pytest.approx(120e6)
    volts = fitted.lock_voltage(3.124e9)
    assert fitted.frequency(volts) == pytest.approx(3.124e9, rel=1e-12)
    assert volts > 0.9
    assert fitted.capacitance(1.1) == pytest.approx(0.6e-12)


def test_band_falling_with_vtune_fails():
    with pytest.raises(BenchError):
        band(0, 3.1e9, -120e6)


@pytest.mark.parametrize("order", [1, -1])
def test_search_picks_the_lock_point_nearest_mid_window(order):
    bands = [band(0, 3.16e9, 120e6), band(1, 3.10e9, 120e6), band(2, 3.04e9, 120e6)][::order]
    index, volts = search_band(bands, 3.115e9, Window)
    assert index == 1
    assert volts == pytest.approx(0.9 + 15e6 / 120e6)


def test_search_without_a_band_in_the_window_fails():
    with pytest.raises(BenchError):
        search_band([band(0, 3.5e9, 120e6)], 3.0e9, Window)


def test_trim_code_holds_loop_gain_and_stops_at_its_ends():
    nominal = bench.TRIM_NUMERATOR / 1.05
    assert trim_code(nominal)[0] in (3, 4)
    assert trim_code(nominal * 1.5)[0] == 0
    assert trim_code(nominal / 1.5)[0] == 7
    assert trim_code(nominal * 1.05 / 0.8)[0] == 1
    assert trim_code(0)[0] == 0


def test_count_resolves_3_mhz_at_31_25():
    assert bench.count(3.125e9, 31.25) == 1024
    assert bench.count(3.125e9 + 3.06e6, 31.25) == 1025
    assert bench.count(3.125e9 - 1e3, 31.25) == 1023


@pytest.mark.parametrize("order", [1, -1])
def test_sampler_offset_is_the_midpoint_of_the_flip(order):
    skews = [4e-12, 3e-12, 2e-12, 1e-12, 0.0, -1e-12][::order]
    decisions = [True, True, True, False, False, False][::order]
    assert sampler_offset(skews, decisions) == pytest.approx(1.5e-12)


def test_sampler_sweep_that_never_flips_fails():
    with pytest.raises(MeasureError):
        sampler_offset([3e-12, 2e-12, 1e-12], [True, True, True])


def test_sampler_that_flips_twice_fails():
    with pytest.raises(MeasureError):
        sampler_offset([3e-12, 2e-12, 1e-12, 0.0], [True, False, True, False])


def test_sampler_with_swapped_sense_fails():
    with pytest.raises(MeasureError):
        sampler_offset([3e-12, 2e-12, 1e-12, 0.0], [False, False, True, True])


def synthetic_oscillator(frequencies, cap, plateaus, ripple=20e-6):
    """Tank at a set frequency on each plateau, and a vtune source charging cap on each step."""
    ends = bench.plateau_times(len(plateaus))
    time = np.arange(0, ends[-1], 1e-12)
    index = np.searchsorted(np.array(ends) + bench.RAMP / 2, time)
    index = np.minimum(index, len(plateaus) - 1)
    phase = 2 * np.pi * np.cumsum(np.array(frequencies)[index]) * 1e-12
    tank = np.sin(phase)
    volts = np.array(plateaus)[index]
    current = -cap * np.gradient(volts, time) + ripple * np.sin(2 * phase)
    return time, tank, current


def test_plateau_readings_give_frequency_and_charge():
    plateaus = [0.6, 0.9, 1.2]
    time, tank, current = synthetic_oscillator([3.0e9, 3.05e9, 3.09e9], 0.8e-12, plateaus)
    readings = bench.plateau_readings(time, tank, current, plateaus)
    assert [reading[1] for reading in readings] == pytest.approx([3.0e9, 3.05e9, 3.09e9], rel=1e-4)
    drawn = [reading[2] for reading in readings]
    assert drawn[1] - drawn[0] == pytest.approx(0.8e-12 * 0.3, rel=0.02)
    assert drawn[2] - drawn[1] == pytest.approx(0.8e-12 * 0.3, rel=0.02)


def test_plateau_without_oscillation_fails():
    plateaus = [0.6, 0.9]
    time, tank, current = synthetic_oscillator([3.0e9, 3.0e9], 0.8e-12, plateaus)
    with pytest.raises(MeasureError):
        bench.plateau_readings(time, 0.3 * tank, current, plateaus)


def test_plant_file_holds_every_name_once():
    class Corner:
        name, vdd, vtune_min, vtune_max = "tt", 1.8, 0.4, 1.4

    fit = {"icp_a_code": [150e-6 + 20e-6 * code for code in range(8)], "detector_ratio": 1.1, "cp_mismatch": 0.004,
           "t_reset_s": 196e-12, "r_ohm": 6e3, "c1_filter_f": 79e-12, "c2_f": 6.2e-12, "dtc_offset_s": 660e-12,
           "dtc_step_s": 3.5e-12, "dtc_inl_s": 2.6e-12, "sampler_offset_s": 2.8e-12}
    bands = [band(index, 3.2e9 - 60e6 * index, 180e6 - 5e6 * index) for index in range(8)]
    lines = bench.plant_lines(fit, bands, Corner)
    assert lines[0].startswith("#")
    values = dict(line.split() for line in lines[1:])
    names = (["f_ref", "vdd", "vtune_min", "vtune_max", "cp_mismatch", "t_reset_s", "r_ohm", "c1_f", "c2_f",
              "dtc_offset_s", "dtc_step_s", "dtc_inl_s", "sampler_offset_s", "sampler_noise_s"]
             + [f"icp_a_code{code}" for code in range(8)]
             + [f"{name}_{index}" for name in ("band_f_vmid_hz", "band_kvco_hz_per_v", "band_kvco2_hz_per_v2")
                for index in range(8)])
    assert sorted(values) == sorted(names)
    assert len(lines) - 1 == len(names)
    assert float(values["icp_a_code3"]) == pytest.approx(210e-6 * 1.1)
    assert float(values["band_f_vmid_hz_2"]) == pytest.approx(3.08e9)
