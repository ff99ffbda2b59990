#!/usr/bin/env python3
"""Reference spur bench"""

import sys
import time as clock
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import measure  # noqa: E402
import model.bench as bench  # noqa: E402
from measure import MeasureError  # noqa: E402
from model.bench import code_bits  # noqa: E402
from model.netlist import cell_ports, instance  # noqa: E402
from model.runner import BenchError, Corner, cpu_seconds, ngspice, side_by_side  # noqa: E402
from model.spurs import SpurError, divided_dbc, fm_spur_dbc, tone_amplitude  # noqa: E402

F_REF = 100e6
T_REF = 1 / F_REF

# The budget's reference spur comes from pump mismatch alone, so the bench runs at
# the integer ratio 30. The residue then stays 0 and the DTC only delays the
# reference by a fixed time, so the reference meets the detector through the kit
# buffer alone, as in the model bench's detector run.
RATIO = 30
TARGET = RATIO * F_REF

# Clocks: a sine of each clock's phase is squared by a small kit buffer and then
# passes the detector's input buffer, as in the model bench's sampler run. Both
# clocks see the same buffers, so they meet the detector aligned but for their
# wire loads.
SOURCE_OHMS = 50
REF_EDGE = 1e-9

# Balance step from two operating points this many codes apart
BALANCE_PROBE = 8

# The detector run holds each lead of the divider edge (s) for two cycles and
# reads the second, after the pump has settled from the step
LEADS = [10e-12, -10e-12]
HOLD = 2

# Closed loop: the run starts at the lock voltage with the edges aligned, and the
# ripple is read over the last cycles, which must lie within LOCK_LIMIT
CYCLES = 14
WINDOW = 10
LOCK_LIMIT = 10e-12
MAX_STEP = 100e-12

# Tighten the tolerances, since the ripple is tens of microvolts. At the default
# ones the edges at the detector wander by up to 20 ps at these steps, and a
# cycle's charge by 0.3 fC at 20 ps steps.
OPTIONS = ".options method=trap reltol=1e-4 trtol=1"

# Spur at a quadrature output, after the divide-by-2
DIVIDE = 2


def say(text):
    print(f"spur: {text}", file=sys.stderr, flush=True)


def committed_bands(corner):
    """Band curves of the corner's committed plant, as the loop bench reads them."""
    path = ROOT / "tests" / "cases" / f"plant_{corner.name}.txt"
    if not path.exists():
        raise BenchError(f"no committed plant {path.relative_to(ROOT)}")
    values = bench.read_plant(path.read_text())
    bands = []
    for index in range(bench.BANDS):
        names = [f"{name}_{index}" for name in ("band_f_vmid_hz", "band_kvco_hz_per_v", "band_kvco2_hz_per_v2")]
        missing = [name for name in names if name not in values]
        if missing:
            raise BenchError(f"{path.relative_to(ROOT)} has no {', '.join(missing)}")
        f_mid, kvco, kvco2 = (values[name] for name in names)
        points = [(volts, f_mid + kvco * (volts - corner.vmid) + kvco2 * (volts - corner.vmid) ** 2, 0.0)
                  for volts in (corner.vmid - bench.GAIN_STEP, corner.vmid, corner.vmid + bench.GAIN_STEP)]
        bands.append(bench.Band(index, corner.vmid, points))
    return bands


def two_point_lock(index, points):
    """Lock voltage, slope and vtune capacitance from plateaus below and above the lock point."""
    (low, f_low, q_low), (high, f_high, q_high) = points
    slope = (f_high - f_low) / (high - low)
    if not slope > 0:
        raise BenchError(f"band {index}: no positive slope between {low:.3f} and {high:.3f} V")
    capacitance = (q_high - q_low) / (high - low)
    if not 0 < capacitance < 5e-12:
        raise BenchError(f"band {index}: vtune shows {capacitance:.3g} F between {low:.3f} and {high:.3f} V")
    return {"vtune_v": low + (TARGET - f_low) / slope, "kvco_hz_per_v": slope, "vtune_cap_f": capacitance}


