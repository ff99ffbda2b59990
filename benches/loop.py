#!/usr/bin/env python3
"""Whole loop on transistors"""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = Path.cwd()
F_REF = 100e6
T_REF = 1 / F_REF
RATIO = 31.25
F_TARGET = RATIO * F_REF
FRACTION = round((RATIO / 2 - 15) * 65536)
START_ERROR = 200e-12
CYCLES = int(os.environ.get("LOOP_CYCLES", "50"))
LAST = 20
REF_RISE = 200e-12
REF_SOURCE_OHMS = 50
PRESET_ATTEMPTS = 3
PRESET_TOLERANCE = 2e6

# Detector nodes at rest with ref low and div high, as fractions of vdd
DETECTOR_IDLE = {
    "xtop.xpfd.u_n": 1, "xtop.xpfd.u_a": 1, "xtop.xpfd.u_b": 1, "xtop.xpfd.u_m": 0, "xtop.xpfd.u_p": 0,
    "xtop.xpfd.u_q": 1, "xtop.xpfd.u_t": 0, "xtop.up": 0, "xtop.upb": 1,
    "xtop.xpfd.d_n": 1, "xtop.xpfd.d_a": 0, "xtop.xpfd.d_b": 1, "xtop.xpfd.d_m": 0.7, "xtop.xpfd.d_p": 0,
    "xtop.xpfd.d_q": 1, "xtop.xpfd.d_t": 0, "xtop.dn": 0, "xtop.dnb": 1,
    "xtop.xpfd.r_n": 1, "xtop.xpfd.r_s": 0, "xtop.xpfd.rst": 0,
}

LEVELS = ["spice/mmd.spice", "spice/lane_driver.spice", "spice/lobbyclock.spice"]
LOGIC_SOURCES = ["rtl/mash1.sv", "rtl/dtc_code.sv", "rtl/lobbyclock_logic.sv"]


def say(text):
    print(f"loop: {text}", file=sys.stderr, flush=True)


class Corner:
    def __init__(self):
        try:
            self.name = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.folder = Path(os.environ["SIGNOFF_DIR"])
        except KeyError as missing:
            raise SystemExit(f"loop: {missing} is not set; run this through signoff") from None
        self.vmid = self.vdd / 2

    def includes(self, levels=True):
        lines = [f'.include "{self.header}"', f'.include "{self.netlist}"']
        lines += [f'.include "{ROOT / level}"' for level in LEVELS] if levels else []
        return "\n".join(lines)


def ngspice(corner, name, deck):
    """Run one deck in the corner's folder and return its log. Any error stops the bench."""
    path = corner.folder / f"{name}.sp"
    log = corner.folder / f"{name}.log"
    path.write_text(deck)
    say(f"running {name}")
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=corner.folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    log.write_text(text)
    bad = [line for line in text.splitlines()
           if line.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line or "Timestep too small" in line]
    if done.returncode != 0 or bad:
        raise SystemExit(f"loop: ngspice failed in {name} (exit {done.returncode}): {bad[:2]}; see {log}")
    return text


def bits(name, value, count, vdd):
    return "\n".join(f"v{name}{bit} {name}{bit}_in 0 {vdd * ((value >> bit) & 1)}" for bit in range(count))


def buffered(name, count, supply="vdig"):
    """Kit buffers between bench levels and the IP's control inputs."""
    return "\n".join(f"xb{name}{bit} {name}{bit}_in 0 0 {supply} {supply} {name}{bit} sky130_fd_sc_hd__buf_2"
                     for bit in range(count))


def lane_loads(prefix=""):
    lines = []
    for lane in range(4):
        for phase in (0, 90, 180, 270):
            node = f"{prefix}l{lane}_ph{phase}"
            lines.append(f"xs{lane}_{phase} vdd 0 {node} sd_p sd_n so{lane}_{phase}p so{lane}_{phase}n sampler")
    return "\n".join(lines)


# Oscillator presets

