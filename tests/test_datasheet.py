"""Datasheet generator"""

import hashlib
import json
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
import datasheet  # noqa: E402
from datasheet import DatasheetError  # noqa: E402

CASES = ROOT / "tests" / "cases"
CONFIG = "tests/cases/datasheet_config.toml"


def configuration():
    return datasheet.read_configuration(ROOT, CONFIG)


def report(case="datasheet_run"):
    return datasheet.read_report(CASES / case / "lobbyclock", configuration())


def judged(loaded=None):
    config = configuration()
    loaded = loaded or report()
    extracted = datasheet.extracted_in_run(loaded, config)
    rows = datasheet.judge_rows(config, loaded, lambda row: datasheet.source_of(row, config, extracted, ROOT))
    return {row["name"]: row for row in rows}


# Statuses

def test_met_missed_and_pending_rows():
    rows = judged()
    print("statuses:", {name: row["status"] for name, row in rows.items()})
    assert rows["vco_low_edge"]["status"] == "met"
    assert rows["dtc_range"]["status"] == "missed"
    assert "650 ps (at least 700)" in rows["dtc_range"]["reason"]
    assert rows["logic_bench"]["status"] == "pending"
    assert rows["logic_bench"]["reason"] == "2 failures in one listed miss"
    assert rows["jitter"]["status"] == "pending"
    assert rows["jitter_stretch"]["status"] == "not measured (stretch)"


def test_figures_by_corner():
    rows = judged()
    assert rows["vco_low_edge"]["corners"] == {"tt": "2.774", "slow": "2.639", "fast": "2.907"}
    assert rows["dtc_range"]["corners"]["fast"] == "650"
    assert rows["jitter"]["corners"] == {"tt": "", "slow": "", "fast": ""}


def test_quadrature_rows_name_their_node():
    config = configuration()
    loaded = report()
    config["spec"].append({"name": "quadrature", "figure": "quadrature.error_deg", "max": 2, "unit": "deg",
                           "samples": 30, "about": "Quadrature error over mismatch"})
    loaded["checks"]["spec"]["items"].append({"name": "quadrature", "status": "pass", "text": "0.69 deg"})
    loaded["values"]["quadrature"] = [("tt", "tt, sample 1", 0.69, "deg", "schematic")]
    rows = {row["name"]: row for row in datasheet.judge_rows(config, loaded, lambda row: "`quadrature`")}
    assert rows["quadrature"]["about"] == "Quadrature error over mismatch, at the divide-by-2's outputs"
    assert rows["dtc_range"]["about"] == "DTC full-scale range"


def test_range_at_a_corner_in_either_order():
    rows = judged()
    # tt lists the greater value first, slow the lesser
    assert rows["pfd_reset_pulse"]["corners"]["tt"] == "191.5 to 192.3"
    assert rows["pfd_reset_pulse"]["corners"]["slow"] == "238.7 to 240.2"
    assert rows["pfd_reset_pulse"]["corners"]["fast"] == "164.8"


def test_limits_keep_their_side():
    row = {"name": "edge", "max": 3.0}
    assert datasheet.within(row, 2.9) and not datasheet.within(row, 3.1)
    row = {"name": "range", "min": 700}
    assert datasheet.within(row, 833.7) and not datasheet.within(row, 650)
    assert datasheet.limit_text({"name": "pulse", "min": 150, "max": 250}) == "150 to 250"
    assert datasheet.limit_text({"name": "spur", "max": -42}) == "at most -42"
    with pytest.raises(DatasheetError):
        datasheet.limit_text({"name": "bare"})


# Missing and garbled input

def test_passed_row_without_figure_fails():
    with pytest.raises(DatasheetError, match="vco_low_edge passed with no figure"):
        judged(report("datasheet_missing_figure"))


def test_passed_row_outside_its_limit_fails():
    loaded = report()
    loaded["values"]["vco_low_edge"][2] = ("fast", "fast", 3.2, "GHz", "schematic")
    with pytest.raises(DatasheetError, match="outside its limit"):
        judged(loaded)


def test_worst_figure_not_among_values_fails():
    loaded = report()
    loaded["figures"]["spec.dtc_range"] = 1300.0
    with pytest.raises(DatasheetError, match="worst dtc_range"):
        judged(loaded)


def test_row_without_item_fails():
    loaded = report()
    loaded["checks"]["spec"]["items"] = [item for item in loaded["checks"]["spec"]["items"] if item["name"] != "dtc_range"]
    with pytest.raises(DatasheetError, match="dtc_range has no item"):
        judged(loaded)


def test_garbled_report_fails():
    with pytest.raises(DatasheetError, match="not JSON"):
        report("datasheet_garbled")


def test_report_without_checks_fails(tmp_path):
    folder = tmp_path / "lobbyclock"
    shutil.copytree(CASES / "datasheet_run" / "lobbyclock", folder)
    text = json.loads((folder / "report.json").read_text())
    del text["checks"]
    (folder / "report.json").write_text(json.dumps(text))
    with pytest.raises(DatasheetError, match="'checks' is missing"):
        datasheet.read_report(folder, configuration())


