#!/usr/bin/env python3
"""Loop bench"""

import re
import subprocess
import sys
import time as clock
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import measure  # noqa: E402
import model.bench  # noqa: E402
import model.budget  # noqa: E402
import model.cycles  # noqa: E402
import model.equations  # noqa: E402
import model.noise  # noqa: E402
from measure import MeasureError  # noqa: E402
from model.netlist import NetlistError, instance, subckt_ports, top_body  # noqa: E402
import model.runner  # noqa: E402
from model.runner import BenchError, Corner, cpu_seconds, job_count, side_by_side  # noqa: E402

ROOT = Path.cwd()
F_REF = 100e6
T_REF = 1 / F_REF
RATIO = 31.25
F_TARGET = RATIO * F_REF
FRACTION = round((RATIO / 2 - 15) * 65536)
OFFSET_CODE = 254
REF_RISE = 200e-12
REF_SOURCE_OHMS = 50

# Settling run
START_ERROR = 200e-12
SETTLE_CYCLES = 100
LAST = 20

# A 200 ps largest step stopped the slow and fast settling runs at 705 and 765 ns with a
# time step too small at a bridge, where a 100 ps one ran through at slow. A run that
# still stops so is run once more at the second step, and says so.
SETTLE_MAX_STEPS = (100e-12, 50e-12)

# Transistor runs
STEP_ERROR = 100e-12
GAIN_ERROR = 0.7
TRANSISTOR_CYCLES = 10

# The prerun holds vtune and the detector idle until the divider has counted
# through a ratio of 16 and two full periods, and the runs restart from its state
# just after a divider edge, with div still high and the detector idle.
PRERUN = 60e-9
RESTART_AFTER_EDGE = 0.3e-9

# The prerun's reference follows the divider, rising this long after each divider
# edge for half a period, so that it is low and the DTC idle at every restart point
# while the top still sees a 100 MHz reference.
PRERUN_REF_DELAY = 2.5e-9

# The prerun lets vtune go some way before the restart and reads the free oscillator
# from RELEASE_SETTLE after release
HOLD_RELEASE = 28e-9
RELEASE_SETTLE = 5e-9

# The free frequency is read over at least this long after vtune goes free, past the
# restart edge when that edge comes sooner
FREQUENCY_READ = 2e-9

# The top runs 3 to 7 MHz faster than the oscillator alone at the same vtune,
# because its logic and divider cut the time step below the oscillator deck's
# fixed 10 ps, and the trapezoidal rule then lowers the tank's frequency less. So
# the prerun sets vtune from the top's own frequency while it holds it: it reads
# the first level, steps by the model's Kvco plus a probe, reads again, and holds
# the level that the slope between the two readings gives until release.
HOLD_READS = ((6e-9, 12e-9), (17e-9, 23e-9))
HOLD_PERIODS = 16
HOLD_PROBE = 0.015

# The drift row is the largest move over any DRIFT_SPAN, read over 5 ns windows of
# the prerun from release to the restart and over each reference cycle of the two
# runs that restart from it. The model takes the prerun's drift as part of the state.
DRIFT_WINDOW = 5e-9
DRIFT_SPAN = 100e-9
DRIFT_LEAST_APART = 3e-3
PULSE_MARGIN = 0.5e-9

# Oscillator decks share one largest step, about 30 a period. The preset vtune
# makes up for the trapezoidal rule's lowering at that step, since the model's
# frequencies are corrected for it.
OSCILLATOR_STEP = 10e-12
PRESET_TOLERANCE = 2e6
PRESET_ROUNDS = 3

# The oscillator with the top's own divide-by-2, converters and lanes runs in a deck
# of its own, with its bias filters precharged while settle is high, and the top
# starts from that deck's last state, tank and inductor currents included.
OSCILLATOR_SETTLE = 200e-9
OSCILLATOR_RELEASE = 100e-9
OSCILLATOR_KEPT = 20e-9

# The sampler's offset is at most 2 ps and it resolves about 1 ps, so smaller
# errors carry no sign that the sampler must get right.
SAMPLER_THRESHOLD = 5e-12

# The tank couples a ripple of 10 to 20 mV onto vtune, which is 60 to 120 fC on the
# shunt capacitance against about 25 fC of pump charge for 100 ps, so the filter's
# voltages are averaged over about six tank periods before each cycle's bound.
CHARGE_AVERAGE = 2e-9

# The model starts from the filter's voltages and the oscillator's frequency read
# between the restart and the first pulse, clear of both by this margin
STATE_MARGIN = 0.5e-9

SAMPLER_INPUT = model.bench.SAMPLER_INPUT

LEVELS = ["spice/mmd.spice", "spice/lane_driver.spice", "spice/lobbyclock.spice", "benches/sampler_clock.spice"]
LOGIC_TOP = "benches/lobbyclock_cosim.sv"
LOGIC_SOURCES = "rtl/sources.f"
TOP_PORTS = subckt_ports(ROOT / "spice/lobbyclock.spice", "lobbyclock")


def logic_outputs(text):
    """The wrapper's output bits, most significant first, under the analog top's names."""
    names = []
    for width, name in re.findall(r"(?m)^\s*output\s+logic\s*(?:\[(\d+):0\])?\s*(\w+)", text):
        base = {"ratio": "r", "force_code": "force"}.get(name, name)
        names += [f"{base}{bit}" for bit in range(int(width), -1, -1)] if width else [base]
    if not names:
        raise SystemExit(f"loop: {LOGIC_TOP} declares no outputs")
    return names


# Logic outputs as the wrapper declares them, and the top's control inputs. A control
# that the logic does not drive, such as bal4 or settle from an older wrapper, is held
# at its preset by a bench source.
LOGIC_OUTPUTS = logic_outputs((ROOT / LOGIC_TOP).read_text())
ANALOG_CONTROLS = [port for port in TOP_PORTS if re.fullmatch(r"(code|bank|icp|bal|force)\d|settle", port)]
RATIO_BITS = ["r0", "r1", "r2", "r3", "r4"]
MONITORS = ["late_used", "gain_up", "gain_down"]

# Nodes that bench sources drive, which take no initial condition from the operating
# point. The supplies and the samplers' inputs take their sources' values instead.
UNSET_NODES = {"vdd", "vdig", "vsampler", "sd_p", "sd_n", "ref_src", "reset_level"}

# Detector nodes at rest with ref low and div high, as fractions of vdd
DETECTOR_IDLE = {
    "xpfd.u_n": 1, "xpfd.u_a": 1, "xpfd.u_b": 1, "xpfd.u_m": 0, "xpfd.u_p": 0,
    "xpfd.u_q": 1, "xpfd.u_t": 0, "up": 0, "upb": 1,
    "xpfd.d_n": 1, "xpfd.d_a": 0, "xpfd.d_b": 1, "xpfd.d_m": 0.7, "xpfd.d_p": 0,
    "xpfd.d_q": 1, "xpfd.d_t": 0, "dn": 0, "dnb": 1,
    "xpfd.r_n": 1, "xpfd.r_s": 0, "xpfd.rst": 0,
}


# Detector outputs that the prerun holds, in volts
DETECTOR_HELD = {"up": "0", "upb": "{vdd}", "dn": "0", "dnb": "{vdd}"}


def say(text):
    print(f"loop: {text}", file=sys.stderr, flush=True)


def ngspice(corner, name, deck):
    return model.runner.ngspice(corner, name, deck, tell=say)


def buffered(names, supply="vdig"):
    """Kit buffers between bench or logic levels and the IP's control inputs."""
    return "\n".join(f"xb_{name} {name}_in 0 0 {supply} {supply} {name} sky130_fd_sc_hd__buf_2" for name in names)