def oscillator_deck(corner, vtune, band_first, band_last):
    """Oscillator, tank and divide-by-2 with the loop's converter loads, vtune from the bench.

    The lane chains and samplers behind the converters are left out to save time,
    because they hardly load the divide-by-2 and a preset needs only to land near lock.
    """
    sweep = " ".join(str(band) for band in range(band_first, band_last + 1))
    converters = []
    for index in range(9):
        converters.append(f"xconv_i{index} vdd 0 i_p i_n out_i{index} bias cml2cmos")
        converters.append(f"xconv_q{index} vdd 0 q_p q_n out_q{index} bias cml2cmos")
        converters.append(f"cw_out_i{index} out_i{index} 0 10f")
        converters.append(f"cw_out_q{index} out_q{index} 0 10f")
    converters = "\n".join(converters)
    return f"""* oscillator presets
{corner.includes(levels=False)}
.param bank_code=0 vt={vtune}
.options method=trap
vdd vdd 0 {{vdd}}
vdig vdig 0 {{vdd}}
vtune vtune 0 {{vt}}
vbank0 bank0_in 0 {{vdd*(bank_code-2*floor(bank_code/2))}}
vbank1 bank1_in 0 {{vdd*(floor(bank_code/2)-2*floor(bank_code/4))}}
vbank2 bank2_in 0 {{vdd*floor(bank_code/4)}}
{buffered("bank", 3)}
xbias vdd 0 bias bias
xvco vdd 0 tank_p tank_n vtune bank0 bank1 bank2 bias vco
xcoil tank_p tank_n coil
xdiv2 vdd 0 tank_p tank_n i_p i_n q_p q_n bias div2
{converters}
cw_tank_p tank_p 0 5f
cw_tank_n tank_n 0 5f
cw_i_p i_p 0 20f
cw_i_n i_n 0 20f
cw_q_p q_p 0 20f
cw_q_n q_n 0 20f
.nodeset v(tank_p)=0.95 v(tank_n)=0.95 v(xvco.tail)=0.17
.ic v(tank_p)={{vdd/2+0.01}} v(tank_n)={{vdd/2-0.01}} v(i_p)={{vdd-0.1}} v(i_n)={{vdd-0.3}}
.save v(tank_p) v(tank_n)
.control
foreach band {sweep}
  alterparam bank_code = $band
  reset
  tran 6p 20n 0 6p
  let tank = v(tank_p)-v(tank_n)
  meas tran t_first when tank=0 rise=30
  meas tran t_last when tank=0 rise=55
  let f_osc = 25/(t_last-t_first)
  echo "f_band$band = $&f_osc"
end
.endc
.end
"""


def oscillator_sweep(corner, vtune, bands, tag):
    text = ngspice(corner, f"oscillator_{tag}", oscillator_deck(corner, vtune, bands[0], bands[-1]))
    return {band: measure.read_figure(text, f"f_band{band}") for band in bands}


