#!/usr/bin/env python3
"""lobbyclock datasheet"""

import argparse
import csv
import datetime
import functools
import hashlib
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model.netlist import NetlistError, subckt_ports  # noqa: E402

DEFAULT_OUT = ROOT / "doc" / "datasheet.md"
DEFAULT_REPORTS = "build/signoff"
TOP_SPICE = "spice/lobbyclock.spice"
TOP_LOGIC = "rtl/lobbyclock_logic.sv"
REGISTERS = "rtl/regs.sv"
SEQUENCER = "rtl/sequencer.sv"
MAIN_CONFIGURATION = "lobbyclock"

# Source of each bench's figures, from the architecture's table of benches and rows
# and the benches' entries in signoff/lobbyclock.toml. A BENCH.FIGURE key overrides
# its bench. Whether a bench holds a drawn block is read from its deck or cell list,
# and a row of a configuration of kind analog is the extracted layout itself.
SOURCES = {
    "vco": "schematic",
    "vco_drift": "schematic",
    "vco_settle": "schematic",
    "mmd": "schematic",
    "dtc": "schematic",
    "pfd": "schematic",
    "bbpd": "schematic",
    "pump": "schematic",
    "quadrature": "schematic",
    "spur": "schematic, behavioural oscillator of the measured gain",
    "model": "model fitted to the schematic benches",
    "lock_gain": "loop equations on the pump, detector and lock point fits (schematic)",
    "loop": "schematic, two ten-cycle transistor runs",
    "loop.phase_error_ps": "settling run, behavioural oscillator and dividers, other blocks schematic",
    "loop.step_error_pct": "transistor runs (schematic) against the model",
    "loop.power_mw": "schematic, first ten-cycle transistor run",
    "logic": "RTL around the real-number plant",
    "flow": "logic routed by the stock flow",
    "behavioural": "behavioural blocks around the RTL",
}
EXTRACTED = "extracted layout"
BLOCK_NAMES = {"div2": "divide-by-2"}

# Row titles that name where a figure is taken, where the limits' own title does not
ROW_TITLES = {
    "quadrature": "Quadrature error over mismatch, at the divide-by-2's outputs",
    "quadrature_corners": "Quadrature error at corners, at the divide-by-2's outputs",
}
QUADRATURE_NOTE = ("The quadrature rows hold at the divide-by-2's outputs. Each lane clock adds its own converter "
                   "and inverter chain, whose mismatch these rows leave out, and in a fixed-seed mismatch run at tt "
                   "the lane clocks at the samplers fail the 2° limit.")

# Analog top ports: pattern, direction where the logic does not give it, logic port, level, function
ANALOG_PORTS = [
    ("vdd", "supply", None, "{supply}", "Supply, 1.8 V nominal"),
    ("vss", "supply", None, "0 V", "Ground"),
    ("ref", "in", None, "CMOS", "Reference clock, 100 MHz, through a kit clkbuf_4"),
    ("div", None, "clk_div", "CMOS", "Feedback divider output, the logic's clk_div"),
    ("late", None, "late", "CMOS", "Sampler decision, high when div arrives after the delayed reference"),
    (r"bank\d", None, "bank", "CMOS", "Oscillator band, binary"),
    (r"icp\d", None, "icp", "CMOS", "Pump current trim, 0.4 to 1.8 times in steps of 0.2"),
    (r"bal\d", None, "bal", "CMOS", "Pump up and down balance trim, zero at code 32"),
    (r"force\d", None, "force_code", "CMOS", "vtune force: released (0), vmid (1), vmid - 0.3 V (2), vmid + 0.3 V (3)"),
    ("settle", None, "settle", "CMOS", "Precharges the oscillator's bias filters while asserted"),
    (r"code\d", None, "code", "CMOS", "DTC delay code, delay rising with code"),
    (r"r\d", None, "ratio", "CMOS", "Feedback divider ratio, 8 to 31"),
    (r"l\d_ph\d+", "out", None, "CMOS", "Lane clocks: four phases (ph0, ph90, ph180, ph270) for each of lanes 0 to 3, "
                                        "1.50 to 1.575 GHz, each loaded by one sampler"),
]

LOGIC_PORTS = {
    "clk_div": "Divider clock from div",
    "clk_ref": "Reference clock, the same buffered 100 MHz as ref",
    "rst_n": "Asynchronous reset, active low",
    "late": "Sampler decision from the analog top",
    "reg_write": "Register write strobe, sampled on clk_ref",
    "reg_address": "Register address",
    "reg_data": "Register write data",
    "ratio": "Divider ratio to r0 to r4, 15 or 16 in lock",
    "code": "DTC code, handed over on the falling edge of clk_ref",
    "bank": "Oscillator band",
    "icp": "Pump current trim",
    "bal": "Pump balance trim, handed over on the falling edge of clk_ref",
    "force_code": "vtune force to force0 and force1",
    "settle": "Bias precharge, asserted from reset until the bank search starts",
    "late_used": "Sampler decision as the gain loop used it",
    "gain_up": "One clk_div cycle high when the gain loop raises the DTC gain",
    "gain_down": "One clk_div cycle high when the gain loop lowers it",
    "locked": "Lock flag, also STATUS bit 0",
    "status": "Status bits, as in the STATUS register",
    "reg_read_data": "Register read data, registered on clk_ref",
}