def reference_source(first_edge):
    """A 100 MHz clock with real edges through a source resistance, first rising edge centred at first_edge."""
    delay = first_edge - REF_RISE / 2
    return (f"vref_src ref_src 0 pulse(0 {{vdd}} {delay:.6e} {REF_RISE:.3e} {REF_RISE:.3e} "
            f"{T_REF / 2 - REF_RISE:.6e} {T_REF:.6e})\nrref ref_src ref {REF_SOURCE_OHMS}")


def idle_reference():
    return f"vref_src ref_src 0 0\nrref ref_src ref {REF_SOURCE_OHMS}"


def logic_image(corner, name, **parameters):
    """Compile the logic wrapper with this run's presets into the run folder."""
    image = corner.folder / f"{name}.vvp"
    overrides = [f"-Plobbyclock_cosim.{key}={value}" for key, value in parameters.items()]
    command = ["iverilog", "-g2012", "-o", str(image), "-s", "lobbyclock_cosim", *overrides,
               "-c", str(ROOT / LOGIC_SOURCES), str(ROOT / LOGIC_TOP)]
    done = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    if done.returncode != 0:
        raise SystemExit(f"loop: iverilog failed: {done.stderr.strip()}")
    return image


def logic_block(image, div, ref, late, controls, presets):
    """The logic in Icarus, bridged with explicit edges, the controls it drives through kit buffers.

    Controls that the wrapper lacks are held at their presets.
    """
    outputs = " ".join(f"{name}_bit" for name in LOGIC_OUTPUTS)
    analog = [name for name in LOGIC_OUTPUTS if name in controls or name in MONITORS]
    held = [name for name in controls if name not in LOGIC_OUTPUTS]
    levels = "\n".join(model.bench.buffered(name, "{vdd}" if held_level(name, presets) else 0) for name in held)
    return f"""* controls held at their presets
{levels}

* logic in Icarus
.model logic_rtl d_cosim simulation="ivlng" sim_args=["{image}"] delay=10e-12
.model to_bit adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1e-12 fall_delay=1e-12)
.model to_level dac_bridge(out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=30e-12 t_fall=30e-12)
vreset reset_level 0 pwl(0 {{vdd}} 0.1n {{vdd}} 0.11n 0 1n 0 1.01n {{vdd}})
abits [reset_level {div} {ref} {late}] [rst_n clk_div clk_ref late_bit] to_bit
alogic [clk_div clk_ref rst_n late_bit] [{outputs}] logic_rtl
alevels [{" ".join(f"{name}_bit" for name in analog)}] [{" ".join(f"{name}_in" for name in analog)}] to_level
{buffered([name for name in analog if name in controls])}"""


def held_level(name, presets):
    """Level of a control that the logic does not drive: a balance bit of the preset, else low."""
    found = re.fullmatch(r"bal(\d)", name)
    return bool(found) and bool((presets["bal"] >> int(found.group(1))) & 1)


def gain_code(presets, scale=1.0):
    """DTC gain in 1/256 code steps per unit residue: one MMD input period over the DTC step."""
    return round(scale * 2 / F_TARGET / presets["dtc_step"] * 256)


def curve(presets, corner, points=9):
    """The chosen band's fitted frequency across the tuning window."""
    volts = np.linspace(0.4, corner.vdd - 0.4, points)
    return [(float(vtune), float(presets["band_curve"].frequency(vtune))) for vtune in volts]


def logic_parameters(presets, **changes):
    parameters = {"FRAC": FRACTION, "GAIN": gain_code(presets), "OFFSET": OFFSET_CODE, "BAND": presets["band"],
                  "ICP": presets["icp_code"], "BAL": presets["bal"], "START_LOCKED": 1, "LMS": 1}
    return parameters | changes


# Settling run

def settling_deck(corner, presets, image, first_ref_edge, stop, max_step=SETTLE_MAX_STEPS[0]):
    """DTC, detectors, pump, filter and bias on transistors, oscillator and dividers behavioural."""
    reference = reference_source(first_ref_edge) if first_ref_edge is not None else idle_reference()
    table = curve(presets, corner)
    volts = " ".join(f"{vtune:.5f}" for vtune, _ in table)
    frequencies = " ".join(f"{frequency:.6e}" for _, frequency in table)
    saved = "v(div) v(ref_dly) v(vtune) v(late_used_in)"
    return f"""* lobbyclock settling run
{corner.includes(["benches/behavioural/models.spice"])}
.options method=trap
vdd vdd 0 {{vdd}}
vdig vdig 0 {{vdd}}
{reference}

{logic_block(image, "div", "ref", "late", ANALOG_CONTROLS, presets)}

* Keep the divider's bridge on a model of its own. Sharing to_level, whose values are
* the same, moves the first divider edge by 155 ps at tt in ngspice 45.
.model to_level_div dac_bridge(out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=30e-12 t_fall=30e-12)

* Oscillator fitted to this corner's tank and divide-by-2 in the chosen band,
* with the capacitance that its varactors put on vtune
.model vco_fit d_osc(cntl_array=[{volts}] freq_array=[{frequencies}] duty_cycle=0.5 init_phase=0
+ rise_delay=1e-12 fall_delay=1e-12)
aosc vtune vco_out vco_fit
cvco vtune 0 {presets['vtune_cap']:.4e}

* Dividers, behavioural, with the MMD's own output buffer
xdiv2 vco_out ck div2_model
xmmd ck r4_bit r3_bit r2_bit r1_bit r0_bit div_bit mmd_model
adiv [div_bit] [div_raw] to_level_div

* Drive the buffer through the retiming flop's output resistance
rdivq div_raw divq 1k
xdivbuf divq 0 0 vdd vdd div sky130_fd_sc_hd__clkbuf_16

* Transistor blocks
{instance("xbias", "bias")}
xrefbuf ref 0 0 vdd vdd ref_buf sky130_fd_sc_hd__clkbuf_4
{instance("xdtc", "dtc", {"ref": "ref_buf"})}
{instance("xpfd", "pfd", {"ref": "ref_dly"})}
{instance("xbbpd", "bbpd")}
{instance("xcp", "cp")}
xfilter vtune 0 loop_filter
cw_ref_dly ref_dly 0 8f
cw_div div 0 15f
cw_vtune vtune 0 10f

.ic v(vtune)={presets['lock_vtune']:.5f} v(xfilter.zero)={presets['lock_vtune']:.5f} v(xfilter.rmid)={presets['lock_vtune']:.5f}
.save {saved}
.control
set num_threads=1
tran 10p {stop:.6e} 0 {max_step:.3g}
set wr_singlescale
set wr_vecnames
wrdata settle.txt {saved}
rusage totcputime
.endc
.end
"""


