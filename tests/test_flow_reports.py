"""Flow report reading"""

import json
import os
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))
from run_flow import DESIGN, ReportError, main, read_metrics, slacks, violations  # noqa: E402

CASES = ROOT / "tests" / "cases"


def case(name):
    return read_metrics(CASES / name)


def work_tree(tmp_path, final="flow_finish_setup_miss.json", route="flow_route_clean.json"):
    logs = tmp_path / "logs" / DESIGN
    logs.mkdir(parents=True)
    if final:
        shutil.copy(CASES / final, logs / "6_report.json")
    if route:
        shutil.copy(CASES / route, logs / "5_2_route.json")
    return logs


def test_setup_miss_reads_both_slacks():
    assert slacks(case("flow_finish_setup_miss.json")) == (-0.527541, 0.176365)


def test_hold_miss_keeps_setup_and_hold_apart():
    assert slacks(case("flow_finish_hold_miss.json")) == (0.412, -0.083)


def test_clean_route_takes_the_last_count_not_an_iteration():
    assert violations(case("flow_route_clean.json")) == 0


def test_route_adds_drc_errors_and_antenna_nets():
    assert violations(case("flow_route_dirty.json")) == 5


def test_main_prints_the_three_figures(tmp_path, capsys):
    work_tree(tmp_path, "flow_finish_hold_miss.json", "flow_route_dirty.json")
    assert main(["--work", str(tmp_path), "--reports-only"]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = 0.412",
        "hold_slack_ns = -0.083",
        "violations = 5",
    ]


@pytest.mark.parametrize("final, route", [
    (None, "flow_route_clean.json"),
    ("flow_finish_setup_miss.json", None),
])
def test_missing_report_fails(tmp_path, capsys, final, route):
    work_tree(tmp_path, final, route)
    assert main(["--work", str(tmp_path), "--reports-only"]) == 1
    assert capsys.readouterr().out == ""


def test_truncated_report_fails(tmp_path, capsys):
    logs = work_tree(tmp_path)
    text = (logs / "6_report.json").read_text()
    (logs / "6_report.json").write_text(text[: len(text) // 2])
    assert main(["--work", str(tmp_path), "--reports-only"]) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("value", [None, "-0.5", 1e30, float("nan"), True])
def test_setup_slack_that_is_no_number_fails(value):
    final = case("flow_finish_setup_miss.json")
    final["finish__timing__setup__ws"] = value
    with pytest.raises(ReportError):
        slacks(final)


def test_missing_hold_slack_fails():
    final = case("flow_finish_setup_miss.json")
    del final["finish__timing__hold__ws"]
    with pytest.raises(ReportError):
        slacks(final)


@pytest.mark.parametrize("key, value", [
    ("detailedroute__route__drc_errors", -1),
    ("detailedroute__route__drc_errors", 2.5),
    ("detailedroute__antenna__violating__nets", None),
])
def test_route_count_that_is_no_count_fails(key, value):
    route = case("flow_route_clean.json")
    if value is None:
        del route[key]
    else:
        route[key] = value
    with pytest.raises(ReportError):
        violations(route)


def test_report_that_is_no_object_fails(tmp_path):
    path = tmp_path / "6_report.json"
    path.write_text(json.dumps([0.1, 0.2]))
    with pytest.raises(ReportError):
        read_metrics(path)


def fake_flow(tmp_path, monkeypatch, recipe):
    """A flow home whose finish target runs recipe, with stand-ins for the tools and kit"""
    home = tmp_path / "flow_home"
    home.mkdir()
    (home / "Makefile").write_text("finish:\n" + "".join(f"\t{line}\n" for line in recipe))
    tools = tmp_path / "tools"
    tools.mkdir()
    for tool in ("yosys", "openroad", "klayout"):
        (tools / tool).write_text("#!/bin/sh\nexit 0\n")
        (tools / tool).chmod(0o755)
    liberty = tmp_path / "pdk" / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    liberty.mkdir(parents=True)
    for corner in ("ss_100C_1v60", "ff_n40C_1v95"):
        (liberty / f"sky130_fd_sc_hd__{corner}.lib").write_text("")
    monkeypatch.setenv("FLOW_HOME", str(home))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    return tmp_path / "work"


def test_flow_run_passes_its_work_home_and_reads_the_new_reports(tmp_path, monkeypatch, capsys):
    logs = f"$(WORK_HOME)/logs/{DESIGN}"
    work = fake_flow(tmp_path, monkeypatch, [
        f"mkdir -p {logs}",
        f"cp {CASES}/flow_finish_hold_miss.json {logs}/6_report.json",
        f"cp {CASES}/flow_route_dirty.json {logs}/5_2_route.json",
    ])
    assert main(["--work", str(work)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = 0.412",
        "hold_slack_ns = -0.083",
        "violations = 5",
    ]


def test_failed_flow_step_fails(tmp_path, monkeypatch, capsys):
    work = fake_flow(tmp_path, monkeypatch, ["exit 3"])
    assert main(["--work", str(work)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "flow failed" in captured.err


def test_earlier_reports_are_not_read_again(tmp_path, monkeypatch, capsys):
    work = fake_flow(tmp_path, monkeypatch, ["true"])
    work_tree(work, "flow_finish_hold_miss.json", "flow_route_clean.json")
    assert main(["--work", str(work)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "missing report" in captured.err


def test_missing_flow_home_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    assert main(["--work", str(tmp_path / "work")]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "FLOW_HOME is not set" in captured.err


def test_missing_slow_liberty_fails(tmp_path, monkeypatch, capsys):
    work = fake_flow(tmp_path, monkeypatch, ["true"])
    (tmp_path / "pdk" / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
     / "sky130_fd_sc_hd__ss_100C_1v60.lib").unlink()
    assert main(["--work", str(work)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "no ss_100C_1v60 Liberty" in captured.err


def test_missing_openroad_fails(tmp_path, monkeypatch, capsys):
    work = fake_flow(tmp_path, monkeypatch, ["true"])
    tools = tmp_path / "tools"
    (tools / "openroad").unlink()
    (tools / "make").symlink_to(shutil.which("make"))
    monkeypatch.setenv("PATH", str(tools))
    assert main(["--work", str(work)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "openroad is not on PATH" in captured.err