FIELDS = {
    "ratio_integer": "Integer part of P = N / 2",
    "fraction": "Fraction of P in units of 1/65536",
    "restart": "Writing 1 restarts the sequencer. Reads 0",
    "lms_enable": "Runs the DTC gain loop in lock",
    "run_presets": "Starts in lock from the presets at reset and restart, skipping search and trim",
    "bal_preset": "Pump balance code loaded at restart",
    "icp_preset": "Pump current code loaded at restart",
    "band_preset": "Band loaded at restart",
    "gain_preset": "DTC gain preset, 1/128 code step per unit residue",
    "offset": "DTC offset code, near full scale",
    "run_length": "Sampler run of one sign that flags loss of lock, in cycles",
    "icp_target": "Target of the Icp trim rule",
    "status": "Status bits, listed below",
    "bal": "Pump balance code in use",
    "icp": "Pump current code in use",
    "bank": "Band in use",
    "gain": "DTC gain in use, 1/128 code step per unit residue",
    "phase_sum": "Running sum of sampler signs (phase-error monitor), signed",
    "count": "Last divider count over the counter's window",
}

STATUS_BITS = {
    "locked": "In lock, with the loss-of-lock criterion armed",
    "lost_lock": "Lock was lost since the last restart",
    "cal_fail": "Calibration failed: no band brackets the target, the frequency never settled or the gain hit a limit",
    "gain_limit_ref": "DTC gain at a limit",
    "divider_lost": "The divider watchdog fired since the last restart",
    "reference_lost_div": "Reference missing, raised and held in the divider clock's domain",
    "gain_converged_ref": "DTC gain converged",
    "run_armed": "Loss-of-lock run criterion armed",
}

STATES = {
    "SETTLE": "Holds vtune at vmid with settle asserted while the bias settles",
    "SEARCH": "Binary search of the band on 256-cycle counts, then between neighbours on 1024-cycle counts",
    "GAIN_MID": "Counts 2048 cycles with vtune forced to vmid",
    "GAIN_SIDE": "Counts with vtune forced 0.3 V to the lock point's side",
    "TRIM": "Sets the Icp code from the two counts, or fails where the band cannot reach the target inside the window",
    "RECENTRE": "Returns vtune to vmid",
    "ALIGN": "Slips the divider until its edge sits on the delayed reference, or a bounded wait ends",
    "RELEASE": "Releases vtune with the balance loop running",
    "FREQUENCY": "Qualifies frequency lock by a 1024-cycle count of 1024 +- 1",
    "HOLD": "Waits 256 cycles",
    "LOCKED": "Runs the gain loop and monitors lock. locked rises once the run criterion is armed",
    "FAIL": "Holds vtune at vmid with cal_fail set",
}

# Modes: name, register fields that select them, behaviour
MODES = [
    ("Cold start", ["run_presets", "restart"],
     "With run_presets clear, reset or restart runs the whole sequence from SETTLE to LOCKED."),
    ("Start in lock", ["run_presets", "band_preset", "icp_preset", "bal_preset", "gain_preset"],
     "With run_presets set, reset or restart enters LOCKED at once on the presets, with every loop running from the first divider edge."),
    ("Gain loop off", ["lms_enable"],
     "With lms_enable clear, the DTC gain holds at gain_preset."),
    ("Integer ratio", ["fraction"],
     "With fraction 0 the gain holds. Below 64/65536 the run criterion is armed without waiting for the gain "
     "to converge, because the residue wraps too rarely for it to converge in time."),
]

# Plots: file under doc/plots, title, generator, what it shows
PLOTS = [
    ("tuning_curves.png", "Oscillator tuning curves", "doc/plots/tuning_curves.py",
     "Every band against vtune, from the vco bench at tt."),
    ("lock_transient.png", "Lock transient", "doc/plots/lock_transient.py",
     "Phase error and vtune at each reference cycle at tt, from the loop bench's settling run or, with --whole, "
     "from the whole transistor loop of make loop. The plot's title names which."),
    ("phase_noise.png", "Phase noise by source", "doc/plots/phase_noise.py",
     "Phase noise at a quadrature output by source. It is an estimate from simulated sensitivities and device noise."),
    ("div2_layout.png", "Divide-by-2 layout", "layout/div2_plot.py",
     "The drawn divide-by-2 from build/div2.gds."),
]

LINE_RATES_GBPS = [6.0, 6.25, 6.3]
REFERENCE_MHZ = 100.0
FRACTION_STEPS = 65536

BLOCK_DIAGRAM = r"""
 ref 100 MHz                                        lane 0..3 (x4 phases each)
  |                                                  ^
  v                                                  |
 [DTC 8b] --ref_dly--> [PFD] --up/dn--> [CP] --> vtune --> [VCO LC] --> [div2 CML] --I,Q--> [lane drivers]
    ^                    ^      |         ^       [LF]        ^ bank       |
    | dtc code           |    [BBPD]      | icp, bal, force   | 3b         | I
    |                    |      |         |                   |            v
 [logic: sequencer, bank search, MASH-1, DTC LMS, offset loop, counter, lock monitor, registers]
                         |                                                 |
                         +-- div <-- [MMD 8..31, TSPC] <-- [cml2cmos] <----+
"""


class DatasheetError(Exception):
    pass


