"""Loop bench start state"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "benches"), str(ROOT)]
from loop import initial_condition_node  # noqa: E402


def test_plain_and_standard_cell_nodes_take_initial_conditions():
    assert initial_condition_node("xtop.bias")
    assert initial_condition_node("xtop.xmmd.xcap0.a_27_47#")
    assert initial_condition_node("xb_bal0.a_193_47#")


def test_branches_bodies_and_charge_nodes_do_not():
    assert not initial_condition_node("vdd#branch")
    assert not initial_condition_node("alevels#branch_1_0")
    assert not initial_condition_node("m.xtop.xmmd.xcap0.x1.msky130_fd_pr__nfet_01v8#body")
    assert not initial_condition_node("xtop.xvco.xvn1.cg_int1")
    assert not initial_condition_node("xtop.xvco.xvn1.cg_int2")


def start_deck(hold):
    from types import SimpleNamespace
    import loop
    corner = SimpleNamespace(vdd=1.8, vmid=0.9)
    state = {f"xtop.{node}": 0.0 for node in loop.DETECTOR_IDLE} | {"xtop.vtune": 0.9, "xtop.bias": 0.78}
    presets = {"vtune": 0.9, "kvco": 200e6, "state": state, "inductors": ["l.xtop.xcoil.l1"]}
    if not hold:
        presets["restart"] = {"state": state, "currents": {"l.xtop.xcoil.l1": 0.02}}
    return loop.top_start(corner, presets, 50e-9, hold)


def test_prerun_holds_vtune_for_a_while_and_the_detector_idle():
    deck = start_deck(hold=True).splitlines()
    assert "vhold hold_level 0 0.90000" in deck
    assert "shold xtop.vtune hold_level release 0 hold_switch" in deck
    assert "vrelease release 0 pwl(0 {vdd} 2.8e-08 {vdd} 2.801e-08 0)" in deck
    for line in ["vhold_up xtop.up 0 0", "vhold_upb xtop.upb 0 {vdd}", "vhold_dn xtop.dn 0 0",
                 "vhold_dnb xtop.dnb 0 {vdd}"]:
        assert line in deck
    assert "write prerun.raw" in deck


def test_prerun_moves_its_hold_level_between_two_readings():
    deck = start_deck(hold=True).splitlines()
    stops = [line for line in deck if line.startswith("stop when time")]
    assert stops == ["stop when time = 1.2e-08", "stop when time = 2.3e-08"]
    assert deck.index(stops[-1]) < deck.index(next(line for line in deck if line.startswith("tran ")))
    assert deck.count("resume") == 2
    assert [line for line in deck if line.startswith("alter vhold")] == ["alter vhold dc = $&hold_b_v",
                                                                         "alter vhold dc = $&hold_c_v"]
    assert "meas tran hold_a_last when v(xtop.tank_p)=v(xtop.tank_n) rise=17 td=6e-09" in deck
    assert "let hold_move = (3.125000e+09 - hold_a_hz) / 2.000000e+08" in deck
    assert deck.index("unlet hold_a_v hold_a_hz hold_b_v hold_b_hz hold_slope hold_c_v hold_move hold_probe "
                      "hold_a_first hold_a_last hold_b_first hold_b_last") < deck.index("write prerun.raw")


def test_restarted_run_holds_nothing_and_carries_the_coil_current():
    deck = start_deck(hold=False)
    assert "vhold" not in deck
    assert "alter @l.xtop.xcoil.l1[ic] = 0.02" in deck
    assert ".ic v(xtop.up)=0" in deck and ".ic v(xtop.upb)=1.8" in deck


OLD_WRAPPER = """
    output logic [4:0] ratio,
    output logic [3:0] bal,
    output logic [1:0] force_code, // force0 is bit 0
    output logic       late_used,
    output logic       locked
