"""Control setup bench"""

import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model.runner import BenchError, Corner, job_count, ngspice  # noqa: E402

QUARTER_STEP = 0.25

# The reference source rises at 0.5 ns and every 10 ns after, and the second edge
# is the one under test. A change reaches the logic's port from 7.5 ns before
# that edge, once the first edge's ramp has tripped at every code, to 3 ns after
# it for the DTC's hold and 0.5 ns after it for the pump. The fine pass splits
# the coarse interval that holds each limit into FINE_PARTS.
TEST_EDGE = 10.5e-9
DTC_ARRIVALS = [7.5e-9 - 0.25e-9 * index for index in range(43)]
PUMP_ARRIVALS = DTC_ARRIVALS[:33]
FINE_PARTS = 8

# The first cycle runs at the old code, which leaves the bias a memory of it. A
# change is therefore judged against the earliest change, not against the new
# code standing, and the changes in the first PLATEAU of the sweep must agree
# with it within PLATEAU_SHARE of the limit, or the sweep starts too late. At
# fast the DTC's delay still drifts by about 0.1 of the limit over that plateau
# when the code changes while the reference is high.
PLATEAU = 1e-9
PLATEAU_SHARE = 0.25

DTC_BITS = 8
DTC_STEP_CODES = (0, 255)
DTC_TRANSITIONS = [(127, 128), (128, 127), (0, 255), (255, 0)]
BALANCE_BITS = 6
BALANCE_STEP_CODES = (0, 63)
BALANCE_TRANSITIONS = [(31, 32), (32, 31)]
ICP_CODE = 3

# Each bit leaves the logic's port with the flow's 20 fF port load (the
# buffer's pin and 18 fF), passes the top's buf_2 and reaches the block through
# 100 um of met2 (0.125 Ohm/sq at 0.14 um, 0.1 fF/um as the top's estimates).
PORT_LOAD = "18f"
WIRE_OHMS = 89
WIRE_HALF = "5f"
SOURCE_EDGE = "40p"

SAMPLE = re.compile(r"^sample (\S+) (\S+)\s*$")
SETTLED = re.compile(r"^settled (\d+) (\S+)\s*$")


def say(text):
    print(f"control_setup: {text}", file=sys.stderr, flush=True)


# Limits

def limit_crossing(samples, limit):
    """The least offset from which every sample at a larger offset lies within limit.

    Offsets count on the safe side of the edge (before it for setup, after it for
    hold). The answer is interpolated between the first failing sample seen from
    the safe end and the passing one beside it.
    """
    failing, passing = limit_bracket(samples, limit)
    share = (abs(failing[1]) - limit) / (abs(failing[1]) - abs(passing[1]))
    return failing[0] + (passing[0] - failing[0]) * share


def limit_bracket(samples, limit):
    """The first failing sample from the safe end and the passing sample beside it."""
    if not (limit > 0 and math.isfinite(limit)):
        raise BenchError(f"the limit {limit!r} must be a positive number")
    if not samples:
        raise BenchError("no samples")
    for offset, error in samples:
        if not (math.isfinite(offset) and math.isfinite(error)):
            raise BenchError(f"the sample ({offset!r}, {error!r}) is not finite")
    ordered = sorted(samples, reverse=True)
    if abs(ordered[0][1]) > limit:
        raise BenchError(f"even the earliest change, {ordered[0][0] * 1e12:.0f} ps from the edge, "
                         f"misses by {abs(ordered[0][1]) / limit:.3g} limits")
    for passing, failing in zip(ordered, ordered[1:]):
        if abs(failing[1]) > limit:
            return failing, passing
    raise BenchError(f"every change down to {ordered[-1][0] * 1e12:.0f} ps from the edge lies within the limit, "
                     "so the sweep does not reach it")


def fine_arrivals(failing, passing):
    """Arrivals that split the interval between two samples into FINE_PARTS."""
    return [failing + (passing - failing) * part / FINE_PARTS for part in range(1, FINE_PARTS)]


def worst(figures):
    """The name and value of the largest figure."""
    if not figures:
        raise BenchError("no figures to take the worst of")
    name = max(figures, key=lambda key: figures[key])
    return name, figures[name]


# Logs

def samples_of(text, count):
    """(arrival, value) pairs that a sweep printed, exactly count of them."""
    samples = []
    for line in text.splitlines():
        if line.startswith("sample"):
            match = SAMPLE.match(line)
            if not match:
                raise BenchError(f"unreadable sample line {line!r}")
            try:
                samples.append((float(match.group(1)), float(match.group(2))))
            except ValueError:
                raise BenchError(f"unreadable sample line {line!r}") from None
    if len(samples) != count:
        raise BenchError(f"{len(samples)} samples printed, {count} expected")
    return samples