def bias_lines():
    """The bias block, with the oscillator's legs into diodes of their own."""
    legs = [port for port in cell_ports("bias") if port not in ("vdd", "vss", "bias")]
    diodes = "\n".join(f"xm{leg} {leg} {leg} 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58"
                       for leg in legs)
    return f"{instance('xbias', 'bias')}\n{diodes}"


def clock_source(name, lead="0"):
    return f"b{name} {name}_src 0 v = {{vdd}} / 2 * (1 + sin(2 * pi * {F_REF:g} * (time - {REF_EDGE:g} + {lead})))"


def edge_lines(lead):
    """Reference and divider edges through the same kit clock buffer, onto the detector's wires."""
    return f"""{clock_source("ref")}
rref ref_src ref_in {SOURCE_OHMS}
xsref ref_in 0 0 vdig vdig ref_sq sky130_fd_sc_hd__clkbuf_1
xbref ref_sq 0 0 vdig vdig ref_dly sky130_fd_sc_hd__clkbuf_4
cw_ref_dly ref_dly 0 8f ; 80 um to detector, sampler

{clock_source("div", lead)}
rdiv div_src div_in {SOURCE_OHMS}
xsdiv div_in 0 0 vdig vdig div_sq sky130_fd_sc_hd__clkbuf_1
xbdiv div_sq 0 0 vdig vdig div sky130_fd_sc_hd__clkbuf_4
cw_div div 0 15f ; 150 um to detector, sampler, logic

xpfd vdd 0 ref_dly div up upb dn dnb pfd"""


def pump_lines(icp_code, balance):
    return f"""{instance("xpump", "cp")}
{code_bits("icp", icp_code, 3)}
{code_bits("bal", balance, bench.BALANCE_BITS)}
{code_bits("force", 0, 2)}"""


def detector_deck(corner, vtune, icp_code):
    """Open loop with vtune held, the divider edge held at each lead in turn, for the charge about zero error."""
    probe = bench.BALANCE_CODE + BALANCE_PROBE
    alters = lambda code: "\n".join(f"alter vbal{bit} dc = {corner.vdd if (code >> bit) & 1 else 0}"
                                     for bit in range(bench.BALANCE_BITS))
    points = [f"0 {LEADS[0] * 1e12:g}"]
    for level in range(1, len(LEADS)):
        middle = (level * HOLD - 0.4) * T_REF
        points += [f"{middle:.4e} {LEADS[level - 1] * 1e12:g}", f"{middle + 0.1e-9:.4e} {LEADS[level] * 1e12:g}"]
    stop = (len(LEADS) * HOLD + 0.2) * T_REF
    return f"""* spur bench, detector about zero error
{corner.includes()}
{OPTIONS}
vdd vdd 0 {{vdd}}
vdig vdig 0 {{vdd}}
{bias_lines()}
vlead lead 0 pwl({" ".join(points)})
{edge_lines("v(lead) * 1e-12")}
vtv vtune 0 {vtune:.5f}
{pump_lines(icp_code, bench.BALANCE_CODE)}

.control
set num_threads=1

* read the balance step at the held vtune
op
let pump_low = i(vtv)
set pump_low = "$&pump_low"
destroy all
{alters(probe)}
op
let balance_step = (i(vtv) - $pump_low) / {BALANCE_PROBE}
echo "balance_step_a = $&balance_step"
destroy all
{alters(bench.BALANCE_CODE)}

* hold the divider edge at each lead in turn
tran 5p {stop:.4e} 0 {MAX_STEP:g}
set wr_singlescale
set wr_vecnames
wrdata spur_detector.txt i(vtv) v(ref_dly) v(div)
.endc
.end
"""