"""


def test_logic_outputs_follow_the_wrapper_in_either_version():
    import loop
    assert loop.logic_outputs(OLD_WRAPPER) == ["r4", "r3", "r2", "r1", "r0", "bal3", "bal2", "bal1", "bal0",
                                               "force1", "force0", "late_used", "locked"]
    new = OLD_WRAPPER.replace("[3:0] bal", "[4:0] bal").replace("locked\n", "locked,\n    output logic settle\n")
    names = loop.logic_outputs(new)
    assert names[5] == "bal4" and names[-2:] == ["locked", "settle"]


def test_logic_outputs_of_a_wrapper_without_outputs_fail():
    import loop
    import pytest
    with pytest.raises(SystemExit):
        loop.logic_outputs("module m (input logic a);\nendmodule\n")


def test_controls_the_logic_lacks_are_held_at_their_presets():
    import loop
    presets = {"bal": 16}
    assert loop.held_level("bal4", presets) and not loop.held_level("bal3", presets)
    assert not loop.held_level("settle", presets)
    assert loop.held_level("bal0", {"bal": 11}) and not loop.held_level("bal2", {"bal": 11})


def test_top_ports_carry_the_fifth_balance_bit_and_settle():
    import loop
    ports = loop.TOP_PORTS
    assert ports.index("bal4") == ports.index("bal3") + 1
    assert ports.index("settle") == ports.index("force1") + 1
    assert {"bal4", "settle"} <= set(loop.ANALOG_CONTROLS)


def test_prerun_reference_follows_the_divider_and_is_low_at_each_restart():
    import loop
    text = loop.prerun_reference()
    assert "aref div 0 0 ref_src ref_shot" in text
    assert "rise_delay=2.5000e-09" in text and "pw_array=[5.0000e-09 5.0000e-09]" in text

    # High from 2.5 ns to 7.5 ns after each divider edge, so low 0.3 ns after the next
    assert loop.PRERUN_REF_DELAY + loop.T_REF / 2 < loop.T_REF - 1e-9
    assert loop.PRERUN_REF_DELAY > loop.RESTART_AFTER_EDGE + 1e-9


def test_oscillator_state_takes_the_top_names_and_keeps_the_lane_loads():
    import numpy as np
    import loop
    last = np.array([0.0, 1.0])
    vectors = {"time": last, "v(tank_p)": last, "v(xvco.vgate)": last, "v(xlane2.cmos90)": last,
               "v(xs1_90.tail)": last, "v(vtune)": last, "v(vdd)": last, "v(bank1)": last, "v(settle)": last,
               "v(settle_in)": last, "v(xbsettle.a_27_47#)": last, "i(l.xcoil.l1)": last * 0.02,
               "i(vvt)": last, "vdd#branch": last}
    voltages, currents = loop.oscillator_names(vectors)
    assert voltages == {"xtop.tank_p": 1.0, "xtop.xvco.vgate": 1.0, "xtop.xlane2.cmos90": 1.0, "xs1_90.tail": 1.0}
    assert currents == {"l.xtop.xcoil.l1": 0.02}


def plant_corner(tmp_path, monkeypatch, vdd=1.8):
    from types import SimpleNamespace
    import loop
    import model.bench
    (tmp_path / "tests" / "cases").mkdir(parents=True)
    lines = ["# made up for the test", "vdd 1.8"]
    for index in range(model.bench.BANDS):
        lines += [f"band_f_vmid_hz_{index} {3.2e9 - 60e6 * index:.9g}", f"band_kvco_hz_per_v_{index} {200e6 - index * 1e6:.9g}",
                  f"band_kvco2_hz_per_v2_{index} {-30e6:.9g}"]
    (tmp_path / "tests" / "cases" / "plant_tt.txt").write_text("\n".join(lines) + "\n")
    monkeypatch.setattr(loop, "ROOT", tmp_path)
    return SimpleNamespace(name="tt", vdd=vdd, vmid=vdd / 2, vtune_min=0.4, vtune_max=vdd - 0.4)


def test_committed_plant_gives_each_band_its_curve(tmp_path, monkeypatch):
    import loop
    corner = plant_corner(tmp_path, monkeypatch)
    path, bands = loop.committed_plant(corner)
    assert path.name == "plant_tt.txt" and len(bands) == 8
    assert bands[3].f_mid == pytest.approx(3.02e9) and bands[3].kvco == pytest.approx(197e6)
    assert bands[3].kvco2 == pytest.approx(-30e6, rel=1e-6)
    assert bands[3].frequency(1.1) == pytest.approx(3.02e9 + 0.2 * 197e6 - 0.04 * 30e6)


def test_committed_plant_of_another_supply_or_with_a_field_missing_fails(tmp_path, monkeypatch):
    import loop
    corner = plant_corner(tmp_path, monkeypatch, vdd=1.71)
    with pytest.raises(SystemExit):
        loop.committed_plant(corner)
    corner.vdd, corner.vmid = 1.8, 0.9
    path = tmp_path / "tests" / "cases" / "plant_tt.txt"
    path.write_text(path.read_text().replace("band_kvco_hz_per_v_5", "band_kvco_hz_per_v_9"))
    with pytest.raises(SystemExit):
        loop.committed_plant(corner)
    path.unlink()
    with pytest.raises(SystemExit):
        loop.committed_plant(corner)


def test_presets_start_the_oscillator_deck_above_the_lock_point_by_its_step():
    from types import SimpleNamespace
    import loop
    import model.bench
    curve = model.bench.Band(2, 0.9, [(volts, 3.125e9 + 220e6 * (volts - 0.8), 0.0) for volts in (0.6, 0.9, 1.2)])
    lock = {"band": 2, "vtune_v": 0.8, "kvco_hz_per_v": 220e6, "vtune_cap_f": 1.2e-12, "icp_code": 2,
            "loop": SimpleNamespace(icp=200e-6)}
    fit = {"lock": lock, "bands": {2: curve}, "c1_f": 80e-12, "c2_f": 6e-12, "dtc_step_s": 3.5e-12,
           "dtc_offset_s": 660e-12}
    presets = loop.loop_presets(SimpleNamespace(vdd=1.8), fit)

    # 3.125 GHz x 0.3195 % at 10 ps is 9.98 MHz, 45.4 mV at 220 MHz/V
    assert presets["vtune"] == pytest.approx(0.8 + 0.04538, abs=2e-5)
    assert presets["lock_vtune"] == pytest.approx(0.8, abs=1e-9)
    assert presets["offset_delay"] == pytest.approx(660e-12 + 254 * 3.5e-12)


def synthetic_run(volts, drift, stop=110e-9, step=2e-12):
    """A top run whose tank follows vtune at 250 MHz/V plus a drift, with reference edges every 10 ns."""
    import numpy as np
    time = np.arange(0, stop, step)
    frequency = 3.1e9 + 250e6 * volts(time) + drift * time
    phase = 2 * np.pi * np.concatenate([[0.0], np.cumsum(frequency[:-1] * step)])
    import measure
    waves = {"v(xtop.tank_p)": 0.9 + 0.4 * np.sin(phase), "v(xtop.tank_n)": 0.9 - 0.4 * np.sin(phase),
             "v(xtop.vtune)": volts(time)}
    tank = measure.crossings(time, waves["v(xtop.tank_p)"] - waves["v(xtop.tank_n)"], 0.0, "rise")
    return {"time": time, "waves": waves, "tank": tank, "vtune_wave": waves["v(xtop.vtune)"],
            "ref": 9.9e-9 + 10e-9 * np.arange(10)}


@pytest.mark.parametrize("drift", [1.5e12, -1.5e12])
def test_top_drift_reads_a_shared_drift_beside_opposite_vtune_moves(drift):
    import numpy as np
    import loop
    kicks = lambda time: np.floor(np.maximum(time - 9.9e-9, 0) / 10e-9 + 1) * (time > 9.9e-9)  # noqa: E731
    rising = synthetic_run(lambda time: 0.8 + 1e-3 * kicks(time), drift)
    falling = synthetic_run(lambda time: 0.8 - 0.8e-3 * kicks(time), drift)
    restart = {"time": 36.9e-9, "free": 33e-9, "windows": (np.zeros(0),) * 3}
    move, slope, covered = loop.top_drift(restart, (falling, rising))
    print(f"move {move / 1e6:.4f} MHz, slope {slope / 1e6:.2f} MHz/V, record {covered * 1e9:.1f} ns")
    assert slope == pytest.approx(250e6, rel=2e-3)
    assert covered == pytest.approx(110e-9, abs=0.01e-9)

    # The windows' centres lie about 100 ns apart at most, within 3 % of 0.15 MHz
    assert move == pytest.approx(abs(drift) * 100e-9, rel=0.03)


def test_top_drift_of_a_short_record_or_runs_that_stay_together_fails():
    import numpy as np
    import loop
    from measure import MeasureError
    same = synthetic_run(lambda time: 0.8 + 0 * time, 0.0)
    restart = {"time": 36.9e-9, "free": 33e-9, "windows": (np.zeros(0),) * 3}
    with pytest.raises(MeasureError):
        loop.top_drift(restart, (same, same))
    short = synthetic_run(lambda time: 0.8 + 1e7 * time, 0.0, stop=80e-9)
    low = synthetic_run(lambda time: 0.8 - 1e7 * time, 0.0, stop=80e-9)
    short["ref"], low["ref"] = short["ref"][:7], low["ref"][:7]
    with pytest.raises(MeasureError):
        loop.top_drift(restart, (short, low))