# Configuration

def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from None


def read_configuration(root, path):
    """One sign-off configuration with its included limits."""
    text = read_toml(root / path)
    merged = {"spec": [], "bench": [], "cell": [], "corner": []}
    for part in ([read_toml(root / text["include"])] if "include" in text else []) + [text]:
        for key, value in part.items():
            if key in merged:
                merged[key] += value
            elif key != "include":
                merged.setdefault(key, value)
    if not merged["corner"] or not merged["spec"]:
        raise DatasheetError(f"{path}: no corners or no [[spec]] rows, with its include")
    merged["name"] = merged.get("name", Path(path).stem)
    merged["path"] = str(path)
    merged["corners"] = [corner["name"] for corner in merged["corner"]]
    merged["benches"] = {bench["name"]: bench for bench in merged["bench"]}
    return merged


def drawn_cells(configuration):
    """Cells with a layout key, and the layout file each is drawn in."""
    library = configuration.get("library", {})
    drawn = {}
    if library.get("layout"):
        drawn = {cell: library["layout"].replace("{cell}", cell) for cell in library.get("cells", [])}
    for cell in configuration["cell"]:
        if cell.get("layout"):
            drawn[cell["name"]] = cell["layout"]
        elif "layout" in cell:
            drawn.pop(cell["name"], None)
    return drawn


def read_pending(path):
    """Open items: key to reason."""
    items = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        key, _, reason = line.partition(" ")
        if len(reason.split()) < 3:
            raise DatasheetError(f"{path}:{number}: {key} has no reason of three words or more")
        items[key] = reason.strip()
    return items


# Decks and benches

def subckt_instances(path, root, seen=None):
    """Subcircuits that a deck instantiates, through its includes."""
    seen = set() if seen is None else seen
    path = Path(path).resolve()
    if path in seen:
        return set()
    seen.add(path)
    joined = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    names = set()
    for line in joined:
        words = line.split(";")[0].split()
        if not words:
            continue
        if words[0].lower() in (".include", ".inc") and len(words) > 1:
            target = words[1].strip("\"'")
            if target.startswith("$") and not target.startswith("$ROOT"):
                continue
            target = Path(target.replace("$ROOT", str(root)))
            target = target if target.is_absolute() else path.parent / target
            if not target.is_file():
                raise DatasheetError(f"{path} includes {words[1]}, which is missing")
            names |= subckt_instances(target, root, seen)
        elif words[0][0] in "xX":
            plain = [word for word in words[1:] if "=" not in word]
            if plain:
                names.add(plain[-1])
    return names


def bench_cells(root, bench):
    """Cells that a bench holds, from its cell list or its deck."""
    if "cell" in bench:
        return set([bench["cell"]] if isinstance(bench["cell"], str) else bench["cell"])
    if "deck" in bench:
        return subckt_instances(root / bench["deck"], root)
    return set()


def source_of(row, configuration, extracted_cells, root):
    """Source of a row's figures in one run."""
    bench, _, figure = row["figure"].partition(".")
    if configuration.get("kind") == "analog":
        return f"`{bench}`, {EXTRACTED}"
    base = SOURCES.get(f"{bench}.{figure}", SOURCES.get(bench))
    if base is None:
        raise DatasheetError(f"bench {bench} of row {row['name']} has no source in the datasheet's table")
    entry = configuration["benches"].get(bench)
    held = sorted(bench_cells(root, entry) & set(extracted_cells)) if entry else []
    if held:
        base += " (" + " and ".join(BLOCK_NAMES.get(cell, cell) for cell in held) + " extracted)"
    return f"`{bench}`, {base}"


# Reports

def read_report(folder, configuration):
    """A configuration's report.json and spec/values.csv, checked for shape."""
    folder = Path(folder)
    path = folder / "report.json"
    try:
        report = json.loads(path.read_text())
    except OSError:
        raise DatasheetError(f"{path} is missing: 'signoff run {configuration['path']}' writes it") from None
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path} is not JSON: {error}") from None
    expected = {"name": str, "version": str, "verdict": str, "figures": dict, "checks": dict, "inputs": dict}
    for key, kind in expected.items():
        if not isinstance(report.get(key), kind):
            raise DatasheetError(f"{path}: '{key}' is missing or not a {kind.__name__}")
    if report.get("not_run"):
        raise DatasheetError(f"{path} is a partial run that left out {report['not_run']}: "
                             f"'signoff run {configuration['path']}' runs every check")
    if report["name"] != configuration["name"]:
        raise DatasheetError(f"{path} is the report of {report['name']}, not {configuration['name']}")
    spec = report["checks"].get("spec")
    if not isinstance(spec, dict) or not isinstance(spec.get("items"), list):
        raise DatasheetError(f"{path}: the spec check has no list of items")
    for item in spec["items"]:
        if not (isinstance(item, dict) and isinstance(item.get("name"), str) and item.get("status") in ("pass", "fail", "error")):
            raise DatasheetError(f"{path}: a spec item has no name or no known status: {item!r}")
    report["path"] = path
    report["values"] = read_values(folder / "spec" / "values.csv", configuration)
    return report


