#!/usr/bin/env python3
"""Logic through the stock OpenROAD flow"""

import argparse
import json
import math
import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
DESIGN = "sky130hd/lobbyclock_logic/base"


class ReportError(Exception):
    pass


def progress(message):
    print(f"flow: {message}", file=sys.stderr, flush=True)


def read_metrics(path):
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    try:
        metrics = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ReportError(f"unreadable report {path}: {error}") from error
    if not isinstance(metrics, dict):
        raise ReportError(f"unreadable report {path}: no metrics")
    return metrics


def metric(metrics, key):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ReportError(f"no number for {key}")
    # Treat OpenSTA's 1e30 for an unconstrained design as unread
    if not math.isfinite(value) or abs(value) >= 1e29:
        raise ReportError(f"no finite value for {key}")
    return value


def count(metrics, key):
    value = metric(metrics, key)
    if value < 0 or value != int(value):
        raise ReportError(f"{key} is no count: {value}")
    return int(value)


def slacks(final):
    """Worst setup and hold slack (ns) over the slow and fast corners"""
    return metric(final, "finish__timing__setup__ws"), metric(final, "finish__timing__hold__ws")


def violations(route):
    """Routing violations and nets that break the antenna rule after the last repair"""
    return (count(route, "detailedroute__route__drc_errors")
            + count(route, "detailedroute__antenna__violating__nets"))


def figures(work):
    logs = work / "logs" / DESIGN
    final = read_metrics(logs / "6_report.json")
    setup, hold = slacks(final)
    total = violations(read_metrics(logs / "5_2_route.json"))

    # Report the size without judging it
    try:
        cells = count(final, "finish__design__instance__count__stdcell")
        taps = count(final, "finish__design__instance__count__class:tap_cell")
        area = metric(final, "finish__design__instance__area__stdcell")
        progress(f"{cells - taps} cells and {taps} taps (fill left out), {area:.0f} um2, "
                 f"{100 * metric(final, 'finish__design__instance__utilization'):.1f} % of the core")
    except ReportError as error:
        progress(f"no size: {error}")
    return setup, hold, total


def check_tools():
    """The flow's home, its tools and the two corners' Liberty files"""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise ReportError("FLOW_HOME is not set")
    if not (Path(flow_home) / "Makefile").is_file():
        raise ReportError(f"no flow Makefile in {flow_home}")
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            raise ReportError(f"{tool} is not on PATH")
    liberty = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    for corner in ("ss_100C_1v60", "ff_n40C_1v95"):
        if not (liberty / f"sky130_fd_sc_hd__{corner}.lib").is_file():
            raise ReportError(f"no {corner} Liberty file under {liberty}")
    return flow_home


def run_flow(work, threads):
    flow_home = check_tools()

    # Clear the flow's own folders, so no earlier report is read
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    # Run every stage up to the final report
    log = work / "flow.log"
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"NUM_CORES={threads}", "finish"]
    progress(" ".join(command))
    progress(f"log in {log}")
    start = time.monotonic()
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    progress(f"make exited with {result.returncode} after {time.monotonic() - start:.0f} s, "
             f"{(usage.ru_utime + usage.ru_stime) / 60:.1f} CPU-minutes")
    if result.returncode != 0:
        raise ReportError(f"flow failed, see {log}")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--work", type=Path, help="WORK_HOME of the run")
    parser.add_argument("--threads", type=int, default=int(os.environ.get("FLOW_THREADS", "2")))
    parser.add_argument("--reports-only", action="store_true", help="read an earlier run's reports")
    arguments = parser.parse_args(argv)

    # Pick the run folder
    work = arguments.work
    if work is None:
        base = os.environ.get("SIGNOFF_DIR")
        work = Path(base) / "flow" if base else ROOT / "build" / "flow"
    work = work.resolve()

    try:
        if not arguments.reports_only:
            run_flow(work, arguments.threads)
        setup, hold, total = figures(work)
    except (ReportError, OSError) as error:
        progress(str(error))
        return 1

    print(f"setup_slack_ns = {setup}")
    print(f"hold_slack_ns = {hold}")
    print(f"violations = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
