"""Model bench measurement tests"""

import math
import re
import shutil
import subprocess

import numpy as np
import pytest

from model import bench, netlist, runner
from model.bench import Band, BenchError, filter_values, quadratic, sampler_offset, search_band, trim_code
from model.bench import MeasureError, measure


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
    assert fitted.capacitance(1.1) == pytest.approx(0.6e-12, abs=1e-18)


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
    # Multiplier 160 / 4 / 40 = 1.0 is code 3; 18 x 40 = 720 <= 800 < 22 x 40
    assert trim_code(40, 160) == (3, pytest.approx(1.0))
    assert trim_code(40, 133)[0] == 2
    assert trim_code(20, 133)[0] == 6
    assert trim_code(50, 160)[0] == 2
    assert trim_code(32, 160)[0] == 4


def test_trim_code_by_hand_at_the_design_target():
    # 5 x 133 = 665; code 3 gives 18 x 36 = 648, code 4 gives 22 x 36 = 792
    assert bench.TRIM_TARGET == 133
    assert bench.GAIN_CYCLES == 2048
    assert trim_code(36) == (3, pytest.approx(133 / 144))

    # 18 x 37 = 666 no longer fits, 22 x 30 = 660 does
    assert trim_code(37)[0] == 2
    assert trim_code(31)[0] == 3
    assert trim_code(30)[0] == 4


def test_trim_code_ties_round_upward():
    assert trim_code(40, 144)[0] == 3
    assert trim_code(40, 143)[0] == 2


def test_trim_code_stops_at_both_ends():
    # Code 7 needs 34 x difference <= 665, code 1 needs 10 x difference <= 665
    assert trim_code(19)[0] == 7
    assert trim_code(20)[0] == 6
    assert trim_code(1)[0] == 7
    assert trim_code(66)[0] == 1
    assert trim_code(67)[0] == 0
    assert trim_code(2000)[0] == 0


def test_trim_code_without_a_rising_count_fails():
    with pytest.raises(BenchError):
        trim_code(0)
    with pytest.raises(BenchError):
        trim_code(-4)


def test_gain_counts_above_vmid_use_the_upper_tap():
    # vmid count floor(3.123e9 x 2048 / 3.125e9) = 2046 < 2048, so the upper tap:
    # f(1.2 V) = 3.123e9 + 0.3 x 180e6 - 0.09 x 100e6 = 3.168e9, count 2076
    curve = band(1, 3.123e9, 180e6, -100e6)
    assert bench.gain_counts(curve, Ladder, 31.25) == (2046, 2076, 30)


def test_gain_counts_below_vmid_use_the_lower_tap():
    # vmid count floor(3.127e9 x 2048 / 3.125e9) = 2049, so the lower tap:
    # f(0.6 V) = 3.127e9 - 54e6 - 9e6 = 3.064e9, count 2008
    curve = band(1, 3.127e9, 180e6, -100e6)
    assert bench.gain_counts(curve, Ladder, 31.25) == (2049, 2008, 41)


def test_gain_counts_follow_the_supply_ladder():
    class Low:
        vdd, vmid = 1.71, 0.855

    # The taps lie vdd / 6 = 0.285 V from vmid: f = 3.12e9 + 0.285 x 160e6, count 2074
    curve = Band(0, 0.855, [(volts, 3.12e9 + 160e6 * (volts - 0.855), 0.0) for volts in (0.555, 0.855, 1.155)])
    assert bench.gain_counts(curve, Low, 31.25) == (2044, 2074, 30)


@pytest.mark.parametrize("order", [1, -1])
def test_loop_at_trims_each_side_from_its_own_half_window(order):
    fit = {"icp_a_code": [100e-6 + 20e-6 * code for code in range(8)], "detector_ratio": 1.0, "r_ohm": 6e3,
           "c1_filter_f": 80e-12, "c2_filter_f": 5e-12, "pump_cap_f": 0.1e-12}
    lock = {"kvco_hz_per_v": 150e6, "vtune_cap_f": 1e-12}
    curves = [band(1, 3.123e9, 180e6, -100e6), band(1, 3.127e9, 180e6, -100e6)][::order]
    results = [bench.loop_at(fit, curve, lock, 3.125e9, Ladder) for curve in curves]
    differences = {result[3]: result[1] for result in results}
    assert differences == {30: bench.trim_code(30)[0], 41: bench.trim_code(41)[0]}
    for loop, code, _, _ in results:
        assert loop.icp == pytest.approx(fit["icp_a_code"][code])
        assert loop.c2 == pytest.approx(6.1e-12, abs=1e-18)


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
    assert len(rows) == 6 * 160 * 2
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
    assert sampler_offset(skews, decisions) == pytest.approx(1.5e-12, abs=1e-18)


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