def test_missing_report_names_its_command(tmp_path):
    with pytest.raises(DatasheetError, match="signoff run tests/cases/datasheet_config.toml"):
        datasheet.read_report(tmp_path / "lobbyclock", configuration())


def test_garbled_value_fails(tmp_path):
    folder = tmp_path / "lobbyclock"
    shutil.copytree(CASES / "datasheet_run" / "lobbyclock", folder)
    values = folder / "spec" / "values.csv"
    values.write_text(values.read_text().replace("2.77361", "2.77x"))
    with pytest.raises(DatasheetError, match="not a number"):
        datasheet.read_report(folder, configuration())


def test_unknown_corner_fails(tmp_path):
    folder = tmp_path / "lobbyclock"
    shutil.copytree(CASES / "datasheet_run" / "lobbyclock", folder)
    values = folder / "spec" / "values.csv"
    values.write_text(values.read_text().replace("dtc_range,slow", "dtc_range,nokit_slow"))
    with pytest.raises(DatasheetError, match="unknown row or corner"):
        datasheet.read_report(folder, configuration())


# Sources

def test_bench_holding_the_drawn_block_reads_extracted():
    rows = judged()
    print("sources:", {name: row["source"] for name, row in rows.items()})
    assert rows["vco_low_edge"]["source"] == "`vco`, schematic (divide-by-2 extracted)"
    assert rows["dtc_range"]["source"] == "`dtc`, schematic"
    assert rows["jitter"]["source"] == "`model`, model fitted to the schematic benches (divide-by-2 extracted)"
    assert rows["logic_bench"]["source"] == "`logic`, RTL around the real-number plant"


def test_run_without_the_layout_reads_schematic():
    loaded = report()
    del loaded["inputs"]["build/div2.gds"]
    rows = judged(loaded)
    assert rows["vco_low_edge"]["source"] == "`vco`, schematic"


def test_figure_key_overrides_its_bench():
    config = configuration()
    row = {"name": "lock_corners", "figure": "loop.phase_error_ps"}
    assert "settling run" in datasheet.source_of(row, config, set(), ROOT)
    row = {"name": "lock_count_corners", "figure": "loop.count_errors"}
    assert "ten-cycle transistor runs" in datasheet.source_of(row, config, set(), ROOT)


def test_analog_configuration_is_the_extracted_layout():
    config = configuration() | {"kind": "analog"}
    row = {"name": "quadrature_drawn", "figure": "quadrature.error_deg"}
    assert datasheet.source_of(row, config, {"div2"}, ROOT) == "`quadrature`, extracted layout"


def test_bench_without_source_fails():
    with pytest.raises(DatasheetError, match="no source"):
        datasheet.source_of({"name": "odd", "figure": "nobench.value"}, configuration(), set(), ROOT)


def test_deck_instances_through_includes():
    cells = datasheet.subckt_instances(CASES / "datasheet_vco.sp", ROOT)
    assert cells == {"vco", "div2"}
    assert datasheet.subckt_instances(CASES / "datasheet_dtc.sp", ROOT) == {"dtc"}


# Runs

def test_run_inputs_against_the_tree(tmp_path):
    deck = tmp_path / "benches" / "vco.sp"
    deck.parent.mkdir()
    deck.write_text("* deck\n")
    digest = hashlib.sha256(deck.read_bytes()).hexdigest()
    path = tmp_path / "report.json"
    path.write_text("{}")
    loaded = {"name": "lobbyclock", "verdict": "OPEN", "version": "1.6c", "path": path,
              "inputs": {"benches/vco.sp": digest}}
    assert datasheet.describe_run(tmp_path, loaded)["changed"] == []
    loaded["inputs"]["benches/vco.sp"] = "0" * 64
    run = datasheet.describe_run(tmp_path, loaded)
    assert run["changed"] == ["benches/vco.sp"] and "report of" in run["label"]


# Ports, registers and modes

def test_ports_of_the_analog_top():
    ports = datasheet.subckt_ports(ROOT / datasheet.TOP_SPICE, "lobbyclock")
    logic = datasheet.logic_ports(ROOT / datasheet.TOP_LOGIC, "lobbyclock_logic")
    groups = {group[0]: group for group in datasheet.group_analog_ports(ports, logic, "1.71 to 1.89 V")}
    print("analog port groups:", list(groups))
    assert groups["bank0 to bank2"][1:3] == ("in", 3)
    assert groups["div"][1] == "out" and groups["late"][1] == "out"
    assert groups["ref"][1] == "in"
    assert groups["l0_ph0 to l3_ph270"][1:3] == ("out", 16)
    assert groups["vdd"][3] == "1.71 to 1.89 V"


