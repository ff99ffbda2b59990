"""Loop bench start state"""

import sys
from pathlib import Path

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
    presets = {"vtune": 0.9, "state": state, "inductors": ["l.xtop.xcoil.l1"]}
    if not hold:
        presets["restart"] = {"state": state, "currents": {"l.xtop.xcoil.l1": 0.02}}
    return loop.top_start(corner, presets, 50e-9, hold)


def test_prerun_holds_vtune_for_a_while_and_the_detector_idle():
    deck = start_deck(hold=True).splitlines()
    assert "vhold hold_level 0 0.90000" in deck
    assert "shold xtop.vtune hold_level release 0 hold_switch" in deck
    assert "vrelease release 0 pwl(0 {vdd} 2e-08 {vdd} 2.001e-08 0)" in deck
    for line in ["vhold_up xtop.up 0 0", "vhold_upb xtop.upb 0 {vdd}", "vhold_dn xtop.dn 0 0",
                 "vhold_dnb xtop.dnb 0 {vdd}"]:
        assert line in deck
    assert "write prerun.raw" in deck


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