def settling_run(corner, presets):
    image = logic_image(corner, "settle_logic", **logic_parameters(presets, LMS=0))

    # Find the first divider edge with no reference, then place the reference before it
    ngspice(corner, "settle_prerun", settling_deck(corner, presets, image, None, 30e-9))
    waves = measure.read_wrdata(corner.folder / "settle.txt", ["v(div)"])
    edges = measure.crossings(waves["time"], waves["v(div)"], corner.vmid, "rise")
    if len(edges) == 0:
        raise SystemExit("loop: the settling run's divider gave no edge in 30 ns")
    first_ref_edge = edges[0] - START_ERROR - presets["offset_delay"]
    if first_ref_edge < 1.5e-9:
        raise SystemExit(f"loop: the first divider edge at {edges[0] * 1e9:.3f} ns leaves no room for the reference")

    # Stop 4 ns after the last cycle's reference edge, once its delayed edge and the
    # divider's have passed. At tt the next edge stopped ngspice twice at 1.0054 us
    # with a time step too small at one of the bridges.
    stop = first_ref_edge + (SETTLE_CYCLES - 1) * T_REF + 4e-9
    for max_step in SETTLE_MAX_STEPS:
        try:
            ngspice(corner, "settle", settling_deck(corner, presets, image, first_ref_edge, stop, max_step))
            break
        except BenchError as error:
            if "Timestep too small" not in str(error) or max_step == SETTLE_MAX_STEPS[-1]:
                raise
            say(f"the settling run stopped with a time step too small at a {max_step * 1e12:.0f} ps largest "
                f"step, so it runs again at {SETTLE_MAX_STEPS[-1] * 1e12:.0f} ps")

    names = ["v(div)", "v(ref_dly)", "v(vtune)"]
    waves = measure.read_wrdata(corner.folder / "settle.txt", names)
    time = waves["time"]
    div = measure.crossings(time, waves["v(div)"], corner.vmid, "rise", hysteresis=0.1)
    ref = measure.crossings(time, waves["v(ref_dly)"], corner.vmid, "rise", hysteresis=0.1)
    ref = ref[ref < stop]
    if len(ref) < SETTLE_CYCLES:
        raise SystemExit(f"loop: the settling run saw {len(ref)} delayed reference edges, not {SETTLE_CYCLES}")
    errors = measure.phase_errors(div, ref, T_REF)
    vtune = np.interp(ref, time, waves["v(vtune)"])
    rows = ["cycle,time_ns,phase_error_ps,vtune_v"]
    rows += [f"{index},{edge * 1e9:.4f},{error * 1e12:.3f},{volts:.5f}"
             for index, (edge, error, volts) in enumerate(zip(ref, errors, vtune))]
    (corner.folder / "lock.csv").write_text("\n".join(rows) + "\n")
    settled = np.nonzero(np.abs(errors) > 10e-12)[0]
    return {
        "phase_error_ps": abs(measure.worst_error(errors, LAST)) * 1e12,
        "initial_error_ps": errors[0] * 1e12,
        "settling_cycles": int(settled[-1] + 1) if len(settled) else 0,
        "settled_vtune_v": float(vtune[-1]),
    }


# Transistor runs

def prerun_reference():
    """A 100 MHz reference in the prerun that rises PRERUN_REF_DELAY after each divider edge."""
    return f"""* reference from the divider's edges, through the source resistance
.model ref_shot oneshot(cntl_array=[0 1] pw_array=[{T_REF / 2:.4e} {T_REF / 2:.4e}] clk_trig={{vdd/2}}
+ pos_edge_trig=true out_low=0 out_high={{vdd}} rise_time={REF_RISE:.3e} fall_time={REF_RISE:.3e}
+ rise_delay={PRERUN_REF_DELAY:.4e} fall_delay=1e-12 retrig=false)
aref div 0 0 ref_src ref_shot
rref ref_src ref {REF_SOURCE_OHMS}"""


def top_deck(corner, presets, image, first_ref_edge=None, stop=None, hold=False, waves="top"):
    """The analog top with its logic and lane loads.

    With no stop it is the operating-point deck, in which a bench source holds vtune
    at its preset, because the pump leaves vtune floating at DC and the varactor model
    then diverges. The prerun (hold set) starts from that solution with uic, keeps the
    source on vtune until HOLD_RELEASE, holds the detector idle and runs the reference
    from the divider, and the runs restart from the prerun's state without any of
    them. No reference edge comes when first_ref_edge is None.
    """
    if hold:
        reference = prerun_reference()
    elif first_ref_edge is not None:
        reference = reference_source(first_ref_edge)
    else:
        reference = idle_reference()
    ports = " ".join("0" if port == "vss" else port for port in TOP_PORTS)
    return f"""* lobbyclock top, transistors
{corner.includes(LEVELS)}
.options method=trap
vdd vdd 0 {{vdd}}
vdig vdig 0 {{vdd}}
vsampler vsampler 0 {{vdd}}
vsd_p sd_p 0 {{vdd/2+{SAMPLER_INPUT}}}
vsd_n sd_n 0 {{vdd/2-{SAMPLER_INPUT}}}
{reference}

{logic_block(image, "div", "ref", "late", ANALOG_CONTROLS + RATIO_BITS, presets)}

* analog top and lane loads
xtop {ports} lobbyclock
{model.bench.lane_loads()}

{top_start(corner, presets, stop, hold, waves)}
"""


def top_start(corner, presets, stop, hold, waves="top"):
    if stop is None:
        return f"""* hold vtune for the operating point
vhold xtop.vtune 0 {presets['vtune']:.5f}

* Hold the MMD's clock low for the operating point alone. At DC the balanced
* divide-by-2 leaves it at about 1.3 V, between levels, and at fast the divider's
* keepers then give gmin and source stepping no solution.
vhold_ck xtop.ck_mmd 0 0
.nodeset v(xtop.tank_p)=0.95 v(xtop.tank_n)=0.95 v(xtop.xvco.tail)=0.17 v(xtop.xvco.gp)=1.15 v(xtop.xvco.gn)=1.15

* Tie every node to ground through 1 GOhm for this solution alone, because the
* dynamic detector and divider nodes float at DC and gmin stepping fails without it.
* The transient runs leave it out, because it moves the kit varactor's frequency.
.options rshunt=1e9
.control
set num_threads=1

* Bound the fallback to a 20 ns transient, because at fast the default 10 us one
* overflows the varactor model and runs for hours; a failure leaves the
* transistor runs unmeasured.
optran 1 1 1 1n 20n 0
op
print all
.endc
.end"""

    # Restart from the prerun's running state, or start the prerun from the operating
    # point with the oscillator already swinging
    restart = presets.get("restart") if not hold else None
    start = restart["state"] if restart else presets["state"]
    state = {node: volts for node, volts in start.items() if node not in UNSET_NODES and not node.endswith("_in")}

    # Start the supplies at their values
    # With uic a node without an initial condition starts at 0 V, so the supplies
    # would step to vdd at the first time point through every capacitor on them.
    # That kicked the bias amplifier's compensation node to 2.4 V, and the bias
    # line then took hundreds of ns to recover.
    state |= {"vdd": corner.vdd, "vdig": corner.vdd, "vsampler": corner.vdd,
              "sd_p": corner.vmid + SAMPLER_INPUT, "sd_n": corner.vmid - SAMPLER_INPUT}

    # Start the detector idle
    # Its flops are dynamic, so the operating point can leave dn set while div is
    # high, and the pump would then run the tuning voltage to the rail before the
    # first reference edge.
    idle = {f"xtop.{node}": level for node, level in DETECTOR_IDLE.items()}
    missing = [node for node in idle if node not in state]
    if missing:
        raise SystemExit(f"loop: the detector has no nodes {missing}")
    state |= {node: level * corner.vdd for node, level in idle.items()}
    lines = [f".ic v({node})={volts:.9g}" for node, volts in sorted(state.items())]
    # Hold the filter's capacitor with vtune. Held alone, vtune left the capacitor 15 mV
    # above it at the last level, and after release the free oscillator rose 1.3 MHz
    # in 20 ns as the capacitor pulled vtune back. Hold vtune through 100 ohm, which
    # leaves it the tank's ripple and settles a level step within 1 ns. Shorted by
    # 1 ohm, vtune's mean jumped by -4 to +14 mV at release, with the tank's phase at
    # that instant, and moved the free oscillator by up to 3.6 MHz.
    if hold:
        lines += [f"vhold hold_level 0 {presets['vtune']:.5f}",
                  "shold xtop.vtune hold_level release 0 hold_switch",
                  "shold_zero xtop.xfilter.zero hold_level release 0 hold_stiff",
                  ".model hold_switch sw vt={vdd/2} vh=0.1 ron=100 roff=1e12",
                  ".model hold_stiff sw vt={vdd/2} vh=0.1 ron=1 roff=1e12",
                  f"vrelease release 0 pwl(0 {{vdd}} {HOLD_RELEASE:.4g} {{vdd}} {HOLD_RELEASE + 10e-12:.4g} 0)"]

        # Hold the detector's outputs idle through the prerun
        # With no reference a divider edge sets dn for good, and the pump's dump
        # amplifier then can't take the up current alone, so its dump node and the
        # up source ran to 1.7 V and the first pulse after the restart carried about
        # 60 fC more than its error's share.
        lines += [f"vhold_{name} xtop.{name} 0 {volts}" for name, volts in DETECTOR_HELD.items()]
    saved = " ".join(["v(div)", "v(xtop.ref_dly)", "v(xtop.vtune)", "v(xtop.xfilter.zero)", "v(xtop.ck_mmd)",
                      "v(xtop.tank_p)", "v(xtop.tank_n)", "i(vdd)", *(f"v({name})" for name in RATIO_BITS),
                      *(f"v({name}_in)" for name in MONITORS)])

    # Carry the inductors' currents into the prerun and over a restart, since no node
    # voltage holds them. Besides the coil, the kit's varactor model keeps its gate
    # charge in an inductor's current.
    carried = restart["currents"] if restart else presets.get("oscillator_currents", {})
    currents = [f"alter @{name}[ic] = {amps:.9g}" for name, amps in carried.items()]

    # Keep every node of the prerun that takes an initial condition, and every inductor's
    # current, because the runs restart from that state
    if hold:
        kept = [f"v({node})" for node in sorted(state)] + [f"i({name})" for name in presets["inductors"]]
        kept += [name for name in saved.split() if name not in kept]
        saves = "\n".join(".save " + " ".join(kept[index:index + 12]) for index in range(0, len(kept), 12))
    else:
        saves = f".save {saved}"
    stops, levels = hold_levels(presets) if hold else ([], [])
    keep = ["write prerun.raw"] if hold else []

    # Start KLU with a 1 fs first step, or its first time point fails from these conditions at slow
    step = f"{OSCILLATOR_STEP:.3g}"
    return "\n".join(["* start from the prerun" if restart else "* start from the operating point", *lines, saves,
                      ".options klu", "", ".control", "set num_threads=1", *currents, *stops,
                      f"tran 1f {stop:.6e} 0 {step} uic", *levels, "set wr_singlescale", "set wr_vecnames",
                      f"wrdata {waves}.txt {saved}", *keep, "rusage totcputime", ".endc", ".end"])


