"""Loop equation tests"""

import math

import pytest

from model.equations import Loop, LoopError, design_filter

PLAN = dict(icp=200e-6, kvco=100e6, r=13e3, c1=37e-12, c2=2.9e-12, ratio=31.25)


def test_plan_filter_gives_its_crossover_margin_and_bandwidth():
    loop = Loop(**PLAN)
    print(f"plan filter: {loop.crossover_hz() / 1e6:.3f} MHz, {loop.phase_margin_deg():.1f} deg, "
          f"{loop.bandwidth_hz() / 1e6:.3f} MHz")
    assert loop.crossover_hz() == pytest.approx(1.23e6, rel=0.01)
    assert loop.phase_margin_deg() == pytest.approx(57, abs=1)
    assert loop.bandwidth_hz() == pytest.approx(2.0e6, rel=0.01)


def test_first_filter_misses_the_window():
    loop = Loop(**{**PLAN, "r": 21e3, "c1": 14e-12, "c2": 1.1e-12})
    assert loop.crossover_hz() == pytest.approx(1.99e6, rel=0.01)
    assert loop.phase_margin_deg() == pytest.approx(56.2, abs=0.2)
    assert loop.bandwidth_hz() == pytest.approx(3.33e6, rel=0.01)


def test_window_holds_from_075_to_122_times_the_gain():
    loop = Loop(**PLAN)
    assert loop.scaled(0.75).bandwidth_hz() == pytest.approx(1.51e6, rel=0.01)
    assert loop.scaled(1.22).bandwidth_hz() == pytest.approx(2.45e6, rel=0.01)


def test_two_megahertz_crossover_at_sixty_degrees_is_three_at_minus_three_db():
    r, c1, c2 = design_filter(2e6, math.tan(math.radians(75)), 200e-6, 100e6, 31.25)
    loop = Loop(icp=200e-6, kvco=100e6, r=r, c1=c1, c2=c2, ratio=31.25, delay=0)
    assert loop.crossover_hz() == pytest.approx(2e6, rel=1e-3)
    assert loop.phase_margin_deg() == pytest.approx(60, abs=0.1)
    assert loop.bandwidth_hz() == pytest.approx(3.1e6, rel=0.02)


def test_design_filter_returns_the_plan_values():
    r, c1, c2 = design_filter(1.23e6, 3.73, 200e-6, 100e6, 31.25)
    assert r == pytest.approx(13e3, rel=0.01)
    assert c1 == pytest.approx(37e-12, rel=0.01)
    assert c2 == pytest.approx(2.9e-12, rel=0.02)


def test_delay_costs_phase_and_gain_moves_bandwidth_up():
    loop = Loop(**PLAN)
    assert Loop(**PLAN, delay=0).phase_margin_deg() > loop.phase_margin_deg()
    assert loop.scaled(2).bandwidth_hz() > loop.bandwidth_hz() > loop.scaled(0.5).bandwidth_hz()


def test_vtune_capacitance_in_c2_lowers_the_margin():
    loop = Loop(**PLAN)
    loaded = Loop(**{**PLAN, "c2": 2.9e-12 + 0.6e-12})
    assert loaded.phase_margin_deg() < loop.phase_margin_deg() - 1


@pytest.mark.parametrize("name, value", [("icp", 0), ("kvco", -1e6), ("c2", float("nan")), ("ratio", float("inf"))])
def test_bad_parameters_fail(name, value):
    with pytest.raises(LoopError):
        Loop(**{**PLAN, name: value})


def test_loop_without_a_crossing_fails():
    with pytest.raises(LoopError):
        Loop(**{**PLAN, "icp": 1e-15}).crossover_hz()