def test_plateau_readings_take_out_the_trapezoid_lowering():
    # A tank stepped at 15 ps turns 2 atan(w h / 2) a step, 0.72 % slow at 3.1 GHz
    plateaus = [0.9]
    end = bench.plateau_times(1)[-1]
    time = np.arange(0, end + 15e-12, 15e-12)
    omega = 2 * np.pi * 3.1e9
    tank = np.sin(2 * np.arctan(omega * 15e-12 / 2) * np.arange(len(time)))
    raw = measure.frequency(measure.crossings(time, tank, 0.0, "rise"), end - bench.READ, end)
    assert raw == pytest.approx(3.1e9 * (1 - 0.0072), rel=2e-4)
    readings = bench.plateau_readings(time, tank, np.zeros_like(time), plateaus)
    assert readings[0][1] == pytest.approx(3.1e9, rel=5e-5)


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
           "dtc_step_s": 3.5e-12, "dtc_inl_s": 2.6e-12, "sampler_offset_s": 2.8e-12, "sampler_noise_s": 9.1e-15,
           "bal_step_s": 0.9e-12}
    bands = [band(index, 3.2e9 - 60e6 * index, 180e6 - 5e6 * index) for index in range(8)]
    lines = bench.plant_lines(fit, bands, Corner)
    assert lines[0].startswith("#")
    values = dict(line.split() for line in lines[1:])
    names = (["f_ref", "vdd", "vtune_min", "vtune_max", "cp_mismatch", "t_reset_s", "r_ohm", "c1_f", "c2_f",
              "dtc_offset_s", "dtc_step_s", "dtc_inl_s", "sampler_offset_s", "sampler_noise_s",
              "bal_step_s", "bias_offset_hz", "bias_tau_s"]
             + [f"icp_a_code{code}" for code in range(8)]
             + [f"{name}_{index}" for name in ("band_f_vmid_hz", "band_kvco_hz_per_v", "band_kvco2_hz_per_v2")
                for index in range(8)])
    assert sorted(values) == sorted(names)
    assert len(lines) - 1 == len(names)
    assert float(values["icp_a_code3"]) == pytest.approx(210e-6 * 1.1)
    assert float(values["band_f_vmid_hz_2"]) == pytest.approx(3.08e9)
    assert float(values["sampler_noise_s"]) == pytest.approx(9.1e-15)


# Every count reading the logic can get

def test_gain_readings_cover_floor_and_floor_plus_one_of_both_counts():
    # Middle 2046.69 and upper tap 2076.18: four readings, differences 29 to 31
    curve = band(1, 3.123e9, 180e6, -100e6)
    readings = bench.gain_readings(curve, Ladder, 31.25)
    print(f"readings {readings}")
    assert readings == [(2046, 2076, 30), (2046, 2077, 31), (2047, 2076, 29), (2047, 2077, 30)]
    assert bench.gain_counts(curve, Ladder, 31.25) in readings


def test_gain_readings_switch_taps_where_the_middle_count_crosses_2048():
    # Middle 2047.48: 2047 counts the upper tap (2076.97), 2048 the lower one (2006.19)
    curve = band(1, 3.1242e9, 180e6, -100e6)
    assert bench.gain_readings(curve, Ladder, 31.25) == [(2047, 2076, 29), (2047, 2077, 30),
                                                          (2048, 2006, 42), (2048, 2007, 41)]