def read_values(path, configuration):
    """Row name to a list of (corner, where, value, unit, netlist)."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError:
        raise DatasheetError(f"{path} is missing: the sign-off run writes it beside its report") from None
    rows = list(csv.reader(lines))
    if not rows or rows[0] != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError(f"{path}: header is not row,where,value,unit,netlist")
    names = {row["name"] for row in configuration["spec"]}
    values = {}
    for number, fields in enumerate(rows[1:], start=2):
        if len(fields) != 5:
            raise DatasheetError(f"{path}:{number}: expected five columns")
        name, where, text, unit, netlist = fields
        corner = re.split(r"[ ,]", where, maxsplit=1)[0]
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: '{text}' is not a number") from None
        if name not in names or corner not in configuration["corners"] or not math.isfinite(value):
            raise DatasheetError(f"{path}:{number}: unknown row or corner, or a value that is not finite")
        if netlist not in ("schematic", "configured", "layout"):
            raise DatasheetError(f"{path}:{number}: unknown netlist '{netlist}'")
        values.setdefault(name, []).append((corner, where, value, unit, netlist))
    return values


def file_digest(data):
    return hashlib.sha256(data).hexdigest()


def git(root, *arguments):
    result = subprocess.run(["git", "-C", str(root), *arguments], capture_output=True)
    if result.returncode:
        raise DatasheetError(f"git {' '.join(arguments)}: {result.stderr.decode().strip()}")
    return result.stdout


def describe_run(root, report, commit=None):
    """Which run made a report, and whether its inputs are this tree's."""
    stamp = datetime.datetime.fromtimestamp(report["path"].stat().st_mtime, datetime.timezone.utc)
    inputs = report["inputs"]
    tracked = {os.path.normpath(path): digest for path, digest in inputs.items() if not path.startswith("build/")}
    run = {"name": report["name"], "verdict": report["verdict"], "version": report["version"],
           "stamp": stamp.strftime("%Y-%m-%d %H:%M UTC"), "changed": [], "inputs": len(inputs)}

    # Check the inputs against the named commit
    if commit:
        for path, digest in tracked.items():
            if file_digest(git(root, "show", f"{commit}:{path}")) != digest:
                raise DatasheetError(f"{report['path']}: {path} differs from commit {commit}")
        run["commit"] = git(root, "rev-parse", "--short", commit).decode().strip()
        run["label"] = f"`signoff run` of {report['name']} on commit {run['commit']}, report of {run['stamp']}"
        return run

    # Check them against the working tree
    for path, digest in inputs.items():
        file = root / path
        if not file.is_file() or file_digest(file.read_bytes()) != digest:
            run["changed"].append(path)
    if run["changed"]:
        run["label"] = f"`signoff run` of {report['name']}, report of {run['stamp']}"
        return run
    try:
        head = git(root, "rev-parse", "--short", "HEAD").decode().strip()
        dirty = git(root, "status", "--porcelain", "--", *tracked).decode().strip() if tracked else ""
    except (DatasheetError, FileNotFoundError):
        run["label"] = f"`signoff run` of {report['name']}, report of {run['stamp']}"
        return run
    run["commit"] = head
    run["label"] = (f"`signoff run` of {report['name']} on commit {head}" + " with uncommitted changes" * bool(dirty)
                    + f", report of {run['stamp']}")
    return run


def extracted_in_run(report, configuration):
    """Drawn cells whose layout the run read, so their extraction was simulated."""
    return {cell for cell, layout in drawn_cells(configuration).items() if layout in report["inputs"]}


# Rows

def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{number_text(low)} to {number_text(high)}"
    if low is not None:
        return f"at least {number_text(low)}"
    if high is not None:
        return f"at most {number_text(high)}"
    raise DatasheetError(f"row {row['name']} has no limit")


def within(row, value):
    return row.get("min", -math.inf) <= value <= row.get("max", math.inf)


def number_text(value):
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.4g}"


def corner_text(entries):
    """Figures at one corner: one value, or the least and greatest, with the sample count."""
    numbers = [value for _, _, value, _, _ in entries]
    if not numbers:
        return ""
    low, high = min(numbers), max(numbers)
    text = number_text(low) if low == high else f"{number_text(low)} to {number_text(high)}"
    samples = sum("sample" in where for _, where, _, _, _ in entries)
    return text + f" ({samples} samples)" * bool(samples)