def test_undescribed_port_fails():
    ports = datasheet.subckt_ports(ROOT / datasheet.TOP_SPICE, "lobbyclock") + ["spare"]
    logic = datasheet.logic_ports(ROOT / datasheet.TOP_LOGIC, "lobbyclock_logic")
    with pytest.raises(DatasheetError, match="spare"):
        datasheet.group_analog_ports(ports, logic, "1.8 V")


def test_bus_width_against_the_logic_fails():
    ports = [port for port in datasheet.subckt_ports(ROOT / datasheet.TOP_SPICE, "lobbyclock") if port != "bal5"]
    logic = datasheet.logic_ports(ROOT / datasheet.TOP_LOGIC, "lobbyclock_logic")
    with pytest.raises(DatasheetError, match="bal is 6 bits wide"):
        datasheet.group_analog_ports(ports, logic, "1.8 V")


def test_register_fields_and_resets():
    table = datasheet.registers(ROOT / datasheet.REGISTERS, ROOT / datasheet.TOP_LOGIC)
    fields = {field: (address, name, msb, lsb, access, reset)
              for address, name, entries in table for field, msb, lsb, access, reset in entries}
    assert fields["restart"] == (2, "CONTROL", 2, 2, "W", None)
    assert fields["lms_enable"] == (2, "CONTROL", 1, 1, "RW", 1)
    assert fields["run_presets"] == (2, "CONTROL", 0, 0, "RW", 0)
    assert fields["bal_preset"][2:4] == (11, 6) and fields["band_preset"][2:4] == (2, 0)
    assert fields["fraction"][5] == 40960
    # GAIN reads the preset over 2, so its reset is half the parameter's
    assert fields["gain_preset"][5] == 24824
    assert fields["count"][:5] == (12, "COUNT", 13, 0, "R")


def test_status_bits_in_order():
    bits = dict(datasheet.status_bits(ROOT / datasheet.TOP_LOGIC))
    assert bits[0] == "locked" and bits[7] == "run_armed" and bits[2] == "cal_fail"


def test_descriptions_must_match_names():
    assert datasheet.described(["a", "b"], {"a": "one", "b": "two"}, "test") == [("a", "one"), ("b", "two")]
    with pytest.raises(DatasheetError):
        datasheet.described(["a", "c"], {"a": "one", "b": "two"}, "test")


def test_frequency_plan_known_answers():
    table = datasheet.registers(ROOT / datasheet.REGISTERS, ROOT / datasheet.TOP_LOGIC)
    plan, default = datasheet.frequency_plan(table)
    assert default == 31.25
    assert plan[0] == ("6", "3", "1.5", "30", 15, 0)
    assert plan[1] == ("6.25", "3.125", "1.5625", "31.25", 15, 40960)
    assert plan[2][4:] == (15, 49152)


# Plots and the whole document

def test_missing_plot_fails(tmp_path):
    for _, _, generator, _ in datasheet.PLOTS:
        (tmp_path / generator).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / generator).write_text("")
    with pytest.raises(DatasheetError, match="tuning_curves.png is missing"):
        datasheet.plot_section(tmp_path, ())
    lines = datasheet.plot_section(tmp_path, [image for image, *_ in datasheet.PLOTS])
    assert sum("is not in this tree yet" in line for line in lines) == len(datasheet.PLOTS)


def test_missing_plot_generator_fails(tmp_path):
    with pytest.raises(DatasheetError, match="generator"):
        datasheet.plot_section(tmp_path, ())


def test_whole_datasheet(tmp_path):
    out = tmp_path / "datasheet.md"
    missing = [image for image, *_ in datasheet.PLOTS if not (ROOT / "doc" / "plots" / image).exists()]
    text = datasheet.build(ROOT, [CONFIG], CASES / "datasheet_run", out, allowed_missing=missing)
    lines = text.splitlines()
    assert "Generated by doc/datasheet.py" in lines[0]
    assert "| DTC full-scale range | at least 700 | ps | 902.7 | 935.8 | 650 | `dtc`, schematic | missed |" in lines
    assert "| 8 | STATUS | status | [7:0] | R |  | Status bits, listed below |" in lines
    assert any(line.startswith("| logic_bench | 2 failures in one listed miss") for line in lines)
    assert "estimates from simulated sensitivities and device noise" in text


def test_partial_run_fails(tmp_path):
    folder = tmp_path / "lobbyclock"
    shutil.copytree(CASES / "datasheet_run" / "lobbyclock", folder)
    text = json.loads((folder / "report.json").read_text())
    text["not_run"] = ["spec"]
    (folder / "report.json").write_text(json.dumps(text))
    with pytest.raises(DatasheetError, match="partial run"):
        datasheet.read_report(folder, configuration())


def test_deck_with_a_missing_include_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\n.include $ROOT/benches/nokit_fixture.spice\n.include $PDK_ROOT/models.spice\n")
    with pytest.raises(DatasheetError, match="nokit_fixture.spice, which is missing"):
        datasheet.subckt_instances(deck, ROOT)