def oscillator_presets(corner):
    """Band whose mid-window frequency lies nearest the target, and the vtune that gives the target there."""
    low, high = 0.4, corner.vdd - 0.4
    at_mid = oscillator_sweep(corner, corner.vmid, range(8), "mid")
    band = min(range(8), key=lambda band: abs(at_mid[band] - F_TARGET))
    say(f"band {band} gives {at_mid[band] / 1e9:.4f} GHz at mid window")
    edge = low if at_mid[band] > F_TARGET else high
    at_edge = oscillator_sweep(corner, edge, [band], "edge")[band]
    if not (at_edge - F_TARGET) * (at_mid[band] - F_TARGET) <= 0:
        raise SystemExit(f"loop: band {band} does not reach {F_TARGET / 1e9:.4g} GHz within the window")
    guess = corner.vmid + (F_TARGET - at_mid[band]) / (at_edge - at_mid[band]) * (edge - corner.vmid)

    # Refine the lock voltage by bracketing secant steps
    points = {corner.vmid: at_mid[band], edge: at_edge}
    vtune = guess
    for step in range(4):
        points[vtune] = oscillator_sweep(corner, vtune, [band], f"step{step}")[band]
        if abs(points[vtune] - F_TARGET) < 1e6:
            break
        below = max((v for v in points if points[v] <= F_TARGET), default=None)
        above = min((v for v in points if points[v] >= F_TARGET), default=None)
        if below is None or above is None:
            raise SystemExit(f"loop: band {band} no longer brackets the target: {points}")
        vtune = below + (F_TARGET - points[below]) / (points[above] - points[below]) * (above - below)
    else:
        raise SystemExit(f"loop: no vtune within 1 MHz of the target in band {band}: {points}")
    f_check = points[vtune]

    # Take the local slope from the nearest neighbours
    others = sorted(v for v in points if v != vtune)
    near = min(others, key=lambda v: abs(v - vtune))
    kvco = (points[near] - f_check) / (near - vtune)
    say(f"vtune {vtune:.4f} V gives {f_check / 1e9:.5f} GHz, Kvco {kvco / 1e6:.1f} MHz/V")
    return band, vtune, f_check, kvco


# DTC presets

def reference_source(corner, first_edge, name="ref"):
    """A 100 MHz clock with real edges through a source resistance, first rising edge centred at first_edge."""
    delay = first_edge - REF_RISE / 2
    return (f"vref_src {name}_src 0 pulse(0 {{vdd}} {delay:.6e} {REF_RISE:.3e} {REF_RISE:.3e} "
            f"{T_REF / 2 - REF_RISE:.6e} {T_REF:.6e})\nrref {name}_src {name} {REF_SOURCE_OHMS}")


def dtc_deck(corner, codes):
    sweep = " ".join(str(code) for code in codes)
    code_sources = "\n".join(f"vcode{bit} code{bit}_in 0 {{vdd*(floor(code/{2 ** bit})-2*floor(code/{2 ** (bit + 1)}))}}"
                             for bit in range(8))
    return f"""* dtc presets
{corner.includes(levels=False)}
.param code=0
.options method=trap
vdd vdd 0 {{vdd}}
vdig vdig 0 {{vdd}}
{reference_source(corner, 5e-9)}
{code_sources}
{buffered("code", 8)}
xbias vdd 0 bias bias
xrefbuf ref 0 0 vdd vdd ref_buf sky130_fd_sc_hd__clkbuf_4
xdtc vdd 0 ref_buf ref_dly code0 code1 code2 code3 code4 code5 code6 code7 bias dtc
xpfd vdd 0 ref_dly div up upb dn dnb pfd
xbbpd vdd 0 ref_dly div late bbpd
vdiv div 0 0
cw_ref_dly ref_dly 0 8f
.save v(ref) v(ref_dly)
.control
foreach value {sweep}
  alterparam code = $value
  reset
  tran 2p 24n 0 2p
  meas tran t_in when v(ref)={corner.vdd / 2} rise=2
  meas tran t_out when v(ref_dly)={corner.vdd / 2} rise=2
  let delay = t_out-t_in
  echo "delay_code$value = $&delay"
end
.endc
.end
"""


def dtc_presets(corner):
    codes = [0, 128, 255]
    text = ngspice(corner, "dtc", dtc_deck(corner, codes))
    delays = {code: measure.read_figure(text, f"delay_code{code}") for code in codes}
    gain = (delays[255] - delays[0]) / 255
    if not gain > 0:
        raise SystemExit(f"loop: the DTC delay does not rise with code ({delays})")
    say(f"DTC delay {delays[0] * 1e12:.1f} ps at code 0, {gain * 1e12:.3f} ps per code")
    return delays, gain


# Whole loop