def settled_of(text, codes):
    """Each code's settled value that a run printed, once each."""
    values = {}
    for line in text.splitlines():
        if line.startswith("settled"):
            match = SETTLED.match(line)
            if not match:
                raise BenchError(f"unreadable settled line {line!r}")
            code = int(match.group(1))
            if code in values:
                raise BenchError(f"code {code} is printed twice")
            try:
                values[code] = float(match.group(2))
            except ValueError:
                raise BenchError(f"unreadable settled line {line!r}") from None
    if sorted(values) != sorted(codes):
        raise BenchError(f"settled codes {sorted(values)} printed, {sorted(codes)} expected")
    return values


# Decks

def control_bits(name, count):
    """Each bit from the logic's port through the top's buffer and wire, from level old to new at tsw."""
    lines = []
    for bit in range(count):
        net = f"{name}{bit}"
        lines += [
            f"v{net} {net}_source 0 pwl(0 {{old{bit}*vdd}} {{tsw}} {{old{bit}*vdd}} {{tsw+{SOURCE_EDGE}}} {{new{bit}*vdd}})",
            f"xd{net} {net}_source 0 0 vdd vdd {net}_port sky130_fd_sc_hd__buf_1",
            f"cp{net} {net}_port 0 {PORT_LOAD}",
            f"xb{net} {net}_port 0 0 vdd vdd {net}_buffered sky130_fd_sc_hd__buf_2",
            f"cwa{net} {net}_buffered 0 {WIRE_HALF}",
            f"rw{net} {net}_buffered {net} {WIRE_OHMS}",
            f"cwb{net} {net} 0 {WIRE_HALF}"]
    params = " ".join(f"old{bit}=0 new{bit}=0" for bit in range(count))
    return f".param tsw={TEST_EDGE} {params}\n" + "\n".join(lines)


def set_codes(old, new, count):
    """alterparam lines that put every bit at its old and new level."""
    return "\n".join(f"alterparam old{bit} = {old >> bit & 1}\nalterparam new{bit} = {new >> bit & 1}"
                     for bit in range(count))


def arrival_lines(name, old, new, count):
    """Control lines that set arrival to the edge's time less the latest port crossing."""
    lines = ["let latest = 0"]
    for bit in range(count):
        if (old ^ new) >> bit & 1:
            edge = "rise" if new >> bit & 1 else "fall"
            lines += [f"let t_port{bit} = -1",
                      f"meas tran t_port{bit} when v({name}{bit}_port)=$&half {edge}=1",
                      f"if t_port{bit} le 0",
                      f"  echo \"error: no {edge} at {name}{bit}'s port\"",
                      "end",
                      f"if t_port{bit} gt latest",
                      f"  let latest = t_port{bit}",
                      "end"]
    return "\n".join(lines + ["let arrival = t_edge - latest"])


def sweep_lines(name, old, new, count, arrivals, measure):
    """A control loop over arrivals, each run printing its arrival and the measured value."""
    lines = [set_codes(old, new, count)]
    for arrival in arrivals:
        lines += [f"alterparam tsw = {TEST_EDGE - arrival:.6e}", "reset", measure,
                  arrival_lines(name, old, new, count), 'echo "sample $&arrival $&value"']
    return "\n".join(lines)


def settled_lines(count, codes, measure):
    """Control lines that run each code standing and print its value."""
    lines = []
    for code in codes:
        lines += [set_codes(code, code, count), "reset", measure, f'echo "settled {code} $&value"']
    return "\n".join(lines)


def deck_head(corner, title):
    """Title, models, supply and the bias cell, with the oscillator's legs into diodes of their own."""
    return f"""* control setup, {title} at {corner.name}
.include "{corner.header}"
.include "{corner.netlist}"
.options method=trap

vdd vdd 0 {{vdd}}

* take the reference current from the bias cell
xbias vdd 0 bias itail igate iamp bias
xmtail itail itail 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmgate igate igate 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmamp iamp iamp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58"""


def deck_tail(saved, port, bits, control):
    """The saved vectors with each bit at the logic's port, and the control block."""
    ports = " ".join(f"v({port}{bit}_port)" for bit in range(bits))
    return f""".save {saved} {ports}

.control
set num_threads=1
set numdgt=10
{control}
.endc
.end
"""


DTC_MEASURE = """tran 2p 15n 0 5p
let half = v(vdd)[0] / 2
let t_edge = -1
let t_delayed = -1
meas tran t_edge when v(ref)=$&half rise=2
meas tran t_delayed when v(ref_dly)=$&half rise=2
if t_edge le 10n or t_edge ge 11.5n or t_delayed le t_edge
  echo "error: no second reference edge or DTC output edge"
end
let value = (t_delayed - t_edge) * 1e12"""


