"""ngspice log rules"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model.runner import failed_lines  # noqa: E402

COSH = "Error: -740.143 out of range for cosh"


def test_cosh_during_stepping_of_a_finished_transient_is_accepted():
    log = f"Note: Starting source stepping\n{COSH}\nNote: Source stepping completed\nNo. of Data Rows : 504\n"
    assert failed_lines(log) == []


def test_cosh_without_a_finished_transient_fails():
    log = f"Note: Starting dynamic gmin stepping\n{COSH}\nNote: Transient op started\n"
    assert failed_lines(log) == [COSH]


def test_other_errors_fail_even_when_finished():
    log = "Error: unknown subckt: xdut\nNo. of Data Rows : 10\n"
    assert failed_lines(log) == ["Error: unknown subckt: xdut"]


def test_aborted_and_small_timestep_fail():
    log = "doAnalyses: TRAN:  Timestep too small; time = 1e-09\nsimulation(s) aborted\nNo. of Data Rows : 3\n"
    assert len(failed_lines(log)) == 2


def test_clean_log_passes():
    assert failed_lines("Note: Simulation executed from .control section\nNo. of Data Rows : 7\n") == []