def judge_rows(configuration, report, source):
    """Each row with its figures by corner, status, reason and source."""
    items = {}
    for item in report["checks"]["spec"]["items"]:
        items.setdefault(item["name"], []).append(item)
    names = [row["name"] for row in configuration["spec"]]

    # Take the drawn block's corner item only when it names exactly the configuration's corners
    for item in items.pop("corners", []):
        listed = [corner["name"] for corner in configuration.get("corner", [])]
        if "corners" in names or item["text"] != ", ".join(listed):
            raise DatasheetError(f"{report['path']}: corner item {item['text']!r} is not the corners {listed}")
    for name in items:
        if name.split("/")[0] not in names:
            raise DatasheetError(f"{report['path']}: item {name} is no row of {configuration['path']}")

    judged = []
    for row in configuration["spec"]:
        entries = report["values"].get(row["name"], [])
        unit = row.get("unit", "")
        if any(entry[3] != unit for entry in entries):
            raise DatasheetError(f"{report['path']}: {row['name']} is printed in another unit than {unit!r}")
        found = list(items.get(row["name"], []))
        extra = [item for key, group in items.items() if key.startswith(row["name"] + "/") for item in group]
        stretch = row.get("stretch", False)
        reason = ""

        # Take the status from the report, and check it against the limits
        if stretch:
            if not entries:
                status = "not measured (stretch)"
            else:
                status = ("met" if all(within(row, entry[2]) for entry in entries) else "missed") + " (stretch)"
        elif not found:
            raise DatasheetError(f"{report['path']}: row {row['name']} has no item")
        elif all(item["status"] == "pass" for item in found + extra):
            if not entries:
                raise DatasheetError(f"{report['path']}: row {row['name']} passed with no figure in values.csv")
            if not all(within(row, entry[2]) for entry in entries):
                raise DatasheetError(f"{report['path']}: row {row['name']} passed with a figure outside its limit")
            status = "met"
        elif all(item.get("pending") for item in found + extra if item["status"] != "pass"):
            status = "pending"
            reason = " ".join(dict.fromkeys(item["pending"] for item in found + extra if item["status"] != "pass"))
        else:
            status = "missed"
            reason = " ".join(item.get("text", "") for item in found + extra if item["status"] != "pass")

        # Check the worst figure against the values
        worst = report["figures"].get(f"spec.{row['name']}", report["figures"].get(f"spec.{row['name']}.schematic"))
        if entries and status in ("met", "missed", "pending") and worst is not None:
            if not any(math.isclose(worst, entry[2], rel_tol=1e-4, abs_tol=1e-9) for entry in entries):
                raise DatasheetError(f"{report['path']}: the worst {row['name']} ({worst}) is none of its values")

        by_corner = {corner: corner_text([entry for entry in entries if entry[0] == corner])
                     for corner in configuration["corners"]}
        about = ROW_TITLES.get(row["name"], row.get("about", row["name"]))
        judged.append({"name": row["name"], "about": about, "limit": limit_text(row),
                       "unit": unit, "corners": by_corner, "status": status, "reason": reason,
                       "source": source(row), "run": report["name"],
                       "only": row.get("reason", "") if row.get("corners") else ""})
    return judged


# Ports and registers

def module_text(path, name):
    text = re.sub(r"//[^\n]*", "", Path(path).read_text())
    match = re.search(rf"\bmodule\s+{name}\b(.*?)\bendmodule\b", text, re.S)
    if not match:
        raise DatasheetError(f"{path} holds no module {name}")
    return match.group(1)


def logic_ports(path, name):
    """Ports of a module in order: name, direction, width."""
    body = module_text(path, name)
    header = re.search(r"\)\s*\((.*?)\);", body, re.S) or re.search(r"^\s*\((.*?)\);", body, re.S)
    if not header:
        raise DatasheetError(f"{path}: no port list in {name}")
    ports = []
    for declaration in header.group(1).split(","):
        match = re.fullmatch(r"\s*(input|output)\s+logic\s*(signed\s*)?(?:\[(\d+):0\])?\s*(\w+)\s*", declaration)
        if not match:
            raise DatasheetError(f"{path}: cannot read the port '{declaration.strip()}' of {name}")
        ports.append((match.group(4), match.group(1), int(match.group(3) or 0) + 1))
    return ports


def parameter_defaults(body):
    return {name: int(value) for name, value in re.findall(r"parameter\s+(?:int|bit)(?:\s+unsigned)?\s+(\w+)\s*=\s*(\d+)", body)}


def group_analog_ports(ports, logic, supply):
    """Ports of the analog top in groups, each with its direction, width, level and function."""
    logic = {name: (direction, width) for name, direction, width in logic}
    claimed = {}
    for port in ports:
        matches = [entry for entry in ANALOG_PORTS if re.fullmatch(entry[0], port)]
        if len(matches) != 1:
            raise DatasheetError(f"port {port} of the analog top matches {len(matches)} descriptions")
        claimed.setdefault(matches[0][0], []).append(port)
    groups = []
    for pattern, direction, partner, level, function in ANALOG_PORTS:
        members = claimed.get(pattern)
        if not members:
            raise DatasheetError(f"no port of the analog top matches the description {pattern}")
        if partner:
            if partner not in logic:
                raise DatasheetError(f"the logic has no port {partner} for {pattern}")
            other, width = logic[partner]
            if width != len(members):
                raise DatasheetError(f"{partner} is {width} bits wide, and the analog top has {len(members)} such ports")
            direction = "in" if other == "output" else "out"
        shown = members[0] if len(members) == 1 else f"{members[0]} to {members[-1]}"
        groups.append((shown, direction, len(members), level.format(supply=supply), function))
    return groups


def split_concatenation(text):
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        return [part.strip() for part in text[1:-1].split(",")]
    return [text]