def dtc_deck(corner, title, control):
    """The DTC with the detector and sampler on its output, as in its own bench."""
    return f"""{deck_head(corner, title)}

* drive ref through a kit clock buffer
vref ref_source 0 pulse(0 {{vdd}} 0.5n 50p 50p 4.95n 10n)
xbref ref_source 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_4

* drive the code bits from the logic's port
{control_bits("code", DTC_BITS)}

xdut vdd 0 ref ref_dly code0 code1 code2 code3 code4 code5 code6 code7 bias dtc

* load ref_dly with both detectors, div 3 ns after ref
vdiv div_source 0 pulse(0 {{vdd}} 3.5n 50p 50p 4.95n 10n)
xbdiv div_source 0 0 vdd vdd div sky130_fd_sc_hd__clkbuf_4
xpfd vdd 0 ref_dly div up upb dn dnb pfd
xbbpd vdd 0 ref_dly div late bbpd

{deck_tail("v(vdd) v(ref) v(ref_dly)", "code", DTC_BITS, control)}"""


PUMP_MEASURE = """tran 5p 21.5n 0 5p
let half = v(vdd)[0] / 2
let t_edge = -1
let t_next = -1
meas tran t_edge when v(up)=$&half rise=2
meas tran t_next when v(up)=$&half rise=3
if t_edge le 10n or t_edge ge 11.5n or t_next le t_edge
  echo "error: no second or third detector pulse"
end
let charge = 1
meas tran charge integ i(vtm) from=$&t_edge to=$&t_next
if charge = 1
  echo "error: no charge in the cycle"
end
let value = charge * 1e15"""


def pump_deck(corner, title, control):
    """The pump at mid-window, driven by the detector with aligned inputs, as in its own bench."""
    icp_bits = "\n".join(f"vicp{bit} icp{bit}_source 0 {{{ICP_CODE >> bit & 1}*vdd}}\n"
                         f"xbicp{bit} icp{bit}_source 0 0 vdd vdd icp{bit} sky130_fd_sc_hd__buf_2"
                         for bit in range(3))
    return f"""{deck_head(corner, title)}

* hold the icp code and release the force
{icp_bits}
vlow low_source 0 0
xblow low_source 0 0 vdd vdd low sky130_fd_sc_hd__buf_2

* drive the balance bits from the logic's port
{control_bits("bal", BALANCE_BITS)}

* run the detector with aligned inputs into the pump at mid-window
vref ref_source 0 pulse(0 {{vdd}} 0.5n 100p 100p 4.9n 10n)
xbref ref_source 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_4
xbdiv ref_source 0 0 vdd vdd div sky130_fd_sc_hd__clkbuf_4
cw_ref ref 0 10f ; 100 um to detector, sampler
cw_div div 0 10f ; 100 um to detector, sampler
xpfd vdd 0 ref div up upb dn dnb pfd
vtm vtune 0 {{vdd/2}}
xpump vdd 0 up upb dn dnb vtune icp0 icp1 icp2 bal0 bal1 bal2 bal3 bal4 bal5 low low bias cp

{deck_tail("v(vdd) v(up) i(vtm)", "bal", BALANCE_BITS, control)}"""


# Runs

def run(corner, name, deck):
    """Run one deck in the corner's folder and return its log, raising on any failure."""
    return ngspice(corner, name, deck, tell=say)


class Block:
    """One block's settled runs and transition sweeps."""

    def __init__(self, corner, name, port, bits, deck, measure, arrivals, step_codes, transitions):
        self.corner, self.name, self.port, self.bits, self.arrivals = corner, name, port, bits, arrivals
        self.deck, self.measure = deck, measure
        self.step_codes, self.transitions = step_codes, transitions

    def step(self, settled):
        low, high = self.step_codes
        return abs(settled[high] - settled[low]) / (high - low)

    def codes(self):
        return sorted({*self.step_codes, *(code for pair in self.transitions for code in pair)})

    def settled(self):
        control = settled_lines(self.bits, self.codes(), self.measure)
        text = run(self.corner, f"{self.name}_settled", self.deck(self.corner, f"{self.name} settled codes", control))
        return settled_of(text, self.codes())

    def sweep(self, old, new, arrivals, label):
        control = sweep_lines(self.port, old, new, self.bits, arrivals, self.measure)
        name = f"{self.name}_{old}_{new}_{label}"
        text = run(self.corner, name, self.deck(self.corner, f"{self.name} {old} to {new}, {label} arrivals", control))
        return samples_of(text, len(arrivals))