def hold_levels(presets):
    """Control lines that stop the prerun after each held reading and move the hold level.

    The first level is the preset. The second adds what the model's Kvco gives for
    the miss, plus a probe away from the first, and the last uses the slope between
    the two readings when it lies within half and twice the model's.
    """
    kvco = presets["kvco"]
    stops = [f"stop when time = {end:.4g}" for _, end in HOLD_READS]
    lines = [f"let hold_a_v = {presets['vtune']:.6f}"]
    for stage, (begin, _) in zip("ab", HOLD_READS):
        first, last = f"hold_{stage}_first", f"hold_{stage}_last"
        lines += [f"let {first} = 0", f"let {last} = 0",
                  f"meas tran {first} when v(xtop.tank_p)=v(xtop.tank_n) rise=1 td={begin:.4g}",
                  f"meas tran {last} when v(xtop.tank_p)=v(xtop.tank_n) rise={HOLD_PERIODS + 1} td={begin:.4g}",
                  f"if {last} - {first} <= 0",
                  f'  echo "error: the prerun read no tank periods at hold level {stage}"',
                  "  quit 1",
                  "end",
                  f"let hold_{stage}_hz = {HOLD_PERIODS} / ({last} - {first})"]
        if stage == "a":
            lines += [f"let hold_move = ({F_TARGET:.6e} - hold_a_hz) / {kvco:.6e}",
                      f"let hold_probe = {HOLD_PROBE}",
                      "if hold_move < 0",
                      f"  let hold_probe = {-HOLD_PROBE}",
                      "end",
                      "let hold_b_v = hold_a_v + hold_move + hold_probe",
                      "alter vhold dc = $&hold_b_v", "resume"]
    lines += ["let hold_slope = (hold_b_hz - hold_a_hz) / (hold_b_v - hold_a_v)",
              f"if hold_slope < {0.5 * kvco:.6e} | hold_slope > {2 * kvco:.6e}",
              f"  let hold_slope = {kvco:.6e}",
              "end",
              f"let hold_c_v = hold_b_v + ({F_TARGET:.6e} - hold_b_hz) / hold_slope",
              "alter vhold dc = $&hold_c_v", "resume"]
    names = ["hold_a_v", "hold_a_hz", "hold_b_v", "hold_b_hz", "hold_slope", "hold_c_v"]
    lines += [f'echo "{name} = $&{name}"' for name in names]

    # Drop the readings from the plot, because write would take them for waveforms
    lines.append("unlet " + " ".join(names + ["hold_move", "hold_probe"] + [f"hold_{stage}_{end}" for stage in "ab"
                                                               for end in ("first", "last")]))
    return stops, lines


def initial_condition_node(name):
    """Whether a node of the operating point's listing can take an initial condition.

    The kit's standard cells name their inner nodes like a_27_47#, and those hold the
    flops' state, so they are kept. Branch currents, device body nodes and the
    varactor model's charge nodes are not nodes that .ic can set.
    """
    return "#branch" not in name and not name.startswith("m.") and not name.endswith(("_int1", "_int2"))


def operating_point(corner, presets, image):
    """Node voltages of the top at its presets, as the transient runs' initial state."""
    text = ngspice(corner, "top_op", top_deck(corner, presets, image))
    state = {}
    for name, value in re.findall(r"(?m)^([a-z][\w.#]*) = (\S+)$", text):
        if initial_condition_node(name):
            state[name] = float(value)
    if abs(state.get("xtop.vtune", -1) - presets["vtune"]) > 1e-3 or len(state) < 100:
        raise SystemExit(f"loop: the operating point holds {len(state)} nodes and no preset vtune")
    inductors = re.findall(r"(?m)^(l\.[\w.]*)#branch = ", text)
    if not any(name.startswith("l.xtop.xcoil.") for name in inductors):
        raise SystemExit(f"loop: the operating point lists no coil among its inductors {inductors}")
    say(f"operating point of {len(state)} nodes and {len(inductors)} inductors")
    return state, inductors


def oscillator_state(corner, presets):
    """The state of the oscillator with the top's loads after OSCILLATOR_SETTLE, under the top's names.

    The top's operating point has no swing, and a start from it moves the tank's
    common mode and kicks the varactor gates through their coupling capacitors.
    """
    deck = f"""* oscillator with the top's loads, settling
{corner.includes(model.bench.OSCILLATOR_LEVELS)}
.options method=trap gminsteps=0 itl1=300
vtune vtune 0 {presets['vtune']:.5f}
{model.bench.oscillator_top(corner, presets["band"], OSCILLATOR_RELEASE)}
.nodeset v(tank_p)=0.95 v(tank_n)=0.95 v(xvco.tail)=0.17 v(xvco.gp)=1.15 v(xvco.gn)=1.15
.ic v(tank_p)={{vdd/2+0.01}} v(tank_n)={{vdd/2-0.01}} v(i_p)={{vdd-0.1}} v(i_n)={{vdd-0.3}}
.control
set num_threads=1
tran {OSCILLATOR_STEP:.3g} {OSCILLATOR_SETTLE:.4g} {OSCILLATOR_SETTLE - OSCILLATOR_KEPT:.4g} {OSCILLATOR_STEP:.3g}
write oscillator.raw
.endc
.end
"""
    ngspice(corner, "oscillator_state", deck)
    vectors = measure.read_raw(corner.folder / "oscillator.raw")
    if vectors["time"][-1] < OSCILLATOR_SETTLE * (1 - 1e-6):
        raise SystemExit(f"loop: the oscillator deck stopped at {vectors['time'][-1] * 1e9:.1f} ns")
    voltages, currents = oscillator_names(vectors)
    if not any(name.startswith("l.xtop.xcoil.") for name in currents) or "xtop.xvco.vgate" not in voltages:
        raise SystemExit(f"loop: the oscillator deck gave no coil current or varactor gate among {list(vectors)[:20]}")
    tank = measure.crossings(vectors["time"], vectors["v(tank_p)"] - vectors["v(tank_n)"], 0.0, "rise")
    frequency = measure.frequency(tank)
    say(f"oscillator state of {len(voltages)} nodes and {len(currents)} inductors, vgate "
        f"{voltages['xtop.xvco.vgate']:.4f} V, tail gate {voltages.get('xtop.xvco.biasf', float('nan')):.4f} V, "
        f"{frequency / 1e9:.5f} GHz over its last {OSCILLATOR_KEPT * 1e9:.0f} ns")
    return voltages, currents, frequency