def registers(path, top_path):
    """Register map: address, name, access, fields with their bits and reset values."""
    body = module_text(path, "regs")
    top = module_text(top_path, "lobbyclock_logic")
    widths = {name: width for name, _, width in logic_ports(path, "regs")}
    addresses = {name: int(value) for name, value in re.findall(r"localparam\s+logic\s*\[3:0\]\s*(\w+)\s*=\s*4'd(\d+)", body)}

    # Reset values, through the top's parameters
    defaults = parameter_defaults(body)
    top_defaults = parameter_defaults(top)
    for name, value in re.findall(r"\.(\w+_RESET|START_LOCKED)\s*\((\w+)\)", top):
        if value in top_defaults:
            defaults[name] = top_defaults[value]
    resets = {}
    for field, value in re.findall(r"(\w+)\s*<=\s*(?:\d+'\()?(\w+)\)?;", body.split("end else begin")[0]):
        resets[field] = defaults.get(value, int(value.split("'b")[-1], 2) if "'b" in value else None)

    # Write fields from the write case
    write_case = re.search(r"if \(write\) begin\s*case \(address\)(.*?)endcase", body, re.S)
    read_case = re.search(r"case \(address\)((?:(?!endcase).)*?read_data <=.*?)endcase", body, re.S)
    if not write_case or not read_case:
        raise DatasheetError(f"{path}: cannot find the write and read cases")
    written = {}
    for name, target, source in re.findall(r"(\w+):\s*(.+?)\s*<=\s*(.+?);", write_case.group(1)):
        parts = split_concatenation(target)
        high = int(re.search(r"\[(\d+):\d+\]", source).group(1)) if "[" in source else 15
        for part in parts:
            written.setdefault(name, []).append((part, high, high - widths[part] + 1))
            high -= widths[part]

    # Read fields from the read case
    table, shifts = [], {}
    for name, source in re.findall(r"(\w+):\s*read_data\s*<=\s*(.+?);", read_case.group(1)):
        if name == "default":
            continue
        if name not in addresses:
            raise DatasheetError(f"{path}: read case names {name}, which has no address")
        fields, high = [], 15
        for part in split_concatenation(source):
            fill = re.fullmatch(r"(\d+)'d0", part)
            cast = re.fullmatch(r"16'\((\w+)(?:\s*>>\s*(\d+))?\)", part)
            if fill:
                high -= int(fill.group(1))
                continue
            field = cast.group(1) if cast else part
            if field not in widths:
                raise DatasheetError(f"{path}: read field {part} of {name} has no declared width")
            width = 16 if cast else widths[field]
            shifts[field] = int(cast.group(2) or 0) if cast else 0
            fields.append((field, high, high - width + 1))
            high -= width
        if high != -1:
            raise DatasheetError(f"{path}: register {name} reads {15 - high} bits, not 16")
        writes = {field: (msb, lsb) for field, msb, lsb in written.get(name, [])}
        entries = []
        for field, msb, lsb in fields:
            reset = resets.get(field) if field in writes else None
            if reset is not None:
                reset >>= shifts[field]
            entries.append((field, msb, lsb, "RW" if field in writes else "R", reset))
        for field, (msb, lsb) in writes.items():
            if field not in [entry[0] for entry in entries]:
                entries.append((field, msb, lsb, "W", None))
        table.append((addresses[name], name, sorted(entries, key=lambda entry: -entry[1])))
    missing = set(written) - {name for _, name, _ in table}
    if missing:
        raise DatasheetError(f"{path}: {sorted(missing)} are written but never read")
    return sorted(table)


def status_bits(top_path):
    match = re.search(r"assign\s+status\s*=\s*\{(.*?)\};", module_text(top_path, "lobbyclock_logic"), re.S)
    if not match:
        raise DatasheetError(f"{top_path}: no assignment of status")
    names = [part.strip() for part in match.group(1).split(",")]
    return [(len(names) - 1 - index, name) for index, name in enumerate(names)]


def sequencer_states(path):
    match = re.search(r"typedef\s+enum\s+logic\s*\[\d+:0\]\s*\{(.*?)\}", module_text(path, "sequencer"), re.S)
    if not match:
        raise DatasheetError(f"{path}: no state type")
    return [name.strip() for name in match.group(1).split(",")]


def described(names, descriptions, what):
    """Descriptions in order, failing on a name without one or a description without a name."""
    names = list(dict.fromkeys(names))
    missing = [name for name in names if name not in descriptions]
    stale = [name for name in descriptions if name not in names]
    if missing or stale:
        raise DatasheetError(f"{what}: no description for {missing}, and descriptions of nothing for {stale}")
    return [(name, descriptions[name]) for name in names]


# Plots

def plot_section(root, allowed_missing):
    lines = []
    for image, title, generator, caption in PLOTS:
        present = (root / "doc" / "plots" / image).is_file()
        if not present and image in allowed_missing:
            drawn_by = f"`{generator}` draws it" if (root / generator).is_file() else f"Its generator `{generator}` is not in this tree either"
            lines += [f"### {title}", "", f"The plot `doc/plots/{image}` is not in this tree yet. {drawn_by}. {caption}", ""]
            continue
        if not (root / generator).is_file():
            raise DatasheetError(f"the generator {generator} of doc/plots/{image} is missing")
        if not present:
            raise DatasheetError(f"doc/plots/{image} is missing: run {generator} to draw it")
        lines += [f"### {title}", "", f"![{title}](plots/{image})", "", f"{caption} Drawn by `{generator}`.", ""]
    return lines


# Document

def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for row in rows:
        lines.append("| " + " | ".join(str(cell).replace("|", "\\|") for cell in row) + " |")
    return lines