def early_value(samples, limit):
    """The value after the earliest change, once the changes in the plateau after it agree with it."""
    if not samples:
        raise BenchError("no samples")
    earliest, reference = max(samples)
    plateau = [(arrival, value) for arrival, value in samples if arrival > earliest - PLATEAU - 1e-12]
    if len(plateau) < 2:
        raise BenchError(f"only one change within {PLATEAU * 1e12:.0f} ps of the earliest")
    for arrival, value in plateau:
        if abs(value - reference) > PLATEAU_SHARE * limit:
            raise BenchError(f"a change {arrival * 1e12:.0f} ps before the edge moves the value by "
                             f"{abs(value - reference) / limit:.2f} limits from the earliest change's, "
                             "so the sweep starts before the value has settled")
    return reference


def crossings(samples, settled, old, new, limit, hold, find=limit_crossing):
    """Setup against the earliest change, and hold against the old code standing, by find."""
    reference = early_value(samples, limit)
    found = {"setup": find([(arrival, value - reference) for arrival, value in samples], limit)}
    if hold:
        found["hold"] = find([(-arrival, value - settled[old]) for arrival, value in samples], limit)
    return found


def transition(block, settled_job, old, new, hold):
    """Coarse sweep, then a fine one inside each bracket; returns setup (and hold) in seconds, and the memory."""
    coarse = block.sweep(old, new, block.arrivals, "coarse")
    settled = settled_job.result()
    limit = QUARTER_STEP * block.step(settled)
    brackets = crossings(coarse, settled, old, new, limit, hold, limit_bracket)
    fine = fine_arrivals(brackets["setup"][0][0], brackets["setup"][1][0])
    if hold:
        fine += [-offset for offset in fine_arrivals(brackets["hold"][0][0], brackets["hold"][1][0])]
    result = crossings(coarse + block.sweep(old, new, fine, "fine"), settled, old, new, limit, hold)
    result["history"] = early_value(coarse, limit) - settled[new]
    found = [f"{kind} {result[kind] * 1e12:.0f} ps" for kind in ("setup", "hold") if kind in result]
    say(f"{block.name} {old} to {new}: {', '.join(found)}")
    return result


def main():
    corner = Corner()
    dtc = Block(corner, "dtc", "code", DTC_BITS, dtc_deck, DTC_MEASURE, DTC_ARRIVALS, DTC_STEP_CODES,
                DTC_TRANSITIONS)
    pump = Block(corner, "pump", "bal", BALANCE_BITS, pump_deck, PUMP_MEASURE, PUMP_ARRIVALS, BALANCE_STEP_CODES,
                 BALANCE_TRANSITIONS)

    failure = None
    with ThreadPoolExecutor(max_workers=job_count()) as pool:
        settled = {block.name: pool.submit(block.settled) for block in (dtc, pump)}
        jobs = {}
        for block, hold in ((dtc, True), (pump, False)):
            for old, new in block.transitions:
                jobs[(block.name, old, new)] = pool.submit(transition, block, settled[block.name], old, new, hold)
        results = {}
        for key, job in jobs.items():
            try:
                results[key] = job.result()
            except BenchError as error:
                failure = failure or error
        values = {}
        for name, job in settled.items():
            try:
                values[name] = job.result()
            except BenchError as error:
                failure = failure or error
    if failure is not None:
        say(f"error: {failure}")
        return 1

    # Print the steps and each transition, then the worst
    print(f"dtc_step_ps = {dtc.step(values['dtc']):.4f}")
    print(f"pump_balance_step_fc = {pump.step(values['pump']):.5f}")
    setups = {"dtc": {}, "pump": {}}
    holds = {}
    for (name, old, new), result in results.items():
        setups[name][f"{old}_to_{new}"] = result["setup"] * 1e12
        print(f"{name}_setup_{old}_to_{new}_ps = {result['setup'] * 1e12:.1f}")
        if "hold" in result:
            holds[f"{old}_to_{new}"] = result["hold"] * 1e12
            print(f"{name}_hold_{old}_to_{new}_ps = {result['hold'] * 1e12:.1f}")
        history, unit = (result["history"], "ps") if name == "dtc" else (result["history"] * 1e3, "ac")
        print(f"{name}_history_{old}_to_{new}_{unit} = {history:.4g}")
    for label, figure in (("dtc_code_setup_ps", worst(setups["dtc"])), ("dtc_code_hold_ps", worst(holds)),
                          ("pump_balance_setup_ps", worst(setups["pump"]))):
        say(f"{label} is worst at {figure[0].replace('_', ' ')}")
        print(f"{label} = {figure[1]:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        say(f"error: {error}")
        sys.exit(1)