def logic_image(corner, gain_code):
    """Compile the logic with this run's presets into the run folder."""
    image = corner.folder / "logic.vvp"
    command = ["iverilog", "-g2012", "-o", str(image), "-s", "lobbyclock_logic",
               f"-Plobbyclock_logic.FRAC={FRACTION}", f"-Plobbyclock_logic.GAIN={gain_code}",
               *[str(ROOT / source) for source in LOGIC_SOURCES]]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise SystemExit(f"loop: iverilog failed: {done.stderr.strip()}")
    return image


def loop_deck(corner, presets, first_ref_edge=None, stop=None, hold=False):
    """The analog top with its logic, lane loads and presets.

    With no stop it is the operating-point deck, in which a bench source holds vtune at
    its preset, because the pump leaves vtune floating at DC and the varactor model then
    diverges. The transient decks start from that solution with uic, and keep the
    source only when hold is set. No reference edge comes when first_ref_edge is None.
    """
    band, vtune = presets["band"], presets["vtune"]
    reference = (reference_source(corner, first_ref_edge) if first_ref_edge is not None
                 else f"vref_src ref_src 0 0\nrref ref_src ref {REF_SOURCE_OHMS}")
    ports = " ".join(["bank0 bank1 bank2 icp0 icp1 icp2 bal0 bal1 bal2 bal3 force0 force1",
                      *(f"code{bit}" for bit in range(8)), *(f"r{bit}" for bit in range(5)),
                      *(f"l{lane}_ph{phase}" for lane in range(4) for phase in (0, 90, 180, 270))])
    return f"""* lobbyclock whole loop
{corner.includes()}
.options method=trap
vdd vdd 0 {{vdd}}
vdig vdig 0 {{vdd}}
vsd_p sd_p 0 {{vdd/2+0.02}}
vsd_n sd_n 0 {{vdd/2-0.02}}
{reference}

* static controls
{bits("bank", band, 3, corner.vdd)}
{buffered("bank", 3)}
{bits("icp", 3, 3, corner.vdd)}
{buffered("icp", 3)}
{bits("bal", 8, 4, corner.vdd)}
{buffered("bal", 4)}
{bits("force", 0, 2, corner.vdd)}
{buffered("force", 2)}

* analog top and lane loads
xtop vdd 0 ref div late {ports} lobbyclock
{lane_loads()}

* logic in Icarus, bridged with real edges and kit buffers
.model logic_rtl d_cosim simulation="ivlng" sim_args=["{presets['image']}"] delay=10e-12
.model to_bit adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1e-12 fall_delay=1e-12)
.model to_level dac_bridge(out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=30e-12 t_fall=30e-12)
vreset reset_level 0 pwl(0 {{vdd}} 0.1n {{vdd}} 0.11n 0 1n 0 1.01n {{vdd}})
abits [reset_level div ref late] [rst_n clk_div clk_ref late_bit] to_bit
alogic [clk_div clk_ref rst_n late_bit]
+ [r4_bit r3_bit r2_bit r1_bit r0_bit code7_bit code6_bit code5_bit code4_bit code3_bit code2_bit code1_bit code0_bit late_sampled] logic_rtl
alevels [r4_bit r3_bit r2_bit r1_bit r0_bit code7_bit code6_bit code5_bit code4_bit code3_bit code2_bit code1_bit code0_bit late_sampled]
+ [r4_in r3_in r2_in r1_in r0_in code7_in code6_in code5_in code4_in code3_in code2_in code1_in code0_in late_level] to_level
{buffered("r", 5)}
{buffered("code", 8)}

{start_state(corner, presets, stop, hold)}
"""


