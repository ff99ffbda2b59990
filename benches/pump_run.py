"""Pump bench runner"""

import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model.runner import failed_lines  # noqa: E402

# The pulse deck waits for the detector's reset pulse and the pump's currents,
# so the decks run in two pairs.
JOBS = 2
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$")


class PumpBenchError(RuntimeError):
    """A deck or a figure that failed."""


def say(text):
    print(f"pump: {text}", file=sys.stderr, flush=True)


def figure_lines(text):
    """The 'name = number' lines of a log, in order."""
    lines = []
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                float(match.group(2))
            except ValueError:
                raise PumpBenchError(f"{match.group(1)} is not a number: {match.group(2)!r}") from None
            lines.append(line.strip())
    return lines


def figures(text, name):
    """Every value printed under name in a log, in order."""
    return [float(line.split(" = ")[1]) for line in figure_lines(text) if line.split(" = ")[0] == name]


def figure(text, name):
    """The one value printed under name in a log."""
    values = figures(text, name)
    if len(values) != 1:
        raise PumpBenchError(f"{name} is printed {len(values)} times, expected once")
    return values[0]


def check_log(name, text, status):
    """Raise unless the deck ran to its end and ngspice reported nothing wrong."""
    bad = failed_lines(text)
    if status != 0 or bad:
        raise PumpBenchError(f"{name} failed (exit {status}): {bad[:2]}")
    figure(text, "pump_failures")


class Runs:
    def __init__(self):
        try:
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.corner = os.environ["SIGNOFF_CORNER"]
        except KeyError as missing:
            raise PumpBenchError(f"{missing} is not set; run this through signoff") from None
        self.cpu = {}

    def deck(self, part, extra=""):
        return "\n".join([
            f"* pump bench, {part} at {self.corner}",
            f'.include "{self.header}"',
            f'.include "{self.netlist}"',
            extra,
            f'.include "{ROOT / "benches" / "pump_common.sp"}"',
            f'.include "{ROOT / "benches" / f"pump_{part}.sp"}"',
            ".end",
            ""])

    def run(self, part, extra=""):
        path = self.folder / f"pump_{part}.sp"
        log = self.folder / f"pump_{part}.log"
        path.write_text(self.deck(part, extra))
        say(f"running {part}")
        start = time.monotonic()
        process = subprocess.Popen(["ngspice", "-b", str(path)], cwd=self.folder,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        text = process.stdout.read()
        process.stdout.close()

        # Reap the run here to read its own CPU time, since runs overlap
        _, status, usage = os.wait4(process.pid, 0)
        status = os.waitstatus_to_exitcode(status)
        log.write_text(text)
        self.cpu[part] = usage.ru_utime + usage.ru_stime
        say(f"{part} took {self.cpu[part]:.0f} s of CPU in {time.monotonic() - start:.0f} s")
        check_log(part, text, status)
        return text


def pulse_params(dc_log, detector_log):
    """The pulse deck's overlap and reference currents, from the other decks' figures."""
    reset_ps = figure(detector_log, "reset_ps")
    icp_mid = figure(dc_log, "icp_code3_ua")
    up_mid = figure(dc_log, "icp_up_mid_ua")
    if not 50 < reset_ps < 1000:
        raise PumpBenchError(f"reset_ps = {reset_ps} is no reset pulse")
    if not (icp_mid > 0 and up_mid > 0):
        raise PumpBenchError(f"icp_code3_ua = {icp_mid} and icp_up_mid_ua = {up_mid} must be positive")
    return f".param overlap={reset_ps:.6g}p\n.csparam icp_mid_ua={icp_mid:.9g} up_mid_ua={up_mid:.9g}"


def balance_cancel(dc_log, detector_log):
    """The detector's charge at zero error in balance steps, and the balance code that cancels it."""
    steps = figures(dc_log, "balance_step_ps")
    charge_fc = figure(detector_log, "detector_charge_fc_0")
    icp_ua = figure(dc_log, "icp_code3_ua")
    if len(steps) < 2 or not all(math.isfinite(value) for value in [*steps, charge_fc, icp_ua]):
        raise PumpBenchError(f"no balance steps or a value that is not finite: {len(steps)} steps")

    # Take the mean step over the whole sweep, so one uneven code does not set it
    step_fc = sum(steps) / len(steps) * icp_ua * 1e-3
    if step_fc <= 0:
        raise PumpBenchError(f"the balance step is {step_fc:.4g} fC, which cancels nothing")
    offset_steps = charge_fc / step_fc
    zero_code = (len(steps) + 1) // 2
    return offset_steps, math.floor(zero_code - offset_steps + 0.5)


def main():
    runs = Runs()
    logs = {}
    failure = None
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        jobs = {part: pool.submit(runs.run, part) for part in ("detector", "dc")}
        for part in ("detector", "dc"):
            try:
                logs[part] = jobs[part].result()
            except PumpBenchError as error:
                failure = failure or error
        jobs["force"] = pool.submit(runs.run, "force")
        if failure is None:
            try:
                jobs["pulse"] = pool.submit(runs.run, "pulse", pulse_params(logs["dc"], logs["detector"]))
            except PumpBenchError as error:
                failure = error
        for part in ("force", "pulse"):
            if part in jobs:
                try:
                    logs[part] = jobs[part].result()
                except PumpBenchError as error:
                    failure = failure or error

    # Print every deck's figures, also after a failure, for the log
    for part in ("dc", "detector", "pulse", "force"):
        log = runs.folder / f"pump_{part}.log"
        if log.exists():
            for line in figure_lines(log.read_text()):
                print(line)

    # Convert the charge at zero error into balance steps
    if "dc" in logs and "detector" in logs:
        try:
            offset_steps, code = balance_cancel(logs["dc"], logs["detector"])
            print(f"detector_zero_steps = {offset_steps:.4g}")
            print(f"balance_cancel_code = {code}")
        except PumpBenchError as error:
            failure = failure or error

    say(f"{sum(runs.cpu.values()) / 60:.1f} CPU-minutes in all")
    if failure is not None:
        say(f"error: {failure}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