def oscillator_names(vectors):
    """Last node voltages and inductor currents of the oscillator deck, under the top's names.

    The lane loads sit outside the top in both decks and keep their names. Supplies,
    vtune and the controls keep the top's own operating point.
    """
    body, kept = top_body(model.bench.OSCILLATOR_SKIPPED)
    nets = set()
    for line in body.splitlines():
        words = line.split(";")[0].split()
        if words and words[0].lower() in kept:
            nets.update(words[1:-1])
    nets -= {"0", "vdd", "vtune", *ANALOG_CONTROLS}
    inner = tuple(f"{name}." for name in kept)
    voltages, currents = {}, {}
    for name, values in vectors.items():
        node = name[2:-1]
        if name.startswith("v(") and initial_condition_node(node):
            if node in nets or node.startswith(inner):
                voltages[f"xtop.{node}"] = float(values[-1])
            elif re.match(r"xs\d_\d+\.", node):
                voltages[node] = float(values[-1])
        elif name.startswith("i(l.") and node[2:].startswith(inner):
            currents[f"l.xtop.{node[2:]}"] = float(values[-1])
    return voltages, currents


def top_prerun(corner, presets, image):
    """Oscillator frequency, drift and a state to restart from, with vtune held at first and the detector idle.

    The MMD's state at the operating point is arbitrary. Its first edge ends a
    partial count, and the first ratio of 16 after power-up in three-cell mode comes
    out short, so the runs restart from a divider edge that ends the second of two
    full periods, one of them a 16.
    """
    text = ngspice(corner, "top_prerun", top_deck(corner, presets, image, None, PRERUN, hold=True, waves="prerun"))
    held = {name: measure.read_figure(text, name)
            for name in ("hold_a_v", "hold_a_hz", "hold_b_v", "hold_b_hz", "hold_slope", "hold_c_v")}
    say(f"prerun held vtune at {held['hold_a_v']:.4f} V ({(held['hold_a_hz'] - F_TARGET) / 1e6:+.2f} MHz), "
        f"{held['hold_b_v']:.4f} V ({(held['hold_b_hz'] - F_TARGET) / 1e6:+.2f} MHz), then "
        f"{held['hold_c_v']:.4f} V from a slope of {held['hold_slope'] / 1e6:.1f} MHz/V "
        f"against the model's {presets['kvco'] / 1e6:.1f}")
    vectors = measure.read_raw(corner.folder / "prerun.raw")
    time = vectors["time"]
    wave = {name: vectors[f"v({name})"] for name in ["div", "xtop.ck_mmd", "xtop.tank_p", "xtop.tank_n", *RATIO_BITS]}
    div = measure.crossings(time, wave["div"], corner.vmid, "rise", hysteresis=0.1)
    ck = measure.crossings(time, wave["xtop.ck_mmd"], corner.vmid, "rise", hysteresis=0.1)
    tank = measure.crossings(time, wave["xtop.tank_p"] - wave["xtop.tank_n"], 0.0, "rise")

    # Find two full periods in a row, one of them a 16, ending after vtune has gone free
    # and with the next edge in the run
    if len(div) < 4:
        raise SystemExit(f"loop: the divider gave {len(div)} edges in {PRERUN * 1e9:.0f} ns")
    moduli = measure.levels_at(time, {bit: wave[bit] for bit in RATIO_BITS}, div[:-1] - 50e-12, corner.vmid)
    counts = measure.edges_between(ck, div)
    good = counts == moduli
    free = HOLD_RELEASE + RELEASE_SETTLE
    ends = [index + 1 for index in range(1, len(good)) if good[index - 1] and good[index]
            and max(moduli[index - 1], moduli[index]) >= 16 and index + 2 < len(div) and div[index + 1] > free]
    if not ends:
        raise SystemExit(f"loop: the prerun's divider counted {list(counts)} for moduli {list(moduli)}, "
                         f"with no two full periods in a row that include a 16 and end after {free * 1e9:.0f} ns")
    edge = div[ends[0]]
    point = int(np.searchsorted(time, edge + RESTART_AFTER_EDGE))

    # Read the free oscillator's frequency up to the restart, and its drift to the end.
    # The residues take out vtune with the top's own slope from the held readings.
    frequency = measure.frequency(tank, start=free, stop=max(edge, free + FREQUENCY_READ))
    vtune = vectors["v(xtop.vtune)"]
    slope = held["hold_slope"]
    drift = measure.frequency_drift(tank, time, vtune, slope, free, PRERUN, DRIFT_WINDOW)
    windows = [(begin, begin + DRIFT_WINDOW)
               for begin in np.arange(free, time[point] - DRIFT_WINDOW * (1 - 1e-9), DRIFT_WINDOW / 2)]
    readings = measure.window_readings(tank, time, vtune, windows) if windows else (np.zeros(0),) * 3

    # Restart at a saved point just after that edge, with div still high
    if wave["div"][point] < corner.vmid:
        raise SystemExit(f"loop: div is low {(time[point] - edge) * 1e12:.0f} ps after its edge at {edge * 1e9:.3f} ns")
    state = {name[2:-1]: float(values[point]) for name, values in vectors.items()
             if name.startswith("v(") and initial_condition_node(name[2:-1])}
    currents = {name: float(vectors[f"i({name})"][point]) for name in presets["inductors"]}
    next_edge = div[ends[0] + 1] - time[point]
    say(f"restart at {time[point] * 1e9:.3f} ns after the edge that ends counts {counts[ends[0] - 2]} and "
        f"{counts[ends[0] - 1]}, next divider edge {next_edge * 1e9:.3f} ns later, oscillator at "
        f"{frequency / 1e9:.5f} GHz with vtune free since {HOLD_RELEASE * 1e9:.0f} ns from {held['hold_c_v']:.4f} V, "
        f"drifting {drift * 100e-9 / 1e6:+.2f} MHz in 100 ns beside vtune")
    return {"state": state, "currents": currents, "first_div_edge": next_edge, "drift": drift, "slope": slope,
            "time": float(time[point]), "free": free, "windows": readings,
            "vtune": held["hold_c_v"]}, frequency