def start_state(corner, presets, stop, hold):
    if stop is None:
        return f"""* hold vtune for the operating point
vhold xtop.vtune 0 {presets['vtune']:.5f}
.nodeset v(xtop.tank_p)=0.95 v(xtop.tank_n)=0.95 v(xtop.xvco.tail)=0.17

.control
op
print all
.endc
.end"""

    # Tilt the tank and the divide-by-2 so that both start at once
    state = dict(presets["state"])
    state |= {"xtop.tank_p": corner.vmid + 0.01, "xtop.tank_n": corner.vmid - 0.01,
              "xtop.i_p": corner.vdd - 0.1, "xtop.i_n": corner.vdd - 0.3}

    # Start the detector idle
    # Its flops are dynamic, so the operating point can leave dn set while div is
    # high, and the pump would then run the tuning voltage to the rail before the
    # first reference edge.
    missing = [node for node in DETECTOR_IDLE if node not in state]
    if missing:
        raise SystemExit(f"loop: the detector has no nodes {missing}")
    state |= {node: level * corner.vdd for node, level in DETECTOR_IDLE.items()}
    lines = [f".ic v({node})={volts:.9g}" for node, volts in sorted(state.items())]
    saved = "v(div) v(xtop.ref_dly) v(xtop.vtune) v(xtop.ck_mmd) v(late) v(late_level) i(vdd) v(xtop.tank_p) v(xtop.tank_n)"
    if hold:
        lines.append(f"vhold xtop.vtune 0 {presets['vtune']:.5f}")
    return "\n".join(["* start from the operating point", *lines, f".save {saved}", "", ".control",
                      f"tran 6p {stop:.6e} 0 6p uic", "set wr_singlescale", "set wr_vecnames",
                      f"wrdata loop.txt {saved}", "rusage totcputime", ".endc", ".end"])


def operating_point(corner, presets):
    """Node voltages of the loop at its presets, as the transient runs' initial state."""
    text = ngspice(corner, "operating_point", loop_deck(corner, presets))
    state = {}
    for name, value in re.findall(r"(?m)^([a-z][\w.]*) = (\S+)$", text):
        if "#" not in name and not name.endswith(("_int1", "_int2")):
            state[name] = float(value)
    if abs(state.get("xtop.vtune", -1) - presets["vtune"]) > 1e-3 or len(state) < 100:
        raise SystemExit(f"loop: the operating point holds {len(state)} nodes and no preset vtune")
    say(f"operating point of {len(state)} nodes")
    return state


def oscillator_check(corner, presets):
    """Oscillator frequency in the whole loop with vtune held at its preset and no reference."""
    ngspice(corner, "check", loop_deck(corner, presets, None, 30e-9, hold=True))
    waves = measure.read_wrdata(corner.folder / "loop.txt", ["v(xtop.tank_p)", "v(xtop.tank_n)"])
    tank = measure.crossings(waves["time"], waves["v(xtop.tank_p)"] - waves["v(xtop.tank_n)"], 0.0, "rise")
    frequency = measure.frequency(tank, start=10e-9, stop=30e-9)
    say(f"oscillator at {frequency / 1e9:.5f} GHz in the loop at vtune {presets['vtune']:.4f} V")
    return frequency


def first_divider_edge(corner, presets):
    """First divider edge with no reference, which the whole run repeats until its first reference edge."""
    ngspice(corner, "prerun", loop_deck(corner, presets, None, 40e-9))
    waves = measure.read_wrdata(corner.folder / "loop.txt", ["v(div)"])
    edges = measure.crossings(waves["time"], waves["v(div)"], corner.vdd / 2, "rise")
    if len(edges) == 0:
        raise SystemExit("loop: the divider gave no edge in 40 ns")
    say(f"first divider edge at {edges[0] * 1e9:.3f} ns")
    return edges[0]


