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