def test_gain_readings_of_an_exact_count_hold_one_value():
    # 3.125e9 at vmid counts exactly 2048, so only the lower tap: f(0.6) = 3.071e9, 2012.61
    curve = band(0, 3.125e9, 180e6)
    assert bench.gain_readings(curve, Ladder, 31.25) == [(2048, 2012, 36), (2048, 2013, 35)]


def test_loop_for_lowers_the_current_as_the_difference_grows():
    fit = {"icp_a_code": [100e-6 + 20e-6 * code for code in range(8)], "detector_ratio": 1.0, "r_ohm": 6e3,
           "c1_filter_f": 80e-12, "c2_filter_f": 5e-12, "pump_cap_f": 0.1e-12}
    lock = {"kvco_hz_per_v": 150e6, "vtune_cap_f": 1e-12}
    small, code_small, _ = bench.loop_for(fit, lock, 31.25, 30)
    large, code_large, _ = bench.loop_for(fit, lock, 31.25, 42)
    assert (code_small, code_large) == (bench.trim_code(30)[0], bench.trim_code(42)[0])
    assert code_small > code_large
    assert small.icp > large.icp


# Plant file and its distance from the committed one

def plant_values():
    values = {"vtune_min": 0.4, "vtune_max": 1.4, "r_ohm": 6e3, "c1_f": 80e-12, "c2_f": 6e-12,
              "dtc_step_s": 3.5e-12, "sampler_offset_s": -1e-12}
    values |= {f"icp_a_code{code}": 100e-6 + 20e-6 * code for code in range(8)}
    values |= {f"band_f_vmid_hz_{index}": 3.2e9 - 60e6 * index for index in range(8)}
    values |= {f"band_kvco_hz_per_v_{index}": 150e6 for index in range(8)}
    return values


def test_plant_distance_of_equal_plants_is_zero():
    assert bench.plant_distance(plant_values(), plant_values()) == (0.0, "icp_a_code0")


@pytest.mark.parametrize("larger", ["icp", "offset"])
def test_plant_distance_picks_the_largest_field_in_either_order(larger):
    committed, fitted = plant_values(), plant_values()

    # 2 % or 12 % on one code, 10 % of the DTC step on the offset, 3 % of a band's range
    fitted["icp_a_code3"] *= 1.12 if larger == "icp" else 1.02
    fitted["sampler_offset_s"] += 0.35e-12
    fitted["band_f_vmid_hz_2"] += 0.03 * 150e6 * 1.0
    distance, field = bench.plant_distance(fitted, committed)
    if larger == "icp":
        assert (distance, field) == (pytest.approx(12.0), "icp_a_code3")
    else:
        assert (distance, field) == (pytest.approx(10.0), "sampler_offset_s")


def test_plant_distance_reads_a_band_against_its_tuning_range():
    committed, fitted = plant_values(), plant_values()
    fitted["band_f_vmid_hz_5"] -= 6e6
    assert bench.plant_distance(fitted, committed) == (pytest.approx(4.0), "band_f_vmid_hz_5")


def test_plant_distance_with_a_missing_field_fails():
    fitted = plant_values()
    del fitted["c2_f"]
    with pytest.raises(BenchError):
        bench.plant_distance(fitted, plant_values())


def test_read_plant_takes_names_and_numbers_and_refuses_the_rest():
    assert bench.read_plant("# heading\n\nr_ohm 6e3  # note\nc1_f 8e-11\n") == {"r_ohm": 6e3, "c1_f": 8e-11}
    for garbled in ("r_ohm\n", "r_ohm six\n", "r_ohm 1 2\n", "r_ohm 1\nr_ohm 2\n"):
        with pytest.raises(BenchError):
            bench.read_plant(garbled)


def test_plant_heading_names_its_generator():
    class Corner:
        name, vdd, vtune_min, vtune_max = "slow", 1.71, 0.4, 1.31

    fit = {"icp_a_code": [150e-6] * 8, "detector_ratio": 1.0, "cp_mismatch": 0.0, "t_reset_s": 2e-10,
           "r_ohm": 6e3, "c1_filter_f": 8e-11, "c2_f": 6e-12, "dtc_offset_s": 6e-10, "dtc_step_s": 3.5e-12,
           "dtc_inl_s": 2e-12, "sampler_offset_s": 1e-12, "sampler_noise_s": 1e-14, "bal_step_s": 1e-12}
    heading = bench.plant_lines(fit, [band(index, 3.2e9, 150e6) for index in range(8)], Corner)[0]
    assert heading.startswith("# Generated by the model bench (benches/loop.py --model with model/bench.py")
    assert "CORNER=slow" in heading


