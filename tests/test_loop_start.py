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