def top_presets(corner, presets, image):
    """Operating point, oscillator state and prerun, until the top's oscillator runs on the target.

    The prerun sets its own vtune while it holds it. A later round, if the free
    oscillator still misses, reruns the prerun alone from the same operating point
    and oscillator state, with vtune moved by the top's own slope.
    """
    presets = dict(presets)
    (presets["state"], presets["inductors"]), (oscillator, presets["oscillator_currents"], alone) = side_by_side([
        lambda: operating_point(corner, presets, image), lambda: oscillator_state(corner, presets)])
    presets["state"] |= oscillator

    # Move vtune by what the oscillator's own deck missed, before the prerun reads the
    # top. Only vtune and the filter move, and the varactor gates' network settles
    # from the step well before the prerun's first reading.
    if abs(alone - F_TARGET) > PRESET_TOLERANCE / 2:
        move_vtune(presets, presets["vtune"] + (F_TARGET - alone) / presets["kvco"])
        say(f"the oscillator alone ran {(alone - F_TARGET) / 1e6:+.2f} MHz off, so vtune moves to "
            f"{presets['vtune']:.4f} V")
    for rounds in range(1, PRESET_ROUNDS + 1):
        restart, frequency = top_prerun(corner, presets, image)
        say(f"preset round {rounds}: the top runs {(frequency - F_TARGET) / 1e6:+.2f} MHz off the target")
        if abs(frequency - F_TARGET) < PRESET_TOLERANCE or rounds == PRESET_ROUNDS:
            break
        move_vtune(presets, restart["vtune"] + (F_TARGET - frequency) / restart["slope"])
        say(f"preset vtune moved to {presets['vtune']:.4f} V for the next prerun")
    print(f"preset_rounds = {rounds}", flush=True)
    if abs(frequency - F_TARGET) > 2.5 * PRESET_TOLERANCE:
        raise SystemExit(f"loop: the top's oscillator stayed {(frequency - F_TARGET) / 1e6:.2f} MHz off the target")
    return presets | {"restart": restart, "first_div_edge": restart["first_div_edge"], "frequency": frequency,
                      "rounds": rounds, "top_slope": restart["slope"]}


def move_vtune(presets, volts):
    """Set the preset vtune, and the filter's nodes with it in the start state."""
    presets["vtune"] = volts
    for node in ("xtop.vtune", "xtop.xfilter.zero", "xtop.xfilter.rmid"):
        presets["state"][node] = volts


def top_run(corner, presets, image, name, error, cycles=TRANSISTOR_CYCLES):
    """Reference cycles from lock with the given error at the first reference edge."""
    first_ref_edge = presets["first_div_edge"] - error - presets["offset_delay"]
    if first_ref_edge < 1.5e-9:
        raise SystemExit(f"loop: the first divider edge at {presets['first_div_edge'] * 1e9:.3f} ns leaves "
                         f"no room for the reference")
    # Stop once the last cycle's charge window has closed, 9 ns after its delayed reference edge
    stop = first_ref_edge + presets["offset_delay"] + (cycles - 1) * T_REF + 9.5e-9
    ngspice(corner, name, top_deck(corner, presets, image, first_ref_edge, stop, waves=name))
    names = ["v(div)", "v(xtop.ref_dly)", "v(xtop.vtune)", "v(xtop.xfilter.zero)", "v(xtop.ck_mmd)", "i(vdd)",
             "v(xtop.tank_p)", "v(xtop.tank_n)", *(f"v({bit})" for bit in RATIO_BITS),
             *(f"v({monitor}_in)" for monitor in MONITORS)]
    waves = measure.read_wrdata(corner.folder / f"{name}.txt", names)
    time, half = waves["time"], corner.vmid
    div = measure.crossings(time, waves["v(div)"], half, "rise", hysteresis=0.1)
    ref = measure.crossings(time, waves["v(xtop.ref_dly)"], half, "rise", hysteresis=0.1)
    ck = measure.crossings(time, waves["v(xtop.ck_mmd)"], half, "rise", hysteresis=0.1)
    tank = measure.crossings(time, waves["v(xtop.tank_p)"] - waves["v(xtop.tank_n)"], 0.0, "rise")
    ref = ref[:cycles]
    if len(ref) < cycles:
        raise SystemExit(f"loop: {name} saw {len(ref)} delayed reference edges, not {cycles}")
    last = ref[-min(len(ref), LAST):]
    power = measure.mean_power(time, np.full_like(time, corner.vdd), -waves["i(vdd)"], last[0], last[-1]) * 1e3
    return {"name": name, "time": time, "waves": waves, "div_edges": div, "ref": ref, "ck": ck, "tank": tank,
            "power_mw": power,
            "vtune_wave": waves["v(xtop.vtune)"], "zero_wave": waves["v(xtop.xfilter.zero)"]}


def top_drift(restart, runs):
    """Largest move of the top's frequency beside vtune over any DRIFT_SPAN, the slope used, and the record's length.

    The two runs restart from one state and share its drift. Their difference gives
    the slope and their mean the drift, which is joined to the prerun's windows
    from release to the restart. Each run's window starts PULSE_MARGIN before a
    delayed reference edge of the no-step run and holds one whole pump pulse.
    The tuning path's slow share lags the pump's steps and left about 0.1 MHz in
    either run's residue at tt. The runs move vtune in opposite directions, so the
    mean takes most of that out.
    """
    gain, step = runs
    end = min(gain["time"][-1], step["time"][-1])
    begins = [gain["time"][0], *(gain["ref"] - PULSE_MARGIN)]
    windows = list(zip(begins, [*begins[1:], end]))
    readings = []
    for run in runs:
        readings.append(measure.window_readings(run["tank"], run["time"], run["vtune_wave"], windows))
    slope = measure.paired_slope(readings[0][1:], readings[1][1:], DRIFT_LEAST_APART)
    residues = [frequencies - slope * means for _, frequencies, means in readings]
    centres = restart["time"] + (readings[0][0] + readings[1][0]) / 2

    early_centres, early_frequencies, early_means = restart["windows"]
    first = restart["free"] if len(early_centres) else restart["time"]
    bounds = (first, restart["time"] + end)
    record = np.concatenate([early_frequencies - slope * early_means, (residues[0] + residues[1]) / 2])
    move = measure.record_move(np.concatenate([early_centres, centres]), record, bounds, DRIFT_SPAN)
    alone = [measure.largest_span_move(centres, values, DRIFT_SPAN) for values in residues]
    say(f"top drift beside vtune at {slope / 1e6:.1f} MHz/V from the two runs' difference, with the reference "
        f"running: {move / 1e6:.3f} MHz at most over any {DRIFT_SPAN * 1e9:.0f} ns, read from "
        f"{(OSCILLATOR_SETTLE + bounds[0]) * 1e9:.0f} to {(OSCILLATOR_SETTLE + bounds[1]) * 1e9:.0f} ns after the "
        f"oscillator's start ({alone[0] / 1e6:.3f} and {alone[1] / 1e6:.3f} MHz in the no-step and step runs alone)")
    return move, slope, bounds[1] - bounds[0]


def cycles_of(run, presets, half):
    """Each cycle's error, modulus, count, decision and charge. A slipped cycle is an error."""
    time, waves, ref = run["time"], run["waves"], run["ref"]
    errors = measure.phase_errors(run["div_edges"], ref, T_REF)
    paired = np.array([run["div_edges"][np.argmin(np.abs(run["div_edges"] - edge))] for edge in ref])
    say(f"{run['name']}: errors {' '.join(f'{value * 1e12:.1f}' for value in errors)} ps")

    # Modulus standing at each divider edge, and the input edges until the next
    ratio_bits = {bit: waves[f"v({bit})"] for bit in RATIO_BITS}
    moduli = measure.levels_at(time, ratio_bits, paired[:-1] - 50e-12, half)
    counts = measure.edges_between(run["ck"], paired)

    # Decision the logic used for each comparison, one divider edge later
    decisions = np.interp(paired[1:] + 3e-9, time, waves["v(late_used_in)"]) > half

    # Net charge into the filter over each cycle, from its two capacitor voltages
    window = ref - 1e-9
    charge = measure.filter_charge(time, waves["v(xtop.vtune)"], waves["v(xtop.xfilter.zero)"],
                                   presets["c1"], presets["c2"], np.append(window, window[-1] + T_REF),
                                   average=CHARGE_AVERAGE)
    ups = measure.crossings(time, waves["v(gain_up_in)"], half, "rise")
    downs = measure.crossings(time, waves["v(gain_down_in)"], half, "rise")
    ups, downs = ups[ups > ref[0]], downs[downs > ref[0]]
    return run | {"errors": errors, "div": paired, "moduli": moduli, "counts": counts, "decisions": decisions,
                  "charge": charge, "gain_moves": len(ups) - len(downs),
                  "vtune": np.interp(ref, time, waves["v(xtop.vtune)"])}