def loop_deck(corner, lock, icp_code, balance, skew):
    """Detector, pump and filter on transistors, closed through a behavioural oscillator and divider."""
    frequency = f"({TARGET:.6g} + {lock['kvco_hz_per_v']:.6g} * (v(vtune) - {lock['vtune_v']:.6f}))"
    stop = CYCLES * T_REF
    return f"""* spur bench, closed loop at ratio {RATIO}
{corner.includes()}
{OPTIONS}
.param shift={skew:.6e}
vdd vdd 0 {{vdd}}
vdig vdig 0 {{vdd}}
{bias_lines()}
{edge_lines("shift + v(lead) * 1e-12")}
{pump_lines(icp_code, balance)}
xfilter vtune 0 loop_filter

* Behavioural oscillator and dividers: the divider edge's lead in ps integrates the
* frequency error, and the oscillator's own load on vtune is its measured capacitance.
cvco vtune 0 {lock['vtune_cap_f']:.6g}
blead 0 lead i = 1e12 * ({frequency} / {TARGET:.6g} - 1)
clead lead 0 1
.ic v(vtune)={lock['vtune_v']:.6f} v(xfilter.zero)={lock['vtune_v']:.6f} v(lead)=0

.control
set num_threads=1
tran 5p {stop:.4e} 0 {MAX_STEP:g}
set wr_singlescale
set wr_vecnames
wrdata spur_loop.txt v(vtune) v(ref_dly) v(div) v(lead)
.endc
.end
"""


def read_values(text, name):
    """Every value printed under name in a log."""
    values = []
    for line in text.splitlines():
        words = line.split(" = ")
        if len(words) == 2 and words[0].strip() == name:
            try:
                values.append(float(words[1]))
            except ValueError:
                raise BenchError(f"{name} is not a number: {words[1]!r}") from None
    if not values:
        raise BenchError(f"{name} is not printed")
    return values


def cycle_charges(time, current, ref_edges, div_edges):
    """Detector error and charge into vtune of each reference cycle, from 1 ns before its edge."""
    errors = measure.phase_errors(div_edges, ref_edges, T_REF)
    charge = np.concatenate(([0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)))
    starts = ref_edges - 1e-9
    ends = starts + T_REF
    inside = ends <= time[-1]
    if not np.any(inside) or starts[0] < time[0]:
        raise MeasureError("no whole cycle to read")
    return errors[inside], np.interp(ends[inside], time, charge) - np.interp(starts[inside], time, charge)


def zero_error(text, folder, vdd):
    """Balance step (A), charge at zero error (C a cycle), detector gain (A) and skew at no lead (s)."""
    step = read_values(text, "balance_step_a")[0]
    if not step > 0:
        raise BenchError(f"a higher balance code gives {step:.3g} A more into vtune")
    waves = measure.read_wrdata(folder / "spur_detector.txt", ["i(vtv)", "v(ref_dly)", "v(div)"])
    time = waves["time"]
    ref_edges = measure.crossings(time, waves["v(ref_dly)"], vdd / 2, "rise")
    div_edges = measure.crossings(time, waves["v(div)"], vdd / 2, "rise")
    errors, charges = cycle_charges(time, waves["i(vtv)"], ref_edges, div_edges)
    read = [level * HOLD + HOLD - 1 for level in range(len(LEADS))]
    if len(errors) <= read[-1]:
        raise BenchError(f"{len(errors)} whole cycles, fewer than the {read[-1] + 1} needed")
    skews, held = errors[read], charges[read]
    gain, charge = np.polyfit(skews, held, 1)
    if not gain > 0:
        raise BenchError(f"the pump's charge does not rise with a late divider edge ({held})")
    say("detector: " + ", ".join(f"{q * 1e15:.3f} fC at {e * 1e12:.2f} ps" for e, q in zip(skews, held)))
    return step, float(charge), float(gain), float(skews[0] + LEADS[0])


def cancel_code(step, charge):
    """Balance code whose steady current takes out the charge at zero error, as the offset loop settles."""
    code = round(bench.BALANCE_CODE - charge / (step * T_REF))
    if not 0 <= code < 1 << bench.BALANCE_BITS:
        raise BenchError(f"the charge at zero error needs balance code {code}, beyond the trim")
    return code