def frequency_plan(fields):
    resets = {field: reset for _, _, entries in fields for field, _, _, _, reset in entries}
    rows = []
    for rate in LINE_RATES_GBPS:
        output = rate / 4
        ratio = 2 * output * 1000 / REFERENCE_MHZ
        integer = math.floor(ratio / 2)
        fraction = round((ratio / 2 - integer) * FRACTION_STEPS)
        rows.append((f"{rate:g}", f"{2 * output:g}", f"{output:g}", f"{ratio:g}", integer, fraction))
    default = 2 * (resets["ratio_integer"] + resets["fraction"] / FRACTION_STEPS)
    return rows, default


def results_table(judged, corners):
    """Rows with their figures by corner, naming the run where several reports are read."""
    several = len({row["run"] for row in judged}) > 1
    rows = []
    for row in judged:
        figures = [row["corners"][corner] for corner in corners]
        rows.append((row["about"], row["limit"], row["unit"], *figures, *[row["run"]] * several, row["source"], row["status"]))
    return table(["Row", "Limit", "Unit", *corners, *["Run"] * several, "Source", "Status"], rows)


def write_datasheet(root, configurations, reports, runs, judged, pending, allowed_missing):
    try:
        top_ports = subckt_ports(root / TOP_SPICE, "lobbyclock")
    except NetlistError as error:
        raise DatasheetError(str(error)) from None
    logic = logic_ports(root / TOP_LOGIC, "lobbyclock_logic")
    register_map = registers(root / REGISTERS, root / TOP_LOGIC)
    bits = status_bits(root / TOP_LOGIC)
    states = sequencer_states(root / SEQUENCER)
    plan, default_ratio = frequency_plan(register_map)
    field_names = [field for _, _, entries in register_map for field, *_ in entries]
    field_text = dict(described(field_names, FIELDS, "register fields"))
    corners = list(dict.fromkeys(corner for configuration in configurations for corner in configuration["corners"]))
    for _, fields, _ in MODES:
        unknown = [field for field in fields if field not in field_names]
        if unknown:
            raise DatasheetError(f"a mode names register fields that do not exist: {unknown}")

    lines = ["<!-- Generated by doc/datasheet.py (make datasheet) from the sign-off reports named under Results. "
             "Edit the generator, not this file. -->", "", "# lobbyclock datasheet", ""]

    # Design
    lines += [
        "lobbyclock is a fractional-N clock IP for a quad-lane serial receiver on SKY130 at 1.8 V. "
        "A 100 MHz reference sets an LC oscillator at 3.00 to 3.15 GHz, and a CML divide-by-2 gives four "
        "quadrature phases at 1.50 to 1.575 GHz, which clock quarter-rate samplers at 6.0 to 6.3 Gb/s. "
        "The feedback divider swings between 15 and 16 under a first-order modulator (MASH-1). "
        "A digital-to-time converter (DTC) on the reference path cancels the modulator's quantization error, "
        "and a sign-LMS loop calibrates the DTC's gain from a bang-bang sampler at the detector. "
        "The analog blocks are hand-written SPICE and the logic is SystemVerilog clocked at the reference rate.",
        "", "```", BLOCK_DIAGRAM.strip("\n"), "```", "",
        "## Frequency plan", "",
        f"The total ratio is N = 2 x (RATIO + FRACTION / {FRACTION_STEPS}). The reset values select "
        f"N = {default_ratio:g}. You set another line rate by writing RATIO and FRACTION and then restarting.", "",
    ]
    lines += table(["Line rate (Gb/s)", "Oscillator (GHz)", "Outputs (GHz)", "N", "RATIO", "FRACTION"], plan)
    lines += ["", "The DTC delays the reference by the modulator's residue times the divider's input period, "
              "635 to 667 ps at full scale.", ""]

    # Ports
    lines += ["## Ports", "", "### Analog top", "",
              "The analog top is the subcircuit `lobbyclock`. Every control is a CMOS level from the logic, "
              "driven through kit buffers.", ""]
    supplies = [corner["vdd"] for configuration in configurations for corner in configuration["corner"]]
    supply = f"{number_text(min(supplies))} to {number_text(max(supplies))} V"
    lines += table(["Port", "Direction", "Width", "Level", "Function"], group_analog_ports(top_ports, logic, supply))
    lines += ["", "### Logic", "", "The logic top is the module `lobbyclock_logic`.", ""]
    port_text = dict(described([name for name, _, _ in logic], LOGIC_PORTS, "logic ports"))
    lines += table(["Port", "Direction", "Width", "Function"],
                   [(name, direction, width, port_text[name]) for name, direction, width in logic])

    # Registers
    lines += ["", "## Registers", "",
              "Registers are 16 bits wide, written with reg_write and read one clk_ref cycle after the address is set. "
              "Fields not listed read 0.", ""]
    rows = []
    for address, name, entries in register_map:
        for field, msb, lsb, access, reset in entries:
            bits_text = f"[{msb}:{lsb}]" if msb != lsb else f"[{msb}]"
            rows.append((address, name, field, bits_text, access, "" if reset is None else reset, field_text[field]))
    lines += table(["Address", "Register", "Field", "Bits", "Access", "Reset", "Function"], rows)
    lines += ["", "The STATUS register and the status port hold these bits.", ""]
    bit_text = dict(described([name for _, name in bits], STATUS_BITS, "status bits"))
    lines += table(["Bit", "Signal", "Meaning"], [(bit, name, bit_text[name]) for bit, name in bits])

    # Modes
    lines += ["", "## Modes", ""]
    lines += table(["Mode", "Fields", "Behaviour"], [(mode, ", ".join(fields), text) for mode, fields, text in MODES])
    lines += ["", "The sequencer steps through these states from a cold start.", ""]
    lines += table(["State", "Action"], described(states, STATES, "sequencer states"))
    lines += ["", "A missing reference or a divider that stops for 4 reference cycles sends the sequencer back to "
              "SETTLE. A dead reference is flagged within 64 cycles, and while it is missing the gain and balance "
              "loops hold. After a restart from such an event, cal_fail is cleared.", ""]

    # Results
    lines += ["## Results", ""]
    for run in runs:
        sentence = f"The {run['name']} rows come from {run['label']} (signoff {run['version']}, verdict {run['verdict']})."
        if run["changed"]:
            shown = ", ".join(f"`{path}`" for path in run["changed"][:6]) + " and others" * (len(run["changed"]) > 6)
            verb = "has" if len(run["changed"]) == 1 else "have"
            sentence += f" Since that run, {len(run['changed'])} of its {run['inputs']} input files {verb} changed in this tree: {shown}."
        lines.append(sentence)
    kit_extracted = any(cell.get("parasitics") for configuration in configurations for cell in configuration["cell"])
    lines += ["", "Each row gives its figure at every corner where it is judged, and a range where a bench prints "
              "several values at one corner (lock targets, trim codes or samples). The source says whether a figure "
              "comes from the model, the schematic or an extracted layout. "
              + "The kit's standard cells are simulated from their own extracted layouts in every bench. " * kit_extracted
              + "Random jitter and phase noise are "
              "estimates from simulated sensitivities and device noise, because ngspice has no periodic noise "
              "analysis and its devices are silent in transient.", ""]
    lines += results_table(judged, corners)
    if any(row["name"] in ROW_TITLES for row in judged):
        lines += ["", QUADRATURE_NOTE]
    only = [row for row in judged if row["only"]]
    if only:
        lines += ["", "Rows judged at one corner alone:", ""]
        lines += [f"- {row['name']}: {row['only']}" for row in only]

    # Layout checks and other figures
    physical = []
    for report in reports:
        for check in ("drc", "lvs", "pex"):
            for item in report["checks"].get(check, {}).get("items", []):
                physical.append((report["name"], check.upper(), item["name"], item["status"], item.get("text", "")))
    figures = [(report["name"], name, number_text(value)) for report in reports
               for name, value in report["figures"].items() if not name.startswith("spec.")]
    if physical or figures:
        lines += ["", "### Layout", ""]
        lines += table(["Run", "Check", "Cell", "Status", "Result"], physical) if physical else []
        lines += [""] + table(["Run", "Figure", "Value"], figures) if figures else []

    # Open items
    lines += ["", "### Open items", "",
              "A pending row is printed and judged, and it stays open until it is met. The project's own items are "
              "parts and runs that are not finished.", ""]
    open_rows = [(row["name"], row["reason"]) for row in judged if row["status"] in ("pending", "missed") and row["reason"]]
    names = {row["name"] for row in judged}
    others = [(key, reason) for key, reason in pending.items() if key.split(":")[-1] not in names]
    lines += table(["Item", "Reason"], open_rows + others)

    # Plots
    lines += ["", "## Plots", ""] + plot_section(root, allowed_missing)
    return "\n".join(lines).rstrip("\n") + "\n"