# Netlist helpers and the runner

def test_subckt_ports_read_continuations_and_skip_parameters(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text("* cell\n.subckt other a b\n.ends\n.subckt cell vdd vss\n+ in out\n+ bias l=1\nr1 in out 1k\n.ends\n")
    assert netlist.subckt_ports(path, "cell") == ["vdd", "vss", "in", "out", "bias"]
    with pytest.raises(netlist.NetlistError):
        netlist.subckt_ports(path, "missing")


def test_instance_follows_the_cell_ports_with_ground_and_renames():
    line = bench.instance("xpfd", "pfd", {"ref": "ref_dly"})
    assert line == "xpfd vdd 0 ref_dly div up upb dn dnb pfd"


def test_balance_code_matches_the_pump_width():
    assert bench.BALANCE_BITS == bench.bits_of("cp", "bal")
    assert (bench.BALANCE_BITS, bench.BALANCE_CODE) == (6, 32)


def test_top_body_leaves_out_the_skipped_blocks_and_their_wires():
    body, kept = bench.top_body(bench.OSCILLATOR_SKIPPED)
    assert "xvco" in kept and "xdiv2" in kept and "xlane3" in kept
    assert not set(kept) & bench.OSCILLATOR_SKIPPED
    assert "cw_ref_dly" not in body and "cw_div " not in body
    assert "cw_i_p i_p 0 20f" in body
    assert re.search(r"\bvss\b", body) is None
    print(f"kept {kept}")


def test_job_count_comes_from_the_environment(monkeypatch):
    monkeypatch.setenv("NGSPICE_JOBS", "2")
    assert runner.job_count() == 2
    monkeypatch.delenv("NGSPICE_JOBS")
    assert runner.job_count() == 3
    for bad in ("0", "two", "1.5"):
        monkeypatch.setenv("NGSPICE_JOBS", bad)
        with pytest.raises(BenchError):
            runner.job_count()


def test_side_by_side_keeps_the_order_and_raises_after_every_task():
    done = []

    def slow():
        import time
        time.sleep(0.05)
        done.append("slow")
        return 2

    assert runner.side_by_side([slow, lambda: 1]) == [2, 1]

    def broken():
        raise BenchError("stopped")

    with pytest.raises(BenchError):
        runner.side_by_side([broken, slow])
    assert done == ["slow", "slow"]


def test_local_lock_takes_out_a_steady_drift():
    # 200 MHz/V about 3.12 GHz at 0.8 V, drifting -0.3 MHz from one plateau to the next
    curve = lambda volts: 3.12e9 + 200e6 * (volts - 0.8)  # noqa: E731
    points = [(0.76, curve(0.76), 1.2e-12 * 0.76), (0.84, curve(0.84) - 0.3e6, 1.2e-12 * 0.84),
              (0.76, curve(0.76) - 0.6e6, 1.2e-12 * 0.76)]
    lock = bench.local_lock(2, 3.125e9, points)
    assert lock["kvco_hz_per_v"] == pytest.approx(200e6)
    assert lock["vtune_cap_f"] == pytest.approx(1.2e-12, abs=1e-18)
    assert lock["vtune_v"] == pytest.approx(0.76 + (3.125e9 - 3.1117e9) / 200e6)
    assert lock["band"] == 2


def test_local_lock_with_a_falling_slope_or_no_charge_fails():
    with pytest.raises(BenchError):
        bench.local_lock(0, 3.1e9, [(0.76, 3.11e9, 0.0), (0.84, 3.10e9, 1e-13), (0.76, 3.11e9, 0.0)])
    with pytest.raises(BenchError):
        bench.local_lock(0, 3.1e9, [(0.76, 3.09e9, 1e-13), (0.84, 3.11e9, 0.0), (0.76, 3.09e9, 1e-13)])