def ripple(corner):
    """vtune's tone at the reference and the detector errors over the window."""
    waves = measure.read_wrdata(corner.folder / "spur_loop.txt", ["v(vtune)", "v(ref_dly)", "v(div)"])
    time = waves["time"]
    half = corner.vdd / 2
    ref_edges = measure.crossings(time, waves["v(ref_dly)"], half, "rise")
    div_edges = measure.crossings(time, waves["v(div)"], half, "rise")
    errors = measure.phase_errors(div_edges, ref_edges, T_REF)
    if len(errors) < WINDOW:
        raise BenchError(f"only {len(errors)} reference edges, fewer than the {WINDOW} read")
    window = errors[-WINDOW:]
    amplitude = tone_amplitude(time, waves["v(vtune)"], F_REF, WINDOW)
    return amplitude, errors, window


def main():
    corner = Corner()
    say(f"corner {corner.name}, vdd {corner.vdd} V, ratio {RATIO}")
    start = clock.monotonic()

    # Choose the band and Icp code as the logic does
    bands = committed_bands(corner)
    index, volts = bench.search_band(bands, TARGET, corner)
    _, _, difference = bench.gain_counts(bands[index], corner, RATIO)
    icp_code, _ = bench.trim_code(difference)
    say(f"band {index} near {volts:.3f} V, count difference {difference}, Icp code {icp_code}")

    # Measure the oscillator's gain and the pump at zero error side by side
    plateaus = [volts - bench.LOCAL_STEP, volts + bench.LOCAL_STEP]
    points, detector = side_by_side([
        lambda: bench.oscillator_run(corner, index, plateaus, "gain"),
        lambda: ngspice(corner, "spur_detector", detector_deck(corner, volts, icp_code), say)])
    lock = two_point_lock(index, points)
    step, charge, gain, skew = zero_error(detector, corner.folder, corner.vdd)
    balance = cancel_code(step, charge)
    say(f"Kvco {lock['kvco_hz_per_v'] / 1e6:.1f} MHz/V and {lock['vtune_cap_f'] * 1e15:.0f} fF at "
        f"{lock['vtune_v']:.4f} V; {charge * 1e15:.3f} fC at zero error, "
        f"{gain * 1e6:.1f} uA detector gain, balance step {step * 1e9:.2f} nA, code {balance}")

    # Close the loop and read the ripple in lock
    ngspice(corner, "spur_loop", loop_deck(corner, lock, icp_code, balance, skew), say)
    amplitude, errors, window = ripple(corner)
    worst = float(window[np.argmax(np.abs(window))])
    say(f"detector error {errors[0] * 1e12:.2f} ps first, {window[0] * 1e12:.2f} to {window[-1] * 1e12:.2f} ps "
        f"over the last {WINDOW} cycles")
    if abs(worst) > LOCK_LIMIT:
        raise BenchError(f"the loop is {worst * 1e12:.1f} ps off in the window, so it is not in lock")
    at_oscillator = fm_spur_dbc(lock["kvco_hz_per_v"], amplitude, F_REF)

    print(f"spur_band = {index}")
    print(f"spur_icp_code = {icp_code}")
    print(f"spur_balance_code = {balance}")
    print(f"spur_zero_charge_fc = {charge * 1e15:.4g}")
    print(f"spur_kvco_mhz_per_v = {lock['kvco_hz_per_v'] / 1e6:.4g}")
    print(f"spur_vtune_v = {lock['vtune_v']:.4f}")
    print(f"spur_lock_error_ps = {worst * 1e12:.3f}")
    print(f"spur_ripple_uv = {amplitude * 1e6:.4g}")
    print(f"spur_oscillator_dbc = {at_oscillator:.2f}")
    print(f"reference_spur_dbc = {divided_dbc(at_oscillator, DIVIDE):.2f}")
    print(f"spur_cpu_s = {cpu_seconds():.1f}")
    say(f"done in {clock.monotonic() - start:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, SpurError) as error:
        raise SystemExit(f"spur: {error}") from None