def build(root, config_paths, reports_folder, out, commit=None, allowed_missing=()):
    configurations = [read_configuration(root, path) for path in config_paths]
    pending = read_pending(root / "signoff" / "pending")
    reports, runs, judged = [], [], []
    for configuration in configurations:
        print(f"datasheet: reading the report of {configuration['name']}", flush=True)
        report = read_report(root / reports_folder / configuration["name"], configuration)
        extracted = extracted_in_run(report, configuration)
        runs.append(describe_run(root, report, commit))
        reports.append(report)
        judged += judge_rows(configuration, report,
                             functools.partial(source_of, configuration=configuration, extracted_cells=extracted, root=root))
    print(f"datasheet: {len(judged)} rows from {len(reports)} reports", flush=True)
    text = write_datasheet(root, configurations, reports, runs, judged, pending, allowed_missing)
    Path(out).write_text(text)
    print(f"datasheet: wrote {out}")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet from the last sign-off reports.")
    parser.add_argument("--config", action="append",
                        help="a configuration to include, every signoff/*.toml but the limits by default")
    parser.add_argument("--reports", default=DEFAULT_REPORTS,
                        help="folder holding NAME/report.json and NAME/spec/values.csv for each configuration")
    parser.add_argument("--commit", help="the commit the reports were run on, checked against their inputs")
    parser.add_argument("--missing-plot", action="append", default=[],
                        help="a plot that may be absent, which the datasheet then says is missing")
    parser.add_argument("--out", default=str(DEFAULT_OUT))
    arguments = parser.parse_args(argv)
    found = [str(path.relative_to(ROOT)) for path in (ROOT / "signoff").glob("*.toml") if not path.name.endswith(".limits.toml")]
    configs = arguments.config or sorted(found, key=lambda path: (Path(path).stem != MAIN_CONFIGURATION, path))
    try:
        build(ROOT, configs, arguments.reports, arguments.out, arguments.commit, arguments.missing_plot)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
