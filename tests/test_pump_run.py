"""Pump bench runner tests"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import pump_run  # noqa: E402
from pump_run import PumpBenchError  # noqa: E402

DC_LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
icp_up_ua = 209.739
icp_code3_ua = 209.659
icp_up_mid_ua = 209.62
force_hi_v          =  1.198387e+00
pump_failures = 0
"""
DETECTOR_LOG = "reset_ps = 191.828\ndetector_charge_fc_0 = 0.359185\npump_failures = 0\n"


def test_figure_lines_keep_echoed_figures_only():
    print("checking which log lines are figures")
    lines = pump_run.figure_lines(DC_LOG)
    assert lines == ["icp_up_ua = 209.739", "icp_code3_ua = 209.659", "icp_up_mid_ua = 209.62", "pump_failures = 0"]


def test_figure_reads_its_own_name():
    print("reading one figure among similar names")
    assert pump_run.figure(DC_LOG, "icp_up_ua") == pytest.approx(209.739)
    assert pump_run.figure(DC_LOG, "icp_up_mid_ua") == pytest.approx(209.62)


def test_missing_or_repeated_figure_fails():
    print("checking a missing and a repeated figure")
    with pytest.raises(PumpBenchError):
        pump_run.figure(DC_LOG, "reset_ps")
    with pytest.raises(PumpBenchError):
        pump_run.figure(DC_LOG + "icp_up_ua = 1\n", "icp_up_ua")


def test_garbled_figure_fails():
    print("checking a figure that is not a number")
    with pytest.raises(PumpBenchError):
        pump_run.figure_lines("reset_ps = 19l.8\n")


def test_pulse_params_carry_each_value_to_its_own_name():
    print("checking the pulse deck's parameters")
    text = pump_run.pulse_params(DC_LOG, DETECTOR_LOG)
    assert ".param overlap=191.828p" in text
    assert "icp_mid_ua=209.659 " in text
    assert text.endswith("up_mid_ua=209.62")


def test_pulse_params_fail_without_their_figures():
    print("checking the pulse deck's parameters from incomplete logs")
    with pytest.raises(PumpBenchError):
        pump_run.pulse_params(DC_LOG, "pump_failures = 0\n")
    with pytest.raises(PumpBenchError):
        pump_run.pulse_params("icp_code3_ua = 209.659\n", DETECTOR_LOG)


def test_pulse_params_reject_a_current_that_is_not_a_number():
    print("checking a reference current printed as nan")
    with pytest.raises(PumpBenchError):
        pump_run.pulse_params(DC_LOG.replace("icp_code3_ua = 209.659", "icp_code3_ua = nan"), DETECTOR_LOG)


def test_pulse_params_reject_a_reset_pulse_in_seconds():
    print("checking a reset pulse printed without its prefix")
    with pytest.raises(PumpBenchError):
        pump_run.pulse_params(DC_LOG, "reset_ps = 1.91828e-10\n")


def test_log_check_passes_a_finished_deck():
    print("checking a finished deck")
    pump_run.check_log("dc", DC_LOG, 0)


def test_log_check_fails_an_unfinished_or_failed_deck():
    print("checking failed decks")
    with pytest.raises(PumpBenchError):
        pump_run.check_log("dc", DC_LOG.replace("pump_failures = 0\n", ""), 0)
    with pytest.raises(PumpBenchError):
        pump_run.check_log("dc", DC_LOG, 1)
    with pytest.raises(PumpBenchError):
        pump_run.check_log("pulse", "Error: incomplete or empty netlist\n" + DC_LOG, 0)
    with pytest.raises(PumpBenchError):
        pump_run.check_log("dc", "error: the balance sweep did not finish\n" + DC_LOG, 0)


def balance_log(steps, icp_ua=200.0):
    return "".join(f"balance_step_ps = {step}\n" for step in steps) + f"icp_code3_ua = {icp_ua}\npump_failures = 0\n"


def test_balance_cancel_counts_steps_against_the_charge():
    print("checking the balance code that cancels a known charge")
    dc_log = balance_log([0.9] * 63)
    offset, code = pump_run.balance_cancel(dc_log, "detector_charge_fc_0 = 0.9\n")
    assert offset == pytest.approx(5.0)
    assert code == 27
    offset, code = pump_run.balance_cancel(dc_log, "detector_charge_fc_0 = -0.9\n")
    assert offset == pytest.approx(-5.0)
    assert code == 37


def test_balance_cancel_takes_its_zero_from_the_sweep():
    print("checking the zero code of a five-bit sweep")
    offset, code = pump_run.balance_cancel(balance_log([1.0] * 31, 100.0), "detector_charge_fc_0 = 0.3\n")
    assert offset == pytest.approx(3.0)
    assert code == 13


def test_balance_cancel_fails_without_its_figures():
    print("checking the balance code from incomplete or garbled logs")
    with pytest.raises(PumpBenchError):
        pump_run.balance_cancel(balance_log([0.9] * 63), "pump_failures = 0\n")
    with pytest.raises(PumpBenchError):
        pump_run.balance_cancel(balance_log([]), "detector_charge_fc_0 = 0.9\n")
    with pytest.raises(PumpBenchError):
        pump_run.balance_cancel(balance_log([0.9] * 62 + ["nan"]), "detector_charge_fc_0 = 0.9\n")
    with pytest.raises(PumpBenchError):
        pump_run.balance_cancel(balance_log([-0.9] * 63), "detector_charge_fc_0 = 0.9\n")