def step_error(presets, run):
    """Largest gap between the transistor cycles and the model from the same state, as a share of its correction."""
    fit = presets["fit"]
    model_fit = {"icp_a": presets["icp"], "cp_mismatch": fit["cp_mismatch"], "t_reset_s": fit["t_reset_s"],
                 "r_ohm": fit["r_ohm"], "c1_f": presets["c1"], "c2_f": presets["c2"], "f_ref": F_REF, "ratio": RATIO}

    # Read the state before the first pulse, with the filter's voltages averaged over
    # the tank's ripple and the oscillator's frequency from the tank's own edges.
    # The MMD clock's periods alternate by about 5 ps, which moved its reading by up
    # to 1.9 MHz.
    before = min(run["ref"][0], run["div"][0]) - STATE_MARGIN
    vtune, vc1 = (float(measure.triangle_means(run["time"], run[wave], [before], CHARGE_AVERAGE)[0])
                  for wave in ("vtune_wave", "zero_wave"))
    frequency = measure.frequency(run["tank"], STATE_MARGIN, before)
    say(f"model state: vtune {vtune:.5f} V, behind the resistor {vc1:.5f} V, oscillator {frequency / 1e9:.5f} GHz")
    state = {
        "error_s": run["errors"][0],
        "vtune_v": vtune,
        "vc1_v": vc1,
        "f_osc_hz": frequency,
        "kvco_hz_per_v": presets["kvco"],
        "kvco2_hz_per_v2": presets["kvco2"],
        "drift_hz_per_s": presets["restart"]["drift"],
        "moduli": [2 * count for count in run["counts"]],
        "ref_delays_s": list(run["ref"] - run["ref"][0] - T_REF * np.arange(len(run["ref"]))),
    }
    predicted = model.cycles.predict(model_fit, state, len(run["errors"]))
    say(f"model from the same state: {' '.join(f'{value * 1e12:.1f}' for value in predicted)} ps")
    return measure.largest_gap_pct(run["errors"], predicted, model.cycles.correction(predicted))


def transistor_runs(corner, presets, right, off):
    """Ten cycles from a phase step with the gain right, and ten with no step and the gain off, side by side.

    A figure that a run can't give, such as one from a cycle that slipped, is left
    out with its reason, so that its row fails and the others still stand.
    """
    step, gain = side_by_side([lambda: top_run(corner, presets, right, "top_step", STEP_ERROR),
                               lambda: top_run(corner, presets, off, "top_gain", 0.0)])
    figures = {"power_mw": step["power_mw"], "top_frequency_error_mhz": (presets["frequency"] - F_TARGET) / 1e6,
               "top_slope_mhz_per_v": presets["top_slope"] / 1e6}
    try:
        move, slope, covered = top_drift(presets["restart"], (gain, step))
        figures |= {"top_drift_mhz": move / 1e6, "top_drift_slope_mhz_per_v": slope / 1e6,
                    "top_drift_record_ns": covered * 1e9}
    except MeasureError as error:
        say(f"top_drift_mhz is not measured: {error}")
    try:
        step = cycles_of(step, presets, corner.vmid)
        gain = cycles_of(gain, presets, corner.vmid)
    except MeasureError as error:
        say(f"the transistor runs' cycle figures are not measured: {error}")
        return figures

    figures["count_errors"] = sum(int(np.sum(run["counts"] != run["moduli"])) for run in (step, gain))
    figures |= {"step_first_error_ps": step["errors"][0] * 1e12, "step_last_error_ps": step["errors"][-1] * 1e12,
                "gain_run_largest_error_ps": float(np.max(np.abs(gain["errors"]))) * 1e12,
                "gain_moves": gain["gain_moves"]}
    wrong_move = gain["gain_moves"] > 0 if GAIN_ERROR > 1 else gain["gain_moves"] < 0
    measures = {
        "correction_sign": lambda: measure.correction_sign(step["errors"], step["charge"], SAMPLER_THRESHOLD),
        "sign_mismatches": lambda: measure.sign_mismatches(gain["errors"][:-1], gain["decisions"],
                                                           SAMPLER_THRESHOLD) + int(wrong_move),
        "step_error_pct": lambda: step_error(presets, step),
    }
    for name, figure in measures.items():
        try:
            figures[name] = figure()
        except (MeasureError, model.cycles.CycleError) as error:
            say(f"{name} is not measured: {error}")
    return figures


def whole_run(corner, presets):
    """The whole loop on transistors from a 200 ps error, for as long as the settling run.

    The figures come from the last cycles alone, where the loop must have settled;
    the cycles before may slip while it pulls in.
    """
    image = logic_image(corner, "whole_logic", **logic_parameters(presets))
    presets = top_presets(corner, presets, image)
    run = top_run(corner, presets, image, "whole", START_ERROR, SETTLE_CYCLES)
    nearest = np.array([run["div_edges"][np.argmin(np.abs(run["div_edges"] - edge))] for edge in run["ref"]])
    vtune = np.interp(run["ref"], run["time"], run["vtune_wave"])
    rows = ["cycle,time_ns,phase_error_ps,vtune_v"]
    rows += [f"{index},{edge * 1e9:.4f},{(div - edge) * 1e12:.3f},{volts:.5f}"
             for index, (edge, div, volts) in enumerate(zip(run["ref"], nearest, vtune))]
    (corner.folder / "whole.csv").write_text("\n".join(rows) + "\n")
    last = cycles_of(run | {"ref": run["ref"][-LAST:]}, presets, corner.vmid)
    return {
        "phase_error_ps": abs(measure.worst_error(last["errors"], LAST)) * 1e12,
        "count_errors": int(np.sum(last["counts"] != last["moduli"])),
        "power_mw": run["power_mw"],
    }


def committed_plant(corner):
    """The band curves of the corner's committed plant, which the model bench holds within 5 % of its fit."""
    path = ROOT / "tests" / "cases" / f"plant_{corner.name}.txt"
    if not path.exists():
        raise SystemExit(f"loop: no committed plant {path.relative_to(ROOT)}")
    values = model.bench.read_plant(path.read_text())
    if abs(values.get("vdd", 0.0) - corner.vdd) > 1e-6:
        raise SystemExit(f"loop: {path.relative_to(ROOT)} holds vdd {values.get('vdd')}, not {corner.vdd}")
    bands = []
    for index in range(model.bench.BANDS):
        names = [f"{name}_{index}" for name in ("band_f_vmid_hz", "band_kvco_hz_per_v", "band_kvco2_hz_per_v2")]
        missing = [name for name in names if name not in values]
        if missing:
            raise SystemExit(f"loop: {path.relative_to(ROOT)} has no {', '.join(missing)}")
        f_mid, kvco, kvco2 = (values[name] for name in names)
        points = [(volts, f_mid + kvco * (volts - corner.vmid) + kvco2 * (volts - corner.vmid) ** 2, 0.0)
                  for volts in (corner.vmid - model.bench.GAIN_STEP, corner.vmid, corner.vmid + model.bench.GAIN_STEP)]
        bands.append(model.bench.Band(index, corner.vmid, points))
    return path, bands


