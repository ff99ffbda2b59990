"""ngspice runs"""

import os
import resource
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
WINDOW_MARGIN = 0.4


def say(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


class BenchError(RuntimeError):
    """A simulation or measurement that failed."""


class Corner:
    def __init__(self):
        try:
            self.name = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.folder = Path(os.environ["SIGNOFF_DIR"])
        except KeyError as missing:
            raise BenchError(f"{missing} is not set; run this through signoff") from None
        except ValueError:
            raise BenchError(f"SIGNOFF_VDD = {os.environ['SIGNOFF_VDD']!r} is not a number") from None
        self.vmid = self.vdd / 2
        self.vtune_min = WINDOW_MARGIN
        self.vtune_max = self.vdd - WINDOW_MARGIN

    def includes(self, levels=()):
        lines = [f'.include "{self.header}"', f'.include "{self.netlist}"']
        return "\n".join(lines + [f'.include "{ROOT / level}"' for level in levels])


def job_count():
    """ngspice runs allowed at once, from NGSPICE_JOBS."""
    text = os.environ.get("NGSPICE_JOBS", "3")
    try:
        count = int(text)
    except ValueError:
        raise BenchError(f"NGSPICE_JOBS = {text!r} is not a whole number") from None
    if count < 1:
        raise BenchError(f"NGSPICE_JOBS = {count} must be at least 1")
    return count


SLOTS = threading.BoundedSemaphore(job_count())


def ngspice(corner, name, deck, tell=None):
    """Run one deck in the corner's folder, one ngspice thread, and return its log.

    At most NGSPICE_JOBS decks run at once, whatever thread starts them. The
    logic's progress lines are passed on as they come.
    """
    tell = tell or say
    path = corner.folder / f"{name}.sp"
    log = corner.folder / f"{name}.log"
    path.write_text(deck)
    lines = []
    with SLOTS:
        tell(f"running {name}")
        start = time.monotonic()
        process = subprocess.Popen(["ngspice", "-b", str(path)], cwd=corner.folder, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            lines.append(line)
            if line.startswith("progress:"):
                tell(f"{name} {line[9:].strip()}")
        process.stdout.close()

        # Reap the run here to read its own CPU time, since runs overlap
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        wall = time.monotonic() - start
    text = "".join(lines)
    log.write_text(text)
    bad = failed_lines(text)
    if process.returncode != 0 or bad:
        raise BenchError(f"ngspice failed in {name} (exit {process.returncode}): {bad[:2]}; see {log}")
    tell(f"{name} took {usage.ru_utime + usage.ru_stime:.0f} s of CPU in {wall:.0f} s")
    return text


def side_by_side(tasks):
    """Results of the callables, run at once in threads. The first failure is raised once all have ended."""
    with ThreadPoolExecutor(max_workers=max(1, len(tasks))) as pool:
        futures = [pool.submit(task) for task in tasks]
        results, failure = [], None
        for future in futures:
            try:
                results.append(future.result())
            except BaseException as error:  # noqa: BLE001
                failure = failure or error
                results.append(None)
    if failure is not None:
        raise failure
    return results


def cpu_seconds():
    """CPU time of every finished child so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def failed_lines(text):
    """Lines of an ngspice log that void its run.

    The varactor model's cosh() overflows in the first Newton steps of an
    oscillator's operating point, which ngspice then finds by gmin or source
    stepping. That message is accepted only where a transient went on to finish.
    """
    finished = "No. of Data Rows" in text
    return [line for line in text.splitlines()
            if (line.lower().startswith(("error", "fatal")) and not (finished and "out of range for cosh" in line))
            or "simulation(s) aborted" in line or "Timestep too small" in line]