def analyse(corner, presets, first_ref_edge, stop):
    names = ["v(div)", "v(xtop.ref_dly)", "v(xtop.vtune)", "v(xtop.ck_mmd)", "v(late)", "i(vdd)"]
    waves = measure.read_wrdata(corner.folder / "loop.txt", names)
    time, half = waves["time"], corner.vdd / 2
    div = measure.crossings(time, waves["v(div)"], half, "rise", hysteresis=0.1)
    ref = measure.crossings(time, waves["v(xtop.ref_dly)"], half, "rise", hysteresis=0.1)
    ck = measure.crossings(time, waves["v(xtop.ck_mmd)"], half, "rise", hysteresis=0.1)
    ref = ref[(ref > first_ref_edge) & (ref < stop - T_REF / 2)]
    errors = measure.phase_errors(div, ref, T_REF)
    results = {
        "phase_error_ps": abs(measure.worst_error(errors, LAST)) * 1e12,
        "initial_error_ps": errors[0] * 1e12,
    }

    # Power over the last cycles
    window = (ref[-LAST - 1], ref[-1])
    results["power_mw"] = measure.mean_power(time, np.full_like(time, corner.vdd), -waves["i(vdd)"], *window) * 1e3

    # Input periods of each divider period once settled
    settled = div[div > ref[len(ref) // 2]]
    counts = [int(np.sum((ck > start) & (ck <= end))) for start, end in zip(settled[:-1], settled[1:])]
    results["count_min"], results["count_max"] = min(counts), max(counts)
    results["count_mean"] = float(np.mean(counts))

    # Detector decision against the measured error, half a cycle after each edge
    late = np.interp(ref + T_REF * 0.75, time, waves["v(late)"]) > half
    decided = np.abs(errors) > 3e-12
    results["sign_mismatches"] = int(np.sum((errors[decided] > 0) != late[decided]))

    # Per-cycle record for the lock transient plot
    vtune = np.interp(ref, time, waves["v(xtop.vtune)"])
    rows = ["cycle,time_ns,phase_error_ps,vtune_v"]
    rows += [f"{index},{edge * 1e9:.4f},{error * 1e12:.3f},{volts:.5f}" for index, (edge, error, volts) in enumerate(zip(ref, errors, vtune))]
    (corner.folder / "lock.csv").write_text("\n".join(rows) + "\n")
    return results


def main():
    corner = Corner()
    say(f"corner {corner.name}, vdd {corner.vdd} V, {CYCLES} reference cycles")
    band, vtune, f_preset, kvco = oscillator_presets(corner)
    delays, dtc_gain = dtc_presets(corner)

    # Gain in 1/256 code steps per unit residue: one MMD input period over the DTC step
    t_input = 2 / F_TARGET
    gain_code = round(t_input / dtc_gain * 256)
    presets = {"band": band, "vtune": vtune, "image": logic_image(corner, gain_code)}
    print(f"preset_band = {band}")
    print(f"preset_kvco_mhz_per_v = {kvco / 1e6:.2f}")
    print(f"dtc_step_ps = {dtc_gain * 1e12:.3f}")

    # Trim the preset vtune until the oscillator runs near the target in the whole loop
    for attempt in range(PRESET_ATTEMPTS):
        presets["state"] = operating_point(corner, presets)
        f_start = oscillator_check(corner, presets)
        if abs(f_start - F_TARGET) < PRESET_TOLERANCE or attempt == PRESET_ATTEMPTS - 1:
            break
        presets["vtune"] += (F_TARGET - f_start) / kvco
        say(f"preset vtune moved to {presets['vtune']:.4f} V")
    print(f"preset_vtune_v = {presets['vtune']:.4f}")
    print(f"start_frequency_error_mhz = {(f_start - F_TARGET) / 1e6:.3f}")

    # Place the first delayed reference edge ahead of the first divider edge
    div_first = first_divider_edge(corner, presets)
    offset_code = 240
    dtc_delay = delays[0] + dtc_gain * offset_code
    first_ref_edge = div_first - START_ERROR - dtc_delay
    if first_ref_edge < 1e-9:
        raise SystemExit(f"loop: the first divider edge at {div_first * 1e9:.3f} ns leaves no room for the reference")
    stop = first_ref_edge + (CYCLES + 0.5) * T_REF

    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    ngspice(corner, "loop", loop_deck(corner, presets, first_ref_edge, stop))
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    results = analyse(corner, presets, first_ref_edge, stop)
    results["cpu_s"] = cpu
    results["bench_cpu_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        raise SystemExit(f"loop: {error}") from None