def lock_fit(corner, dtc=True):
    """Band curves from the committed plant, and the blocks and lock point measured again at this corner.

    The transistor runs need the pump, detector and DTC, and Kvco and the vtune
    capacitance at the lock point, as the schematics give them now. The bands
    only choose the band and the Icp code and shape the settling run's oscillator.
    """
    path, bands = committed_plant(corner)
    index, volts = model.bench.search_band(bands, F_TARGET, corner)
    plateaus = [volts - model.bench.LOCAL_STEP, volts + model.bench.LOCAL_STEP, volts - model.bench.LOCAL_STEP]
    runs = [lambda: model.bench.pump_fit(corner), lambda: model.bench.detector_fit(corner),
            lambda: model.bench.oscillator_run(corner, index, plateaus, f"local{index}")]
    if dtc:
        runs.append(lambda: model.bench.dtc_fit(corner))
    pump, detector, points, *rest = side_by_side(runs)
    fit = pump | detector | (rest[0] if rest else {})
    fit["detector_ratio"] = fit["detector_gain_a"] / fit["icp_a_code"][model.bench.NOMINAL_CODE]
    lock = model.bench.local_lock(index, F_TARGET, points)
    loop, code, wanted, difference = model.bench.loop_at(fit, bands[index], lock, F_TARGET, corner)
    say(f"from {path.relative_to(ROOT)}: the band curves, which give band {index}, the Icp trim's count "
        f"difference {difference} (multiplier {wanted:.3f}, code {code}) and the settling run's oscillator")
    say(f"measured here: pump, detector{', DTC' if dtc else ''}, and at the lock point {lock['vtune_v']:.4f} V "
        f"{lock['kvco_hz_per_v'] / 1e6:.1f} MHz/V and {lock['vtune_cap_f'] * 1e15:.0f} fF on vtune")
    print(f"lock_kvco_mhz_per_v = {lock['kvco_hz_per_v'] / 1e6:.4g}")
    print(f"lock_bandwidth_mhz = {loop.bandwidth_hz() / 1e6:.4f}")
    print(f"lock_phase_margin_deg = {loop.phase_margin_deg():.3f}")
    return fit | {"bands": bands, "lock": lock | {"icp_code": code, "loop": loop},
                  "c1_f": fit["c1_filter_f"], "c2_f": loop.c2}


def loop_presets(corner, fit):
    """Band, lock voltage, trim and filter at 3.125 GHz."""
    lock = fit["lock"]
    band = fit["bands"][lock["band"]]

    # Start the oscillator's own deck lower by what the trapezoidal rule takes at its
    # step, since the model's frequencies are corrected for it. The settling run's
    # behavioural oscillator has no such error and starts on the plant's own curve.
    shift = F_TARGET * measure.trapezoid_lowering(F_TARGET, OSCILLATOR_STEP)
    lock_vtune = band.lock_voltage(F_TARGET)
    if lock_vtune is None:
        raise SystemExit(f"loop: band {lock['band']} of the plant does not reach {F_TARGET / 1e9:.4f} GHz")
    return {
        "band": lock["band"], "band_curve": band, "vtune": lock["vtune_v"] + shift / lock["kvco_hz_per_v"],
        "lock_vtune": lock_vtune,
        "kvco": lock["kvco_hz_per_v"], "kvco2": band.kvco2, "vtune_cap": lock["vtune_cap_f"],
        "icp_code": lock["icp_code"], "icp": lock["loop"].icp, "bal": model.bench.BALANCE_CODE,
        "c1": fit["c1_f"], "c2": fit["c2_f"], "dtc_step": fit["dtc_step_s"],
        "offset_delay": fit["dtc_offset_s"] + fit["dtc_step_s"] * OFFSET_CODE, "fit": fit,
    }


def attempt(task):
    """The task's result and no error, or no result and the error that stopped it."""
    try:
        return task(), None
    except (SystemExit, BenchError, MeasureError, model.cycles.CycleError) as error:
        return None, error


def model_bench():
    """Block fits, loop equations at every lock target, fractional spur, noise estimate, plant and real-number loop."""
    corner = Corner()
    say(f"corner {corner.name}, vdd {corner.vdd} V, model, {job_count()} ngspice runs at once")
    fit, bands, locks = model.bench.close_loops(corner)
    model.bench.print_fractional_spur(fit)

    # Estimate random jitter from device noise at 3.125 GHz
    try:
        total, record = model.noise.jitter(corner, fit, locks)
        fit["sampler_noise_s"] = model.noise.sampler_jitter(record)
    except (model.noise.NoiseError, model.budget.BudgetError) as error:
        raise BenchError(f"noise budget: {error}") from None
    print(f"jitter_ps = {total * 1e12:.4f}")

    # Write the plant with the sampler's measured noise
    model.bench.check_plant(corner, fit, bands)


def main():
    if sys.argv[1:] in (["--model"], ["--gain"]):
        start = clock.monotonic()
        if sys.argv[1:] == ["--model"]:
            model_bench()
        else:
            corner = Corner()
            say(f"corner {corner.name}, vdd {corner.vdd} V, the loop's gain at {F_TARGET / 1e9:.4f} GHz")
            lock_fit(corner, dtc=False)
        print(f"bench_cpu_s = {cpu_seconds():.1f}")
        print(f"bench_wall_s = {clock.monotonic() - start:.1f}")
        return
    if sys.argv[1:] not in ([], ["--whole"]):
        raise SystemExit(f"loop: unknown arguments {sys.argv[1:]}; the bench takes --model, --gain or --whole")
    mode = "whole" if sys.argv[1:] == ["--whole"] else "two_runs"

    # Take the bands from the plant and measure the rest
    start = clock.monotonic()
    corner = Corner()
    say(f"corner {corner.name}, vdd {corner.vdd} V, {mode.replace('_', ' ')}, "
        f"{job_count()} ngspice runs at once")
    presets = loop_presets(corner, lock_fit(corner))
    print(f"preset_band = {presets['band']}")
    print(f"preset_vtune_v = {presets['vtune']:.4f}")
    print(f"preset_icp_code = {presets['icp_code']}", flush=True)

    if mode == "whole":
        for name, value in whole_run(corner, presets).items():
            print(f"{name} = {value:.6g}")
    else:
        # Run the settling run beside the preset rounds
        right = logic_image(corner, "top_logic_step", **logic_parameters(presets))
        off = logic_image(corner, "top_logic_gain", **logic_parameters(presets, GAIN=gain_code(presets, GAIN_ERROR)))
        (settled, settle_error), (started, start_error) = side_by_side([
            lambda: attempt(lambda: settling_run(corner, presets)),
            lambda: attempt(lambda: top_presets(corner, presets, right))])
        for name, value in (settled or {}).items():
            print(f"{name} = {value:.6g}", flush=True)

        # Keep the settling run's figures when the transistor runs fail, whose rows then go unmeasured
        figures = {}
        if start_error is not None:
            say(f"the preset rounds failed, so the transistor runs' figures are not measured: {start_error}")
        else:
            runs, error = attempt(lambda: transistor_runs(corner, started, right, off))
            if error is not None:
                say(f"the transistor runs failed, so their figures are not measured: {error}")
            figures |= runs or {}
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        if settle_error is not None:
            raise SystemExit(f"loop: the settling run failed: {settle_error}")
    print(f"bench_cpu_s = {cpu_seconds():.1f}")
    print(f"bench_wall_s = {clock.monotonic() - start:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, BenchError, model.cycles.CycleError, model.equations.LoopError,
            NetlistError) as error:
        raise SystemExit(f"loop: {error}") from None
