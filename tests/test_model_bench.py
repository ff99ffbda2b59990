"""Model bench measurement tests"""

import math
import re
import shutil
import subprocess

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


class Ladder:
    vdd, vmid = 1.8, 0.9


def test_trim_code_rounds_to_the_nearest_step():
    assert trim_code(20, 160) == (3, pytest.approx(1.0))
    assert trim_code(20, 133)[0] == 2
    assert trim_code(10, 133)[0] == 6
    assert trim_code(25, 160)[0] == 2
    assert trim_code(16, 160)[0] == 4


def test_trim_code_by_hand_at_the_design_target():
    # 10 x 133 = 1330; code 3 gives 9 x 8 x 17 = 1224, code 4 gives 11 x 8 x 17 = 1496
    assert bench.TRIM_TARGET == 133
    assert trim_code(17) == (3, pytest.approx(133 / 136))

    # 9 x 8 x 18 = 1296 still fits, 9 x 8 x 19 = 1368 does not
    assert trim_code(18)[0] == 3
    assert trim_code(19)[0] == 2


def test_trim_code_ties_round_upward():
    assert trim_code(20, 144)[0] == 3
    assert trim_code(20, 143)[0] == 2


def test_trim_code_stops_at_both_ends():
    # Code 7 needs 17 x 8 x difference <= 1330, code 1 needs 5 x 8 x difference <= 1330
    assert trim_code(9)[0] == 7
    assert trim_code(10)[0] == 6
    assert trim_code(1)[0] == 7
    assert trim_code(33)[0] == 1
    assert trim_code(34)[0] == 0
    assert trim_code(400)[0] == 0


def test_trim_code_without_a_rising_count_fails():
    with pytest.raises(BenchError):
        trim_code(0)
    with pytest.raises(BenchError):
        trim_code(-4)


def test_gain_counts_above_vmid_use_the_upper_tap():
    # vmid count floor(3.123e9 x 1024 / 3.125e9) = 1023 < 1024, so the upper tap:
    # f(1.2 V) = 3.123e9 + 0.3 x 180e6 - 0.09 x 100e6 = 3.168e9, count 1038
    curve = band(1, 3.123e9, 180e6, -100e6)
    assert bench.gain_counts(curve, Ladder, 31.25) == (1023, 1038, 15)


def test_gain_counts_below_vmid_use_the_lower_tap():
    # vmid count floor(3.127e9 x 1024 / 3.125e9) = 1024, so the lower tap:
    # f(0.6 V) = 3.127e9 - 54e6 - 9e6 = 3.064e9, count 1004
    curve = band(1, 3.127e9, 180e6, -100e6)
    assert bench.gain_counts(curve, Ladder, 31.25) == (1024, 1004, 20)


def test_gain_counts_follow_the_supply_ladder():
    class Low:
        vdd, vmid = 1.71, 0.855

    # The taps lie vdd / 6 = 0.285 V from vmid: f = 3.12e9 + 0.285 x 160e6, count 1037
    curve = Band(0, 0.855, [(volts, 3.12e9 + 160e6 * (volts - 0.855), 0.0) for volts in (0.555, 0.855, 1.155)])
    assert bench.gain_counts(curve, Low, 31.25) == (1022, 1037, 15)


@pytest.mark.parametrize("order", [1, -1])
def test_loop_at_trims_each_side_from_its_own_half_window(order):
    fit = {"icp_a_code": [100e-6 + 20e-6 * code for code in range(8)], "detector_ratio": 1.0, "r_ohm": 6e3,
           "c1_filter_f": 80e-12, "c2_filter_f": 5e-12, "pump_cap_f": 0.1e-12}
    lock = {"kvco_hz_per_v": 150e6, "vtune_cap_f": 1e-12}
    curves = [band(1, 3.123e9, 180e6, -100e6), band(1, 3.127e9, 180e6, -100e6)][::order]
    results = [bench.loop_at(fit, curve, lock, 3.125e9, Ladder) for curve in curves]
    differences = {result[3]: result[1] for result in results}
    assert differences == {15: bench.trim_code(15)[0], 20: bench.trim_code(20)[0]}
    for loop, code, _, _ in results:
        assert loop.icp == pytest.approx(fit["icp_a_code"][code])
        assert loop.c2 == pytest.approx(6.1e-12)


def rtl_default(path, name):
    text = (bench.ROOT / path).read_text()
    found = re.search(rf"parameter int unsigned {name}\s*=\s*(\d+)", text)
    assert found, f"{name} not found in {path}"
    return int(found.group(1))


def test_logic_resets_to_the_model_trim_target_balance_and_code():
    for path, target, balance, nominal in (("rtl/regs.sv", "ICP_TARGET_RESET", "BAL_RESET", "ICP_RESET"),
                                           ("rtl/lobbyclock_logic.sv", "ICP_TARGET", "BAL", "ICP")):
        assert rtl_default(path, target) == bench.TRIM_TARGET
        assert rtl_default(path, balance) == bench.BALANCE_CODE
        assert rtl_default(path, nominal) == bench.NOMINAL_CODE


def test_logic_trim_rule_matches_the_model(tmp_path):
    image = tmp_path / "trim_rule.vvp"
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "trim_rule_tb",
                    str(bench.ROOT / "rtl/sequencer.sv"), str(bench.ROOT / "tests/trim_rule_tb.sv")], check=True)
    text = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True).stdout
    rows = [line.split()[1:] for line in text.splitlines() if line.startswith("trim ")]
    print(f"compared {len(rows)} codes of the logic with the model")
    assert len(rows) == 6 * 64 * 2
    assert {row[0] for row in rows} == {"above", "below"}
    for _, difference, target, code in rows:
        assert int(code) == trim_code(int(difference), int(target))[0], (difference, target)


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
